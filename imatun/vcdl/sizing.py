"""Equation sizing of the delay line's stage from DC and AC probes, refined against transients of the line."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from ..errors import MeasureError, SpecError
from ..mismatch import kit_slope
from ..pdk import fet, header
from ..pdk import corner_lines
from ..runner import Job, run_many
from . import cells, line

# Fixed parts of the stage. The pullup is short so that it switches the next node well before the
# starved one has moved far, which keeps the trip near VDD - |Vtp| at every leg current and the
# delay inversely proportional to the leg current. The switch only has to carry the leg's largest
# current with a small drop. The load is drawn at a fixed width and grows in length.
PULLUP_L = 0.5
SWITCH = {"model": "nfet_01v8_lvt", "w": 2.0, "l": 0.15, "count": 1}
LEG_L = 4.0
LOAD_W = 6.0
LOAD_L_MAX = 12.0
LOAD_FINGERS_MAX = 8
NFET_MIN_W = 0.42

# probes: the leg's drain sits near the middle of the starved node's fall, the node's capacitance
# is taken there too, and the sweeps step by STEP volts
LEG_DRAIN = 0.9
NODE_BIAS = 1.0
NODE_VLINE = 0.8
STEP = 0.02
VLINE_GRID = 0.01

SIMPLEX = 0.1
# The output starts to rise before the input reaches the DC trip, so only half of the further fall
# is counted; with it the equations came within 15 % of the line's transients at every corner.
RISE_SHARE = 0.5
# a missing edge at the low end is scored as this many frames
MISSING_FRAMES = 1.5


def grid(value, step=0.01):
    return round(math.ceil(value / step - 1e-9) * step, 2)


def device(model, w, l, count=1):
    if model.startswith("nfet") and w < NFET_MIN_W:
        raise ValueError(f"nfet of {w} um is under the model's {NFET_MIN_W} um")
    if model.startswith("pfet") and l < 0.35:
        raise ValueError(f"pfet of l = {l} um is under the model's 0.35 um")
    return {"model": model, "w": grid(w), "l": grid(l), "count": int(count)}


def label(corner, nominal):
    """The sign-off name of a sizing corner: tt, or process_cold and process_hot."""
    if corner.temp == nominal:
        return corner.process
    return f"{corner.process}_{'cold' if corner.temp < nominal else 'hot'}"


def volts(vdd):
    return np.round(np.arange(0, vdd + STEP / 2, STEP), 6)


def sweep(name, source, sign, points):
    lines = []
    for step in range(points):
        lines += [f"let {name}_v{step} = {sign}i({source})[{step}]", f"echo RESULT {name}_{step} $&{name}_v{step}"]
    return lines


def probe_job(name, corner, vdd):
    """Unit leg and pullup currents against their gates, and the gate capacitance per um2."""
    points = len(volts(vdd))
    leg = {"model": "nfet_01v8_lvt", "w": 1.0, "l": LEG_L, "count": 1}
    pullup = {"model": "pfet_01v8_lvt", "w": 1.0, "l": PULLUP_L, "count": 1}
    lines = header("vcdl probe: unit leg, unit pullup and gate capacitance", corner, vdd)
    lines += [
        "vgl gl 0 0",
        f"vdl dl 0 {LEG_DRAIN:g}",
        *fet("leg", leg, "dl", "gl", "0"),
        "vgp gp 0 0",
        f"vdp dp 0 {vdd / 2:g}",
        *fet("pullup", pullup, "dp", "gp", "vdd"),
        f"vcap gc 0 dc {NODE_BIAS:g} ac 1",
        *fet("cap", {"model": "nfet_01v8_lvt", "w": 4.0, "l": 1.0, "count": 1}, "0", "gc", "0"),
        ".control",
        f"dc vgl 0 {vdd:g} {STEP:g}",
        *sweep("i_leg", "vdl", "-", points),
        f"dc vgp 0 {vdd:g} {STEP:g}",
        *sweep("i_pullup", "vdp", "", points),
        "ac lin 1 10meg 10meg",
        "let c_area = imag(-i(vcap)) / (2*pi*10e6) / 4",
        "echo RESULT c_per_um2 $&c_area",
        ".endc",
        ".end",
    ]
    expect = ["c_per_um2"] + [f"{name}_{step}" for name in ("i_leg", "i_pullup") for step in range(points)]
    return Job(name, "\n".join(lines) + "\n", expect)


def node_job(name, corner, vdd, devices):
    """Capacitance of a stage's inner node while it falls, without the load: its own pullup and
    switch drains, the tail behind the switch, and the next inverter's gates."""
    lines = header("vcdl probe: node capacitance without the load", corner, vdd)
    lines += [
        f"vnode o 0 dc {NODE_BIAS:g} ac 1",
        f"vline vline 0 {NODE_VLINE:g}",
        *fet("pullup", devices["pullup"], "o", "vdd", "vdd"),
        *fet("switch", devices["switch"], "o", "vdd", "t"),
        *fet("leg", devices["leg"], "t", "vline", "0"),
        *fet("nextp", devices["pullup"], "vdd", "o", "vdd"),
        *fet("nextn", devices["switch"], "0", "o", "0"),
        ".control",
        "ac lin 1 10meg 10meg",
        "let c_node = imag(-i(vnode)) / (2*pi*10e6)",
        "echo RESULT c_node $&c_node",
        ".endc",
        ".end",
    ]
    return Job(name, "\n".join(lines) + "\n", ["c_node"])


