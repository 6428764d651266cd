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

PORTS = {
    "pulsegen_delay": ["clk", "vctrl", "vbias", "trim0", "trim1", "trim2", "trim3", "a", "vdd", "vss"],
    "pulsegen_nor": ["a", "b", "c", "vdd", "vss"],
}


def connections(cell, devices):
    """(role, count, drain, gate, source) of every device group, the cell's fixed topology."""
    if cell == "pulsegen_delay":
        groups = [
            ("pullup", 1, "s", "clk", "vdd"),
            ("switch", 1, "s", "clk", "x"),
            ("keeper", 1, "k", "clk", "vdd"),
            ("clamp", 1, "k", "k", "x"),
            ("load", 1, "vss", "s", "vss"),
            ("decap", 1, "vss", "vbias", "vss"),
            ("vctrl", 1, "x", "vctrl", "vss"),
            ("base", 1, "x", "vbias", "vss"),
        ]
        for bit in range(4):
            groups.append((f"trim{bit}_unit", 2**bit, "x", "vbias", f"t{bit}"))
            groups.append((f"trim{bit}_switch", 2**bit, f"t{bit}", f"trim{bit}", "vss"))
        groups += [
            ("inv1_p", 1, "n1", "s", "vdd"),
            ("inv1_n", 1, "n1", "s", "vss"),
            ("inv2_p", 1, "a", "n1", "vdd"),
            ("inv2_n", 1, "a", "n1", "vss"),
        ]
    elif cell == "pulsegen_nor":
        groups = [
            ("pb", 1, "m", "b", "vdd"),
            ("pa", 1, "c", "a", "m"),
            ("na", 1, "c", "a", "vss"),
            ("nb", 1, "c", "b", "vss"),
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
    for role, entry, count, drain, gate, source in connections(cell, devices):
        device = devices[entry]
        primitive = DEVICES[device["model"]]
        body = "vdd" if device["model"].startswith("pfet") else "vss"
        for net in (drain, gate, source):
            if net not in nets:
                nets[net] = top.add(h.Signal(name=net))
        # sky130-hdl21 writes SI sizes unless given plain numbers, which the models read as um
        params = sky130.Sky130MosParams(w=float(device["w"]), l=float(device["l"]))
        for index in range(count):
            name = role if count == 1 else f"{role}_{index}"
            top.add(
                primitive(params)(d=nets[drain], g=nets[gate], s=nets[source], b=nets[body]),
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


def write(sizing, folder, source="sizing/pulsegen.json"):
    """Netlists of every sized cell as {path: text}, not yet written."""
    return {Path(folder) / f"{cell}.spice": spice(cell, sizing, source) for cell in sizing["cells"]}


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
