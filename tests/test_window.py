import json
import re

import numpy as np
import pytest

from conftest import CASES, ROOT, needs, write_columns
from imatun import cli, spec as specification
from imatun.errors import MeasureError, SimulationError, SpecError
from imatun.pdk import corner_lines
from imatun.runner import Job, run_many
from imatun.pulsegen import benches, driver, pair, sizing as sizer, window
from imatun.pulsegen.mismatch import corner_for

LIMITS = window.Limits(0.5e-9, 0.25, ("ss_hot",), "limits.toml")


def point(atob_ns, fwhm_ns, peak, key=None):
    return {"key": key or f"{atob_ns:g} ns", "atob": atob_ns * 1e-9, "fwhm": fwhm_ns * 1e-9, "peak": peak,
            "collapsed": False}


def collapsed(atob_ns, peak=0.003):
    return {"key": f"{atob_ns:g} ns", "atob": atob_ns * 1e-9, "fwhm": benches.PERIOD, "peak": peak, "collapsed": True}


# cliff

STRADDLED = [collapsed(0.22), collapsed(0.26), point(0.30, 0.21, 0.249), point(0.31, 0.30, 0.251),
             point(0.33, 0.34, 0.34), point(0.37, 0.41, 0.35)]


@pytest.mark.parametrize("order", [1, -1])
def test_cliff_between_points_just_each_side(order):
    # 0.25 V lies halfway from 0.249 to 0.251 V
    assert window.cliff(STRADDLED[::order], 0.25) == pytest.approx(0.305e-9, rel=1e-12)


def test_cliff_on_a_point_at_the_limit():
    points = [point(0.30, 0.21, 0.2), point(0.32, 0.30, 0.25), point(0.34, 0.34, 0.34)]
    assert window.cliff(points, 0.25) == pytest.approx(0.32e-9, rel=1e-12)


@pytest.mark.parametrize("peaks, says", [((0.26, 0.30, 0.35), "stays above 0.25 V"),
                                         ((0.001, 0.1, 0.2499), "stays below 0.25 V")])
def test_a_sweep_that_never_crosses_fails(peaks, says):
    points = [point(0.30 + 0.02 * index, 0.3, peak) for index, peak in enumerate(peaks)]
    with pytest.raises(MeasureError, match=says):
        window.cliff(points, 0.25)


def test_a_peak_that_crosses_twice_or_falls_fails():
    twice = [point(0.30, 0.2, 0.1), point(0.32, 0.3, 0.3), point(0.34, 0.3, 0.2), point(0.36, 0.3, 0.3)]
    with pytest.raises(MeasureError, match="crosses 0.25 V 3 times"):
        window.cliff(twice, 0.25)
    falling = [point(0.30, 0.3, 0.35), point(0.32, 0.3, 0.1)]
    with pytest.raises(MeasureError, match="falls through"):
        window.cliff(falling, 0.25)


def test_a_sweep_of_one_point_or_repeated_times_fails():
    with pytest.raises(MeasureError, match="a cliff needs two"):
        window.cliff([point(0.30, 0.3, 0.35)], 0.25)
    with pytest.raises(MeasureError, match="share one A-to-B time"):
        window.cliff([point(0.30, 0.3, 0.1), point(0.30, 0.3, 0.35)], 0.25)


# gain

@pytest.mark.parametrize("order", [1, -1])
def test_gain_from_unequal_points_in_either_order(order):
    # least squares over (0, 0), (1, 2) and (3, 3), in ns from 0.31 ns, is 39/42; the collapsed point
    # below the cliff stays out of it
    points = [collapsed(0.25), point(0.29, 0.2, 0.1), point(0.31, 0.30, 0.3), point(0.32, 0.32, 0.33),
              point(0.34, 0.33, 0.35)][::order]
    edge = window.cliff(points, 0.25)
    slope, kept = window.gain(points, edge)
    assert slope == pytest.approx(39 / 42, rel=1e-9)
    assert [item["key"] for item in kept] == ["0.31 ns", "0.32 ns", "0.34 ns"]


