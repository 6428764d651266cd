import pytest

from imatun import driver
from imatun.errors import MeasureError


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


def test_pre2_taper_is_the_geometric_mean():
    follower = {"model": "nfet_01v8_lvt", "w": 5.0, "l": 0.15, "count": 20}
    # sqrt(3.4 * 15) / 3.4 = 2.1 units
    assert driver.pre2_count(follower, driver.PRE1["n"], driver.PRE1["p"]) == 2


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


# choice among the candidates

def row(fingers, pre2, lowest):
    return {"fingers": fingers, "pre2": pre2, "lowest_peak": lowest, "corner": "ss", "fwhm_ns": 0.2}


@pytest.mark.parametrize("order", [1, -1])
def test_choose_keeps_the_least_follower_that_reaches_the_aim(order):
    rows = [row(21, 3, 0.32), row(27, 3, 0.33), row(21, 2, 0.28)][::order]
    assert driver.choose(rows, 0.30) == row(21, 3, 0.32)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_fewer_pre2_units_between_equal_followers(order):
    rows = [row(21, 4, 0.35), row(21, 3, 0.31)][::order]
    assert driver.choose(rows, 0.30) == row(21, 3, 0.31)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_highest_peak_when_none_reaches(order):
    rows = [row(21, 3, 0.26), row(34, 3, 0.29)][::order]
    assert driver.choose(rows, 0.30) == row(34, 3, 0.29)


def test_choose_just_under_the_aim_does_not_reach_it():
    rows = [row(21, 3, 0.2999), row(34, 3, 0.2998)]
    assert driver.choose(rows, 0.30) == row(21, 3, 0.2999)
    assert driver.choose([row(34, 3, 0.30), row(21, 3, 0.2999)], 0.30) == row(34, 3, 0.30)


def test_choose_refuses_no_candidates():
    with pytest.raises(MeasureError):
        driver.choose([], 0.30)
