"""Equation sizing of the generator from DC-measured device currents, refined against transients."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from .. import netlist
from ..errors import MeasureError
from ..measure import starved_delay, supply_coefficient
from ..runner import run_many
from . import driver, legs, pair
from .pair import Setting

VCTRL_PROBE_L = 0.5
LOAD_L = 1.0
LOAD_W = 4.0
NFET_MIN_W = 0.42
PROBE_CURRENT = 2e-6
PROBE_DIODES = 4

# res_high_po_0p69: 325 ohm/sq over a width of about 0.689 um, the body 0.247 um longer than drawn
# and a head of about 409 ohm (0.87 um of body)
RESISTOR = {"model": "res_high_po_0p69", "w": 0.69}
RESISTOR_BODY_EXTRA = 0.247
RESISTOR_HEAD_UM = 0.87
RESISTOR_SEGMENT_MAX = 16.0
RESISTOR_PROBE_L = 16.0

# Starved inverter around the legs, shared by the delay cell and the reference. While the clock
# is low the keeper and clamp carry the whole leg current and hold the tail near its working
# level, so the legs stay saturated and little charge moves from s to x at the edge. They are
# sized for the largest trim current: the keeper and switch drop SWITCH_DROP, the clamp runs at
# CLAMP_SHARE of the drive current per um that the probe gives at full gate voltage.
# The keeper's drop sets where the tail is held, and with it how much charge moves at the edge,
# so its mismatch moves the delay; it is drawn at twice the shortest length to reduce that.
# The switch sets the tail's level while the starved node falls, which is the legs' only headroom,
# and the clamp sets it before the edge, so their threshold mismatch lands in the delay whole.
# Both are drawn at four times the shortest length and width, which keeps their currents and cuts
# their threshold spread by four.
PULLUP = {"model": "pfet_01v8_lvt", "w": 2.0, "l": 0.35, "count": 1}
SWITCH_DROP = 0.1
CLAMP_SHARE = 0.14
KEEPER_L = 0.7
SWITCH_L = 0.6
CLAMP_L = 0.6
TRIM_SWITCH = {"model": "nfet_01v8_lvt", "w": 1.0, "l": 0.15, "count": 1}
# the width's supply coefficient and mismatch both grow with the reference delay
REFERENCE_DELAY_MAX = 2.6e-9
DECAP_W = 5.0
DECAP_FINGERS = 4

# Bias cell: the comparator pair sits on the unit leg and its mirrors are long pfets; the diode's
# copy into a pfet diode biases the sense stages' loads. The hold capacitor makes h the loop's
# dominant pole; with one 10 x 10 um unit the extracted cell oscillated at ss, -40 C, because the
# wiring couples g into h, and three units hold it with margin.
COMPARE_UNITS = 2
BIAS_MIRROR = {"model": "pfet_01v8_lvt", "w": 2.0, "l": 1.0, "count": 1}
BIAS_DRIVE = {"model": "pfet_01v8_lvt", "w": 8.0, "l": 0.5, "count": 1}
BIAS_HOLD = {"model": "pfet_01v8_lvt", "w": 10.0, "l": 10.0, "count": 3}
MIRROR_UNITS = 10
# The sense stage's switching point mismatch moves both delays by T sigma_V / swing, so its nfet
# and load pfet are long: at 0.5 um the sense stage alone gave 0.05 ns of width sigma per path.
# The loads' current mismatch also sets how fast the sense output slews into the next stage, so
# they have four times the area of a 5/2 um pair at the same current.
SENSE_PFET = {"model": "pfet_01v8_lvt", "w": 10.0, "l": 4.0, "count": 1}
SENSE_LOAD_FINGERS = 2
SENSE_L = 2.0
BIAS_DECAP = {"model": "nfet_01v8_lvt", "w": 5.0, "l": 5.0, "count": 4}
BIAS_PDECAP = {"model": "pfet_01v8_lvt", "w": 5.0, "l": 5.0, "count": 2}

# representative input of the first pre-driver inverter, a bench load
DRIVER_INPUT = {
    "n": {"model": "nfet_01v8_lvt", "w": 4.0, "l": 0.15, "count": 1},
    "p": {"model": "pfet_01v8_lvt", "w": 8.0, "l": 0.35, "count": 1},
}
NOR_RISE = 40e-12
NOR_FALL = 25e-12
NOR_PFET_FINGER = 4.0
INVERTER_DELAY = 50e-12
JUNCTION_F_PER_UM = 1.0e-15

# Wiring of the laid-out cells on the starved and tail nodes, from signoff's extraction. The
# schematic sizing adds it as bench capacitance so that it sizes what the extracted cell will do.
WIRING = {
    "pulsegen_delay": {"s": 3.8e-15, "x": 16.9e-15},
    "pulsegen_ref": {"s": 3.9e-15, "x": 16.1e-15},
}

COUNT_RANGE = range(8, 41)
VCTRL_STEPS = legs.VCTRL_STEPS
WIDEST_MARGIN = 0.05e-9
# the equations' vctrl leg comes out short of the transients' widest width, so it is planned wider
WIDEST_PLAN_MARGIN = 0.2e-9
K_AIM = 0.35
SIMPLEX = 0.1
# The refinement measures the fourth clock period: three whole ones pass from the operating point,
# and the widths then sit within about 0.2 % of the fifth period's.
REFINE_PERIOD = 3
STEP_AIM = 0.95
MARGIN_AIM = 0.05
# An inverter's switching current is about this share of the saturation current the probe gives.
# An inverter delay goes as VDD to the power INVERTER_COEFFICIENT, and the swing of a starved node
# down to its sense stage's switching point as VDD to the power SWING_COEFFICIENT (both from
# transients of the schematic pair at tt, 27 C, the latter with the bias resistor alone).
SWITCHING_SHARE = 0.45
INVERTER_COEFFICIENT = -2.0
SWING_COEFFICIENT = 2.3
SWITCH_OFFSET = 0.1


def grid(value, step=0.01):
    """Round up to the layout grid, in um."""
    return round(math.ceil(value / step - 1e-9) * step, 2)


def fet(model, w, l, count=1):
    if model.startswith("nfet") and w < NFET_MIN_W:
        raise ValueError(f"nfet of {w} um is under the model's 0.42 um")
    if model.startswith("pfet") and l < 0.35:
        raise ValueError(f"pfet of l = {l} um is under the model's 0.35 um")
    return {"model": model, "w": grid(w), "l": l, "count": int(count)}


def split(model, total, l, finger=4.0):
    """A wide device as equal parallel fingers of at most finger um."""
    count = max(1, math.ceil(total / finger - 1e-9))
    return fet(model, total / count, l, count)


def gate_area(device):
    return device["w"] * device["l"] * device["count"]


def inverter(load, n_per_um, p_per_um, vdd, delay):
    """An inverter that moves load by VDD/2 in the given delay, both edges."""
    current = load * (vdd / 2) / delay
    return (
        split("nfet_01v8_lvt", max(NFET_MIN_W, current / n_per_um), 0.15),
        split("pfet_01v8_lvt", max(0.55, current / p_per_um), 0.35),
    )


def resistor(ohms, sheet_ohms_per_um):
    """A res_high_po_0p69 of the given value as equal series segments."""
    total = ohms / sheet_ohms_per_um
    segments = max(1, math.ceil((total - RESISTOR_HEAD_UM - RESISTOR_BODY_EXTRA) / RESISTOR_SEGMENT_MAX))
    length = total / segments - RESISTOR_HEAD_UM - RESISTOR_BODY_EXTRA
    if length <= 1.0:
        raise ValueError(f"{ohms:.0f} ohm is too small for a res_high_po_0p69 segment")
    return dict(RESISTOR, l=round(length, 2), count=segments)


def resistor_ohms(device, sheet_ohms_per_um):
    return device["count"] * (device["l"] + RESISTOR_HEAD_UM + RESISTOR_BODY_EXTRA) * sheet_ohms_per_um


def probes(spec):
    unit = {"model": "nfet_01v8_lvt", "w": spec.design["unit_w"], "l": spec.design["unit_l"], "count": 1}
    return {
        "unit": unit,
        "diode_count": PROBE_DIODES,
        "bias_a": PROBE_DIODES * PROBE_CURRENT,
        "vctrl_l": VCTRL_PROBE_L,
        "sense_l": SENSE_L,
        "load_l": LOAD_L,
        "resistor": dict(RESISTOR, l=RESISTOR_PROBE_L),
    }


def sheet(probe):
    """Ohms per um of res_high_po_0p69 length, heads and body extension included."""
    return 1 / probe["g_resistor"] / (RESISTOR_PROBE_L + RESISTOR_HEAD_UM + RESISTOR_BODY_EXTRA)


def probe_results(values):
    out = {k: v for k, v in values.items() if not k.startswith(("i_vctrl_", "i_sense_"))}
    for name in ("i_vctrl", "i_sense"):
        if f"{name}_0" in values:
            out[name] = [values[f"{name}_{step}"] for step in range(VCTRL_STEPS + 1)]
    return out


def corner_scales(probe_at, nominal):
    """Per corner, the starved delay and the inverter delay relative to tt at 27 C.

    The bias current goes as VDD/R, so a starved delay goes as R times the gate capacitance; an
    inverter delay goes as the gate capacitance over the drive current.
    """
    def starved(probe):
        return probe["c_load_per_um2"] / probe["g_resistor"]

    def inverter(probe):
        return probe["c_load_per_um2"] / (probe["i_ndrive"] + probe["i_pdrive"])

    return {
        corner: {"starved": starved(p) / starved(nominal), "inverter": inverter(p) / inverter(nominal)}
        for corner, p in probe_at.items()
    }


def slowest_and_fastest(scales):
    """The paired corners of the longest and the shortest starved delay."""
    paired = [corner for corner in scales if not corner.crossing]
    slowest = max(paired, key=lambda corner: scales[corner]["starved"])
    fastest = min(paired, key=lambda corner: scales[corner]["starved"])
    return slowest, fastest


def plan_widths(counts, t_b, extra, scale, code):
    """First-order width at a code: the reference delay less the delay cell's, plus the extra inverters."""
    base, legs_b = counts
    return scale["starved"] * t_b * (1 - legs_b / (base + code)) + scale["inverter"] * extra


