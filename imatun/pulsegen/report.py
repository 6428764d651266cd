from . import driver, pair, sizing as sizer


def ordinal(number):
    return {1: "first", 2: "second", 3: "third", 4: "fourth", 5: "fifth", 6: "sixth"}[number]


def ns(value):
    return f"{value * 1e9:.3f}"


def ua(value):
    return f"{value * 1e6:.2f}"


def devices_table(sizing):
    lines = ["| cell | device | model | w (um) | l (um) | count |", "|---|---|---|---|---|---|"]
    for cell, data in sizing["cells"].items():
        for role, device in data["devices"].items():
            lines.append(
                f"| {cell} | {role} | {device['model']} | {device['w']:g} | {device['l']:g} | {device['count']} |"
            )
    return lines


def objective_rows(record):
    lines = ["| objective | aim | before | after |", "|---|---|---|---|"]
    senses = {"equal": "=", "max": "at most", "min": "at least"}
    for label, (before, target, sense) in record["before"].items():
        after = record["after"][label][0]
        lines.append(f"| {label} | {senses[sense]} {target:.3g} | {before:.3f} | {after:.3f} |")
    return lines


def supply_rows(spec, supply):
    code = spec.design["trim_code"]
    shift = 100 * spec.vdd_shift
    lines = [
        f"k_W, the width's supply coefficient d ln W / d ln VDD at code {code}, is checked once on the kept sizes",
        f"at every paired sizing corner, from the widths at {1 - spec.vdd_shift:g} and {1 + spec.vdd_shift:g} times VDD. The equations size the",
        "share resistor for it, and the search does not aim at it. A k_W of 0.35 moves the width by about",
        f"{0.35 * shift:.2f} % for a {shift:g} % supply step. These widths changed by at most {supply['settle_pct']:.3f} % from the period before.",
        "",
        "| corner | k_W | aim | |",
        "|---|---|---|---|",
    ]
    for corner, (value, aim, good) in supply["figures"].items():
        lines.append(f"| {corner} | {value:+.3f} | within +-{aim:.2f} | {'met' if good else 'not met'} |")
    return lines


