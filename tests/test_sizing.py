import pytest

from imatun import sizing
from imatun.errors import MeasureError


def test_vctrl_lookup():
    # a leg that rises as 1e-5 v^2 A reaches 2.025 uA at 0.45 V
    currents = [1e-5 * v**2 for v in (0.0, 0.3, 0.6, 0.9, 1.2)]
    currents[0] = 1e-12
    assert sizing.interpolate_vctrl(currents, 1.2, 2.025e-6) == pytest.approx(0.45, abs=0.01)
    assert sizing.interpolate_vctrl(currents, 1.2, 14.4e-6) == pytest.approx(1.2)
    assert sizing.interpolate_vctrl(currents, 1.2, 1e-12) == pytest.approx(0.0, abs=1e-5)
    with pytest.raises(MeasureError):
        sizing.interpolate_vctrl(currents, 1.2, 14.5e-6)
    with pytest.raises(MeasureError):
        sizing.interpolate_vctrl(currents, 1.2, -1e-9)
    with pytest.raises(MeasureError):
        sizing.interpolate_vctrl([0.0, 2e-6, 1e-6], 1.2, 0.5e-6)


def test_model_bins_just_inside_and_outside():
    assert sizing.fet("nfet_01v8_lvt", 0.42, 0.15)["w"] == 0.42
    with pytest.raises(ValueError):
        sizing.fet("nfet_01v8_lvt", 0.41, 0.15)
    assert sizing.fet("pfet_01v8_lvt", 1.0, 0.35)["l"] == 0.35
    with pytest.raises(ValueError):
        sizing.fet("pfet_01v8_lvt", 1.0, 0.34)


def test_wide_devices_split_into_fingers():
    device = sizing.split("pfet_01v8_lvt", 13.38, 0.35)
    assert device["count"] == 4 and device["w"] == pytest.approx(3.35)
    assert sizing.split("pfet_01v8_lvt", 4.0, 0.35)["count"] == 1
    assert sizing.split("pfet_01v8_lvt", 4.01, 0.35)["count"] == 2


def row(narrow, wide, base):
    return {"w_narrowest": narrow, "w_widest": wide, "starved_base": base}


def test_ratio_check_in_both_orders():
    # s = 2.2 / 2.0 = 1.1, so the bar is 3.3
    fast, slow = row(0.3e-9, 1.0e-9, 2.0e-9), row(0.3e-9, 0.98e-9, 2.2e-9)
    for rows in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        spread, checks = sizing.ratio_check(rows)
        assert spread == pytest.approx(1.1)
        assert checks["fast"][1] is True
        assert checks["slow"][1] is False


def test_ratio_check_without_an_impulse():
    spread, checks = sizing.ratio_check({"tt": row(-0.1e-9, 1.0e-9, 2e-9)})
    assert checks["tt"][1] is False


def test_width_equation_refuses_impossible_targets(root):
    from imatun import spec

    block = spec.load(root / "specs" / "pulsegen.toml")
    block.width["widest_budget"] = 2.0e-9
    nominal = {"c_load_per_um2": 7.6e-15, "i_unit": 0.5e-6, "i_pdrive": 50e-6, "i_nlong": 117e-6, "i_ndrive": 190e-6, "i_vctrl": [92e-6]}
    with pytest.raises(ValueError, match="cannot be made"):
        sizing.choose(block, nominal)