def choose_counts(spec, scales, extra):
    """Leg counts of the delay cell (base) and reference from the width budgets at every corner.

    For each pair the reference delay is set so that the trim code gives the target width at tt,
    27 C. A short reference delay keeps the width's mismatch and supply coefficient small, so the
    pair kept is the one with the fewest reference legs whose narrowest, reach and step all clear
    their budgets by MARGIN_AIM; failing that, the one with the largest smallest margin.
    """
    budget = spec.budgets()
    code = spec.design["trim_code"]
    found = []
    for legs_b in COUNT_RANGE:
        for base in range(legs_b + 1, legs_b + 16):
            t_b = (budget["trim"] - extra) / (1 - legs_b / (base + code))
            if t_b <= 0:
                continue
            counts = (base, legs_b)
            narrow = max(plan_widths(counts, t_b, extra, s, 0) for s in scales.values())
            reach = min(plan_widths(counts, t_b, extra, s, 15) for s in scales.values())
            step = max(plan_widths(counts, t_b, extra, s, 1) - plan_widths(counts, t_b, extra, s, 0)
                       for s in scales.values())
            margin = min(
                (budget["narrowest"] - narrow) / budget["narrowest"],
                (reach - budget["trim_high"]) / budget["trim_high"],
                (budget["step"] - step) / budget["step"],
            )
            found.append({"base": base, "legs": legs_b, "t_b": t_b, "narrowest": narrow, "reach": reach,
                          "step": step, "margin": margin})
    if not found:
        raise ValueError("no leg counts give the trim width at tt")
    short = [entry for entry in found if entry["t_b"] <= REFERENCE_DELAY_MAX] or found
    good = [entry for entry in short if entry["margin"] >= MARGIN_AIM]
    if good:
        return min(good, key=lambda entry: (entry["legs"], -entry["margin"]))
    return max(short, key=lambda entry: entry["margin"])


