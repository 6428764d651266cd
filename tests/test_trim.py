import math

import numpy as np
import pytest

from conftest import CASES, ROOT
from imatun import cli, loadpost, trimtable
from imatun.benches import TRIM_STOP
from imatun.errors import MeasureError, SpecError
from imatun.spec import load
from imatun.trim import lookup, reach

OPEN = loadpost.OPEN


def rising(first=0.3, step=0.07):
    return {code: first + step * code for code in range(16)}


# the lookup

def test_nearest_code():
    assert lookup(rising(), 0.8) == 7  # 0.79 against 0.86
    assert lookup(rising(), 0.83) == 8  # 0.86 is 0.03 away, 0.79 is 0.04
    assert lookup(rising(), 0.3) == 0
    assert lookup(rising(), 0.3 + 0.07 * 15) == 15


def test_a_tie_goes_to_the_narrower_width_in_both_orders():
    # 0.5 and 1.0 lie 0.25 either side of 0.75, both exact in binary
    widths = {code: 0.25 + code for code in range(16)}
    widths[3], widths[4] = 0.5, 1.0
    assert lookup(widths, 0.75) == 3
    widths[3], widths[4] = 1.0, 0.5
    assert lookup(widths, 0.75) == 4


def test_unequal_widths_in_both_orders():
    widths = {code: 0.1 + code for code in range(16)}
    widths[5], widths[9] = 0.70, 0.76
    assert lookup(widths, 0.74) == 9
    widths[5], widths[9] = 0.76, 0.70
    assert lookup(widths, 0.74) == 5


def test_a_target_just_outside_the_reach_fails():
    widths = rising()
    low, high = reach(widths)
    assert lookup(widths, low) == 0 and lookup(widths, high) == 15
    for target in (low * (1 - 1e-6), high * (1 + 1e-6)):
        with pytest.raises(MeasureError, match="outside"):
            lookup(widths, target)


def test_a_missing_code_fails():
    widths = rising()
    del widths[11]
    with pytest.raises(MeasureError, match="code 11"):
        lookup(widths, 0.8)


@pytest.mark.parametrize("garbled", ["0.8", None, math.nan, math.inf, -0.5, 0.0, True])
def test_a_garbled_width_fails(garbled):
    widths = rising()
    widths[4] = garbled
    with pytest.raises(MeasureError, match="code 4"):
        lookup(widths, 0.8)


def test_an_extra_code_or_a_list_fails():
    widths = rising()
    widths[16] = 1.5
    with pytest.raises(MeasureError, match="16"):
        lookup(widths, 0.8)
    with pytest.raises(MeasureError, match="by code"):
        lookup(list(rising().values()), 0.8)


@pytest.mark.parametrize("target", [0.0, -0.8, math.nan, "0.8n"])
def test_a_garbled_target_fails(target):
    with pytest.raises(MeasureError, match="target"):
        lookup(rising(), target)


# the trim and supply-shift figures from a run's waveforms

def impulse_file(path, width, top=0.4, edge=0.1e-9):
    """A trapezoid whose half-height width is the given one."""
    start = OPEN + 3e-9
    flat = width - edge
    time = np.unique(np.concatenate([np.linspace(0, TRIM_STOP, 901), np.arange(start - 1e-11, start + width + 2 * edge, 2e-12)]))
    wave = np.interp(time, [start, start + edge, start + edge + flat, start + 2 * edge + flat], [0, top, top, 0])
    np.savetxt(path, np.column_stack([time, wave]), fmt="%.12e")


def widths_folder(folder, label, widths):
    for code, width in widths.items():
        impulse_file(folder / f"{label}_c{code:02d}.txt", width)


