"""Transients of the schematic clock split (bias, reference, delay cell and NOR) for sizing."""

from dataclasses import dataclass
from pathlib import Path

from .. import netlist
from ..errors import MeasureError
from ..measure import crossing, peak, pulse, read_wrdata
from ..pdk import corner_lines
from ..runner import Job
from . import benches
from .benches import EDGE, PERIOD, START, devices

# periodic steady state: four whole periods from the operating point, and the fifth is measured
SETTLED = benches.SETTLED


@dataclass(frozen=True)
class Setting:
    code: int
    vctrl: float
    scale: float = 1.0


def with_wiring(text, wiring):
    """A cell's netlist with the expected wiring capacitance of its layout on inner nodes.

    The capacitors are bench elements that stand in for extraction while the layout is not
    simulated, so the schematic sizing sees the load the extracted cell will have.
    """
    if not wiring:
        return text
    lines = [f"cwire_{node} {node} vss {value:g}" for node, value in sorted(wiring.items())]
    if text.count(".ENDS") != 1:
        raise ValueError("a wiring estimate needs a netlist of one subcircuit")
    return text.replace(".ENDS", "\n".join(lines) + "\n.ENDS")


def chain_lines(tag, setting, vdd, sizing, load=True):
    supply = vdd * setting.scale
    bits = [(setting.code >> bit) & 1 for bit in range(4)]
    driver = sizing["bench"]["driver_input"]
    trims = " ".join(f"sup_{tag}" if bit else "0" for bit in bits)
    return [
        f"* code {setting.code}, vctrl {setting.vctrl:g} V, VDD {supply:g} V",
        f"vsup_{tag} sup_{tag} 0 {supply:g}",
        f"vclk_{tag} clk_{tag} 0 pulse(0 {supply:g} {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        f"vvctrl_{tag} vctrl_{tag} 0 {setting.vctrl:g}",
        f"xbias_{tag} vbias_{tag} vbp_{tag} sup_{tag} 0 pulsegen_bias",
        f"xref_{tag} clk_{tag} vbias_{tag} vbp_{tag} clkb_{tag} b_{tag} sup_{tag} 0 pulsegen_ref",
        f"xdelay_{tag} clkb_{tag} vctrl_{tag} vbias_{tag} vbp_{tag} {trims} a_{tag} sup_{tag} 0 pulsegen_delay",
        f"xnor_{tag} a_{tag} b_{tag} c_{tag} sup_{tag} 0 pulsegen_nor",
    ] + ([
        *devices(f"drvn_{tag}", driver["n"], f"d_{tag}", f"c_{tag}", "0", "0"),
        *devices(f"drvp_{tag}", driver["p"], f"d_{tag}", f"c_{tag}", f"sup_{tag}", f"sup_{tag}"),
    ] if load else [])


CELLS = ("pulsegen_bias", "pulsegen_ref", "pulsegen_delay", "pulsegen_nor")


def edge(period):
    """The clock's rising edge that opens a period, counted from 0."""
    return START + period * PERIOD


def job(name, sizing, corner, settings, vdd, wiring=None, texts=None, period=SETTLED, nodes=("c",)):
    """One ngspice run of every setting side by side, each chain with its own bias and supply, to
    the end of the measured period. The nodes of each chain are written in that order, chain by chain.

    texts may give a cell's netlist in place of the sized one, for studies of other topologies.
    """
    texts = [
        with_wiring((texts or {}).get(cell) or netlist.spice(cell, sizing), (wiring or {}).get(cell))
        for cell in CELLS
    ]
    lines = [f"* clock split at {corner.name}", *corner_lines(corner.process, corner.passives, corner.passives)]
    lines += [f".temp {corner.temp:g}", ".option reltol=1e-4", *texts, *benches.ruler()]
    tags = list(settings)
    for tag in tags:
        lines += chain_lines(tag, settings[tag], vdd, sizing)
    lines += [
        ".control",
        benches.transient(period),
        "wrdata waves.txt " + " ".join(f"v({node}_{tag})" for tag in tags for node in nodes),
        "echo RESULT done 1",
        ".endc",
        ".end",
    ]
    return Job(name, "\n".join(lines) + "\n", ["done"])


def widths(folder, settings, vdd, period=SETTLED, nodes=("c",)):
    """Width at half supply and peak of each setting's impulse in the measured period, and the width's
    change from the period before in percent."""
    tags = list(settings)
    time, waves = read_wrdata(Path(folder) / "waves.txt", len(tags) * len(nodes))
    out = {}
    for index, tag in enumerate(tags):
        wave = waves[index * len(nodes) + nodes.index("c")]
        level = vdd * settings[tag].scale / 2
        try:
            start, end = pulse(time, wave, level, after=edge(period))
            before = pulse(time, wave, level, after=edge(period - 1))
        except MeasureError as error:
            raise MeasureError(f"{tag}: {error}") from None
        if before[0] >= edge(period):
            raise MeasureError(f"{tag}: no impulse in period {period - 1}")
        out[tag] = {"width": end - start, "peak": peak(time, wave, start - 0.2e-9, end + 0.2e-9),
                    "settle": 100 * abs((end - start) / (before[1] - before[0]) - 1)}
    return out


def delays(folder, settings, vdd, period=SETTLED, nodes=("c", "a", "b")):
    """tA and tB of each setting in the measured period: from the clock's rising edge at half supply
    to A falling and to B rising."""
    tags = list(settings)
    time, waves = read_wrdata(Path(folder) / "waves.txt", len(tags) * len(nodes))
    clock = edge(period) + EDGE / 2
    out = {}
    for index, tag in enumerate(tags):
        level = vdd * settings[tag].scale / 2
        a, b = (waves[index * len(nodes) + nodes.index(node)] for node in ("a", "b"))
        try:
            out[tag] = {"ta": crossing(time, a, level, "fall", clock) - clock,
                        "tb": crossing(time, b, level, "rise", clock) - clock}
        except MeasureError as error:
            raise MeasureError(f"{tag}: {error}") from None
    return out