def curves(values, vdd):
    points = len(volts(vdd))
    return {
        "volts": volts(vdd),
        "i_leg": np.array([values[f"i_leg_{step}"] for step in range(points)]),
        "i_pullup": np.array([values[f"i_pullup_{step}"] for step in range(points)]),
        "c_per_um2": values["c_per_um2"],
    }


def bracket_low(probe, steep_max):
    """The lowest vline on the grid at which the unit leg's gm/Id has fallen to steep_max."""
    grid_volts, current = probe["volts"], probe["i_leg"]
    usable = current > 0
    slope = np.gradient(np.log(np.where(usable, current, 1e-30)), grid_volts)
    for vline, value, good in zip(grid_volts, slope, usable):
        if good and vline > 0.2 and value <= steep_max:
            return round(math.ceil(vline / VLINE_GRID - 1e-9) * VLINE_GRID, 2)
    raise SpecError(f"the leg's gm/Id never falls to {steep_max:g} /V below VDD")


def leg_current(probe, w, vline):
    return w * float(np.interp(vline, probe["volts"], probe["i_leg"]))


def trip(probe, w, current):
    """Input voltage at which a pullup of width w carries current, the next inverter's trip."""
    grid_volts, per_um = probe["volts"], probe["i_pullup"] * w
    # the pullup's current falls as its gate rises; interp needs rising abscissae
    order = np.argsort(per_um)
    if current >= per_um.max():
        return float(grid_volts[0])
    if current <= per_um.min():
        return float(grid_volts[-1])
    return float(np.interp(current, per_um[order], grid_volts[order]))


def rise_swing(probe, w, current, start):
    """How much further the input must fall below the trip for the pullup's surplus over the leg
    current to lift the output by VDD/2: the integral of (I_pullup - I_leg) over the input, from
    the trip down, equals I_leg VDD/2. The starved input keeps falling at I_leg / C, so the time
    this takes is C times this swing over I_leg, the same form as the starved fall's."""
    grid_volts = probe["volts"]
    surplus = w * probe["i_pullup"] - current
    need = current * grid_volts[-1] / 2
    total, vin = 0.0, start
    while vin > 0:
        lower = max(0.0, vin - STEP / 4)
        gained = (STEP / 4) * max(0.0, float(np.interp((vin + lower) / 2, grid_volts, surplus)))
        if total + gained >= need:
            return start - vin + (need - total) / gained * (vin - lower)
        total, vin = total + gained, lower
    return start


