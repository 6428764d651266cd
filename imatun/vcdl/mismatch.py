"""Each device group's share of one tap spacing's mismatch, with vline held at the lock found without mismatch."""

import argparse
import json
import math
import re
import resource
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import mismatch as core
from ..errors import ImatunError, MeasureError, SimulationError, SpecError
from ..mismatch import agrees, checked, kit_slope, quadrature, raised, ranked, share, sigma
from ..pdk import corner_lines
from ..revision import revision
from ..runner import Job, run_many, show_progress, workers
from . import cells, line, search
from .taps import bracket

LIMITS = "signoff/vcdl.limits.toml"
SIZING = "sizing/vcdl.json"
NETLISTS = ("netlist/vcdl_stage.spice", "netlist/vcdl.spice")
REPORT = "reports/vcdl_mismatch.md"
SEEDS = 20
ROLES = tuple(f"{role}{number}" for number in (1, 2) for role in cells.ROLES)
EDGES = ("rise", "fall")
LINE = "xline"

# A one-sigma shift moves a spacing by about 10 ps, and the line deck's 150 ps step cap leaves up
# to 1 ps of step noise on a spacing between two runs. We cap the step at 20 ps instead, which
# brings that noise under 0.1 ps for about three times the run time.
TMAX = 20e-12


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def label(self):
        text = f"{self.process} at {self.temp:g} C"
        return text if self.res == self.cap == "nom" else f"{text}, R {self.res} and C {self.cap}"


# corner, stage and seed count

def corners(path=LIMITS):
    """The sign-off corners of the line, by name, from its limits file."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"no corner list {path}")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
        found = {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                       entry.get("res", "nom"), entry.get("cap", "nom")) for entry in entries}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{path}: a corner without a usable name, process, vdd or temp ({error})") from None
    if not found:
        raise SpecError(f"{path} names no corner")
    return found


def corner_for(name, path=LIMITS):
    found = corners(path)
    if name not in found:
        raise SpecError(f"corner {name!r}: expected one of {', '.join(found)}")
    return found[name]


def stage_for(stage, taps):
    if isinstance(stage, bool) or not isinstance(stage, int) or not 1 <= stage <= taps:
        raise SpecError(f"stage {stage!r}: expected a tap stage from 1 to {taps}")
    return stage


def seeds_for(count):
    if count < 2:
        raise SpecError(f"{count} seeds: a sigma needs two or more")
    return list(range(1, count + 1))


# device groups of a stage

def stage_groups(text):
    """The eight groups of a stage netlist, a role of one inverter each, in the order of ROLES."""
    found = {group.role: group for group in core.groups(cells.STAGE, text)}
    missing = [role for role in ROLES if role not in found]
    if missing:
        raise MeasureError(f"{cells.STAGE}: no {', '.join(missing)} in the netlist")
    extra = [role for role in found if role not in ROLES]
    if extra:
        raise MeasureError(f"{cells.STAGE}: {', '.join(extra)} is not a role of the starved inverters")
    return [found[role] for role in ROLES]


def stage_instance(stage, taps):
    """The line's own name for a tap stage; the replica comes first."""
    return cells.instances(taps)[stage][0]


def path(stage, taps):
    """Instance path of a stage in the line, as ngspice names it."""
    return f"{LINE}.{stage_instance(stage, taps)}"


def parameter(group, instance, stage, taps):
    """ngspice's name of the delvto of one device of a stage in the line."""
    return core.parameter(group, instance, path(stage, taps))


def shift_lines(group, instance, stage, taps, delta):
    """Control lines that add delta to a device's delvto and echo it before and after."""
    return core.alter_lines(group, instance, delta, path(stage, taps))


# decks

def capped(text, tmax=TMAX):
    """The line deck with the transient's largest step set to tmax."""
    found = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"the line deck has {len(found)} transients, expected one")
    step, stop, _ = found[0]
    return re.sub(r"^tran .*$", f"tran {step} {stop} 0 {tmax:g}", text, count=1, flags=re.MULTILINE)


def deck(title, corner, root, vline, taps, frame, seed=None, tmax=TMAX):
    """The line at a corner and vline from the committed netlists; a seed turns the kit's mismatch on."""
    paths = [Path(root) / name for name in NETLISTS]
    for path in paths:
        if not path.is_file():
            raise SpecError(f"no netlist {path}")
    includes = corner_lines(corner.process, corner.res, corner.cap, mismatch=seed is not None)
    if seed is not None:
        includes.append(f".option seed={seed}")
    includes += [f".temp {corner.temp:g}", *(f".include {path.resolve()}" for path in paths)]
    text = line.deck(title, includes, corner.vdd, vline, frame, taps)
    if text.count(f"\n{LINE} ") != 1:
        raise SimulationError(f"the line deck has no single instance {LINE}")
    return capped(text, tmax)


