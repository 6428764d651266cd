"""The clock split's supply and spread study, written to reports/pulsegen_reference.md."""

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .. import netlist, spec as specification
from ..errors import ImatunError, MeasureError
from ..measure import supply_coefficient, trim_steps
from ..revision import revision
from ..runner import run, run_many
from . import clock, legs, pair, sizing as sizer
from .pair import Setting
from .pelgrom import bias_point_job, pelgrom, unit_spread_job

CONFIG = "signoff/pulsegen.toml"
SIGNOFF_CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 85), "ff_cold": ("ff", -40), "ff_hot": ("ff", 85)}
SAMPLES = 20
MC_CORNERS = ("tt", "ss_hot")
COMMAND = "python -m imatun.pulsegen.study"


def without_share(text):
    """The bias with the share pfet taken out: the resistor into the diode alone."""
    blocks = text.split("\n\n")
    kept = [block for block in blocks if not re.match(r"xshare(_\d+)?\n", block)]
    if len(kept) == len(blocks):
        raise ImatunError("the bias netlist has no share device to take out")
    return "\n\n".join(kept)


def plain_inverter(text):
    """The sense stage turned into a plain inverter: the load pfet's gate moved from vbp to s."""
    changed = re.sub(r"(xsense_load(?:_\d+)?\n\+ n1) vbp ", r"\1 s ", text)
    if changed == text:
        raise ImatunError("the netlist has no sense load to turn into an inverter")
    return changed


def topologies(sizing):
    bias = netlist.spice("pulsegen_bias", sizing)
    delay = netlist.spice("pulsegen_delay", sizing)
    ref = netlist.spice("pulsegen_ref", sizing)
    plain = {"pulsegen_delay": plain_inverter(delay), "pulsegen_ref": plain_inverter(ref)}
    return {
        "resistor alone, plain first inverter": {"pulsegen_bias": without_share(bias), **plain},
        "resistor and share, plain first inverter": plain,
        "resistor alone, sense stage": {"pulsegen_bias": without_share(bias)},
        "resistor and share, sense stage (kept)": {},
    }


def settings_for(block, wide=True):
    code = block.design["trim_code"]
    trim = block.design["vctrl_trim"]
    low, high = 1 - block.vdd_shift, 1 + block.vdd_shift
    out = {}
    for label, value in (("c0", 0), ("ctrim", code), ("c15", 15)):
        out[label] = Setting(value, trim)
        out[label + "lo"] = Setting(value, trim, low)
        out[label + "hi"] = Setting(value, trim, high)
    if wide:
        out["c1"] = Setting(1, trim)
        out["wide"] = Setting(15, block.vdd)
        for index in range(2, 15):
            if index != code:
                out[f"c{index}"] = Setting(index, trim)
    return out


def transients(block, sizing, corners, settings, runs_dir, prefix, texts=None, missing=False):
    """Widths by (corner, setting); with missing, a setting without an impulse gives None."""
    jobs, keys = [], []
    for corner in corners:
        for tag, setting in settings.items():
            jobs.append(pair.job(f"{prefix}_{corner.tag}_{tag}", sizing, corner, {tag: setting}, block.vdd,
                                 sizer.WIRING, texts=texts))
            keys.append((corner, tag))
    run_many(jobs, runs_dir)
    out = {}
    for job, (corner, tag) in zip(jobs, keys):
        try:
            out[(corner, tag)] = pair.widths(Path(runs_dir) / job.name, {tag: settings[tag]}, block.vdd)[tag]["width"]
        except MeasureError:
            if not missing:
                raise
            out[(corner, tag)] = None
    return out


def coefficients(block, widths, corner):
    """k_W at codes 0, trim and 15; None where a setting gave no impulse."""
    low, high = block.vdd * (1 - block.vdd_shift), block.vdd * (1 + block.vdd_shift)
    out = {}
    for code in ("c0", "ctrim", "c15"):
        pair_widths = (widths[(corner, code + "lo")], widths[(corner, code + "hi")])
        out[code] = None if None in pair_widths else supply_coefficient(*pair_widths, low, high)
    return out


def signed(value):
    return "no impulse" if value is None else f"{value:+.2f}"


