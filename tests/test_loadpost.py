import math

import numpy as np
import pytest

from imatun import loadpost
from imatun.benches import PERIOD
from imatun.errors import MeasureError

OPEN = loadpost.OPEN
STOP = OPEN + PERIOD


def trapezoid(time, start, edge, flat, top):
    return np.interp(time, [start, start + edge, start + edge + flat, start + 2 * edge + flat], [0, top, top, 0])


def gaussian(time, centre, sigma, top=1.0):
    return top * np.exp(-((time - centre) ** 2) / (2 * sigma ** 2))


def grid(stop, *fine):
    """Coarse samples over the whole run, 1 ps samples where the waveform moves."""
    parts = [np.linspace(0, stop, 2001)] + [np.arange(a, b, 1e-12) for a, b in fine]
    return np.unique(np.concatenate(parts))


def write(path, time, *columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.12e")


def run(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    code = loadpost.main([bench])
    return code, capsys.readouterr()


# impulse at the load

def test_fwhm_of_a_trapezoid_and_a_gaussian():
    time = np.arange(0, STOP + 1e-9, 2e-12)
    # half height falls halfway up each 200 ps edge, so the width is the flat top plus one edge
    wave = trapezoid(time, OPEN + 3e-9, 0.2e-9, 0.6e-9, 0.4)
    assert loadpost.fwhm(time, wave, OPEN, STOP) == pytest.approx(0.8e-9, rel=5e-3)
    sigma = 0.3e-9
    wave = gaussian(time, OPEN + 5e-9, sigma, 0.5)
    assert loadpost.fwhm(time, wave, OPEN, STOP) == pytest.approx(2.3548 * sigma, rel=5e-3)


def test_impulse_figures_of_one_setting():
    time = np.arange(0, STOP + 1e-9, 5e-12)
    one = trapezoid(time, OPEN + 3e-9, 0.1e-9, 0.5e-9, 0.4)
    figures = loadpost.impulse_figures(time, one, OPEN, STOP)
    assert figures["peak"] == pytest.approx(0.4)
    assert figures["fwhm"] == pytest.approx(0.6e-9, rel=5e-3)
    assert figures["count"] == 1
    two = one + trapezoid(time, OPEN + 53e-9, 0.1e-9, 0.5e-9, 0.3)
    assert loadpost.impulse_figures(time, two, OPEN, STOP)["count"] == 2


def test_worst_setting_in_both_orders():
    low = {"fwhm": 0.4e-9, "peak": 0.3, "count": 1}
    high = {"fwhm": 1.3e-9, "peak": 0.5, "count": 2}
    for settings in ({"a": low, "b": high}, {"b": high, "a": low}):
        values = loadpost.range_worst(settings)
        assert values["fwhm_narrowest_ns"] == pytest.approx(0.4)
        assert values["fwhm_widest_ns"] == pytest.approx(1.3)
        assert values["peak_lowest_v"] == pytest.approx(0.3)
        assert values["impulse_count"] == 2


def test_no_impulse_or_an_uncovered_window_fails():
    time = np.arange(0, STOP + 1e-9, 10e-12)
    with pytest.raises(MeasureError):
        loadpost.fwhm(time, np.zeros_like(time), OPEN, STOP)
    wave = trapezoid(time, OPEN + 3e-9, 0.1e-9, 0.5e-9, 0.4)
    with pytest.raises(MeasureError):
        loadpost.fwhm(time, wave, OPEN, STOP + 2e-9)


@pytest.fixture
def range_folder(tmp_path):
    time = grid(STOP + 0.5e-9, (OPEN + 2e-9, OPEN + 5e-9))
    for name in loadpost.RANGE_SETTINGS:
        write(tmp_path / f"range_{name}.txt", time, trapezoid(time, OPEN + 3e-9, 0.1e-9, 0.7e-9, 0.4), np.zeros_like(time))
    return tmp_path, time


def test_range_figures_just_past_each_limit(range_folder, monkeypatch, capsys):
    folder, time = range_folder
    # flat plus one edge gives the width, so these print exactly as made
    write(folder / "range_c0_v0.txt", time, trapezoid(time, OPEN + 3e-9, 0.1e-9, 0.401e-9, 0.4), np.zeros_like(time))
    write(folder / "range_c15_vdd.txt", time, trapezoid(time, OPEN + 3e-9, 0.1e-9, 1.099e-9, 0.4), np.zeros_like(time))
    write(folder / "range_c0_vhalf.txt", time, trapezoid(time, OPEN + 3e-9, 0.1e-9, 0.7e-9, 0.249), np.zeros_like(time))
    code, output = run(monkeypatch, capsys, folder, "range")
    assert code == 0, output.err
    lines = output.out.splitlines()
    assert "fwhm_narrowest_ns = 0.501" in lines
    assert "fwhm_widest_ns = 1.199" in lines
    assert "peak_lowest_v = 0.249" in lines
    assert "impulse_count = 1" in lines

    second = trapezoid(time, OPEN + 3e-9, 0.1e-9, 0.7e-9, 0.4) + trapezoid(time, OPEN + 4e-9, 0.1e-9, 0.2e-9, 0.3)
    write(folder / "range_c15_v0.txt", time, second, np.zeros_like(time))
    code, output = run(monkeypatch, capsys, folder, "range")
    assert "impulse_count = 2" in output.out.splitlines()


def test_range_failures(range_folder, monkeypatch, capsys):
    folder, time = range_folder
    (folder / "range_c15_vhalf.txt").unlink()
    assert run(monkeypatch, capsys, folder, "range")[0] == 1
    (folder / "range_c15_vhalf.txt").write_text("0 0 0 x\n1e-9 0 1e-9 0\n")
    assert run(monkeypatch, capsys, folder, "range")[0] == 1
    (folder / "range_c15_vhalf.txt").write_text("")
    assert run(monkeypatch, capsys, folder, "range")[0] == 1
    (folder / "range_c15_vhalf.txt").write_text("0 0 0 0\n")
    code, output = run(monkeypatch, capsys, folder, "range")
    assert code == 1
    assert output.err.startswith("loadpost: ") and output.out == ""


def test_main_needs_its_environment_and_a_known_bench(range_folder, monkeypatch, capsys):
    folder, _ = range_folder
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert loadpost.main(["range"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.delenv("SIGNOFF_VDD")
    assert loadpost.main(["range"]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert loadpost.main(["ranges"]) == 1
    assert loadpost.main([]) == 1
    assert loadpost.main(["range"]) == 0


# supply current

def square(time, period, duty, high, low):
    phase = np.mod(time - OPEN, period) / period
    return np.where(phase < duty, high, low)


def test_average_of_a_square_wave():
    time = np.arange(0, OPEN + 2 * PERIOD + 1e-9, 10e-12)
    current = square(time, PERIOD, 0.2, 2e-3, 0.1e-3)
    assert loadpost.average(time, current, OPEN, OPEN + 2 * PERIOD) == pytest.approx(0.48e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        loadpost.average(time, current, OPEN, OPEN + 3 * PERIOD)


def test_average_interpolates_the_window_ends():
    # a ramp averages to its value at the window's middle, which nearest samples would miss
    time = np.linspace(0, 10e-9, 11)
    assert loadpost.average(time, time * 1e6, 0.25e-9, 7.75e-9) == pytest.approx(4e-3, rel=1e-9)


def test_supply_figure_prints_unrounded(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, OPEN + 2 * PERIOD + 1e-9, 1001)
    write(tmp_path / "supply_c15_vdd.txt", time, np.full_like(time, 0.601e-3))
    write(tmp_path / "supply_c0_v0.txt", time, np.full_like(time, 0.2e-3))
    code, output = run(monkeypatch, capsys, tmp_path, "supply")
    assert code == 0, output.err
    assert output.out.splitlines() == ["idd_avg_ma = 0.601"]

    short = np.linspace(0, OPEN + PERIOD, 1001)
    write(tmp_path / "supply_c0_v0.txt", short, np.full_like(short, 0.2e-3))
    assert run(monkeypatch, capsys, tmp_path, "supply")[0] == 1


# monocycle

def test_net_area():
    time = np.arange(0, STOP + 1e-9, 5e-12)
    cycle = np.where((time > OPEN + 2e-9) & (time < OPEN + 3e-9), np.sin(2 * np.pi * (time - OPEN - 2e-9) / 1e-9), 0)
    assert loadpost.net_area_percent(time, cycle, OPEN, STOP) == pytest.approx(0, abs=0.01)
    single = gaussian(time, OPEN + 3e-9, 0.1e-9)
    assert loadpost.net_area_percent(time, single, OPEN, STOP) == pytest.approx(100)
    # equal widths, so half the height gives half the area
    doublet = single - gaussian(time, OPEN + 4e-9, 0.1e-9, 0.5)
    assert loadpost.net_area_percent(time, doublet, OPEN, STOP) == pytest.approx(100 / 3, rel=1e-3)
    with pytest.raises(MeasureError):
        loadpost.net_area_percent(time, np.zeros_like(time), OPEN, STOP)


def test_areas_split_at_a_zero_crossing():
    # a line from -1 to 3 over 4 s: net 4, absolute 0.5 + 4.5
    assert loadpost.areas([0, 4], [-1, 3], 0, 4) == pytest.approx((4, 5))


def monocycle_edges(sigma):
    def magnitude(f):
        return f * math.exp(-2 * math.pi ** 2 * sigma ** 2 * f ** 2)

    centre = 1 / (2 * math.pi * sigma)
    level = magnitude(centre) * 10 ** (-0.5)

    def solve(low, high):
        rising = magnitude(high) > magnitude(low)
        for _ in range(200):
            middle = (low + high) / 2
            if (magnitude(middle) > level) == rising:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    return solve(0, centre), solve(centre, 10 * centre)


def test_bandwidth_of_a_gaussian_and_its_monocycle():
    sigma = 50e-12
    time = grid(STOP + 0.5e-9, (OPEN + 4e-9, OPEN + 6e-9))
    pulse = gaussian(time, OPEN + 5e-9, sigma)
    f10 = math.sqrt(math.log(10 ** 0.5) / (2 * math.pi ** 2)) / sigma
    assert loadpost.bandwidth(time, pulse, OPEN, STOP) == pytest.approx(f10, rel=0.02)

    mono = -(time - OPEN - 5e-9) / sigma ** 2 * pulse
    lower, upper = monocycle_edges(sigma)
    assert loadpost.bandwidth(time, mono, OPEN, STOP) == pytest.approx(upper - lower, rel=0.02)


def test_bandwidth_beyond_nyquist_fails():
    # one sample on the 1 ps grid is a 2 ps triangle, only 8 dB down at 500 GHz
    time = OPEN + 1e-12 * np.arange(-10, 100011)
    spike = np.where(np.arange(time.size) == 5000, 1.0, 0.0)
    with pytest.raises(MeasureError):
        loadpost.bandwidth(time, spike, OPEN, STOP)


def test_mono_figures_through_main(tmp_path, monkeypatch, capsys):
    sigma = 50e-12
    time = grid(STOP + 0.5e-9, (OPEN + 4e-9, OPEN + 6e-9))
    mono = -(time - OPEN - 5e-9) / sigma ** 2 * gaussian(time, OPEN + 5e-9, sigma) * 1e-11
    write(tmp_path / "mono.txt", time, mono, np.zeros_like(time))
    code, output = run(monkeypatch, capsys, tmp_path, "mono")
    assert code == 0, output.err
    values = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(values["net_area_pct"]) == pytest.approx(0, abs=0.1)
    lower, upper = monocycle_edges(sigma)
    assert float(values["bw10db_ghz"]) == pytest.approx((upper - lower) / 1e9, rel=0.02)
    (tmp_path / "mono.txt").unlink()
    assert run(monkeypatch, capsys, tmp_path, "mono")[0] == 1


@pytest.mark.xfail(strict=True, reason="the count's level is half the impulse's own peak, so where the narrowest "
                   "impulse has all but gone (a remnant under 1 mV in some mismatch samples) its ripple counts as "
                   "impulses; a level no lower than half the peak limit would count none")
def test_a_collapsed_impulse_counts_as_none():
    time = np.arange(0, STOP + 1e-9, 5e-12)
    remnant = trapezoid(time, OPEN + 3e-9, 0.05e-9, 0.02e-9, 0.8e-3)
    ripple = trapezoid(time, OPEN + 3.5e-9, 0.05e-9, 0.02e-9, 0.5e-3)
    assert loadpost.impulse_figures(time, remnant + ripple, OPEN, STOP)["count"] == 0
