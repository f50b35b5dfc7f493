# =============================================================================
# test_tempsweep.py      Tests of the false-point check of temperature sweeps
# =============================================================================

import numpy as np
import pytest

from lazref.tempsweep import false_points

VDD = 1.8


def test_sweep_inside_the_rails_has_no_false_points():
    cold = np.arange(25.0, -41.0, -5.0)
    assert false_points(cold, 0.6 + 20e-6 * (cold - 25.0), VDD) == []


def test_points_above_and_below_the_rails_are_found():
    cold = np.arange(25.0, -41.0, -5.0)
    values = np.full(len(cold), 0.6)
    values[-2] = 10.7
    values[3] = -1.26
    assert false_points(cold, values, VDD) == [10.0, -35.0]
    assert false_points(cold[::-1], values[::-1], VDD) == [-35.0, 10.0]


def test_rail_values_themselves_are_false():
    temps = np.array([0.0, 1.0, 2.0, 3.0])
    assert false_points(temps, [0.6, 0.0, VDD, 0.6], VDD) == [1.0, 2.0]


def test_not_a_number_is_false():
    temps = np.array([0.0, 1.0, 2.0])
    assert false_points(temps, [0.6, float("nan"), 0.6], VDD) == [1.0]


def test_bad_shapes_fail():
    with pytest.raises(ValueError):
        false_points([0.0], [0.6], VDD)
    with pytest.raises(ValueError):
        false_points([0.0, 1.0, 2.0], [0.6, 0.6], VDD)


def test_lone_point_off_its_neighbours_is_found_either_sign():
    hot = np.arange(25.0, 126.0, 1.0)
    values = 0.6 + 1e-6 * (hot - 25.0)
    values[40] += 0.6e-3
    values[70] -= 60e-6
    assert false_points(hot, values, VDD) == [65.0, 95.0]


def test_lone_point_within_the_limit_is_kept():
    temps = np.arange(0.0, 5.0)
    values = np.full(5, 0.6)
    values[2] += 40e-6
    assert false_points(temps, values, VDD) == []


def test_step_of_the_models_is_not_a_false_point():
    hot = np.arange(100.0, 126.0, 1.0)
    values = 0.6 + 1e-6 * (hot - 100.0)
    values[hot < 118] -= 0.5e-3 * np.linspace(0.0, 1.0, int(np.sum(hot < 118))) ** 2
    assert false_points(hot, values, VDD) == []


def test_lone_point_on_a_steep_slope_is_found():
    cold = np.arange(25.0, -41.0, -5.0)
    values = 0.6 + 60e-6 * (25.0 - cold)
    values[-3] += 22e-3
    assert false_points(cold, values, VDD) == [-30.0]


def test_steep_slope_alone_has_no_false_points():
    cold = np.arange(25.0, -41.0, -5.0)
    assert false_points(cold, 0.6 + 200e-6 * (25.0 - cold) ** 1.2, VDD) == []


# =============================================================================
# End points against the line through their inner neighbours
# =============================================================================

def bowed_curve():
    # the tc bench's grid, 5 C steps below 25 C and 1 C above, with a slope
    # of 20 ppm/C and a bow of 60 uV
    temps = np.concatenate((np.arange(-40.0, 25.0, 5.0), np.arange(25.0, 126.0, 1.0)))
    return temps, 0.6 + 12e-6 * (temps - 42.5) - 60e-6 * ((temps - 42.5) / 82.5) ** 2


def test_known_good_curve_has_no_false_end():
    temps, values = bowed_curve()
    assert false_points(temps, values, VDD) == []
    assert false_points(temps[::-1], values[::-1], VDD) == []


@pytest.mark.parametrize("offset", [+0.2e-3, -0.2e-3])
def test_false_cold_end_is_found_in_either_order(offset):
    temps, values = bowed_curve()
    values[0] += offset
    assert false_points(temps, values, VDD) == [-40.0]
    assert false_points(temps[::-1], values[::-1], VDD) == [-40.0]


@pytest.mark.parametrize("offset", [+80e-6, -80e-6])
def test_false_hot_end_is_found_in_either_order(offset):
    temps, values = bowed_curve()
    values[-1] += offset
    assert false_points(temps, values, VDD) == [125.0]
    assert false_points(temps[::-1], values[::-1], VDD) == [125.0]


def test_both_ends_false_are_both_found():
    cold = np.arange(25.0, -41.0, -5.0)
    values = 0.6 + 20e-6 * (cold - 25.0)
    values[0] += 1e-3
    values[-1] -= 18e-3
    assert false_points(cold, values, VDD) == [25.0, -40.0]


def test_end_within_the_spike_is_kept():
    hot = np.arange(25.0, 126.0, 1.0)
    values = 0.6 + 1e-6 * (hot - 25.0)
    values[-1] += 40e-6
    assert false_points(hot, values, VDD) == []


def test_end_on_a_steep_slope_is_judged_by_its_neighbours_step():
    cold = np.arange(25.0, -41.0, -5.0)
    values = 0.6 + 60e-6 * (25.0 - cold)
    values[-1] += 0.5e-3                     # 300 uV step, so 600 uV is allowed
    assert false_points(cold, values, VDD) == []
    values[-1] += 0.2e-3
    assert false_points(cold, values, VDD) == [-40.0]


def test_end_of_unequal_steps_follows_the_line():
    temps = np.array([-40.0, -35.0, -25.0, -15.0])
    values = 0.6 + 2e-6 * (temps + 40.0)
    assert false_points(temps, values, VDD) == []
    values[0] -= 80e-6
    assert false_points(temps, values, VDD) == [-40.0]


def test_garbled_temperatures_fail():
    with pytest.raises(ValueError):
        false_points([0.0, float("nan"), 2.0], [0.6, 0.6, 0.6], VDD)
    with pytest.raises(ValueError):
        false_points([0.0, 1.0, 1.0], [0.6, 0.6, 0.6], VDD)
    with pytest.raises(ValueError):
        false_points(np.zeros((2, 3)), np.full((2, 3), 0.6), VDD)
