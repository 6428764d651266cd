"""Sizing of the output driver and the RC shaper, and their refinement against transients."""

import math
from pathlib import Path

from .. import netlist
from ..errors import MeasureError
from ..measure import read_wrdata
from ..pdk import KIT, fet as fet_lines, header
from ..pdk import corner_lines
from ..runner import Job, run_many
from . import pair
from .benches import load_lines, ruler, transient
from .loadpost import settled
from .pair import Setting

FOLLOWER_L = 0.15
# the bench's driver input, which the clock split was sized into, and the pre-driver's units
PRE1 = {
    "n": {"model": "nfet_01v8_lvt", "w": 4.0, "l": 0.15, "count": 1},
    "p": {"model": "pfet_01v8_lvt", "w": 8.0, "l": 0.35, "count": 1},
}
PRE2_P_W = 8.0
# the most follower fingers that the top cell's corner beside the NOR takes; a wider follower is
# drawn with wider fingers
FOLLOWER_FINGERS_MAX = 21
# Kit values of cap_mim_m3_1: area capacitance and the growth of each side (sw_cap_mim_ca and
# sw_cap_mim_dw at nominal); the side may not pass 30 um in Magic's generator.
MIM_F_PER_UM2 = 2.0e-15
MIM_GROWTH_UM = 0.15
MIM_SIDE_MAX = 30.0
# Candidates of the refinement: the follower as multiples of its law's count, the first inverter's
# (nfet, pfet) widths, whose switching point sets how much of a narrow, slow-edged impulse at c
# reaches the follower, and the second inverter's (nfet, pfet) unit counts.
FOLLOWER_STEPS = (1.0, 1.3)
PRE1_WIDTHS = ((4.0, 8.0), (5.0, 7.0), (6.0, 6.0), (7.0, 5.0))
PRE2_UNITS = ((2, 3), (1, 4))

# Wiring of the laid-out top cell on the nets between the cells, each net's whole capacitance to
# every other net taken to ground, from signoff extract of pulsegen with parasitics "c" at commit
# f644a06, before the driver was resized. Coupling to switching nets is taken as grounded.
TOP_WIRING = {
    "pulsegen_nor": {"a": 12.9e-15, "b": 16.7e-15, "c": 20.8e-15},
    "pulsegen_driver": {"d1": 7.3e-15, "g": 22.4e-15, "out": 94.1e-15},
    "pulsegen_shaper": {"mono": 53.1e-15},
}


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


def driver_devices(finger, fingers, pre1, pre2):
    """pre1 gives the first inverter's (nfet, pfet) widths; pre2 the second's (nfet, pfet) units,
    whose nfet fingers are as wide as the first inverter's, as the layout stacks them."""
    return {
        "pre1_n": dict(PRE1["n"], w=pre1[0]),
        "pre1_p": dict(PRE1["p"], w=pre1[1]),
        "pre2_n": dict(PRE1["n"], w=pre1[0], count=pre2[0]),
        "pre2_p": dict(PRE1["p"], w=max(PRE2_P_W, pre1[1]), count=pre2[1]),
        "follower": follower(finger, fingers),
    }


def follower(finger, fingers):
    """fingers of finger um, drawn as at most FOLLOWER_FINGERS_MAX fingers of the same total width."""
    drawn = min(fingers, FOLLOWER_FINGERS_MAX)
    width = math.ceil(finger * fingers / drawn * 100 - 1e-6) / 100
    return {"model": "nfet_01v8_lvt", "w": width, "l": FOLLOWER_L, "count": drawn}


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
    lines += [f".temp {corner.temp:g}", ".option reltol=1e-4", *ruler()]
    lines += [pair.with_wiring(netlist.spice(cell, sizing), wiring.get(cell)) for cell in cells]
    lines += pair.chain_lines("g", setting, spec.vdd, sizing, load=False)
    lines += stage if stage is not None else ["xdriver_g c_g out_g sup_g 0 pulsegen_driver"]
    lines += [
        "xshaper_g out_g mono_g 0 pulsegen_shaper",
        *load_lines(sizing["bench"]["load"], "_g"),
        ".control",
        transient(pair.SETTLED),
        "wrdata waves.txt v(out_g) v(mono_g)",
        "echo RESULT done 1",
        ".endc",
        ".end",
    ]
    return Job(name, "\n".join(lines) + "\n", ["done"])


def impulse(folder, vdd):
    """Peak and FWHM of the impulse at out in the measured period, measured as the range bench measures
    them; a collapsed impulse gives the whole period as its width."""
    time, (out, _) = read_wrdata(Path(folder) / "waves.txt", 2)
    return settled(time, out, pair.SETTLED, vdd)


