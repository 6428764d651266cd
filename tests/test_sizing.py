import json
import re

import numpy as np

import pytest

from imatun import spec
from imatun.pulsegen import sizing


@pytest.fixture
def block(root):
    return spec.load(root / "specs" / "pulsegen.toml")


def probe(scale=1.0):
    """Probe figures near those of tt, 27 C; scale slows the starved delay by that factor."""
    return {
        "c_load_per_um2": 8.3e-15,
        "i_ndrive": 190e-6,
        "i_pdrive": 50e-6,
        "i_nlong": 117e-6,
        "v_bias": 0.71,
        "g_resistor": 1 / 8000.0 / scale,
        "i_vctrl": [i * 10e-6 for i in range(25)],
        "i_sense": [i * 2e-6 for i in range(25)],
    }


def test_model_bins_just_inside_and_outside():
    assert sizing.fet("nfet_01v8_lvt", 0.42, 0.15)["w"] == 0.42
    with pytest.raises(ValueError):
        sizing.fet("nfet_01v8_lvt", 0.41, 0.15)
    assert sizing.fet("pfet_01v8_lvt", 1.0, 0.35)["l"] == 0.35
    with pytest.raises(ValueError):
        sizing.fet("pfet_01v8_lvt", 1.0, 0.34)


def test_wide_devices_split_into_fingers():
    device = sizing.split("pfet_01v8_lvt", 13.38, 0.35)
    assert device["count"] == 4 and device["w"] == pytest.approx(3.35)
    assert sizing.split("pfet_01v8_lvt", 4.0, 0.35)["count"] == 1
    assert sizing.split("pfet_01v8_lvt", 4.01, 0.35)["count"] == 2


def test_resistor_segments_by_hand():
    # 472 ohm per um: 30 kohm is 63.6 um, four segments of 15.9 um less a head and the body's extension
    device = sizing.resistor(30e3, 472.0)
    assert device["count"] == 4
    assert device["l"] == pytest.approx(30e3 / 472.0 / 4 - sizing.RESISTOR_HEAD_UM - sizing.RESISTOR_BODY_EXTRA, abs=0.01)
    assert sizing.resistor_ohms(device, 472.0) == pytest.approx(30e3, rel=1e-3)
    with pytest.raises(ValueError):
        sizing.resistor(900.0, 472.0)


def test_counts_give_the_trim_width(block):
    scales = {"tt": {"starved": 1.0, "inverter": 1.0}}
    extra = 0.15e-9
    counts = sizing.choose_counts(block, scales, extra)
    code = block.design["trim_code"]
    width = sizing.plan_widths((counts["base"], counts["legs"]), counts["t_b"], extra, scales["tt"], code)
    assert width == pytest.approx(0.8e-9)
    assert counts["base"] > counts["legs"]
    assert counts["margin"] >= sizing.MARGIN_AIM


def test_counts_take_the_worst_corner_in_both_orders(block):
    extra = 0.15e-9
    slow, fast = {"starved": 1.2, "inverter": 1.1}, {"starved": 0.85, "inverter": 0.9}
    first = sizing.choose_counts(block, {"slow": slow, "fast": fast}, extra)
    second = sizing.choose_counts(block, {"fast": fast, "slow": slow}, extra)
    assert first == second
    assert first["narrowest"] == pytest.approx(
        sizing.plan_widths((first["base"], first["legs"]), first["t_b"], extra, slow, 0))
    assert first["reach"] == pytest.approx(
        sizing.plan_widths((first["base"], first["legs"]), first["t_b"], extra, fast, 15))


def test_error_quotes_the_reference_delay(block):
    # a widest budget that no reference reaches stops the sizing with the reference's delay in ns
    block.width["widest_budget"] = 5e-9
    corner = block.corner("tt", 27)
    with pytest.raises(ValueError, match="cannot be made") as error:
        sizing.choose(block, probe(), {corner: probe()})
    quoted = float(re.search(r"a ([0-9.]+) ns reference", str(error.value)).group(1))
    block.width["widest_budget"] = 1.35e-9
    _, plan, _ = sizing.choose(block, probe(), {corner: probe()})
    assert quoted == pytest.approx(plan["reference_delay_ns"], abs=1e-3)