def choose(spec, nominal, probe_at):
    """Device sizes from the tt, 27 C probe currents, the corner scales and the delay equations."""
    vdd = spec.vdd
    cox = nominal["c_load_per_um2"]
    n_per_um, p_per_um = nominal["i_ndrive"], nominal["i_pdrive"]
    unit = fet("nfet_01v8_lvt", spec.design["unit_w"], spec.design["unit_l"])
    i_unit = spec.design["unit_current"]

    # NOR and driver input as before; the NOR is the generator's impulse former
    nor_load = cox * (gate_area(DRIVER_INPUT["n"]) + gate_area(DRIVER_INPUT["p"]))
    series = 2
    pfet_total = series * nor_load * (vdd / 2) / NOR_RISE / p_per_um
    fingers = max(1, math.ceil(pfet_total / NOR_PFET_FINGER))
    nfet_w = max(NFET_MIN_W, nor_load * (vdd / 2) / NOR_FALL / nominal["i_nlong"])
    nor = {
        "pb": fet("pfet_01v8_lvt", pfet_total / fingers, 0.35, fingers),
        "pa": fet("pfet_01v8_lvt", pfet_total / fingers, 0.35, fingers),
        "na": split("nfet_01v8_lvt", nfet_w, 0.35),
        "nb": split("nfet_01v8_lvt", nfet_w, 0.35),
    }

    # inv2 drives a NOR input from the sense stage's output. A's falling edge carries the timing, so
    # the nfet is sized for half an inverter delay and the pfet for two. The light pfet keeps the
    # sense output's load small and inv2's switching point low, so the sense output slews fast
    # through it and inv2's threshold mismatch costs little.
    nor_input = cox * (gate_area(nor["pa"]) + gate_area(nor["na"]))
    inv2_n, _ = inverter(nor_input, n_per_um, p_per_um, vdd, INVERTER_DELAY / 2)
    _, inv2_p = inverter(nor_input, n_per_um, p_per_um, vdd, INVERTER_DELAY * 2)

    # The reference's three extra inverters are skewed for a fast rising edge at B, each driving
    # the next in half an inverter delay, because their delay moves with VDD as an inverter's does
    # and the width must not.
    fast = INVERTER_DELAY / 2
    nor_b = cox * (gate_area(nor["pb"]) + gate_area(nor["nb"]))
    inv5_p = split("pfet_01v8_lvt", nor_b * (vdd / 2) / fast / p_per_um, 0.35)
    inv5_n = split("nfet_01v8_lvt", max(NFET_MIN_W, inv5_p["w"] * inv5_p["count"] / 6), 0.15)
    n4_load = cox * (gate_area(inv5_n) + gate_area(inv5_p))
    inv4_n = split("nfet_01v8_lvt", n4_load * (vdd / 2) / fast / n_per_um, 0.15)
    inv4_p = fet("pfet_01v8_lvt", 0.6, 0.35)
    n3_load = cox * (gate_area(inv4_n) + gate_area(inv4_p))
    inv3_p = split("pfet_01v8_lvt", n3_load * (vdd / 2) / fast / p_per_um, 0.35)
    inv3_n = fet("nfet_01v8_lvt", NFET_MIN_W, 0.15)
    extra = sum(
        load * (vdd / 2) / (device["w"] * device["count"] * per_um * SWITCHING_SHARE)
        for load, device, per_um in (
            (n3_load, inv3_p, p_per_um),
            (n4_load, inv4_n, n_per_um),
            (nor_b, inv5_p, p_per_um),
        )
    )

    # leg counts and the reference delay, from the corners paired as at sign-off; the crossing
    # pairs are run and reported, not budgeted
    scales = corner_scales(probe_at, nominal)
    paired = {corner: scale for corner, scale in scales.items() if not corner.crossing}
    counts = choose_counts(spec, paired, extra)
    t_b = counts["t_b"]

    # keeper, clamp and switch for the largest trim current, at the fastest corner
    _, fastest = slowest_and_fastest(paired)
    fast = probe_at[fastest]
    largest = (counts["base"] + 15) * i_unit * fast["g_resistor"] / nominal["g_resistor"]
    triode = 2 * p_per_um / (vdd - abs(nominal["v_bias"] - vdd / 2) - 0.45)
    starved = {
        "pullup": dict(PULLUP),
        "switch": split("nfet_01v8_lvt", largest / (SWITCH_DROP * triode * n_per_um / p_per_um) * SWITCH_L / 0.15,
                        SWITCH_L),
        "keeper": split("pfet_01v8_lvt", largest / (SWITCH_DROP * triode) * KEEPER_L / 0.35, KEEPER_L),
        "clamp": split("nfet_01v8_lvt", largest / (CLAMP_SHARE * n_per_um) * CLAMP_L / 0.15, CLAMP_L),
    }

    # starved node: what the reference delay needs, less what is there already
    needed = t_b * counts["legs"] * i_unit / (vdd / 2)
    wiring = WIRING["pulsegen_delay"]["s"]
    # Sense stage: it switches where the sense nfet carries the load current, SWITCH_OFFSET above
    # the bias diode's gate voltage, so the swing down to it follows the diode over the corners.
    v_gs = nominal["v_bias"]
    offset = SWITCH_OFFSET
    load_current = MIRROR_UNITS * i_unit
    volts = np.linspace(0, vdd, len(nominal["i_vctrl"]))
    per_um = float(np.interp(v_gs + offset, volts, nominal["i_sense"]))
    sense = fet("nfet_01v8_lvt", max(NFET_MIN_W, load_current / per_um), SENSE_L)
    sense_load = dict(SENSE_PFET, count=SENSE_LOAD_FINGERS)

    parasitic = cox * gate_area(sense) + JUNCTION_F_PER_UM * (
        starved["pullup"]["w"] + starved["switch"]["w"] * starved["switch"]["count"]
    )
    area = needed - wiring - parasitic
    if area <= NFET_MIN_W * LOAD_L * cox:
        raise ValueError("the starved node is already heavier than the reference delay allows")
    load = fet("nfet_01v8_lvt", LOAD_W, round(area / cox / LOAD_W, 2))

    # vctrl leg: at VDD it must carry the delay cell to the widest width at the fastest corner
    scale = paired[fastest]
    t_a = scale["starved"] * t_b + scale["inverter"] * extra - (spec.budgets()["widest"] + WIDEST_PLAN_MARGIN)
    if t_a <= 0:
        raise ValueError(f"the widest width cannot be made with a {t_b * 1e9:.3f} ns reference")
    current = needed * (fast["c_load_per_um2"] / cox) * (vdd / 2) / t_a
    vctrl_current = current - (counts["base"] + 15) * i_unit * fast["g_resistor"] / nominal["g_resistor"]
    per_um = probe_at[fastest]["i_vctrl"][-1]
    vctrl = fet("nfet_01v8_lvt", max(NFET_MIN_W, vctrl_current / per_um), VCTRL_PROBE_L)

    legs_area = gate_area(unit) * (counts["base"] + 15)
    decap = fet("nfet_01v8_lvt", DECAP_W, round(legs_area / DECAP_W / DECAP_FINGERS, 2), DECAP_FINGERS)

    # Bias: (VDD - VGS)/R1 through R1 and VGS/R2 through the share mirror into the diode. The
    # leg current's supply coefficient k_I is set so that the starved delays rise with VDD just
    # enough to cancel the reference's extra inverters at the trim width.
    diodes = spec.design["diode_units"]
    k_starved = -INVERTER_COEFFICIENT * extra / (spec.budgets()["trim"] - extra)
    k_current = SWING_COEFFICIENT - k_starved
    if not 1 < k_current < vdd / (vdd - v_gs):
        raise ValueError(f"a leg current supply coefficient of {k_current:.2f} cannot be made with a share")
    ohms = vdd / (k_current * diodes * i_unit)
    share_ohms = ohms * v_gs / (vdd / k_current - vdd + v_gs)
    per_um_ohms = sheet(nominal)
    r_supply = resistor(ohms, per_um_ohms)
    bias = {
        "r_supply": r_supply,
        "diode": dict(unit, count=diodes),
        "decap": dict(BIAS_DECAP),
        "compare": dict(unit, count=COMPARE_UNITS),
        "compare_load": dict(BIAS_MIRROR),
        "mirror": dict(BIAS_MIRROR),
        "reference": dict(unit, count=COMPARE_UNITS),
        "drive": dict(BIAS_DRIVE),
        "share": dict(BIAS_DRIVE),
        "r_share": resistor(share_ohms, per_um_ohms),
        "hold": dict(BIAS_HOLD),
        "copy": dict(unit, count=MIRROR_UNITS),
        "pdiode": dict(SENSE_PFET, count=SENSE_LOAD_FINGERS),
        "pdecap": dict(BIAS_PDECAP),
    }

    delay = {
        **starved,
        "load": load,
        "decap": decap,
        "vctrl": vctrl,
        "base": dict(unit, count=counts["base"]),
        "trim_unit": dict(unit),
        "trim_switch": dict(TRIM_SWITCH),
        "sense": sense,
        "sense_load": sense_load,
        "inv2_p": inv2_p,
        "inv2_n": inv2_n,
    }

    clock_load = 2 * cox * sum(gate_area(starved[role]) for role in ("pullup", "switch", "keeper"))
    buffer2_n, buffer2_p = inverter(clock_load, n_per_um, p_per_um, vdd, INVERTER_DELAY / 2)
    buffer1_n, buffer1_p = inverter(cox * (gate_area(buffer2_n) + gate_area(buffer2_p)), n_per_um, p_per_um, vdd, INVERTER_DELAY / 2)
    ref = {
        "buffer1_p": buffer1_p,
        "buffer1_n": buffer1_n,
        "buffer2_p": buffer2_p,
        "buffer2_n": buffer2_n,
        **{role: dict(device) for role, device in starved.items()},
        "load": dict(load),
        "legs": dict(unit, count=counts["legs"]),
        "dummy_unit": dict(unit, count=15),
        "dummy_switch": dict(TRIM_SWITCH, count=15),
        "sense": dict(sense),
        "sense_load": dict(sense_load),
        "inv2_p": dict(inv2_p),
        "inv2_n": dict(inv2_n),
        "inv3_p": inv3_p,
        "inv3_n": inv3_n,
        "inv4_p": inv4_p,
        "inv4_n": inv4_n,
        "inv5_p": inv5_p,
        "inv5_n": inv5_n,
    }
    plan = {
        "trim_code": spec.design["trim_code"],
        "unit_current_ua": i_unit * 1e6,
        "reference_delay_ns": t_b * 1e9,
        "extra_inverters_ns": extra * 1e9,
        "starved_capacitance_ff": needed * 1e15,
        "bias_ohms": resistor_ohms(r_supply, per_um_ohms),
        "share_ohms": resistor_ohms(bias["r_share"], per_um_ohms),
        "current_coefficient": k_current,
        "starved_coefficient": k_starved,
        "counts": {key: counts[key] for key in ("base", "legs")},
        "planned_ns": {key: counts[key] * 1e9 for key in ("narrowest", "reach", "step")},
        "fastest_corner": fastest.name,
    }
    cells = {
        "pulsegen_delay": delay,
        "pulsegen_nor": nor,
        "pulsegen_bias": bias,
        "pulsegen_ref": ref,
    }
    return cells, plan, scales


