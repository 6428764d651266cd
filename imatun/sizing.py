"""Equation sizing of the delay cell and the NOR from DC-measured device currents."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import legs
from .errors import MeasureError, SimulationError
from .measure import starved_delay
from .runner import run_many

UNIT = {"model": "nfet_01v8_lvt", "w": 0.5, "l": 1.0}
DIODE_COUNT = 4
UNIT_CURRENT = 0.5e-6
VCTRL_PROBE_L = 0.5
LOAD_L = 1.0
RESISTOR_L = 12.0

# planned reference: its starved delay at tt, and five inverters behind it against A's two
REFERENCE_DELAY = 2.0e-9
INVERTER_DELAY = 50e-12
REFERENCE_INVERTERS = 5
JUNCTION_F_PER_UM = 1.0e-15

# Wiring on s, x and k in signoff's extraction of the compact delay cell (12.5 fF at commit
# 2e7aa22). The load is trimmed by it, so the extracted cell keeps the planned delay.
STARVED_WIRING = 12.5e-15

TRIM_CODE = 7
VCTRL_SHARE = 0.10
NARROW_DESIGN = 2.0 / 3.0
WIDE_DESIGN = 1.2

# representative input of the first pre-driver inverter, a bench load
DRIVER_INPUT = {
    "n": {"model": "nfet_01v8_lvt", "w": 4.0, "l": 0.15, "count": 1},
    "p": {"model": "pfet_01v8_lvt", "w": 8.0, "l": 0.35, "count": 1},
}
NOR_RISE = 40e-12
NOR_FALL = 25e-12
NOR_PFET_FINGER = 4.0

VCTRL_STEPS = 24
DECAP_RATIO = 4.0
DECAP_W = 5.0
DECAP_FINGERS = 4
LOAD_PASSES = 2
LOAD_TOLERANCE = 0.03
NFET_MIN_W = 0.42


def grid(value, step=0.01):
    """Round up to the layout grid, in um."""
    return round(math.ceil(value / step - 1e-9) * step, 2)


def probes():
    return {
        "unit": dict(UNIT, count=1),
        "diode_count": DIODE_COUNT,
        "bias_a": DIODE_COUNT * UNIT_CURRENT,
        "vctrl_l": VCTRL_PROBE_L,
        "load_l": LOAD_L,
        "resistor_l": RESISTOR_L,
    }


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


def width_targets(spec):
    narrow = spec.width["narrowest_budget"] * NARROW_DESIGN
    wide = spec.width["widest_budget"] * WIDE_DESIGN
    return narrow, spec.width["trim_target"], wide


def choose(spec, nominal):
    """Device sizes from the tt, 27 C probe currents and the starved-delay equation."""
    vdd = spec.vdd
    cox = nominal["c_load_per_um2"]
    narrow, trim, wide = width_targets(spec)

    # currents in units of the reference leg, W = T (1 - Iref / I) + the extra inverters
    def current(width):
        share = (width - (REFERENCE_INVERTERS - 2) * INVERTER_DELAY) / REFERENCE_DELAY
        if not 0 < share < 1:
            raise ValueError(f"width {width * 1e9:.3f} ns cannot be made with a {REFERENCE_DELAY * 1e9:.2f} ns reference")
        return 1 / (1 - share)

    base_rel = current(narrow)
    trim_rel = current(trim)
    wide_rel = current(wide)
    unit_rel = ((1 - VCTRL_SHARE) * trim_rel - base_rel) / TRIM_CODE
    if unit_rel <= 0:
        raise ValueError("the trim point leaves no current for the trim legs")
    reference_units = max(1, round(1 / unit_rel))
    base_units = round(base_rel * reference_units)
    unit = nominal["i_unit"]
    reference_current = reference_units * unit
    vctrl_full = (wide_rel - base_rel - 15 * unit_rel) * reference_current

    # output chain first, because inverter 1 loads the starved node
    nor_load = cox * (gate_area(DRIVER_INPUT["n"]) + gate_area(DRIVER_INPUT["p"]))
    series = 2
    pfet_total = series * nor_load * (vdd / 2) / NOR_RISE / nominal["i_pdrive"]
    fingers = max(1, math.ceil(pfet_total / NOR_PFET_FINGER))
    nfet_w = max(NFET_MIN_W, nor_load * (vdd / 2) / NOR_FALL / nominal["i_nlong"])
    nor = {
        "pb": fet("pfet_01v8_lvt", pfet_total / fingers, 0.35, fingers),
        "pa": fet("pfet_01v8_lvt", pfet_total / fingers, 0.35, fingers),
        "na": split("nfet_01v8_lvt", nfet_w, 0.35),
        "nb": split("nfet_01v8_lvt", nfet_w, 0.35),
    }
    a_load = cox * (gate_area(nor["pa"]) + gate_area(nor["na"]))
    inv2_n, inv2_p = inverter(a_load, nominal["i_ndrive"], nominal["i_pdrive"], vdd, INVERTER_DELAY)
    n1_load = cox * (gate_area(inv2_n) + gate_area(inv2_p))
    inv1_n, inv1_p = inverter(n1_load, nominal["i_ndrive"], nominal["i_pdrive"], vdd, INVERTER_DELAY)

    # starved node: what the reference delay needs, less what is there already
    pullup = fet("pfet_01v8_lvt", 1.0, 0.35)
    switch = fet("nfet_01v8_lvt", 1.0, 0.15)
    needed = REFERENCE_DELAY * reference_current / (vdd / 2)
    parasitic = cox * (gate_area(inv1_n) + gate_area(inv1_p)) + JUNCTION_F_PER_UM * (pullup["w"] + switch["w"])
    area = (needed - STARVED_WIRING - parasitic) / cox
    if area <= NFET_MIN_W * LOAD_L:
        raise ValueError("the starved node is already heavier than the reference delay allows")
    load = fet("nfet_01v8_lvt", area / LOAD_L, LOAD_L)

    # vctrl leg from the per-um probe at VDD, lengthened rather than drawn under 0.42 um
    per_um = nominal["i_vctrl"][-1]
    vctrl_w = vctrl_full / per_um
    vctrl_l = VCTRL_PROBE_L
    if vctrl_w < NFET_MIN_W:
        vctrl_l = round(VCTRL_PROBE_L * NFET_MIN_W / vctrl_w, 2)
        vctrl_w = NFET_MIN_W
    vctrl = fet("nfet_01v8_lvt", vctrl_w, vctrl_l)

    # Holding the tail near its working level while the clock is low keeps the legs saturated,
    # so they neither dump the tail's charge onto the starved node nor kick vbias at each edge.
    keeper = fet("pfet_01v8_lvt", 1.0, 0.35)
    clamp = fet("nfet_01v8_lvt", 1.0, 0.15)
    legs_area = UNIT["w"] * UNIT["l"] * (base_units + 15) + vctrl["w"] * vctrl["l"]
    decap_area = DECAP_RATIO * legs_area
    decap = fet("nfet_01v8_lvt", DECAP_W, round(decap_area / DECAP_W / DECAP_FINGERS, 2), DECAP_FINGERS)

    devices = {
        "pullup": pullup,
        "switch": switch,
        "keeper": keeper,
        "clamp": clamp,
        "load": load,
        "decap": decap,
        "vctrl": vctrl,
        "base": fet(UNIT["model"], UNIT["w"], UNIT["l"], base_units),
        "trim_unit": fet(UNIT["model"], UNIT["w"], UNIT["l"]),
        "trim_switch": fet("nfet_01v8_lvt", UNIT["w"], 0.15),
        "inv1_p": inv1_p,
        "inv1_n": inv1_n,
        "inv2_p": inv2_p,
        "inv2_n": inv2_n,
    }
    plan = {
        "reference_units": reference_units,
        "reference_delay_ns": REFERENCE_DELAY * 1e9,
        "starved_capacitance_ff": needed * 1e15,
        "targets_ns": {"narrowest": narrow * 1e9, "trim": trim * 1e9, "widest": wide * 1e9},
        "trim_code": TRIM_CODE,
        "vctrl_share": VCTRL_SHARE,
        "vctrl_full_ua": vctrl_full * 1e6,
    }
    return devices, nor, plan


def interpolate_vctrl(currents, vdd, target):
    """The vctrl at which a rising leg current reaches target.

    A monotone cubic through the sweep follows the leg's near-exponential rise below threshold
    better than straight lines would.
    """
    volts = np.linspace(0, vdd, len(currents))
    currents = np.asarray(currents, dtype=float)
    if np.any(np.diff(currents) <= 0):
        raise MeasureError("vctrl leg current does not rise with vctrl")
    if not currents[0] <= target <= currents[-1]:
        raise MeasureError(f"{target * 1e6:.3g} uA is outside the vctrl leg's range")
    curve = PchipInterpolator(volts, currents)
    if target == currents[-1]:
        return float(vdd)
    return float(brentq(lambda v: curve(v) - target, 0.0, vdd, xtol=1e-6))


def probe_results(values):
    out = {k: v for k, v in values.items() if not k.startswith("i_vctrl_")}
    out["i_vctrl"] = [values[f"i_vctrl_{step}"] for step in range(VCTRL_STEPS + 1)]
    return out


def predict(spec, sizing, legs_at):
    """First-order tA, planned tB and widths at every process and temperature."""
    vdd = spec.vdd
    devices = sizing["cells"]["pulsegen_delay"]["devices"]
    trim_vctrl = sizing["vctrl_trim"]
    reference_units = sizing["plan"]["reference_units"]
    rows = {}
    for corner, leg in legs_at.items():
        volts = np.linspace(0, vdd, len(leg["i_vctrl"]))
        vctrl_at = {v: float(np.interp(v, volts, leg["i_vctrl"])) for v in (0.0, vdd / 2, vdd, trim_vctrl)}
        unit_device = leg["i_base"] / devices["base"]["count"]
        inverters = (
            starved_delay(leg["c_n1"], vdd / 2, leg["i_inv1_p"])
            + starved_delay(leg["c_a"], vdd / 2, leg["i_inv2_n"])
        )

        def t_a(code, vctrl):
            total = leg["i_base"] + code * leg["i_unit"] + vctrl_at[vctrl]
            return starved_delay(leg["c_s"], vdd / 2, total) + inverters

        t_b = starved_delay(leg["c_s"], vdd / 2, reference_units * unit_device) + inverters * REFERENCE_INVERTERS / 2
        row = {
            "ta_c0_v0": t_a(0, 0.0),
            "ta_c15_v0": t_a(15, 0.0),
            "ta_c0_vdd": t_a(0, vdd),
            "ta_c15_vdd": t_a(15, vdd),
            "ta_c8_vhalf": t_a(8, vdd / 2),
            "ta_trim": t_a(sizing["plan"]["trim_code"], trim_vctrl),
            "tb_planned": t_b,
            "starved_base": starved_delay(leg["c_s"], vdd / 2, leg["i_base"]),
            "i_base": leg["i_base"],
            "i_unit": leg["i_unit"],
            "i_vctrl_0": vctrl_at[0.0],
            "i_vctrl_half": vctrl_at[vdd / 2],
            "i_vctrl_vdd": vctrl_at[vdd],
            "c_s": leg["c_s"],
        }
        row["w_narrowest"] = t_b - row["ta_c0_v0"]
        row["w_widest"] = t_b - row["ta_c15_vdd"]
        row["w_trim"] = t_b - row["ta_trim"]
        step_left = t_a(sizing["plan"]["trim_code"] - 1, trim_vctrl) - row["ta_trim"]
        row["trim_step"] = step_left
        rows[corner] = row
    return rows


def ratio_check(rows):
    """Design-review R1: widest over narrowest at least 3 s at every corner."""
    base = {corner: row["starved_base"] for corner, row in rows.items()}
    spread = max(base.values()) / min(base.values())
    checks = {}
    for corner, row in rows.items():
        if row["w_narrowest"] <= 0:
            checks[corner] = (float("inf"), False)
            continue
        ratio = row["w_widest"] / row["w_narrowest"]
        checks[corner] = (ratio, ratio >= 3 * spread)
    return spread, checks


def size(spec, runs_dir):
    """Sizing, leg figures and predictions, all in memory; nothing is written here."""
    vdd = spec.vdd
    corners = spec.corners()
    probe_jobs = [
        legs.probe_job(f"probe_{process}_{temp:g}", process, temp, vdd, probes()) for process, temp in corners
    ]
    probe_at = dict(zip(corners, map(probe_results, run_many(probe_jobs, runs_dir))))
    if ("tt", 27.0) not in probe_at:
        raise SimulationError("sizing needs the tt corner at 27 C")
    devices, nor, plan = choose(spec, probe_at[("tt", 27.0)])

    sizing = {
        "generator": "imatun size",
        "vdd": vdd,
        "plan": plan,
        "bench": {
            "current_ua": round(DIODE_COUNT * UNIT_CURRENT * 1e6, 4),
            "diode": fet(UNIT["model"], UNIT["w"], UNIT["l"], DIODE_COUNT),
            "driver_input": DRIVER_INPUT,
        },
        "cells": {
            "pulsegen_delay": {
                "ports": ["clk", "vctrl", "vbias", "trim0", "trim1", "trim2", "trim3", "a", "vdd", "vss"],
                "devices": devices,
            },
            "pulsegen_nor": {"ports": ["a", "b", "c", "vdd", "vss"], "devices": nor},
        },
    }

    # the parasitic estimate is rough, so the load is corrected from the measured node
    load = devices["load"]
    cox = probe_at[("tt", 27.0)]["c_load_per_um2"]
    needed = plan["starved_capacitance_ff"] * 1e-15 - STARVED_WIRING
    for attempt in range(LOAD_PASSES + 1):
        leg_jobs = [
            legs.leg_job(f"legs_{process}_{temp:g}", process, temp, vdd, sizing) for process, temp in corners
        ]
        legs_at = dict(zip(corners, map(probe_results, run_many(leg_jobs, runs_dir))))
        nominal = legs_at[("tt", 27.0)]
        error = nominal["c_s"] - needed
        if abs(error) <= LOAD_TOLERANCE * needed or attempt == LOAD_PASSES:
            break
        area = load["w"] * load["l"] * load["count"] - error / cox
        if area <= NFET_MIN_W * LOAD_L:
            raise ValueError("the starved node is already heavier than the reference delay allows")
        load.update(fet("nfet_01v8_lvt", area / LOAD_L, LOAD_L))
    plan["load_passes"] = attempt
    trim_current = VCTRL_SHARE * (
        nominal["i_base"] + TRIM_CODE * nominal["i_unit"]
    ) / (1 - VCTRL_SHARE)
    sizing["vctrl_trim"] = round(interpolate_vctrl(nominal["i_vctrl"], vdd, trim_current), 4)

    rows = predict(spec, sizing, legs_at)
    spread, checks = ratio_check(rows)
    resistor = {corner: probe_at[corner]["i_rbias"] for corner in corners}
    return sizing, rows, spread, checks, resistor
