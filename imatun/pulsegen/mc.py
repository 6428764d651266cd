"""imatun mc: fixed-seed mismatch samples of the extracted generator, each trimmed on its own."""

import re
import time
from pathlib import Path

import numpy as np

from .. import netlist
from ..errors import MeasureError
from ..measure import worst
from ..runner import Job, run, run_many, workers
from ..trim import reaching, trimmed
from . import benches, legs
from .loadpost import code_widths, range_figures
from .pelgrom import bias_point_job, pelgrom, unit_spread_job
from .rangereport import limit_text
from .sizing import probe_results
from .trimtable import deck

# (label, process, temperature) of the runs in every sample
TRIMS = (("tt", "tt", 27), ("ff_cold", "ff", -40))
RANGES = (("ss_hot", "ss", 85), ("ff_cold", "ff", -40))
MSB = 8


def sample_jobs(block, sizing, netlist_file, seed):
    """The trim and range runs of one mismatch sample, all drawn with the same seed."""
    jobs = {}
    for label, process, temp in TRIMS:
        corner = block.corner(process, temp)
        jobs[("trim", label)] = Job(f"mc_{seed:04d}_trim_{label}", deck(
            f"imatun mc trim at {corner.name}, seed {seed}", corner, block.vdd, netlist_file,
            benches.trim_deck(sizing), seed))
    for label, process, temp in RANGES:
        corner = block.corner(process, temp)
        jobs[("range", label)] = Job(f"mc_{seed:04d}_range_{label}", deck(
            f"imatun mc range at {corner.name}, seed {seed}", corner, block.vdd, netlist_file,
            benches.range_deck(sizing), seed))
    return jobs


def nominal_jobs(block, sizing, netlist_file):
    """The trim runs without mismatch, whose codes the samples' spread is taken at, and the range
    runs without mismatch that the samples are set beside."""
    jobs = {}
    for kind, runs, bench in (("trim", TRIMS, benches.trim_deck), ("range", RANGES, benches.range_deck)):
        for label, process, temp in runs:
            corner = block.corner(process, temp)
            jobs[(kind, label)] = Job(f"mc_nominal_{kind}_{label}", deck(
                f"imatun mc {kind} at {corner.name}, no mismatch", corner, block.vdd, netlist_file, bench(sizing)))
    return jobs


def sample_figures(runs_dir, jobs, target, nominal_codes, seed, supply):
    """Trimmed code and width and the width at the nominal code at each trim corner, and the range
    figures at each range corner. A sample whose target lies beyond its codes' reach keeps the end
    code's width and counts as a miss."""
    figures = {"seed": seed}
    for label, _, _ in TRIMS:
        widths, settle = code_widths(Path(runs_dir) / jobs[("trim", label)].name, supply)
        code, width, short = reaching(widths, target)
        figures[f"trim_{label}"] = {"code": code, "width": width, "error": width - target, "short": short,
                                    "settle": settle, "at_nominal": widths[nominal_codes[label]]}
    for label, _, _ in RANGES:
        try:
            figures[f"range_{label}"] = range_figures(Path(runs_dir) / jobs[("range", label)].name, supply)
        except MeasureError as error:
            raise MeasureError(f"range at {label}, seed {seed}: {error}") from None
    return figures


def pelgrom_estimate(block, sizing, runs_dir, code):
    """The study's hand estimate of sigma_W at a code at tt, 27 C, from the legs' and sense stage's
    mismatch draws."""
    corner = block.corner("tt", 27)
    leg = probe_results(run(legs.leg_job("mc_legs_tt", corner, block.vdd, sizing,
                                         netlist.spice("pulsegen_bias", sizing)), runs_dir))
    point = run(bias_point_job(block, sizing, corner), runs_dir)
    draw = run(unit_spread_job(block, sizing, corner, point), runs_dir)
    return pelgrom(block, sizing, leg, draw, code)[0]


def timed(jobs, runs_dir, count, stage):
    start = time.perf_counter()
    run_many(jobs, runs_dir, count, stage=stage)
    return time.perf_counter() - start


