import json
import sys
from pathlib import Path

from ..pdk import KIT

SETTINGS = [(0, "v0", 0.0), (0, "vdd", 1.0), (15, "v0", 0.0), (15, "vdd", 1.0)]
START = 2e-9
EDGE = 50e-12
INPUT_EDGE = 80e-12
PERIOD = 100e-9
RAMPS = (("fast", 10e-9), ("slow", 10e-6))
RAMP_SETTLE = 5e-6

# periodic steady state: from the operating point four whole periods pass, and the fifth is measured
SETTLED = 4
# a setting stepped in while the clock runs holds for three periods, and the third is measured
HOLD = 3
# The cells bench biases its cells from a bias cell of its own, which settles slower: its tA still
# moved 0.34 % from the fourth period to the fifth at ss_hot (signoff sim of cells and pair at commit
# 55914e4 with five periods). The pair bench settled to 0.04 % there, so it measures the fifth.
CELLS_SETTLED = 8
PAIR_SETTLED = SETTLED
# trim and supply steps come this long after a rising edge, once the impulse has ended
SWITCH = 20e-9
SWITCH_EDGE = 1e-9

# transient steps: short ones near each rising edge, where the widths are decided, long ones elsewhere
TSTEP = 10e-12
TMAX = 2e-9
RULER_STEP = 0.2e-9
# The impulse's 2 % tail ended at most 6.63 ns after the edge (range bench, ss_hot, code 15 and vctrl
# at VDD, in the .ci/run of commit a52d9a4), so the short steps end 8 ns after it.
RULER_SPAN = (-0.5e-9, 8e-9)
def devices(name, device, drain, gate, source, body):
    model = KIT[device["model"]]
    return [
        f"X{name}_{index} {drain} {gate} {source} {body} {model} w={device['w']:g} l={device['l']:g}"
        for index in range(device["count"])
    ]


def clock(name, node, supply, high="{vdd}"):
    return f"v{name} {node} 0 pulse(0 {high} {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})"


def header(title):
    return [f"* {title}", "* written by imatun.benches from sizing/pulsegen.json, do not edit"]


# steady-state windows

def window(index, period=PERIOD):
    """Clock period number index, counted from 0, as a window that opens half a nanosecond before
    its rising edge."""
    start = START - 0.5e-9 + index * period
    return start, start + period


def stop(period):
    return window(period)[1] + 0.5e-9


def held(count):
    """(first, measured) periods of count settings stepped in one transient. The first setting runs
    from the operating point and is measured in period SETTLED; each later one is stepped in SWITCH
    after the rising edge of the period before its first, and measured in its last."""
    first = [0] + [SETTLED + 1 + HOLD * (index - 1) for index in range(1, count)]
    return [(start, SETTLED if index == 0 else start + HOLD - 1) for index, start in enumerate(first)]


def switch_time(first):
    return START + (first - 1) * PERIOD + SWITCH


def ruler(period=PERIOD):
    """A source on its own node whose corners hold ngspice to short steps from just before each rising
    clock edge until the impulse has ended; the rest of the period takes long steps."""
    count = round((RULER_SPAN[1] - RULER_SPAN[0]) / RULER_STEP) + 1
    corners = [(START + RULER_SPAN[0] + index * RULER_STEP, index % 2) for index in range(count)]
    points = [(0.0, 0), *corners, (period, 0)]
    words = [f"{time:.6g} {value}" for time, value in points]
    lines = ["* short steps near each rising clock edge, long ones in the quiet rest of the period",
             "vruler ruler 0 pwl(" + " ".join(words[:8])]
    lines += ["+ " + " ".join(words[index:index + 8]) for index in range(8, len(words), 8)]
    lines[-1] += ") r=0"
    return lines + ["rruler ruler 0 1k"]


def transient(period):
    return f"tran {TSTEP:g} {stop(period):g} 0 {TMAX:g}"


