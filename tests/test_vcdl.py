import json

import numpy as np
import pytest

from conftest import ROOT
from imatun.errors import MeasureError, SpecError
from imatun.vcdl import cells, line, search, spec as line_spec, taps
from imatun.vcdl.search import SearchError

FRAME = 20e-9
TAPS = 8
VDD = 1.2
SPACING = FRAME / TAPS
RAMP = 0.4e-9


# waveforms

def square(edges, end, high=VDD):
    """A wave that starts low and ramps over RAMP at each edge time, alternating up and down."""
    times, values = [0.0], [0.0]
    level = 0.0
    for when in edges:
        times += [when - RAMP / 2, when + RAMP / 2]
        values += [level, high - level]
        level = high - level
    times.append(end)
    values.append(level)
    return np.array(times), np.array(values)


def waves(rise=None, fall=None, frames=4, replica=2.4e-9, drop=None):
    """The clock and the taps of a line whose spacings are rise (rising edges) and fall (falling
    edges); the last tap's edge of each frame lands on tap0's edge of the next, one frame later.
    drop names a (tap, edge number) whose edges from there on never come."""
    rise = [SPACING] * TAPS if rise is None else rise
    fall = [SPACING] * TAPS if fall is None else fall
    end = line.stop(FRAME, TAPS)
    clock_edges = []
    for frame in range(frames):
        start = line.START + frame * FRAME
        clock_edges += [start, start + FRAME / 2]
    clock_edges = [when for when in clock_edges if when < end]
    grid = np.linspace(0, end, 12001)
    columns = [np.interp(grid, *square(clock_edges, end))]
    for index in range(TAPS + 1):
        edges = []
        for number, when in enumerate(clock_edges):
            steps = rise if number % 2 == 0 else fall
            at = when + replica + sum(steps[:index])
            if at + RAMP < end and not (drop and index >= drop[0] and number >= drop[1]):
                edges.append(at)
        columns.append(np.interp(grid, *square(edges, end)))
    return grid, columns


