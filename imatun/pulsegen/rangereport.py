"""The generator's range, peak, impulse count, supply current and area at the six sign-off corners."""

import json
import subprocess
import sys
import tomllib
from pathlib import Path

from .. import spec as specification
from ..errors import MeasureError
from ..measure import read_wrdata
from ..revision import revision
from ..runner import run_many
from . import benches, driver
from .characterise import CONFIG, CORNERS, finished, parse_summary
from .loadpost import period_impulse
from .pair import Setting
from .sizing import WIRING

# (figure, heading, format)
BENCHES = {
    "range": [
        ("fwhm_narrowest_ns", "narrowest FWHM (ns)", "{:.3f}"),
        ("fwhm_widest_ns", "widest FWHM (ns)", "{:.3f}"),
        ("peak_lowest_v", "lowest peak (V)", "{:.3f}"),
        ("impulse_count", "impulse count", "{:.0f}"),
    ],
    "supply": [("idd_avg_ma", "average VDD current (mA)", "{:.3f}")],
    "mono": [
        ("net_area_pct", "monocycle net area (%)", "{:.2g}"),
        ("bw10db_ghz", "monocycle 10 dB bandwidth (GHz)", "{:.2f}"),
    ],
}
LIMITS = "signoff/pulsegen.limits.toml"
SPEC = "specs/pulsegen.toml"


def limits(path=LIMITS):
    """(least, greatest) of every figure that the benches print, from the specification's rows."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the limits in {path}: {error}") from None
    bounds = {}
    for row in rows:
        if row.get("samples"):
            continue
        bench, _, name = row.get("figure", "").partition(".")
        bounds[name] = (row.get("min"), row.get("max"))
    missing = [name for rows in BENCHES.values() for name, _, _ in rows if name not in bounds]
    missing += [] if "area_um2" in bounds else ["area_um2"]
    if missing:
        raise MeasureError(f"{path} has no row for {', '.join(missing)}")
    return bounds


def limit_text(least, greatest):
    if least is not None and least == greatest:
        return f"exactly {least:g}"
    parts = ([f"at least {least:g}"] if least is not None else []) + ([f"at most {greatest:g}"] if greatest is not None else [])
    return " and ".join(parts) or "none"


def holds(value, least, greatest):
    return (least is None or value >= least) and (greatest is None or value <= greatest)


CELLS = ["pulsegen_bias", "pulsegen_ref", "pulsegen_delay", "pulsegen_nor", "pulsegen_driver",
         "pulsegen_shaper", "pulsegen"]
OUT = Path("build/report")


def sim_command(config, names, folder, cores, corners=None, schematic=False):
    """A signoff sim call of the benches at the corners alone: the report's rows have no mismatch
    samples, so --samples 0 keeps a bench that also serves a mismatch row to its corners."""
    command = ["signoff", "sim", str(config), *names, "--samples", "0", "-j", str(cores), "--out", str(folder)]
    if corners:
        command += ["--corner", ",".join(corners)]
    if schematic:
        command.append("--schematic")
    return command


def simulate(schematic, cores):
    """Every bench at every corner in one signoff sim call, its summary lines parsed."""
    folder = OUT / ("schematic" if schematic else "extracted")
    command = sim_command(CONFIG, list(BENCHES), folder, cores, schematic=schematic)
    done = subprocess.run(command, capture_output=True, text=True)
    finished(command, done)
    results = {}
    for corner in CORNERS:
        figures = {}
        for bench, rows in BENCHES.items():
            figures.update(parse_summary(done.stdout, bench, corner, [name for name, _, _ in rows]))
        results[corner] = figures
    return results


# the pfet pull-up tried against the follower: (label, (finger width, fingers), inverter units)
PULLUPS = [("pfet pull-up of as many fingers", 1, (1, 3, 6)), ("pfet pull-up of twice the fingers", 2, (1, 3, 9))]
STAGE_CORNERS = [("ss", -40), ("ss", 85), ("ff", -40)]


def compare_stages(block, sizing, runs):
    """The narrowest setting's peak and FWHM with the sized follower and with pfet pull-ups."""
    follower = sizing["cells"]["pulsegen_driver"]["devices"]["follower"]
    corners = [block.corner(process, temp) for process, temp in STAGE_CORNERS]
    stages = [("follower, as sized", None, follower["w"] * follower["l"] * follower["count"])]
    for label, scale, chain in PULLUPS:
        fingers = (follower["w"], scale * follower["count"])
        stages.append((label, driver.pullup_lines(fingers, chain), fingers[0] * 0.35 * fingers[1]))
    jobs = []
    for index, (_, lines, _) in enumerate(stages):
        for corner in corners:
            jobs.append(driver.job(f"stage{index}_{corner.tag}", block, sizing, corner, Setting(0, 0.0), WIRING, lines))
    run_many(jobs, runs)
    rows = []
    for index, (label, _, area) in enumerate(stages):
        figures = [driver.impulse(runs / f"stage{index}_{corner.tag}", block.vdd) for corner in corners]
        rows.append((label, area, [(corner.name, item["peak"], item["fwhm"]) for corner, item in zip(corners, figures)]))
    return rows