def stage_delay(probe, devices, capacitance, vline, vdd):
    """C (swing to the next inverter's trip plus the swing that lifts its output to VDD/2) / I."""
    leg = devices["leg"]["w"] * devices["leg"]["count"]
    pullup = devices["pullup"]["w"] * devices["pullup"]["count"]
    current = leg_current(probe, leg, vline)
    if current <= 0:
        raise MeasureError(f"no leg current at vline {vline:g} V")
    threshold = trip(probe, pullup, current)
    swing = vdd - threshold + RISE_SHARE * rise_swing(probe, pullup, current, threshold)
    return capacitance * swing / current, current, swing


def load_area(devices):
    load = devices["load"]
    return load["w"] * load["l"] * load["count"]


def load_device(area):
    fingers = max(1, math.ceil(area / LOAD_W / LOAD_L_MAX - 1e-9))
    if fingers > LOAD_FINGERS_MAX:
        raise SpecError(f"the frame needs {area:.0f} um2 of load a node, more than {LOAD_FINGERS_MAX} fingers of "
                        f"{LOAD_W:g} x {LOAD_L_MAX:g} um; the line cannot reach it")
    return device("nfet_01v8_lvt", LOAD_W, max(0.15, area / LOAD_W / fingers), fingers)


def choose(spec, probes):
    """Leg and pullup from their mismatch budgets, the bracket, and the load that puts the fastest
    corner's last tap margin above the frame at the bracket's low end."""
    vdd = spec.vdd
    nominal = probes[spec.nominal_corner()]
    low = bracket_low(nominal, spec.steep_max)

    leg_area = (spec.steep_max * kit_slope("nfet_01v8_lvt") / spec.leg_sigma) ** 2
    leg = device("nfet_01v8_lvt", max(NFET_MIN_W, leg_area / LEG_L), LEG_L)

    # the trip moves with the pullup's width, so its area is found in a few passes
    slope = kit_slope("pfet_01v8_lvt")
    width = 1.0
    for _ in range(4):
        swing = vdd - trip(nominal, width, leg_current(nominal, leg["w"], low))
        width = (slope / swing / spec.pullup_sigma) ** 2 / PULLUP_L
    pullup = device("pfet_01v8_lvt", width, PULLUP_L)
    fixed = {"pullup": pullup, "switch": dict(SWITCH), "leg": leg}
    return low, fixed


def plan_load(spec, probes, nodes, fixed, low):
    """Load area from the equations at every corner, and the bracket's high end."""
    vdd, target = spec.vdd, spec.spacing
    delays = {corner: stage_delay(probe, fixed, 1.0, low, vdd)[0] for corner, probe in probes.items()}
    fastest = min(delays, key=delays.get)
    needed = target * (1 + spec.margin) / delays[fastest]
    area = (needed - nodes[fastest]) / probes[fastest]["c_per_um2"]
    if area < NFET_MIN_W * 0.15:
        raise SpecError(f"a stage delay of {target * 1e12:.0f} ps is shorter than the stage without a load gives at "
                        f"the bracket's low end ({nodes[fastest] * delays[fastest] * 1e12:.0f} ps); the line cannot "
                        "reach that frame")
    load = load_device(area)
    devices = {**fixed, "load": load}
    high = bracket_high(spec, probes, nodes, devices, low)
    return devices, high, fastest


def capacitance(probe, node, devices):
    return node + probe["c_per_um2"] * load_area(devices)


def equation_delay(spec, probe, node, devices, vline):
    return spec.taps * stage_delay(probe, devices, capacitance(probe, node, devices), vline, spec.vdd)[0]


def bracket_high(spec, probes, nodes, devices, low):
    """The lowest vline on the grid at which every corner's last tap is margin below the frame."""
    aim = spec.frame / (1 + spec.margin)
    for vline in np.arange(low, spec.vdd + VLINE_GRID / 2, VLINE_GRID):
        if all(equation_delay(spec, probes[c], nodes[c], devices, vline) <= aim for c in probes):
            return round(float(vline), 2)
    raise SpecError(f"at vline = VDD the slowest corner's last tap is still later than {aim * 1e9:.3g} ns; the line "
                    f"cannot reach a {spec.frame * 1e9:g} ns frame with {spec.margin * 100:g} % margin")


