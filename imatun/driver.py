"""Sizing of the output driver and the RC shaper, and their refinement against transients."""

import math
from pathlib import Path

from . import netlist, pair
from .errors import MeasureError
from .legs import KIT, fet as fet_lines, header
from .loadpost import impulse_figures
from .measure import read_wrdata
from .pair import Setting
from .pdk import corner_lines
from .runner import Job, run_many

FOLLOWER_L = 0.15
# the first pre-driver inverter is the NOR's load that the clock split was sized into
PRE1 = {
    "n": {"model": "nfet_01v8_lvt", "w": 4.0, "l": 0.15, "count": 1},
    "p": {"model": "pfet_01v8_lvt", "w": 8.0, "l": 0.35, "count": 1},
}
# Kit values of cap_mim_m3_1: area capacitance and the growth of each side (sw_cap_mim_ca and
# sw_cap_mim_dw at nominal); the side may not pass 30 um in Magic's generator.
MIM_F_PER_UM2 = 2.0e-15
MIM_GROWTH_UM = 0.15
MIM_SIDE_MAX = 30.0
# candidates of the refinement, as multiples of the follower law's count and extra pre2 units
FOLLOWER_STEPS = (1.0, 1.3, 1.6)
PRE2_EXTRA = (0, 1, 2)
STOP = 9e-9


def follower_probe_job(name, corner, vdd, finger, aim):
    """Current of one follower finger with its gate and drain at VDD and its source at the aimed peak."""
    device = {"model": "nfet_01v8_lvt", "w": finger, "l": FOLLOWER_L, "count": 1}
    lines = header("follower probe", corner, vdd)
    lines += [
        f"vout out 0 {aim:g}",
        *fet_lines("follower", device, "vdd", "vdd", "out"),
        ".control",
        "op",
        "let i_follower = i(vout)",
        "echo RESULT i_follower $&i_follower",
        ".endc",
        ".end",
    ]
    return Job(name, "\n".join(lines) + "\n", ["i_follower"])


def follower_count(aim, load_ohm, finger_current):
    """Fingers that carry the aimed peak into the load resistor at DC, the follower law."""
    if finger_current <= 0:
        raise MeasureError(f"a follower finger carries {finger_current} A at the aimed peak")
    return max(1, math.ceil(aim / load_ohm / finger_current - 1e-9))


def pre2_count(follower, unit_n, unit_p):
    """Pre2 units for an equal gate-area taper from the first inverter to the follower."""
    first = PRE1["n"]["w"] * PRE1["n"]["l"] + PRE1["p"]["w"] * PRE1["p"]["l"]
    last = follower["w"] * follower["l"] * follower["count"]
    unit = unit_n["w"] * unit_n["l"] + unit_p["w"] * unit_p["l"]
    return max(1, round(math.sqrt(first * last) / unit))


def driver_devices(finger, fingers, pre2):
    return {
        "pre1_n": dict(PRE1["n"]),
        "pre1_p": dict(PRE1["p"]),
        "pre2_n": dict(PRE1["n"], count=pre2),
        "pre2_p": dict(PRE1["p"], count=pre2),
        "follower": {"model": "nfet_01v8_lvt", "w": finger, "l": FOLLOWER_L, "count": fingers},
    }


def mim(capacitance):
    """Equal square units of cap_mim_m3_1 in parallel, each side at most MIM_SIDE_MAX."""
    if capacitance <= 0:
        raise ValueError(f"a series capacitor of {capacitance} F can't be drawn")
    largest = MIM_F_PER_UM2 * (MIM_SIDE_MAX + MIM_GROWTH_UM) ** 2
    units = math.ceil(capacitance / largest - 1e-9)
    side = math.sqrt(capacitance / units / MIM_F_PER_UM2) - MIM_GROWTH_UM
    side = math.floor(side * 100 + 0.5) / 100
    return {"model": "cap_mim_m3_1", "w": side, "l": side, "count": units}


def mim_farads(device):
    return device["count"] * MIM_F_PER_UM2 * (device["w"] + MIM_GROWTH_UM) * (device["l"] + MIM_GROWTH_UM)


def shaper_devices(spec, resistor):
    """Cs from tau = R (Cs + C) and the hold resistor; resistor(ohms) draws a res_high_po chain."""
    series = spec.shaper["tau"] / spec.load_ohm - spec.load_f
    return {"cs": mim(series), "r_hold": resistor(spec.shaper["hold_ratio"] * spec.load_ohm)}


def load_lines(tag, spec):
    """The bench load on out and mono, 50 ohm in parallel with 1 pF each."""
    lines = []
    for node in ("out", "mono"):
        lines += [f"r{node}_{tag} {node}_{tag} 0 {spec.load_ohm:g}", f"c{node}_{tag} {node}_{tag} 0 {spec.load_f:g}"]
    return lines


def pullup_lines(fingers, stages):
    """A pfet pull-up of (finger width, count) at L = 0.35 um, behind an odd chain of inverters of
    the given unit counts, the plan's other output stage."""
    if len(stages) % 2 == 0:
        raise ValueError("a pfet pull-up needs an odd number of inverters before its gate")
    nodes = ["c_g"] + [f"p{index}_g" for index in range(1, len(stages))] + ["gp_g"]
    n, p = PRE1["n"], PRE1["p"]
    lines = []
    for index, units in enumerate(stages):
        for unit in range(units):
            lines += [
                f"Xpre{index}n{unit} {nodes[index + 1]} {nodes[index]} 0 0 {KIT[n['model']]} w={n['w']:g} l={n['l']:g}",
                f"Xpre{index}p{unit} {nodes[index + 1]} {nodes[index]} sup_g sup_g {KIT[p['model']]} w={p['w']:g} l={p['l']:g}",
            ]
    width, count = fingers
    lines += [f"Xpullup{index} out_g gp_g sup_g sup_g {KIT['pfet_01v8_lvt']} w={width:g} l=0.35" for index in range(count)]
    return lines


