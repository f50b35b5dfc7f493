# =============================================================================
# test_amplifier_range.py      Known answers for the output range margin
# =============================================================================

import numpy as np
import pytest

from lazref.measure import gain_range_margin

FLOOR_DB = 80.0


def plateau(levels, low=0.35, high=1.40, top_db=90.0, slope_db=200.0):
    """90 dB between low and high, falling 200 dB/V outside, so the gain
    crosses 80 dB at low - 0.05 and high + 0.05."""
    below = np.clip(low - levels, 0.0, None)
    above = np.clip(levels - high, 0.0, None)
    return top_db - slope_db * (below + above)


LEVELS = np.round(np.arange(0.10, 1.701, 0.01), 6)


@pytest.mark.parametrize("level, expected", [
    (0.50, 0.20),     # nearer the low edge at 0.30
    (1.30, 0.15),     # nearer the high edge at 1.45
    (0.875, 0.575),   # midway
    (0.25, -0.05),    # below the range
    (1.55, -0.10),    # above it
])
def test_known_answer(level, expected):
    margin = gain_range_margin(LEVELS, plateau(LEVELS), level, FLOOR_DB)
    assert margin == pytest.approx(expected, abs=1e-6)


def test_edge_between_samples_is_interpolated():
    levels = np.array([0.2, 0.3, 0.4, 0.5, 0.6, 0.7])
    gain = np.array([70.0, 76.0, 84.0, 90.0, 90.0, 90.0])
    assert gain_range_margin(levels, gain, 0.5, FLOOR_DB) == pytest.approx(0.15)


def test_sweep_end_stands_as_edge():
    gain = np.full(LEVELS.size, 95.0)
    assert gain_range_margin(LEVELS, gain, 0.40, FLOOR_DB) == pytest.approx(0.30)
    assert gain_range_margin(LEVELS, gain, 1.50, FLOOR_DB) == pytest.approx(0.20)


def test_floor_matters():
    gain = plateau(LEVELS)
    assert gain_range_margin(LEVELS, gain, 0.50, 70.0) == pytest.approx(0.25)


@pytest.mark.parametrize("levels, gain, level", [
    ([0.1, 0.2, 0.3], [90.0, 90.0], 0.2),            # unequal lengths
    ([0.1, 0.3, 0.2], [90.0, 90.0, 90.0], 0.2),      # not increasing
    ([0.1, 0.2, 0.3], [90.0, np.nan, 90.0], 0.2),    # garbled sample
    ([0.1, 0.2, 0.3], [90.0, 90.0, 90.0], 0.5),      # level outside the sweep
    ([0.1, 0.2, 0.3], [70.0, 75.0, 79.0], 0.2),      # never reaches the floor
    ([0.1], [90.0], 0.1),                            # one sample
    ([], [], 0.1),                                   # nothing
])
def test_bad_input_fails(levels, gain, level):
    with pytest.raises(ValueError):
        gain_range_margin(levels, gain, level, FLOOR_DB)
