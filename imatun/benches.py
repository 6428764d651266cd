import json
import sys
from pathlib import Path

from .legs import KIT

SETTINGS = [(0, "v0", 0.0), (0, "vdd", 1.0), (15, "v0", 0.0), (15, "vdd", 1.0)]
START = 2e-9
EDGE = 50e-12
INPUT_EDGE = 80e-12
PERIOD = 100e-9
WINDOW = 9e-9
# tA at code 0 and vctrl 0 reaches about 5 ns at ss_hot
CELLS_WINDOW = 9e-9
RAMPS = (("fast", 10e-9), ("slow", 10e-6))
RAMP_SETTLE = 5e-6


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


def cells_deck(sizing):
    """The cells bench: tA at codes 0 and 15 with vctrl at 0 and VDD, and the NOR's edges."""
    lines = header("cells bench: pulsegen_delay and pulsegen_nor, biased by pulsegen_bias") + [
        "vdd vdd 0 {vdd}",
        clock("clk", "clk", "vdd"),
        "xbias vbias vbp vdd 0 pulsegen_bias",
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
        f"tran 2p {START + CELLS_WINDOW:g}",
        "let vhalf = 0.5 * v(vdd)[0]",
    ]
    for code, label, _ in SETTINGS:
        tag = f"c{code}_{label}"
        lines += [
            f"meas tran ta_{tag} trig v(clk) val=$&vhalf rise=1 targ v(a_{tag}) val=$&vhalf fall=1",
            f"let ta_{tag}_ns = ta_{tag} * 1e9",
            f"print ta_{tag}_ns",
        ]
    lines += [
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


def pair_deck(sizing):
    """The pair bench: slowest, fastest and trim settings over a whole clock period, then the trim
    setting again at 0.95 and 1.05 times VDD in the same run, vctrl held at its absolute value."""
    code = sizing["plan"]["trim_code"]
    trim = sizing["vctrl_trim"]
    lines = header("pair bench: pulsegen_bias, pulsegen_ref, pulsegen_delay and pulsegen_nor")
    lines += [f"vvctrl_t vctrl_t 0 {trim:g}"]
    lines += pair_chain("s", sizing, 0, "0", "slowest: code 0, vctrl 0")
    lines += pair_chain("f", sizing, 15, "sup_f", "fastest: code 15, vctrl at VDD")
    lines += pair_chain("t", sizing, code, "vctrl_t", f"trim point: code {code}, vctrl {trim:g} V")
    stop = START + PERIOD + 1e-9
    lines += [
        "",
        ".control",
        f"tran 2p {stop:g} 0 10p",
        "wrdata pair_period.txt v(c_s) v(c_f) v(c_t)",
        "wrdata pair_edges.txt v(a_s) v(b_s) v(a_f) v(b_f) v(a_t) v(b_t)",
        "let nominal = v(sup_t)[0]",
        "set nominal = $&nominal",
    ]
    for label, scale in (("low", 0.95), ("high", 1.05)):
        lines += [
            f"let supply = {scale} * $nominal",
            "alter vsup_t dc = $&supply",
            f"alter @vclk_t[pulse] = [ 0 $&supply {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g} ]",
            f"tran 2p {START + WINDOW:g} 0 10p",
            f"wrdata pair_{label}.txt v(c_t) v(sup_t)",
        ]
    lines += [".endc", ".end"]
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
    stop = max(ramp for _, ramp in RAMPS) + RAMP_SETTLE + 0.1e-6
    lines += [
        ".control",
        "op",
        "let bias_current_ua = -i(vsup_dc) * 1e6",
        "print bias_current_ua",
        f"tran 1n {stop:g}",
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
# every load window opens half a nanosecond before the clock's first rising edge
OPEN = START - 0.5e-9
STEP_CEILING = 50e-12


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
    ]
    return lines + load_lines(sizing["bench"]["load"])


def load_lines(load, suffix=""):
    """The bench load on out and mono, a resistor in parallel with a capacitor each."""
    lines = []
    for node in ("out", "mono"):
        net = node + suffix
        lines += [f"r{net} {net} 0 {load['ohm']:g}", f"c{net} {net} 0 {load['farad']:g}"]
    return lines


def stepped(settings, stop, tmax, write):
    """Control lines that run each setting from its own operating point, stepping the sources with
    alter; write(tag) gives the lines that save a setting's waveforms."""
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
        lines += [f"tran 2p {stop:g} 0 {tmax:g}", *write(tag)]
    return lines + [".endc", ".end"]


def range_deck(sizing):
    """The range bench: codes 0 and 15 with vctrl at 0, VDD/2 and VDD, each over a whole period."""
    lines = generator("range bench: pulsegen at the ends of its range, into 50 ohm and 1 pF", sizing)
    lines += stepped(RANGE, OPEN + PERIOD + 0.5e-9, STEP_CEILING,
                     lambda tag: [f"wrdata range_{tag}.txt v(out) v(mono)"])
    return "\n".join(lines) + "\n"


def supply_deck(sizing):
    """The supply bench: VDD current over two whole periods at the widest setting and the narrowest."""
    lines = generator("supply bench: pulsegen's VDD current at 10 MHz, into 50 ohm and 1 pF", sizing)
    lines += stepped(SUPPLY, OPEN + 2 * PERIOD + 0.5e-9, STEP_CEILING,
                     lambda tag: ["let idd = -i(vsupply)", f"wrdata supply_{tag}.txt idd"])
    return "\n".join(lines) + "\n"


def mono_deck(sizing):
    """The mono bench: the monocycle at the narrowest setting, code 0 and vctrl 0."""
    lines = generator("mono bench: pulsegen's monocycle at the narrowest setting, into 50 ohm and 1 pF", sizing)
    lines += stepped(MONO, OPEN + PERIOD + 0.5e-9, STEP_CEILING, lambda tag: ["wrdata mono.txt v(mono) v(out)"])
    return "\n".join(lines) + "\n"


# the trim point's 16 codes, each from its own operating point; the widest impulse at the load ends
# by 8.6 ns at code 15 and ss_hot (range bench at commit 12a0f42), so each window is 9 ns
TRIM_STOP = OPEN + 9e-9
SHIFTS = (("nominal", 1.0), ("low", 0.95), ("high", 1.05))


def trim_codes(label, high):
    """Control lines that run the 16 codes in turn, each code's trim inputs high at the named
    supply, and save v(out) to LABEL_cNN.txt."""
    lines = []
    for code in range(16):
        lines += [f"alter vtrim{bit} dc = {high if (code >> bit) & 1 else '0'}" for bit in range(4)]
        lines += [f"tran 2p {TRIM_STOP:g} 0 {STEP_CEILING:g}", f"wrdata {label}_c{code:02d}.txt v(out)"]
    return lines


def trim_deck(sizing):
    """The trim bench: the 16 codes at VCTRL_TRIM, stepped with alter so that one mismatch sample
    sees every code; reset would draw the mismatch again."""
    trim = sizing["vctrl_trim"]
    lines = generator(f"trim bench: pulsegen's 16 trim codes at vctrl {trim:g} V, into 50 ohm and 1 pF", sizing)
    lines += [
        ".control",
        "op",
        "let supply = v(vdd)",
        "set supply = $&supply",
        f"alter vvctrl dc = {trim:g}",
        *trim_codes("trim", "$supply"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vddshift_deck(sizing):
    """The supply-shift bench: the 16 codes at VCTRL_TRIM at 1.00, 0.95 and 1.05 times VDD. The
    clock and the trim inputs follow the supply; vctrl stays at its absolute value."""
    trim = sizing["vctrl_trim"]
    lines = generator(f"vddshift bench: pulsegen's 16 trim codes at three supplies, vctrl {trim:g} V", sizing)
    lines += [
        ".control",
        "op",
        "let nominal = v(vdd)",
        "set nominal = $&nominal",
        f"alter vvctrl dc = {trim:g}",
    ]
    for label, scale in SHIFTS:
        lines += [
            f"let level = {scale:g} * $nominal",
            "set level = $&level",
            "alter vsupply dc = $level",
            f"alter @vclk[pulse] = [ 0 $level {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g} ]",
            *trim_codes(f"vddshift_{label}", "$level"),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"cells": cells_deck, "pair": pair_deck, "startup": startup_deck,
         "range": range_deck, "supply": supply_deck, "mono": mono_deck,
         "trim": trim_deck, "vddshift": vddshift_deck}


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