def test_gain_needs_two_points_above_the_cliff():
    points = [point(0.29, 0.2, 0.1), point(0.31, 0.3, 0.3)]
    with pytest.raises(MeasureError, match="a gain needs two"):
        window.gain(points, window.cliff(points, 0.25))


# FWHM at the mean A-to-B time

def test_width_at_the_mean_between_points_above_the_cliff():
    edge = window.cliff(STRADDLED, 0.25)
    assert window.width_at(STRADDLED, edge, 0.35e-9) == pytest.approx(0.375e-9, rel=1e-12)
    # between the cliff and the first point above it the first segment is extended
    assert window.width_at(STRADDLED, edge, 0.308e-9) == pytest.approx(0.30e-9 - 0.002 * 2.0e-9, rel=1e-9)
    assert window.width_at(STRADDLED, edge, edge) is None
    with pytest.raises(MeasureError, match="past the sweep's last point"):
        window.width_at(STRADDLED, edge, 0.38e-9)


# margins

@pytest.mark.parametrize("step, holds", [(1e-15, True), (-1e-15, False)])
def test_peak_margin_just_each_side_of_zero(step, holds):
    found = window.margins(0.30e-9, 1.7, 0.40e-9, 0.33e-9 + step, 0.01e-9, LIMITS)
    assert found["peak"] == pytest.approx(step, abs=1e-18)
    assert (found["peak"] >= 0) == holds


@pytest.mark.parametrize("step, holds", [(-1e-15, True), (1e-15, False)])
def test_width_margin_just_each_side_of_zero(step, holds):
    # 0.44 ns at the mean and a gain of 2 over 3 sigma of 0.01 ns meet 0.5 ns exactly
    found = window.margins(0.30e-9, 2.0, 0.44e-9 + step, 0.40e-9, 0.01e-9, LIMITS)
    assert found["width"] == pytest.approx(-step, abs=1e-18)
    assert (found["width"] >= 0) == holds


def test_a_mean_below_the_cliff_fails_the_width_row():
    found = window.margins(0.30e-9, 2.0, None, 0.29e-9, 0.01e-9, LIMITS)
    assert found["width"] is None
    figures = {"ss_hot": {"margin": found}}
    assert window.verdicts(["ss_hot"], figures, LIMITS) == (
        "On this window 3 sigma reaches past the limit of peak_lowest_mc and fwhm_narrowest_mc at ss_hot.")


def test_window_of_one_corner_by_hand():
    seeds = [point(0.33 + 0.01 * sign, 0.40 + 0.017 * sign, 0.35, key=index + 1) for index, sign in enumerate((-1, 0, 1))]
    figures = window.window({"sweep": STRADDLED, "seeds": seeds}, LIMITS)
    assert figures["cliff"] == pytest.approx(0.305e-9)
    assert figures["mean"] == pytest.approx(0.33e-9)
    assert figures["sigma"] == pytest.approx(0.01e-9)
    assert figures["fwhm_mean"] == pytest.approx(0.34e-9)
    assert figures["margin"]["peak"] == pytest.approx(0.33e-9 - 0.03e-9 - 0.305e-9)
    assert figures["margin"]["width"] == pytest.approx(0.5e-9 - 0.34e-9 - figures["gain"] * 0.03e-9)
    assert figures["slope"] == pytest.approx(1.7)


def test_seeds_that_never_differ_fail():
    with pytest.raises(SimulationError, match="did not reach the models"):
        window.spread([point(0.33, 0.4, 0.35), point(0.33, 0.4, 0.35)], 0.3e-9, 0.25)


# result files