def with_control(text, lines):
    if text.count(".control\n") != 1:
        raise SimulationError("the deck has no single control section")
    return text.replace(".control\n", ".control\n" + "\n".join(lines) + "\n", 1)


# spacings

def spacings(folder, taps, vdd, frame):
    """Spacings of the measured frame on both edges (s), and its settle against the frame before (%)."""
    values = line.figures(Path(folder) / line.WAVES, taps, vdd, frame)
    return {"rise": np.array(values["spacings_rise_ns"]) * 1e-9, "fall": np.array(values["spacings_fall_ns"]) * 1e-9,
            "settle": values["settle_pct"]}


def places(stage, taps):
    """Indices into the spacings of the one before stage k's, its own (ending at tap k) and the one
    after; the first has no spacing before it and the last drives only the dummy."""
    stage_for(stage, taps)
    return {"previous": stage - 2 if stage > 1 else None, "own": stage - 1, "next": stage if stage < taps else None}


def changes(base, found, stage, taps):
    """Change of each of the three spacings on each edge, None where the line has no such spacing."""
    out = {}
    for place, index in places(stage, taps).items():
        out[place] = None if index is None else {edge: float(found[edge][index] - base[edge][index]) for edge in EDGES}
    return out


def group_row(group, size, delta, moved, settle=0.0):
    """A group's share of its stage's spacing, the larger change of the two edges times sqrt(fingers),
    and the changes of all three spacings scaled the same way."""
    root = math.sqrt(group.count)
    own = moved["own"]
    edge = max(EDGES, key=lambda name: (abs(own[name]), name == "rise"))
    scaled = {place: None if values is None else {name: value * root for name, value in values.items()}
              for place, values in moved.items()}
    return {"group": group, "sigma": size, "delta": delta, "edge": edge, "share": share(own[edge], group.count),
            "settle": settle, **scaled}


def edge_sums(rows, places_used=("own",)):
    """Quadrature sum on each edge of the groups' scaled changes of the named spacings."""
    sums = {}
    for edge in EDGES:
        terms = [{"share": abs(row[place][edge])} for row in rows for place in places_used]
        sums[edge] = quadrature(terms)
    return sums


def flank(rows):
    """Whether the stage has a spacing on both sides, so that its own effects there can stand in
    for its neighbours' effects on its own spacing."""
    return all(row["previous"] is not None and row["next"] is not None for row in rows)


# runs

def lock(corner, sizing, root, folder, count):
    """The search of imatun.vcdl.search on the schematic line without mismatch."""
    low, high, taps, frame = bracket(sizing)
    folder = Path(folder)
    names = []

    def evaluate(vlines):
        jobs = []
        for vline in vlines:
            name = f"search_{len(names):02d}"
            names.append(name)
            jobs.append(Job(name, deck(f"vcdl mismatch: lock search at {corner.name}, vline {vline:.6g} V", corner,
                                       root, vline, taps, frame)))
        run_many(jobs, folder, count, stage=f"lock search at {corner.name}")
        found = []
        for job in jobs:
            try:
                delay = line.last_tap_delay(folder / job.name / line.WAVES, taps, corner.vdd)
            except line.MissingEdge:
                delay = None
            found.append((delay, folder / job.name))
        return found

    locked = search.lock(evaluate, low, high, frame)
    return locked, len(names)


def jobs(groups, corner, root, vline, stage, taps, frame, seeds):
    shifted = []
    for group in groups:
        size = sigma(kit_slope(group.model), group.w, group.l, group.mult)
        delta = raised(group.model, size)
        title = f"vcdl mismatch: {group.role} of stage {stage} raised by one sigma at {corner.name}"
        text = with_control(deck(title, corner, root, vline, taps, frame),
                            shift_lines(group, group.instances[0], stage, taps, delta))
        shifted.append((group, size, delta, Job(f"stage{stage}_{group.role}", text, ["before", "after"])))
    drawn = [Job(f"seed{seed}", deck(f"vcdl mismatch: seed {seed} at {corner.name}", corner, root, vline, taps,
                                     frame, seed=seed)) for seed in seeds]
    return shifted, drawn