def parse_spread(text, corner, names):
    """Each figure's least, greatest and sigma over the samples, from signoff sim's summary line
    'pair CORNER mismatch: name=least..greatest(sigma s), ...'; a figure equal in every sample is
    printed as name=value."""
    lines = [line for line in text.splitlines() if line.startswith(f"pair {corner} mismatch:")]
    if len(lines) != 1:
        raise MeasureError(f"expected one mismatch summary of pair at {corner}, found {len(lines)}")
    spread = {}
    for item in re.split(r",\s*(?=\w+=)", lines[0].split(":", 1)[1].strip()):
        number = r"[-+0-9.eE]+"
        ranged = re.fullmatch(rf"(\w+)=({number})\.\.({number})\(sigma ({number})\)", item.strip())
        single = re.fullmatch(rf"(\w+)=({number})", item.strip())
        if ranged:
            spread[ranged.group(1)] = tuple(float(ranged.group(k)) for k in (2, 3, 4))
        elif single:
            value = float(single.group(2))
            spread[single.group(1)] = (value, value, 0.0)
        else:
            raise MeasureError(f"pair {corner}: cannot read {item.strip()!r}")
    missing = [name for name in names if name not in spread]
    if missing:
        raise MeasureError(f"the mismatch summary of pair at {corner} has no {', '.join(missing)}")
    return spread


