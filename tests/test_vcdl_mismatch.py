import json
import math

import numpy as np
import pytest

from conftest import CASES, ROOT
from imatun import runner
from imatun.errors import MeasureError, SimulationError, SpecError
from imatun.mismatch import checked, kit_slope, raised, ranked, sigma
from imatun.runner import Job, run_many
from imatun.spec import Corner
from imatun.vcdl import line, mismatch, sizing as line_sizing

TAPS = 8
FRAME = 20e-9
VDD = 1.2
LIMITS = ROOT / mismatch.LIMITS
STAGE_NETLIST = ROOT / mismatch.NETLISTS[0]


def stage_text():
    return STAGE_NETLIST.read_text()


def by_role(text):
    return {group.role: group for group in mismatch.stage_groups(text)}


def spread(changes):
    """Spacings of a reference line and of one whose spacings moved by changes (ps) on both edges."""
    base = {edge: np.full(TAPS, 2.5e-9) for edge in mismatch.EDGES}
    found = {edge: base[edge] + np.array(changes[edge]) * 1e-12 for edge in mismatch.EDGES}
    return base, found


def moved(stage, rise, fall):
    """Changes of a stage's neighbourhood when its own spacing moves by rise and fall (ps)."""
    changes = {edge: [0.0] * TAPS for edge in mismatch.EDGES}
    changes["rise"][stage - 1], changes["fall"][stage - 1] = rise, fall
    return mismatch.changes(*spread(changes), stage, TAPS)


# groups of a stage

def test_a_stage_has_eight_groups_a_role_of_each_inverter():
    found = mismatch.stage_groups(stage_text())
    assert [group.role for group in found] == list(mismatch.ROLES)
    assert len(found) == 8
    assert all(group.count == 1 for group in found)
    leg = by_role(stage_text())["leg2"]
    assert (leg.model, leg.w, leg.l) == ("nfet_01v8_lvt", 7.45, 4.0)


def test_fingers_of_one_role_form_one_group():
    found = by_role((CASES / "vcdl_mismatch_stage.spice").read_text())
    assert found["load1"].count == 2 and found["load2"].count == 2
    assert found["load1"].instances == ("xload1_0", "xload1_1")
    assert (found["load2"].w, found["load2"].l) == (6.0, 0.75)
    assert found["pullup1"].count == 1


def test_a_missing_role_fails():
    text = stage_text()
    start = text.index("xswitch2\n")
    without = text[:start] + text[text.index("\n\n", start) + 2:]
    with pytest.raises(MeasureError, match="no switch2"):
        mismatch.stage_groups(without)
    start = text.index("xload1\n")
    block = text[start:text.index("\n\n", start) + 2]
    with pytest.raises(MeasureError, match="bias1 is not a role"):
        mismatch.stage_groups(text.replace(block, block + block.replace("xload1", "xbias1")))


def test_a_shift_names_the_device_inside_its_stage():
    leg = by_role(stage_text())["leg2"]
    assert mismatch.parameter(leg, "xleg2", 8, TAPS) == "@m.xline.xstage8.xleg2.msky130_fd_pr__nfet_01v8_lvt[delvto]"
    pullup = by_role(stage_text())["pullup1"]
    lines = mismatch.shift_lines(pullup, "xpullup1", 1, TAPS, -0.005)
    assert lines[1] == ("alter @m.xline.xstage1.xpullup1.msky130_fd_pr__pfet_01v8_lvt[delvto] = before + (-0.005)")
    with pytest.raises(MeasureError, match="no device xleg1"):
        mismatch.parameter(leg, "xleg1", 4, TAPS)


# shares and ranking

def test_the_share_is_the_larger_edge_times_the_root_of_the_fingers():
    group = by_role((CASES / "vcdl_mismatch_stage.spice").read_text())["load1"]
    row = mismatch.group_row(group, 0.002, 0.002, moved(4, 3.0, -5.0))
    assert row["edge"] == "fall"
    assert row["share"] == pytest.approx(5e-12 * math.sqrt(2))
    assert row["own"]["rise"] == pytest.approx(3e-12 * math.sqrt(2))
    assert row["own"]["fall"] == pytest.approx(-5e-12 * math.sqrt(2))
    single = mismatch.group_row(by_role(stage_text())["leg1"], 0.001, 0.001, moved(4, -6.0, 2.0))
    assert (single["edge"], single["share"]) == ("rise", pytest.approx(6e-12))