def stage_lines(rows, aim):
    """The comparison table, and why the follower is kept or not, from the figures themselves."""
    follower_label, follower_area, follower_figures = rows[0]
    follower_lowest = min(peak for _, peak, _ in follower_figures)
    lines = [
        "## Output stage",
        "",
        "The follower was tried against pfet pull-ups at L = 0.35 um with fingers of the follower's width,",
        "each behind three inverters (the pfet needs an odd chain), on the schematic generator with the",
        "shaper and loads, at the narrowest setting. These are the driver sizing's own transients, which",
        "measure the fifth clock period after the operating point, as the benches do.",
        "",
        "| output stage | output gate area (um2) | " + " | ".join(f"peak at {name} (V)" for name, _, _ in follower_figures) + " |",
        "|---|---|" + "---|" * len(follower_figures),
    ]
    for label, area, figures in rows:
        lines.append(f"| {label} | {area:.1f} | " + " | ".join(f"{peak:.3f}" for _, peak, _ in figures) + " |")
    better = [(label, area) for label, area, figures in rows[1:]
              if min(peak for _, peak, _ in figures) > follower_lowest]
    verdict = (f"The follower's lowest peak is {follower_lowest:.3f} V against the aimed {aim:.2f} V"
               f" ({'reached' if follower_lowest >= aim else 'not reached'}).")
    if better:
        verdict += " " + " ".join(f"The {label} gives a higher lowest peak, at {area / follower_area:.1f} times the"
                                  f" follower's gate area." for label, area in better)
    verdict += (" The follower is kept, because it reaches the aim with the smallest output gate, and a larger"
                " output gate loads the pre-driver more." if follower_lowest >= aim else
                " The follower does not reach the aim here, so the pull-up must be weighed again.")
    return lines + ["", verdict, ""]


# wire resistance, tried on the narrowest setting alone because the whole benches take too long
RC_CORNERS = ["ss_hot", "ss_cold", "ff_cold", "ss_cold_rclow"]
RC_BENCH = "narrowest"


def resistance_config(parasitics):
    """A copy of the sign-off configuration with the top cell at the given parasitics; the narrowest
    bench is run from it."""
    text = Path(CONFIG).read_text()
    top = 'name = "pulsegen"\nschematic = "netlist/pulsegen.spice"'
    if text.count(top) != 1 or text.count('parasitics = "c"') != 1:
        raise MeasureError(f"{CONFIG} no longer has one top cell with parasitics = \"c\"")
    text = text.replace('parasitics = "c"', f'parasitics = "{parasitics}"')
    config = OUT / f"resistance_{parasitics}.toml"
    config.write_text(text)
    return config


def compare_resistance(cores):
    """Narrowest FWHM and peak at RC_CORNERS on the top cell extracted with and without wire resistance."""
    results = {}
    for parasitics in ("c", "rc"):
        config = resistance_config(parasitics)
        folder = OUT / f"resistance_{parasitics}"
        command = sim_command(config, [RC_BENCH], folder, cores, corners=RC_CORNERS)
        done = subprocess.run(command, capture_output=True, text=True)
        finished(command, done)
        for corner in RC_CORNERS:
            time, (out, _, _) = read_wrdata(folder / "spec" / RC_BENCH / corner / "narrowest.txt", 3)
            results[(parasitics, corner)] = period_impulse(time, out, benches.SETTLED, specification.load(SPEC).vdd)
    return results