def equation_rows(spec, probes, nodes, devices, low, high):
    """Per corner: currents, swing and last-tap delay at both ends, and the vline that locks."""
    rows = {}
    for corner, probe in probes.items():
        cap = capacitance(probe, nodes[corner], devices)
        row = {"c_node_ff": cap * 1e15}
        for end, vline in (("low", low), ("high", high)):
            delay, current, swing = stage_delay(probe, devices, cap, vline, spec.vdd)
            row[f"i_{end}_ua"] = current * 1e6
            row[f"swing_{end}_v"] = swing
            row[f"delay_{end}_ns"] = delay * spec.taps * 1e9
        row["lock_v"] = lock_vline(spec, probe, nodes[corner], devices, low, spec.vdd)
        rows[corner] = row
    return rows


def lock_vline(spec, probe, node, devices, low, high, scale=1.0):
    """The vline at which the equations' last-tap delay, times scale, equals the frame."""
    grid_volts = np.arange(low - 0.2, high + 1e-9, 0.005)
    delays = np.array([scale * equation_delay(spec, probe, node, devices, v) for v in grid_volts])
    if not (delays.min() <= spec.frame <= delays.max()):
        return None
    # delays fall with vline; interp needs rising abscissae
    return float(np.interp(spec.frame, delays[::-1], grid_volts[::-1]))


# transients of the line

def line_job(name, corner, spec, sizing, vline):
    """The whole line at one corner and vline, its cells written from the sizing in memory."""
    netlists = cells.stage_spice(sizing, "the sizing in memory") + cells.top_spice(sizing, "the sizing in memory")
    includes = [*corner_lines(corner.process, corner.passives, corner.passives), f".temp {corner.temp:g}", netlists]
    title = f"vcdl line at {corner.name}, vline {vline:.4g} V"
    return Job(name, line.deck(title, includes, spec.vdd, vline, spec.frame, spec.taps))


def sizing_file(spec, devices, low, high, plan):
    return {
        "generator": "imatun size vcdl",
        "vdd": spec.vdd,
        "taps": spec.taps,
        "frame": spec.frame,
        "vline": {"low": low, "high": high},
        "cells": {
            cells.STAGE: {"ports": cells.STAGE_PORTS, "devices": devices},
            cells.TOP: {"ports": cells.top_ports(spec.taps)},
        },
        "plan": plan,
    }


def with_load(sizing, length):
    load = dict(sizing["cells"][cells.STAGE]["devices"]["load"], l=max(0.15, grid(length)))
    devices = {**sizing["cells"][cells.STAGE]["devices"], "load": load}
    stage = {**sizing["cells"][cells.STAGE], "devices": devices}
    return {**sizing, "cells": {**sizing["cells"], cells.STAGE: stage}}


def measured_delay(folder, spec):
    """The last tap's delay, or None when an edge is missing."""
    try:
        return line.last_tap_delay(Path(folder) / line.WAVES, spec.taps, spec.vdd)
    except line.MissingEdge:
        return None


def refine_corners(spec):
    """tt at its nominal temperature and every other process at both extreme temperatures."""
    return [corner for corner in spec.corners() if corner.process != "tt" or corner.temp == spec.nominal]


def objectives(spec, delays):
    """The fastest corner's last tap at the bracket's low end and the slowest one's at its high end,
    each against its aim, in ns. A missing edge counts as MISSING_FRAMES frames."""
    frame = spec.frame * 1e9

    def shown(delay):
        return MISSING_FRAMES * frame if delay is None else delay * 1e9

    fast = min(shown(low) for low, _ in delays.values())
    slow = max(shown(high) for _, high in delays.values())
    return {
        "low end, fastest corner (ns)": (fast, frame * (1 + spec.margin), "equal"),
        "high end, slowest corner (ns)": (slow, frame / (1 + spec.margin), "max"),
    }


