"""The bias nodes under the running clock, and the width's dependence on the clock's frequency and duty."""

import json
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spec as specification
from ..errors import ImatunError, MeasureError
from ..measure import read_wrdata
from ..revision import revision
from ..runner import Job, run_many
from . import benches, trimtable
from .benches import EDGE, RULER_SPAN, START, TMAX, TSTEP
from .loadpost import average, change_percent, covered, impulse

COMMAND = "python -m imatun.pulsegen.clock"
SPEC = "specs/pulsegen.toml"
SIZING = "sizing/pulsegen.json"
REPORT = "reports/pulsegen_reference.md"
FOLDER = Path("build/clock")
WAVEFORMS = "clock.txt"
NODES = ("vbias", "vbp")
CODE = 5
PROCESS, TEMP = "tt", 27
WORKERS = 4

# periodic steady state: from the operating point four whole periods pass, and the fifth is measured
MEASURED = benches.SETTLED
SETTLE_LIMIT = 0.2

# an edge's kick on a bias node: its value this long after the edge less its value just before
AFTER = 20e-9
BEFORE = 0.5e-9

# the plan's aim: 45 to 55 % duty moves the width by less than 1 % in all
DUTY_SPAN = (45, 55)
DUTY_AIM = 1.0

HEADING = "## The bias under the clock"
WRAP = 105


@dataclass(frozen=True)
class Clock:
    frequency: float
    duty: float

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def name(self):
        return f"{self.frequency / 1e6:g}mhz_{100 * self.duty:g}pct"

    @property
    def label(self):
        return f"{self.frequency / 1e6:g} MHz, {100 * self.duty:g} %"


NOMINAL = Clock(10e6, 0.5)
FREQUENCIES = [Clock(5e6, 0.5), NOMINAL, Clock(20e6, 0.5)]
DUTIES = [Clock(10e6, duty) for duty in (0.3, 0.45, 0.5, 0.55, 0.7)]
RUNS = list(dict.fromkeys(FREQUENCIES + DUTIES))


# deck

def window(index, period):
    return benches.window(index, period)


def ruler(period):
    """The benches' ruler with its pwl repeated at this clock's own period."""
    if START + RULER_SPAN[1] >= period:
        raise MeasureError(f"a clock period of {period:.4g} s is shorter than the ruler's short-step span")
    return benches.ruler(period)


def clock_line(clock):
    # the pulse's flat top is the high time less one edge, so the high time counts between half-supply crossings
    high = clock.duty * clock.period - EDGE
    return f"vclk clk 0 pulse(0 {{vdd}} {START:g} {EDGE:g} {EDGE:g} {high:g} {clock.period:g})"


