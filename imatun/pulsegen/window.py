"""imatun window pulsegen: the narrow end's window at the load, from a sweep of the A-to-B time and fixed seeds."""

import argparse
import json
import math
import resource
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spec as specification
from ..errors import ImatunError, MeasureError, SimulationError, SpecError
from ..measure import crossing, read_wrdata
from ..mismatch import write
from ..revision import revision
from ..runner import run_many, workers
from . import benches, driver, pair, sizing as sizer
from .loadpost import settled
from .mismatch import corner_for
from .pair import Setting

LIMITS = "signoff/pulsegen.limits.toml"
ROWS = {"width": "fwhm_narrowest_mc", "peak": "peak_lowest_mc"}
REPORT = "reports/pulsegen_mismatch.md"
HEADING = "## Window of the narrow end"
WRAP = 104
SEEDS = 24

# We measure the third period, after two whole ones, to keep the command near 10 CPU minutes. The point
# without extra load also runs to the benches' fifth period at every corner, so the report can show how
# far the third lies from it.
MEASURED = 2

# Extra load on a starved node (s): on the delay cell's it delays A and shortens the A-to-B time, on the
# reference's it delays B and lengthens it. The sense stage and the inverters behind it restore the edges,
# so mostly the timing moves. A capacitor on a or b themselves slows the edges that the NOR sees as well,
# and on the schematic at commit 0eb8b6c it gave a gain of about 3 at ss_hot and ff_cold, where the
# starved nodes give 1.8 to 1.9.
SWEEP = (
    ("pulsegen_delay", 20e-15),
    ("pulsegen_delay", 12e-15),
    ("pulsegen_delay", 8e-15),
    ("pulsegen_delay", 5e-15),
    ("pulsegen_delay", 3e-15),
    ("pulsegen_delay", 1.5e-15),
    (None, 0.0),
    ("pulsegen_ref", 1.5e-15),
    ("pulsegen_ref", 3e-15),
    ("pulsegen_ref", 6e-15),
    ("pulsegen_ref", 12e-15),
)
LABELS = {None: "none", "pulsegen_delay": "delay", "pulsegen_ref": "reference"}


@dataclass(frozen=True)
class Limits:
    width: float
    peak: float
    corners: tuple
    path: str


def locked(path=LIMITS):
    """The limits and corners of the two narrowest rows under mismatch, read from the locked rows."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"cannot read the locked rows in {path}: {error}") from None
    named = {row.get("name"): row for row in rows}
    found = {}
    for key, bound, unit in (("width", "max", "ns"), ("peak", "min", "V")):
        row = named.get(ROWS[key])
        if row is None:
            raise SpecError(f"{path} has no row {ROWS[key]}")
        value = row.get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SpecError(f"{path}: {ROWS[key]} {bound} = {value!r} is not a positive number")
        if row.get("unit") != unit or row.get("statistic") != "3sigma":
            raise SpecError(f"{path}: {ROWS[key]} must be in {unit} at 3sigma, not {row.get('unit')!r} "
                            f"at {row.get('statistic')!r}")
        found[key] = value * (1e-9 if unit == "ns" else 1.0)
        found[f"{key}_corners"] = tuple(row.get("corners") or ())
    if not found["width_corners"] or found["width_corners"] != found["peak_corners"]:
        raise SpecError(f"{path}: {ROWS['width']} and {ROWS['peak']} must name the same corners")
    return Limits(found["width"], found["peak"], found["width_corners"], str(path))


def label(load):
    cell, farads = load
    return "none" if cell is None else f"{LABELS[cell]} +{farads * 1e15:g} fF"


# runs

def wiring(load=(None, 0.0)):
    """The cells' and the top cell's wiring, with the sweep's extra load added on one starved node."""
    found = {**sizer.WIRING, **driver.TOP_WIRING}
    cell, farads = load
    if cell is not None:
        if farads <= 0:
            raise SpecError(f"{label(load)}: the extra load must be positive")
        found[cell] = dict(found[cell], s=found[cell]["s"] + farads)
    return found


