def ns(value):
    return f"{value * 1e9:.3f}"


def ua(value):
    return f"{value * 1e6:.2f}"


def corner_name(corner):
    process, temp = corner
    return f"{process} {temp:g} C"


def sizing_report(spec, sizing, rows, spread, checks, resistor, command):
    plan = sizing["plan"]
    delay = sizing["cells"]["pulsegen_delay"]["devices"]
    nor = sizing["cells"]["pulsegen_nor"]["devices"]
    lines = [
        "# pulsegen sizing",
        "",
        f"Made by `{command}`. The sizes are from equations only: the starved-delay equation",
        "tS = CL (VDD/2) / I with leg currents and node capacitances from DC and 10 MHz AC ngspice runs",
        "on the schematic devices. No optimiser has refined them and no transient was run to set them.",
        "The starved node's load is made smaller by the wiring that extraction of the laid-out cell",
        "puts on the starved, tail and keeper nodes, so CL below is the schematic's share alone, and the",
        "predicted tA and planned widths are the schematic's. Extraction adds about a tenth to tA, as the",
        "characterisation of the central cells after extraction shows.",
        f"The delay cell's bias pin is fed, as in the benches, by {sizing['bench']['current_ua']:g} uA into a diode of",
        f"{sizing['bench']['diode']['count']} unit devices. The reference path is not built yet, so tB and every width below",
        f"are a plan: a replica starved stage of {plan['reference_units']} unit devices on the same node capacitance,",
        "and five inverters instead of two.",
        "",
        "## Devices",
        "",
        "| cell | device | model | w (um) | l (um) | count |",
        "|---|---|---|---|---|---|",
    ]
    for cell, devices in (("pulsegen_delay", delay), ("pulsegen_nor", nor)):
        for role, device in devices.items():
            lines.append(
                f"| {cell} | {role} | {device['model']} | {device['w']:g} | {device['l']:g} | {device['count']} |"
            )
    lines += [
        "",
        "Each trim leg k holds 2^k unit devices and 2^k unit switches.",
        f"The trim point is vctrl = {sizing['vctrl_trim']:.3f} V at code {plan['trim_code']}.",
        "",
        "## Leg currents",
        "",
        "Legs drain at VDD/4. The unit leg is trim0 alone, switch included.",
        "",
        "| corner | base (uA) | unit (uA) | vctrl 0 (uA) | vctrl VDD/2 (uA) | vctrl VDD (uA) | CL (fF) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, row in rows.items():
        lines.append(
            f"| {corner_name(corner)} | {ua(row['i_base'])} | {ua(row['i_unit'])} | {ua(row['i_vctrl_0'])} | "
            f"{ua(row['i_vctrl_half'])} | {ua(row['i_vctrl_vdd'])} | {row['c_s'] * 1e15:.1f} |"
        )
    lines += [
        "",
        "## Predicted tA",
        "",
        "tA runs from the clock's rising edge to A falling, the starved delay plus two inverters.",
        "",
        "| corner | code 0, vctrl 0 (ns) | code 15, vctrl 0 (ns) | code 0, vctrl VDD (ns) | code 15, vctrl VDD (ns) | trim point (ns) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, row in rows.items():
        lines.append(
            f"| {corner_name(corner)} | {ns(row['ta_c0_v0'])} | {ns(row['ta_c15_v0'])} | {ns(row['ta_c0_vdd'])} | "
            f"{ns(row['ta_c15_vdd'])} | {ns(row['ta_trim'])} |"
        )
    lines += [
        "",
        "## Planned widths and the tuning ratio",
        "",
        f"s, the slow-to-fast ratio of the base leg's starved delay over these corners, is {spread:.3f}.",
        "Design-review R1 asks that widest over narrowest be at least 3 s at every corner.",
        "",
        "| corner | tB planned (ns) | narrowest (ns) | widest (ns) | at trim point (ns) | trim step (ns) | ratio | R1 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    failing = []
    for corner, row in rows.items():
        ratio, good = checks[corner]
        if not good:
            failing.append(corner_name(corner))
        lines.append(
            f"| {corner_name(corner)} | {ns(row['tb_planned'])} | {ns(row['w_narrowest'])} | {ns(row['w_widest'])} | "
            f"{ns(row['w_trim'])} | {ns(row['trim_step'])} | {ratio:.2f} | {'met' if good else 'not met'} |"
        )
    lines += [
        "",
        "R1 is met at every corner." if not failing else f"R1 is not met at {', '.join(failing)}.",
        "",
        "## Planned resistor bias",
        "",
        "The bias cell is not built. For the plan's res_high_po into a diode of unit devices, the probe run gives",
        "these currents, with the kit's nominal resistor at each process corner.",
        "",
        "| corner | current (uA) |",
        "|---|---|",
    ]
    for corner, value in resistor.items():
        lines.append(f"| {corner_name(corner)} | {ua(value)} |")
    values = list(resistor.values())
    lines += ["", f"The spread is {max(values) / min(values):.2f} from least to most.", ""]
    return "\n".join(lines)