def benchmark(block, sizing, netlist_file, seeds, runs_dir, count):
    """Wall time of the samples' tt trim runs on one worker and on count workers, the two in one
    command; both passes must give the same widths."""
    passes = {}
    for label, pool in (("one", 1), ("every", count)):
        jobs = [Job(f"bench_{label}_{seed:04d}", sample_jobs(block, sizing, netlist_file, seed)[("trim", "tt")].deck)
                for seed in seeds]
        seconds = timed(jobs, runs_dir, pool, f"benchmark on {pool} worker" + ("s" if pool > 1 else ""))
        passes[label] = (seconds, [code_widths(Path(runs_dir) / job.name, block.vdd)[0] for job in jobs])
    if passes["one"][1] != passes["every"][1]:
        raise MeasureError("the trim runs gave other widths on one worker than on every core")
    return {"runs": len(seeds), "workers": count, "one_s": passes["one"][0], "every_s": passes["every"][0]}


def run_samples(block, sizing, netlist_file, runs, seed, runs_dir, count=None, bench=False):
    if runs < 2:
        raise MeasureError("a spread needs two samples or more")
    count = count or workers()
    target = block.width["trim_target"]
    nominal = nominal_jobs(block, sizing, netlist_file)
    run_many(list(nominal.values()), runs_dir, count, stage="runs without mismatch")
    nominal_codes = {label: trimmed(code_widths(Path(runs_dir) / nominal[("trim", label)].name, block.vdd)[0],
                                    target, f"{label}, no mismatch")[0] for label, _, _ in TRIMS}
    nominal_range = {label: range_figures(Path(runs_dir) / nominal[("range", label)].name, block.vdd)
                     for label, _, _ in RANGES}
    seeds = list(range(seed, seed + runs))
    per_sample = [sample_jobs(block, sizing, netlist_file, s) for s in seeds]
    seconds = timed([job for jobs in per_sample for job in jobs.values()], runs_dir, count, "mismatch samples")
    samples = [sample_figures(runs_dir, jobs, target, nominal_codes, s, block.vdd) for jobs, s in zip(per_sample, seeds)]
    spread = [sample["trim_tt"]["at_nominal"] for sample in samples]
    if len(set(spread)) < 2:
        raise MeasureError("every sample gave the same width; the seed did not reach the models")
    result = {
        "runs": runs, "seeds": seeds, "workers": count, "seconds": seconds, "target": target,
        "nominal_codes": nominal_codes, "nominal_range": nominal_range, "samples": samples,
        "pelgrom": pelgrom_estimate(block, sizing, runs_dir, nominal_codes["tt"]),
    }
    if bench:
        result["benchmark"] = benchmark(block, sizing, netlist_file, seeds, runs_dir, count)
    return result


def picked(samples, key, figure, pick):
    """(seed, value) of the sample with the least or greatest figure."""
    values = {sample["seed"]: sample[key][figure] for sample in samples}
    return worst(values, pick)


