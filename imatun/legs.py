from .pdk import lib_line
from .runner import Job

KIT = {"nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt", "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt"}


def fet(name, device, drain, gate, source, count=None):
    """Instance lines of one device group, repeated rather than multiplied."""
    model = KIT[device["model"]]
    body = "vdd" if device["model"].startswith("pfet") else "0"
    total = device["count"] if count is None else count
    return [
        f"X{name}_{index} {drain} {gate} {source} {body} {model} w={device['w']:g} l={device['l']:g}"
        for index in range(total)
    ]


def header(title, process, temp, vdd):
    return [f"* {title}", lib_line(process), f".temp {temp:g}", f".param supply={vdd:g}", "vdd vdd 0 {supply}"]


def probe_job(name, process, temp, vdd, probes):
    """Per-um drive of the candidate devices and the bench bias's unit current, before sizing.

    probes holds unit (the trim unit device), diode (its count and bias current), vctrl_l,
    load_l and the resistor of the planned resistor bias.
    """
    unit = probes["unit"]
    diode = dict(unit, count=probes["diode_count"])
    lines = header("probe devices", process, temp, vdd)
    lines += [
        f"ibias vdd vbias {probes['bias_a']:g}",
        *fet("diode", diode, "vbias", "vbias", "0"),
        "vdunit du 0 {supply/2}",
        *fet("unit", unit, "du", "vbias", "0", 1),
        "vgv gv 0 0",
        "vdv dv 0 {supply/2}",
        *fet("vctrl", {"model": "nfet_01v8_lvt", "w": 1.0, "l": probes["vctrl_l"], "count": 1}, "dv", "gv", "0"),
        "vdn dn 0 {supply/2}",
        *fet("ndrive", {"model": "nfet_01v8_lvt", "w": 1.0, "l": 0.15, "count": 1}, "dn", "vdd", "0"),
        "vdnl dnl 0 {supply/2}",
        *fet("nlong", {"model": "nfet_01v8_lvt", "w": 1.0, "l": 0.35, "count": 1}, "dnl", "vdd", "0"),
        "vdp dp 0 {supply/2}",
        *fet("pdrive", {"model": "pfet_01v8_lvt", "w": 1.0, "l": 0.35, "count": 1}, "dp", "0", "vdd"),
        "vcap gc 0 dc {0.75*supply} ac 1",
        *fet("cap", {"model": "nfet_01v8_lvt", "w": 4.0, "l": probes["load_l"], "count": 1}, "0", "gc", "0"),
        "vrb vdd rtop 0",
        f"XRbias rtop rb 0 sky130_fd_pr__res_high_po w=0.35 l={probes['resistor_l']:g}",
        *fet("rdiode", dict(unit, count=probes["diode_count"]), "rb", "rb", "0"),
        ".control",
        "op",
        "let i_unit = -i(vdunit)",
        "let i_ndrive = -i(vdn)",
        "let i_nlong = -i(vdnl)",
        "let i_pdrive = i(vdp)",
        "let v_bias = v(vbias)",
        "let i_rbias = i(vrb)",
        "echo RESULT i_unit $&i_unit",
        "echo RESULT i_ndrive $&i_ndrive",
        "echo RESULT i_nlong $&i_nlong",
        "echo RESULT i_pdrive $&i_pdrive",
        "echo RESULT v_bias $&v_bias",
        "echo RESULT i_rbias $&i_rbias",
        f"dc vgv 0 {vdd:g} {vdd / 24:g}",
    ]
    for step in range(25):
        lines.append(f"let i_v{step} = -i(vdv)[{step}]")
        lines.append(f"echo RESULT i_vctrl_{step} $&i_v{step}")
    lines += [
        "ac lin 1 10meg 10meg",
        "let c_per_area = imag(-i(vcap)) / (2*pi*10e6) / (4 * " + f"{probes['load_l']:g}" + ")",
        "echo RESULT c_load_per_um2 $&c_per_area",
        ".endc",
        ".end",
    ]
    expect = ["i_rbias", "i_unit", "i_ndrive", "i_nlong", "i_pdrive", "v_bias", "c_load_per_um2"] + [
        f"i_vctrl_{step}" for step in range(25)
    ]
    return Job(name, "\n".join(lines) + "\n", expect)