def compare(corner, stage, sizing, root, runs_dir, seeds=SEEDS, count=None):
    """Shares of the stage's groups in its spacing, their sums and the Monte Carlo sigma at one corner."""
    _, _, taps, frame = bracket(sizing)
    stage_for(stage, taps)
    drawn_seeds = seeds_for(seeds)
    netlist = Path(root) / NETLISTS[0]
    if not netlist.is_file():
        raise SpecError(f"no netlist {netlist}")
    groups = stage_groups(netlist.read_text())
    runs_dir = Path(runs_dir) / f"{corner.name}_stage{stage}"
    started, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)

    locked, searched = lock(corner, sizing, root, runs_dir, count)
    print(f"vline locked at {locked.vline:.6g} V at {corner.name}: the last tap {locked.delay * 1e9:.5g} ns after "
          f"tap0 ({searched} runs)", flush=True)
    base = spacings(locked.result, taps, corner.vdd, frame)

    shifted, drawn = jobs(groups, corner, root, locked.vline, stage, taps, frame, drawn_seeds)
    every = [job for _, _, _, job in shifted] + drawn
    results = run_many(every, runs_dir, count,
                       stage=f"one-sigma shifts of stage {stage} and {seeds} seeds at {corner.name}")
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)

    rows = []
    for (group, size, delta, job), result in zip(shifted, results):
        checked(result, delta, job.name)
        found = spacings(runs_dir / job.name, taps, corner.vdd, frame)
        rows.append(group_row(group, size, delta, changes(base, found, stage, taps), found["settle"]))
    if all(row["share"] == 0 for row in rows):
        raise SimulationError("no shifted device moved the spacing; the shifts did not reach the models")

    index = places(stage, taps)["own"]
    samples = [spacings(runs_dir / job.name, taps, corner.vdd, frame) for job in drawn]
    monte_carlo = {}
    for edge in EDGES:
        values = np.array([sample[edge][index] for sample in samples])
        if np.ptp(values) == 0:
            raise SimulationError("every seed gave one spacing; the seed did not reach the models")
        monte_carlo[edge] = {"sigma": float(values.std(ddof=1)), "mean": float(values.mean())}

    settle = max([base["settle"]] + [row["settle"] for row in rows] + [sample["settle"] for sample in samples])
    predicted = edge_sums(rows)
    wider = edge_sums(rows, ("own", "previous", "next")) if flank(rows) else None
    ratios = {edge: predicted[edge] / monte_carlo[edge]["sigma"] for edge in EDGES}
    cost = {"runs": searched + len(every), "searched": searched, "workers": count or workers(),
            "wall": time.monotonic() - started,
            "cpu": ended.ru_utime + ended.ru_stime - used.ru_utime - used.ru_stime}
    return {"corner": corner, "stage": stage, "taps": taps, "vline": locked.vline, "delay": locked.delay,
            "base": base, "rows": ranked(rows), "predicted": predicted, "wider": wider, "monte_carlo": monte_carlo,
            "ratios": ratios, "agreed": all(agrees(ratio) for ratio in ratios.values()), "seeds": seeds,
            "settle": settle, "cost": cost}


# report