def sizing_file(spec, cells):
    return {
        "generator": "imatun size",
        "vdd": spec.vdd,
        "bench": {"driver_input": DRIVER_INPUT, "load": {"ohm": spec.load_ohm, "farad": spec.load_f}},
        "cells": {cell: {"ports": netlist.PORTS[cell], "devices": devices} for cell, devices in cells.items()},
        "vctrl_trim": spec.design["vctrl_trim"],
    }


# refinement

# (name, (cell, role, key), least value); counts are rounded to whole devices
FREE = (
    ("load_l", ("pulsegen_delay", "load", "l"), 0.05),
    ("share_l", ("pulsegen_bias", "r_share", "l"), 1.0),
    ("vctrl_w", ("pulsegen_delay", "vctrl", "w"), NFET_MIN_W),
    ("reference_legs", ("pulsegen_ref", "legs", "count"), 2),
)


def apply(sizing, values):
    """The sizing with the free sizes set, on the layout grid and within the devices' bounds."""
    cells = {cell: {"ports": data["ports"], "devices": {role: dict(device) for role, device in data["devices"].items()}}
             for cell, data in sizing["cells"].items()}
    out = {**sizing, "cells": cells}
    for (name, (cell, role, key), lowest), value in zip(FREE, values):
        if key == "count":
            cells[cell]["devices"][role][key] = max(lowest, int(round(value)))
        else:
            cells[cell]["devices"][role][key] = max(lowest, grid(value))
    for role in ("load", "sense"):
        cells["pulsegen_ref"]["devices"][role] = dict(cells["pulsegen_delay"]["devices"][role])
    return out


