import json

import pytest

from imatun import netlist, study
from imatun.errors import ImatunError, MeasureError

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
    sigma, t_a, t_b = study.pelgrom(block, sizing, leg, draw, 0)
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