def patched(deck, old, new):
    if deck.count(old) != 1:
        raise SimulationError(f"the generator's deck holds {old!r} {deck.count(old)} times, expected once")
    return deck.replace(old, new)


def job(name, block, sizing, corner, load=(None, 0.0), seed=None, period=MEASURED):
    """The generator at the narrowest setting to the end of the measured period, saving out, a and b."""
    made = driver.job(name, block, sizing, corner, Setting(0, 0.0), wiring(load))
    deck = made.deck
    if period != pair.SETTLED:
        deck = patched(deck, benches.transient(pair.SETTLED), benches.transient(period))
    deck = patched(deck, "wrdata waves.txt v(out_g) v(mono_g)", "wrdata waves.txt v(out_g) v(a_g) v(b_g)")
    if seed is not None:
        deck = patched(deck, ".param MC_MM_SWITCH=0", f".param MC_MM_SWITCH=1\n.option seed={seed}")
    made.deck = deck
    return made


def spacing(time, a, b, vdd, period):
    """B's rising crossing less A's falling one, both at half supply, in one clock period."""
    clock = pair.edge(period) + benches.EDGE / 2
    fall = crossing(time, a, vdd / 2, "fall", clock)
    rise = crossing(time, b, vdd / 2, "rise", clock)
    if max(fall, rise) >= pair.edge(period + 1):
        raise MeasureError(f"A or B does not switch in period {period}")
    return rise - fall


def measure(folder, vdd, period=MEASURED):
    """A-to-B time, FWHM and peak at out in the measured period, and each one's change from the period before."""
    try:
        time, (out, a, b) = read_wrdata(Path(folder) / "waves.txt", 3)
        impulse = settled(time, out, period, vdd)
        now, before = (spacing(time, a, b, vdd, index) for index in (period, period - 1))
    except MeasureError as error:
        raise MeasureError(f"{Path(folder).name}: {error}") from None
    return {"atob": now, "fwhm": impulse["fwhm"], "peak": impulse["peak"], "collapsed": impulse["collapsed"],
            "atob_settle": abs(now - before), "fwhm_settle": impulse["settle"]}


def simulate(block, sizing, corners, runs_dir, seeds=SEEDS, count=None):
    """The sweep and the seeds at every corner, the point without extra load in the fifth period as
    well, measured, and the cost of the runs."""
    if seeds < 2:
        raise SpecError(f"{seeds} seeds: a sigma needs two or more")
    places = {name: corner_for(name, block) for name in corners}
    jobs, keys = [], []
    for name, corner in places.items():
        for index, load in enumerate(SWEEP):
            jobs.append(job(f"{name}_sweep{index:02d}", block, sizing, corner, load))
            keys.append((name, "sweep", label(load)))
        for seed in range(1, seeds + 1):
            jobs.append(job(f"{name}_seed{seed:02d}", block, sizing, corner, seed=seed))
            keys.append((name, "seeds", seed))
        jobs.append(job(f"{name}_fifth", block, sizing, corner, period=pair.SETTLED))
        keys.append((name, "fifth", "none"))

    started, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    run_many(jobs, runs_dir, count, stage=f"window sweep and {seeds} seeds at {len(places)} corners")
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)

    found = {name: {"corner": corner, "sweep": [], "seeds": [], "fifth": []} for name, corner in places.items()}
    for item, (name, kind, key) in zip(jobs, keys):
        point = measure(Path(runs_dir) / item.name, block.vdd, pair.SETTLED if kind == "fifth" else MEASURED)
        found[name][kind].append({"key": key, **point})
    cost = {"runs": len(jobs), "workers": count or workers(), "wall": time.monotonic() - started,
            "cpu": ended.ru_utime + ended.ru_stime - used.ru_utime - used.ru_stime}
    return found, cost


# the window

def ordered(points):
    found = sorted(points, key=lambda point: point["atob"])
    times = [point["atob"] for point in found]
    if not all(math.isfinite(value) for value in times):
        raise MeasureError("a sweep point has no A-to-B time")
    if len(set(times)) != len(times):
        raise MeasureError("two sweep points share one A-to-B time")
    return found


