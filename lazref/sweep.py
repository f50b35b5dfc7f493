# =============================================================================
# sweep.py      False points in a DC temperature sweep
# =============================================================================

import numpy as np


def false_points(temps, values, vdd):
    """Temperatures of a sweep whose value is not a number or lies outside
    the rails, which only the kit's false poly states give."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or temps.ndim != 1 or len(temps) < 2:
        raise ValueError("needs one sweep of 2 or more points, temperatures and values alike")
    bad = ~(np.isfinite(values) & (values > 0.0) & (values < vdd))
    return [float(temp) for temp in temps[bad]]
