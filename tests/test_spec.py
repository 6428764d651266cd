import pytest

from conftest import CASES
from imatun import spec
from imatun.errors import SpecError


def test_default_specification_reads(root):
    block = spec.load(root / "specs" / "pulsegen.toml")
    assert block.vdd == 1.2
    assert block.width["trim_target"] == pytest.approx(0.8e-9)
    assert block.load_f == pytest.approx(1e-12)
    assert block.corners()[0] == ("tt", -40.0)
    assert len(block.corners()) == 9


def test_command_line_overrides():
    block = spec.load(CASES / "spec_good.toml", vdd=1.14, processes=["ss"])
    assert block.vdd == 1.14 and block.processes == ["ss"]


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
