"""Transients of the schematic clock split (bias, reference, delay cell and NOR) for sizing."""

from dataclasses import dataclass
from pathlib import Path

from . import netlist
from .benches import devices
from .errors import MeasureError
from .measure import peak, pulse, read_wrdata
from .pdk import corner_lines
from .runner import Job

PERIOD = 100e-9
EDGE = 50e-12
START = 1e-9
WIDTH_WINDOW = 7e-9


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


def job(name, sizing, corner, settings, vdd, wiring=None, stop=START + WIDTH_WINDOW, texts=None):
    """One ngspice run of every setting side by side, each chain with its own bias and supply.

    texts may give a cell's netlist in place of the sized one, for studies of other topologies.
    """
    texts = [
        with_wiring((texts or {}).get(cell) or netlist.spice(cell, sizing), (wiring or {}).get(cell))
        for cell in CELLS
    ]
    lines = [f"* clock split at {corner.name}", *corner_lines(corner.process, corner.passives, corner.passives)]
    lines += [f".temp {corner.temp:g}", *texts]
    tags = list(settings)
    for tag in tags:
        lines += chain_lines(tag, settings[tag], vdd, sizing)
    lines += [
        ".control",
        f"tran 1p {stop:g} 0 4p",
        "wrdata waves.txt " + " ".join(f"v(c_{tag})" for tag in tags),
        "echo RESULT done 1",
        ".endc",
        ".end",
    ]
    return Job(name, "\n".join(lines) + "\n", ["done"])


def widths(folder, settings, vdd):
    """Width at half supply and peak of each setting's first impulse."""
    tags = list(settings)
    time, waves = read_wrdata(Path(folder) / "waves.txt", len(tags))
    out = {}
    for tag, wave in zip(tags, waves):
        level = vdd * settings[tag].scale / 2
        try:
            start, end = pulse(time, wave, level, after=START)
        except MeasureError as error:
            raise MeasureError(f"{tag}: {error}") from None
        out[tag] = {"width": end - start, "peak": peak(time, wave, start - 0.2e-9, end + 0.2e-9)}
    return out