def cliff(points, limit):
    """The A-to-B time at which the peak at out crosses the limit, interpolated between the two sweep
    points either side. The peak must cross exactly once, from below to above."""
    found = ordered(points)
    if len(found) < 2:
        raise MeasureError(f"{len(found)} sweep point(s): a cliff needs two or more")
    above = [point["peak"] >= limit for point in found]
    changes = [index for index in range(len(found) - 1) if above[index] != above[index + 1]]
    span = f"from {found[0]['atob'] * 1e9:.3f} to {found[-1]['atob'] * 1e9:.3f} ns of A-to-B time"
    if not changes:
        side = "above" if above[0] else "below"
        raise MeasureError(f"the peak at out stays {side} {limit:g} V {span}, so the sweep does not find the cliff")
    if len(changes) > 1:
        raise MeasureError(f"the peak at out crosses {limit:g} V {len(changes)} times {span}")
    low, high = found[changes[0]], found[changes[0] + 1]
    if above[changes[0]]:
        raise MeasureError(f"the peak at out falls through {limit:g} V as the A-to-B time grows past "
                           f"{low['atob'] * 1e9:.3f} ns")
    return low["atob"] + (limit - low["peak"]) * (high["atob"] - low["atob"]) / (high["peak"] - low["peak"])


def above(points, edge):
    return [point for point in ordered(points) if point["atob"] > edge]


def gain(points, edge):
    """Least-squares slope of the FWHM at out against the A-to-B time over the sweep points above the
    cliff, and those points."""
    kept = above(points, edge)
    if len(kept) < 2:
        raise MeasureError(f"{len(kept)} sweep point(s) above the cliff at {edge * 1e9:.3f} ns: a gain needs two")
    return slope(kept), kept


def slope(points):
    x = np.array([point["atob"] for point in points])
    y = np.array([point["fwhm"] for point in points])
    return float(np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2))


