"""The hand estimate of sigma_W from the legs' and the sense stage's mismatch draws."""

import numpy as np

from .. import netlist
from ..pdk import corner_lines, fet
from ..runner import Job
from . import sizing as sizer

DRAWS = 40


def bias_point_job(block, sizing, corner):
    lines = [
        "* bias point without mismatch",
        *corner_lines(corner.process, corner.passives, corner.passives),
        f".temp {corner.temp:g}",
        netlist.spice("pulsegen_bias", sizing),
        f"vdd vdd 0 {block.vdd:g}",
        "xbias vbias vbp vdd 0 pulsegen_bias",
        ".control",
        "op",
        "let v_bias = v(vbias)",
        "let v_bp = v(vbp)",
        "echo RESULT v_bias $&v_bias",
        "echo RESULT v_bp $&v_bp",
        ".endc",
        ".end",
    ]
    return Job(f"bias_point_{corner.tag}", "\n".join(lines) + "\n", ["v_bias", "v_bp"])


def unit_spread_job(block, sizing, corner, point):
    """Mismatch of one unit leg's current at the diode's gate voltage, and of the sense stage's
    switching point against its load at vbp, from independent draws of the kit's mismatch model."""
    devices = sizing["cells"]["pulsegen_delay"]["devices"]
    lines = [
        "* unit leg and sense stage mismatch draws",
        *corner_lines(corner.process, corner.passives, corner.passives, mismatch=True),
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {block.vdd:g}",
        f"vbias vbias 0 {point['v_bias']:g}",
        f"vbp vbp 0 {point['v_bp']:g}",
        f"vd du 0 {block.vdd / 2:g}",
        *fet("unit", dict(devices["trim_unit"], count=1), "du", "vbias", "0"),
        *fet("sense", dict(devices["sense"]), "sw", "sw", "0"),
        *fet("load", dict(devices["sense_load"]), "sw", "vbp", "vdd"),
        ".control",
        f"let currents = vector({DRAWS})",
        f"let switching = vector({DRAWS})",
        "let n = 0",
        f"while n < {DRAWS}",
        "  op",
        "  let currents[n] = -i(vd)",
        "  let switching[n] = v(sw)",
        "  reset",
        "  let n = n + 1",
        "end",
        "let mean_i = mean(currents)",
        "let sigma_i = sqrt(mean((currents - mean_i)^2)) / mean_i",
        "let mean_v = mean(switching)",
        "let sigma_v = sqrt(mean((switching - mean_v)^2))",
        "echo RESULT sigma_unit $&sigma_i",
        "echo RESULT v_switch $&mean_v",
        "echo RESULT sigma_switch $&sigma_v",
        ".endc",
        ".end",
    ]
    return Job(f"spread_{corner.tag}", "\n".join(lines) + "\n", ["sigma_unit", "v_switch", "sigma_switch"])


def pelgrom(block, sizing, leg, draw, code):
    """Hand estimate of the width's sigma at a code: the legs of each path average their units'
    mismatch over their count, the sense stage moves its switching point, and the shared diode
    scales both delays together."""
    vdd = block.vdd
    delay = sizing["cells"]["pulsegen_delay"]["devices"]
    ref = sizing["cells"]["pulsegen_ref"]["devices"]
    diode = sizing["cells"]["pulsegen_bias"]["devices"]["diode"]
    c_s = leg["c_s"] + sizer.WIRING["pulsegen_delay"]["s"]
    swing = vdd - draw["v_switch"]
    units_a = delay["base"]["count"] + code
    units_b = ref["legs"]["count"]
    t_a = c_s * swing / (leg["i_base"] + code * leg["i_trim"])
    t_b = c_s * swing / leg["i_legs"]
    switching = draw["sigma_switch"] / swing
    sigma_a = t_a * np.hypot(draw["sigma_unit"] / np.sqrt(units_a), switching)
    sigma_b = t_b * np.hypot(draw["sigma_unit"] / np.sqrt(units_b), switching)
    shared = (t_b - t_a) * draw["sigma_unit"] / np.sqrt(diode["count"])
    return float(np.sqrt(sigma_a**2 + sigma_b**2 + shared**2)), t_a, t_b