def free_values(sizing):
    return [sizing["cells"][cell]["devices"][role][key] for _, (cell, role, key), _ in FREE]


def refine_runs(spec, slowest, fastest):
    """Transient settings of one evaluation: {(corner, tag): setting}, one setting a run."""
    vdd = spec.vdd
    trim = spec.design["vctrl_trim"]
    code = spec.design["trim_code"]
    settings = {spec.corner("tt", 27): {"ctrim": Setting(code, trim)}}
    settings.setdefault(slowest, {}).update({"c0": Setting(0, 0.0), "c1": Setting(1, trim)})
    settings.setdefault(fastest, {}).update({"c15": Setting(15, trim), "wide": Setting(15, vdd)})
    return {(corner, tag): setting for corner, group in settings.items() for tag, setting in group.items()}


def supply_runs(spec):
    """The trim code at the low and high supply at every paired sizing corner."""
    trim = spec.design["vctrl_trim"]
    code = spec.design["trim_code"]
    low, high = 1 - spec.vdd_shift, 1 + spec.vdd_shift
    return {(corner, tag): Setting(code, trim, scale)
            for corner in spec.corners() if not corner.crossing
            for tag, scale in (("ctrimlo", low), ("ctrimhi", high))}


def objectives(spec, results, slowest, fastest):
    """Each objective of the refinement, in ns, from one evaluation."""
    budget = spec.budgets()
    nominal = spec.corner("tt", 27)

    def width(corner, tag):
        return results[(corner, tag)]["width"]

    return {
        "trim width at tt, 27 C (ns)": (width(nominal, "ctrim") * 1e9, budget["trim"] * 1e9, "equal"),
        f"narrowest at {slowest.name} (ns)": (width(slowest, "c0") * 1e9, budget["narrowest"] * 1e9, "max"),
        f"first trim step at {slowest.name} (ns)": (
            (width(slowest, "c1") - width(slowest, "c0")) * 1e9, STEP_AIM * budget["step"] * 1e9, "max"),
        f"code 15 at {fastest.name} (ns)": (width(fastest, "c15") * 1e9, budget["trim_high"] * 1e9, "min"),
        f"widest at {fastest.name} (ns)": (width(fastest, "wide") * 1e9, (budget["widest"] + WIDEST_MARGIN) * 1e9, "min"),
    }


