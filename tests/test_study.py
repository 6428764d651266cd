import json

import numpy as np
import pytest

from imatun import netlist
from imatun.errors import ImatunError, MeasureError
from imatun.runner import Job
from imatun.pulsegen import pelgrom, study

NAMES = ["width_trim_ns", "width_slowest_ns", "impulse_count"]


SUMMARY = ("pair tt mismatch: width_slowest_ns=0.07724..0.45022(sigma 0.0969), width_trim_ns=0.65917..0.93865"
           "(sigma 0.0809), shift_trim_pct=0.28725..2.4078(sigma 0.723), impulse_count=1")


def test_the_mismatch_summary_is_read():
    text = "pair tt: width_trim_ns=0.85, impulse_count=1\n" + SUMMARY + "\nNot a sign-off.\n"
    spread = study.parse_spread(text, "tt", NAMES)
    assert spread["width_trim_ns"] == (0.65917, 0.93865, 0.0809)
    assert spread["width_slowest_ns"][2] == 0.0969
    assert spread["impulse_count"] == (1.0, 1.0, 0.0)


@pytest.mark.parametrize("text", ["", SUMMARY.replace("0.0809", "x"), SUMMARY + "\n" + SUMMARY,
                                  SUMMARY.replace("width_trim_ns", "other"), SUMMARY.replace("pair tt", "pair ss_hot")])
def test_bad_summaries_fail(text):
    with pytest.raises(MeasureError):
        study.parse_spread(text, "tt", NAMES)


def test_seconds_print_as_nanoseconds():
    assert study.ns(0.5e-9) == "0.500"
    assert study.ns(1.234e-9) == "1.234"


@pytest.fixture
def sizing(root):
    return json.loads((root / "sizing" / "pulsegen.json").read_text())


def test_topology_edits(sizing):
    bias = netlist.spice("pulsegen_bias", sizing)
    bare = study.without_share(bias)
    assert "xshare" not in bare and "xdrive" in bare
    with pytest.raises(ImatunError):
        study.without_share(bare)
    delay = netlist.spice("pulsegen_delay", sizing)
    plain = study.plain_inverter(delay)
    assert "+ n1 s vdd vdd" in plain and "+ n1 vbp vdd vdd" not in plain
    with pytest.raises(ImatunError):
        study.plain_inverter(plain)


def test_hand_estimate_by_hand(sizing, root):
    # equal paths of 25 units at 2 % each and no switching mismatch: sigma_T = T x 0.4 %, and the
    # width adds two such paths in quadrature
    from imatun import spec

    block = spec.load(root / "specs" / "pulsegen.toml")
    sizing = json.loads(json.dumps(sizing))
    sizing["cells"]["pulsegen_delay"]["devices"]["base"]["count"] = 25
    sizing["cells"]["pulsegen_ref"]["devices"]["legs"]["count"] = 25
    leg = {"c_s": 200e-15, "i_base": 50e-6, "i_trim": 2e-6, "i_legs": 50e-6}
    draw = {"v_switch": 0.8, "sigma_unit": 0.02, "sigma_switch": 0.0}
    sigma, t_a, t_b = pelgrom.pelgrom(block, sizing, leg, draw, 0)
    assert t_a == t_b
    assert sigma == pytest.approx(2**0.5 * t_a * 0.02 / 5, rel=1e-6)


def test_a_setting_without_an_impulse_shows_in_the_table(root):
    from imatun import spec

    block = spec.load(root / "specs" / "pulsegen.toml")
    corner = block.corner("tt", 27)
    widths = {(corner, tag): 0.8e-9 for tag in ("c0lo", "c0hi", "ctrimlo", "ctrimhi", "c15lo", "c15hi")}
    widths[(corner, "c0hi")] = None
    widths[(corner, "c15hi")] = 0.8e-9 * (1.26 / 1.14) ** 0.5
    k = study.coefficients(block, widths, corner)
    assert k["c0"] is None and study.signed(k["c0"]) == "no impulse"
    assert k["ctrim"] == pytest.approx(0.0)
    assert k["c15"] == pytest.approx(0.5)


# schematic mismatch draws

