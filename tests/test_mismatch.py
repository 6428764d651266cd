import json
import math
import time

import pytest

from conftest import CASES, ROOT, needs
from imatun import cli, mismatch, spec as specification
from imatun.errors import MeasureError, PdkError, SimulationError, SpecError
from imatun.pulsegen import mismatch as clock_split
from imatun.pulsegen.pair import Setting


def cell_groups():
    return {group.role: group for group in mismatch.groups("pulsegen_nor", (CASES / "mismatch_cell.spice").read_text())}


def row(cell, role, value):
    group = mismatch.Group(cell, role, "nfet_01v8_lvt", 1.0, 4.0, 1.0, (f"x{role}",))
    return {"group": group, "share": value}


# sign and size of one sigma

def test_one_sigma_raises_the_threshold_of_either_type():
    assert mismatch.raised("nfet_01v8_lvt", 0.01) == 0.01
    assert mismatch.raised("pfet_01v8_lvt", 0.01) == -0.01
    with pytest.raises(SpecError, match="neither"):
        mismatch.raised("res_high_po_0p69", 0.01)


def test_sigma_follows_the_kit_law_at_one_by_four():
    slope = mismatch.kit_slope("nfet_01v8_lvt")
    assert slope == 0.005456
    assert mismatch.sigma(slope, 1.0, 4.0) == pytest.approx(0.005456 / 2, rel=1e-12)
    assert mismatch.kit_slope("pfet_01v8_lvt") == 0.01089


def test_a_kit_without_the_known_law_fails():
    with pytest.raises(PdkError, match="no delvto mismatch term"):
        mismatch.kit_slope("nfet_01v8_lvt", CASES / "mismatch_kit")
    with pytest.raises(PdkError, match="no subcircuit"):
        mismatch.kit_slope("pfet_01v8_lvt", CASES / "mismatch_kit")


# device groups

def test_parallel_devices_form_one_group_and_add_in_quadrature():
    found = cell_groups()
    assert sorted(found) == ["load", "switch"]
    load = found["load"]
    assert (load.model, load.w, load.l, load.count) == ("pfet_01v8_lvt", 2.0, 0.5, 3)
    assert found["switch"].instances == ("xswitch",)
    assert mismatch.share(-2e-12, load.count) == pytest.approx(2e-12 * math.sqrt(3))
    assert mismatch.share(2e-12, 1) == 2e-12


def test_a_device_not_in_the_netlist_fails():
    load = cell_groups()["load"]
    assert mismatch.parameter(load, "xload_2", "xnor_w") == "@m.xnor_w.xload_2.msky130_fd_pr__pfet_01v8_lvt[delvto]"
    with pytest.raises(MeasureError, match="no device xload_3"):
        mismatch.parameter(load, "xload_3", "xnor_w")
    gap = (CASES / "mismatch_cell.spice").read_text().replace("xload_1\n", "xload_4\n")
    with pytest.raises(MeasureError, match="not numbered"):
        mismatch.groups("pulsegen_nor", gap)


def test_an_alter_that_did_not_take_fails():
    lines = mismatch.alter_lines(cell_groups()["load"], "xload_0", -0.0123, "xnor_w")
    assert lines[1] == "alter @m.xnor_w.xload_0.msky130_fd_pr__pfet_01v8_lvt[delvto] = before + (-0.0123)"
    assert mismatch.checked({"before": -0.1029, "after": -0.1152}, -0.0123, "run") == pytest.approx(-0.0123)
    with pytest.raises(SimulationError, match="did not take"):
        mismatch.checked({"before": -0.1029, "after": -0.1029}, -0.0123, "run")
    with pytest.raises(SimulationError, match="no read-back"):
        mismatch.checked({"before": -0.1029}, -0.0123, "run")


def test_a_garbled_or_missing_result_fails(tmp_path):
    with pytest.raises(MeasureError, match="line 4"):
        clock_split.outcome(CASES / "mismatch_garbled", 1.2, Setting(0, 0.0))
    with pytest.raises(MeasureError, match="no waveform file"):
        clock_split.outcome(tmp_path / "never_run", 1.2, Setting(0, 0.0))


def test_groups_rank_by_share_in_either_order():
    small, large = row("pulsegen_ref", "legs", 3e-12), row("pulsegen_delay", "switch", 30e-12)
    for rows in ([small, large], [large, small]):
        assert [entry["group"].role for entry in mismatch.ranked(rows)] == ["switch", "legs"]
    assert mismatch.quadrature([small, large]) == pytest.approx(math.hypot(3e-12, 30e-12))