def waves(folder, atob, top=0.35):
    """out, a and b of three clock periods: A falls 4.5 ns after each rising edge and rises again at the
    falling edge, B rises atob later and falls with A, and out is a trapezoid between the two."""
    events = []
    for period in range(window.MEASURED + 1):
        clock = pair.edge(period) + benches.EDGE / 2
        events.append((clock + 4.5e-9, clock + 4.5e-9 + atob, clock + benches.PERIOD / 2))
    fine = [np.arange(moment - 0.3e-9, moment + 0.3e-9, 1e-12) for times in events for moment in times]
    time = np.unique(np.concatenate([np.linspace(0, benches.stop(window.MEASURED), 30001), *fine]))
    a, b, out = np.full_like(time, 1.2), np.zeros_like(time), np.zeros_like(time)
    for fall, rise, back in events:
        a = np.where((time > fall - 50e-12) & (time < back), np.clip((fall + 50e-12 - time) / 100e-12, 0, 1) * 1.2, a)
        b = np.where((time > rise - 50e-12) & (time < back), np.clip((time - rise + 50e-12) / 100e-12, 0, 1) * 1.2, b)
        out = np.maximum(out, np.interp(time, [fall, fall + 0.1e-9, rise, rise + 0.1e-9], [0, top, top, 0], 0, 0))
    folder.mkdir(parents=True, exist_ok=True)
    write_columns(folder / "waves.txt", time, out, a, b)
    return folder


def test_a_hand_made_result_gives_its_own_figures(tmp_path):
    found = window.measure(waves(tmp_path / "run", 0.3e-9), 1.2)
    assert found["atob"] == pytest.approx(0.3e-9, abs=0.5e-12)
    assert found["fwhm"] == pytest.approx(0.3e-9, abs=1e-12)
    assert found["peak"] == pytest.approx(0.35, abs=1e-6)
    assert found["atob_settle"] < 1e-15 and not found["collapsed"]


@pytest.mark.parametrize("case, says", [("window_garbled", "not numeric"), ("window_short", "does not cover"),
                                        ("window_missing", "no waveform file")])
def test_a_garbled_short_or_missing_result_fails(case, says):
    with pytest.raises(MeasureError, match=says):
        window.measure(CASES / case, 1.2)


# locked rows and the report

def test_limits_come_from_the_locked_rows():
    found = window.locked(ROOT / window.LIMITS)
    assert (found.width, found.peak) == (pytest.approx(0.5e-9), 0.25)
    assert found.corners == ("ss_hot", "ff_cold", "ss_cold_rclow")


