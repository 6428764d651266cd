import re
import subprocess
import sys
from pathlib import Path

from ..errors import MeasureError
from ..revision import revision
from .benches import CELLS_SETTLED

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_rclow"]
FIGURES = [
    ("ta_c0_v0_ns", "tA, code 0, vctrl 0"),
    ("ta_c15_v0_ns", "tA, code 15, vctrl 0"),
    ("ta_c0_vdd_ns", "tA, code 0, vctrl VDD"),
    ("ta_c15_vdd_ns", "tA, code 15, vctrl VDD"),
    ("nor_rise_ns", "NOR rise, 10 to 90 %"),
    ("nor_fall_ns", "NOR fall, 90 to 10 %"),
]
CONFIG = "signoff/pulsegen.toml"


def parse_summary(text, bench, corner, names=None):
    """The figures of one corner from signoff sim's summary line, 'BENCH CORNER: name=value, ...'."""
    names = [name for name, _ in FIGURES] if names is None else names
    prefix = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise MeasureError(f"expected one '{prefix}' line, found {len(lines)}")
    figures = {}
    for item in lines[0][len(prefix):].split(","):
        match = re.fullmatch(r"\s*(\w+)=([-+0-9.eE]+)\s*", item)
        if not match:
            raise MeasureError(f"{prefix} cannot read {item.strip()!r}")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{prefix} has no {', '.join(missing)}")
    return figures


def simulate(corner, schematic):
    command = ["signoff", "sim", CONFIG, "cells", "--corner", corner]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, capture_output=True, text=True)
    finished(command, done)
    return parse_summary(done.stdout, "cells", corner)


def finished(command, done):
    """signoff sim exits 1 when a row misses and still prints every figure; any other end, or one
    without its closing line, is a failed run."""
    if done.returncode not in (0, 1) or "Not a sign-off" not in done.stdout:
        raise MeasureError(f"{' '.join(command)} exited with {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")


def report(results, commit):
    lines = [
        "# Central cells after extraction",
        "",
        "The delay cell and the NOR are characterised by the `cells` bench at the six sign-off corners, on",
        "signoff's extracted netlists (wiring capacitance only) and on the schematic. In the bench each delay",
        "cell drives a NOR input, as in the generator, and takes vbias and vbp from one `pulsegen_bias`. The",
        "lone NOR sees an 80 ps fall on a and then an 80 ps rise on b, into a pre-driver input (nfet 4/0.15,",
        "pfet 8/0.35). tA runs from the clock's rising edge, applied to the delay cell's own clock pin, to A falling.",
        f"It is taken in clock period {CELLS_SETTLED + 1}, after {CELLS_SETTLED} whole periods from the operating point.",
        "",
        f"Made by `python -m imatun.pulsegen.characterise`, which runs `signoff sim {CONFIG} cells --corner C` with and",
        f"without `--schematic` for each corner, at commit {commit}.",
        "",
    ]
    for name, label in FIGURES:
        lines += [f"## {label} (ns)", "", "| corner | schematic | extracted | change |", "|---|---|---|---|"]
        for corner in CORNERS:
            plain = results[(corner, True)][name]
            laid = results[(corner, False)][name]
            lines.append(f"| {corner} | {plain:.3f} | {laid:.3f} | {100 * (laid / plain - 1):+.0f} % |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "reports/central_cells.md")
    try:
        results = {(corner, schematic): simulate(corner, schematic) for corner in CORNERS for schematic in (True, False)}
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    target.write_text(report(results, revision()))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