def resistance_lines(results, bounds=None):
    """The narrowest setting on both extractions, and which rows the figures with wire resistance
    would miss, from the limits in bounds."""
    lines = [
        "## Wire resistance",
        "",
        "The sign-off benches run on the top cell extracted with capacitance only. The narrowest setting",
        "alone was run on both extractions of the top cell, the second with Magic's wire resistance.",
        "",
        "| corner | FWHM, C only (ns) | FWHM, R and C (ns) | peak, C only (V) | peak, R and C (V) |",
        "|---|---|---|---|---|",
    ]
    for corner in RC_CORNERS:
        c, rc = results[("c", corner)], results[("rc", corner)]
        lines.append(f"| {corner} | {c['fwhm'] * 1e9:.3f} | {rc['fwhm'] * 1e9:.3f} | {c['peak']:.3f} | {rc['peak']:.3f} |")
    lines.append("")
    if bounds is not None:
        checks = [("fwhm_narrowest_ns", "the narrowest FWHM", "fwhm", 1e9, "ns"), ("peak_lowest_v", "the lowest peak", "peak", 1.0, "V")]
        misses, hidden = [], False
        for name, label, key, scale, unit in checks:
            least, greatest = bounds[name]
            for corner in RC_CORNERS:
                value = results[("rc", corner)][key] * scale
                alone = results[("c", corner)][key] * scale
                if not holds(value, least, greatest):
                    kept = holds(alone, least, greatest)
                    hidden = hidden or kept
                    misses.append(f"{label} at {corner} is {value:.3f} {unit} against {limit_text(least, greatest)}"
                                  f" ({alone:.3f} {unit} with capacitance only, which {'holds' if kept else 'misses too'})")
        if misses:
            tail = ", so the capacitance-only sign-off passes a row that the extraction with resistance fails" if hidden else ""
            lines += ["With wire resistance " + "; ".join(misses) + tail + ".", ""]
        else:
            lines += ["With wire resistance both figures still hold their rows at these corners.", ""]
    return lines


def areas(path):
    """Cell areas from a signoff run's report."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no signoff report {path}; run signoff run {CONFIG} first")
    figures = json.loads(path.read_text()).get("figures", {})
    missing = [cell for cell in CELLS if f"{cell}.area_um2" not in figures]
    if missing:
        raise MeasureError(f"{path} has no area for {', '.join(missing)}")
    return {cell: figures[f"{cell}.area_um2"] for cell in CELLS}


def report(schematic, extracted, area, commit, bounds, stages=None, aim=None, resistance=None):
    lines = [
        "# pulsegen at the load",
        "",
        "The whole generator drives 50 ohm in parallel with 1 pF at `out` and at `mono`. The `range` bench",
        "runs codes 0 and 15 with vctrl at 0, VDD/2 and VDD, each from its operating point into periodic",
        "steady state, and gives the narrowest and widest FWHM at `out`, the lowest peak and the largest",
        "impulse count of the six settings over the fifth clock period. The `supply` bench averages the VDD",
        "current over the fifth period at the widest setting and at the narrowest and gives the larger. The",
        "`mono` bench takes the monocycle at `mono` at the narrowest setting over the fifth period.",
        "",
        f"Made by `python -m imatun.pulsegen.rangereport`, which runs `signoff sim {CONFIG} {' '.join(BENCHES)}` on the",
        f"extracted cells and with `--schematic`, at commit {commit}. The areas are from the last",
        f"`signoff run {CONFIG}`.",
        "",
    ]
    for bench, rows in BENCHES.items():
        for name, label, form in rows:
            least, greatest = bounds[name]
            lines += [f"## {label}", "", f"Limit: {limit_text(least, greatest)}.", "",
                      "| corner | schematic | extracted | extracted holds |", "|---|---|---|---|"]
            for corner in CORNERS:
                value = extracted[corner][name]
                verdict = "yes" if holds(value, least, greatest) else "no"
                lines.append(f"| {corner} | {form.format(schematic[corner][name])} | {form.format(value)} | {verdict} |")
            lines.append("")
    lines += ["## Area", "", "| cell | area (um2) |", "|---|---|"]
    lines += [f"| {cell} | {area[cell]:.0f} |" for cell in CELLS]
    _, most = bounds["area_um2"]
    lines += ["", f"The top cell's area limit is {most:g} um2 ({'met' if holds(area['pulsegen'], None, most) else 'not met'}).", ""]
    if stages is not None:
        lines += stage_lines(stages, aim)
    if resistance is not None:
        lines += resistance_lines(resistance, bounds)
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0] if argv else "reports/pulsegen_range.md")
    try:
        bounds = limits()
        area = areas(Path("build/signoff/pulsegen/report.json"))
        block = specification.load("specs/pulsegen.toml")
        sizing = json.loads(Path("sizing/pulsegen.json").read_text())
        runs = OUT / "stages"
        runs.mkdir(parents=True, exist_ok=True)
        stages = compare_stages(block, sizing, runs)
        schematic = simulate(True, 4)
        extracted = simulate(False, 4)
        resistance = compare_resistance(len(RC_CORNERS))
    except MeasureError as error:
        print(f"rangereport: {error}", file=sys.stderr)
        return 1
    target.write_text(report(schematic, extracted, area, revision(), bounds, stages, block.driver["peak_aim"], resistance))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