def refine(spec, sizing, runs_dir, corners, equation, wiring):
    """The follower and the pre-driver from a fixed grid around the follower law.

    Every candidate runs the narrowest setting at each corner given, with the top cell's wiring.
    """
    finger = spec.driver["follower_finger"]
    wiring = {**wiring, **TOP_WIRING}
    candidates = [(max(1, round(equation["fingers"] * step)), pre1, pre2)
                  for step in FOLLOWER_STEPS for pre1 in PRE1_WIDTHS for pre2 in PRE2_UNITS]
    jobs, keys = [], []
    for index, (fingers, pre1, pre2) in enumerate(candidates):
        cells = dict(sizing["cells"])
        cells["pulsegen_driver"] = {"ports": netlist.PORTS["pulsegen_driver"],
                                    "devices": driver_devices(finger, fingers, pre1, pre2)}
        candidate = {**sizing, "cells": cells}
        for corner in corners:
            jobs.append(job(f"driver{index:02d}_{corner.tag}", spec, candidate, corner, Setting(0, 0.0), wiring))
            keys.append((index, corner))
    run_many(jobs, runs_dir, stage="driver grid")
    figures = {}
    for item, key in zip(jobs, keys):
        figures[key] = impulse(Path(runs_dir) / item.name, spec.vdd)

    rows = [candidate_row(candidate, {corner: figures[(index, corner)] for corner in corners})
            for index, candidate in enumerate(candidates)]
    return choose(rows, spec.driver["peak_aim"], spec.budgets()["narrowest"] * 1e9), rows


def candidate_row(candidate, impulses):
    """A candidate's lowest peak and widest FWHM over the corners; impulses holds each corner's
    figures in the order the corners were run."""
    fingers, pre1, pre2 = candidate
    low = min(impulses, key=lambda corner: impulses[corner]["peak"])
    wide = max(impulses, key=lambda corner: impulses[corner]["fwhm"])
    return {"fingers": fingers, "pre1": list(pre1), "pre2": list(pre2),
            "lowest_peak": impulses[low]["peak"], "peak_corner": low.name,
            "fwhm_ns": impulses[wide]["fwhm"] * 1e9, "fwhm_corner": wide.name}


def choose(rows, aim, budget_ns):
    """Of the candidates whose narrowest FWHM stays within its budget at every corner, the least
    follower whose lowest peak reaches the aim, then the narrowest; when none reaches it, the
    highest lowest peak, and when none stays within the budget, the narrowest FWHM."""
    if not rows:
        raise MeasureError("no driver candidate to choose from")
    within = [row for row in rows if row["fwhm_ns"] <= budget_ns]
    reaching = [row for row in within if row["lowest_peak"] >= aim]
    if reaching:
        return min(reaching, key=lambda row: (row["fingers"], row["fwhm_ns"]))
    if within:
        return max(within, key=lambda row: row["lowest_peak"])
    return min(rows, key=lambda row: row["fwhm_ns"])


def size(spec, sizing, runs_dir, resistor, slowest, corners, wiring):
    """Driver and shaper entries added to the sizing, and the record of how they were chosen.

    The follower law is taken at the slowest corner; the refinement runs at every corner given.
    """
    finger = spec.driver["follower_finger"]
    aim = spec.driver["peak_aim"]
    probe = run_many([follower_probe_job(f"follower_{slowest.tag}", slowest, spec.vdd, finger, aim)], runs_dir,
                     stage="follower probe")[0]
    fingers = follower_count(aim, spec.load_ohm, probe["i_follower"])
    equation = {"fingers": fingers, "finger_ma": probe["i_follower"] * 1e3, "corner": slowest.name}

    shaper = shaper_devices(spec, resistor)
    staged = {**sizing, "cells": {**sizing["cells"],
                                  "pulsegen_shaper": {"ports": netlist.PORTS["pulsegen_shaper"], "devices": shaper}}}
    kept, rows = refine(spec, staged, runs_dir, corners, equation, wiring)
    cells = dict(sizing["cells"])
    cells["pulsegen_driver"] = {"ports": netlist.PORTS["pulsegen_driver"],
                                "devices": driver_devices(finger, kept["fingers"], kept["pre1"], kept["pre2"])}
    cells["pulsegen_shaper"] = staged["cells"]["pulsegen_shaper"]
    record = {"equation": equation, "candidates": rows, "kept": kept,
              "cs_pf": mim_farads(shaper["cs"]) * 1e12, "tau_ps": spec.shaper["tau"] * 1e12}
    return {**sizing, "cells": cells}, record