def test_groups_rank_by_share_in_either_order():
    groups = by_role(stage_text())
    small = mismatch.group_row(groups["switch1"], 0.01, 0.01, moved(4, 2.0, 0.5))
    large = mismatch.group_row(groups["leg2"], 0.001, 0.001, moved(4, 0.1, 9.0))
    for rows in ([small, large], [large, small]):
        assert [row["group"].role for row in ranked(rows)] == ["leg2", "switch1"]
    sums = mismatch.edge_sums([small, large])
    assert sums["rise"] == pytest.approx(math.hypot(2.0, 0.1) * 1e-12)
    assert sums["fall"] == pytest.approx(math.hypot(0.5, 9.0) * 1e-12)


# spacings before and after a stage's own

def test_the_first_stage_has_no_spacing_before_it():
    assert mismatch.places(1, TAPS) == {"previous": None, "own": 0, "next": 1}
    changes = {edge: [float(index + 1) for index in range(TAPS)] for edge in mismatch.EDGES}
    found = mismatch.changes(*spread(changes), 1, TAPS)
    assert found["previous"] is None
    assert found["own"]["rise"] == pytest.approx(1e-12)
    assert found["next"]["fall"] == pytest.approx(2e-12)


def test_the_last_stage_drives_only_the_dummy():
    assert mismatch.places(8, TAPS) == {"previous": 6, "own": 7, "next": None}
    changes = {edge: [float(index + 1) for index in range(TAPS)] for edge in mismatch.EDGES}
    found = mismatch.changes(*spread(changes), 8, TAPS)
    assert found["next"] is None
    assert found["own"]["fall"] == pytest.approx(8e-12)
    assert found["previous"]["rise"] == pytest.approx(7e-12)
    row = mismatch.group_row(by_role(stage_text())["leg2"], 0.001, 0.001, found)
    assert not mismatch.flank([row])


def test_a_middle_stage_sums_its_neighbour_effects():
    changes = {"rise": [0.0, 0.0, 0.0, 3.0, 4.0, 0.0, 0.0, 0.0], "fall": [0.0, 0.0, 2.0, 0.0, 0.0, 0.0, 0.0, 0.0]}
    row = mismatch.group_row(by_role(stage_text())["leg1"], 0.001, 0.001, mismatch.changes(*spread(changes), 4, TAPS))
    assert mismatch.flank([row])
    sums = mismatch.edge_sums([row], ("own", "previous", "next"))
    assert sums["rise"] == pytest.approx(5e-12)
    assert sums["fall"] == pytest.approx(2e-12)


# names and counts

def test_the_corners_are_those_of_the_limits():
    found = mismatch.corners(LIMITS)
    assert list(found) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert (found["ss_hot"].process, found["ss_hot"].temp, found["ss_hot"].res) == ("ss", 85.0, "high")
    assert found["tt"].res == "nom"
    with pytest.raises(SpecError, match="corner 'tt_hot'"):
        mismatch.corner_for("tt_hot", LIMITS)
    with pytest.raises(SpecError, match="no corner list"):
        mismatch.corners(ROOT / "signoff" / "missing.toml")


@pytest.mark.parametrize("stage", [0, 9, -1])
def test_a_stage_outside_the_line_fails(stage):
    with pytest.raises(SpecError, match=f"stage {stage}"):
        mismatch.places(stage, TAPS)


def test_a_sigma_needs_two_seeds():
    assert mismatch.seeds_for(2) == [1, 2]
    for count in (1, 0, -3):
        with pytest.raises(SpecError, match="two or more"):
            mismatch.seeds_for(count)


@pytest.mark.parametrize("words, message", [
    (["--corner", "tt_hot", "--stage", "4"], "corner 'tt_hot'"),
    (["--corner", "tt", "--stage", "9"], "stage 9"),
    (["--corner", "tt", "--stage", "0"], "stage 0"),
    (["--corner", "tt", "--stage", "4", "--seeds", "1"], "1 seeds"),
])
def test_the_command_refuses_before_it_simulates(tmp_path, capsys, monkeypatch, words, message):
    monkeypatch.setitem(runner.progress, "shown", False)
    common = ["--sizing", str(ROOT / mismatch.SIZING), "--limits", str(LIMITS), "--root", str(tmp_path)]
    assert mismatch.main(words + common) == 1
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        mismatch.spacings(tmp_path / "never_run", TAPS, VDD, FRAME)
    with pytest.raises(MeasureError, match="line 2 is not numeric"):
        mismatch.spacings(CASES / "vcdl_mismatch_garbled", TAPS, VDD, FRAME)


