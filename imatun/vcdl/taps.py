"""The taps bench: vline searched until the last tap lies one frame after tap0, then the spacings."""

import json
import sys
from pathlib import Path

from ..errors import ImatunError, MeasureError
from ..measure import environment
from ..runner import Job, run
from . import line
from .search import lock

SIZING = "sizing/vcdl.json"
FIGURES = ("spacing_min_ns", "spacing_max_ns", "spacing_worst_pct", "vline_v", "rise_fall_ps", "settle_pct")


def bracket(sizing):
    try:
        low, high = float(sizing["vline"]["low"]), float(sizing["vline"]["high"])
        taps, frame = int(sizing["taps"]), float(sizing["frame"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{SIZING} has no usable vline bracket, taps or frame ({error})") from None
    return low, high, taps, frame


def figures(folder, header, netlist, supply, sizing, simulate=run):
    low, high, taps, frame = bracket(sizing)
    folder = Path(folder)
    count = {"runs": 0}

    def evaluate(vlines):
        found = []
        for vline in vlines:
            name = f"vline_{count['runs']:02d}"
            count["runs"] += 1
            title = f"taps bench: vcdl at vline {vline:.6g} V"
            simulate(Job(name, line.deck(title, [f".include {header}", f".include {netlist}"], supply, vline,
                                         frame, taps)), folder)
            try:
                delay = line.last_tap_delay(folder / name / line.WAVES, taps, supply)
            except line.MissingEdge as error:
                print(f"taps: vline {vline:.6g} V: {error}, taken as too slow", file=sys.stderr)
                delay = None
            else:
                print(f"taps: vline {vline:.6g} V: last tap {delay * 1e9:.5g} ns after tap0", file=sys.stderr)
            found.append((delay, folder / name))
        return found

    locked = lock(evaluate, low, high, frame)
    values = line.figures(locked.result / line.WAVES, taps, supply, frame)
    values["vline_v"] = locked.vline
    return {name: values[name] for name in FIGURES}


def main():
    try:
        folder, header, netlist, supply = environment()
        path = Path(SIZING)
        if not path.is_file():
            raise MeasureError(f"no {SIZING} in {Path.cwd()}")
        values = figures(folder, header, netlist, supply, json.loads(path.read_text()))
    except (ImatunError, OSError, ValueError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
