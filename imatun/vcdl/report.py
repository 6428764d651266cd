from quantiphy import Quantity

from . import cells
from .sizing import label, refine_corners


def seconds(value):
    """A time in engineering notation without a unit, as the command line takes it (20n)."""
    return Quantity(value).render(form="si").replace(" ", "")


def device_rows(devices):
    rows = ["| role | device | W (um) | L (um) | fingers | gate area (um2) |", "|---|---|---|---|---|---|"]
    for role in cells.ROLES:
        device = devices[role]
        area = device["w"] * device["l"] * device["count"]
        rows.append(f"| {role} | {device['model']} | {device['w']:g} | {device['l']:g} | {device['count']} | {area:.2f} |")
    return rows


def sizing_report(spec, sizing, found, command):
    devices = sizing["cells"][cells.STAGE]["devices"]
    low, high = sizing["vline"]["low"], sizing["vline"]["high"]
    record, rows, checks = found["record"], found["rows"], found["checks"]
    plan = sizing["plan"]
    frame_ns = spec.frame * 1e9
    spacing_ns = frame_ns / spec.taps
    before_l, after_l = record["load_l"]
    lines = [
        "# vcdl sizing",
        "",
        f"Made by `{command}`.",
        "",
        f"The line is a replica stage, {spec.taps} tap stages and a dummy stage, all `vcdl_stage` with the",
        "same sizes. A stage is two current-starved inverters in series, so each tap spacing holds one",
        "starved fall and one pullup rise on either edge of the frame clock. The",
        "equations take the devices' currents and the node capacitance from DC and 10 MHz AC ngspice runs",
        "at every sizing corner. A Nelder-Mead search then sets the load's length against transients of",
        "the schematic line, and two more transients a corner check the kept sizes near lock.",
        "",
        "## Stage",
        "",
        *device_rows(devices),
        "",
        f"The leg is sized for a {spec.leg_sigma * 100:g} % sigma of its current at a gm/Id of",
        f"{spec.steep_max:g} /V, and the pullup for a {spec.pullup_sigma * 100:g} % sigma of the delay from its",
        "threshold, which moves the next inverter's trip on a starved ramp. Both use the kit's Pelgrom slopes.",
        "",
        "## Control range",
        "",
        f"The design range of vline is {low:g} V to {high:g} V. The low end is where the leg's gm/Id at tt, 27 C",
        f"has fallen to {spec.steep_max:g} /V; below it the current is steep and its mismatch large. The load is",
        f"chosen so that the fastest corner ({plan['fastest_corner']}) puts the last tap {spec.margin * 100:g} % above",
        f"the {frame_ns:g} ns frame at the low end. The high end is the lowest vline at which the slowest",
        f"corner ({plan['slowest_corner']}) is {spec.margin * 100:g} % below it by the equations. The taps bench searches",
        "this range.",
        "",
        "The equations take a stage's delay as C times a swing over the leg current. The swing runs from",
        "VDD to the next inverter's trip, plus half the further fall that lets the pullup lift its output",
        "to VDD/2. The table gives the last tap's delay after tap0 from these equations.",
        "",
        "| corner | C node (fF) | I leg, low (uA) | swing, low (V) | last tap, low (ns) | I leg, high (uA) | swing, high (V) | last tap, high (ns) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, row in rows.items():
        lines.append(
            f"| {corner.name} | {row['c_node_ff']:.1f} | {row['i_low_ua']:.2f} | {row['swing_low_v']:.3f} | "
            f"{row['delay_low_ns']:.2f} | {row['i_high_ua']:.2f} | {row['swing_high_v']:.3f} | {row['delay_high_ns']:.2f} |")
    after = record["after"]
    before = record["before"]
    lines += [
        "",
        "## Refinement",
        "",
        f"Each evaluation simulates the line at both ends of the range at {len(refine_corners(spec))} corners",
        f"({', '.join(label(corner, spec.nominal) for corner in refine_corners(spec))}). The search ran",
        f"{record['count']} evaluations from seed {record['seed']} and simulated {record['simulated']} load lengths.",
        f"It kept the {record['kept']} sizes, a load length of {after_l:g} um (the equations gave {before_l:g} um).",
        "",
        "| figure | aim (ns) | equations' sizes (ns) | kept sizes (ns) |",
        "|---|---|---|---|",
    ]
    for name, (value, target, sense) in after.items():
        aim = f"{target:.3f}" if sense == "equal" else f"at most {target:.3f}"
        lines.append(f"| {name} | {aim} | {before[name][0]:.3f} | {value:.3f} |")
    lines += [
        "",
        f"The low end clears the frame by {plan['measured_margins']['low'] * 100:.1f} % and the high end by "
        f"{plan['measured_margins']['high'] * 100:.1f} %.",
        "",
        "## Near lock",
        "",
        "At each corner the line runs at the vline that the equations, scaled to the kept sizes' two ends,",
        "give for lock, and again one secant step on. The table gives the second run. Its figures come from",
        "the third frame, after two whole ones, on both edges, and a spacing's error is taken against",
        f"{spacing_ns:g} ns. The rise and fall difference is the largest difference between a spacing on the",
        "rising and on the falling edge (design review R8).",
        "",
        "| corner | vline (V) | last tap, rising (ns) | spacing min (ns) | spacing max (ns) | worst error (%) | rise and fall difference (ps) | settle (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, row in checks.items():
        lines.append(
            f"| {label(corner, spec.nominal)} | {row['vline']:.4f} | {row['delay_rise_ns']:.3f} | {row['spacing_min_ns']:.4f} | "
            f"{row['spacing_max_ns']:.4f} | {row['spacing_worst_pct']:.2f} | {row['rise_fall_ps']:.1f} | "
            f"{row['settle_pct']:.4f} |")
    lines += [
        "",
        "The taps bench locks the line to 0.2 % of the frame by its own search, so its spacings differ a",
        "little from these.",
    ]
    return "\n".join(lines) + "\n"
