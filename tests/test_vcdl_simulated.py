import json

import pytest

from conftest import CASES, ROOT, needs
from imatun import cli
from imatun.pdk import corner_lines
from imatun.runner import Job, run
from imatun.vcdl import cells, line

VLINE = 0.76


def sizing():
    return json.loads((ROOT / "sizing" / "vcdl.json").read_text())


def written(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file() and "build" not in path.parts)


def plain_deck(netlists):
    """The line at tt, 27 C with its own sources and meas lines, which count edges from the start."""
    measures = []
    for edge in ("rise", "fall"):
        for tap in (0, 3, 4, 8):
            measures.append(f"meas tran {edge}{tap} when v(tap{tap})=0.6 {edge}=3")
    lines = [
        "* vcdl at tt with .meas",
        *corner_lines("tt"),
        ".temp 27",
        netlists,
        "vdd vdd 0 1.2",
        f"vline vline 0 {VLINE}",
        "vin in 0 pulse(0 1.2 1n 20p 20p 9.98n 20n)",
        "xdut in vline tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd 0 vcdl",
        ".control",
        "tran 10p 76n 0 50p",
        *measures,
        *[f"echo RESULT {edge}{tap} $&{edge}{tap}" for edge in ("rise", "fall") for tap in (0, 3, 4, 8)],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@needs("ngspice")
def test_a_spacing_agrees_with_plain_meas(tmp_path):
    found = sizing()
    netlists = cells.stage_spice(found) + cells.top_spice(found)
    expect = [f"{edge}{tap}" for edge in ("rise", "fall") for tap in (0, 3, 4, 8)]
    meas = run(Job("meas", plain_deck(netlists), expect), tmp_path)
    deck = line.deck("vcdl at tt", [*corner_lines("tt"), ".temp 27", netlists], 1.2, VLINE, 20e-9, 8)
    run(Job("line", deck), tmp_path)
    ours = line.figures(tmp_path / "line" / line.WAVES, 8, 1.2, 20e-9)
    assert ours["spacings_rise_ns"][3] == pytest.approx((meas["rise4"] - meas["rise3"]) * 1e9, abs=0.01)
    assert ours["spacings_fall_ns"][3] == pytest.approx((meas["fall4"] - meas["fall3"]) * 1e9, abs=0.01)
    assert ours["delay_rise_ns"] == pytest.approx((meas["rise8"] - meas["rise0"]) * 1e9, abs=0.03)
    assert ours["delay_fall_ns"] == pytest.approx((meas["fall8"] - meas["fall0"]) * 1e9, abs=0.03)


def size(root, *extra, spec=None):
    arguments = ["size", "vcdl", "--root", str(root), *extra]
    return cli.main(arguments + (["--spec", str(spec)] if spec else []))


@pytest.mark.parametrize("extra, message", [
    (["--taps", "0", "--frame", "20n"], "0 taps"),
    (["--taps", "8", "--frame", "2o0n"], "expected a number"),
    (["--taps", "8", "--frame", "20n", "--corners", "tt,nocorner"], "nocorner"),
])
def test_wrong_input_writes_nothing(tmp_path, capsys, extra, message):
    assert size(tmp_path, *extra) == 1
    assert message in capsys.readouterr().err
    assert written(tmp_path) == []


def test_an_unknown_kit_writes_nothing(tmp_path, capsys):
    assert size(tmp_path, "--taps", "8", "--frame", "20n", spec=CASES / "vcdl_nokit.toml") == 1
    assert "nokit" in capsys.readouterr().err
    assert written(tmp_path) == []


def test_taps_and_frame_belong_to_the_line(tmp_path, capsys):
    assert cli.main(["size", "pulsegen", "--taps", "8", "--root", str(tmp_path)]) == 1
    assert "vcdl only" in capsys.readouterr().err
    assert written(tmp_path) == []


@needs("ngspice")
@pytest.mark.parametrize("frame", ["1n", "20u"])
def test_a_frame_the_line_cannot_reach_writes_nothing(tmp_path, capsys, frame):
    assert size(tmp_path, "--taps", "8", "--frame", frame) == 1
    assert "cannot reach" in capsys.readouterr().err
    assert written(tmp_path) == []
