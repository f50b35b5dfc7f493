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