def job(name, spec, sizing, corner, setting, wiring, stage=None):
    """One transient of the schematic generator, clock split through shaper, into the bench loads.

    stage gives other output-stage lines in place of pulsegen_driver.
    """
    cells = (*pair.CELLS, "pulsegen_driver", "pulsegen_shaper")
    lines = [f"* generator at {corner.name}", *corner_lines(corner.process, corner.passives, corner.passives)]
    lines += [f".temp {corner.temp:g}"]
    lines += [pair.with_wiring(netlist.spice(cell, sizing), wiring.get(cell)) for cell in cells]
    lines += pair.chain_lines("g", setting, spec.vdd, sizing, load=False)
    lines += stage if stage is not None else ["xdriver_g c_g out_g sup_g 0 pulsegen_driver"]
    lines += [
        "xshaper_g out_g mono_g 0 pulsegen_shaper",
        *load_lines("g", spec),
        ".control",
        f"tran 1p {STOP:g} 0 4p",
        "wrdata waves.txt v(out_g) v(mono_g)",
        "echo RESULT done 1",
        ".endc",
        ".end",
    ]
    return Job(name, "\n".join(lines) + "\n", ["done"])


def impulse(folder):
    """Peak and FWHM of the first impulse at out, measured as the range bench measures them."""
    time, (out, _) = read_wrdata(Path(folder) / "waves.txt", 2)
    return impulse_figures(time, out, pair.START - 0.5e-9, STOP)


def refine(spec, sizing, runs_dir, corners, equation, wiring):
    """The follower and pre2 counts from a fixed grid around the follower law.

    Every candidate runs the narrowest setting at each corner given. The least follower whose
    lowest peak reaches the aim is kept; if none does, the one with the highest lowest peak.
    """
    finger = spec.driver["follower_finger"]
    candidates = []
    for step in FOLLOWER_STEPS:
        for extra in PRE2_EXTRA:
            fingers = max(1, round(equation["fingers"] * step))
            candidates.append((fingers, equation["pre2"] + extra))
    jobs, keys = [], []
    for index, (fingers, pre2) in enumerate(candidates):
        cells = dict(sizing["cells"])
        cells["pulsegen_driver"] = {"ports": netlist.PORTS["pulsegen_driver"],
                                    "devices": driver_devices(finger, fingers, pre2)}
        candidate = {**sizing, "cells": cells}
        for corner in corners:
            jobs.append(job(f"driver{index:02d}_{corner.tag}", spec, candidate, corner, Setting(0, 0.0), wiring))
            keys.append((index, corner))
    run_many(jobs, runs_dir)
    figures = {}
    for item, key in zip(jobs, keys):
        figures[key] = impulse(Path(runs_dir) / item.name)

    rows = []
    for index, (fingers, pre2) in enumerate(candidates):
        lowest = min(figures[(index, corner)]["peak"] for corner in corners)
        worst = min(corners, key=lambda corner: figures[(index, corner)]["peak"])
        rows.append({"fingers": fingers, "pre2": pre2, "lowest_peak": lowest, "corner": worst.name,
                     "fwhm_ns": figures[(index, worst)]["fwhm"] * 1e9})
    return choose(rows, spec.driver["peak_aim"]), rows


def choose(rows, aim):
    """The least follower whose lowest peak reaches the aim, then the fewest pre2 units; the highest
    lowest peak when none reaches it."""
    if not rows:
        raise MeasureError("no driver candidate to choose from")
    reaching = [row for row in rows if row["lowest_peak"] >= aim]
    if reaching:
        return min(reaching, key=lambda row: (row["fingers"], row["pre2"], -row["lowest_peak"]))
    return max(rows, key=lambda row: row["lowest_peak"])


def size(spec, sizing, runs_dir, resistor, slowest, corners, wiring):
    """Driver and shaper entries added to the sizing, and the record of how they were chosen.

    The follower law is taken at the slowest corner; the refinement runs at every corner given.
    """
    finger = spec.driver["follower_finger"]
    aim = spec.driver["peak_aim"]
    probe = run_many([follower_probe_job(f"follower_{slowest.tag}", slowest, spec.vdd, finger, aim)], runs_dir)[0]
    fingers = follower_count(aim, spec.load_ohm, probe["i_follower"])
    follower = {"model": "nfet_01v8_lvt", "w": finger, "l": FOLLOWER_L, "count": fingers}
    equation = {"fingers": fingers, "pre2": pre2_count(follower, PRE1["n"], PRE1["p"]),
                "finger_ma": probe["i_follower"] * 1e3, "corner": slowest.name}

    shaper = shaper_devices(spec, resistor)
    staged = {**sizing, "cells": {**sizing["cells"],
                                  "pulsegen_shaper": {"ports": netlist.PORTS["pulsegen_shaper"], "devices": shaper}}}
    kept, rows = refine(spec, staged, runs_dir, corners, equation, wiring)
    cells = dict(sizing["cells"])
    cells["pulsegen_driver"] = {"ports": netlist.PORTS["pulsegen_driver"],
                                "devices": driver_devices(finger, kept["fingers"], kept["pre2"])}
    cells["pulsegen_shaper"] = staged["cells"]["pulsegen_shaper"]
    record = {"equation": equation, "candidates": rows, "kept": kept,
              "cs_pf": mim_farads(shaper["cs"]) * 1e12, "tau_ps": spec.shaper["tau"] * 1e12}
    return {**sizing, "cells": cells}, record