def test_cost_counts_each_shortfall():
    assert sizing.cost({"w": (0.8, 0.8, "equal")}) == 0
    assert sizing.cost({"w": (0.82, 0.8, "equal")}) == pytest.approx(1.0)
    assert sizing.cost({"n": (0.37, 0.38, "max")}) == 0
    assert sizing.cost({"n": (0.39, 0.38, "max")}) == pytest.approx(1.0)
    assert sizing.cost({"r": (0.86, 0.87, "min")}) == pytest.approx(1.0)


def test_cost_refuses_an_objective_without_a_sense():
    with pytest.raises(ValueError, match="no sense"):
        sizing.cost({"k": (0.1, 0.35, "edge")})


def test_an_evaluation_runs_the_five_width_settings_alone(block):
    slowest, fastest = block.corner("ss", 85), block.corner("ff", -40)
    runs = sizing.refine_runs(block, slowest, fastest)
    assert sorted((corner.name, tag) for corner, tag in runs) == sorted([
        ("tt 27 C", "ctrim"), (slowest.name, "c0"), (slowest.name, "c1"), (fastest.name, "c15"), (fastest.name, "wide")])
    results = {key: {"width": 0.8e-9} for key in runs}
    assert not any(label.startswith("k_W") for label in sizing.objectives(block, results, slowest, fastest))


def test_supply_coefficient_is_checked_at_every_paired_corner(block):
    runs = sizing.supply_runs(block)
    paired = [corner for corner in block.corners() if not corner.crossing]
    assert len(runs) == 2 * len(paired) == 18
    assert {setting.code for setting in runs.values()} == {block.design["trim_code"]}
    # k_W just inside the aim at tt 27 C and just past it, negative, at ff 85 C; the rest flat
    span = np.log(1.05 / 0.95)
    tt, ff = block.corner("tt", 27), block.corner("ff", 85)
    scale = {(tt, "ctrimhi"): np.exp(0.34 * span), (ff, "ctrimhi"): np.exp(-0.36 * span)}
    results = {key: {"width": 0.8e-9 * scale.get(key, 1.0)} for key in runs}
    figures = sizing.supply_figures(block, results)
    assert len(figures) == 9 and not any("R and C low" in name and "ss" in name for name in figures)
    value, aim, good = figures["tt 27 C"]
    assert value == pytest.approx(0.34) and aim == sizing.K_AIM and good
    value, _, good = figures[ff.name]
    assert value == pytest.approx(-0.36) and not good
    assert figures[block.corner("ss", 85).name][0] == pytest.approx(0)


def test_a_candidate_that_snaps_to_one_already_run_is_not_run_again(block, monkeypatch, tmp_path, root):
    start = json.loads((root / "sizing" / "pulsegen.json").read_text())
    calls = []

    def evaluate(spec, candidate, runs_dir, name, slowest, fastest):
        calls.append(tuple(sizing.free_values(candidate)))
        value = sizing.free_values(candidate)[0]
        return {"w": (value, 5.0, "equal")}, 0.01

    monkeypatch.setattr(sizing, "evaluate", evaluate)
    block.refine["evaluations"] = 12
    kept, record = sizing.refine(block, start, tmp_path, block.corner("ss", 85), block.corner("ff", -40))
    assert len(calls) == len(set(calls)) == record["simulated"]
    assert record["count"] == 12 and record["simulated"] <= 12
    assert record["settle_pct"] == 0.01