def width_at(points, edge, value):
    """FWHM at out at an A-to-B time, interpolated between the sweep points above the cliff, or None
    at or below the cliff, where the impulse has collapsed. Between the cliff and the first point above
    it, the first segment is extended."""
    if value <= edge:
        return None
    kept = above(points, edge)
    if len(kept) < 2:
        raise MeasureError(f"{len(kept)} sweep point(s) above the cliff: no FWHM to interpolate")
    x = [point["atob"] for point in kept]
    y = [point["fwhm"] for point in kept]
    if value > x[-1]:
        raise MeasureError(f"the A-to-B time {value * 1e9:.3f} ns lies past the sweep's last point at {x[-1] * 1e9:.3f} ns")
    if value < x[0]:
        return y[0] + (value - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    return float(np.interp(value, x, y))


def spread(seeds, edge, limit):
    """Mean and sigma of the seeds' A-to-B time, their own 3-sigma figures at out, and their own slope of
    the FWHM against the A-to-B time above the cliff (None under three such seeds)."""
    if len(seeds) < 2:
        raise MeasureError(f"{len(seeds)} seed(s): a sigma needs two or more")
    atob = np.array([seed["atob"] for seed in seeds])
    fwhm = np.array([seed["fwhm"] for seed in seeds])
    peak = np.array([seed["peak"] for seed in seeds])
    if np.ptp(atob) == 0:
        raise SimulationError("every seed gave one A-to-B time; the seed did not reach the models")
    kept = [seed for seed in seeds if seed["atob"] > edge and seed["peak"] >= limit]
    return {"mean": float(atob.mean()), "sigma": float(atob.std(ddof=1)),
            "fwhm_high": float(fwhm.mean() + 3 * fwhm.std(ddof=1)), "peak_low": float(peak.mean() - 3 * peak.std(ddof=1)),
            "collapsed": sum(seed["collapsed"] for seed in seeds),
            "slope": slope(kept) if len(kept) >= 3 else None, "sloped": len(kept)}


def margins(edge, rise, fwhm_mean, mean, sigma, limits):
    """Both narrowest rows' margins at 3 sigma: the peak row's in A-to-B time past the cliff, the width
    row's in FWHM at out under its limit (None when the mean itself lies at or below the cliff)."""
    peak = (mean - 3 * sigma) - edge
    width = None if fwhm_mean is None else limits.width - (fwhm_mean + rise * 3 * sigma)
    return {"peak": peak, "width": width}


def window(found, limits):
    """Every figure of one corner's window from its sweep and seeds."""
    edge = cliff(found["sweep"], limits.peak)
    rise, kept = gain(found["sweep"], edge)
    seeds = spread(found["seeds"], edge, limits.peak)
    fwhm_mean = width_at(found["sweep"], edge, seeds["mean"])
    return {"cliff": edge, "gain": rise, "gained": [point["key"] for point in kept], "fwhm_mean": fwhm_mean,
            **seeds, "margin": margins(edge, rise, fwhm_mean, seeds["mean"], seeds["sigma"], limits)}


# report

def ns(value):
    return f"{value * 1e9:.3f}"


def impulse_cells(point):
    fwhm = "collapsed" if point["collapsed"] else ns(point["fwhm"])
    return [ns(point["atob"]), fwhm, f"{point['peak']:.3f}"]


def section(found, figures, cost, limits, command, commit):
    names = list(found)
    width_ns, peak_v = limits.width * 1e9, limits.peak
    seeds = len(found[names[0]]["seeds"])
    paragraphs = [
        f"Made by `{command}` at commit {commit}.",
        "At the narrowest setting (code 0, vctrl 0) the impulse is the NOR of A falling and B rising. We take "
        "the A-to-B time as B's rising crossing less A's falling crossing, both at VDD/2. Below the cliff the "
        "NOR output never gets high enough for the pre-driver and the impulse at `out` collapses. Above it the "
        "FWHM at `out` grows by the gain for every ns of A-to-B time, so the output chain multiplies sigma of "
        f"the A-to-B time on its way to the load. The limits come from the locked rows {ROWS['width']} (at most "
        f"{width_ns:g} ns) and {ROWS['peak']} (at least {peak_v:g} V) in `{limits.path}`.",
        "The bench is the schematic generator from the clock split through the driver and the shaper into the "
        "bench loads, with the cells' wiring estimate and the top cell's (`driver.TOP_WIRING` on a, b, c, d1, "
        f"g, out and mono), at the narrowest setting. The runs are measured in clock period {MEASURED + 1}, after "
        f"{MEASURED} whole periods from the operating point. The sweep moves the A-to-B time by extra capacitance "
        "on a starved node, the delay cell's to shorten it and the reference's to lengthen it. The edges at a "
        "and b then keep nearly their shape, while a capacitor on a or b would slow the edges that the NOR sees "
        f"and overstate the gain. The seeds are the kit's own mismatch (MC_MM_SWITCH = 1, seeds 1 to {seeds}) "
        "without extra load.",
        f"The cliff is the A-to-B time at which the peak at `out` crosses {peak_v:g} V, interpolated between the "
        "two sweep points either side. The gain is the least-squares slope of the FWHM at `out` against the "
        "A-to-B time over the sweep points above the cliff. The peak row's margin is the mean A-to-B time less "
        f"3 sigma, less the cliff. The width row's margin is {width_ns:g} ns less the sum of the FWHM at `out` at "
        "the mean A-to-B time (interpolated in the sweep) and the gain times 3 sigma. A negative margin means "
        "that 3 sigma reaches past the limit. The seeds' own mean + 3 sigma of the FWHM and mean - 3 sigma of "
        "the peak are given beside the margins, and a collapsed seed counts as a whole period of FWHM there. "
        "Note that the peak is nearly flat above the cliff, so the seeds' own peak figure holds until a seed "
        "falls past the cliff, while the peak margin shows how close the tail of the A-to-B time comes to it.",
    ]
    lines = [HEADING, ""]
    for paragraph in paragraphs:
        lines += [*textwrap.wrap(paragraph, WRAP, break_on_hyphens=False), ""]
    lines += [
        "| corner | cliff (ns) | gain | mean A-to-B (ns) | sigma (ns) | peak margin (ns) | width margin (ns) |"
        " seeds' mean - 3 sigma of peak (V) | seeds' mean + 3 sigma of FWHM (ns) | collapsed seeds |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in names:
        item = figures[name]
        width = "none, the mean is below the cliff" if item["margin"]["width"] is None else f"{item['margin']['width'] * 1e9:+.3f}"
        lines.append(f"| {name} | {ns(item['cliff'])} | {item['gain']:.2f} | {ns(item['mean'])} | {ns(item['sigma'])} | "
                     f"{item['margin']['peak'] * 1e9:+.3f} | {width} | {item['peak_low']:.3f} | {ns(item['fwhm_high'])} | "
                     f"{item['collapsed']} of {len(found[name]['seeds'])} |")
    lines += ["", *textwrap.wrap(verdicts(names, figures, limits), WRAP, break_on_hyphens=False), ""]

    lines += ["| corner | gain taken over | FWHM at the mean A-to-B time (ns) | seeds' own slope above the cliff |",
              "|---|---|---|---|"]
    for name in names:
        item = figures[name]
        at_mean = "none" if item["fwhm_mean"] is None else ns(item["fwhm_mean"])
        own = "none (under three seeds above it)" if item["slope"] is None else f"{item['slope']:.2f} over {item['sloped']} seeds"
        lines.append(f"| {name} | {', '.join(item['gained'])} | {at_mean} | {own} |")

    lines += ["", "The sweep, with the A-to-B time, the FWHM and the peak at `out` at each corner:", "",
              "| extra load | " + " | ".join(f"{name} A-to-B (ns) | FWHM (ns) | peak (V)" for name in names) + " |",
              "|---|" + "---|---|---|" * len(names)]
    for index, load in enumerate(SWEEP):
        cells = [cell for name in names for cell in impulse_cells(found[name]["sweep"][index])]
        lines.append(f"| {label(load)} | " + " | ".join(cells) + " |")

    lines += ["", "The seeds:", "",
              "| seed | " + " | ".join(f"{name} A-to-B (ns) | FWHM (ns) | peak (V)" for name in names) + " |",
              "|---|" + "---|---|---|" * len(names)]
    for index, seed in enumerate(found[names[0]]["seeds"]):
        cells = [cell for name in names for cell in impulse_cells(found[name]["seeds"][index])]
        lines.append(f"| {seed['key']} | " + " | ".join(cells) + " |")

    every = [point for name in names for point in found[name]["sweep"] + found[name]["seeds"]]
    standing = [point["fwhm_settle"] for point in every if point["peak"] >= limits.peak]
    closing = (f"The {cost['runs']} ngspice runs took {cost['wall']:.0f} s on {cost['workers']} workers and "
               f"{cost['cpu']:.0f} s of CPU. From period {MEASURED} to period {MEASURED + 1} the A-to-B time moved by at "
               f"most {max(point['atob_settle'] for point in every) * 1e12:.2f} ps, and the FWHM at `out` of an impulse "
               f"of {peak_v:g} V or more by at most {max(standing, default=0.0):.2f} %. {drift(found)}")
    return lines + ["", *textwrap.wrap(closing, WRAP, break_on_hyphens=False), ""]


def drift(found):
    """How far the third period of the point without extra load lies from its fifth, at the worst corner."""
    moved = {"atob": 0.0, "fwhm": 0.0, "peak": 0.0}
    for item in found.values():
        third = next(point for point in item["sweep"] if point["key"] == "none")
        for fifth in item["fifth"]:
            for key in moved:
                moved[key] = max(moved[key], abs(fifth[key] - third[key]))
    return (f"The point without extra load also ran to period {pair.SETTLED + 1}, and there its A-to-B time lay within "
            f"{moved['atob'] * 1e12:.2f} ps of period {MEASURED + 1}'s, its FWHM at `out` within {moved['fwhm'] * 1e12:.2f} ps "
            f"and its peak within {moved['peak'] * 1e3:.2f} mV at every corner.")


def verdicts(names, figures, limits):
    """One sentence on which rows hold at 3 sigma, from the margins."""
    failing = []
    for name in names:
        margin = figures[name]["margin"]
        rows = [ROWS["peak"]] if margin["peak"] < 0 else []
        rows += [ROWS["width"]] if margin["width"] is None or margin["width"] < 0 else []
        if rows:
            failing.append(f"{' and '.join(rows)} at {name}")
    if not failing:
        return "Both rows hold at 3 sigma at every corner on this window."
    return f"On this window 3 sigma reaches past the limit of {', '.join(failing)}."


def replaced(old, lines):
    """The report with this section in place of an earlier one, or after the last; every other line is kept."""
    text = "\n".join(lines).rstrip("\n") + "\n"
    rows = (old or "").splitlines(keepends=True)
    starts = [index for index, line in enumerate(rows) if line.rstrip("\n") == HEADING]
    if len(starts) > 1:
        raise MeasureError(f"the report holds {HEADING!r} {len(starts)} times")
    if not starts:
        before = "".join(rows)
        if before and not before.endswith("\n"):
            before += "\n"
        if before and not before.endswith("\n\n"):
            before += "\n"
        return before + text
    start = starts[0]
    end = next((index for index in range(start + 1, len(rows)) if rows[index].startswith("## ")), len(rows))
    after = "".join(rows[end:])
    return "".join(rows[:start]) + text + ("\n" + after if after else "")


# command

def add_arguments(parser):
    parser.add_argument("block", choices=("pulsegen",))
    parser.add_argument("--corners", help="comma-separated (default: the corners of the locked rows)")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="Monte Carlo seeds, 1 to this count")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: every core, at most 8)")
    parser.add_argument("--spec", default="specs/pulsegen.toml")
    parser.add_argument("--sizing", default="sizing/pulsegen.json")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--root", default=".", help="project folder to write into")