def write(path, time, columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.12e")
    return path


def test_edges_are_matched_by_count_where_the_last_tap_meets_the_next_frame(tmp_path):
    time, columns = waves()
    path = write(tmp_path / "taps.txt", time, columns)
    found = line.figures(path, TAPS, VDD, FRAME)
    assert found["delay_rise_ns"] == pytest.approx(20.0, abs=1e-3)
    assert found["delay_fall_ns"] == pytest.approx(20.0, abs=1e-3)
    assert found["spacing_min_ns"] == pytest.approx(2.5, abs=1e-3)
    assert found["spacing_max_ns"] == pytest.approx(2.5, abs=1e-3)
    assert found["rise_fall_ps"] < 1
    assert found["settle_pct"] < 1e-3
    assert line.last_tap_delay(path, TAPS, VDD) == pytest.approx(FRAME, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_spacings_give_the_least_greatest_and_worst(tmp_path, order):
    rise = [2.4e-9, 2.5e-9, 2.5e-9, 2.55e-9, 2.5e-9, 2.5e-9, 2.45e-9, 2.6e-9][::order]
    fall = [2.5e-9, 2.35e-9, 2.5e-9, 2.5e-9, 2.65e-9, 2.5e-9, 2.5e-9, 2.5e-9][::order]
    time, columns = waves(rise, fall)
    found = line.figures(write(tmp_path / "taps.txt", time, columns), TAPS, VDD, FRAME)
    assert found["spacing_min_ns"] == pytest.approx(2.35, abs=2e-3)
    assert found["spacing_max_ns"] == pytest.approx(2.65, abs=2e-3)
    assert found["spacing_worst_pct"] == pytest.approx(6.0, abs=0.1)
    assert found["rise_fall_ps"] == pytest.approx(max(abs(r - f) for r, f in zip(rise, fall)) * 1e12, abs=2)
    assert found["spacings_rise_ns"] == pytest.approx([value * 1e9 for value in rise], abs=2e-3)


def test_a_late_last_tap_is_a_missing_edge(tmp_path):
    time, columns = waves(drop=(TAPS, 4))
    path = write(tmp_path / "taps.txt", time, columns)
    with pytest.raises(line.MissingEdge, match="tap8 has no rise edge 3"):
        line.last_tap_delay(path, TAPS, VDD)


def test_a_tap_that_switches_more_than_its_input_fails(tmp_path):
    time, columns = waves()
    columns[3] = columns[0].copy()
    with pytest.raises(MeasureError):
        line.figures(write(tmp_path / "taps.txt", time, columns), TAPS, VDD, FRAME)


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        line.figures(tmp_path / "taps.txt", TAPS, VDD, FRAME)
    (tmp_path / "taps.txt").write_text("0 0 0 0\n1e-9 0.5 nan? 0\n")
    with pytest.raises(MeasureError):
        line.figures(tmp_path / "taps.txt", TAPS, VDD, FRAME)


# the search

def fake(delay_of):
    calls = []

    def evaluate(vlines):
        calls.append(list(vlines))
        return [(delay_of(vline), vline) for vline in vlines]

    return evaluate, calls


def square_law(vline):
    return FRAME * ((0.8 - 0.45) / (vline - 0.45)) ** 2


def test_the_search_evaluates_both_ends_first_and_converges():
    evaluate, calls = fake(square_law)
    found = search.lock(evaluate, 0.6, 1.1, FRAME)
    assert calls[0] == [0.6, 1.1]
    assert abs(found.delay - FRAME) <= 0.002 * FRAME
    assert found.vline == pytest.approx(0.8, abs=2e-3)
    assert len(calls) - 1 <= search.STEPS


def test_a_missing_edge_at_the_low_end_counts_as_too_slow():
    evaluate, _ = fake(lambda vline: None if vline < 0.7 else square_law(vline))
    assert abs(search.lock(evaluate, 0.6, 1.1, FRAME).delay - FRAME) <= 0.002 * FRAME


@pytest.mark.parametrize("low, high", [(0.9, 1.1), (0.5, 0.7)])
def test_an_unbracketed_frame_stops_the_search(low, high):
    evaluate, calls = fake(square_law)
    with pytest.raises(SearchError, match="not bracketed"):
        search.lock(evaluate, low, high, FRAME)
    assert calls == [[low, high]]


def test_a_missing_edge_at_the_high_end_stops_the_search():
    evaluate, _ = fake(lambda vline: None)
    with pytest.raises(SearchError, match="a missing edge at 1.1 V"):
        search.lock(evaluate, 0.6, 1.1, FRAME)


def test_a_search_that_never_closes_in_fails():
    evaluate, calls = fake(lambda vline: 1.2 * FRAME if vline < 0.8 else 0.8 * FRAME)
    with pytest.raises(SearchError, match="after 20 steps"):
        search.lock(evaluate, 0.6, 1.1, FRAME)
    assert len(calls) == 1 + search.STEPS


# the bench

def sizing():
    return json.loads((ROOT / "sizing" / "vcdl.json").read_text())


def test_the_bench_locks_a_simulated_line(tmp_path):
    """A stand-in for ngspice writes the waveforms of a square-law line at each vline."""
    low, high = sizing()["vline"]["low"], sizing()["vline"]["high"]
    lock_at = (low + high) / 2

    def simulate(job, folder):
        vline = float(job.deck.split("vvline vline 0 ")[1].split()[0])
        scale = ((lock_at - 0.45) / (vline - 0.45)) ** 2
        target = folder / job.name
        target.mkdir(parents=True)
        rise = [SPACING * scale * (1.02 if index == 3 else 1) for index in range(TAPS)]
        time, columns = waves(rise, [SPACING * scale] * TAPS)
        write(target / line.WAVES, time, columns)

    values = taps.figures(tmp_path, "header.spice", "cells.spice", VDD, sizing(), simulate)
    assert list(values) == list(taps.FIGURES)
    assert values["vline_v"] == pytest.approx(lock_at, abs=3e-3)
    assert values["spacing_max_ns"] == pytest.approx(2.55, abs=0.01)
    assert values["spacing_worst_pct"] == pytest.approx(2.0, abs=0.4)


def test_the_bench_fails_when_the_line_cannot_reach_the_frame(tmp_path):
    def simulate(job, folder):
        (folder / job.name).mkdir(parents=True)
        time, columns = waves([SPACING * 0.5] * TAPS, [SPACING * 0.5] * TAPS)
        write(folder / job.name / line.WAVES, time, columns)

    with pytest.raises(SearchError, match="not bracketed"):
        taps.figures(tmp_path, "header.spice", "cells.spice", VDD, sizing(), simulate)


def test_the_command_needs_its_environment(monkeypatch, capsys, tmp_path):
    monkeypatch.chdir(ROOT)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert taps.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    assert taps.main() == 1
    assert "not a number" in capsys.readouterr().err


def test_the_command_needs_the_sizing(monkeypatch, capsys, tmp_path):
    monkeypatch.chdir(tmp_path)
    for name, value in (("SIGNOFF_DIR", "."), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    assert taps.main() == 1
    assert "sizing/vcdl.json" in capsys.readouterr().err


# cells and specification

def test_the_line_is_ten_stages_on_a_replica_and_a_dummy():
    text = cells.top_spice(sizing())
    assert "+ in vline tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd vss" in text
    assert text.count("+ vcdl_stage") == 10
    assert "xreplica\n+ in tap0 vline vdd vss" in text
    assert "xdummy\n+ tap8 dummy vline vdd vss" in text
    assert "xstage8\n+ tap7 tap8 vline vdd vss" in text


def test_the_stage_is_two_starved_inverters():
    text = cells.stage_spice(sizing())
    devices = sizing()["cells"]["vcdl_stage"]["devices"]
    assert text.count("sky130_fd_pr__") == 2 * sum(device["count"] for device in devices.values())
    assert "+ in out vline vdd vss" in text
    for fragment in ("+ x in vdd vdd", "+ x in t1 vss", "+ t1 vline vss vss", "+ vss x vss vss",
                     "+ out x vdd vdd", "+ out x t2 vss", "+ t2 vline vss vss", "+ vss out vss vss"):
        assert fragment in text
    assert "m='1'" in text and "w='" in text and "n'" not in text.split("w='")[1].split("'")[0]


def test_the_committed_netlists_follow_the_sizing():
    assert (ROOT / "netlist" / "vcdl_stage.spice").read_text() == cells.stage_spice(sizing())
    assert (ROOT / "netlist" / "vcdl.spice").read_text() == cells.top_spice(sizing())


@pytest.mark.parametrize("taps_text, frame_text, message", [
    ("0", None, "0 taps"), ("-2", None, "-2 taps"), ("eight", None, "whole number"),
    (None, "2o0n", "expected a number"), (None, "-20n", "not a positive period"), (None, "20 ns", "expected a number"),
])
def test_bad_taps_or_frame_are_refused(taps_text, frame_text, message):
    with pytest.raises(SpecError, match=message):
        line_spec.load(ROOT / "specs" / "vcdl.toml", taps=taps_text, frame=frame_text)


def test_the_specification_reads_its_corners():
    found = line_spec.load(ROOT / "specs" / "vcdl.toml", taps="8", frame="20n")
    assert found.spacing == pytest.approx(2.5e-9)
    assert [corner.tag for corner in found.corners()] == [
        "tt_nom_27", "tt_nom_m40", "tt_nom_85", "ss_high_m40", "ss_high_85", "ff_low_m40", "ff_low_85"]