def test_the_deck_caps_its_step_and_draws_mismatch_only_with_a_seed(monkeypatch):
    corner = mismatch.corner_for("tt", LIMITS)
    monkeypatch.setattr(mismatch, "corner_lines",
                        lambda *values, mismatch=False: [f".param MC_MM_SWITCH={int(mismatch)}"])
    plain = mismatch.deck("plain", corner, ROOT, 0.75, TAPS, FRAME)
    drawn = mismatch.deck("drawn", corner, ROOT, 0.75, TAPS, FRAME, seed=7)
    assert f" 0 {mismatch.TMAX:g}\n" in plain and "MC_MM_SWITCH=0" in plain and ".option seed" not in plain
    assert "MC_MM_SWITCH=1" in drawn and ".option seed=7\n" in drawn
    with pytest.raises(SimulationError, match="0 transients"):
        mismatch.capped("* no transient\n.end\n")
    with pytest.raises(SpecError, match="no netlist"):
        mismatch.deck("plain", corner, ROOT / "tests", 0.75, TAPS, FRAME)


def test_a_rerun_replaces_its_own_section_and_keeps_the_others():
    order = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    first = mismatch.report("", ("tt", 4), ["## stage 4 at tt", "", "first tt"], order)
    both = mismatch.report(first, ("ff_cold", 4), ["## stage 4 at ff_cold", "", "ff_cold"], order)
    more = mismatch.report(both, ("ss_hot", 2), ["## stage 2 at ss_hot", "", "ss_hot"], order)
    again = mismatch.report(more, ("tt", 4), ["## stage 4 at tt", "", "second tt"], order)
    assert "first tt" not in again and "second tt" in again and "ff_cold" in again
    assert again.index("## stage 4 at tt") < again.index("## stage 2 at ss_hot") < again.index("## stage 4 at ff_cold")
    assert again.count("## Method") == 1


# by hand

def test_the_leg_current_predicts_its_shift_of_the_rising_spacing(tmp_path):
    """Raising leg 1's threshold by one sigma slows the starved fall of x on the rising edge. By the
    stage's delay equation (C times a swing over the leg current) the fall from VDD to inverter 2's
    trip takes (VDD - trip) of the swing, and that part grows by the fraction the current drops,
    gm/Id times sigma. The rest, the pullup's rise once past the trip, is taken as fixed. The
    currents, the trip and gm/Id come from the sizing's DC sweep of a unit leg and pullup at vline."""
    sizing = json.loads((ROOT / mismatch.SIZING).read_text())
    devices = sizing["cells"]["vcdl_stage"]["devices"]
    corner = mismatch.corner_for("tt", LIMITS)
    vline = sizing["plan"]["lock_v"]["tt"]
    leg = by_role(stage_text())["leg1"]
    size = sigma(kit_slope(leg.model), leg.w, leg.l, leg.mult)
    delta = raised(leg.model, size)

    reference = mismatch.deck("hand check: reference", corner, ROOT, vline, TAPS, FRAME, tmax=line.TMAX)
    shifted = mismatch.with_control(mismatch.deck("hand check: leg1 raised", corner, ROOT, vline, TAPS, FRAME,
                                                  tmax=line.TMAX),
                                    mismatch.shift_lines(leg, "xleg1", 4, TAPS, delta))
    probe = line_sizing.probe_job("probe", Corner("tt", "nom", 27), VDD)
    results = run_many([Job("reference", reference), Job("shifted", shifted, ["before", "after"]), probe], tmp_path, 3)
    checked(results[1], delta, "shifted")

    # the equation's split of the swing
    curves = line_sizing.curves(results[2], VDD)
    current = line_sizing.leg_current(curves, devices["leg"]["w"], vline)
    trip = line_sizing.trip(curves, devices["pullup"]["w"], current)
    rise = line_sizing.rise_swing(curves, devices["pullup"]["w"], current, trip)
    fall = (VDD - trip) / (VDD - trip + line_sizing.RISE_SHARE * rise)
    step = line_sizing.STEP
    low, high = np.log(np.interp([vline - step, vline + step], curves["volts"], curves["i_leg"]))
    gm_id = (high - low) / (2 * step)

    base = mismatch.spacings(tmp_path / "reference", TAPS, VDD, FRAME)
    found = mismatch.changes(base, mismatch.spacings(tmp_path / "shifted", TAPS, VDD, FRAME), 4, TAPS)["own"]
    predicted = base["rise"][3] * fall * gm_id * size
    print(f"gm/Id {gm_id:.2f} /V, sigma {size * 1e3:.3f} mV, fall to the trip {fall * 100:.0f} % of the swing, "
          f"predicted {predicted * 1e12:.2f} ps, simulated {found['rise'] * 1e12:.2f} ps")
    assert 0.75 < found["rise"] / predicted < 1.33
    assert abs(found["fall"]) < 0.2 * found["rise"]