HEAD = [
    "# vcdl tap spacing mismatch by device group",
    "",
    "Each tap of the delay line is set by one `vcdl_stage`, two current-starved inverters in series.",
    "Inverter 1 takes the previous tap and drives the inner node x, and inverter 2 takes x and drives",
    "the tap. On the rising edge of the frame clock the spacing ending at tap k is mostly the starved",
    "fall of x through switch 1 and leg 1, until x reaches the trip set by pullup 2. On the falling",
    "edge it is the starved fall of the tap itself through switch 2 and leg 2, which starts once the",
    "previous tap has fallen to the trip of pullup 1. The loads are MOS capacitors on x and on the tap.",
    "A threshold mismatch in any of these devices moves the spacing, and this report ranks the stage's",
    "device groups by how much of its spread each one causes.",
    "",
    "## Method",
    "",
    "The bench is the schematic line of `netlist/vcdl.spice` and `netlist/vcdl_stage.spice` with the",
    "deck of `imatun.vcdl.line`, measured in the third frame after two settled ones. Its largest time",
    f"step is {TMAX * 1e12:g} ps instead of the taps bench's {line.TMAX * 1e12:g} ps, so that the step noise on a spacing",
    "stays well under the changes measured here. vline is first searched with `imatun.vcdl.search`",
    "until the eighth tap lies within 0.2 % of the frame after tap0 without any mismatch, and is then",
    "held at that value in every run. A mismatch run is never locked again, because the loop would only",
    "take out the line's total delay, while the sign-off row judges each spacing on its own.",
    "",
    "One run per group raises |Vth| of one device of the group by the kit's one sigma (delvto up for an",
    "nfet and down for a pfet), added in the control block to the delvto that the corner already gives.",
    "The change of the stage's spacing is read on both edges, and the group's share is the larger of the",
    "two times sqrt(n) for its n fingers. Every change in the table is scaled by sqrt(n) and keeps its",
    "sign. The same runs give the change of the spacing before the stage's own (through the load its",
    "input gates present to the previous tap) and of the one after it (through the ramp it hands on).",
    "",
    "Most groups act on one edge only, so the shares are summed in quadrature edge by edge, each sum",
    "over every group's change on that edge. The larger-edge shares rank the groups, but their sum",
    "would add both edges' groups into one spacing. Each edge's sum is set beside the sample sigma",
    "(n - 1) of the same spacing on that edge over fixed seeds of the kit's own mismatch model",
    "(MC_MM_SWITCH = 1) at the same vline, and the two must agree within 25 %. Over n seeds the sample",
    "sigma is itself uncertain by about 1 / sqrt(2 (n - 1)), 16 % at 20 seeds, and every corner draws",
    "the same seeds, so the corners' ratios tend to move together.",
    "",
    "Note that the Monte Carlo draw holds the mismatch of every stage of the line, the replica and the",
    "dummy included. The spacing's sigma therefore also holds the neighbouring stages' shares, through",
    "the load the next stage presents to the tap and through the input ramp from the previous stage,",
    "while the quadrature sum holds the stage's own groups only. Because the stages are identical, the",
    "stage's own effects on the spacings before and after its own stand in for its neighbours' effects",
    "on its spacing, and the sum with them is given as well where the stage has a spacing on each side.",
    "",
]
SECTION = re.compile(r"^## stage (\d+) at (\w+)$")
WIDTH = 100


def signed(value):
    return "none" if value is None else f"{value * 1e12:+.2f}"


def larger(values):
    """The signed change of the edge that moved more, with its edge."""
    if values is None:
        return "none"
    edge = max(EDGES, key=lambda name: (abs(values[name]), name == "rise"))
    return f"{values[edge] * 1e12:+.2f} ({edge})"


