"""imatun mismatch pulsegen: each device group's share of the impulse width's mismatch in the clock split."""

import argparse
import json
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from .. import netlist, spec as specification
from ..errors import ImatunError, MeasureError, SimulationError, SpecError
from ..mismatch import (agrees, alter_lines, checked, groups, kit_slope, quadrature, raised, ranked, share, sigma,
                        write)
from ..revision import revision
from ..runner import run_many, workers
from . import pair, sizing as sizer
from .pair import Setting

CHAINS = {"pulsegen_bias": "xbias", "pulsegen_ref": "xref", "pulsegen_delay": "xdelay", "pulsegen_nor": "xnor"}

CORNERS = {
    "tt": ("tt", 27, None),
    "ss_cold": ("ss", -40, None),
    "ss_hot": ("ss", 85, None),
    "ff_cold": ("ff", -40, None),
    "ff_hot": ("ff", 85, None),
    "ss_cold_rclow": ("ss", -40, "low"),
}

NODES = ("c", "a", "b")

TAG = "w"

SEEDS = 24

REPORT = "reports/pulsegen_mismatch.md"


def chain_path(group):
    """Instance path of a group's cell in the clock split of the tag."""
    return f"{CHAINS[group.cell]}_{TAG}"


def outcome(folder, vdd, setting):
    """Width, tA and tB of the one chain of a run folder."""
    settings = {TAG: setting}
    width = pair.widths(folder, settings, vdd, nodes=NODES)[TAG]
    delay = pair.delays(folder, settings, vdd, nodes=NODES)[TAG]
    values = {"width": width["width"], "ta": delay["ta"], "tb": delay["tb"], "settle": width["settle"]}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"{folder}: {', '.join(bad)} is not a number")
    return values


# setting and corner names

def setting_for(name, sizing):
    if name == "narrowest":
        return Setting(0, 0.0)
    match = re.fullmatch(r"code(\d+)", name)
    if match and int(match.group(1)) <= 15:
        return Setting(int(match.group(1)), float(sizing["vctrl_trim"]))
    raise SpecError(f"setting {name!r}: expected narrowest or code0 to code15")


def corner_for(name, block):
    if name not in CORNERS:
        raise SpecError(f"corner {name!r}: expected one of {', '.join(CORNERS)}")
    process, temp, passives = CORNERS[name]
    return block.corner(process, temp, passives)


# runs

def jobs(block, sizing, corner, setting, seeds):
    """The unshifted run, one run a group with one device raised by one sigma, and the Monte Carlo runs."""
    settings = {TAG: setting}

    def chain(name):
        return pair.job(name, sizing, corner, settings, block.vdd, sizer.WIRING, nodes=NODES)

    reference = chain("reference")
    shifted = []
    for cell in pair.CELLS:
        found = groups(cell, netlist.spice(cell, sizing))
        if not found:
            raise MeasureError(f"{cell} has no transistor to shift")
        for group in found:
            size = sigma(kit_slope(group.model), group.w, group.l, group.mult)
            delta = raised(group.model, size)
            job = chain(f"{cell.removeprefix('pulsegen_')}_{group.role}")
            job.deck = job.deck.replace(".control\n", ".control\n" + "\n".join(
                alter_lines(group, group.instances[0], delta, chain_path(group))) + "\n", 1)
            job.expect = ["before", "after", "done"]
            shifted.append((group, size, delta, job))

    drawn = []
    for seed in seeds:
        job = chain(f"seed{seed}")
        if job.deck.count(".param MC_MM_SWITCH=0") != 1:
            raise SimulationError("the deck has no MC_MM_SWITCH parameter to turn on")
        job.deck = job.deck.replace(".param MC_MM_SWITCH=0", f".param MC_MM_SWITCH=1\n.option seed={seed}")
        drawn.append(job)
    return reference, shifted, drawn


