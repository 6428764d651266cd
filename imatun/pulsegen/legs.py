from ..pdk import fet, header
from ..runner import Job

VCTRL_STEPS = 24
SHIFTS = (("low", 0.95), ("nominal", 1.0), ("high", 1.05))


def vctrl_sweep(vdd, source, extra=()):
    """A gate sweep from 0 to VDD; each (name, source) pair is printed at every step."""
    lines = [f"dc vgv 0 {vdd:g} {vdd / VCTRL_STEPS:g}"]
    for name, current in (("i_vctrl", source), *extra):
        for step in range(VCTRL_STEPS + 1):
            lines.append(f"let {name}_v{step} = -i({current})[{step}]")
            lines.append(f"echo RESULT {name}_{step} $&{name}_v{step}")
    return lines


def probe_job(name, corner, vdd, probes):
    """Per-um drive of the candidate devices, the unit leg's bias and the resistor, before sizing.

    probes holds unit (the leg unit device), diode_count and bias_a (an ideal current into a
    diode of unit devices), vctrl_l, load_l and resistor (a res_high_po_0p69 segment).
    """
    unit = probes["unit"]
    diode = dict(unit, count=probes["diode_count"])
    resistor = probes["resistor"]
    lines = header("probe devices", corner, vdd)
    lines += [
        f"ibias vdd vbias {probes['bias_a']:g}",
        *fet("diode", diode, "vbias", "vbias", "0"),
        "vdunit du 0 {supply/2}",
        *fet("unit", unit, "du", "vbias", "0", 1),
        "vgv gv 0 0",
        "vdv dv 0 {supply/4}",
        *fet("vctrl", {"model": "nfet_01v8_lvt", "w": 1.0, "l": probes["vctrl_l"], "count": 1}, "dv", "gv", "0"),
        "vds ds 0 {supply/2}",
        *fet("sense", {"model": "nfet_01v8_lvt", "w": 1.0, "l": probes["sense_l"], "count": 1}, "ds", "gv", "0"),
        "vdn dn 0 {supply/2}",
        *fet("ndrive", {"model": "nfet_01v8_lvt", "w": 1.0, "l": 0.15, "count": 1}, "dn", "vdd", "0"),
        "vdnl dnl 0 {supply/2}",
        *fet("nlong", {"model": "nfet_01v8_lvt", "w": 1.0, "l": 0.35, "count": 1}, "dnl", "vdd", "0"),
        "vdp dp 0 {supply/2}",
        *fet("pdrive", {"model": "pfet_01v8_lvt", "w": 1.0, "l": 0.35, "count": 1}, "dp", "0", "vdd"),
        "vcap gc 0 dc {0.75*supply} ac 1",
        *fet("cap", {"model": "nfet_01v8_lvt", "w": 4.0, "l": probes["load_l"], "count": 1}, "0", "gc", "0"),
        "vres vdd rtop 0",
        f"XRprobe rtop 0 0 sky130_fd_pr__res_high_po_0p69 l={resistor['l']:g}",
        ".control",
        "op",
        "let i_unit = -i(vdunit)",
        "let i_ndrive = -i(vdn)",
        "let i_nlong = -i(vdnl)",
        "let i_pdrive = i(vdp)",
        "let v_bias = v(vbias)",
        "let g_resistor = i(vres) / v(vdd)",
        "echo RESULT i_unit $&i_unit",
        "echo RESULT i_ndrive $&i_ndrive",
        "echo RESULT i_nlong $&i_nlong",
        "echo RESULT i_pdrive $&i_pdrive",
        "echo RESULT v_bias $&v_bias",
        "echo RESULT g_resistor $&g_resistor",
        *vctrl_sweep(vdd, "vdv", (("i_sense", "vds"),)),
        "ac lin 1 10meg 10meg",
        "let c_per_area = imag(-i(vcap)) / (2*pi*10e6) / (4 * " + f"{probes['load_l']:g}" + ")",
        "echo RESULT c_load_per_um2 $&c_per_area",
        ".endc",
        ".end",
    ]
    expect = ["g_resistor", "i_unit", "i_ndrive", "i_nlong", "i_pdrive", "v_bias", "c_load_per_um2"]
    expect += [f"{name}_{step}" for name in ("i_vctrl", "i_sense") for step in range(VCTRL_STEPS + 1)]
    return Job(name, "\n".join(lines) + "\n", expect)


