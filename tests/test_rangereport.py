import json

import pytest

from imatun.errors import MeasureError
from imatun.pulsegen import rangereport
from imatun.pulsegen.characterise import CORNERS


def figures(value):
    return {name: value for rows in rangereport.BENCHES.values() for name, _, _ in rows}


def test_report_puts_extracted_beside_schematic_with_a_verdict(root):
    schematic = {corner: figures(0.3) for corner in CORNERS}
    extracted = {corner: figures(0.3) for corner in CORNERS}
    extracted["ss_hot"]["peak_lowest_v"] = 0.249
    area = {cell: 1000.0 for cell in rangereport.CELLS}
    text = rangereport.report(schematic, extracted, area, "abc1234", rangereport.limits(root / rangereport.LIMITS))
    assert "| ss_hot | 0.300 | 0.249 | no |" in text
    assert "| tt | 0.300 | 0.300 | yes |" in text
    assert "abc1234" in text and "(met)" in text


@pytest.mark.parametrize("value, least, greatest, good", [
    (0.501, None, 0.5, False), (0.5, None, 0.5, True),
    (1.199, 1.2, None, False), (0.249, 0.25, None, False),
    (2, 1, 1, False), (1, 1, 1, True), (0, 1, 1, False),
])
def test_limits_just_past_each_side(value, least, greatest, good):
    assert rangereport.holds(value, least, greatest) is good


def test_areas_need_every_cell(tmp_path):
    path = tmp_path / "report.json"
    with pytest.raises(MeasureError):
        rangereport.areas(path)
    cells = {f"{cell}.area_um2": 10.0 for cell in rangereport.CELLS}
    path.write_text(json.dumps({"figures": cells}))
    assert rangereport.areas(path)["pulsegen"] == 10.0
    del cells["pulsegen.area_um2"]
    path.write_text(json.dumps({"figures": cells}))
    with pytest.raises(MeasureError):
        rangereport.areas(path)


def stage_rows(follower, pullup):
    corners = ["ss -40 C", "ff -40 C"]
    return [("follower, as sized", 15.8, [(c, p, 0.2) for c, p in zip(corners, follower)]),
            ("pfet pull-up", 73.5, [(c, p, 0.2) for c, p in zip(corners, pullup)])]


def test_stage_verdict_follows_the_figures():
    text = "\n".join(rangereport.stage_lines(stage_rows((0.33, 0.40), (0.40, 0.59)), 0.30))
    assert "0.330 V against the aimed 0.30 V (reached)" in text
    assert "pfet pull-up gives a higher lowest peak, at 4.7 times" in text
    text = "\n".join(rangereport.stage_lines(stage_rows((0.40, 0.33), (0.29, 0.59)), 0.30))
    assert "higher lowest peak" not in text
    text = "\n".join(rangereport.stage_lines(stage_rows((0.299, 0.40), (0.20, 0.59)), 0.30))
    assert "(not reached)" in text and "weighed again" in text


def test_resistance_table_puts_both_extractions_side_by_side():
    results = {(kind, corner): {"fwhm": fwhm * 1e-9, "peak": peak}
               for kind, fwhm, peak in (("c", 0.36, 0.40), ("rc", 0.38, 0.39)) for corner in rangereport.RC_CORNERS}
    text = "\n".join(rangereport.resistance_lines(results))
    assert "| ss_hot | 0.360 | 0.380 | 0.400 | 0.390 |" in text


def test_resistance_verdict_names_each_miss(root):
    bounds = rangereport.limits(root / rangereport.LIMITS)
    figures = {(kind, corner): (0.33, 0.40) for kind in ("c", "rc") for corner in rangereport.RC_CORNERS}
    figures.update({("rc", "ss_hot"): (0.27, 0.34), ("c", "ss_cold"): (0.30, 0.35), ("rc", "ss_cold"): (0.21, 0.249)})
    results = {key: {"fwhm": fwhm * 1e-9, "peak": peak} for key, (fwhm, peak) in figures.items()}
    text = "\n".join(rangereport.resistance_lines(results, bounds))
    assert "the lowest peak at ss_cold is 0.249 V against at least 0.25 (0.350 V with capacitance only, which holds)" in text
    assert "at ss_hot" not in text and "FWHM at" not in text and "passes a row that the extraction with resistance fails" in text
    # a row that the capacitance-only figure misses as well is not one that the sign-off passes
    results[("c", "ss_cold")] = {"fwhm": 0.30e-9, "peak": 0.24}
    text = "\n".join(rangereport.resistance_lines(results, bounds))
    assert "(0.240 V with capacitance only, which misses too)" in text and "passes a row" not in text
    results[("c", "ss_cold")] = {"fwhm": 0.30e-9, "peak": 0.35}
    # just inside the peak limit, and the FWHM just past its own
    results[("rc", "ss_cold")] = {"fwhm": 0.501e-9, "peak": 0.25}
    text = "\n".join(rangereport.resistance_lines(results, bounds))
    assert "the narrowest FWHM at ss_cold is 0.501 ns against at most 0.5" in text and "lowest peak at" not in text
    results[("rc", "ss_cold")] = {"fwhm": 0.5e-9, "peak": 0.25}
    assert "both figures still hold" in "\n".join(rangereport.resistance_lines(results, bounds))


def test_report_runs_leave_out_the_mismatch_samples():
    # the narrowest bench also serves the two mismatch rows; the report wants its corners alone
    command = rangereport.sim_command("c.toml", ["narrowest"], "out", 2, corners=["tt", "ss_cold"])
    assert command[command.index("--samples") + 1] == "0"
    assert command[command.index("--corner") + 1] == "tt,ss_cold"
    assert "--schematic" not in command
    schematic = rangereport.sim_command("c.toml", ["range", "supply"], "out", 4, schematic=True)
    assert schematic[schematic.index("--samples") + 1] == "0" and "--corner" not in schematic
    assert schematic[-1] == "--schematic" and schematic[3:5] == ["range", "supply"]


def test_resistance_config_needs_one_top_cell_at_c(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pulsegen.toml").write_text('[[cell]]\nname = "pulsegen"\nparasitics = "rc"\n')
    with pytest.raises(MeasureError):
        rangereport.resistance_config("rc")


def test_limits_are_the_specification_rows(root):
    bounds = rangereport.limits(root / rangereport.LIMITS)
    assert bounds["fwhm_narrowest_ns"] == (None, 0.5)
    assert bounds["peak_lowest_v"] == (0.25, None)
    assert bounds["impulse_count"] == (1, 1)
    assert bounds["area_um2"] == (None, 20000)


def test_limits_fail_on_a_missing_row_or_a_garbled_file(tmp_path, root):
    text = (root / rangereport.LIMITS).read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('figure = "supply.idd_avg_ma"', 'figure = "supply.other_ma"'))
    with pytest.raises(MeasureError):
        rangereport.limits(path)
    path.write_text("[[spec]\nname =")
    with pytest.raises(MeasureError):
        rangereport.limits(path)
    with pytest.raises(MeasureError):
        rangereport.limits(tmp_path / "none.toml")