def leg_job(name, process, temp, vdd, sizing):
    """Leg currents and node capacitances of the sized delay cell at one process and temperature.

    The legs' drains are held at VDD/4, near where the tail node sits while the starved node
    falls. Capacitances come from a 10 MHz AC run at the node's mid-swing bias.
    """
    devices = sizing["cells"]["pulsegen_delay"]["devices"]
    nor = sizing["cells"]["pulsegen_nor"]["devices"]
    bias = sizing["bench"]
    steps = 24
    lines = header("delay cell legs", process, temp, vdd)
    lines += [
        f"ibias vdd vbias {bias['current_ua'] * 1e-6:g}",
        *fet("diode", bias["diode"], "vbias", "vbias", "0"),
        "vdbase xb 0 {supply/4}",
        *fet("base", devices["base"], "xb", "vbias", "0"),
        "vdunit xu 0 {supply/4}",
        *fet("unit", devices["trim_unit"], "xu", "vbias", "tu"),
        *fet("tswitch", devices["trim_switch"], "tu", "vdd", "0"),
        "vgv gv 0 0",
        "vdv xv 0 {supply/4}",
        *fet("vctrl", devices["vctrl"], "xv", "gv", "0"),
        "vdp1 dp1 0 {supply/2}",
        *fet("inv1p", devices["inv1_p"], "dp1", "0", "vdd"),
        "vdn2 dn2 0 {supply/2}",
        *fet("inv2n", devices["inv2_n"], "dn2", "vdd", "0"),
        # starved node at mid-swing, switch on, legs at code 8
        "vs s 0 dc {0.75*supply} ac 1",
        *fet("pullup", devices["pullup"], "s", "vdd", "vdd"),
        *fet("switch", devices["switch"], "s", "vdd", "x"),
        *fet("keeper", devices["keeper"], "k", "vdd", "vdd"),
        *fet("clamp", devices["clamp"], "k", "k", "x"),
        *fet("load", devices["load"], "0", "s", "0"),
        *fet("cbase", devices["base"], "x", "vbias", "0"),
        *fet("cunit", devices["trim_unit"], "x", "vbias", "0", 8 * devices["trim_unit"]["count"]),
        *fet("cvctrl", devices["vctrl"], "x", "vhalf", "0"),
        "vhalf vhalf 0 {supply/2}",
        "vn1 n1 0 {supply/2}",
        *fet("inv1p_c", devices["inv1_p"], "n1", "s", "vdd"),
        *fet("inv1n_c", devices["inv1_n"], "n1", "s", "0"),
        # inner node n1 and output a, each with its real load
        "vm1 m1 0 dc {supply/2} ac 1",
        *fet("i1p", devices["inv1_p"], "m1", "vlow", "vdd"),
        *fet("i1n", devices["inv1_n"], "m1", "vlow", "0"),
        *fet("i2p", devices["inv2_p"], "ma", "m1", "vdd"),
        *fet("i2n", devices["inv2_n"], "ma", "m1", "0"),
        "vma ma 0 {supply/2}",
        "vlow vlow 0 {supply/2}",
        "vaa aa 0 dc {supply/2} ac 1",
        *fet("o2p", devices["inv2_p"], "aa", "vlow", "vdd"),
        *fet("o2n", devices["inv2_n"], "aa", "vlow", "0"),
        *fet("norpb", nor["pb"], "nm", "0", "vdd"),
        *fet("norpa", nor["pa"], "nc", "aa", "nm"),
        *fet("norna", nor["na"], "nc", "aa", "0"),
        *fet("nornb", nor["nb"], "nc", "0", "0"),
        "vnc nc 0 {supply/2}",
        ".control",
        "op",
        "let i_base = -i(vdbase)",
        "let i_unit = -i(vdunit)",
        "let i_inv1_p = i(vdp1)",
        "let i_inv2_n = -i(vdn2)",
        "echo RESULT i_base $&i_base",
        "echo RESULT i_unit $&i_unit",
        "echo RESULT i_inv1_p $&i_inv1_p",
        "echo RESULT i_inv2_n $&i_inv2_n",
        "ac lin 1 10meg 10meg",
        "let c_s = imag(-i(vs)) / (2*pi*10e6)",
        "let c_n1 = imag(-i(vm1)) / (2*pi*10e6)",
        "let c_a = imag(-i(vaa)) / (2*pi*10e6)",
        "echo RESULT c_s $&c_s",
        "echo RESULT c_n1 $&c_n1",
        "echo RESULT c_a $&c_a",
        f"dc vgv 0 {vdd:g} {vdd / steps:g}",
    ]
    for step in range(steps + 1):
        lines.append(f"let i_v{step} = -i(vdv)[{step}]")
        lines.append(f"echo RESULT i_vctrl_{step} $&i_v{step}")
    lines += [".endc", ".end"]
    expect = ["i_base", "i_unit", "i_inv1_p", "i_inv2_n", "c_s", "c_n1", "c_a"]
    expect += [f"i_vctrl_{step}" for step in range(steps + 1)]
    return Job(name, "\n".join(lines) + "\n", expect)