def test_free_sizes_are_applied_on_the_grid(root):
    start = json.loads((root / "sizing" / "pulsegen.json").read_text())
    values = sizing.free_values(start)
    moved = sizing.apply(start, [values[0] + 0.004, values[1], values[2], values[3] + 0.6])
    delay = moved["cells"]["pulsegen_delay"]["devices"]
    ref = moved["cells"]["pulsegen_ref"]["devices"]
    assert delay["load"]["l"] == pytest.approx(round(values[0] + 0.01, 2))
    assert ref["load"] == delay["load"] and ref["sense"] == delay["sense"]
    assert ref["legs"]["count"] == values[3] + 1
    assert start["cells"]["pulsegen_ref"]["devices"]["legs"]["count"] == values[3]


# worst corners

SLOW = spec.Corner("ss", "high", 85.0)
MIDDLE = spec.Corner("tt", "nom", 27.0)
FAST = spec.Corner("ff", "low", -40.0)
SLOW_CROSSING = spec.Corner("ss", "low", 85.0, True)
FAST_CROSSING = spec.Corner("ff", "high", -40.0, True)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_and_fastest_of_the_paired_corners(order):
    # the crossing pairs lie further out on both sides and must not be taken
    starved = {SLOW: 1.3, MIDDLE: 1.0, FAST: 0.8, SLOW_CROSSING: 1.5, FAST_CROSSING: 0.7}
    scales = {corner: {"starved": value, "inverter": 1.0} for corner, value in list(starved.items())[::order]}
    assert sizing.slowest_and_fastest(scales) == (SLOW, FAST)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_plans_at_the_fastest_corner(block, order):
    at = {block.corner("ss", 85): probe(1.15), block.corner("tt", 27): probe(), block.corner("ff", -40): probe(0.9)}
    probe_at = dict(list(at.items())[::order])
    _, plan, _ = sizing.choose(block, probe(), probe_at)
    assert plan["fastest_corner"] == block.corner("ff", -40).name


def test_nor_nfets_never_under_the_model_minimum(block):
    # 3.4 um2 of driver input at 8.3 fF/um2, half of 1.2 V in 25 ps at 117 uA/um is 5.79 um
    corner = block.corner("tt", 27)
    cells, _, _ = sizing.choose(block, probe(), {corner: probe()})
    nfet = cells["pulsegen_nor"]["na"]
    assert nfet["w"] * nfet["count"] == pytest.approx(5.79, abs=0.02)

    # an nfet a hundred times stronger needs under the minimum, so the minimum is drawn
    strong = dict(probe(), i_nlong=11.7e-3)
    cells, _, _ = sizing.choose(block, strong, {corner: strong})
    assert cells["pulsegen_nor"]["na"]["w"] == sizing.NFET_MIN_W
    assert cells["pulsegen_nor"]["nb"] == cells["pulsegen_nor"]["na"]


def rows(narrowest, widest):
    """Predicted rows at two paired corners and a crossing pair that is far outside both budgets."""
    return {
        SLOW: {"t_b": 2.4e-9, "w0": narrowest[0], "widest": widest[0]},
        FAST: {"t_b": 1.6e-9, "w0": narrowest[1], "widest": widest[1]},
        SLOW_CROSSING: {"t_b": 4.0e-9, "w0": 1e-9, "widest": 0.5e-9},
    }


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_check_at_the_budgets(block, order):
    budget = block.budgets()
    found = rows((budget["narrowest"], budget["narrowest"] - 0.1e-9), (budget["widest"] + 0.2e-9, budget["widest"]))
    spread, checks = sizing.ratio_check(block, dict(list(found.items())[::order]))
    assert spread == pytest.approx(1.5)
    assert checks["narrowest"] == (budget["narrowest"], True)
    assert checks["widest"] == (budget["widest"], True)


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_check_just_past_the_budgets(block, order):
    budget = block.budgets()
    narrowest, widest = budget["narrowest"] + 1e-12, budget["widest"] - 1e-12
    found = rows((narrowest, budget["narrowest"] - 0.1e-9), (budget["widest"] + 0.2e-9, widest))
    _, checks = sizing.ratio_check(block, dict(list(found.items())[::order]))
    assert checks["narrowest"] == (narrowest, False)
    assert checks["widest"] == (widest, False)
