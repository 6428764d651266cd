"""Which cell's mismatch spreads the width: the schematic clock split with mismatch in one cell at a time."""

import json
import sys
from pathlib import Path

import numpy as np

from .. import netlist, spec as specification
from ..errors import ImatunError, MeasureError
from ..revision import revision
from ..runner import run_many
from . import pair, sizing as sizer
from .pair import Setting

SEEDS = range(1, 25)
COMMAND = "python -m imatun.pulsegen.split"


def quiet(text):
    """A cell's netlist whose devices draw no mismatch. The kit's device subcircuits read
    mismatch_factor from the scope they are called in, so a local one turns them off."""
    if text.count(".ENDS") != 1:
        raise MeasureError("a quieted netlist must hold one subcircuit")
    return text.replace(".ENDS", ".param mismatch_factor=0\n.ENDS")


def variants():
    """(label, cells that keep their mismatch) of each run set."""
    names = {"pulsegen_bias": "bias", "pulsegen_ref": "reference", "pulsegen_delay": "delay cell",
             "pulsegen_nor": "NOR"}
    return [("every cell", pair.CELLS)] + [(f"{names[cell]} alone", (cell,)) for cell in pair.CELLS]


def spread(block, sizing, corner, runs_dir, prefix, loud):
    """Mean and sigma of the NOR width at the narrowest setting and at the trim code, over the seeds."""
    settings = {"narrowest": Setting(0, 0.0), "trim": Setting(block.design["trim_code"], block.design["vctrl_trim"])}
    texts = {cell: quiet(netlist.spice(cell, sizing)) for cell in pair.CELLS if cell not in loud}
    jobs = []
    for seed in SEEDS:
        job = pair.job(f"{prefix}_{seed}", sizing, corner, settings, block.vdd, sizer.WIRING, texts=texts)
        job.deck = job.deck.replace(".param MC_MM_SWITCH=0", f".param MC_MM_SWITCH=1\n.option seed={seed}")
        jobs.append(job)
    run_many(jobs, runs_dir)
    found = [pair.widths(Path(runs_dir) / job.name, settings, block.vdd) for job in jobs]
    out = {}
    for tag in settings:
        widths = np.array([each[tag]["width"] for each in found])
        if np.ptp(widths) == 0:
            raise MeasureError(f"{prefix}: every seed gave one {tag} width; the seed did not reach the models")
        out[tag] = (float(widths.mean()), float(widths.std()))
    return out


def report(block, corner, results, commit):
    lines = [
        "# Where the width's mismatch comes from",
        "",
        f"Made by `{COMMAND}` at commit {commit}. The schematic clock split (bias, reference, delay cell",
        "and NOR into the bench's driver input, with the extracted cells' wiring) runs at",
        f"{corner.name} with {len(SEEDS)} mismatch seeds. In each set only the named cells draw mismatch; in",
        "the others a local mismatch_factor of 0 turns the kit's mismatch off. The width is the NOR",
        f"output's at half supply, at the narrowest setting (code 0, vctrl 0) and at code {block.design['trim_code']}.",
        "",
        "| mismatch in | narrowest mean (ns) | narrowest sigma (ns) | trim code mean (ns) | trim code sigma (ns) |",
        "|---|---|---|---|---|",
    ]
    for label, figures in results.items():
        (n_mean, n_sigma), (t_mean, t_sigma) = figures["narrowest"], figures["trim"]
        lines.append(f"| {label} | {n_mean * 1e9:.3f} | {n_sigma * 1e9:.4f} | {t_mean * 1e9:.3f} | {t_sigma * 1e9:.4f} |")
    alone = [figures for label, figures in results.items() if label != "every cell"]
    for tag, name in (("narrowest", "narrowest"), ("trim", "trim code")):
        total = np.sqrt(sum(figures[tag][1] ** 2 for figures in alone))
        lines += ["", f"At the {name}, the cells' sigmas added in quadrature give {total * 1e9:.4f} ns against "
                      f"{results['every cell'][tag][1] * 1e9:.4f} ns with mismatch in every cell."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0] if argv else "reports/pulsegen_mismatch_split.md")
    try:
        block = specification.load("specs/pulsegen.toml")
        sizing = json.loads(Path("sizing/pulsegen.json").read_text())
        corner = block.corner("tt", 27)
        results = {label: spread(block, sizing, corner, Path("build/split"), f"split{index}", loud)
                   for index, (label, loud) in enumerate(variants())}
    except ImatunError as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    target.write_text(report(block, corner, results, revision()))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