def run_post(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.chdir(ROOT)
    code = loadpost.main([bench])
    return code, capsys.readouterr()


def test_trim_figures_pick_the_lookup_code(tmp_path, monkeypatch, capsys):
    widths = {code: (0.3 + 0.07 * code) * 1e-9 for code in range(16)}
    widths_folder(tmp_path, "trim", widths)
    code, output = run_post(monkeypatch, capsys, tmp_path, "trim")
    assert code == 0, output.err
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert int(float(printed["trim_code"])) == 7
    assert float(printed["fwhm_trimmed_ns"]) == pytest.approx(0.79, rel=5e-3)


def test_trim_figures_fail_on_a_missing_code(tmp_path, monkeypatch, capsys):
    widths_folder(tmp_path, "trim", {code: (0.3 + 0.07 * code) * 1e-9 for code in range(15)})
    code, output = run_post(monkeypatch, capsys, tmp_path, "trim")
    assert code == 1
    assert "trim_c15" in output.err


def test_trim_figures_fail_when_the_target_is_out_of_reach(tmp_path, monkeypatch, capsys):
    widths_folder(tmp_path, "trim", {code: (0.3 + 0.02 * code) * 1e-9 for code in range(16)})
    code, output = run_post(monkeypatch, capsys, tmp_path, "trim")
    assert code == 1
    assert "outside" in output.err


@pytest.mark.parametrize("low, high, shift", [(0.97, 1.02, 3.0), (1.02, 0.97, 3.0), (0.99, 1.04, 4.0)])
def test_supply_shift_takes_the_larger_change_at_the_nominal_code(tmp_path, monkeypatch, capsys, low, high, shift):
    nominal = {code: (0.3 + 0.07 * code) * 1e-9 for code in range(16)}
    widths_folder(tmp_path, "vddshift_nominal", nominal)
    # the shifted runs put their nearest code elsewhere, so a lookup of their own would give another figure
    widths_folder(tmp_path, "vddshift_low", {code: width * (low if code == 7 else 1.2) for code, width in nominal.items()})
    widths_folder(tmp_path, "vddshift_high", {code: width * (high if code == 7 else 0.8) for code, width in nominal.items()})
    code, output = run_post(monkeypatch, capsys, tmp_path, "vddshift")
    assert code == 0, output.err
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert int(float(printed["trim_code"])) == 7
    assert float(printed["fwhm_shift_pct"]) == pytest.approx(shift, abs=0.05)


# imatun trim

def test_corners_all_and_by_process():
    block = load(ROOT / "specs" / "pulsegen.toml")
    assert len(trimtable.choose_corners(block, "all")) == 9
    names = [corner.name for corner in trimtable.choose_corners(block, "ff")]
    assert names == ["ff -40 C, R and C low", "ff 27 C, R and C low", "ff 85 C, R and C low"]
    with pytest.raises(SpecError, match="nocorner"):
        trimtable.choose_corners(block, "tt,nocorner")


def written(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file() and "build" not in path.parts)


def trim(tmp_path, *extra):
    return cli.main(["trim", "pulsegen", "--spec", str(ROOT / "specs" / "pulsegen.toml"),
                     "--sizing", str(ROOT / "sizing" / "pulsegen.json"), "--root", str(tmp_path), *extra])


def test_a_missing_netlist_stops_trim(tmp_path, capsys):
    assert trim(tmp_path, "--target-fwhm", "0.8n", "--netlist", str(tmp_path / "none.spice")) == 1
    assert "signoff extract" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_a_netlist_without_the_top_cell_stops_trim(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(".subckt pulsegen_nor a b c vdd vss\n.ends\n")
    assert trim(tmp_path, "--target-fwhm", "0.8n", "--netlist", str(other)) == 1
    assert "no pulsegen subcircuit" in capsys.readouterr().err
    assert written(tmp_path) == [other.relative_to(tmp_path)]


@pytest.mark.parametrize("corners, target, says", [("nocorner", "0.8n", "nocorner"), ("all", "-0.8n", "positive"),
                                                   ("all", "wide", "expected a number")])
def test_an_unknown_corner_or_garbled_target_stops_trim(tmp_path, capsys, corners, target, says):
    netlist = tmp_path / "pulsegen.spice"
    netlist.write_text(".subckt pulsegen clk vctrl trim0 trim1 trim2 trim3 out mono vdd vss\n.ends\n")
    assert trim(tmp_path, f"--target-fwhm={target}", "--corners", corners, "--netlist", str(netlist)) == 1
    assert says in capsys.readouterr().err
    assert written(tmp_path) == [netlist.relative_to(tmp_path)]


def test_a_target_out_of_reach_stops_trim_and_writes_nothing(tmp_path, capsys, monkeypatch):
    netlist = tmp_path / "pulsegen.spice"
    netlist.write_text(".subckt pulsegen clk vctrl trim0 trim1 trim2 trim3 out mono vdd vss\n.ends\n")
    # the runs are replaced by widths that reach 0.3 to 1.35 ns at every corner
    monkeypatch.setattr(trimtable, "run_many", lambda jobs, runs_dir: None)
    monkeypatch.setattr(trimtable, "code_widths", lambda folder, label: {c: (0.3 + 0.07 * c) * 1e-9 for c in range(16)})
    assert trim(tmp_path, "--target-fwhm", "1.4n", "--netlist", str(netlist)) == 1
    error = capsys.readouterr().err
    assert "outside" in error and "tt -40 C" in error
    assert written(tmp_path) == [netlist.relative_to(tmp_path)]
    assert trim(tmp_path, "--target-fwhm", "0.8n", "--netlist", str(netlist), "--corners", "tt") == 0
    table = trimtable.read_csv((tmp_path / "trim" / "pulsegen.csv").read_text())
    assert sorted(table) == [("tt", -40.0), ("tt", 27.0), ("tt", 85.0)]
    assert table[("tt", 27.0)][7] == pytest.approx(0.79e-9)
    assert "| tt 27 C | 7 | 0.790 | -0.010 |" in (tmp_path / "reports" / "pulsegen_trim.md").read_text()


def test_a_garbled_trim_table_fails_to_read():
    text = (ROOT / "trim" / "pulsegen.csv").read_text()
    assert len(trimtable.read_csv(text)) == 9
    with pytest.raises(MeasureError, match="heading"):
        trimtable.read_csv(text.replace("fwhm_ns", "width"))
    lines = text.splitlines()
    fields = lines[3].split(",")
    fields[4] = "0.5x"
    with pytest.raises(MeasureError, match="garbled"):
        trimtable.read_csv("\n".join(lines[:3] + [",".join(fields)] + lines[4:]))
    with pytest.raises(MeasureError, match="16 codes"):
        trimtable.read_csv("\n".join(lines[:5] + lines[6:]))
