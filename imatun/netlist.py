import io
import json
import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130

DEVICES = {
    "nfet_01v8_lvt": sky130.xtors[("NMOS_1p8V_LOW", sky130.MosType.NMOS, sky130.MosVth.LOW, sky130.MosFamily.CORE)],
    "pfet_01v8_lvt": sky130.xtors[("PMOS_1p8V_LOW", sky130.MosType.PMOS, sky130.MosVth.LOW, sky130.MosFamily.CORE)],
}
RESISTORS = {"res_high_po_0p69": (sky130.ress["PP_PREC_0p69"], 0.69)}
CAPACITORS = {"cap_mim_m3_1": sky130.caps["MIM_M3"]}

PORTS = {
    "pulsegen_delay": ["clk", "vctrl", "vbias", "vbp", "trim0", "trim1", "trim2", "trim3", "a", "vdd", "vss"],
    "pulsegen_nor": ["a", "b", "c", "vdd", "vss"],
    "pulsegen_bias": ["vbias", "vbp", "vdd", "vss"],
    "pulsegen_ref": ["clk", "vbias", "vbp", "clkb", "b", "vdd", "vss"],
    "pulsegen_driver": ["c", "out", "vdd", "vss"],
    "pulsegen_shaper": ["out", "mono", "vss"],
}

# The top cell places the six cells and holds no device of its own.
TOP = "pulsegen"
TOP_PORTS = ["clk", "vctrl", "trim0", "trim1", "trim2", "trim3", "out", "mono", "vdd", "vss"]
TOP_INSTANCES = [
    ("xbias", "pulsegen_bias", ["vbias", "vbp", "vdd", "vss"]),
    ("xref", "pulsegen_ref", ["clk", "vbias", "vbp", "clkb", "b", "vdd", "vss"]),
    ("xdelay", "pulsegen_delay", ["clkb", "vctrl", "vbias", "vbp", "trim0", "trim1", "trim2", "trim3", "a", "vdd", "vss"]),
    ("xnor", "pulsegen_nor", ["a", "b", "c", "vdd", "vss"]),
    ("xdriver", "pulsegen_driver", ["c", "out", "vdd", "vss"]),
    ("xshaper", "pulsegen_shaper", ["out", "mono", "vss"]),
]


def starved(clock):
    """The starved inverter shared by the delay cell and the reference, without its legs."""
    return [
        ("pullup", 1, "s", clock, "vdd"),
        ("switch", 1, "s", clock, "x"),
        ("keeper", 1, "k", clock, "vdd"),
        ("clamp", 1, "k", "k", "x"),
        ("load", 1, "vss", "s", "vss"),
    ]


def chain(nodes):
    """The sense stage from the starved node to n1, then inverters inv2, inv3, ... to each next node.

    The sense stage is an nfet against a pfet current source on vbp, so that it switches where the
    nfet carries that current, a gate voltage that follows the bias diode's.
    """
    groups = [("sense", 1, nodes[1], nodes[0], "vss"), ("sense_load", 1, nodes[1], "vbp", "vdd")]
    for index, (source, target) in enumerate(zip(nodes[1:], nodes[2:]), 2):
        groups += [(f"inv{index}_p", 1, target, source, "vdd"), (f"inv{index}_n", 1, target, source, "vss")]
    return groups


def connections(cell, devices):
    """(role, entry, count, drain, gate, source) of every transistor group, the cell's fixed topology.

    A resistor group reads (role, entry, segments, plus, None, minus), its segments in series.
    """
    if cell == "pulsegen_delay":
        groups = starved("clk") + [
            ("decap", 1, "vss", "vbias", "vss"),
            ("vctrl", 1, "x", "vctrl", "vss"),
            ("base", 1, "x", "vbias", "vss"),
        ]
        for bit in range(4):
            groups.append((f"trim{bit}_unit", 2**bit, "x", "vbias", f"t{bit}"))
            groups.append((f"trim{bit}_switch", 2**bit, f"t{bit}", f"trim{bit}", "vss"))
        groups += chain(["s", "n1", "a"])
    elif cell == "pulsegen_nor":
        groups = [
            ("pb", 1, "m", "b", "vdd"),
            ("pa", 1, "c", "a", "m"),
            ("na", 1, "c", "a", "vss"),
            ("nb", 1, "c", "b", "vss"),
        ]
    elif cell == "pulsegen_ref":
        groups = [
            ("buffer1_p", 1, "cn", "clk", "vdd"),
            ("buffer1_n", 1, "cn", "clk", "vss"),
            ("buffer2_p", 1, "clkb", "cn", "vdd"),
            ("buffer2_n", 1, "clkb", "cn", "vss"),
        ]
        groups += starved("clkb") + [
            ("legs", 1, "x", "vbias", "vss"),
            ("dummy_unit", 1, "x", "vbias", "t"),
            ("dummy_switch", 1, "t", "vss", "vss"),
        ]
        groups += chain(["s", "n1", "n2", "n3", "n4", "b"])
    elif cell == "pulsegen_bias":
        groups = [
            ("r_supply", 1, "vdd", None, "vbias"),
            ("diode", 1, "vbias", "vbias", "vss"),
            ("decap", 1, "vss", "vbias", "vss"),
            ("compare", 1, "g", "r", "vss"),
            ("compare_load", 1, "g", "g", "vdd"),
            ("mirror", 1, "h", "g", "vdd"),
            ("reference", 1, "h", "vbias", "vss"),
            ("drive", 1, "r", "h", "vdd"),
            ("share", 1, "vbias", "h", "vdd"),
            ("r_share", 1, "r", None, "vss"),
            ("hold", 1, "vdd", "h", "vdd"),
            ("copy", 1, "vbp", "vbias", "vss"),
            ("pdiode", 1, "vbp", "vbp", "vdd"),
            ("pdecap", 1, "vdd", "vbp", "vdd"),
        ]
    elif cell == "pulsegen_driver":
        # two inverters make the follower's gate follow node c; the follower pulls out up from VDD
        # and the load pulls it back to zero
        groups = [
            ("pre1_n", 1, "d1", "c", "vss"),
            ("pre1_p", 1, "d1", "c", "vdd"),
            ("pre2_n", 1, "g", "d1", "vss"),
            ("pre2_p", 1, "g", "d1", "vdd"),
            ("follower", 1, "vdd", "g", "out"),
        ]
    elif cell == "pulsegen_shaper":
        # a capacitor group reads (role, entry, units, top plate, None, bottom plate); the bottom
        # plate, with the larger capacitance to the substrate, sits on the driven node
        groups = [
            ("cs", 1, "mono", None, "out"),
            ("r_hold", 1, "mono", None, "vss"),
        ]
    else:
        raise KeyError(f"no topology for cell {cell!r}")

    # trim legs take their sizes from the unit entries
    rows = []
    for role, weight, drain, gate, source in groups:
        entry = "trim_" + role.split("_", 1)[1] if role.startswith("trim") else role
        device = devices[entry]
        rows.append((role, entry, weight * device["count"], drain, gate, source))
    return rows


