"""The supply-shift bench: the trim code chosen at nominal VDD, then its width at 0.95 and 1.05 times VDD."""

import json
import sys
from pathlib import Path

from ..errors import ImatunError
from ..measure import environment, shift_percent
from ..runner import Job, run
from ..trim import reaching
from . import benches
from .loadpost import code_widths, stepped_widths, trim_target

SIZING = "sizing/pulsegen.json"
SCALES = [scale for _, scale in benches.SHIFTS]


def deck(header, netlist, body):
    return f"* vddshift bench\n.include {header}\n.include {netlist}\n{body}"


def figures(folder, header, netlist, supply, sizing):
    """The 16 codes at nominal VDD in one transient, the lookup, then the chosen code at the three
    supplies in a second transient that settles once."""
    run(Job("codes", deck(header, netlist, benches.trim_deck(sizing))), folder)
    widths, settle = code_widths(folder / "codes", supply)
    code, _, _ = reaching(widths, trim_target())

    run(Job("supplies", deck(header, netlist, benches.shift_deck(sizing, code))), folder)
    found = stepped_widths(folder / "supplies", "vddshift", len(SCALES), supply)
    nominal, low, high = (width for width, _ in found)
    return {"fwhm_shift_pct": shift_percent(nominal, low, high), "trim_code": code,
            "settle_pct": max(settle, *(change for _, change in found))}


def main():
    try:
        folder, header, netlist, supply = environment()
        sizing = json.loads(Path(SIZING).read_text())
        values = figures(folder, header, netlist, supply, sizing)
    except (ImatunError, OSError, ValueError) as error:
        print(f"vddshift: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
