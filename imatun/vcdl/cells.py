import io
import json
import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130

from ..netlist import DEVICES

STAGE = "vcdl_stage"
TOP = "vcdl"
STAGE_PORTS = ["in", "out", "vline", "vdd", "vss"]
ROLES = ("pullup", "switch", "leg", "load")
SOURCE = "sizing/vcdl.json"


def top_ports(taps):
    return ["in", "vline", *[f"tap{index}" for index in range(taps + 1)], "vdd", "vss"]


def inverter(number, source, target):
    """(role, drain, gate, source, body) of one starved inverter with its own tail."""
    tail = f"t{number}"
    return [
        ("pullup", target, source, "vdd", "vdd"),
        ("switch", target, source, tail, "vss"),
        ("leg", tail, "vline", "vss", "vss"),
        ("load", "vss", target, "vss", "vss"),
    ]


def connections():
    """(instance, role, drain, gate, source, body) of both inverters, in -> x -> out."""
    rows = []
    for number, (source, target) in enumerate((("in", "x"), ("x", "out")), 1):
        rows += [(f"{role}{number}", role, *nets) for role, *nets in inverter(number, source, target)]
    return rows


def check(sizing):
    cells = sizing.get("cells", {})
    if STAGE not in cells or TOP not in cells:
        raise ValueError(f"the sizing has no {STAGE} or no {TOP}")
    if cells[STAGE]["ports"] != STAGE_PORTS:
        raise ValueError(f"{STAGE}: sizing ports {cells[STAGE]['ports']} differ from {STAGE_PORTS}")
    if cells[TOP]["ports"] != top_ports(sizing["taps"]):
        raise ValueError(f"{TOP}: sizing ports {cells[TOP]['ports']} differ from {top_ports(sizing['taps'])}")
    devices = cells[STAGE]["devices"]
    missing = [role for role in ROLES if role not in devices]
    if missing:
        raise ValueError(f"{STAGE}: the sizing has no {', '.join(missing)}")
    return devices


def module(sizing):
    devices = check(sizing)
    stage = h.Module(name=STAGE)
    nets = {name: stage.add(h.Port(name=name)) for name in STAGE_PORTS}

    def net(name):
        if name not in nets:
            nets[name] = stage.add(h.Signal(name=name))
        return nets[name]

    for instance, role, drain, gate, source, body in connections():
        device = devices[role]
        primitive = DEVICES[device["model"]]
        # sky130-hdl21 writes SI sizes unless given plain numbers, which the models read as um
        params = sky130.Sky130MosParams(w=float(device["w"]), l=float(device["l"]))
        for index in range(int(device["count"])):
            name = instance if device["count"] == 1 else f"{instance}_{index}"
            stage.add(primitive(params)(d=net(drain), g=net(gate), s=net(source), b=net(body)), name=name)
    return stage


def stage_spice(sizing, source=SOURCE):
    buffer = io.StringIO()
    h.netlist(module(sizing), buffer, fmt="spice")
    body = [line for line in buffer.getvalue().splitlines() if not line.startswith("*")]
    header = [f"* {STAGE}: written by imatun.vcdl.cells from {source}, do not edit",
              "* sizes are plain numbers in um"]
    return "\n".join(header + body).rstrip() + "\n"


def instances(taps):
    """(name, input, output) of the replica, the taps' stages and the dummy."""
    rows = [("xreplica", "in", "tap0")]
    rows += [(f"xstage{index}", f"tap{index - 1}", f"tap{index}") for index in range(1, taps + 1)]
    return rows + [("xdummy", f"tap{taps}", "dummy")]


def top_spice(sizing, source=SOURCE):
    """The line as plain SPICE: stages only, whose subcircuit lives in its own netlist."""
    check(sizing)
    taps = sizing["taps"]
    lines = [
        f"* {TOP}: written by imatun.vcdl.cells from {source}, do not edit",
        f"* a replica stage, {taps} tap stages and a dummy stage on the last tap",
        "",
        f".SUBCKT {TOP}",
        "+ " + " ".join(top_ports(taps)),
    ]
    for name, source_net, target in instances(taps):
        lines += [name, f"+ {source_net} {target} vline vdd vss", f"+ {STAGE}"]
    lines += [".ENDS"]
    return "\n".join(lines) + "\n"


def write(sizing, folder, source=SOURCE):
    folder = Path(folder)
    return {folder / f"{STAGE}.spice": stage_spice(sizing, source), folder / f"{TOP}.spice": top_spice(sizing, source)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    source = Path(argv[0] if argv else SOURCE)
    folder = Path(argv[1] if len(argv) > 1 else "netlist")
    sizing = json.loads(source.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    for path, text in write(sizing, folder, str(source)).items():
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