def supply_figures(spec, results):
    """k_W at the trim code at every paired sizing corner, each with its aim and whether it holds."""
    low, high = spec.vdd * (1 - spec.vdd_shift), spec.vdd * (1 + spec.vdd_shift)
    figures = {}
    for corner in spec.corners():
        if not corner.crossing:
            k = supply_coefficient(results[(corner, "ctrimlo")]["width"], results[(corner, "ctrimhi")]["width"],
                                   low, high)
            figures[corner.name] = (k, K_AIM, abs(k) <= K_AIM)
    return figures


def cost(figures):
    """Squared shortfalls, each over its tolerance: the trim width to 20 ps, the others to 10 ps."""
    total = 0.0
    for label, (value, target, sense) in figures.items():
        if sense == "equal":
            total += ((value - target) / 0.02) ** 2
        elif sense == "max":
            total += (max(0.0, value - target) / 0.01) ** 2
        elif sense == "min":
            total += (max(0.0, target - value) / 0.01) ** 2
        else:
            raise ValueError(f"objective {label!r} has no sense {sense!r}")
    return total


def simulate(spec, sizing, runs, runs_dir, name, stage):
    """Widths of every setting, each in a run of its own, because chains that share a run share its
    time steps and cost more together; and the largest period-to-period change of a width."""
    runs_dir = Path(runs_dir)
    jobs = [pair.job(f"{name}_{index:02d}_{corner.tag}_{tag}", sizing, corner, {tag: setting}, spec.vdd, WIRING,
                     period=REFINE_PERIOD)
            for index, ((corner, tag), setting) in enumerate(runs.items())]
    run_many(jobs, runs_dir, stage=stage)
    results = {}
    for job, ((corner, tag), setting) in zip(jobs, runs.items()):
        results[(corner, tag)] = pair.widths(runs_dir / job.name, {tag: setting}, spec.vdd, REFINE_PERIOD)[tag]
    return results, max(found["settle"] for found in results.values())