def test_agreement_holds_to_a_quarter_either_way():
    assert mismatch.agrees(1.25) and mismatch.agrees(0.75)
    assert not mismatch.agrees(1.2501) and not mismatch.agrees(0.7499)


# names and report

def test_unknown_setting_or_corner_fails_and_writes_nothing(tmp_path, capsys):
    sizing = {"vctrl_trim": 0.3}
    assert clock_split.setting_for("code7", sizing) == Setting(7, 0.3)
    assert clock_split.setting_for("narrowest", sizing) == Setting(0, 0.0)
    for name in ("widest", "code16", "code"):
        with pytest.raises(SpecError, match="setting"):
            clock_split.setting_for(name, sizing)
    block = specification.load(ROOT / "specs" / "pulsegen.toml")
    assert clock_split.corner_for("ss_cold_rclow", block) == block.corner("ss", -40, "low")
    with pytest.raises(SpecError, match="corner 'tt_hot'"):
        clock_split.corner_for("tt_hot", block)

    common = ["--spec", str(ROOT / "specs" / "pulsegen.toml"), "--sizing", str(ROOT / "sizing" / "pulsegen.json"),
              "--root", str(tmp_path)]
    assert cli.main(["mismatch", "pulsegen", "--setting", "widest", "--corner", "tt", *common]) == 1
    assert cli.main(["mismatch", "pulsegen", "--setting", "narrowest", "--corner", "tt_hot", *common]) == 1
    error = capsys.readouterr().err
    assert "setting 'widest'" in error and "corner 'tt_hot'" in error
    assert list(tmp_path.iterdir()) == []


def test_a_rerun_replaces_its_own_section_and_keeps_the_others():
    first = clock_split.report("", ("narrowest", "tt"), ["## narrowest at tt", "", "first tt"])
    both = clock_split.report(first, ("code7", "ss_hot"), ["## code7 at ss_hot", "", "ss_hot"])
    again = clock_split.report(both, ("narrowest", "tt"), ["## narrowest at tt", "", "second tt"])
    assert "first tt" not in again and "second tt" in again and "ss_hot" in again
    assert again.index("## narrowest at tt") < again.index("## code7 at ss_hot")
    assert again.count("## Method") == 1


# against the kit's own Monte Carlo

@needs("ngspice")
@pytest.mark.outside_ci
def test_quadrature_sum_agrees_with_monte_carlo_at_narrowest_tt(tmp_path):
    block = specification.load(ROOT / "specs" / "pulsegen.toml")
    sizing = json.loads((ROOT / "sizing" / "pulsegen.json").read_text())
    started = time.monotonic()
    result = clock_split.compare(block, sizing, "narrowest", "tt", tmp_path, seeds=20)
    cost = result["cost"]
    print(f"{cost['runs']} runs, {time.monotonic() - started:.0f} s wall, {cost['cpu']:.0f} s CPU, "
          f"predicted {result['predicted'] * 1e12:.1f} ps, Monte Carlo {result['mc_sigma'] * 1e12:.1f} ps")
    assert cost["runs"] == len(result["rows"]) + 1 + 20
    assert mismatch.agrees(result["ratio"])


def test_every_shifted_deck_alters_a_device_of_its_own_group():
    block = specification.load(ROOT / "specs" / "pulsegen.toml")
    sizing = json.loads((ROOT / "sizing" / "pulsegen.json").read_text())
    corner = clock_split.corner_for("tt", block)
    _, shifted, drawn = clock_split.jobs(block, sizing, corner, clock_split.setting_for("narrowest", sizing), range(1, 3))
    assert shifted and len(drawn) == 2
    for group, _, _, job in shifted:
        path = clock_split.CHAINS[group.cell] + "_" + clock_split.TAG
        name = f"@m.{path}.{group.instances[0]}.msky130_fd_pr__{group.model}[delvto]"
        assert f"alter {name} = before + (" in job.deck, job.name


def test_a_rerun_keeps_the_window_section_of_the_committed_report():
    old = (ROOT / "reports" / "pulsegen_mismatch.md").read_text()
    lines = old.splitlines()
    start = lines.index("## narrowest at tt")
    end = next(index for index in range(start + 1, len(lines)) if lines[index].startswith("## "))
    section = lines[start:end]
    assert clock_split.report(old, ("narrowest", "tt"), section) == old
    replaced = clock_split.report(old, ("narrowest", "tt"), ["## narrowest at tt", "", "rerun", ""])
    assert replaced.count("## Window of the narrow end") == 1 and "rerun" in replaced
    assert replaced.index("rerun") < replaced.index("## Window of the narrow end")