def section(result, command, commit):
    corner, stage, base, cost = result["corner"], result["stage"], result["base"], result["cost"]
    index = places(stage, result["taps"])["own"]
    slopes = {row["group"].model: kit_slope(row["group"].model) for row in result["rows"]}
    opening = (f"The corner is {corner.label}, with VDD at {corner.vdd:g} V. The search locked vline at "
               f"{result['vline']:.6g} V, where the last tap lies {result['delay'] * 1e9:.4f} ns after tap0. Without a "
               f"shift, spacing {stage} (tap{stage - 1} to tap{stage}) is {base['rise'][index] * 1e9:.4f} ns on the "
               f"rising edge and {base['fall'][index] * 1e9:.4f} ns on the falling edge. The kit's slopes are "
               + " and ".join(f"{slope * 1e3:.3f} mV um ({model})" for model, slope in sorted(slopes.items())) + ".")
    lines = [
        f"## stage {stage} at {corner.name}",
        "",
        f"Made by `{command}` at commit {commit}.",
        "",
        *textwrap.wrap(opening, WIDTH),
        "",
        f"| group | device, W/L (um) | fingers | one sigma (mV) | spacing {stage}, rise (ps) "
        f"| spacing {stage}, fall (ps) | share (ps) | edge | spacing {stage - 1} (ps) | spacing {stage + 1} (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in result["rows"]:
        group = row["group"]
        lines.append(f"| {group.role} | {group.model[:4]} {group.w:g}/{group.l:g} | {group.count} | "
                     f"{row['sigma'] * 1e3:.2f} | {signed(row['own']['rise'])} | {signed(row['own']['fall'])} | "
                     f"{row['share'] * 1e12:.2f} | {row['edge']} | {larger(row['previous'])} | {larger(row['next'])} |")
    lines += [
        "",
        *textwrap.wrap(f"The last two columns give the change of the spacing before and after spacing {stage} on "
                       "the edge that moved more, and none where the line has no such spacing.", WIDTH),
        "",
        "| edge | quadrature sum (ps) | with the neighbours (ps) | Monte Carlo sigma (ps) | Monte Carlo mean (ns) "
        "| ratio | within 25 % |",
        "|---|---|---|---|---|---|---|",
    ]
    for edge in EDGES:
        drawn = result["monte_carlo"][edge]
        wider = "not given" if result["wider"] is None else f"{result['wider'][edge] * 1e12:.1f}"
        lines.append(f"| {edge} | {result['predicted'][edge] * 1e12:.1f} | {wider} | {drawn['sigma'] * 1e12:.1f} | "
                     f"{drawn['mean'] * 1e9:.4f} | {result['ratios'][edge]:.3f} | "
                     f"{'yes' if agrees(result['ratios'][edge]) else 'no'} |")
    verdict = ("The quadrature sum agrees with the Monte Carlo sigma within 25 % on both edges."
               if result["agreed"] else
               "The quadrature sum and the Monte Carlo sigma differ by more than 25 % on at least one edge.")
    closing = (f"{verdict} The Monte Carlo takes seeds 1 to {result['seeds']}. The {cost['runs']} ngspice runs "
               f"({cost['searched']} for the search, {len(result['rows'])} shifts and {result['seeds']} seeds) took "
               f"{cost['wall']:.0f} s on {cost['workers']} workers and {cost['cpu']:.0f} s of CPU. The largest settle "
               f"of any run against the frame before was {result['settle']:.4f} %.")
    lines += ["", *textwrap.wrap(closing, WIDTH), ""]
    return lines


def report(old, key, lines, order=()):
    """The report with this section in place of an earlier one of the same stage and corner; the
    others are kept, in the order of the corners and then of the stages."""
    sections, current = {}, None
    for text in (old or "").splitlines():
        match = SECTION.match(text)
        if match:
            current = (match.group(2), int(match.group(1)))
            sections[current] = []
        elif text.startswith("## "):
            current = None
        if current is not None:
            sections[current].append(text)
    sections[key] = lines
    order = list(order)

    def place(name):
        corner, stage = name
        return (order.index(corner) if corner in order else len(order), corner, stage)

    body = []
    for name in sorted(sections, key=place):
        body += sections[name]
        if body[-1] != "":
            body.append("")
    return "\n".join(HEAD + body).rstrip("\n") + "\n"


# command

def arguments_parser():
    parser = argparse.ArgumentParser(prog="python -m imatun.vcdl.mismatch",
                                     description="each device group's share of one tap spacing's mismatch")
    parser.add_argument("--corner", required=True, help="a corner of signoff/vcdl.limits.toml, such as tt")
    parser.add_argument("--stage", required=True, type=int, help="the tap stage, 1 to the line's taps")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="Monte Carlo seeds, 1 to this count")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: every core, at most 8)")
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--root", default=".", help="project folder with the netlists, written into")
    return parser


def command(arguments):
    corner = corner_for(arguments.corner, arguments.limits)
    path = Path(arguments.sizing)
    if not path.is_file():
        raise SpecError(f"no sizing file {path}")
    sizing = json.loads(path.read_text())
    stage_for(arguments.stage, bracket(sizing)[2])
    seeds_for(arguments.seeds)
    if arguments.workers is not None and arguments.workers < 1:
        raise SpecError(f"--workers {arguments.workers} is not a count of workers")

    root = Path(arguments.root)
    result = compare(corner, arguments.stage, sizing, root, root / "build" / "vcdl_mismatch", arguments.seeds,
                     arguments.workers)
    text = f"python -m imatun.vcdl.mismatch --corner {corner.name} --stage {arguments.stage} --seeds {arguments.seeds}"
    target = root / arguments.report
    old = target.read_text() if target.is_file() else ""
    written = report(old, (corner.name, arguments.stage), section(result, text, revision()),
                     corners(arguments.limits))
    core.write(target, written)
    print(f"wrote {target}")
    for row in result["rows"][:3]:
        print(f"{row['group'].role:8s} {row['share'] * 1e12:6.2f} ps ({row['edge']})")
    for edge in EDGES:
        print(f"{edge}: quadrature sum {result['predicted'][edge] * 1e12:.1f} ps, Monte Carlo "
              f"{result['monte_carlo'][edge]['sigma'] * 1e12:.1f} ps over {result['seeds']} seeds, "
              f"ratio {result['ratios'][edge]:.3f}")
    if not result["agreed"]:
        raise MeasureError("the quadrature sum and the Monte Carlo sigma differ by more than 25 % on "
                           + " and ".join(edge for edge in EDGES if not agrees(result["ratios"][edge])))


def main(argv=None):
    arguments = arguments_parser().parse_args(argv)
    show_progress()
    try:
        command(arguments)
    except (ImatunError, ValueError, OSError) as error:
        print(f"imatun.vcdl.mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
