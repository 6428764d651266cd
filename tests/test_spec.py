import pytest

from conftest import CASES
from imatun import spec
from imatun.errors import SpecError


def test_default_specification_reads(root):
    block = spec.load(root / "specs" / "pulsegen.toml")
    assert block.vdd == 1.2
    assert block.width["trim_target"] == pytest.approx(0.8e-9)
    assert block.load_f == pytest.approx(1e-12)
    corners = block.corners()
    assert corners[0] == spec.Corner("tt", "nom", -40.0)
    assert len(corners) == 13
    assert spec.Corner("ss", "low", 85.0, True) in corners
    assert spec.Corner("ff", "high", -40.0, True) in corners
    assert not any(corner.crossing and corner.temp == 27 for corner in corners)
    assert block.corner("ss", -40) == spec.Corner("ss", "high", -40.0)


def test_budgets_take_the_mismatch_off(root):
    budget = spec.load(root / "specs" / "pulsegen.toml").budgets()
    # 0.5 ns less 3 x 0.03 ns less 0.03 ns; 0.85 ns less 3 x 0.04 ns; 0.75 ns plus 3 x 0.04 ns
    assert budget["narrowest"] == pytest.approx(0.38e-9)
    assert budget["trim_low"] == pytest.approx(0.73e-9)
    assert budget["trim_high"] == pytest.approx(0.87e-9)
    assert budget["step"] == pytest.approx(0.1e-9)


def test_command_line_overrides():
    block = spec.load(CASES / "spec_good.toml", vdd=1.14, processes=["ss"])
    assert block.vdd == 1.14 and block.processes == ["ss"]
    assert {corner.process for corner in block.corners()} == {"ss"}


@pytest.mark.parametrize(
    "case, words",
    [
        ("spec_missing.toml", "not found"),
        ("spec_garbled.toml", "not valid TOML"),
        ("spec_incomplete.toml", "trim_target is missing"),
        ("spec_nokit.toml", "nokit"),
        ("spec_nocorner.toml", "unknown corner 'nocorner'"),
        ("spec_target_outside.toml", "outside its window"),
        ("spec_bad_number.toml", "expected a number"),
        ("spec_negative_evaluations.toml", r"\[refine\] evaluations"),
    ],
)
def test_bad_specifications_stop(case, words):
    with pytest.raises(SpecError, match=words):
        spec.load(CASES / case)


def test_unknown_corner_from_the_command_line():
    with pytest.raises(SpecError, match="nocorner"):
        spec.load(CASES / "spec_good.toml", processes=["tt", "nocorner"])


def test_supply_just_inside_and_outside():
    assert spec.load(CASES / "spec_good.toml", vdd=1.95).vdd == 1.95
    with pytest.raises(SpecError):
        spec.load(CASES / "spec_good.toml", vdd=1.96)


def test_unknown_sizing_corner():
    block = spec.load(CASES / "spec_good.toml")
    with pytest.raises(SpecError):
        block.corner("tt", 100)


@pytest.mark.parametrize("aim, good", [(0.25, True), (0.2499, False), (1.19, True), (1.2, False)])
def test_peak_aim_lies_from_the_peak_limit_to_vdd(tmp_path, aim, good):
    text = (CASES / "spec_good.toml").read_text().replace("peak_aim = 0.30", f"peak_aim = {aim}")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    if good:
        assert spec.load(path).driver["peak_aim"] == aim
    else:
        with pytest.raises(SpecError):
            spec.load(path)


@pytest.mark.parametrize("tau, good", [('"51p"', True), ('"50p"', False)])
def test_tau_must_pass_the_load_time_constant(tmp_path, tau, good):
    text = (CASES / "spec_good.toml").read_text().replace('tau = "100p"', f"tau = {tau}")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    if good:
        assert spec.load(path).shaper["tau"] == pytest.approx(51e-12)
    else:
        with pytest.raises(SpecError):
            spec.load(path)


@pytest.mark.parametrize("count, good", [("0", True), ("2.5", False), ('"30"', False)])
def test_refine_evaluations_are_a_whole_count(tmp_path, count, good):
    text = (CASES / "spec_good.toml").read_text().replace("evaluations = 30", f"evaluations = {count}")
    path = tmp_path / "spec.toml"
    path.write_text(text)
    if good:
        assert spec.load(path).refine["evaluations"] == 0
    else:
        with pytest.raises(SpecError, match=r"\[refine\] evaluations"):
            spec.load(path)
