# =============================================================================
# tempsweep.py      Trimmed V_REF against temperature, false points
# =============================================================================

from dataclasses import dataclass

import numpy as np

from lazref import bench, measure
from lazref.bench import BenchError

# The bow of V_REF bends a 5 C grid by under 10 uV, so a point 50 uV off the
# line through its neighbours is a false state of the kit's poly model, unless
# the neighbours themselves differ by half as much or more. That leaves a
# steep slope and the step that the kit's models give at a fixed temperature
# alone, whatever the path of the sweep.
SPIKE_V = 50e-6

TEMP_LOW       = -40.0
TEMP_HIGH      = 125.0
TEMP_STEP_HOT  = 1.0
TEMP_STEP_COLD = 5.0
TEMP_START     = 25.0
MOST_REPLACED  = 3
SWEEP_OPTIONS  = ".options reltol=1e-6 rshunt=1e15"
FILTER_DROP_LINES = "\n".join(["let filter_drop_op = v(xdut.vl) - v(vref)",
                               "echo RESULT filter_drop $&filter_drop_op"])


def false_points(temps, values, vdd, spike=SPIKE_V):
    """Temperatures of a sweep, in sweep order, whose value is not a number,
    lies outside the rails, or stands alone off its neighbours by more than
    spike. An end point is held to the line through its two inner
    neighbours."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or temps.ndim != 1 or len(temps) < 2:
        raise ValueError("needs one sweep of 2 or more points, temperatures and values alike")
    if not np.all(np.isfinite(temps)):
        raise ValueError("temperatures must be numbers")
    bad = ~(np.isfinite(values) & (values > 0.0) & (values < vdd))

    with np.errstate(invalid="ignore"):
        deviation = np.abs(values[1:-1] - 0.5 * (values[:-2] + values[2:]))
        spread = np.abs(values[2:] - values[:-2])
        bad[1:-1] |= (deviation > spike) & (deviation > 2.0 * spread)
        if len(temps) >= 3:
            bad[0] |= false_end(temps[:3], values[:3], spike)
            bad[-1] |= false_end(temps[:-4:-1], values[:-4:-1], spike)
    return [float(temp) for temp in temps[bad]]


def false_end(temps, values, spike):
    """Whether the first of three points stands off the straight line through
    the other two by more than spike and more than twice their step."""
    # An end has one neighbour, so the line through the two inner points is
    # carried out to it. Steps of unequal length are allowed for.
    if temps[1] == temps[2]:
        raise ValueError(f"two points at {temps[1]:g} C")
    step = values[1] - values[2]
    expected = values[1] + step * (temps[0] - temps[1]) / (temps[1] - temps[2])
    deviation = abs(values[0] - expected)
    return bool(deviation > spike and deviation > 2.0 * abs(step))


# =============================================================================
# Trimmed V_REF sweep, whole circuit
# =============================================================================

def sweep(corner, code, seeds, step_hot, step_cold, name):
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc temp {TEMP_START:g} {TEMP_HIGH:g} {step_hot:g}",
        "let core_drop = v(xdut.r0_top) - v(xdut.r0_bottom)",
        "let filter_drop = v(xdut.vl) - v(vref)",
        f"wrdata {name}_hot.txt v(vref) core_drop filter_drop",
        f"dc temp {TEMP_START:g} {TEMP_LOW:g} {-step_cold:g}",
        "let core_drop = v(xdut.r0_top) - v(xdut.r0_bottom)",
        "let filter_drop = v(xdut.vl) - v(vref)",
        f"wrdata {name}_cold.txt v(vref) core_drop filter_drop",
    ])
    # At the default reltol of 1e-3 each point may stop as soon as Newton's
    # step is under 0.6 mV, and a sweep of small steps then drifts along a
    # false path and jumps back (0.5 mV near 116 C at slow). 1e-6 holds
    # every point to its own solution. The cold points converge slowly on
    # nodes held only by reverse-biased junctions, and a shunt of 1e15 Ohm on
    # every node halves their Newton iterations; it passes at most 2 fA.
    body = "\n".join([bench.supply_source(), bench.dut(code), seeds, SWEEP_OPTIONS])
    bench.run_spice(bench.deck("temperature sweep", corner, body, control),
                    corner.workdir, name)
    hot = measure.read_wrdata(corner.workdir / f"{name}_hot.txt")
    cold = measure.read_wrdata(corner.workdir / f"{name}_cold.txt")
    expected = (int(round((TEMP_HIGH - TEMP_START) / step_hot))
                + int(round((TEMP_START - TEMP_LOW) / step_cold)) + 1)
    temps = np.concatenate((cold["temp-sweep"][::-1], hot["temp-sweep"][1:]))
    if len(temps) != expected or temps[0] != TEMP_LOW or temps[-1] != TEMP_HIGH:
        raise BenchError(f"sweep gave {len(temps)} points from {temps[0]:g} to "
                         f"{temps[-1]:g} C, expected {expected} from {TEMP_LOW:g} to "
                         f"{TEMP_HIGH:g} C")
    false = [*false_points(cold["temp-sweep"], cold["v(vref)"], corner.vdd),
             *false_points(hot["temp-sweep"], hot["v(vref)"], corner.vdd)]
    vref = np.concatenate((cold["v(vref)"][::-1], hot["v(vref)"][1:]))
    drops = np.concatenate((cold["core_drop"][::-1], hot["core_drop"][1:]))
    filter_drops = np.concatenate((cold["filter_drop"][::-1], hot["filter_drop"][1:]))

    # a point where the core sits in its zero state is false as well
    for temp, drop in zip(temps, drops):
        try:
            bench.check_core_running(drop, temp, "sweep")
        except BenchError:
            false.append(float(temp))
    return temps, vref, drops, filter_drops, sorted(set(false))


@dataclass(frozen=True)
class SweepRecord:
    temps:        np.ndarray
    vref:         np.ndarray
    drops:        np.ndarray
    filter_drops: np.ndarray
    fine:         bool
    replaced:     tuple


def vref_sweep(corner, code):
    """V_REF, the R0 drop and the drop across R_F (vl - vref) of the whole
    circuit at one code from -40 to 125 C, with no false point left."""
    record = vref_sweep_record(corner, code)
    return record.temps, record.vref, record.drops, record.filter_drops


def vref_sweep_record(corner, code):
    """The same sweep, with whether it needed the finer grid and the
    temperatures taken from ramp-seeded operating points."""
    # Two sweeps outwards from the settled state at 25 C. Steps of 1 C keep
    # each hot point close to the last, because a wide Newton step can throw
    # the kit's poly model into overflow. Below 25 C every point needs some
    # 600 Newton iterations and gmin stepping however short the step, so the
    # cold side takes 5 C steps. The curve is smooth there, and a 5 C grid
    # moves its extremes by well under 1 uV.
    seeds, _ = bench.settled_state(corner, code, TEMP_START, "sweep")
    temps, vref, drops, filter_drops, false = sweep(corner, code, seeds, TEMP_STEP_HOT,
                                                    TEMP_STEP_COLD, "sweep")

    # A point outside the rails, off its neighbours or with the core stopped
    # is a false state of the kit's poly model or of the sweep's path. The
    # sweep is then run again on a finer grid, which takes another path, and
    # only a sweep with no such point is measured.
    fine = bool(false)
    if false:
        print(f"# false points at {', '.join(f'{temp:g}' for temp in false)} C, "
              "sweeping again on a finer grid")
        temps, vref, drops, filter_drops, false = sweep(corner, code, seeds,
                                                        TEMP_STEP_HOT / 2,
                                                        TEMP_STEP_COLD / 5, "sweep_fine")

    # A point that both paths leave false is taken from an operating point
    # seeded by a supply ramp at that temperature, as the vref bench reads
    # V_REF, with its own rail and core checks. Few such points are expected.
    if false:
        if len(false) > MOST_REPLACED:
            raise BenchError("false points in both sweeps, at "
                             + ", ".join(f"{temp:g}" for temp in false) + " C")
        for temp in false:
            index = int(np.flatnonzero(temps == temp)[0])
            point, log = bench.operating_point(corner, code, temp, f"point_{index}",
                                               extra=FILTER_DROP_LINES)
            print(f"# {temp:g} C from a ramp-seeded operating point: "
                  f"{point['vref'] * 1e3:.4f} mV")
            vref[index] = point["vref"]
            drops[index] = point["core_drop"]
            filter_drops[index] = bench.results(log, ["filter_drop"],
                                                f"point_{index}")["filter_drop"]
        left = false_points(temps, vref, corner.vdd)
        if left:
            raise BenchError("false points after the operating points, at "
                             + ", ".join(f"{temp:g}" for temp in left) + " C")

    for temp, drop in zip(temps, drops):
        bench.check_core_running(drop, temp, f"sweep at {temp:g} C")
    return SweepRecord(temps, vref, drops, filter_drops, fine, tuple(false))