def cost(figures, frame_ns):
    """Squared shortfalls over 1 % of the frame."""
    total = 0.0
    for value, target, sense in figures.values():
        miss = value - target if sense == "equal" else max(0.0, value - target)
        total += (miss / (0.01 * frame_ns)) ** 2
    return total


def refine(spec, start, runs_dir):
    """Nelder-Mead on the load's length against transients of the line at both ends of the bracket
    at every refinement corner, with a fixed count and a seeded first simplex."""
    low, high = start["vline"]["low"], start["vline"]["high"]
    corners = refine_corners(spec)
    frame_ns = spec.frame * 1e9
    seen, history = {}, []

    def evaluate(sizing, name):
        jobs = [line_job(f"{name}_{corner.tag}_{end}", corner, spec, sizing, vline)
                for corner in corners for end, vline in (("low", low), ("high", high))]
        run_many(jobs, runs_dir, stage=f"refinement, {name}")
        found = [measured_delay(Path(runs_dir) / job.name, spec) for job in jobs]
        delays = {corner: (found[2 * index], found[2 * index + 1]) for index, corner in enumerate(corners)}
        return objectives(spec, delays), delays

    length = start["cells"][cells.STAGE]["devices"]["load"]["l"]
    seen[length] = evaluate(start, "start")

    def score(point):
        candidate = with_load(start, math.exp(point[0]))
        key = candidate["cells"][cells.STAGE]["devices"]["load"]["l"]
        if key not in seen:
            seen[key] = evaluate(candidate, f"refine{len(seen):02d}")
        value = cost(seen[key][0], frame_ns)
        history.append((key, value))
        return value

    if spec.evaluations > 0:
        rng = np.random.default_rng(spec.seed)
        x0 = np.array([math.log(length)])
        simplex = np.vstack([x0, x0 + rng.uniform(-SIMPLEX, SIMPLEX, size=(1, 1))])
        minimize(score, x0, method="Nelder-Mead",
                 options={"maxfev": spec.evaluations, "initial_simplex": simplex, "xatol": 1e-4, "fatol": 1e-6})
    kept = min(seen, key=lambda key: (cost(seen[key][0], frame_ns), key != length))
    record = {"count": len(history), "simulated": len(seen), "seed": spec.seed,
              "before": seen[length][0], "after": seen[kept][0],
              "cost_before": cost(seen[length][0], frame_ns), "cost_after": cost(seen[kept][0], frame_ns),
              "load_l": (length, kept), "kept": "start" if kept == length else "refined",
              "ends": seen[kept][1], "trail": [(key, value) for key, value in history]}
    return with_load(start, kept), record


def interpolated_lock(spec, probe, node, devices, low, high, delays):
    """The vline that puts the last tap on the frame: the equations' delay times its ratio to the
    transients, taken as linear in vline between the two ends (flat where one end has no edge)."""
    ratios = [None if measured is None else measured / equation_delay(spec, probe, node, devices, vline)
              for measured, vline in zip(delays, (low, high))]
    known = [ratio for ratio in ratios if ratio is not None]
    if not known:
        return None
    at_low, at_high = (ratios[0] or known[0]), (ratios[1] or known[-1])
    grid_volts = np.arange(low, high + 1e-9, 0.001)
    found = np.array([(at_low + (at_high - at_low) * (v - low) / (high - low))
                      * equation_delay(spec, probe, node, devices, v) for v in grid_volts])
    if not found.min() <= spec.frame <= found.max():
        return None
    return float(np.interp(spec.frame, found[::-1], grid_volts[::-1]))


def secant(spec, vline, delay, ends, low, high):
    """One secant step in log delay against vline, from a run near lock and the end of the range
    on the frame's other side (or the nearer end that has an edge)."""
    at_low, at_high = ends
    if delay > spec.frame and at_high is not None:
        other, other_delay = high, at_high
    elif delay <= spec.frame and at_low is not None:
        other, other_delay = low, at_low
    else:
        other, other_delay = (high, at_high) if at_high is not None else (low, at_low)
    slope = (math.log(other_delay) - math.log(delay)) / (other - vline)
    return vline + (math.log(spec.frame) - math.log(delay)) / slope


