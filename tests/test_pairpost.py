import numpy as np
import pytest

from conftest import periodic, write_columns
from imatun.errors import MeasureError
from imatun.pulsegen import pairpost
from imatun.pulsegen.benches import PAIR_SETTLED as SETTLED, PERIOD, START, stop

VDD = 1.2
PERIODS = SETTLED + 1


def chain(width, top=1.2, before=None, second=None):
    """A NOR output in every period, settled at width; second adds a pulse after each falling edge."""
    widths = [width * 1.2] + [width] * (PERIODS - 1)
    if before is not None:
        widths[SETTLED - 1] = before
    time, value = periodic(widths, top, edge=1e-12)
    if second is not None:
        value = value + np.interp(time, *periodic([second] * PERIODS, top, edge=1e-12, delay=50.5e-9))
    return time, value


def edges(time, fall_a, fall_b):
    """A and B of one chain: A low from 1 ns after each rising edge until fall_a after the falling
    edge, B high from 2 ns after each rising edge until fall_b after the falling edge."""
    phase = np.mod(time - START, PERIOD)
    a = VDD * ((phase < 1e-9) | (phase > PERIOD / 2 + fall_a))
    b = VDD * ((phase > 2e-9) & (phase < PERIOD / 2 + fall_b))
    return a, b


@pytest.fixture
def folder(tmp_path):
    write_pair(tmp_path)
    return tmp_path


def write_pair(folder, widths=(0.3e-9, 1.4e-9, 0.8e-9), before=None, second=None, falls=None):
    time = np.unique(np.concatenate([chain(width)[0] for width in widths]))
    columns = []
    for index, width in enumerate(widths):
        wave = chain(width, VDD, before if index == 0 else None, second if index == 0 else None)
        columns.append(np.interp(time, *wave))
    write_columns(folder / "pair_period.txt", time, *columns)
    falling = START + SETTLED * PERIOD + PERIOD / 2
    grid = np.unique(np.concatenate([np.linspace(0, stop(SETTLED), 20001), np.arange(falling, falling + 1e-9, 1e-12)]))
    pairs = [edges(grid, *fall) for fall in (falls or [(0.3e-9, 0.45e-9)] * 3)]
    write_columns(folder / "pair_edges.txt", grid, *[node for pair in pairs for node in pair])


def test_figures(folder):
    values = pairpost.figures(folder, VDD)
    assert values["width_slowest_ns"] == pytest.approx(0.3, abs=0.003)
    assert values["width_fastest_ns"] == pytest.approx(1.4, abs=0.003)
    assert values["width_trim_ns"] == pytest.approx(0.8, abs=0.003)
    assert values["swing_narrowest_v"] == pytest.approx(1.2)
    assert values["impulse_count"] == 1
    assert values["fall_margin_ns"] == pytest.approx(0.15, abs=0.003)
    assert values["settle_pct"] == pytest.approx(0, abs=0.05)


def test_settle_takes_the_measured_period_against_the_one_before(tmp_path):
    # the period before is 0.3 % wider, then 0.3 % narrower
    for before in (0.3009e-9, 0.2991e-9):
        write_pair(tmp_path, before=before)
        assert pairpost.figures(tmp_path, VDD)["settle_pct"] == pytest.approx(100 * abs(0.3 / (before * 1e9) - 1), rel=0.05)


def test_fall_margin_sense(tmp_path):
    # B falling before A rises gives a negative margin, and the least of the settings is kept
    good, early = (0.3e-9, 0.45e-9), (0.3e-9, 0.25e-9)
    for order in ((good, early, good), (early, good, good)):
        write_pair(tmp_path, falls=order)
        assert pairpost.figures(tmp_path, VDD)["fall_margin_ns"] == pytest.approx(-0.05, abs=0.003)


def test_a_second_impulse_in_the_period_is_counted(tmp_path):
    write_pair(tmp_path, second=0.3e-9)
    assert pairpost.figures(tmp_path, VDD)["impulse_count"] == 2


def test_missing_or_garbled_files_fail(folder):
    (folder / "pair_edges.txt").unlink()
    with pytest.raises(MeasureError):
        pairpost.figures(folder, VDD)
    (folder / "pair_edges.txt").write_text("0 x 0 1\n")
    with pytest.raises(MeasureError):
        pairpost.figures(folder, VDD)


def test_no_impulse_fails(folder):
    time = np.linspace(0, stop(SETTLED), 1001)
    write_columns(folder / "pair_period.txt", time, *[np.zeros_like(time)] * 3)
    with pytest.raises(MeasureError):
        pairpost.figures(folder, VDD)


def test_main_needs_its_environment(folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pairpost.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "one")
    assert pairpost.main() == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pairpost.main() == 0
    assert "width_trim_ns = 0.8" in capsys.readouterr().out
