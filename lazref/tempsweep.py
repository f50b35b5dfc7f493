# =============================================================================
# tempsweep.py      False points in a DC temperature sweep
# =============================================================================

import numpy as np

# The bow of V_REF bends a 5 C grid by under 10 uV, so a point 50 uV off the
# line through its neighbours is a false state of the kit's poly model, unless
# the neighbours themselves differ by half as much or more. That leaves a
# steep slope and the step that the kit's models give at a fixed temperature
# alone, whatever the path of the sweep.
SPIKE_V = 50e-6


def false_points(temps, values, vdd, spike=SPIKE_V):
    """Temperatures of a sweep, in sweep order, whose value is not a number,
    lies outside the rails, or stands alone off its neighbours by more than
    spike."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or temps.ndim != 1 or len(temps) < 2:
        raise ValueError("needs one sweep of 2 or more points, temperatures and values alike")
    bad = ~(np.isfinite(values) & (values > 0.0) & (values < vdd))

    with np.errstate(invalid="ignore"):
        deviation = np.abs(values[1:-1] - 0.5 * (values[:-2] + values[2:]))
        spread = np.abs(values[2:] - values[:-2])
        bad[1:-1] |= (deviation > spike) & (deviation > 2.0 * spread)
    return [float(temp) for temp in temps[bad]]