def module(cell, sizing):
    devices = sizing["cells"][cell]["devices"]
    ports = PORTS[cell]
    if sizing["cells"][cell]["ports"] != ports:
        raise ValueError(f"{cell}: sizing ports {sizing['cells'][cell]['ports']} differ from {ports}")
    top = h.Module(name=cell)
    nets = {}
    for name in ports:
        nets[name] = top.add(h.Port(name=name))

    def net(name):
        if name not in nets:
            nets[name] = top.add(h.Signal(name=name))
        return nets[name]

    for role, entry, count, drain, gate, source in connections(cell, devices):
        device = devices[entry]
        if device["model"] in CAPACITORS:
            params = sky130.Sky130MimParams(w=float(device["w"]), l=float(device["l"]))
            for index in range(count):
                name = role if count == 1 else f"{role}_{index}"
                top.add(CAPACITORS[device["model"]](params)(p=net(drain), n=net(source)), name=name)
            continue
        if device["model"] in RESISTORS:
            primitive, width = RESISTORS[device["model"]]
            if float(device["w"]) != width:
                raise ValueError(f"{cell}: {role} is drawn {width} um wide, sizing says {device['w']}")
            ends = [drain] + [f"{role}_{index}" for index in range(1, count)] + [source]
            params = sky130.Sky130PrecResParams(l=float(device["l"]))
            for index in range(count):
                name = role if count == 1 else f"{role}_{index}"
                top.add(primitive(params)(p=net(ends[index]), n=net(ends[index + 1]), b=net("vss")), name=name)
            continue
        primitive = DEVICES[device["model"]]
        body = "vdd" if device["model"].startswith("pfet") else "vss"
        # sky130-hdl21 writes SI sizes unless given plain numbers, which the models read as um
        params = sky130.Sky130MosParams(w=float(device["w"]), l=float(device["l"]))
        for index in range(count):
            name = role if count == 1 else f"{role}_{index}"
            top.add(
                primitive(params)(d=net(drain), g=net(gate), s=net(source), b=net(body)),
                name=name,
            )
    return top


def spice(cell, sizing, source="sizing/pulsegen.json"):
    buffer = io.StringIO()
    h.netlist(module(cell, sizing), buffer, fmt="spice")
    body = [line for line in buffer.getvalue().splitlines() if not line.startswith("*")]
    header = [
        f"* {cell}: written by imatun.netlist from {source}, do not edit",
        "* sizes are plain numbers in um",
    ]
    return "\n".join(header + body).rstrip() + "\n"


def top_spice(sizing, source="sizing/pulsegen.json"):
    """The top cell as plain SPICE: instances of the six cells, whose subcircuits live in their own files."""
    missing = [cell for _, cell, _ in TOP_INSTANCES if cell not in sizing["cells"]]
    if missing:
        raise ValueError(f"{TOP}: the sizing has no {', '.join(missing)}")
    for name, cell, nets in TOP_INSTANCES:
        if len(nets) != len(PORTS[cell]):
            raise ValueError(f"{TOP}: {name} has {len(nets)} nets for the {len(PORTS[cell])} ports of {cell}")
    lines = [
        f"* {TOP}: written by imatun.netlist from {source}, do not edit",
        "* the top cell; each cell's subcircuit is in its own netlist",
        "",
        f".SUBCKT {TOP}",
        "+ " + " ".join(TOP_PORTS),
    ]
    for name, cell, nets in TOP_INSTANCES:
        lines += [f"{name}", "+ " + " ".join(nets), f"+ {cell}"]
    lines += [".ENDS"]
    return "\n".join(lines) + "\n"


def write(sizing, folder, source="sizing/pulsegen.json"):
    """Netlists of every sized cell, and of the top cell once every cell is sized, as {path: text}."""
    files = {Path(folder) / f"{cell}.spice": spice(cell, sizing, source) for cell in sizing["cells"]}
    if all(cell in sizing["cells"] for _, cell, _ in TOP_INSTANCES):
        files[Path(folder) / f"{TOP}.spice"] = top_spice(sizing, source)
    return files


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    source = Path(argv[0] if argv else "sizing/pulsegen.json")
    folder = Path(argv[1] if len(argv) > 1 else "netlist")
    sizing = json.loads(source.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    for path, text in write(sizing, folder, str(source)).items():
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
