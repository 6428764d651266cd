import json

import pytest

from conftest import ROOT, periodic, stepped_periods, write_columns
from imatun.errors import MeasureError
from imatun.pulsegen import benches, vddshift

NOMINAL = {code: (0.3 + 0.07 * code) * 1e-9 for code in range(16)}


def fake_run(widths, shifted):
    """Stands in for ngspice: writes the waveform that each of the bench's two runs would save."""
    def run(job, folder):
        target = folder / job.name
        target.mkdir(parents=True, exist_ok=True)
        if job.name == "codes":
            assert "16 trim codes" in job.deck
            time, out = periodic(stepped_periods([widths[code] for code in range(16)]))
            write_columns(target / "trim.txt", time, out)
        else:
            assert job.name == "supplies" and "at code 7 and three supplies" in job.deck
            time, out = periodic(stepped_periods(shifted))
            write_columns(target / "vddshift.txt", time, out)
        return {}
    return run


def figures(tmp_path, monkeypatch, shifted):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(vddshift, "run", fake_run(NOMINAL, shifted))
    sizing = json.loads((ROOT / "sizing" / "pulsegen.json").read_text())
    return vddshift.figures(tmp_path, "header.spice", "cells.spice", 1.2, sizing)


@pytest.mark.parametrize("low, high, shift", [(0.97, 1.02, 3.0), (1.02, 0.97, 3.0), (0.99, 1.04, 4.0)])
def test_the_larger_change_at_the_nominal_code(tmp_path, monkeypatch, low, high, shift):
    width = NOMINAL[7]
    values = figures(tmp_path, monkeypatch, [width, width * low, width * high])
    assert values["trim_code"] == 7
    assert values["fwhm_shift_pct"] == pytest.approx(shift, abs=0.05)
    assert values["settle_pct"] < 0.05


def test_a_missing_supply_run_fails(tmp_path, monkeypatch):
    width = NOMINAL[7]
    with pytest.raises(MeasureError, match="setting 2"):
        figures(tmp_path, monkeypatch, [width, width][:2])


def test_the_command_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert vddshift.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    for name, value in (("SIGNOFF_DIR", "."), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.2V")):
        monkeypatch.setenv(name, value)
    assert vddshift.main() == 1
    assert "not a number" in capsys.readouterr().err


def test_the_second_deck_steps_the_supply_and_holds_vctrl():
    sizing = json.loads((ROOT / "sizing" / "pulsegen.json").read_text())
    deck = benches.shift_deck(sizing, 7)
    supply = next(line for line in deck.splitlines() if line.startswith("vsupply"))
    assert "{0.95*vdd}" in supply and "{1.05*vdd}" in supply
    assert f"vvctrl vctrl 0 {sizing['vctrl_trim']:g}" in deck
    assert "btrim3 trim3 0 v = v(vdd) * v(bit3)" in deck