def evaluate(spec, sizing, runs_dir, name, slowest, fastest):
    """The objectives of one candidate and the largest period-to-period change of its widths."""
    results, settle = simulate(spec, sizing, refine_runs(spec, slowest, fastest), runs_dir, name,
                               f"refinement, {name}")
    return objectives(spec, results, slowest, fastest), settle


def supply_check(spec, sizing, runs_dir):
    """k_W at the trim code of the kept sizes at every paired sizing corner, run once and not in every
    evaluation."""
    results, settle = simulate(spec, sizing, supply_runs(spec), runs_dir, "supply",
                               "supply coefficient of the kept sizes")
    return {"figures": supply_figures(spec, results), "settle_pct": settle}


def refine(spec, start, runs_dir, slowest, fastest):
    """Nelder-Mead on the free sizes, with a fixed count of transient evaluations and a seeded
    first simplex. A candidate without an impulse scores badly instead of stopping the search."""
    count = spec.refine["evaluations"]
    seed = spec.refine["seed"]
    x0 = np.log(free_values(start))
    history = []

    # Sizes snap to the layout grid and to whole legs, so many points of the search are one
    # candidate; each candidate is simulated once.
    before, settle = evaluate(spec, start, runs_dir, "start", slowest, fastest)
    seen = {tuple(free_values(start)): (before, settle)}

    def score(point):
        candidate = apply(start, np.exp(point))
        key = tuple(free_values(candidate))
        if key not in seen:
            try:
                seen[key] = evaluate(spec, candidate, runs_dir, f"refine{len(seen):02d}", slowest, fastest)
            except MeasureError as error:
                seen[key] = (None, str(error))
        figures, settle = seen[key]
        if figures is None:
            history.append((candidate, None, float("inf"), settle, None))
            return 1e9
        value = cost(figures)
        history.append((candidate, figures, value, "", settle))
        return value

    if count > 0:
        rng = np.random.default_rng(seed)
        simplex = x0 + np.vstack([np.zeros(len(x0)), rng.uniform(-SIMPLEX, SIMPLEX, size=(len(x0), len(x0)))])
        minimize(score, x0, method="Nelder-Mead",
                 options={"maxfev": count, "initial_simplex": simplex, "xatol": 1e-4, "fatol": 1e-6})
    scored = [entry for entry in history if entry[1] is not None]
    best = min(scored, key=lambda entry: entry[2]) if scored else None
    failed = sum(1 for figures, _ in seen.values() if figures is None)
    simulated = len(seen)
    if best is None or best[2] >= cost(before):
        return start, {"count": len(history), "simulated": simulated, "seed": seed, "before": before, "after": before,
                       "cost_before": cost(before), "cost_after": cost(before), "kept": "start",
                       "failed": failed, "settle_pct": settle}
    return best[0], {"count": len(history), "simulated": simulated, "seed": seed, "before": before, "after": best[1],
                     "cost_before": cost(before), "cost_after": best[2], "kept": "refined",
                     "failed": failed, "settle_pct": best[4]}


# predictions from DC runs of the sized cells