def compare(block, sizing, setting_name, corner_name, runs_dir, seeds=SEEDS, count=None):
    """Shares of every group, their quadrature sum and the Monte Carlo sigma at one setting and corner."""
    setting = setting_for(setting_name, sizing)
    corner = corner_for(corner_name, block)
    if seeds < 2:
        raise SpecError(f"{seeds} seeds: a sigma needs two or more")
    runs_dir = Path(runs_dir) / f"{setting_name}_{corner_name}"
    reference, shifted, drawn = jobs(block, sizing, corner, setting, range(1, seeds + 1))
    every = [reference] + [job for _, _, _, job in shifted] + drawn

    started, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    results = run_many(every, runs_dir, count, stage=f"one-sigma shifts and {seeds} seeds, {setting_name} at {corner_name}")
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    cost = {"runs": len(every), "workers": count or workers(), "wall": time.monotonic() - started,
            "cpu": ended.ru_utime + ended.ru_stime - used.ru_utime - used.ru_stime}

    base = outcome(runs_dir / reference.name, block.vdd, setting)
    rows = []
    for (group, size, delta, job), result in zip(shifted, results[1:]):
        checked(result, delta, job.name)
        found = outcome(runs_dir / job.name, block.vdd, setting)
        root = math.sqrt(group.count)
        rows.append({"group": group, "sigma": size, "delta": delta, "settle": found["settle"],
                     "dta": (found["ta"] - base["ta"]) * root, "dtb": (found["tb"] - base["tb"]) * root,
                     "share": share(found["width"] - base["width"], group.count)})
    if all(row["share"] == 0 for row in rows):
        raise SimulationError("no shifted device moved the width; the shifts did not reach the models")

    widths = np.array([outcome(runs_dir / job.name, block.vdd, setting)["width"] for job in drawn])
    if np.ptp(widths) == 0:
        raise SimulationError("every seed gave one width; the seed did not reach the models")
    predicted = quadrature(rows)
    drawn_sigma = float(widths.std(ddof=1))
    return {"setting": setting_name, "corner": corner, "corner_name": corner_name, "values": setting,
            "base": base, "rows": ranked(rows), "predicted": predicted, "mc_sigma": drawn_sigma,
            "mc_mean": float(widths.mean()), "seeds": seeds, "ratio": predicted / drawn_sigma, "cost": cost}


# report

HEAD = [
    "# pulsegen width mismatch by device group",
    "",
    "The impulse width is W = tB - tA. The reference (`pulsegen_ref`) sets tB, the delay from the clock's",
    "rising edge to node B rising, and the delay cell (`pulsegen_delay`) sets tA, the delay to node A",
    "falling. Both take their bias from `pulsegen_bias`, and `pulsegen_nor` makes the impulse on node c.",
    "A threshold mismatch anywhere in these four cells moves W, and this report ranks the transistor",
    "groups by how much of the spread each one causes.",
    "",
    "## Method",
    "",
    "The bench is the schematic clock split of `imatun.pair` with the layout's wiring estimate, run in",
    f"periodic steady state ({pair.SETTLED} whole clock periods from the operating point, the next one measured). One",
    "run holds the chain without any shift and sets the reference widths. Every other run raises |Vth| of",
    "one device of one group by the kit's one sigma (delvto up for an nfet, down for a pfet), added in the",
    "control block to the delvto that the corner already gives the device. The group's share is |dW| times",
    "sqrt(n) for its n identical devices, because their draws are independent, and dtA and dtB in the",
    "tables are scaled the same way and keep their signs. The bias cell moves both tA and tB, and its dW",
    "holds the difference. Each chain has an ngspice run of its own. In a deck of several chains every",
    "chain's edges set the time step of all of them, and a chain then costs more than a run of its own.",
    "",
    "The sum of the shares in quadrature is the predicted sigma_W. It is set beside the sigma of W over",
    "fixed seeds of the kit's own mismatch model (MC_MM_SWITCH = 1), one chain per seed, at the same",
    "setting and corner. The sigma is the sample sigma (n - 1), and the two must agree within 25 %.",
    "",
    "The decks load the kit's continuous models (`libs.tech/combined`). Their only mismatch term for these",
    "devices is on delvto, sw_mm_vth0 / sqrt(l w mult) with l and w in um, one slope for every size of a",
    "device type. The micro-binned models in `libs.ref` also draw toxe, voff and nfactor, but they are not",
    "loaded, and most of our sizes fall in none of their bins. So the sweep and the Monte Carlo vary the",
    "same parameter, and what is left between them is the sweep's linear, one-device-at-a-time estimate.",
    "",
]
SECTION = re.compile(r"^## (narrowest|code\d+) at (\w+)$")