def bench(clock, sizing):
    """The top cell at code 5 and VCTRL_TRIM on its own clock, into the bench loads, to the end of the
    measured period."""
    lines = [
        "* a tight reltol keeps the impulse's edges fine while the quiet half periods take long steps",
        ".option reltol=1e-4",
        "vsupply vdd 0 {vdd}",
        clock_line(clock),
        f"vvctrl vctrl 0 {sizing['vctrl_trim']:g}",
        *[f"vtrim{bit} trim{bit} 0 {'{vdd}' if (CODE >> bit) & 1 else '0'}" for bit in range(4)],
        "xdut clk vctrl trim0 trim1 trim2 trim3 out mono vdd 0 pulsegen",
        *ruler(clock.period),
        *benches.load_lines(sizing["bench"]["load"]),
        ".control",
        f"tran {TSTEP:g} {window(MEASURED, clock.period)[1] + 0.5e-9:g} 0 {TMAX:g}",
        f"wrdata {WAVEFORMS} v(out) v(xdut.vbias) v(xdut.vbp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def job(clock, block, sizing, netlist):
    corner = block.corner(PROCESS, TEMP)
    title = f"clock study: pulsegen at code {CODE}, clock at {clock.label} duty, into 50 ohm and 1 pF"
    return Job(clock.name, trimtable.deck(title, corner, block.vdd, netlist, bench(clock, sizing)))


# figures

def half_peak(time, out, index, period):
    """Half-peak crossings of the impulse in one period."""
    try:
        rise, fall, _ = impulse(time, out, *window(index, period))
    except MeasureError as error:
        raise MeasureError(f"period {index}: {error}") from None
    return rise, fall


def kick(time, value, edge):
    """A node's change across one clock edge."""
    time, value = covered(time, value, edge - BEFORE, edge + AFTER)
    before, after = np.interp([edge - BEFORE, edge + AFTER], time, value)
    return float(after - before)


def kicks(time, value, clock, index):
    """A node's change across the rising and the falling clock edge of one period."""
    rising = START + index * clock.period
    falling = rising + clock.duty * clock.period
    for edge, following in ((rising, falling), (falling, rising + clock.period)):
        if edge + AFTER > following - BEFORE:
            raise MeasureError(f"at {clock.label} duty the clock edge at {edge:.4g} s is followed by the next "
                               f"one too soon to read its kick {AFTER:.3g} s later")
    return kick(time, value, rising), kick(time, value, falling)


def figures(time, out, nodes, clock):
    """Widths of every period up to the measured one, the measured impulse's delay from its rising clock
    edge, and each bias node's operating point, its value just before each rising edge, its mean over the
    measured period and its kicks in it."""
    period = clock.period
    halves = [half_peak(time, out, index, period) for index in range(MEASURED + 1)]
    widths = [fall - rise for rise, fall in halves]
    found = {"widths": widths, "settle": change_percent(widths[-1], widths[-2]),
             "delay": halves[-1][0] - (START + MEASURED * period)}
    rising = START - BEFORE + period * np.arange(MEASURED + 1)
    for name, node in nodes.items():
        # the transient starts from the operating point, so its first sample must be at time 0
        time, node = covered(time, node, 0.0, window(MEASURED, period)[1])
        operating = float(node[0])
        mean = average(time, node, *window(MEASURED, period))
        up, down = kicks(time, node, clock, MEASURED)
        found[name] = {"operating": operating, "mean": mean, "offset": mean - operating,
                       "drift": mean - average(time, node, *window(MEASURED - 1, period)),
                       "at_rise": [float(value) - operating for value in np.interp(rising, time, node)],
                       "rising": up, "falling": down}
    return found


def run_figures(folder, clock):
    time, (out, *nodes) = read_wrdata(Path(folder) / WAVEFORMS, 1 + len(NODES))
    try:
        return figures(time, out, dict(zip(NODES, nodes)), clock)
    except MeasureError as error:
        raise MeasureError(f"{clock.name}: {error}") from None


def duty_slope(widths):
    """Least-squares slope of the width over the duty span, in % of the 50 % width per percent of duty,
    from widths by duty in percent."""
    for duty, value in widths.items():
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"the width at {duty:g} % duty = {value!r} is not a positive figure")
    if 50 not in widths:
        raise MeasureError("the duty slope needs the width at 50 % duty")
    inside = sorted(duty for duty in widths if DUTY_SPAN[0] <= duty <= DUTY_SPAN[1])
    if len(inside) < 2:
        raise MeasureError(f"the duty slope needs two duties or more from {DUTY_SPAN[0]} to {DUTY_SPAN[1]} %")
    relative = [100 * widths[duty] / widths[50] for duty in inside]
    return float(np.polyfit(inside, relative, 1)[0])


def duty_move(slope):
    """The width's move over the whole duty span, in %, at a slope in % per percent of duty."""
    return abs(slope) * (DUTY_SPAN[1] - DUTY_SPAN[0])


def duty_aim_met(slope):
    return duty_move(slope) < DUTY_AIM


def unsettled(results):
    return [name for name, found in results.items() if not found["settle"] < SETTLE_LIMIT]


# report section

