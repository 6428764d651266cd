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


from imatun.measure import count_pulses, peak, pulse_width, shift_percent, supply_coefficient, trim_steps


def impulses(starts, width, top=1.2, stop=20e-9, points=20001):
    time = np.linspace(0, stop, points)
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = top
    return time, value


def test_width_of_one_impulse_and_one_just_too_low():
    time, value = impulses([2e-9], 0.8e-9)
    assert pulse_width(time, value, 0.6, after=1e-9) == pytest.approx(0.8e-9, abs=2e-12)
    time, value = impulses([2e-9], 0.8e-9, top=0.59)
    with pytest.raises(MeasureError):
        pulse_width(time, value, 0.6, after=1e-9)


def test_a_second_impulse_is_counted():
    time, value = impulses([2e-9, 12e-9], 0.5e-9)
    assert count_pulses(time, value, 0.6, 1.5e-9, 19e-9) == 2
    assert count_pulses(time, value, 0.6, 1.5e-9, 11.9e-9) == 1
    # a window that opens inside an impulse counts it once
    assert count_pulses(time, value, 0.6, 2.2e-9, 11.9e-9) == 1
    with pytest.raises(MeasureError):
        count_pulses(time, value, 0.6, 1.5e-9, 25e-9)


def test_peak_in_a_window():
    time, value = impulses([2e-9], 0.5e-9, top=0.9)
    assert peak(time, value, 1.5e-9, 3e-9) == pytest.approx(0.9)
    assert peak(time, value, 3e-9, 4e-9) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        peak(time, value, 30e-9, 40e-9)


def test_supply_coefficient_sign_and_size():
    # W = VDD^-1 gives k = -1; the swapped widths give +1
    low, high = 1.14, 1.26
    assert supply_coefficient(1 / low, 1 / high, low, high) == pytest.approx(-1.0)
    assert supply_coefficient(1 / high, 1 / low, low, high) == pytest.approx(1.0)
    assert supply_coefficient(low**0.5, high**0.5, low, high) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        supply_coefficient(1.0, 1.0, high, low)
    with pytest.raises(MeasureError):
        supply_coefficient(0.0, 1.0, low, high)
    with pytest.raises(MeasureError):
        supply_coefficient(float("nan"), 1.0, low, high)


def test_shift_takes_the_larger_change_in_both_orders():
    assert shift_percent(1.0, 0.96, 1.02) == pytest.approx(4.0)
    assert shift_percent(1.0, 1.02, 0.96) == pytest.approx(4.0)
    assert shift_percent(1.0, 1.051, 1.0) == pytest.approx(5.1)
    with pytest.raises(MeasureError):
        shift_percent(0.0, 1.0, 1.0)
    with pytest.raises(MeasureError):
        shift_percent(1.0, None, 1.0)


def test_trim_steps():
    assert trim_steps([0.5, 0.6, 0.65]) == pytest.approx([0.1, 0.05])
    with pytest.raises(MeasureError):
        trim_steps([0.5, 0.6, 0.6])
    with pytest.raises(MeasureError):
        trim_steps([0.5])
    with pytest.raises(MeasureError):
        trim_steps([0.5, float("inf")])
