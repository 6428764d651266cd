import math

import numpy as np
import pytest

from conftest import CASES, ROOT, periodic, stepped_periods, write_columns
from imatun import cli
from imatun.errors import MeasureError, SpecError
from imatun.spec import load
from imatun.trim import lookup, reach, reaching
from imatun.pulsegen import benches, loadpost, trimtable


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


def test_beyond_the_reach_the_nearer_end_code_in_both_orders():
    widths = rising()
    low, high = reach(widths)
    falling = {code: widths[15 - code] for code in range(16)}
    for order, narrow, wide in ((widths, 0, 15), (falling, 15, 0)):
        assert reaching(order, low) == (narrow, low, 0.0)
        code, width, short = reaching(order, low - 0.01)
        assert (code, width) == (narrow, low) and short == pytest.approx(0.01)
        code, width, short = reaching(order, high + 0.01)
        assert (code, width) == (wide, high) and short == pytest.approx(0.01)
        assert reaching(order, 0.8)[2] == 0.0


# the trim figures from a run's waveform

def trim_folder(folder, widths, settle=None):
    """trim.txt of a stepped trim run whose codes have the given widths; settle maps a code to the
    width of the period before its measured one."""
    periods = stepped_periods([widths[code] for code in range(16)])
    for code, before in (settle or {}).items():
        periods[benches.held(16)[code][1] - 1] = before
    time, out = periodic(periods)
    write_columns(folder / "trim.txt", time, out)


def run_post(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.chdir(ROOT)
    code = loadpost.main([bench])
    return code, capsys.readouterr()


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}


def test_trim_figures_pick_the_lookup_code(tmp_path, monkeypatch, capsys):
    widths = {code: (0.3 + 0.07 * code) * 1e-9 for code in range(16)}
    trim_folder(tmp_path, widths, {7: 0.79e-9 * 1.0021, 3: 0.51e-9 * 0.999})
    code, output = run_post(monkeypatch, capsys, tmp_path, "trim")
    assert code == 0, output.err
    values = printed(output)
    assert values["trim_code"] == 7
    assert values["fwhm_trimmed_ns"] == pytest.approx(0.79, rel=1e-3)
    assert values["reach_short_ns"] == 0
    # the measured period of code 7 is 0.21 % narrower than the one before it
    assert values["settle_pct"] == pytest.approx(100 * (1 - 1 / 1.0021), rel=0.05)


@pytest.mark.parametrize("step, code, short", [(0.02, 15, 0.8 - 0.6), (-0.02, 0, 0.8 - 0.6)])
def test_a_target_out_of_reach_prints_the_end_code_and_the_reach(tmp_path, monkeypatch, capsys, step, code, short):
    # both orders of the widths: rising with the code, and falling with it
    first = 0.3 if step > 0 else 0.6
    trim_folder(tmp_path, {c: (first + step * c) * 1e-9 for c in range(16)})
    status, output = run_post(monkeypatch, capsys, tmp_path, "trim")
    assert status == 0, output.err
    values = printed(output)
    assert values["trim_code"] == code
    assert values["fwhm_trimmed_ns"] == pytest.approx(0.6, rel=1e-3)
    assert values["reach_short_ns"] == pytest.approx(short, rel=1e-3)


def test_trim_figures_fail_on_a_missing_or_short_waveform(tmp_path, monkeypatch, capsys):
    code, output = run_post(monkeypatch, capsys, tmp_path, "trim")
    assert code == 1 and "trim.txt" in output.err
    time, out = periodic(stepped_periods([0.5e-9] * 15))
    write_columns(tmp_path / "trim.txt", time, out)
    code, output = run_post(monkeypatch, capsys, tmp_path, "trim")
    assert code == 1 and "setting 15" in output.err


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
    monkeypatch.setattr(trimtable, "run_many", lambda jobs, runs_dir, stage: None)
    monkeypatch.setattr(trimtable, "code_widths", lambda folder, supply: ({c: (0.3 + 0.07 * c) * 1e-9 for c in range(16)}, 0.0))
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