def mismatch(corner):
    command = ["signoff", "sim", CONFIG, "pair", "--corner", corner, "--samples", str(SAMPLES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return parse_spread(done.stdout, corner, ["width_trim_ns", "width_slowest_ns", "impulse_count"])


SENSITIVITY_SAMPLES = 24


def enlarged(sizing, roles, factor=2):
    """The sizing with the delay cell's and reference's given roles factor times as wide and long."""
    out = json.loads(json.dumps(sizing))
    for cell in ("pulsegen_delay", "pulsegen_ref"):
        devices = out["cells"][cell]["devices"]
        for role in roles:
            devices[role] = dict(devices[role], w=round(devices[role]["w"] * factor, 2), l=round(devices[role]["l"] * factor, 2))
    if "sense_load" in roles:
        bias = out["cells"]["pulsegen_bias"]["devices"]
        bias["pdiode"] = dict(bias["pdiode"], w=round(bias["pdiode"]["w"] * factor, 2), l=round(bias["pdiode"]["l"] * factor, 2))
    return out


def schematic_spread(block, sizing, corner, runs_dir, prefix):
    """sigma_W at the trim code over independent mismatch draws of the schematic pair."""
    setting = {"trim": Setting(block.design["trim_code"], block.design["vctrl_trim"])}
    jobs = []
    for seed in range(1, SENSITIVITY_SAMPLES + 1):
        job = pair.job(f"{prefix}_{seed}", sizing, corner, setting, block.vdd, sizer.WIRING)
        job.deck = job.deck.replace(".param MC_MM_SWITCH=0", f".param MC_MM_SWITCH=1\n.option seed={seed}")
        jobs.append(job)
    run_many(jobs, runs_dir)
    widths = [pair.widths(Path(runs_dir) / job.name, setting, block.vdd)["trim"]["width"] for job in jobs]
    if len(set(widths)) < 2:
        raise MeasureError("the mismatch draws gave one width; the seed did not reach the models")
    return float(np.std(widths)), float(np.mean(widths))


def ns(value):
    return f"{value * 1e9:.3f}"


def budget_rows(budget, code, sigma_trim, sigma_narrow, found, nominal):
    """The width targets as (target, figure, budget, met), from the (width, corner) pairs in found and
    the trim code's width at tt, 27 C; met is None for a row without a verdict."""
    narrowest_limit = 0.5e-9 - 3 * sigma_narrow - 0.03e-9
    code0_limit = 0.85e-9 - 3 * sigma_trim
    code15_limit = 0.75e-9 + 3 * sigma_trim
    narrowest, widest, reach, step = (found[key] for key in ("narrowest", "widest", "code 15", "step"))
    return [
        ("narrowest at the slowest corner (R13)", f"{ns(narrowest[0])} ns at {narrowest[1].name}",
         f"at most 0.5 ns less 3 sigma_W less 0.03 ns = {ns(narrowest_limit)} ns (measured sigma_W)",
         narrowest[0] <= narrowest_limit),
        ("widest at the fastest corner (R13)", f"{ns(widest[0])} ns at {widest[1].name}",
         f"at least {ns(budget['widest'])} ns", widest[0] >= budget["widest"]),
        ("code 0 at the slowest corner (R15)", f"{ns(narrowest[0])} ns at {narrowest[1].name}",
         f"at most 0.85 ns less 3 sigma_W = {ns(code0_limit)} ns", narrowest[0] <= code0_limit),
        ("code 15 at the fastest corner (R15)", f"{ns(reach[0])} ns at {reach[1].name}",
         f"at least 0.75 ns plus 3 sigma_W = {ns(code15_limit)} ns", reach[0] >= code15_limit),
        ("largest trim step (R15)", f"{ns(step[0])} ns at {step[1].name}", f"at most {ns(budget['step'])} ns",
         step[0] <= budget["step"]),
        ("code " + str(code) + " width at tt, 27 C", f"{ns(nominal)} ns", "0.800 ns", None),
    ]


def report(block, sizing, data, commit):
    corners = block.corners()
    paired = [corner for corner in corners if not corner.crossing]
    code = block.design["trim_code"]
    widths = data["kept"]
    lines = [
        "# Clock split: bias, reference path and supply study",
        "",
        "The clock is buffered once in `pulsegen_ref` and then split. The reference path discharges",
        "its starved node through a fixed set of unit legs and drives five stages to node B; the delay",
        "cell discharges its own starved node through the base legs, the trim legs that the code",
        "turns on and the vctrl leg, and drives two stages to node A. The NOR is high from A falling",
        "to B rising, so the impulse width is the reference's delay less the delay cell's. Both",
        "starved nodes swing from VDD down to the switching point of their first stage, and both sets",
        "of legs are copies of the unit diode in `pulsegen_bias`, so the two delays follow one law.",
        "",
        "Three things set how that law moves with VDD. The legs carry the diode's current, which",
        "`pulsegen_bias` makes from two shares: (VDD - VGS)/R1 through the bias resistor and a share",
        "that does not grow with VDD, VGS/R2, which a small loop (the compare pair against a copy of",
        "the diode, and a pfet into R2) forces across the share resistor and mirrors into the diode.",
        "The first stage behind each starved node is a sense stage, an nfet against a pfet current",
        "source biased from vbp, so it switches where the nfet carries that current, which the sizing",
        "places 0.1 V above the diode's VGS at every corner; a plain inverter there switches at a point that the pfet sets",
        "at ss and -40 C and the nfet elsewhere. And the reference's three extra inverters add what the",
        "sizing estimates at 0.17 ns, which shrinks with VDD as an inverter delay does. The share is sized so that the",
        "starved delays grow with VDD just enough to cancel those inverters at the trim width.",
        "",
        "The bias has no second operating point: R1 always feeds the diode, and the loop's compare",
        "pair takes its reference current from the diode, so there is no start-up circuit. The",
        "`startup` bench ramps VDD from 0 V in 10 ns and in 10 us at every sign-off corner and finds",
        "vbias and vbp at their operating points 5 us later.",
        "",
        f"Every figure below comes from `{COMMAND}` at commit {commit}. Widths are from transients of",
        "the schematic cells with the extracted wiring on the starved and tail nodes added (the",
        "sizing's WIRING), at VCTRL_TRIM = "
        f"{sizing['vctrl_trim']:g} V unless a row says otherwise. The mismatch figures are from",
        f"`signoff sim {CONFIG} pair --samples {SAMPLES}` on the extracted cells.",
        "The study's own transients measure in periodic steady state, as the sign-off benches do: four",
        "whole clock periods pass from the operating point and the fifth is measured.",
        "",
        "## Bias topologies tried",
        "",
        "The four combinations of bias and first stage were run with the kept device sizes; taking",
        "out the share leaves the resistor into the diode alone (design-review R14), and moving the",
        "sense load's gate from vbp to the starved node makes the sense stage a plain inverter.",
        "The table gives k_W = d ln W / d ln VDD from widths at 0.95 and 1.05 times VDD.",
        "",
        "| topology | corner | k_W code 0 | k_W code " + str(code) + " | k_W code 15 |",
        "|---|---|---|---|---|",
    ]
    for name, table in data["topologies"].items():
        for label, (process, temp) in SIGNOFF_CORNERS.items():
            k = table[block.corner(process, temp)]
            lines.append(f"| {name} | {label} | {signed(k['c0'])} | {signed(k['ctrim'])} | {signed(k['c15'])} |")
    worst_trim = {}
    for name, table in data["topologies"].items():
        values = [k["ctrim"] for k in table.values()]
        worst_trim[name] = None if None in values else max(abs(v) for v in values)
    ranked = sorted((value, name) for name, value in worst_trim.items() if value is not None)
    lines += [
        "",
        "Over the five sign-off corners the largest |k_W| at the trim code is "
        + ", ".join(f"{value:.2f} for {name}" for value, name in ranked)
        + (", and " + ", ".join(name for name, value in worst_trim.items() if value is None) + " gave no impulse at some corner"
           if any(value is None for value in worst_trim.values()) else "")
        + ". Without the share the leg current rises as VDD/(VDD - VGS), faster than the swing,",
        "so the width falls with VDD. A plain first inverter switches where its pfet and nfet balance,",
        "which at ss and -40 C sits near VDD less the pfet threshold, so its swing follows neither VDD",
        "nor the diode. The kept topology is the sense stage with the share.",
        "",
        "## Supply coefficient of the kept design",
        "",
        f"k_W at codes 0, {code} and 15, with budget |k_W| <= {block.design['shift_budget']:g}.",
        "",
        "| corner | code 0 | code " + str(code) + " | code 15 |",
        "|---|---|---|---|",
    ]
    misses = []
    for corner in corners:
        k = coefficients(block, widths, corner)
        lines.append(f"| {corner.name} | {k['c0']:+.2f} | {k['ctrim']:+.2f} | {k['c15']:+.2f} |")
        for label, value in k.items():
            if abs(value) > block.design["shift_budget"]:
                misses.append((corner, label, value))
    worst = {label: max((abs(coefficients(block, widths, c)[label]), c) for c in corners) for label in ("c0", "ctrim", "c15")}
    lines += [
        "",
        "The largest |k_W| is "
        + ", ".join(f"{value:.2f} at code {label.replace('ctrim', str(code)).replace('c', '')} ({corner.name})"
                    for label, (value, corner) in worst.items())
        + ".",
        "",
        "## Widths, trim step and range",
        "",
        f"Code 0 at vctrl 0 is the narrowest setting; code 15 with vctrl at VDD the widest. The step is the",
        "largest between neighbouring codes, which is the first one because the delay goes as 1/I.",
        "",
        "| corner | narrowest (ns) | code " + str(code) + " (ns) | code 15 (ns) | widest (ns) | largest step (ns) |",
        "|---|---|---|---|---|---|",
    ]
    step_at = {}
    for corner in corners:
        codes = [widths[(corner, "c0" if c == 0 else "ctrim" if c == code else "c15" if c == 15 else f"c{c}")]
                 for c in range(16)]
        steps = trim_steps(codes)
        step_at[corner] = max(steps)
        lines.append(f"| {corner.name} | {ns(codes[0])} | {ns(codes[code])} | {ns(codes[15])} | "
                     f"{ns(widths[(corner, 'wide')])} | {ns(max(steps))} |")
    trim = {corner: widths[(corner, "ctrim")] for corner in corners}
    paired_trim = [trim[c] for c in paired]
    narrowest = max((widths[(c, "c0")], c) for c in paired)
    widest = min((widths[(c, "wide")], c) for c in paired)
    step = max((step_at[c], c) for c in paired)
    reach = min((widths[(c, "c15")], c) for c in paired)
    lines += [
        "",
        f"At code {code} the width spreads from {ns(min(paired_trim))} to {ns(max(paired_trim))} ns over the corners paired",
        f"as at sign-off, a ratio of {max(paired_trim) / min(paired_trim):.2f}, and from {ns(min(trim.values()))} to",
        f"{ns(max(trim.values()))} ns ({max(trim.values()) / min(trim.values()):.2f}) with the crossing corners, where the",
        "resistors and capacitors go the other way from the transistors (second review, case 2).",
        f"s, the slow-to-fast ratio of the reference's starved delay from the DC leg currents, is {data['s_paired']:.2f}",
        f"over the paired corners and {data['s_all']:.2f} with the crossings.",
        "",
    ]
    sigma = data["sigma"]
    sigma_trim = max(entry["trim"] for entry in sigma.values())
    sigma_narrow = max(entry["narrowest"] for entry in sigma.values())
    found = {"narrowest": narrowest, "widest": widest, "code 15": reach, "step": step}
    rows = budget_rows(block.budgets(), code, sigma_trim, sigma_narrow, found, trim[block.corner("tt", 27)])
    lines += ["| target | figure | budget | |", "|---|---|---|---|"]
    for name, figure, limit, good in rows:
        lines.append(f"| {name} | {figure} | {limit} | {'' if good is None else 'met' if good else 'not met'} |")
    lines += [
        "",
        "## Mismatch",
        "",
        f"{SAMPLES} samples of the extracted pair at each corner, with the sigma that signoff prints. The hand estimate adds, for each path, its",
        "legs' current mismatch (one unit's, measured from independent draws of the kit's mismatch model",
        "at the diode's gate voltage, over the square root of the path's unit count) and its sense stage's",
        "switching-point mismatch over the swing; the shared diode scales both delays together.",
        "",
        "| corner | setting | sigma_W, samples (ns) | hand estimate (ns) | ratio | samples' range (ns) |",
        "|---|---|---|---|---|---|",
    ]
    for label, entry in sigma.items():
        for setting, key in (("trim point", "trim"), ("narrowest", "narrowest")):
            measured = entry[key]
            estimate = entry[key + "_estimate"]
            least, greatest = entry[key + "_range"]
            lines.append(f"| {label} | {setting} | {ns(measured)} | {ns(estimate)} | {measured / estimate:.2f} | "
                         f"{least:.3f} to {greatest:.3f} |")
    counts = [entry["count"] for entry in sigma.values()]
    lines += [
        "",
        f"Every sample gave {max(counts)} impulse{'s' if max(counts) > 1 else ''} in a whole period at most. The",
        f"unit leg's current varies by {100 * data['draws']['tt']['sigma_unit']:.2f} % (one sigma) and the sense stage's",
        f"switching point by {1e3 * data['draws']['tt']['sigma_switch']:.1f} mV at tt.",
        "",
    ]
    disagree = [label for label, entry in sigma.items() for key in ("trim", "narrowest")
                if not 1 / 1.5 <= entry[key] / entry[key + "_estimate"] <= 1.5]
    lines += [
        f"To see where the rest comes from, {SENSITIVITY_SAMPLES} mismatch draws of the schematic pair at tt,",
        f"27 C give sigma_W at code {code} with parts of the starved stage enlarged:",
        "",
        "| starved stage | sigma_W (ns) | mean width (ns) |",
        "|---|---|---|",
    ]
    for name, (spread, mean) in data["sensitivity"].items():
        lines.append(f"| {name} | {ns(spread)} | {ns(mean)} |")
    lines.append("")
    if disagree:
        sized = data["sensitivity"]["as sized"][0]
        changes = [(name, 100 * (spread / sized - 1)) for name, (spread, _) in data["sensitivity"].items()
                   if name != "as sized"]
        lines += [
            "The hand estimate and the samples differ by more than a factor of 1.5 at "
            + ", ".join(sorted(set(disagree))) + ". The estimate holds only the legs and the sense",
            "stage. Enlarging parts of the starved stage moves the schematic's sigma_W by "
            + " and ".join(f"{change:+.0f} % ({name})" for name, change in changes) + ",",
            "so none of them closes the gap, and the source of the rest has not been found.",
            "",
        ]
    lines += ["## Targets missed", ""]
    if misses:
        lines.append("The supply coefficient misses |k_W| <= "
                     f"{block.design['shift_budget']:g} at " + ", ".join(
                         f"code {label.replace('ctrim', str(code)).replace('c', '')} at {corner.name} ({value:+.2f})"
                         for corner, label, value in misses) + ".")
        lines += [
            "At code 0 the width is at its narrowest, and the reference's three extra inverters make",
            "up a third of it; their delay falls with VDD twice as fast as the width may move, and a",
            "share that cancels them there would overshoot at code 15.",
        ]
        if not any(label == "ctrim" for _, label, _ in misses):
            lines.append("The trim code, which the specification's supply-shift row measures, stays within the budget.")
        lines.append("")
    failed = [name for name, _, _, good in rows if good is False]
    if failed:
        lines.append("Width targets not met: " + "; ".join(failed) + ". The figures above are the best the sizing found.")
        lines.append("")
    if not misses and not failed:
        lines += ["None.", ""]
    return "\n".join(lines)


def collect(block, sizing, runs_dir):
    corners = block.corners()
    leg_jobs = [legs.leg_job(f"study_legs_{c.tag}", c, block.vdd, sizing, netlist.spice("pulsegen_bias", sizing))
                for c in corners]
    legs_at = dict(zip(corners, map(sizer.probe_results, run_many(leg_jobs, runs_dir))))
    rows = sizer.predict(block, sizing, legs_at)
    t_b = {c: rows[c]["t_b"] for c in corners}
    paired = [c for c in corners if not c.crossing]
    data = {
        "s_paired": max(t_b[c] for c in paired) / min(t_b[c] for c in paired),
        "s_all": max(t_b.values()) / min(t_b.values()),
        "kept": transients(block, sizing, corners, settings_for(block), runs_dir, "study"),
        "topologies": {},
    }
    signoff = [block.corner(*place) for place in SIGNOFF_CORNERS.values()]
    for index, (name, texts) in enumerate(topologies(sizing).items()):
        found = transients(block, sizing, signoff, settings_for(block, wide=False), runs_dir, f"topology{index}", texts,
                           missing=True)
        data["topologies"][name] = {c: coefficients(block, found, c) for c in signoff}
    nominal = block.corner("tt", 27)
    variants = {
        "as sized": sizing,
        "keeper, clamp and switch at four times the area": enlarged(sizing, ("keeper", "clamp", "switch")),
        "sense stage at four times the area": enlarged(sizing, ("sense", "sense_load")),
    }
    data["sensitivity"] = {name: schematic_spread(block, variant, nominal, runs_dir, f"spread{index}")
                           for index, (name, variant) in enumerate(variants.items())}
    data["draws"], data["sigma"] = {}, {}
    for label in MC_CORNERS:
        corner = block.corner(*SIGNOFF_CORNERS[label])
        point = run(bias_point_job(block, sizing, corner), runs_dir)
        draw = run(unit_spread_job(block, sizing, corner, point), runs_dir)
        data["draws"][label] = draw
        spread = mismatch(label)
        leg = legs_at[corner]
        data["sigma"][label] = {
            "trim": spread["width_trim_ns"][2] * 1e-9,
            "trim_range": spread["width_trim_ns"][:2],
            "trim_estimate": pelgrom(block, sizing, leg, draw, block.design["trim_code"])[0],
            "narrowest": spread["width_slowest_ns"][2] * 1e-9,
            "narrowest_range": spread["width_slowest_ns"][:2],
            "narrowest_estimate": pelgrom(block, sizing, leg, draw, 0)[0],
            "count": int(spread["impulse_count"][1]),
        }
    return data


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0] if argv else "reports/pulsegen_reference.md")
    try:
        # imatun.clock writes its own section into this report, so it is carried over
        kept = clock.section(target.read_text()) if target.is_file() else None
        block = specification.load("specs/pulsegen.toml")
        sizing = json.loads(Path("sizing/pulsegen.json").read_text())
        data = collect(block, sizing, Path("build/study"))
    except ImatunError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    text = report(block, sizing, data, revision())
    target.write_text(text if kept is None else clock.replace_section(text, kept))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