def bounds(lines):
    """First and past-the-last line of the section under HEADING, which runs to the next heading of its
    level or above, or None where the text has no such section."""
    found = [index for index, line in enumerate(lines) if line.rstrip() == HEADING]
    if len(found) > 1:
        raise ImatunError(f"the report holds {len(found)} sections headed {HEADING!r}")
    if not found:
        return None
    start = found[0]
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"#{1,2} ", lines[index])), len(lines))
    return start, end


def section(text):
    """The section under HEADING without its trailing blank lines, or None."""
    lines = text.splitlines()
    found = bounds(lines)
    if found is None:
        return None
    body = lines[found[0]:found[1]]
    while not body[-1].strip():
        body.pop()
    return "\n".join(body) + "\n"


def replace_section(text, new):
    """The text with its section under HEADING replaced by new, or with new appended where it has none."""
    if not new.startswith(HEADING + "\n"):
        raise ImatunError(f"a new section must begin with {HEADING!r}")
    new = new.rstrip("\n") + "\n"
    lines = text.splitlines(keepends=True)
    found = bounds(lines)
    if found is None:
        gap = "" if not text or text.endswith("\n\n") else "\n" if text.endswith("\n") else "\n\n"
        return text + gap + new
    after = "".join(lines[found[1]:])
    return "".join(lines[:found[0]]) + new + ("\n" + after if after else "")


def mv(value):
    return f"{value * 1e3:+.2f}"


def ns(value):
    return f"{value * 1e9:.3f}"


def pct(value):
    return f"{value:+.2f}"


def behind(node):
    """The edge whose kick has the sign of the node's offset at the rising edge, or None."""
    left = node["at_rise"][-1]
    for edge in ("falling", "rising"):
        if np.sign(node[edge]) == np.sign(left) != 0:
            return edge
    return None


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), WRAP) + [""]


def node_words(nominal):
    sentences = [f"The rising edge moves {name} by {mv(nominal[name]['rising'])} mV and the falling edge by "
                 f"{mv(nominal[name]['falling'])} mV." for name in NODES]
    means = " and ".join(f"{mv(nominal[name]['offset'])} mV on {name}" for name in NODES)
    left = " and ".join(f"{name} {mv(nominal[name]['at_rise'][-1])} mV" for name in NODES)
    sentences += [f"Over a whole period the kicks nearly cancel, and the mean offsets are {means}.",
                  f"The impulse at the load rises {ns(nominal['delay'])} ns after the rising clock edge, so the "
                  "starved delays that set it run just after that edge, from a bias that is further off than its "
                  f"mean, with {left} from the operating points at the edge."]
    name = max(NODES, key=lambda key: abs(nominal[key]["at_rise"][-1]))
    edge = behind(nominal[name])
    if edge == "falling":
        sentences.append(f"The node further off is {name}, left there by the falling edge's kick of "
                         f"{mv(nominal[name]['falling'])} mV, which has not decayed by the next rising edge.")
    elif edge == "rising":
        sentences.append(f"The node further off is {name}, on the side of the rising edge's own kick.")
    else:
        sentences.append(f"The node further off is {name}, against the sign of both its kicks.")
    return sentences


def duty_sentences(slope, short, long):
    """The duty paragraph from the duty slope and the runs at the shortest and the longest duty."""
    sentences = [
        f"A least-squares fit over {DUTY_SPAN[0]} to {DUTY_SPAN[1]} % duty gives {slope:+.3f} % of the 50 % width "
        f"per percent of duty, so the width moves by {duty_move(slope):.2f} % over that span.",
        f"The plan aims at less than {DUTY_AIM:g} %, and the aim is "
        + ("met." if duty_aim_met(slope) else "not met."),
    ]
    if slope < 0 and all(abs(long[name]["at_rise"][-1]) > abs(short[name]["at_rise"][-1]) for name in NODES):
        sentences.append("A longer high time leaves a shorter low time for the falling edge's kick to decay, and "
                         "the bias at the rising edge moves further off as the width falls.")
    return sentences


