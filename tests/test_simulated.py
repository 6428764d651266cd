import json

import pytest

from conftest import needs
from imatun import legs, sizing as sizer, spec, transient
from imatun.runner import run


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, root):
    folder = tmp_path_factory.mktemp("runs")
    sizing = json.loads((root / "sizing" / "pulsegen.json").read_text())
    leg = sizer.probe_results(run(legs.leg_job("legs_tt_27", "tt", 27, 1.2, sizing), folder))
    probe = run(legs.probe_job("probe_tt_27", "tt", 27, 1.2, sizer.probes()), folder)
    return folder, sizing, leg, probe


@needs("ngspice")
def test_mirror_current_by_hand(nominal):
    # each leg device mirrors the bench diode's share, 2 uA over 4 units
    _, sizing, leg, _ = nominal
    share = sizing["bench"]["current_ua"] * 1e-6 / sizing["bench"]["diode"]["count"]
    base = sizing["cells"]["pulsegen_delay"]["devices"]["base"]["count"]
    assert leg["i_base"] == pytest.approx(base * share, rel=0.15)
    assert leg["i_unit"] == pytest.approx(share, rel=0.15)


@needs("ngspice")
def test_gate_capacitance_by_hand(nominal):
    # 3.9 eps0 over the 4.15 nm oxide of the 1.8 V devices is 8.3 fF/um2
    _, _, _, probe = nominal
    assert probe["c_load_per_um2"] == pytest.approx(3.9 * 8.854e-12 / 4.15e-9 * 1e-12, rel=0.2)


@needs("ngspice")
def test_equation_against_transient(nominal, root):
    # tt, 27 C, code 8, vctrl at VDD/2: a factor of 2 either way must fail
    folder, sizing, leg, _ = nominal
    block = spec.load(root / "specs" / "pulsegen.toml", processes=["tt"])
    rows = sizer.predict(block, sizing, {("tt", 27.0): leg})
    predicted = rows[("tt", 27.0)]["ta_c8_vhalf"]
    netlists = [root / "netlist" / "pulsegen_delay.spice", root / "netlist" / "pulsegen_nor.spice"]
    simulated = transient.simulate_delay(folder, "tt", 27, 1.2, sizing, netlists, 8, 0.6)
    assert predicted / simulated == pytest.approx(1.0, abs=0.3)