@pytest.fixture
def block(root):
    from imatun import spec

    return spec.load(root / "specs" / "pulsegen.toml")


def draws(monkeypatch, widths):
    """schematic_spread on stand-in decks, with widths[k] for the draw of seed k + 1; the jobs it
    hands to run_many are returned alongside."""
    handed = []
    monkeypatch.setattr(study.pair, "job", lambda name, *args: Job(name, ".param MC_MM_SWITCH=0\n"))
    monkeypatch.setattr(study, "run_many", lambda jobs, folder: handed.extend(jobs))
    monkeypatch.setattr(study.pair, "widths",
                        lambda folder, setting, vdd: {"trim": {"width": widths[int(folder.name.split("_")[-1]) - 1]}})
    return handed


def test_draws_of_one_width_fail(block, monkeypatch, tmp_path):
    draws(monkeypatch, [0.8e-9] * study.SENSITIVITY_SAMPLES)
    with pytest.raises(MeasureError, match="one width"):
        study.schematic_spread(block, {}, block.corner("tt", 27), tmp_path, "spread")


def test_draws_of_two_widths_give_their_spread(block, monkeypatch, tmp_path):
    widths = [0.8e-9] * (study.SENSITIVITY_SAMPLES - 1) + [0.8001e-9]
    handed = draws(monkeypatch, widths)
    spread, mean = study.schematic_spread(block, {}, block.corner("tt", 27), tmp_path, "spread")
    assert (spread, mean) == pytest.approx((np.std(widths), np.mean(widths)), rel=1e-9)
    assert spread > 0
    assert [job.deck for job in handed] == [f".param MC_MM_SWITCH=1\n.option seed={seed}\n"
                                            for seed in range(1, study.SENSITIVITY_SAMPLES + 1)]


# width budget table

BUDGET = {"widest": 1.5e-9, "step": 0.1e-9}
SIGMA_TRIM, SIGMA_NARROW = 0.05e-9, 0.04e-9


@pytest.mark.parametrize("target, key, limit, at_most", [
    ("narrowest at the slowest corner (R13)", "narrowest", "0.350", True),
    ("widest at the fastest corner (R13)", "widest", "1.500", False),
    ("code 0 at the slowest corner (R15)", "narrowest", "0.700", True),
    ("code 15 at the fastest corner (R15)", "code 15", "0.900", False),
    ("largest trim step (R15)", "step", "0.100", True),
], ids=["narrowest", "widest", "code0", "code15", "step"])
@pytest.mark.parametrize("side", [-1, 1], ids=["under", "over"])
def test_budget_limit_and_verdict_agree(block, target, key, limit, at_most, side):
    corner = block.corner("ff", -40)
    width = float(limit) * 1e-9 + side * 1e-12
    found = {name: (0.0, corner) for name in ("narrowest", "widest", "code 15", "step")}
    found[key] = (width, corner)
    rows = study.budget_rows(BUDGET, 5, SIGMA_TRIM, SIGMA_NARROW, found, 0.8e-9)
    figure, printed, met = next(row[1:] for row in rows if row[0] == target)
    assert figure == f"{study.ns(width)} ns at {corner.name}"
    assert f" {limit} ns" in printed
    assert met is (side < 0 if at_most else side > 0)


def test_budget_rows_print_their_limits(block):
    corner = block.corner("ss", 85)
    found = {"narrowest": (0.3e-9, corner), "widest": (1.6e-9, corner), "code 15": (0.95e-9, corner),
             "step": (0.05e-9, corner)}
    rows = study.budget_rows(BUDGET, 5, SIGMA_TRIM, SIGMA_NARROW, found, 0.812e-9)
    assert [row[2] for row in rows] == [
        "at most 0.5 ns less 3 sigma_W less 0.03 ns = 0.350 ns (measured sigma_W)",
        "at least 1.500 ns",
        "at most 0.85 ns less 3 sigma_W = 0.700 ns",
        "at least 0.75 ns plus 3 sigma_W = 0.900 ns",
        "at most 0.100 ns",
        "0.800 ns",
    ]
    assert rows[-1][:2] == ("code 5 width at tt, 27 C", "0.812 ns") and rows[-1][3] is None