def driver_section(spec, record):
    equation, kept = record["equation"], record["kept"]
    budget = spec.budgets()["narrowest"] * 1e9
    lines = [
        "## Driver and shaper",
        "",
        f"The shaper's series MIM is {record['cs_pf']:.3f} pF, for tau = {spec.load_ohm:g} ohm (Cs + {spec.load_f * 1e12:g} pF)",
        f"= {record['tau_ps']:.0f} ps. One follower finger of {spec.driver['follower_finger']:g} um carries",
        f"{equation['finger_ma']:.3f} mA with its source at the aimed {spec.driver['peak_aim']:.2f} V at {equation['corner']},",
        f"so the follower law into {spec.load_ohm:g} ohm asks for {equation['fingers']} fingers. A follower of more",
        f"than {driver.FOLLOWER_FINGERS_MAX} fingers is drawn as {driver.FOLLOWER_FINGERS_MAX} wider ones, which is what the top cell's corner",
        "beside the NOR takes.",
        "",
        "At the narrowest setting the impulse at c is short and its edges are slow, so how much of it",
        "reaches the follower depends on the first pre-driver inverter's switching point. Each candidate",
        "below ran the narrowest setting (code 0, vctrl 0) of the schematic generator, shaper and loads",
        "included, with the top cell's wiring on the nets between the cells. Of those whose narrowest",
        f"FWHM stays within its {budget:.3f} ns budget, the least follower whose lowest peak reaches the",
        f"aim is kept, then the narrowest. The kept driver has {kept['fingers']} fingers, a first inverter of",
        f"{kept['pre1'][0]:g} and {kept['pre1'][1]:g} um, and {kept['pre2'][0]} and {kept['pre2'][1]} units in the second.",
        "",
        f"| follower fingers of {spec.driver['follower_finger']:g} um | pre1 nfet, pfet (um) | pre2 nfet, pfet units | lowest peak (V) | at | widest narrowest FWHM (ns) | at |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in record["candidates"]:
        lines.append(f"| {row['fingers']} | {row['pre1'][0]:g}, {row['pre1'][1]:g} | {row['pre2'][0]}, {row['pre2'][1]} | "
                     f"{row['lowest_peak']:.3f} | {row['peak_corner']} | {row['fwhm_ns']:.3f} | {row['fwhm_corner']} |")
    return lines


def sizing_report(spec, sizing, rows, spread, checks, record, command):
    plan = sizing["plan"]
    counts = plan["counts"]
    budget = spec.budgets()
    lines = [
        "# pulsegen sizing",
        "",
        f"Made by `{command}`. The equations size every cell from DC and 10 MHz AC ngspice runs of",
        "the schematic devices at each sizing corner. A Nelder-Mead search then refines the free sizes",
        "against transients of the schematic clock split (bias, reference, delay cell and NOR into a",
        "pre-driver input), with the extracted cells' wiring on the starved and tail nodes added as",
        "bench capacitance.",
        "",
        "Every transient width in this report is taken in periodic steady state. The refinement measures",
        f"the {ordinal(sizer.REFINE_PERIOD + 1)} clock period after the operating point and the driver's grid the",
        f"{ordinal(pair.SETTLED + 1)}, as the sign-off benches do.",
        "",
        "## Plan",
        "",
        f"The reference delay is {plan['reference_delay_ns']:.3f} ns at tt, 27 C, over {counts['legs']} unit legs",
        f"against the delay cell's {counts['base']} base legs, and the reference's three extra inverters add",
        f"about {plan['extra_inverters_ns']:.3f} ns. The bias resistor is {plan['bias_ohms'] / 1e3:.1f} kohm and the share",
        f"resistor {plan['share_ohms'] / 1e3:.1f} kohm, so the leg current goes as VDD to the power",
        f"{plan['current_coefficient']:.2f} and the starved delays as VDD to the power {plan['starved_coefficient']:.2f}.",
        f"The equations planned a narrowest width of {plan['planned_ns']['narrowest']:.3f} ns at the slowest corner, a",
        f"code 15 width of {plan['planned_ns']['reach']:.3f} ns at the fastest and a largest first trim step of",
        f"{plan['planned_ns']['step']:.3f} ns.",
        "",
        "## Refinement",
        "",
        f"{record['count']} evaluations with seed {record['seed']}. Sizes snap to the layout grid and to whole legs,",
        f"so they held {record['simulated']} distinct candidates, the start included, and each was simulated once,",
        f"every setting below in a run of its own ({record['failed']} gave no impulse and scored as failed). The",
        f"slowest corner is {record['slowest']} and the fastest {record['fastest']}.",
        f"The {record['kept']} sizes were kept; the weighted shortfall went from {record['cost_before']:.1f} to",
        f"{record['cost_after']:.1f}. Their widths changed by at most {record['settle_pct']:.3f} % from the period before.",
        "",
        *objective_rows(record),
        "",
        "| free size | start | kept |",
        "|---|---|---|",
    ]
    for name, (start, kept) in record["free"].items():
        lines.append(f"| {name} | {start:g} | {kept:g} |")
    lines += ["", *supply_rows(spec, record["supply"])]
    lines += ["", *driver_section(spec, record["driver"])]
    lines += [
        "",
        "## Devices",
        "",
        *devices_table(sizing),
        "",
        "Each trim leg k holds 2^k unit devices and 2^k unit switches.",
        f"The trim point is vctrl = {sizing['vctrl_trim']:.3f} V at code {plan['trim_code']}.",
        "",
        "## Bias and predicted widths",
        "",
        "From DC and AC runs of the sized bias cell and legs at each corner. k_I is the unit leg's",
        "supply coefficient, d ln I / d ln VDD, from runs at 0.95 and 1.05 times VDD. The widths are",
        "first order: the reference's starved delay less the delay cell's, both C (VDD/2) / I with",
        "the measured currents and starved-node capacitance, plus the extra inverters. The",
        "transients above and the study report hold the simulated widths.",
        "",
        "| corner | unit leg (uA) | k_I | vbias (V) | tB starved (ns) | code 0 (ns) | code 1 (ns) | code 7 (ns) | code 15 (ns) | widest (ns) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, row in rows.items():
        lines.append(
            f"| {corner.name} | {ua(row['i_unit'])} | {row['k_unit']:.2f} | {row['v_bias']:.3f} | {ns(row['t_b'])} | "
            f"{ns(row['w0'])} | {ns(row['w1'])} | {ns(row['w7'])} | {ns(row['w15'])} | {ns(row['widest'])} |"
        )
    narrowest, narrow_good = checks["narrowest"]
    widest, wide_good = checks["widest"]
    lines += [
        "",
        f"s, the slow-to-fast ratio of the reference's starved delay over the paired corners, is {spread:.3f}.",
        f"Taken directly (design-review R13), the first-order narrowest width is {ns(narrowest)} ns against a",
        f"budget of {ns(budget['narrowest'])} ns ({'met' if narrow_good else 'not met'}) and the widest {ns(widest)} ns against",
        f"{ns(budget['widest'])} ns ({'met' if wide_good else 'not met'}).",
        "",
    ]
    return "\n".join(lines)
