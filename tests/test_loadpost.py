import math

import numpy as np
import pytest

from conftest import CASES, periodic, write_columns
from imatun.errors import MeasureError
from imatun.pulsegen import benches, loadpost
from imatun.pulsegen.benches import PERIOD, SETTLED

OPEN = benches.window(0)[0]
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
    low = {"fwhm": 0.4e-9, "peak": 0.3, "count": 1, "settle": 0.15}
    high = {"fwhm": 1.3e-9, "peak": 0.5, "count": 2, "settle": 0.05}
    for settings in ({"a": low, "b": high}, {"b": high, "a": low}):
        values = loadpost.range_worst(settings)
        assert values["fwhm_narrowest_ns"] == pytest.approx(0.4)
        assert values["fwhm_widest_ns"] == pytest.approx(1.3)
        assert values["peak_lowest_v"] == pytest.approx(0.3)
        assert values["impulse_count"] == 2
        assert values["settle_pct"] == pytest.approx(0.15)


def test_no_impulse_or_an_uncovered_window_fails():
    time = np.arange(0, STOP + 1e-9, 10e-12)
    with pytest.raises(MeasureError):
        loadpost.fwhm(time, np.zeros_like(time), OPEN, STOP)
    wave = trapezoid(time, OPEN + 3e-9, 0.1e-9, 0.5e-9, 0.4)
    with pytest.raises(MeasureError):
        loadpost.fwhm(time, wave, OPEN, STOP + 2e-9)


STEADY = SETTLED + 1


def steady(width, top=0.4, before=None):
    """A setting's v(out) over its periods, settled at width from the second one on."""
    widths = [width * 1.3] + [width] * (STEADY - 1)
    if before is not None:
        widths[SETTLED - 1] = before
    return periodic(widths, top)


@pytest.fixture
def range_folder(tmp_path):
    for name in loadpost.RANGE_SETTINGS:
        write_columns(tmp_path / f"range_{name}.txt", *steady(0.8e-9))
    return tmp_path


def test_range_figures_just_past_each_limit(range_folder, monkeypatch, capsys):
    folder = range_folder
    write_columns(folder / "range_c0_v0.txt", *steady(0.501e-9, before=0.501e-9 / 1.00201))
    write_columns(folder / "range_c15_vdd.txt", *steady(1.199e-9))
    write_columns(folder / "range_c0_vhalf.txt", *steady(0.7e-9, top=0.249))
    code, output = run(monkeypatch, capsys, folder, "range")
    assert code == 0, output.err
    lines = output.out.splitlines()
    assert "fwhm_narrowest_ns = 0.501" in lines
    assert "fwhm_widest_ns = 1.199" in lines
    assert "peak_lowest_v = 0.249" in lines
    assert "impulse_count = 1" in lines
    settle = float(next(line for line in lines if line.startswith("settle_pct")).split(" = ")[1])
    assert settle == pytest.approx(0.201, abs=1e-3)

    time, one = steady(0.7e-9)
    second = periodic([0.3e-9] * STEADY, 0.3, delay=52e-9)[1]
    write_columns(folder / "range_c15_v0.txt", time, one + np.interp(time, *periodic([0.3e-9] * STEADY, 0.3, delay=52e-9)))
    code, output = run(monkeypatch, capsys, folder, "range")
    assert "impulse_count = 2" in output.out.splitlines()


def test_the_measured_period_is_the_settled_one(range_folder, monkeypatch, capsys):
    # an earlier period that is narrower still must not set the narrowest figure
    widths = [0.2e-9] * SETTLED + [0.6e-9]
    write_columns(range_folder / "range_c0_v0.txt", *periodic(widths))
    code, output = run(monkeypatch, capsys, range_folder, "range")
    assert code == 0, output.err
    assert "fwhm_narrowest_ns = 0.6" in output.out.splitlines()


def test_a_collapsed_setting_fails_the_narrowest_and_never_counts_as_widest(range_folder, monkeypatch, capsys):
    write_columns(range_folder / "range_c15_vdd.txt", *steady(1.5e-9, top=0.01))
    code, output = run(monkeypatch, capsys, range_folder, "range")
    assert code == 0, output.err
    lines = output.out.splitlines()
    assert "fwhm_narrowest_ns = 100" in lines
    assert "fwhm_widest_ns = 0.8" in lines
    assert "peak_lowest_v = 0.01" in lines


def test_range_failures(range_folder, monkeypatch, capsys):
    folder = range_folder
    (folder / "range_c15_vhalf.txt").unlink()
    assert run(monkeypatch, capsys, folder, "range")[0] == 1
    (folder / "range_c15_vhalf.txt").write_text("0 0 x\n1e-9 0\n")
    assert run(monkeypatch, capsys, folder, "range")[0] == 1
    (folder / "range_c15_vhalf.txt").write_text("")
    assert run(monkeypatch, capsys, folder, "range")[0] == 1
    write_columns(folder / "range_c15_vhalf.txt", *periodic([0.8e-9] * SETTLED))
    code, output = run(monkeypatch, capsys, folder, "range")
    assert code == 1
    assert output.err.startswith("loadpost: ") and output.out == ""


