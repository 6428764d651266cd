import json
import math
import re

import pytest

from conftest import needs
from imatun import netlist, spec
from imatun.measure import supply_coefficient
from imatun.pdk import corner_lines
from imatun.runner import Job, run
from imatun.pulsegen import legs, pair, sizing as sizer
from imatun.pulsegen.pair import Setting


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, root):
    folder = tmp_path_factory.mktemp("runs")
    block = spec.load(root / "specs" / "pulsegen.toml")
    corner = block.corner("tt", 27)
    sizing = json.loads((root / "sizing" / "pulsegen.json").read_text())
    bias = netlist.spice("pulsegen_bias", sizing)
    leg = sizer.probe_results(run(legs.leg_job("legs_tt_27", corner, 1.2, sizing, bias), folder))
    probe = sizer.probe_results(run(legs.probe_job("probe_tt_27", corner, 1.2, sizer.probes(block)), folder))
    return folder, block, corner, sizing, leg, probe


@needs("ngspice")
def test_bias_current_by_hand(nominal):
    # (VDD - VGS)/R1 through the resistor and VGS/R2 through the share, over the diode's units
    _, block, _, sizing, leg, probe = nominal
    devices = sizing["cells"]["pulsegen_bias"]["devices"]
    per_um = sizer.sheet(probe)
    r_supply = sizer.resistor_ohms(devices["r_supply"], per_um)
    r_share = sizer.resistor_ohms(devices["r_share"], per_um)
    v_gs = leg["v_bias_nominal"]
    total = (1.2 - v_gs) / r_supply + v_gs / r_share
    assert leg["i_unit_nominal"] == pytest.approx(total / devices["diode"]["count"], rel=0.15)
    assert leg["i_unit_nominal"] == pytest.approx(block.design["unit_current"], rel=0.15)


@needs("ngspice")
def test_gate_capacitance_by_hand(nominal):
    # 3.9 eps0 over the 4.15 nm oxide of the 1.8 V devices is 8.3 fF/um2
    probe = nominal[5]
    assert probe["c_load_per_um2"] == pytest.approx(3.9 * 8.854e-12 / 4.15e-9 * 1e-12, rel=0.2)


@needs("ngspice")
def test_equation_against_transient(nominal):
    # tt, 27 C, code 7: a factor of 2 either way must fail
    folder, block, corner, sizing, leg, _ = nominal
    rows = sizer.predict(block, sizing, {corner: leg})
    settings = {"trim": Setting(7, 0.0)}
    run(pair.job("equation", sizing, corner, settings, 1.2, sizer.WIRING), folder)
    simulated = pair.widths(folder / "equation", settings, 1.2)["trim"]["width"]
    assert rows[corner]["w7"] / simulated == pytest.approx(1.0, abs=0.3)


def plain_deck(sizing, corner):
    """The trim setting at 1.14 and 1.26 V with ngspice's own measures, no Python in between, in the
    second clock period, under a 10 ps step cap."""
    lines = ["* supply coefficient of the width, plain deck", *corner_lines(corner.process), f".temp {corner.temp:g}",
             ".option reltol=1e-4"]
    lines += [netlist.spice(cell, sizing) for cell in ("pulsegen_bias", "pulsegen_ref", "pulsegen_delay", "pulsegen_nor")]
    for tag, supply in (("lo", 1.14), ("hi", 1.26)):
        lines += [
            f"vs_{tag} s_{tag} 0 {supply}",
            f"vc_{tag} k_{tag} 0 pulse(0 {supply} 1n 50p 50p 49.95n 100n)",
            f"xb_{tag} vb_{tag} vp_{tag} s_{tag} 0 pulsegen_bias",
            f"xr_{tag} k_{tag} vb_{tag} vp_{tag} kb_{tag} b_{tag} s_{tag} 0 pulsegen_ref",
            f"xd_{tag} kb_{tag} 0 vb_{tag} vp_{tag} s_{tag} s_{tag} s_{tag} 0 a_{tag} s_{tag} 0 pulsegen_delay",
            f"xn_{tag} a_{tag} b_{tag} c_{tag} s_{tag} 0 pulsegen_nor",
            f"xl_{tag} d_{tag} c_{tag} 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15",
            f"xm_{tag} d_{tag} c_{tag} s_{tag} s_{tag} sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35",
        ]
    lines += [
        ".control",
        "tran 1p 109n 0 10p",
        "meas tran wlo trig v(c_lo) val=0.57 rise=2 targ v(c_lo) val=0.57 fall=2",
        "meas tran whi trig v(c_hi) val=0.63 rise=2 targ v(c_hi) val=0.63 fall=2",
        "let k = ln(whi / wlo) / ln(1.26 / 1.14)",
        "echo RESULT k $&k",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@needs("ngspice")
def test_supply_coefficient_against_a_plain_deck(nominal):
    # tt, 27 C, code 7: the tool's k_W against ngspice's own measures, to 0.05, both in the second
    # period, because a plain deck with a fine step cap over five periods takes minutes
    folder, block, corner, sizing, _, _ = nominal
    settings = {"lo": Setting(7, 0.0, 0.95), "hi": Setting(7, 0.0, 1.05)}
    run(pair.job("tool", sizing, corner, settings, 1.2, period=1), folder)
    widths = pair.widths(folder / "tool", settings, 1.2, period=1)
    tool = supply_coefficient(widths["lo"]["width"], widths["hi"]["width"], 1.14, 1.26)
    plain = run(Job("plain", plain_deck(sizing, corner), ["k"]), folder)["k"]
    assert tool == pytest.approx(plain, abs=0.05)


@needs("ngspice")
@pytest.mark.xfail(strict=True, reason="the first-order starved-delay equation leaves out the sense stage's "
                   "switching law and the reference's extra inverters, which set k_W at the trim code; the plain "
                   "deck stands in as the second simulation")
def test_supply_coefficient_against_a_hand_calculation(nominal):
    # W(V) = C (V/2) (1/I_B - 1/I_A) with the unit leg's DC current at 1.14 and 1.26 V
    _, _, corner, sizing, leg, _ = nominal
    k_current = supply_coefficient(leg["i_unit_low"], leg["i_unit_high"], 1.14, 1.26)
    hand = 1 - k_current
    folder = nominal[0]
    settings = {"lo": Setting(7, 0.0, 0.95), "hi": Setting(7, 0.0, 1.05)}
    run(pair.job("hand", sizing, corner, settings, 1.2), folder)
    widths = pair.widths(folder / "hand", settings, 1.2)
    tool = supply_coefficient(widths["lo"]["width"], widths["hi"]["width"], 1.14, 1.26)
    assert tool == pytest.approx(hand, abs=0.15)