def section(result, command, commit, slopes):
    corner, setting, base, cost = result["corner"], result["values"], result["base"], result["cost"]
    lines = [
        f"## {result['setting']} at {result['corner_name']}",
        "",
        f"Made by `{command}` at commit {commit}.",
        f"The setting is code {setting.code} with vctrl at {setting.vctrl:g} V, at {corner.name}. Without a shift W is",
        f"{base['width'] * 1e12:.1f} ps, tA {base['ta'] * 1e12:.1f} ps and tB {base['tb'] * 1e12:.1f} ps. The kit's slopes are "
        + " and ".join(f"{slope * 1e3:.3f} mV um ({model})" for model, slope in sorted(slopes.items())) + ".",
        "",
        "| group | device, W/L (um) | count | one sigma (mV) | dtA (ps) | dtB (ps) | share (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in result["rows"]:
        group = row["group"]
        lines.append(f"| {group.label} | {group.model[:4]} {group.w:g}/{group.l:g} | {group.count} | "
                     f"{row['sigma'] * 1e3:.2f} | {row['dta'] * 1e12:+.2f} | {row['dtb'] * 1e12:+.2f} | "
                     f"{row['share'] * 1e12:.2f} |")
    agreed = agrees(result["ratio"])
    lines += [
        "",
        "| predicted sigma_W (ps) | Monte Carlo sigma_W (ps) | seeds | Monte Carlo mean W (ps) | ratio | within 25 % |",
        "|---|---|---|---|---|---|",
        f"| {result['predicted'] * 1e12:.1f} | {result['mc_sigma'] * 1e12:.1f} | {result['seeds']} (1 to {result['seeds']}) | "
        f"{result['mc_mean'] * 1e12:.1f} | {result['ratio']:.3f} | {'yes' if agreed else 'no'} |",
        "",
        f"The {cost['runs']} ngspice runs ({len(result['rows'])} groups, one reference, {result['seeds']} seeds) took "
        f"{cost['wall']:.0f} s on {cost['workers']} workers and {cost['cpu']:.0f} s of CPU. The largest settle of a "
        f"shifted run was {max(row['settle'] for row in result['rows']):.4f} %.",
        "",
    ]
    return lines


def order(key):
    setting, corner = key
    place = list(CORNERS).index(corner) if corner in CORNERS else len(CORNERS)
    return (setting != "narrowest", int(setting[4:]) if setting != "narrowest" else 0, place, corner)


def report(old, key, lines):
    """The report with this section in place of an earlier one of the same setting and corner. The
    other setting sections are kept, and so is any other section that follows the method, such as
    the window of the narrow end."""
    heads = {line for line in HEAD if line.startswith("## ")}
    sections, others, current = {}, [], None
    for line in (old or "").splitlines():
        match = SECTION.match(line)
        if match:
            current = sections.setdefault(match.groups(), [])
            current.clear()
        elif line.startswith("## "):
            current = None if line in heads else []
            if current is not None:
                others.append(current)
        if current is not None:
            current.append(line)
    sections[key] = lines
    body = []
    for part in [sections[name] for name in sorted(sections, key=order)] + others:
        body += part
        if body[-1] != "":
            body.append("")
    return "\n".join(HEAD + body).rstrip("\n") + "\n"


# command

def add_arguments(parser):
    parser.add_argument("block", choices=("pulsegen",))
    parser.add_argument("--setting", required=True, help="narrowest, or codeN at the sizing's vctrl_trim")
    parser.add_argument("--corner", required=True, help=", ".join(CORNERS))
    parser.add_argument("--seeds", type=int, default=SEEDS, help="Monte Carlo seeds, 1 to this count")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: every core, at most 8)")
    parser.add_argument("--spec", default="specs/pulsegen.toml")
    parser.add_argument("--sizing", default="sizing/pulsegen.json")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--root", default=".", help="project folder to write into")


def command(arguments):
    block = specification.load(arguments.spec)
    if not Path(arguments.sizing).is_file():
        raise SpecError(f"no sizing file {arguments.sizing}")
    sizing = json.loads(Path(arguments.sizing).read_text())
    setting_for(arguments.setting, sizing)
    corner_for(arguments.corner, block)
    if arguments.workers is not None and arguments.workers < 1:
        raise SpecError(f"--workers {arguments.workers} is not a count of workers")

    root = Path(arguments.root)
    result = compare(block, sizing, arguments.setting, arguments.corner, root / "build" / "mismatch",
                     arguments.seeds, arguments.workers)
    slopes = {group.model: kit_slope(group.model) for group in (row["group"] for row in result["rows"])}
    text = f"imatun mismatch {arguments.block} --setting {arguments.setting} --corner {arguments.corner}"
    text += f" --seeds {arguments.seeds}" if arguments.seeds != SEEDS else ""
    target = root / arguments.report
    old = target.read_text() if target.is_file() else ""
    written = report(old, (arguments.setting, arguments.corner), section(result, text, revision(), slopes))
    write(target, written)
    print(f"wrote {target}")
    for row in result["rows"][:5]:
        print(f"{row['group'].label:24s} {row['share'] * 1e12:7.2f} ps")
    print(f"predicted sigma_W {result['predicted'] * 1e12:.1f} ps, Monte Carlo {result['mc_sigma'] * 1e12:.1f} ps "
          f"over {result['seeds']} seeds, ratio {result['ratio']:.3f}")
    if not agrees(result["ratio"]):
        raise MeasureError(f"the quadrature sum and the Monte Carlo sigma differ by more than 25 % "
                           f"(ratio {result['ratio']:.3f})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imatun mismatch", description="each device group's share of the width's mismatch")
    add_arguments(parser)
    arguments = parser.parse_args(argv)
    try:
        command(arguments)
    except (ImatunError, ValueError, OSError) as error:
        print(f"imatun mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