def check(spec, sizing, runs_dir, probes, nodes, ends):
    """Two transients a refinement corner: at the vline that the equations, scaled to the kept
    sizes' two ends, give for lock, then one secant step on. The second gives the last tap's delay,
    the spacings and the stage's rise and fall difference near lock."""
    devices = sizing["cells"][cells.STAGE]["devices"]
    low, high = sizing["vline"]["low"], sizing["vline"]["high"]
    chosen = {}
    for corner, delays in ends.items():
        vline = interpolated_lock(spec, probes[corner], nodes[corner], devices, low, high, delays)
        if vline is None:
            raise SpecError(f"no lock inside {low:g} V to {high:g} V at {corner.name}")
        chosen[corner] = vline
    rows = {}
    for attempt in ("first", "second"):
        jobs = {corner: line_job(f"check_{attempt}_{corner.tag}", corner, spec, sizing, vline)
                for corner, vline in chosen.items()}
        run_many(list(jobs.values()), runs_dir, stage=f"{attempt} check of the kept sizes near lock")
        for corner, job in jobs.items():
            path = Path(runs_dir) / job.name / line.WAVES
            if attempt == "first":
                delay = line.last_tap_delay(path, spec.taps, spec.vdd)
                chosen[corner] = secant(spec, chosen[corner], delay, ends[corner], low, high)
            else:
                rows[corner] = {"vline": chosen[corner], **line.figures(path, spec.taps, spec.vdd, spec.frame)}
    return rows


def size(spec, runs_dir):
    """Sizes, bracket, refinement record and the per-corner figures, all in memory."""
    vdd = spec.vdd
    corners = spec.corners()
    jobs = [probe_job(f"probe_{corner.tag}", corner, vdd) for corner in corners]
    probes = {corner: curves(values, vdd) for corner, values in
              zip(corners, run_many(jobs, runs_dir, stage="equations, device probes"))}
    low, fixed = choose(spec, probes)
    jobs = [node_job(f"node_{corner.tag}", corner, vdd, fixed) for corner in corners]
    nodes = {corner: values["c_node"] for corner, values in
             zip(corners, run_many(jobs, runs_dir, stage="equations, node capacitance"))}
    devices, high, fastest = plan_load(spec, probes, nodes, fixed, low)
    slowest = max(corners, key=lambda c: equation_delay(spec, probes[c], nodes[c], devices, high))
    rows = equation_rows(spec, probes, nodes, devices, low, high)
    plan = {
        "fastest_corner": label(fastest, spec.nominal),
        "slowest_corner": label(slowest, spec.nominal),
        "margin": spec.margin,
        "steep_max_per_v": spec.steep_max,
        "equations": {label(c, spec.nominal): row for c, row in rows.items()},
    }
    start = sizing_file(spec, devices, low, high, plan)
    sized, record = refine(spec, start, runs_dir)

    frame_ns = spec.frame * 1e9
    margins = {"low": record["after"]["low end, fastest corner (ns)"][0] / frame_ns - 1,
               "high": 1 - record["after"]["high end, slowest corner (ns)"][0] / frame_ns}
    for end, value in margins.items():
        if value < spec.margin / 2:
            raise SpecError(f"after refinement the bracket's {end} end clears the frame by {value * 100:.1f} %, less "
                            f"than half the {spec.margin * 100:g} % aimed at; the line cannot reach the frame there")
    checks = check(spec, sized, runs_dir, probes, nodes, record["ends"])
    sized["plan"] = {**sized["plan"], "measured_margins": margins,
                     "lock_v": {label(c, spec.nominal): round(row["vline"], 4) for c, row in checks.items()}}
    return sized, {"probes": probes, "nodes": nodes, "rows": rows, "record": record, "checks": checks}