def cells_deck(sizing):
    """The cells bench: tA at codes 0 and 15 with vctrl at 0 and VDD in steady state, and the NOR's edges."""
    lines = header("cells bench: pulsegen_delay and pulsegen_nor, biased by pulsegen_bias") + [
        ".option reltol=1e-4",
        "vdd vdd 0 {vdd}",
        clock("clk", "clk", "vdd"),
        "xbias vbias vbp vdd 0 pulsegen_bias",
        *ruler(),
    ]
    for code, label, fraction in SETTINGS:
        tag = f"c{code}_{label}"
        bits = [(code >> bit) & 1 for bit in range(4)]
        lines += [
            "",
            f"* delay cell at code {code}, vctrl {label}, into a NOR input",
            f"vvctrl_{tag} vctrl_{tag} 0 {{{fraction:g}*vdd}}",
            *[f"vtrim{bit}_{tag} trim{bit}_{tag} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)],
            f"xdelay_{tag} clk vctrl_{tag} vbias vbp "
            + " ".join(f"trim{bit}_{tag}" for bit in range(4))
            + f" a_{tag} vdd 0 pulsegen_delay",
            f"xload_{tag} a_{tag} 0 c_{tag} vdd 0 pulsegen_nor",
        ]
    driver = sizing["bench"]["driver_input"]
    lines += [
        "",
        "* NOR alone: a falls with b low, then b rises, into a pre-driver input",
        f"va na 0 pwl(0 {{vdd}} {START:g} {{vdd}} {START + INPUT_EDGE:g} 0)",
        f"vb nb 0 pwl(0 0 {START + 2e-9:g} 0 {START + 2e-9 + INPUT_EDGE:g} {{vdd}})",
        "xnor na nb nc vdd 0 pulsegen_nor",
        *devices("drvn", driver["n"], "nd", "nc", "0", "0"),
        *devices("drvp", driver["p"], "nd", "nc", "vdd", "vdd"),
        "",
        ".control",
        transient(CELLS_SETTLED),
        "let vhalf = 0.5 * v(vdd)[0]",
    ]

    # tA in the measured period and in the one before, from the rising edge of each
    edges = {"": START + CELLS_SETTLED * PERIOD, "_before": START + (CELLS_SETTLED - 1) * PERIOD}
    for code, label, _ in SETTINGS:
        tag = f"c{code}_{label}"
        for suffix, edge in edges.items():
            lines.append(f"meas tran ta_{tag}{suffix} trig v(clk) val=$&vhalf rise=1 td={edge - 1e-9:g} "
                         f"targ v(a_{tag}) val=$&vhalf fall=1 td={edge - 1e-9:g}")
        lines += [f"let ta_{tag}_ns = ta_{tag} * 1e9", f"print ta_{tag}_ns"]
    changes = [f"abs(ta_c{code}_{label} / ta_c{code}_{label}_before - 1)" for code, label, _ in SETTINGS]
    lines += [
        f"let settle_pct = 100 * max(max({changes[0]}, {changes[1]}), max({changes[2]}, {changes[3]}))",
        "print settle_pct",
        "let vhigh = 0.9 * v(vdd)[0]",
        "let vlow = 0.1 * v(vdd)[0]",
        "meas tran nor_rise trig v(nc) val=$&vlow rise=1 targ v(nc) val=$&vhigh rise=1",
        "meas tran nor_fall trig v(nc) val=$&vhigh fall=1 targ v(nc) val=$&vlow fall=1",
        "let nor_rise_ns = nor_rise * 1e9",
        "let nor_fall_ns = nor_fall * 1e9",
        "print nor_rise_ns",
        "print nor_fall_ns",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pair_chain(tag, sizing, code, vctrl, note):
    """One clock split on its own supply: bias, reference, delay cell and NOR into a driver input."""
    supply = f"sup_{tag}"
    trims = " ".join(supply if (code >> bit) & 1 else "0" for bit in range(4))
    driver = sizing["bench"]["driver_input"]
    return [
        "",
        f"* {note}",
        f"vsup_{tag} {supply} 0 {{vdd}}",
        clock(f"clk_{tag}", f"clk_{tag}", supply),
        f"xbias_{tag} vbias_{tag} vbp_{tag} {supply} 0 pulsegen_bias",
        f"xref_{tag} clk_{tag} vbias_{tag} vbp_{tag} clkb_{tag} b_{tag} {supply} 0 pulsegen_ref",
        f"xdelay_{tag} clkb_{tag} {vctrl} vbias_{tag} vbp_{tag} {trims} a_{tag} {supply} 0 pulsegen_delay",
        f"xnor_{tag} a_{tag} b_{tag} c_{tag} {supply} 0 pulsegen_nor",
        *devices(f"drvn_{tag}", driver["n"], f"d_{tag}", f"c_{tag}", "0", "0"),
        *devices(f"drvp_{tag}", driver["p"], f"d_{tag}", f"c_{tag}", supply, supply),
    ]


PAIR = ["s", "f", "t"]


def pair_deck(sizing):
    """The pair bench: slowest, fastest and trim settings in steady state."""
    code = sizing["plan"]["trim_code"]
    trim = sizing["vctrl_trim"]
    lines = header("pair bench: pulsegen_bias, pulsegen_ref, pulsegen_delay and pulsegen_nor")
    lines += [".option reltol=1e-4", f"vvctrl_t vctrl_t 0 {trim:g}", *ruler()]
    lines += pair_chain("s", sizing, 0, "0", "slowest: code 0, vctrl 0")
    lines += pair_chain("f", sizing, 15, "sup_f", "fastest: code 15, vctrl at VDD")
    lines += pair_chain("t", sizing, code, "vctrl_t", f"trim point: code {code}, vctrl {trim:g} V")
    lines += [
        "",
        ".control",
        transient(PAIR_SETTLED),
        "wrdata pair_period.txt " + " ".join(f"v(c_{tag})" for tag in PAIR),
        "wrdata pair_edges.txt v(a_s) v(b_s) v(a_f) v(b_f) v(a_t) v(b_t)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def startup_deck(sizing):
    """The start-up bench: the bias cell from a supply ramped in 10 ns and in 10 us, beside one
    started from its operating point."""
    lines = header("startup bench: pulsegen_bias from a ramped supply")
    lines += ["vsup_dc sup_dc 0 {vdd}", "xbias_dc vbias_dc vbp_dc sup_dc 0 pulsegen_bias"]
    for label, ramp in RAMPS:
        lines += [
            f"vsup_{label} sup_{label} 0 pwl(0 0 {ramp:g} {{vdd}})",
            f"xbias_{label} vbias_{label} vbp_{label} sup_{label} 0 pulsegen_bias",
        ]
    end = max(ramp for _, ramp in RAMPS) + RAMP_SETTLE + 0.1e-6
    lines += [
        ".control",
        "op",
        "let bias_current_ua = -i(vsup_dc) * 1e6",
        "print bias_current_ua",
        f"tran 1n {end:g}",
    ]
    for label, ramp in RAMPS:
        at = ramp + RAMP_SETTLE
        for node in ("vbias", "vbp"):
            lines += [
                f"meas tran {node}_end_{label} find v({node}_{label}) at={at:g}",
                f"meas tran {node}_op_{label} find v({node}_dc) at={at:g}",
                f"let {node}_{label}_pct = 100 * abs({node}_end_{label} / {node}_op_{label} - 1)",
                f"print {node}_{label}_pct",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# the range bench's settings, (tag, code, vctrl as a fraction of VDD)
RANGE = [(f"c{code}_{label}", code, fraction)
         for code in (0, 15) for label, fraction in (("v0", 0.0), ("vhalf", 0.5), ("vdd", 1.0))]
SUPPLY = [("c15_vdd", 15, 1.0), ("c0_v0", 0, 0.0)]
MONO = [("mono", 0, 0.0)]
NARROWEST = [("narrowest", 0, 0.0)]


def generator(title, sizing):
    """The top cell on its supply and clock, trim and vctrl sources that the control block alters,
    and the bench loads on out and mono."""
    lines = header(title) + [
        "* a tight reltol keeps the impulse's edges fine while the quiet half periods take long steps",
        ".option reltol=1e-4",
        "vsupply vdd 0 {vdd}",
        clock("clk", "clk", "vdd"),
        "vvctrl vctrl 0 0",
        *[f"vtrim{bit} trim{bit} 0 0" for bit in range(4)],
        "xdut clk vctrl trim0 trim1 trim2 trim3 out mono vdd 0 pulsegen",
        *ruler(),
    ]
    return lines + load_lines(sizing["bench"]["load"])


def load_lines(load, suffix=""):
    """The bench load on out and mono, a resistor in parallel with a capacitor each."""
    lines = []
    for node in ("out", "mono"):
        net = node + suffix
        lines += [f"r{net} {net} 0 {load['ohm']:g}", f"c{net} {net} 0 {load['farad']:g}"]
    return lines


def stepped(settings, write):
    """Control lines that run each setting from its own operating point into steady state, stepping
    the sources with alter; write(tag) gives the lines that save a setting's waveforms."""
    lines = [
        ".control",
        "op",
        "let supply = v(vdd)",
        "set supply = $&supply",
    ]
    for tag, code, fraction in settings:
        lines += [
            f"let level = {fraction:g} * $supply",
            "alter vvctrl dc = $&level",
        ]
        for bit in range(4):
            lines.append(f"alter vtrim{bit} dc = {'$supply' if (code >> bit) & 1 else '0'}")
        lines += [transient(SETTLED), *write(tag)]
    return lines + [".endc", ".end"]


def range_deck(sizing):
    """The range bench: codes 0 and 15 with vctrl at 0, VDD/2 and VDD, each in steady state."""
    lines = generator("range bench: pulsegen at the ends of its range, into 50 ohm and 1 pF", sizing)
    lines += stepped(RANGE, lambda tag: [f"wrdata range_{tag}.txt v(out)"])
    return "\n".join(lines) + "\n"


def supply_deck(sizing):
    """The supply bench: VDD current in steady state at the widest setting and the narrowest."""
    lines = generator("supply bench: pulsegen's VDD current at 10 MHz, into 50 ohm and 1 pF", sizing)
    lines += stepped(SUPPLY, lambda tag: ["let idd = -i(vsupply)", f"wrdata supply_{tag}.txt idd"])
    return "\n".join(lines) + "\n"


def mono_deck(sizing):
    """The mono bench: the monocycle at the narrowest setting, code 0 and vctrl 0."""
    lines = generator("mono bench: pulsegen's monocycle at the narrowest setting, into 50 ohm and 1 pF", sizing)
    lines += stepped(MONO, lambda tag: ["wrdata mono.txt v(mono) v(out)"])
    return "\n".join(lines) + "\n"


def narrowest_deck(sizing):
    """The narrowest bench: code 0 and vctrl 0 in steady state, with the bias nodes beside the impulse."""
    lines = generator("narrowest bench: pulsegen at code 0 and vctrl 0, into 50 ohm and 1 pF", sizing)
    lines += stepped(NARROWEST, lambda tag: ["wrdata narrowest.txt v(out) v(xdut.vbias) v(xdut.vbp)"])
    return "\n".join(lines) + "\n"


# trim and supply steps in one transient

SHIFTS = (("nominal", 1.0), ("low", 0.95), ("high", 1.05))
CODES = 16


def pwl(levels, schedule):
    """A pwl that holds each setting's level from its switch time on."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            when = switch_time(schedule[index][0])
            points += [f"{when:.6g} {levels[index - 1]}", f"{when + SWITCH_EDGE:.6g} {levels[index]}"]
    return "pwl(" + " ".join(points) + ")"


def stepped_generator(title, sizing, codes, scales):
    """The top cell with its supply, clock and trim inputs stepped between periods in one transient:
    setting k is code codes[k] at scales[k] times VDD. The clock and the trim inputs follow the supply,
    and vctrl stays at VCTRL_TRIM."""
    schedule = held(len(codes))
    lines = header(title) + [
        "* a tight reltol keeps the impulse's edges fine while the quiet half periods take long steps",
        ".option reltol=1e-4",
        "vsupply vdd 0 " + ("{vdd}" if set(scales) == {1.0} else pwl([f"{{{scale:g}*vdd}}" for scale in scales], schedule)),
        f"vphase phase 0 pulse(0 1 {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        "bclk clk 0 v = v(vdd) * v(phase)",
        f"vvctrl vctrl 0 {sizing['vctrl_trim']:g}",
    ]
    for bit in range(4):
        lines += [f"vbit{bit} bit{bit} 0 {pwl([(code >> bit) & 1 for code in codes], schedule)}",
                  f"btrim{bit} trim{bit} 0 v = v(vdd) * v(bit{bit})"]
    lines += ["xdut clk vctrl trim0 trim1 trim2 trim3 out mono vdd 0 pulsegen", *ruler()]
    return lines + load_lines(sizing["bench"]["load"])


def stepped_deck(title, sizing, codes, scales, name):
    lines = stepped_generator(title, sizing, codes, scales)
    lines += [".control", transient(held(len(codes))[-1][1]), f"wrdata {name}.txt v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_deck(sizing, codes=tuple(range(CODES))):
    """The trim bench: the 16 codes at VCTRL_TRIM in one transient, so that one mismatch sample sees
    every code; a reset would draw the mismatch again."""
    trim = sizing["vctrl_trim"]
    return stepped_deck(f"trim bench: pulsegen's 16 trim codes at vctrl {trim:g} V, into 50 ohm and 1 pF",
                        sizing, list(codes), [1.0] * len(codes), "trim")


def shift_deck(sizing, code):
    """The supply-shift bench's second transient: one code at VCTRL_TRIM at 1.00, 0.95 and 1.05 times
    VDD. The clock and the trim inputs follow the supply; vctrl stays at its absolute value."""
    trim = sizing["vctrl_trim"]
    scales = [scale for _, scale in SHIFTS]
    return stepped_deck(f"vddshift bench: pulsegen at code {code} and three supplies, vctrl {trim:g} V", sizing,
                        [code] * len(scales), scales, "vddshift")


DECKS = {"cells": cells_deck, "pair": pair_deck, "startup": startup_deck,
         "range": range_deck, "supply": supply_deck, "mono": mono_deck, "narrowest": narrowest_deck,
         "trim": trim_deck}


def write(sizing, folder):
    return {Path(folder) / f"{name}.sp": deck(sizing) for name, deck in DECKS.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    source = Path(argv[0] if argv else "sizing/pulsegen.json")
    folder = Path(argv[1] if len(argv) > 1 else "benches")
    sizing = json.loads(source.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    for path, text in write(sizing, folder).items():
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