def leg_job(name, corner, vdd, sizing, bias_netlist):
    """The sized bias cell at the nominal and shifted supplies, and the legs and node capacitances
    of the delay cell and reference it feeds, at one corner.

    Legs drain at VDD/4, near where the tail node sits while the starved node falls. Capacitances
    come from a 10 MHz AC run at the node's mid-swing bias.
    """
    delay = sizing["cells"]["pulsegen_delay"]["devices"]
    ref = sizing["cells"]["pulsegen_ref"]["devices"]
    lines = header("bias and legs", corner, vdd)
    lines += [
        bias_netlist,
        "xbias vbias vbp vdd 0 pulsegen_bias",
        "vdunit du 0 {supply/2}",
        *fet("unit", delay["trim_unit"], "du", "vbias", "0"),
        "vdbase xb 0 {supply/4}",
        *fet("base", delay["base"], "xb", "vbias", "0"),
        "vdlegs xr 0 {supply/4}",
        *fet("legs", ref["legs"], "xr", "vbias", "0"),
        "vdtrim xu 0 {supply/4}",
        *fet("trim", delay["trim_unit"], "xu", "vbias", "tu"),
        *fet("tswitch", delay["trim_switch"], "tu", "vdd", "0"),
        "vgv gv 0 0",
        "vdv xv 0 {supply/4}",
        *fet("vctrl", delay["vctrl"], "xv", "gv", "0"),
        "vdp1 dp1 0 {supply/2}",
        *fet("senseload", delay["sense_load"], "dp1", "vbp", "vdd"),
        "vdn2 dn2 0 {supply/2}",
        *fet("inv2n", delay["inv2_n"], "dn2", "vdd", "0"),
        # starved node at mid-swing, switch on
        "vs s 0 dc {0.75*supply} ac 1",
        *fet("pullup", delay["pullup"], "s", "vdd", "vdd"),
        *fet("switch", delay["switch"], "s", "vdd", "x"),
        "vx x 0 {supply/2}",
        *fet("load", delay["load"], "0", "s", "0"),
        "vn1 n1 0 {supply/2}",
        *fet("sense_c", delay["sense"], "n1", "s", "0"),
        ".control",
    ]
    for label, scale in SHIFTS:
        lines += [
            f"alter vdd dc = {vdd * scale:g}",
            f"alter vdunit dc = {vdd * scale / 2:g}",
            "op",
            f"let i_unit_{label} = -i(vdunit)",
            f"echo RESULT i_unit_{label} $&i_unit_{label}",
            f"let v_bias_{label} = v(vbias)",
            f"echo RESULT v_bias_{label} $&v_bias_{label}",
        ]
    lines += [
        f"alter vdd dc = {vdd:g}",
        f"alter vdunit dc = {vdd / 2:g}",
        "op",
        "let i_base = -i(vdbase)",
        "let i_legs = -i(vdlegs)",
        "let i_trim = -i(vdtrim)",
        "let i_sense_load = i(vdp1)",
        "let i_inv2_n = -i(vdn2)",
        "let i_supply = -i(vdd)",
        "echo RESULT i_base $&i_base",
        "echo RESULT i_legs $&i_legs",
        "echo RESULT i_trim $&i_trim",
        "echo RESULT i_sense_load $&i_sense_load",
        "echo RESULT i_inv2_n $&i_inv2_n",
        "ac lin 1 10meg 10meg",
        "let c_s = imag(-i(vs)) / (2*pi*10e6)",
        "echo RESULT c_s $&c_s",
        *vctrl_sweep(vdd, "vdv"),
        ".endc",
        ".end",
    ]
    expect = [f"{name}_{label}" for name in ("i_unit", "v_bias") for label, _ in SHIFTS]
    expect += ["i_base", "i_legs", "i_trim", "i_sense_load", "i_inv2_n", "c_s"]
    expect += [f"i_vctrl_{step}" for step in range(VCTRL_STEPS + 1)]
    return Job(name, "\n".join(lines) + "\n", expect)