def command(arguments):
    block = specification.load(arguments.spec)
    if not Path(arguments.sizing).is_file():
        raise SpecError(f"no sizing file {arguments.sizing}")
    sizing = json.loads(Path(arguments.sizing).read_text())
    limits = locked(arguments.limits)
    corners = arguments.corners.split(",") if arguments.corners else list(limits.corners)
    for name in corners:
        corner_for(name, block)
    if arguments.workers is not None and arguments.workers < 1:
        raise SpecError(f"--workers {arguments.workers} is not a count of workers")

    root = Path(arguments.root)
    found, cost = simulate(block, sizing, corners, root / "build" / "window", arguments.seeds, arguments.workers)
    figures = {name: window(found[name], limits) for name in corners}

    text = f"imatun window {arguments.block}"
    text += f" --corners {arguments.corners}" if arguments.corners else ""
    text += f" --seeds {arguments.seeds}" if arguments.seeds != SEEDS else ""
    target = root / arguments.report
    old = target.read_text() if target.is_file() else ""
    write(target, replaced(old, section(found, figures, cost, limits, text, revision())))
    print(f"wrote {target}")
    for name in corners:
        item = figures[name]
        width = "none" if item["margin"]["width"] is None else f"{item['margin']['width'] * 1e9:+.3f} ns"
        print(f"{name:14s} cliff {ns(item['cliff'])} ns, gain {item['gain']:.2f}, A-to-B {ns(item['mean'])} ns "
              f"sigma {ns(item['sigma'])} ns, peak margin {item['margin']['peak'] * 1e9:+.3f} ns, width margin {width}, "
              f"seeds' peak {item['peak_low']:.3f} V and FWHM {ns(item['fwhm_high'])} ns at 3 sigma")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imatun window", description="the narrow end's window at the load")
    add_arguments(parser)
    arguments = parser.parse_args(argv)
    try:
        command(arguments)
    except (ImatunError, ValueError, OSError) as error:
        print(f"imatun window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