def section(result, limits, command, commit):
    samples = result["samples"]
    runs, seeds = result["runs"], result["seeds"]
    low, high = limits["fwhm_trimmed_ns"]
    lines = [
        f"## {runs} samples, seeds {seeds[0]} to {seeds[-1]}",
        "",
        f"Made by `{command}` at commit {commit}, {result['workers']} workers, {result['seconds']:.0f} s for the samples.",
        "",
        "| trim at | code without mismatch | mean trimmed FWHM (ns) | sigma (ns) | least (ns), seed | greatest (ns), seed | codes chosen | samples above code 7 | samples out of reach | samples outside the limits | largest settle (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for label, _, _ in TRIMS:
        key = f"trim_{label}"
        widths = np.array([sample[key]["width"] for sample in samples]) * 1e9
        codes = [sample[key]["code"] for sample in samples]
        least = picked(samples, key, "width", "least")
        greatest = picked(samples, key, "width", "greatest")
        outside = int(np.count_nonzero((widths < low) | (widths > high)))
        lines.append(
            f"| {label} | {result['nominal_codes'][label]} | {widths.mean():.3f} | {widths.std():.4f} | "
            f"{least[1] * 1e9:.3f}, {least[0]} | {greatest[1] * 1e9:.3f}, {greatest[0]} | {min(codes)} to {max(codes)} | "
            f"{sum(code >= MSB for code in codes)} | {sum(sample[key]['short'] > 0 for sample in samples)} | {outside} | "
            f"{max(sample[key]['settle'] for sample in samples):.3f} |")
    at_nominal = np.array([sample["trim_tt"]["at_nominal"] for sample in samples])
    lines += [
        "",
        f"Untrimmed, at code {result['nominal_codes']['tt']} (the code that tt picks without mismatch), the width spreads by",
        f"sigma_W = {at_nominal.std() * 1e9:.4f} ns over the samples at tt, 27 C, about a mean of {at_nominal.mean() * 1e9:.3f} ns. The",
        f"Pelgrom estimate at that code, from the legs' and the sense stage's mismatch draws (the study's hand",
        f"estimate, which leaves out the rest of the starved stage), is {result['pelgrom'] * 1e9:.4f} ns.",
        "",
        "| range at | figure | limit | without mismatch | worst (seed) | mean | sigma | samples that miss |",
        "|---|---|---|---|---|---|---|---|",
    ]
    rows = (("fwhm_narrowest_ns", "narrowest FWHM (ns)", "greatest", "{:.3f}"),
            ("settle_pct", "largest settle (%)", "greatest", "{:.3f}"),
            ("peak_lowest_v", "lowest peak (V)", "least", "{:.3f}"),
            ("impulse_count", "impulse count in a whole period", "greatest", "{:.0f}"))
    for label, _, _ in RANGES:
        key = f"range_{label}"
        for figure, heading, pick, form in rows:
            least, greatest = limits.get(figure, (None, None))
            seed, value = picked(samples, key, figure, pick)
            values = np.array([sample[key][figure] for sample in samples])
            miss = np.zeros(values.shape, dtype=bool)
            if least is not None:
                miss |= values < least
            if greatest is not None:
                miss |= values > greatest
            limit = limit_text(least, greatest)
            nominal = result["nominal_range"][label][figure]
            lines.append(f"| {label} | {heading} | {limit} | {form.format(nominal)} | {form.format(value)} ({seed}) | "
                         f"{form.format(values.mean())} | {values.std():.3f} | {int(np.count_nonzero(miss))} |")
    lines.append("")
    for label, _, _ in RANGES:
        key, nominal = f"range_{label}", result["nominal_range"][label]
        narrow = 3 * np.std([sample[key]["fwhm_narrowest_ns"] for sample in samples])
        low = 3 * np.std([sample[key]["peak_lowest_v"] for sample in samples])
        lines.append(
            f"At {label}, 3 sigma of the narrowest FWHM over the samples is {narrow:.3f} ns against the "
            f"{limits['fwhm_narrowest_ns'][1] - nominal['fwhm_narrowest_ns']:.3f} ns between the limit and the figure "
            f"without mismatch, and 3 sigma of the lowest peak is {low:.3f} V against "
            f"{nominal['peak_lowest_v'] - limits['peak_lowest_v'][0]:.3f} V.")
    if "benchmark" in result:
        bench = result["benchmark"]
        lines += [
            "",
            f"Speed-up, measured in this run: the {bench['runs']} samples' tt trim runs took {bench['one_s']:.0f} s on one",
            f"worker and {bench['every_s']:.0f} s on {bench['workers']} workers, {bench['one_s'] / bench['every_s']:.2f} times faster, with",
            "the same widths in both passes. This is a benchmark of this machine, not a timed test.",
        ]
    return lines + [""]


HEAD = [
    "# pulsegen mismatch",
    "",
    "Mismatch samples of signoff's extracted top cell (`signoff extract signoff/pulsegen.toml pulsegen`,",
    "wiring capacitance only), drawn by the kit's mismatch models with one fixed seed a sample, the",
    "same seed at every corner of a sample. Each sample runs the trim bench's 16 codes at tt, 27 C and",
    "at ff -40 C, R and C low and is trimmed on its own with the trim lookup, and it runs the range",
    "bench (codes 0 and 15 at vctrl 0, VDD/2 and VDD) at ss 85 C, R and C high and at ff -40 C, R and",
    "C low. Sections made at commit 0021571 or later take every figure in periodic steady state, a",
    "clock period after at least four whole ones, and their settle columns give its change from the",
    "period before. Earlier sections took the first period after the operating point. The limits are",
    "the specification's. One ngspice thread a run.",
    "",
]
SECTION = re.compile(r"^## (\d+) samples")


def report(old, lines, runs):
    """The report with this run's section in place of an earlier one of the same sample count; the
    sections stay in order of their counts."""
    sections = {}
    if old:
        current = None
        for line in old.splitlines():
            match = SECTION.match(line)
            if match:
                current = int(match.group(1))
                sections[current] = []
            if current is not None:
                sections[current].append(line)
    sections[runs] = lines
    body = []
    for count in sorted(sections):
        body += sections[count]
        if body[-1] != "":
            body.append("")
    return "\n".join(HEAD + body).rstrip("\n") + "\n"