def test_main_needs_its_environment_and_a_known_bench(range_folder, monkeypatch, capsys):
    folder = range_folder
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
    time = np.linspace(0, benches.stop(SETTLED), 1001)
    write_columns(tmp_path / "supply_c15_vdd.txt", time, np.full_like(time, 0.601e-3))
    write_columns(tmp_path / "supply_c0_v0.txt", time, np.full_like(time, 0.2e-3))
    code, output = run(monkeypatch, capsys, tmp_path, "supply")
    assert code == 0, output.err
    values = dict(line.split(" = ") for line in output.out.splitlines())
    assert values["idd_avg_ma"] == "0.601" and float(values["settle_pct"]) == pytest.approx(0, abs=1e-9)

    # the measured period's average against the one before, in both orders
    for before, after in ((0.6e-3, 0.6012e-3), (0.6012e-3, 0.6e-3)):
        current = np.where(time < benches.window(SETTLED)[0], before, after)
        write_columns(tmp_path / "supply_c15_vdd.txt", time, current)
        code, output = run(monkeypatch, capsys, tmp_path, "supply")
        values = dict(line.split(" = ") for line in output.out.splitlines())
        assert float(values["idd_avg_ma"]) == pytest.approx(after * 1e3)
        assert float(values["settle_pct"]) == pytest.approx(100 * abs(after / before - 1), rel=5e-3)

    short = np.linspace(0, benches.stop(SETTLED - 1), 1001)
    write_columns(tmp_path / "supply_c0_v0.txt", short, np.full_like(short, 0.2e-3))
    assert run(monkeypatch, capsys, tmp_path, "supply")[0] == 1


# the narrowest setting

def test_narrowest_figures_against_a_hand_made_waveform(tmp_path, monkeypatch, capsys):
    # five periods of trapezoids 0.40, 0.36, 0.352, 0.3504 and 0.35 ns wide at half height, 0.4 V
    # high; vbias steps from 0.680 to 0.682 V and vbp from 0.500 to 0.497 V after the first ns
    (tmp_path / "narrowest.txt").write_text((CASES / "narrowest_settling.txt").read_text())
    code, output = run(monkeypatch, capsys, tmp_path, "narrowest")
    assert code == 0, output.err
    values = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    assert values["fwhm_ns"] == pytest.approx(0.35, rel=1e-6)
    assert values["peak_v"] == pytest.approx(0.4)
    assert values["settle_pct"] == pytest.approx(100 * (1 - 0.35 / 0.3504), rel=1e-4)
    assert values["vbias_shift_mv"] == pytest.approx(2.0, rel=1e-6)
    assert values["vbp_shift_mv"] == pytest.approx(-3.0, rel=1e-6)


def test_a_collapsed_narrowest_impulse_prints_figures_that_fail(tmp_path, monkeypatch, capsys):
    time, out = periodic([0.3e-9] * STEADY, top=0.02)
    write_columns(tmp_path / "narrowest.txt", time, out, np.full_like(time, 0.68), np.full_like(time, 0.5))
    code, output = run(monkeypatch, capsys, tmp_path, "narrowest")
    assert code == 0, output.err
    values = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    assert values["fwhm_ns"] == pytest.approx(100)
    assert values["peak_v"] == pytest.approx(0.02)
    # just above the floor of 2 % of the supply the impulse is measured
    time, out = periodic([0.3e-9] * STEADY, top=0.025)
    write_columns(tmp_path / "narrowest.txt", time, out, np.full_like(time, 0.68), np.full_like(time, 0.5))
    code, output = run(monkeypatch, capsys, tmp_path, "narrowest")
    assert "fwhm_ns = 0.3" in output.out.splitlines()
    (tmp_path / "narrowest.txt").write_text("0 0 0 0.68\n")
    assert run(monkeypatch, capsys, tmp_path, "narrowest")[0] == 1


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
    start = benches.window(SETTLED)[0]
    time = np.unique(np.concatenate([np.linspace(0, benches.stop(SETTLED), 20001),
                                     np.arange(start + 4e-9, start + 6e-9, 1e-12)]))
    mono = -(time - start - 5e-9) / sigma ** 2 * gaussian(time, start + 5e-9, sigma) * 1e-11
    out = np.interp(time, *periodic([0.6e-9] * STEADY))
    write_columns(tmp_path / "mono.txt", time, mono, out)
    code, output = run(monkeypatch, capsys, tmp_path, "mono")
    assert code == 0, output.err
    values = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(values["net_area_pct"]) == pytest.approx(0, abs=0.1)
    lower, upper = monocycle_edges(sigma)
    assert float(values["bw10db_ghz"]) == pytest.approx((upper - lower) / 1e9, rel=0.02)
    assert float(values["settle_pct"]) == pytest.approx(0, abs=1e-6)
    (tmp_path / "mono.txt").unlink()
    assert run(monkeypatch, capsys, tmp_path, "mono")[0] == 1


def test_a_collapsed_impulse_counts_as_none():
    # a remnant under 1 mV with its ripple, as in some mismatch samples of the first generator
    time = np.arange(0, benches.stop(SETTLED), 5e-12)
    start = benches.window(SETTLED)[0]
    remnant = trapezoid(time, start + 3e-9, 0.05e-9, 0.02e-9, 0.8e-3)
    ripple = trapezoid(time, start + 3.5e-9, 0.05e-9, 0.02e-9, 0.5e-3)
    figures = loadpost.period_impulse(time, remnant + ripple, SETTLED, 1.2)
    assert figures["count"] == 0 and figures["collapsed"]
