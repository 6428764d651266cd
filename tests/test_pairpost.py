import numpy as np
import pytest

from imatun import pairpost
from imatun.benches import START
from imatun.errors import MeasureError

VDD = 1.2


def wave(time, starts, width, top):
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = top
    return value


def write(path, time, *columns):
    rows = [" ".join(f"{t:.6e} {c[i]:.6e}" for c in columns for t in [time[i]]) for i in range(len(time))]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def folder(tmp_path):
    time = np.linspace(0, START + 101e-9, 103001)
    write(tmp_path / "pair_period.txt", time, wave(time, [START + 2e-9], 0.3e-9, 1.1),
          wave(time, [START + 0.5e-9], 1.4e-9, 1.2), wave(time, [START + 1.2e-9], 0.8e-9, 1.2))
    edge = START + 50e-9
    a = 1.2 * ((time < START + 1e-9) | (time > edge + 0.3e-9))
    b = 1.2 * ((time > START + 2e-9) & (time < edge + 0.45e-9))
    write(tmp_path / "pair_edges.txt", time, a, b, a, b, a, b)
    short = np.linspace(0, START + 9e-9, 9001)
    write(tmp_path / "pair_low.txt", short, wave(short, [START + 1.2e-9], 0.78e-9, 1.14), np.full_like(short, 1.14))
    write(tmp_path / "pair_high.txt", short, wave(short, [START + 1.2e-9], 0.81e-9, 1.26), np.full_like(short, 1.26))
    return tmp_path


def test_figures(folder):
    values = pairpost.figures(folder, VDD)
    assert values["width_slowest_ns"] == pytest.approx(0.3, abs=0.003)
    assert values["width_fastest_ns"] == pytest.approx(1.4, abs=0.003)
    assert values["width_trim_ns"] == pytest.approx(0.8, abs=0.003)
    assert values["shift_trim_pct"] == pytest.approx(2.5, abs=0.3)
    assert values["swing_narrowest_v"] == pytest.approx(1.1)
    assert values["impulse_count"] == 1
    assert values["fall_margin_ns"] == pytest.approx(0.15, abs=0.003)


def test_fall_margin_sense(folder):
    # B falling before A rises gives a negative margin, and the least of the settings is kept
    time = np.linspace(0, START + 101e-9, 103001)
    edge = START + 50e-9
    a = 1.2 * ((time < START + 1e-9) | (time > edge + 0.3e-9))
    good = 1.2 * ((time > START + 2e-9) & (time < edge + 0.45e-9))
    early = 1.2 * ((time > START + 2e-9) & (time < edge + 0.25e-9))
    for order in ((good, early, good), (early, good, good)):
        write(folder / "pair_edges.txt", time, a, order[0], a, order[1], a, order[2])
        assert pairpost.figures(folder, VDD)["fall_margin_ns"] == pytest.approx(-0.05, abs=0.003)


def test_a_second_impulse_in_the_period_is_counted(folder):
    time = np.linspace(0, START + 101e-9, 103001)
    write(folder / "pair_period.txt", time, wave(time, [START + 2e-9, START + 52e-9], 0.3e-9, 1.1),
          wave(time, [START + 0.5e-9], 1.4e-9, 1.2), wave(time, [START + 1.2e-9], 0.8e-9, 1.2))
    assert pairpost.figures(folder, VDD)["impulse_count"] == 2


def test_missing_or_garbled_files_fail(folder):
    (folder / "pair_high.txt").unlink()
    with pytest.raises(MeasureError):
        pairpost.figures(folder, VDD)
    (folder / "pair_high.txt").write_text("0 x 0 1\n")
    with pytest.raises(MeasureError):
        pairpost.figures(folder, VDD)


def test_no_impulse_fails(folder):
    time = np.linspace(0, START + 101e-9, 1001)
    write(folder / "pair_period.txt", time, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time))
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
