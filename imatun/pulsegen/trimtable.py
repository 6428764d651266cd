"""imatun trim: the trim table of the extracted top cell at every process corner and temperature."""

import csv
import io
from pathlib import Path

from ..errors import MeasureError, SpecError
from ..pdk import corner_lines
from ..runner import Job, run_many
from ..trim import CODES, trimmed
from . import benches
from .loadpost import code_widths

NETLIST = "build/extracted/pulsegen.spice"
EXTRACT = "signoff extract signoff/pulsegen.toml pulsegen"
FIELDS = ["process", "passives", "temp_c", "code", "fwhm_ns", "chosen_code", "trimmed_fwhm_ns", "error_ns"]


def netlist_path(path):
    """The extracted top cell; it must be there and hold the pulsegen subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"no extracted netlist at {path}; make it with `{EXTRACT}`")
    if not any(line.lower().startswith(".subckt pulsegen ") for line in path.read_text().splitlines()):
        raise SpecError(f"{path} holds no pulsegen subcircuit")
    return path.resolve()


def choose_corners(block, text):
    """'all', or process names separated by commas, each at every temperature of the specification."""
    if text == "all":
        processes = list(block.processes)
    else:
        processes = [name.strip() for name in text.split(",")]
        unknown = [name for name in processes if name not in block.processes]
        if unknown or not processes:
            raise SpecError(f"unknown corner {', '.join(map(repr, unknown or ['']))}; "
                            f"give all or some of {', '.join(block.processes)}")
    return [block.corner(process, temp) for process in processes for temp in block.temperatures]


def deck(title, corner, vdd, netlist, bench, seed=None):
    """A bench deck with the models of a corner, the extracted top cell and, with a seed, mismatch."""
    lines = [f"* {title}", *corner_lines(corner.process, corner.passives, corner.passives, mismatch=seed is not None)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={vdd:g}", f".include {netlist}", bench]
    return "\n".join(lines) + "\n"


def trim_job(name, corner, vdd, netlist, sizing, seed=None):
    return Job(name, deck(f"imatun trim at {corner.name}", corner, vdd, netlist, benches.trim_deck(sizing), seed))


def run_table(block, sizing, corners, target, netlist, runs_dir):
    """Widths of every code and the trim at each corner."""
    jobs = [trim_job(f"trim_{corner.tag}", corner, block.vdd, netlist, sizing) for corner in corners]
    run_many(jobs, runs_dir, stage="trim table")
    table = {}
    for corner, job in zip(corners, jobs):
        widths, _ = code_widths(Path(runs_dir) / job.name, block.vdd)
        table[corner] = (widths, *trimmed(widths, target, corner.name))
    return table


HEAD = "# written by imatun trim from signoff's extracted top cell, do not edit\n"


def csv_text(table):
    stream = io.StringIO()
    stream.write(HEAD)
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(FIELDS)
    for corner, (widths, code, width, error) in table.items():
        for each in range(CODES):
            writer.writerow([corner.process, corner.passives, f"{corner.temp:g}", each, f"{widths[each] * 1e9:.4f}",
                             code, f"{width * 1e9:.4f}", f"{error * 1e9:+.4f}"])
    return stream.getvalue()


def read_csv(text):
    """Widths by (process, temperature) and code from a trim table, every code of every row there."""
    comments = sum(line.startswith("#") for line in text.splitlines())
    rows = list(csv.DictReader(line for line in io.StringIO(text) if not line.startswith("#")))
    if not rows or list(rows[0].keys()) != FIELDS:
        raise MeasureError(f"a trim table starts with the heading {','.join(FIELDS)}")
    widths = {}
    for number, row in enumerate(rows, 2 + comments):
        try:
            place = (row["process"], float(row["temp_c"]))
            widths.setdefault(place, {})[int(row["code"])] = float(row["fwhm_ns"]) * 1e-9
        except (TypeError, ValueError):
            raise MeasureError(f"line {number} of the trim table is garbled: {row}") from None
    for place, codes in widths.items():
        if sorted(codes) != list(range(CODES)):
            raise MeasureError(f"the trim table's {place[0]} {place[1]:g} C rows do not hold the 16 codes once each")
    return widths


def beside(widths, code):
    """The larger step from the chosen code to a neighbour, which bounds the error after trim."""
    steps = [abs(widths[other] - widths[code]) for other in (code - 1, code + 1) if other in widths]
    return max(steps)


def report(table, target, limits, budget, command, commit):
    low, high = limits
    lines = [
        "# pulsegen trim",
        "",
        f"Made by `{command}` at commit {commit}, on signoff's extracted netlist of the top cell",
        f"(`{EXTRACT}`, wiring capacitance only). Each corner runs the 16 codes at VCTRL_TRIM in one",
        "transient, every code in periodic steady state, with the 50 ohm and 1 pF loads on",
        f"`out` and `mono`. The lookup picks the code whose FWHM at the load is nearest {target * 1e9:g} ns,",
        "the narrower one on a tie. `trim/pulsegen.csv` holds every code's width.",
        "",
        "| corner | chosen code | trimmed FWHM (ns) | error (ns) | code 0 (ns) | code 15 (ns) | largest step (ns) | least step (ns) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    worst = None
    for corner, (widths, code, width, error) in table.items():
        steps = [widths[c + 1] - widths[c] for c in range(CODES - 1)]
        lines.append(f"| {corner.name} | {code} | {width * 1e9:.3f} | {error * 1e9:+.3f} | {widths[0] * 1e9:.3f} | "
                     f"{widths[CODES - 1] * 1e9:.3f} | {max(steps) * 1e9:.3f} | {min(steps) * 1e9:.3f} |")
        if worst is None or abs(error) > abs(worst[1]):
            worst = (corner, error, width)
    inside = sum(low <= width <= high for _, _, width, _ in table.values())
    codes = [code for _, code, _, _ in table.values()]
    msb = [corner.name for corner, (_, code, _, _) in table.items() if code >= CODES // 2]
    uses = f"trim3, the MSB, is high at {', '.join(msb)}" if msb else "no corner sets trim3, the MSB"
    largest = max(((corner, c, widths[c + 1] - widths[c]) for corner, (widths, _, _, _) in table.items()
                   for c in range(CODES - 1)), key=lambda item: item[2])
    near = max(((corner, beside(widths, code)) for corner, (widths, code, _, _) in table.items()),
               key=lambda item: item[1])
    shrinking = all(widths[c + 2] - widths[c + 1] <= widths[c + 1] - widths[c]
                    for widths, _, _, _ in table.values() for c in range(CODES - 2))
    trend = ("At every corner each step is no larger than the one before it, as the 1/I law of the delay gives."
             if shrinking else "At some corner a step is larger than the one before it.")
    lines += [
        "",
        f"The largest error after trim is {worst[1] * 1e9:+.3f} ns at {worst[0].name}. {inside} of the",
        f"{len(table)} corners trim into the specification's {low * 1e9:g} to {high * 1e9:g} ns. A least step",
        "below zero would mean that the width does not rise with the code there.",
        "",
        f"The chosen codes run from {min(codes)} to {max(codes)}, so {uses}.",
        "",
        f"The largest step between neighbouring codes is {largest[2] * 1e9:.3f} ns, from code {largest[1]} to {largest[1] + 1} at {largest[0].name},",
        f"against the plan's step budget of {budget * 1e9:g} ns (second plan review, case 2). {trend}",
        f"Beside the chosen code the step is at most {near[1] * 1e9:.3f} ns",
        f"(at {near[0].name}), and half of it bounds the error after trim.",
        "",
    ]
    return "\n".join(lines)
