import json
import sys
from pathlib import Path

from .legs import KIT

SETTINGS = [(0, "v0", 0.0), (0, "vdd", 1.0), (15, "v0", 0.0), (15, "vdd", 1.0)]
START = 2e-9
EDGE = 50e-12
INPUT_EDGE = 80e-12


def devices(name, device, drain, gate, source, body):
    model = KIT[device["model"]]
    return [
        f"X{name}_{index} {drain} {gate} {source} {body} {model} w={device['w']:g} l={device['l']:g}"
        for index in range(device["count"])
    ]


def cells_deck(sizing):
    """The cells bench: tA at codes 0 and 15 with vctrl at 0 and VDD, and the NOR's edges."""
    bench = sizing["bench"]
    lines = [
        "* cells bench: pulsegen_delay and pulsegen_nor",
        f"* written by imatun.benches from sizing/pulsegen.json, do not edit",
        "vdd vdd 0 {vdd}",
        f"vclk clk 0 pulse(0 {{vdd}} {START:g} {EDGE:g} {EDGE:g} 20n 40n)",
    ]
    for code, label, fraction in SETTINGS:
        tag = f"c{code}_{label}"
        bits = [(code >> bit) & 1 for bit in range(4)]
        lines += [
            "",
            f"* delay cell at code {code}, vctrl {label}, into a NOR input",
            f"ibias_{tag} vdd vbias_{tag} {bench['current_ua']:g}u",
            *devices(f"diode_{tag}", bench["diode"], f"vbias_{tag}", f"vbias_{tag}", "0", "0"),
            f"vvctrl_{tag} vctrl_{tag} 0 {{{fraction:g}*vdd}}",
            *[f"vtrim{bit}_{tag} trim{bit}_{tag} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)],
            f"xdelay_{tag} clk vctrl_{tag} vbias_{tag} "
            + " ".join(f"trim{bit}_{tag}" for bit in range(4))
            + f" a_{tag} vdd 0 pulsegen_delay",
            f"xload_{tag} a_{tag} 0 c_{tag} vdd 0 pulsegen_nor",
        ]
    driver = bench["driver_input"]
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
        f"tran 2p {START + 5e-9:g}",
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    source = Path(argv[0] if argv else "sizing/pulsegen.json")
    target = Path(argv[1] if len(argv) > 1 else "benches/cells.sp")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(cells_deck(json.loads(source.read_text())))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