def write_up(results, commit):
    nominal = results[NOMINAL.name]
    widths = nominal["widths"]
    first, steady = widths[0], widths[-1]
    lines = [HEADING, "", f"Made by `{COMMAND}` at commit {commit}.", ""]
    lines += paragraph(
        "The runs take signoff's extracted top cell (wiring capacitance only) at tt, 27 C, code "
        f"{CODE} and vctrl at VCTRL_TRIM, with the 50 ohm and 1 pF loads on `out` and `mono` and 50 ps clock edges.",
        f"Each run starts from its operating point, lets {MEASURED} whole clock periods pass and measures the next "
        f"one. Its waveforms are kept in `{FOLDER}/RUN`, where RUN is the name in the tables.",
        "The width is the FWHM at the load, and settle is its change from the period before, which must stay under "
        f"{SETTLE_LIMIT:g} %.",
        f"A bias node's value at the rising edge is taken {BEFORE * 1e9:g} ns before the edge and given from its "
        "operating point.",
        "Its offset is its mean over the measured period less the operating point, and its kick at an edge is its "
        f"value {AFTER * 1e9:g} ns after the edge less its value {BEFORE * 1e9:g} ns before it.")

    # period by period at 10 MHz
    lines += paragraph(f"At 10 MHz and 50 % duty (run `{NOMINAL.name}`) the width and the bias at each rising "
                       "edge are:")
    lines += ["| period | width (ns) | change (%) | vbias at the rising edge (mV) | vbp at the rising edge (mV) |",
              "|---|---|---|---|---|"]
    for index, value in enumerate(widths):
        change = "" if index == 0 else pct(100 * (value / widths[index - 1] - 1))
        lines.append(f"| {index} | {ns(value)} | {change} | {mv(nominal['vbias']['at_rise'][index])} | "
                     f"{mv(nominal['vbp']['at_rise'][index])} |")
    lines += ["", "| node | operating point (V) | mean (V) | offset (mV) | rising-edge kick (mV) | falling-edge kick (mV) |",
              "|---|---|---|---|---|---|"]
    for name in NODES:
        node = nominal[name]
        lines.append(f"| {name} | {node['operating']:.4f} | {node['mean']:.4f} | {mv(node['offset'])} | "
                     f"{mv(node['rising'])} | {mv(node['falling'])} |")
    lines.append("")
    lines += paragraph(*node_words(nominal))
    lines += paragraph(
        f"With the bias off its operating point the width goes from {ns(first)} ns in the first period to "
        f"{ns(steady)} ns in steady state ({pct(100 * (steady / first - 1))} %), so a width from the first period "
        "after the operating point is not the width of the running block.",
        "The runs save the bias nodes alone, so they cannot tell how much of that change is the bias's and how "
        "much comes from other nodes that the clock also moves off their operating points.")

    # frequency
    lines += ["| clock | run | width (ns) | settle (%) | vbias offset (mV) | vbp offset (mV) | "
              "vbias at the rising edge (mV) | vbp at the rising edge (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for clock in FREQUENCIES:
        found = results[clock.name]
        lines.append(f"| {clock.frequency / 1e6:g} MHz | `{clock.name}` | {ns(found['widths'][-1])} | "
                     f"{found['settle']:.3f} | {mv(found['vbias']['offset'])} | {mv(found['vbp']['offset'])} | "
                     f"{mv(found['vbias']['at_rise'][-1])} | {mv(found['vbp']['at_rise'][-1])} |")
    lines.append("")
    spread = [results[clock.name]["widths"][-1] for clock in FREQUENCIES]
    moved = 100 * (max(spread) - min(spread)) / steady
    slow, fast = results[FREQUENCIES[0].name], results[FREQUENCIES[-1].name]
    if moved < SETTLE_LIMIT:
        sentences = [f"From 5 to 20 MHz the width spreads by {moved:.2f} % of its 10 MHz value, within the "
                     f"{SETTLE_LIMIT:g} % that the runs settle to, so it does not depend on the clock's frequency."]
    else:
        sentences = [f"From 5 to 20 MHz the width spreads by {moved:.2f} % of its 10 MHz value, so it depends on "
                     "the clock's frequency."]
    sentences.append(
        "The mean offsets go from "
        + " and ".join(f"{mv(slow[name]['offset'])} to {mv(fast[name]['offset'])} mV on {name}" for name in NODES)
        + ", while the bias at the rising edge goes from "
        + " and ".join(f"{mv(slow[name]['at_rise'][-1])} to {mv(fast[name]['at_rise'][-1])} mV on {name}"
                       for name in NODES) + ".")
    if all(abs(fast[name]["at_rise"][-1]) > abs(slow[name]["at_rise"][-1]) for name in NODES):
        sentences.append("The faster the clock, the less time the falling edge's kick has to decay before the "
                         "next impulse.")
    lines += paragraph(*sentences)

    # duty
    lines += ["| duty (%) | run | width (ns) | change from 50 % (%) | settle (%) | vbias at the rising edge (mV) | "
              "vbp at the rising edge (mV) |",
              "|---|---|---|---|---|---|---|"]
    for clock in DUTIES:
        found = results[clock.name]
        lines.append(f"| {100 * clock.duty:g} | `{clock.name}` | {ns(found['widths'][-1])} | "
                     f"{pct(100 * (found['widths'][-1] / steady - 1))} | {found['settle']:.3f} | "
                     f"{mv(found['vbias']['at_rise'][-1])} | {mv(found['vbp']['at_rise'][-1])} |")
    lines.append("")
    slope = duty_slope({round(100 * clock.duty): results[clock.name]["widths"][-1] for clock in DUTIES})
    lines += paragraph(*duty_sentences(slope, results[DUTIES[0].name], results[DUTIES[-1].name]))

    # settle
    late = unsettled(results)
    if late:
        lines += paragraph(f"The width had not settled to under {SETTLE_LIMIT:g} % in "
                           + ", ".join(f"`{name}`" for name in late)
                           + ", so those figures are not yet from periodic steady state.")
    else:
        largest = max(results, key=lambda name: results[name]["settle"])
        lines += paragraph(f"Every run settled to under {SETTLE_LIMIT:g} %, and the largest change from the "
                           f"period before is {results[largest]['settle']:.3f} % in `{largest}`.")
    return "\n".join(lines)


def printout(results):
    for name, found in results.items():
        widths = found["widths"]
        changes = " ".join(pct(100 * (after / before - 1)) for before, after in zip(widths, widths[1:]))
        print(f"{name}: widths by period {' '.join(ns(value) for value in widths)} ns, changes {changes} %, "
              f"settle {found['settle']:.3f} %")
        for node in NODES:
            figures = found[node]
            print(f"  {node}: operating point {figures['operating']:.4f} V, offset {mv(figures['offset'])} mV, "
                  f"at the rising edge {mv(figures['at_rise'][-1])} mV, mean's change from the period before "
                  f"{mv(figures['drift'])} mV, kicks {mv(figures['rising'])} mV rising and "
                  f"{mv(figures['falling'])} mV falling")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0] if argv else REPORT)
    try:
        if not target.is_file():
            raise ImatunError(f"no report at {target}, which `python -m imatun.pulsegen.study` writes")
        old = target.read_text()
        block = specification.load(SPEC)
        sizing = json.loads(Path(SIZING).read_text())
        netlist = trimtable.netlist_path(trimtable.NETLIST)
        run_many([job(clock, block, sizing, netlist) for clock in RUNS], FOLDER, WORKERS)
        results = {clock.name: run_figures(FOLDER / clock.name, clock) for clock in RUNS}
        commit = revision()
        text = replace_section(old, write_up(results, commit))
    except ImatunError as error:
        print(f"clock: {error}", file=sys.stderr)
        return 1
    print(f"{COMMAND} at commit {commit}")
    printout(results)
    target.write_text(text)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
