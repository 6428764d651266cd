import json

import numpy as np
import pytest

from conftest import needs
from imatun import netlist, spec
from imatun.measure import read_wrdata
from imatun.pdk import corner_lines
from imatun.runner import Job, run
from imatun.pulsegen import benches, driver, pair, sizing as sizer
from imatun.pulsegen.legs import fet, header
from imatun.pulsegen.loadpost import average, impulse, impulse_figures
from imatun.pulsegen.pair import Setting

SWEEP = np.arange(0.0, 0.8001, 0.01)
OPEN, CLOSE = benches.window(pair.SETTLED)


@pytest.fixture(scope="module")
def widest(tmp_path_factory, root):
    """The widest setting at tt, 27 C in steady state: a flat-topped impulse at out, from the schematic
    generator."""
    folder = tmp_path_factory.mktemp("load")
    block = spec.load(root / "specs" / "pulsegen.toml")
    corner = block.corner("tt", 27)
    sizing = json.loads((root / "sizing" / "pulsegen.json").read_text())
    run(driver.job("widest", block, sizing, corner, Setting(15, block.vdd), sizer.WIRING), folder)
    time, (out, _) = read_wrdata(folder / "widest" / "waves.txt", 2)
    figures = impulse_figures(time, out, OPEN, CLOSE)
    rise, fall, _ = impulse(time, out, OPEN, CLOSE)
    figures["plateau"] = float(np.interp((rise + fall) / 2, time, out))
    return folder, block, corner, sizing, figures


def finger_currents(folder, corner, vdd, follower):
    """One follower finger's current with gate and drain at VDD, its source swept."""
    device = dict(follower, count=1)
    lines = header("follower sweep", corner, vdd)
    lines += ["vout out 0 0", *fet("finger", device, "vdd", "vdd", "out"), ".control",
              f"dc vout {SWEEP[0]:g} {SWEEP[-1]:g} {SWEEP[1] - SWEEP[0]:g}"]
    for index in range(len(SWEEP)):
        lines += [f"let i{index} = i(vout)[{index}]", f"echo RESULT i{index} $&i{index}"]
    lines += [".endc", ".end"]
    values = run(Job("sweep", "\n".join(lines) + "\n", [f"i{k}" for k in range(len(SWEEP))]), folder)
    return np.array([values[f"i{k}"] for k in range(len(SWEEP))])


@needs("ngspice")
def test_flat_peak_against_the_follower_law(widest):
    # Halfway along a long impulse Cs blocks, so n fingers carry V/R into the 50 ohm alone. The
    # peak itself sits higher, on the kick that g takes through pre2 as the impulse ends.
    folder, block, corner, sizing, figures = widest
    follower = sizing["cells"]["pulsegen_driver"]["devices"]["follower"]
    current = follower["count"] * finger_currents(folder, corner, block.vdd, follower)
    excess = current - SWEEP / block.load_ohm
    crossing = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    assert len(crossing) == 1
    k = crossing[0]
    law = SWEEP[k] + (SWEEP[k + 1] - SWEEP[k]) * excess[k] / (excess[k] - excess[k + 1])
    assert figures["plateau"] == pytest.approx(law, rel=0.03)
    assert law < figures["peak"] < 1.2 * law


def with_cells(deck, block, corner, sizing):
    """A deck of the generator as signoff runs it, on the schematic cells."""
    deck = deck.splitlines()
    cells = [netlist.spice(cell, sizing) for cell in sizing["cells"]] + [netlist.top_spice(sizing)]
    lines = [deck[0], *corner_lines(corner.process, corner.passives, corner.passives),
             f".temp {corner.temp:g}", f".param vdd={block.vdd:g}", *cells, *deck[1:]]
    return "\n".join(lines) + "\n"


def static_deck(sizing, vdd):
    """Operating points of the widest setting with the clock held low and held high."""
    lines = [line for line in benches.generator("static currents", sizing) if not line.startswith("vclk")]
    lines += ["vclk clk 0 0", ".control", f"alter vvctrl dc = {vdd:g}"]
    lines += [f"alter vtrim{bit} dc = {vdd:g}" for bit in range(4)]
    lines += ["op", "let low = -i(vsupply)", "echo RESULT low $&low",
              f"alter vclk dc = {vdd:g}", "op", "let high = -i(vsupply)", "echo RESULT high $&high", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@needs("ngspice")
def test_average_current_against_charge_per_period(widest):
    # Each clock phase's static current for half the period, plus the load's charge V W / R. The
    # keeper and clamp hold every leg on while the clock is low, so the phases differ.
    folder, block, corner, sizing, figures = widest
    static = run(Job("static", with_cells(static_deck(sizing, block.vdd), block, corner, sizing), ["low", "high"]), folder)
    run(Job("supply", with_cells(benches.supply_deck(sizing), block, corner, sizing), []), folder)
    time, (current,) = read_wrdata(folder / "supply" / "supply_c15_vdd.txt", 1)
    measured = average(time, current, *benches.window(benches.SETTLED))
    load = figures["peak"] * figures["fwhm"] / block.load_ohm / benches.PERIOD
    hand = (static["low"] + static["high"]) / 2 + load
    assert measured == pytest.approx(hand, rel=0.1)
