import numpy as np
import pytest

from conftest import CASES
from imatun.errors import ImatunError, MeasureError
from imatun.pulsegen import benches, clock, study
from imatun.pulsegen.benches import START
from imatun.pulsegen.clock import HEADING, NOMINAL, Clock

PERIOD = NOMINAL.period
OPERATING = 0.5


def sampled(corners, stop):
    """A piecewise-linear waveform through its corners, sampled finely near each one."""
    times, values = zip(*corners)
    fine = np.concatenate([np.arange(time - 2e-11, time + 2e-11, 2e-12) for time in times[1:]])
    grid = np.unique(np.concatenate([np.linspace(0, stop, 4001), times, fine]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    return grid, np.interp(grid, times, values)


def kicked(rising, falling, periods=6):
    """A bias node that each rising edge moves by rising and each falling edge by falling, 1 ns after the
    edge, and that ramps back to its operating point late in the low half."""
    corners, level = [(0.0, OPERATING)], OPERATING
    for index in range(periods):
        edge = START + index * PERIOD
        for at, step in ((edge + 1e-9, rising), (edge + PERIOD / 2 + 1e-9, falling)):
            corners += [(at, level), (at + 0.1e-9, level + step)]
            level += step
        corners += [(edge + 0.75 * PERIOD, level), (edge + 0.99 * PERIOD, OPERATING)]
        level = OPERATING
    return sampled(corners, START + periods * PERIOD)


def impulses(widths, shift=0.0, stop=None, tops=None):
    """v(out) with one trapezoid a period, 4 ns after its rising edge, tops[k] high (0.4 V unless told) and
    widths[k] wide at half height in period k."""
    corners = [(0.0, 0.0)]
    for index, width in enumerate(widths):
        start = START + index * PERIOD + 4e-9
        top = 0.4 if tops is None else tops[index]
        corners += [(start, 0.0), (start + 0.1e-9, top), (start + width, top), (start + width + 0.1e-9, 0.0)]
    stop = clock.window(len(widths) - 1, PERIOD)[1] + 0.5e-9 if stop is None else stop
    time, value = sampled(corners + [(stop, 0.0)], stop)
    return time + shift, value


# edge kicks

@pytest.mark.parametrize("rising, falling", [(4e-3, -6e-3), (-4e-3, 6e-3)])
def test_each_edge_gives_its_own_kick(rising, falling):
    time, node = kicked(rising, falling)
    found = clock.kicks(time, node, NOMINAL, clock.MEASURED)
    assert found == pytest.approx((rising, falling), abs=1e-9)


@pytest.mark.parametrize("duty, fits", [(0.2, False), (0.21, True), (0.79, True), (0.8, False)])
def test_a_phase_too_short_for_the_kick_fails(duty, fits):
    time, node = kicked(4e-3, -6e-3)
    if fits:
        clock.kicks(time, node, Clock(10e6, duty), clock.MEASURED)
    else:
        with pytest.raises(MeasureError, match="too soon"):
            clock.kicks(time, node, Clock(10e6, duty), clock.MEASURED)


def test_figures_of_a_run_by_hand():
    widths = [0.82e-9, 0.77e-9, 0.763e-9, 0.7621e-9, 0.762e-9]
    time, out = impulses(widths)
    # 2 mV above the operating point from 10 ns on
    node = np.where(time < 10e-9, OPERATING, OPERATING + 2e-3)
    found = clock.figures(time, out, {"vbias": node, "vbp": 2 * node}, NOMINAL)
    assert found["widths"] == pytest.approx(widths, abs=1e-13)
    assert found["settle"] == pytest.approx(100 * (1 - 0.762 / 0.7621), rel=1e-3)
    assert found["delay"] == pytest.approx(4.05e-9, abs=1e-13)
    assert found["vbias"]["offset"] == pytest.approx(2e-3, abs=1e-9)
    assert found["vbp"]["offset"] == pytest.approx(4e-3, abs=1e-9)
    assert found["vbias"]["at_rise"] == pytest.approx([0, 2e-3, 2e-3, 2e-3, 2e-3], abs=1e-9)
    assert (found["vbias"]["rising"], found["vbias"]["falling"]) == pytest.approx((0, 0), abs=1e-12)


def test_a_run_that_stops_early_or_starts_late_fails():
    time, out = impulses([0.8e-9] * 5, stop=clock.window(4, PERIOD)[1] - 1e-9)
    with pytest.raises(MeasureError):
        clock.figures(time, out, {"vbias": np.full(time.size, OPERATING)}, NOMINAL)
    time, out = impulses([0.8e-9] * 5, shift=0.1e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        clock.figures(time, out, {"vbias": np.full(time.size, OPERATING)}, NOMINAL)


def test_a_missing_impulse_names_its_period():
    time, out = impulses([0.8e-9] * 5, tops=[0.4, 0.4, 0.0, 0.4, 0.4])
    with pytest.raises(MeasureError, match="period 2"):
        clock.figures(time, out, {}, NOMINAL)


@pytest.mark.parametrize("settle, late", [(0.199, False), (0.2, True), (0.201, True)])
def test_settle_limit(settle, late):
    results = {"early": {"settle": 0.01}, "run": {"settle": settle}}
    assert clock.unsettled(results) == (["run"] if late else [])


# duty slope

def test_duty_slope_in_both_orders():
    # -0.6 % per percent of duty, with the outer duties off the line to show that they are left out
    widths = {30: 0.9e-9, 45: 0.7725e-9, 50: 0.75e-9, 55: 0.7275e-9, 70: 0.6e-9}
    assert clock.duty_slope(widths) == pytest.approx(-0.6, rel=1e-9)
    assert clock.duty_slope(dict(reversed(widths.items()))) == pytest.approx(-0.6, rel=1e-9)
    rising = {duty: 1.5e-9 - width for duty, width in widths.items()}
    assert clock.duty_slope(rising) == pytest.approx(0.6, rel=1e-9)


def test_duty_slope_is_a_least_squares_fit():
    # (45, 102), (50, 100), (55, 99) and (52, 100.5) in % of the 50 % width
    widths = {45: 1.02, 50: 1.0, 55: 0.99, 52: 1.005}
    x = np.array([45, 50, 55, 52])
    y = np.array([102, 100, 99, 100.5])
    expected = np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2)
    assert clock.duty_slope(widths) == pytest.approx(expected, rel=1e-9)
    assert clock.duty_slope(widths) != pytest.approx(-0.3, rel=1e-3)


@pytest.mark.parametrize("widths", [{45: 1.0, 55: 1.0}, {30: 1.0, 50: 1.0, 70: 1.0}, {45: 1.0, 50: 0.0, 55: 1.0},
                                    {45: 1.0, 50: float("nan"), 55: 1.0}])
def test_duty_slope_needs_good_widths(widths):
    with pytest.raises(MeasureError):
        clock.duty_slope(widths)


@pytest.mark.parametrize("slope, met", [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False)])
def test_duty_aim(slope, met):
    assert clock.duty_move(slope) == pytest.approx(10 * abs(slope))
    assert clock.duty_aim_met(slope) is met


def at_rise(vbias, vbp):
    return {"vbias": {"at_rise": [0.0, vbias]}, "vbp": {"at_rise": [0.0, vbp]}}


EXPLANATION = "A longer high time leaves a shorter low time"


@pytest.mark.parametrize("slope, short, long, explained", [
    (-0.3, at_rise(1e-3, -2e-3), at_rise(3e-3, -4e-3), True),
    (-0.001, at_rise(-1e-3, 2e-3), at_rise(-1.1e-3, 2.1e-3), True),
    (0.0, at_rise(1e-3, -2e-3), at_rise(3e-3, -4e-3), False),
    (0.3, at_rise(1e-3, -2e-3), at_rise(3e-3, -4e-3), False),
    (-0.3, at_rise(1e-3, -2e-3), at_rise(1e-3, -4e-3), False),
    (-0.3, at_rise(1e-3, -2e-3), at_rise(3e-3, -1.9e-3), False),
], ids=["falling", "barely_falling", "flat", "rising", "vbias_held", "vbp_shrinking"])
def test_duty_paragraph_explains_only_a_falling_width_with_growing_offsets(slope, short, long, explained):
    sentences = clock.duty_sentences(slope, short, long)
    assert sentences[0].startswith(f"A least-squares fit over 45 to 55 % duty gives {slope:+.3f} %")
    assert any(EXPLANATION in sentence for sentence in sentences) is explained
    assert len(sentences) == 2 + explained


# deck

def test_ruler_follows_the_clock_period():
    assert clock.ruler(benches.PERIOD) == benches.ruler()
    text = " ".join(clock.ruler(50e-9)).replace("+ ", "")
    words = text[text.index("pwl(") + 4:text.index(")")].split()
    times = [float(word) for word in words[::2]]
    assert times[1] == pytest.approx(START - 0.5e-9)
    assert START + 8e-9 - benches.RULER_STEP <= times[-2] <= START + 8e-9
    assert times[-1] == pytest.approx(50e-9)
    assert clock.ruler(10.2e-9)
    with pytest.raises(MeasureError):
        clock.ruler(10e-9)


def test_clock_line_gives_the_duty_between_half_crossings():
    line = clock.clock_line(Clock(20e6, 0.3))
    words = line[line.index("(") + 1:line.index(")")].split()
    delay, rise, fall, top, period = (float(word) for word in words[2:])
    assert (delay, period) == pytest.approx((START, 50e-9))
    assert rise / 2 + top + fall / 2 == pytest.approx(15e-9)


# report section

OLD = "old figures\n"
NEW = f"{HEADING}\n\nnew figures\n"


def test_section_is_replaced_and_the_rest_kept():
    text = f"# Report\n\nintro\n\n## Before\n\nbefore\n\n{HEADING}\n\n{OLD}\n### Detail\n\nmore\n\n## After\n\nafter\n"
    done = clock.replace_section(text, NEW)
    assert done == f"# Report\n\nintro\n\n## Before\n\nbefore\n\n{NEW}\n## After\n\nafter\n"
    assert clock.section(done) == NEW


def test_section_at_the_end_is_replaced():
    text = f"# Report\n\n## Before\n\nbefore\n\n{HEADING}\n\n{OLD}\n"
    assert clock.replace_section(text, NEW) == f"# Report\n\n## Before\n\nbefore\n\n{NEW}"


@pytest.mark.parametrize("text", ["# Report\n\nbefore\n", "# Report\n\nbefore", "# Report\n\nbefore\n\n"])
def test_section_is_appended_when_absent(text):
    done = clock.replace_section(text, NEW)
    assert done.startswith(text) and done.endswith(f"before\n\n{NEW}")
    assert clock.section(text) is None


def test_bad_sections_fail():
    with pytest.raises(ImatunError):
        clock.replace_section("# Report\n", "## Another\n\ntext\n")
    twice = f"# Report\n\n{HEADING}\n\none\n\n{HEADING}\n\ntwo\n"
    with pytest.raises(ImatunError, match="2 sections"):
        clock.replace_section(twice, NEW)
    with pytest.raises(ImatunError, match="2 sections"):
        clock.section(twice)


@pytest.mark.parametrize("old", [None, "# Old report\n\n## Targets missed\n\nNone.\n",
                                 f"# Old report\n\n{HEADING}\n\n{OLD}\n## Targets missed\n\nNone.\n"])
def test_study_keeps_the_section_alone(old, tmp_path, monkeypatch, root):
    monkeypatch.chdir(root)
    monkeypatch.setattr(study, "collect", lambda block, sizing, runs_dir: {})
    monkeypatch.setattr(study, "report", lambda block, sizing, data, commit: "# New report\n\n## Mismatch\n\nnew\n")
    monkeypatch.setattr(study, "revision", lambda: "abc1234")
    target = tmp_path / "pulsegen_reference.md"
    if old is not None:
        target.write_text(old)
    assert study.main([str(target)]) == 0
    kept = "" if old is None or HEADING not in old else f"\n{HEADING}\n\n{OLD}"
    assert target.read_text() == "# New report\n\n## Mismatch\n\nnew\n" + kept


# waveform file

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        clock.run_figures(tmp_path, NOMINAL)


@pytest.mark.parametrize("case, message", [("clock_garbled", "not numeric"), ("clock_truncated", "expected 6")])
def test_garbled_waveform_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        clock.run_figures(CASES / case, NOMINAL)
