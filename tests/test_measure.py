import numpy as np
import pytest

from imatun.errors import MeasureError
from imatun.measure import crossing, crossings, delay, read_wrdata, starved_delay, worst


def ramp(top):
    time = np.linspace(0, 1e-9, 101)
    return time, top * time / 1e-9


def test_crossing_of_a_ramp():
    time, value = ramp(1.2)
    assert crossing(time, value, 0.6, "rise") == pytest.approx(0.5e-9)


def test_level_just_reached_and_just_missed():
    time, value = ramp(0.61)
    assert crossing(time, value, 0.6, "rise") == pytest.approx(0.6 / 0.61 * 1e-9)
    time, value = ramp(0.59)
    with pytest.raises(MeasureError):
        crossing(time, value, 0.6, "rise")


def test_edge_sense_is_kept():
    time = np.linspace(0, 4e-9, 401)
    value = np.where((time > 1e-9) & (time < 3e-9), 1.2, 0.0)
    rise = crossing(time, value, 0.6, "rise")
    fall = crossing(time, value, 0.6, "fall")
    assert rise == pytest.approx(1.005e-9, abs=6e-12)
    assert fall == pytest.approx(2.995e-9, abs=6e-12)
    with pytest.raises(MeasureError):
        crossing(time, value, 0.6, "rising")


def test_delay_counts_from_the_source_edge():
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where(time > 1e-9, 1.2, 0.0)
    out = np.where(time > 2.5e-9, 0.0, 1.2)
    assert delay(time, clock, out, 0.6, "rise", "fall") == pytest.approx(1.5e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        delay(time, clock, out, 0.6, "rise", "rise")


def test_numbered_crossing_after_a_time():
    time = np.linspace(0, 10e-9, 10001)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * time / 2e-9)
    first = crossing(time, clock, 0.6, "rise", after=0.1e-9)
    second = crossing(time, clock, 0.6, "rise", after=0.1e-9, number=2)
    assert second - first == pytest.approx(2e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        crossing(time, clock, 0.6, "rise", number=0)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0.0, float("nan")], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")


def test_starved_delay_by_hand():
    # 40 fF moved by 0.6 V at 12 uA takes 2 ns
    assert starved_delay(40e-15, 0.6, 12e-6) == pytest.approx(2e-9)
    with pytest.raises(MeasureError):
        starved_delay(40e-15, 0.6, 0.0)
    with pytest.raises(MeasureError):
        starved_delay(-1e-15, 0.6, 1e-6)


def test_worst_in_both_orders():
    assert worst({"a": 1.0, "b": 2.0}, "least") == ("a", 1.0)
    assert worst({"b": 2.0, "a": 1.0}, "least") == ("a", 1.0)
    assert worst({"a": 1.0, "b": 2.0}, "greatest") == ("b", 2.0)
    assert worst({"b": 2.0, "a": 1.0}, "greatest") == ("b", 2.0)
    with pytest.raises(MeasureError):
        worst({}, "least")
    with pytest.raises(MeasureError):
        worst({"a": None}, "least")
    with pytest.raises(MeasureError):
        worst({"a": 1.0}, "most")


def test_wrdata_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 0 0 1\n 1e-9 1.2 1e-9 0\n")
    time, (first, second) = read_wrdata(good, 2)
    assert list(first) == [0, 1.2] and list(second) == [1, 0]
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 0 0 1\n 1e-9 x 1e-9 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text(" 0 0 0 1\n 1e-9 1.2\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, 2)
