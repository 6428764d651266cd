import pytest

from imatun.errors import MeasureError
from imatun.spec import Corner
from imatun.pulsegen import driver


# follower law

def test_follower_count_at_and_just_past_a_whole_finger():
    # 0.3 V into 50 ohm is 6 mA
    assert driver.follower_count(0.3, 50, 0.3e-3) == 20
    assert driver.follower_count(0.3, 50, 0.2999e-3) == 21


def test_follower_count_refuses_a_dead_finger():
    with pytest.raises(MeasureError):
        driver.follower_count(0.3, 50, -1e-4)
    with pytest.raises(MeasureError):
        driver.follower_count(0.3, 50, 0.0)


def test_second_inverter_fingers_stack_on_the_first():
    devices = driver.driver_devices(5.0, 21, (6.0, 6.0), (1, 4))
    assert devices["pre2_n"]["w"] == devices["pre1_n"]["w"] == 6.0
    assert devices["pre2_p"]["w"] >= devices["pre1_p"]["w"]
    assert (devices["pre2_n"]["count"], devices["pre2_p"]["count"]) == (1, 4)
    assert devices["follower"]["count"] == 21
    assert driver.driver_devices(5.0, 21, (4.0, 9.0), (2, 3))["pre2_p"]["w"] == 9.0


def test_a_wide_follower_keeps_its_width_in_fewer_fingers():
    most = driver.FOLLOWER_FINGERS_MAX
    assert driver.follower(5.0, most) == {"model": "nfet_01v8_lvt", "w": 5.0, "l": 0.15, "count": most}
    wide = driver.follower(5.0, most + 1)
    assert wide["count"] == most
    assert wide["w"] * wide["count"] == pytest.approx(5.0 * (most + 1), rel=1e-3)
    assert wide["w"] * wide["count"] >= 5.0 * (most + 1)


# series capacitor

def test_mim_of_one_unit_gives_the_asked_capacitance():
    device = driver.mim(1e-12)
    assert device["count"] == 1
    assert device["w"] == device["l"] == pytest.approx(22.21, abs=0.01)
    assert driver.mim_farads(device) == pytest.approx(1e-12, rel=1e-3)


def test_mim_just_past_one_unit_splits_in_two():
    largest = driver.MIM_F_PER_UM2 * (driver.MIM_SIDE_MAX + driver.MIM_GROWTH_UM) ** 2
    assert driver.mim(largest)["count"] == 1
    device = driver.mim(largest * 1.001)
    assert device["count"] == 2
    assert device["w"] <= driver.MIM_SIDE_MAX
    assert driver.mim_farads(device) == pytest.approx(largest * 1.001, rel=1e-3)


def test_mim_refuses_no_capacitance():
    with pytest.raises(ValueError):
        driver.mim(0.0)
    with pytest.raises(ValueError):
        driver.mim(-1e-12)


# worst corners of a candidate

SLOW = Corner("ss", "high", 85.0)
FAST = Corner("ff", "low", -40.0)
COLD = Corner("ss", "high", -40.0)


@pytest.mark.parametrize("order", [1, -1])
def test_a_candidate_keeps_its_lowest_peak_and_widest_impulse(order):
    impulses = {SLOW: {"peak": 0.31, "fwhm": 0.36e-9}, FAST: {"peak": 0.42, "fwhm": 0.30e-9},
                COLD: {"peak": 0.29, "fwhm": 0.33e-9}}
    row = driver.candidate_row((21, (4.0, 8.0), (2, 3)), dict(list(impulses.items())[::order]))
    assert row == {"fingers": 21, "pre1": [4.0, 8.0], "pre2": [2, 3], "lowest_peak": 0.29, "peak_corner": COLD.name,
                   "fwhm_ns": pytest.approx(0.36), "fwhm_corner": SLOW.name}


# choice among the candidates

BUDGET = 0.38


def row(fingers, lowest, fwhm=0.3):
    return {"fingers": fingers, "pre1": [4.0, 8.0], "pre2": [2, 3], "lowest_peak": lowest,
            "peak_corner": "ss", "fwhm_ns": fwhm, "fwhm_corner": "ss"}


@pytest.mark.parametrize("order", [1, -1])
def test_choose_keeps_the_least_follower_that_reaches_the_aim(order):
    rows = [row(21, 0.32), row(27, 0.33), row(21, 0.28)][::order]
    assert driver.choose(rows, 0.30, BUDGET) == row(21, 0.32)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_narrower_between_equal_followers(order):
    rows = [row(21, 0.35, 0.35), row(21, 0.31, 0.25)][::order]
    assert driver.choose(rows, 0.30, BUDGET) == row(21, 0.31, 0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_highest_peak_when_none_reaches(order):
    rows = [row(21, 0.26), row(34, 0.29)][::order]
    assert driver.choose(rows, 0.30, BUDGET) == row(34, 0.29)


def test_choose_just_under_the_aim_does_not_reach_it():
    assert driver.choose([row(21, 0.2999), row(34, 0.2998)], 0.30, BUDGET) == row(21, 0.2999)
    assert driver.choose([row(34, 0.30), row(21, 0.2999)], 0.30, BUDGET) == row(34, 0.30)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_drops_a_candidate_just_past_the_width_budget(order):
    rows = [row(21, 0.33, BUDGET + 0.001), row(27, 0.31, BUDGET)][::order]
    assert driver.choose(rows, 0.30, BUDGET) == row(27, 0.31, BUDGET)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_narrowest_when_none_is_within_the_budget(order):
    rows = [row(21, 0.33, 0.45), row(27, 0.31, 0.40)][::order]
    assert driver.choose(rows, 0.30, BUDGET) == row(27, 0.31, 0.40)


def test_choose_refuses_no_candidates():
    with pytest.raises(MeasureError):
        driver.choose([], 0.30, BUDGET)
