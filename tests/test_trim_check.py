"""The trim table against a plain ngspice deck, and code 0 again after code 15 in one sample."""

import json
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, needs
from imatun.pdk import SPICEINIT, model_library
from imatun.runner import Job, check_log, ngspice, parse_results, run
from imatun.spec import load
from imatun.pulsegen import benches, trimtable
from imatun.pulsegen.loadpost import narrowest_figures, stepped_widths

pytestmark = [needs("ngspice"), needs("magic"), needs("signoff")]

TOLERANCE = 0.02
SEED = 11


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    subprocess.run(["make", "--no-print-directory", "gds"], cwd=ROOT, check=True, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/pulsegen.toml", "pulsegen", "--out", str(folder / "logs"),
                    "--to", str(folder)], cwd=ROOT, check=True, capture_output=True)
    return trimtable.netlist_path(folder / "pulsegen.spice")


def plain_deck(folder, netlist):
    """benches/trim_check.sp as it stands, beside the kit's tt section and the netlist."""
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "models.sp").write_text(f".lib {model_library()} tt\n")
    shutil.copy(netlist, folder / "pulsegen.spice")
    shutil.copy(ROOT / "benches" / "trim_check.sp", folder / "trim_check.sp")
    done = subprocess.run([ngspice(), "-b", "trim_check.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=900)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    check_log(log, "trim_check.sp")
    values = parse_results(log, [f"fwhm_c{code}" for code in range(16)], "trim_check.sp")
    return {code: values[f"fwhm_c{code}"] for code in range(16)}


@pytest.fixture(scope="module")
def widths(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("trimcheck")
    block = load(ROOT / "specs" / "pulsegen.toml")
    sizing = json.loads((ROOT / "sizing" / "pulsegen.json").read_text())
    corner = block.corner("tt", 27)
    # code 0 once more after code 15, in the same transient and the same mismatch draw
    repeated = benches.trim_deck(sizing, codes=[*range(16), 0])
    sample = Job("sample", trimtable.deck(f"trim bench, seed {SEED}", corner, block.vdd, extracted, repeated, SEED))
    with ThreadPoolExecutor(max_workers=3) as pool:
        tool = pool.submit(trimtable.run_table, block, sizing, [corner], block.width["trim_target"], extracted,
                           folder / "tool")
        plain = pool.submit(plain_deck, folder / "plain", extracted)
        drawn = pool.submit(run, sample, folder)
        drawn.result()
        found = stepped_widths(folder / "sample", "trim", 17, block.vdd)
        return {
            "tool": tool.result()[corner][0],
            "plain": plain.result(),
            "sample": {code: found[code][0] for code in range(16)},
            "again": found[16][0],
            "settle": max(change for _, change in found),
        }


def test_each_code_agrees_with_the_plain_deck_within_2_percent(widths):
    tool, plain = widths["tool"], widths["plain"]
    errors = {code: abs(tool[code] / plain[code] - 1) for code in range(16)}
    assert max(errors.values()) <= TOLERANCE, {code: f"{error:.2%}" for code, error in errors.items()}


def test_the_committed_trim_table_holds_at_tt_within_2_percent(widths):
    table = trimtable.read_csv((ROOT / "trim" / "pulsegen.csv").read_text())[("tt", 27.0)]
    errors = {code: abs(table[code] / widths["tool"][code] - 1) for code in range(16)}
    assert max(errors.values()) <= TOLERANCE, {code: f"{error:.2%}" for code, error in errors.items()}


def test_code_0_after_code_15_in_one_sample_gives_the_same_width(widths):
    sample, nominal = widths["sample"], widths["tool"]
    # the sample is a die of its own: its code 0 differs from the nominal one
    assert abs(sample[0] / nominal[0] - 1) > 1e-3
    assert widths["again"] == pytest.approx(sample[0], rel=2e-3)
    assert all(sample[code + 1] > sample[code] for code in range(15))
    assert widths["settle"] < 0.2


@pytest.fixture(scope="module")
def signoff_samples(tmp_path_factory):
    """The narrowest bench's figures in signoff's first two mismatch samples at tt, from its own run
    folders. The short narrowest bench stands for every bench here, because imatun mc writes its trim
    and range decks with the same models, seed and netlist as this one."""
    folder = tmp_path_factory.mktemp("signoff")
    subprocess.run(["make", "--no-print-directory", "gds"], cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run(["signoff", "sim", "signoff/pulsegen.toml", "narrowest", "--corner", "tt", "--samples", "2",
                           "--out", str(folder), "-j", "2"], cwd=ROOT, capture_output=True, text=True)
    # two samples miss the 3-sigma rows at tt, which makes signoff sim exit 1; a run that did not
    # finish leaves no post.log below
    assert done.returncode in (0, 1) and "Not a sign-off" in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    found = {}
    for sample in (1, 2):
        log = (folder / "spec" / "narrowest" / f"tt_sample_{sample}" / "post.log").read_text()
        found[sample] = {name: float(value) for name, value in (line.split(" = ") for line in log.splitlines() if " = " in line)}
    return found


def test_a_sample_of_imatun_mc_is_signoffs_sample_of_the_same_seed(extracted, signoff_samples, tmp_path):
    block = load(ROOT / "specs" / "pulsegen.toml")
    sizing = json.loads((ROOT / "sizing" / "pulsegen.json").read_text())
    corner = block.corner("tt", 27)
    jobs = {seed: Job(f"seed{seed}", trimtable.deck(f"narrowest bench, seed {seed}", corner, block.vdd, extracted,
                                                    benches.narrowest_deck(sizing), seed)) for seed in (1, 2)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda job: run(job, tmp_path), jobs.values()))
    ours = {seed: narrowest_figures(tmp_path / job.name, block.vdd) for seed, job in jobs.items()}
    # two dies: their narrowest widths differ far more than the tolerance below
    assert abs(ours[1]["fwhm_ns"] / ours[2]["fwhm_ns"] - 1) > 1e-2
    for seed in (1, 2):
        for name in ("fwhm_ns", "peak_v"):
            assert ours[seed][name] == pytest.approx(signoff_samples[seed][name], rel=1e-4)