def test_limits_without_a_row_fail(tmp_path):
    text = (ROOT / window.LIMITS).read_text().replace('name = "peak_lowest_mc"', 'name = "peak_lowest_other"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(SpecError, match="no row peak_lowest_mc"):
        window.locked(tmp_path / "limits.toml")


OLD = "# report\n\nhead\n\n## narrowest at tt\n\ntt body\n\n## code8 at tt\n\ncode8 body\n"


def test_the_section_goes_after_the_others_and_then_replaces_itself():
    first = window.replaced(OLD, [window.HEADING, "", "first"])
    assert first == OLD + "\n" + window.HEADING + "\n\nfirst\n"
    assert window.replaced(first, [window.HEADING, "", "second"]) == OLD + "\n" + window.HEADING + "\n\nsecond\n"


def test_a_section_in_the_middle_leaves_its_neighbours_alone():
    old = OLD.replace("## code8", window.HEADING + "\n\nold\n\n## code8")
    assert window.replaced(old, [window.HEADING, "", "new", ""]) == old.replace("old", "new")
    with pytest.raises(MeasureError, match="2 times"):
        window.replaced(old + "\n" + window.HEADING + "\n", [window.HEADING])


# decks and command line

@pytest.fixture(scope="module")
def generator():
    block = specification.load(ROOT / "specs" / "pulsegen.toml")
    sizing = json.loads((ROOT / "sizing" / "pulsegen.json").read_text())
    return block, sizing, corner_for("ss_hot", block)


def subcircuit(deck, cell):
    return re.search(rf"^\.SUBCKT {cell}\b.*?^\.ENDS", deck, re.MULTILINE | re.DOTALL | re.IGNORECASE).group(0)


def test_decks_load_one_starved_node_and_draw_only_with_a_seed(generator):
    block, sizing, corner = generator
    plain = window.job("plain", block, sizing, corner).deck
    loaded = window.job("loaded", block, sizing, corner, ("pulsegen_ref", 3e-15)).deck
    drawn = window.job("drawn", block, sizing, corner, seed=7).deck
    assert f"tran 1e-11 {benches.stop(2):g} 0 2e-09" in plain
    assert "wrdata waves.txt v(out_g) v(a_g) v(b_g)" in plain
    assert "cwire_s s vss 3.9e-15" in subcircuit(plain, "pulsegen_ref")
    assert "cwire_s s vss 6.9e-15" in subcircuit(loaded, "pulsegen_ref")
    assert subcircuit(loaded, "pulsegen_delay") == subcircuit(plain, "pulsegen_delay")
    assert ".param MC_MM_SWITCH=0" in plain and ".option seed" not in plain
    assert ".param MC_MM_SWITCH=1\n.option seed=7\n" in drawn
    fifth = window.job("fifth", block, sizing, corner, period=pair.SETTLED).deck
    assert benches.transient(pair.SETTLED) in fifth and "wrdata waves.txt v(out_g) v(a_g) v(b_g)" in fifth


def test_an_unknown_corner_stops_before_any_run(tmp_path, capsys):
    assert cli.main(["window", "pulsegen", "--corners", "tt_warm", "--spec", str(ROOT / "specs" / "pulsegen.toml"),
                     "--sizing", str(ROOT / "sizing" / "pulsegen.json"), "--limits", str(ROOT / window.LIMITS),
                     "--root", str(tmp_path)]) == 1
    assert "tt_warm" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# against a plain deck

def plain_deck(block, sizing, corner, extra):
    loads = {cell: dict(nodes) for cell, nodes in {**sizer.WIRING, **driver.TOP_WIRING}.items()}
    loads["pulsegen_ref"]["s"] += extra
    cells = []
    for cell in (*pair.CELLS, "pulsegen_driver", "pulsegen_shaper"):
        lines = [f"cplain_{node} {node} vss {value:g}" for node, value in loads.get(cell, {}).items()]
        cells.append((ROOT / "netlist" / f"{cell}.spice").read_text().replace(".ENDS", "\n".join(lines) + "\n.ENDS"))
    models = [*corner_lines(corner.process, corner.passives, corner.passives), f".temp {corner.temp:g}"]
    deck = (CASES / "window_plain.sp").read_text()
    return deck.replace("* MODELS\n", "\n".join(models) + "\n").replace("* CELLS\n", "\n".join(cells) + "\n")


def measured(log, names):
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        assert len(values) == 1, f"{name} printed {len(values)} times"
        found[name] = float(values[0])
    return found


@needs("ngspice")
def test_one_sweep_point_against_a_plain_deck(generator, tmp_path):
    # ss_hot with 3 fF more on the reference's starved node, above the cliff; a swapped edge or a factor
    # of 2 moves the A-to-B time by hundreds of ps
    block, sizing, corner = generator
    tool = window.job("tool", block, sizing, corner, ("pulsegen_ref", 3e-15))
    plain = Job("plain", plain_deck(block, sizing, corner, 3e-15))
    run_many([tool, plain], tmp_path, 2)
    found = window.measure(tmp_path / "tool", block.vdd)
    check = measured((tmp_path / "plain" / "run.log").read_text(), ("afall", "brise", "atob", "top"))
    assert check["atob"] > 0.2e-9 and check["top"] > 0.3
    assert found["atob"] == pytest.approx(check["atob"], abs=2e-12)
    assert found["peak"] == pytest.approx(check["top"], abs=5e-3)
