import json
import re

import pytest

from imatun import netlist
from imatun.pulsegen import benches


@pytest.fixture
def sizing(root):
    return json.loads((root / "sizing" / "pulsegen.json").read_text())


def instances(text):
    return [line for line in text.splitlines() if line.startswith("x")]


def test_committed_netlists_are_the_generated_ones(root, sizing):
    for path, text in netlist.write(sizing, root / "netlist").items():
        assert path.read_text() == text, f"{path.name} is stale; run make demo"


def test_committed_benches_are_the_generated_ones(root, sizing):
    for path, text in benches.write(sizing, root / "benches").items():
        assert path.read_text() == text, f"{path.name} is stale; run make demo"


def test_trim_legs_are_binary(sizing):
    text = netlist.spice("pulsegen_delay", sizing)
    unit = sizing["cells"]["pulsegen_delay"]["devices"]["trim_unit"]["count"]
    for bit in range(4):
        units = [line for line in instances(text) if line.startswith(f"xtrim{bit}_unit")]
        switches = [line for line in instances(text) if line.startswith(f"xtrim{bit}_switch")]
        assert len(units) == len(switches) == 2**bit * unit
    base = [line for line in instances(text) if line.startswith("xbase")]
    assert len(base) == sizing["cells"]["pulsegen_delay"]["devices"]["base"]["count"]


def test_ports_and_plain_sizes(sizing):
    for cell, ports in netlist.PORTS.items():
        text = netlist.spice(cell, sizing)
        assert re.search(r"\.SUBCKT " + cell + r"\n\+ " + " ".join(ports) + r" \n", text)
        sizes = re.findall(r"\b([wl])='([^']*)'", text)
        assert sizes
        for _, value in sizes:
            float(value)
        assert "m='2'" not in text


def blocks(text):
    return {block.splitlines()[0]: block.splitlines()[1].split()[1:] for block in text.split("\n\n") if block.startswith("x")}


def test_reference_nodes(sizing):
    nodes = blocks(netlist.spice("pulsegen_ref", sizing))
    assert nodes["xsense"] == ["n1", "s", "vss", "vss"]
    first = {name.rsplit("_", 1)[0] if name[-1].isdigit() else name: value for name, value in nodes.items()}
    assert first["xsense_load"] == ["n1", "vbp", "vdd", "vdd"]
    assert first["xinv5_p"] == ["b", "n4", "vdd", "vdd"]
    assert nodes["xdummy_switch_0"] == ["t", "vss", "vss", "vss"]
    assert nodes["xlegs_0"] == ["x", "vbias", "vss", "vss"]


def test_bias_nodes_and_resistor_chains(sizing):
    text = netlist.spice("pulsegen_bias", sizing)
    nodes = blocks(text)
    segments = sizing["cells"]["pulsegen_bias"]["devices"]["r_supply"]["count"]
    chain = [nodes[f"xr_supply_{index}"] if segments > 1 else nodes["xr_supply"] for index in range(segments)]
    assert chain[0][0] == "vdd" and chain[-1][1] == "vbias"
    for before, after in zip(chain, chain[1:]):
        assert before[1] == after[0]
    assert all(link[2] == "vss" for link in chain)
    assert "sky130_fd_pr__res_high_po_0p69" in text
    assert nodes["xcompare_0"] == ["g", "r", "vss", "vss"]
    assert nodes["xshare"] == ["vbias", "h", "vdd", "vdd"]


def test_trim_leg_nodes(sizing):
    text = netlist.spice("pulsegen_delay", sizing).split("\n\n")
    unit = next(block for block in text if block.startswith("xtrim3_unit_0"))
    switch = next(block for block in text if block.startswith("xtrim3_switch_0"))
    assert unit.splitlines()[1].split() == ["+", "x", "vbias", "t3", "vss"]
    assert switch.splitlines()[1].split() == ["+", "t3", "trim3", "vss", "vss"]


def test_sizing_ports_must_agree(sizing):
    sizing["cells"]["pulsegen_nor"]["ports"] = ["b", "a", "c", "vdd", "vss"]
    with pytest.raises(ValueError):
        netlist.spice("pulsegen_nor", sizing)


def test_missing_device_entry_fails(sizing):
    del sizing["cells"]["pulsegen_delay"]["devices"]["keeper"]
    with pytest.raises(KeyError):
        netlist.spice("pulsegen_delay", sizing)


def test_resistor_width_must_be_the_drawn_one(sizing):
    sizing["cells"]["pulsegen_bias"]["devices"]["r_supply"]["w"] = 0.35
    with pytest.raises(ValueError):
        netlist.spice("pulsegen_bias", sizing)


def connections_of(text, name):
    """Nets of one instance in Hdl21's three-line form."""
    lines = text.splitlines()
    index = lines.index(name)
    return lines[index + 1].lstrip("+ ").split(), lines[index + 2].lstrip("+ ").strip()


def test_follower_pulls_out_up_from_vdd(sizing):
    text = netlist.spice("pulsegen_driver", sizing)
    count = sizing["cells"]["pulsegen_driver"]["devices"]["follower"]["count"]
    fingers = [line for line in instances(text) if line.startswith("xfollower")]
    assert len(fingers) == count
    nets, model = connections_of(text, fingers[0])
    assert nets == ["vdd", "g", "out", "vss"] and model.endswith("nfet_01v8_lvt")
    assert connections_of(text, "xpre1_n")[0] == ["d1", "c", "vss", "vss"]
    assert connections_of(text, [x for x in instances(text) if x.startswith("xpre2_p")][0])[0] == ["g", "d1", "vdd", "vdd"]


def test_shaper_top_plate_on_mono(sizing):
    text = netlist.spice("pulsegen_shaper", sizing)
    units = [line for line in instances(text) if line.startswith("xcs")]
    assert len(units) == sizing["cells"]["pulsegen_shaper"]["devices"]["cs"]["count"]
    assert connections_of(text, units[0]) == (["mono", "out"], "sky130_fd_pr__cap_mim_m3_1")
    first = [line for line in instances(text) if line.startswith("xr_hold")][0]
    assert connections_of(text, first)[0][0] == "mono"


def test_top_cell_wires_every_instance_by_its_ports(sizing):
    text = netlist.top_spice(sizing)
    assert ".SUBCKT pulsegen" in text
    for name, cell, nets in netlist.TOP_INSTANCES:
        assert connections_of(text, name) == (nets, cell)
        assert len(nets) == len(netlist.PORTS[cell])
    assert connections_of(text, ".SUBCKT pulsegen")[0] == netlist.TOP_PORTS


def test_top_cell_needs_every_cell(sizing):
    partial = {**sizing, "cells": {k: v for k, v in sizing["cells"].items() if k != "pulsegen_driver"}}
    with pytest.raises(ValueError):
        netlist.top_spice(partial)
    assert not any(path.name == "pulsegen.spice" for path in netlist.write(partial, "netlist"))