def predict(spec, sizing, legs_at):
    """First-order widths and supply coefficients at every corner, from the measured leg currents."""
    vdd = spec.vdd
    delay = sizing["cells"]["pulsegen_delay"]["devices"]
    ref = sizing["cells"]["pulsegen_ref"]["devices"]
    extra = sizing["plan"]["extra_inverters_ns"] * 1e-9
    nominal = legs_at[spec.corner("tt", 27)]
    rows = {}
    for corner, leg in legs_at.items():
        unit = leg["i_unit_nominal"]
        base = leg["i_base"]
        legs_b = leg["i_legs"]
        trim = leg["i_trim"]
        c_s = leg["c_s"] + WIRING["pulsegen_delay"]["s"]
        c_b = c_s
        inverter_scale = (leg["i_inv2_n"] / nominal["i_inv2_n"]) ** -1

        def t_a(code, vctrl_current=0.0):
            return starved_delay(c_s, vdd / 2, base + code * trim + vctrl_current)

        t_b = starved_delay(c_b, vdd / 2, legs_b)
        volts = np.linspace(0, vdd, len(leg["i_vctrl"]))
        full = float(np.interp(vdd, volts, leg["i_vctrl"]))
        row = {
            "i_unit": unit,
            "v_bias": leg["v_bias_nominal"],
            "k_unit": supply_coefficient(leg["i_unit_low"], leg["i_unit_high"], vdd * (1 - spec.vdd_shift),
                                         vdd * (1 + spec.vdd_shift)),
            "c_s": c_s,
            "t_b": t_b,
            "extra": extra * inverter_scale,
        }
        for code in range(16):
            row[f"w{code}"] = t_b - t_a(code) + row["extra"]
        row["widest"] = t_b - t_a(15, full) + row["extra"]
        rows[corner] = row
    return rows


def ratio_check(spec, rows):
    """Design-review R13: the narrowest at the slowest corner and the widest at the fastest,
    taken directly, and s, the slow-to-fast ratio of the starved delay over the corners."""
    paired = {corner: row for corner, row in rows.items() if not corner.crossing}
    t_b = {corner: row["t_b"] for corner, row in paired.items()}
    spread = max(t_b.values()) / min(t_b.values())
    budget = spec.budgets()
    narrowest = max(row["w0"] for row in paired.values())
    widest = min(row["widest"] for row in paired.values())
    return spread, {
        "narrowest": (narrowest, narrowest <= budget["narrowest"]),
        "widest": (widest, widest >= budget["widest"]),
    }


def size(spec, runs_dir):
    """Sizing, refinement and the leg figures, all in memory; nothing is written here."""
    vdd = spec.vdd
    corners = spec.corners()
    nominal_corner = spec.corner("tt", 27)
    probe_jobs = [legs.probe_job(f"probe_{corner.tag}", corner, vdd, probes(spec)) for corner in corners]
    probe_at = dict(zip(corners, map(probe_results, run_many(probe_jobs, runs_dir, stage="equations, device probes"))))
    cells, plan, scales = choose(spec, probe_at[nominal_corner], probe_at)
    start = sizing_file(spec, cells)
    start["plan"] = plan

    slowest, fastest = slowest_and_fastest(scales)
    sizing, record = refine(spec, start, runs_dir, slowest, fastest)
    record["slowest"], record["fastest"] = slowest.name, fastest.name
    record["supply"] = supply_check(spec, sizing, runs_dir)
    record["free"] = {name: (value, after) for (name, _, _), value, after in
                      zip(FREE, free_values(start), free_values(sizing))}

    # driver and shaper, sized into the bench loads with the clock split as refined
    cold = min(spec.temperatures)
    extremes = [slowest] + [spec.corner(process, cold) for process in ("ss", "ff") if spec.corner(process, cold) != slowest]
    # slow transistors with fast passives give the shortest delays with the slowest edges, so the
    # narrowest impulse has its lowest peak there
    if "ss" in spec.crossing:
        extremes.append(spec.corner("ss", cold, spec.crossing["ss"]))
    per_um_ohms = sheet(probe_at[nominal_corner])
    sizing, record["driver"] = driver.size(spec, sizing, runs_dir, lambda ohms: resistor(ohms, per_um_ohms),
                                           slowest, extremes, WIRING)

    bias_text = netlist.spice("pulsegen_bias", sizing)
    leg_jobs = [legs.leg_job(f"legs_{corner.tag}", corner, vdd, sizing, bias_text) for corner in corners]
    legs_at = dict(zip(corners, map(probe_results, run_many(leg_jobs, runs_dir, stage="leg currents of the sized cells"))))
    rows = predict(spec, sizing, legs_at)
    spread, checks = ratio_check(spec, rows)
    return sizing, rows, spread, checks, scales, record
