#!/usr/bin/env python3
# =============================================================================
# tc.py            Trimmed V_REF over temperature, box method
# =============================================================================

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench, measure, mismatch, trim
from lazref.tempsweep import false_points
from lazref.bench import BenchError, emit

TEMP_LOW       = -40.0
TEMP_HIGH      = 125.0
TEMP_STEP_HOT  = 1.0
TEMP_STEP_COLD = 5.0
TEMP_START     = 25.0
MOST_REPLACED  = 3


def mismatch_group(corner):
    # Set by the mismatch shares target through signoff's --at
    group = os.environ.get("SIGNOFF_MISMATCH_GROUP")
    if not group:
        return corner
    name = mismatch.group_name(group)
    print(f"# kit mismatch on for group {name} alone")
    netlist = corner.workdir / f"design_{name}.spice"
    netlist.write_text(mismatch.only_group(corner.netlist.read_text(), name))
    return dataclasses.replace(corner, netlist=netlist)


def trimmed_code(corner):
    # The reading is printed before the trim logic judges it, so a sample
    # that the logic refuses still leaves its reading in the log.
    values, _ = bench.operating_point(corner, bench.CODE_MID, 27.0, "trim_reading")
    reading_mv = values["vref"] * 1e3
    emit("reading_mv", reading_mv, "{:.3f}")
    result = trim.trim_code(reading_mv, corner.workdir / "trim")
    print(f"# trim logic gives code {result.code} (valid {result.valid}, fail {result.fail})")
    if result.fail or not result.valid:
        raise BenchError(f"trim logic failed the reading {reading_mv:.3f} mV")
    return result.code


def sweep(corner, code, seeds, step_hot, step_cold, name):
    control = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc temp {TEMP_START:g} {TEMP_HIGH:g} {step_hot:g}",
        "let core_drop = v(xdut.r0_top) - v(xdut.r0_bottom)",
        f"wrdata {name}_hot.txt v(vref) core_drop",
        f"dc temp {TEMP_START:g} {TEMP_LOW:g} {-step_cold:g}",
        "let core_drop = v(xdut.r0_top) - v(xdut.r0_bottom)",
        f"wrdata {name}_cold.txt v(vref) core_drop",
    ])
    body = "\n".join([bench.supply_source(), bench.dut(code), seeds])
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

    # a point where the core sits in its zero state is false as well
    for temp, drop in zip(temps, drops):
        try:
            bench.check_core_running(drop, temp, "sweep")
        except BenchError:
            false.append(float(temp))
    return temps, vref, drops, sorted(set(false))


def main():
    corner = mismatch_group(bench.corner_from_environment())
    code = trimmed_code(corner)

    # Two sweeps outwards from the settled state at 25 C. Steps of 1 C keep
    # each hot point close to the last, because a wide Newton step can throw
    # the kit's poly model into overflow. Below 25 C every point needs some
    # 600 Newton iterations and gmin stepping however short the step, so the
    # cold side takes 5 C steps. The curve is smooth there, and a 5 C grid
    # moves its extremes by well under 1 uV.
    seeds, _ = bench.settled_state(corner, code, TEMP_START, "sweep")
    temps, vref, drops, false = sweep(corner, code, seeds, TEMP_STEP_HOT, TEMP_STEP_COLD,
                                      "sweep")

    # A point outside the rails, off its neighbours or with the core stopped
    # is a false state of the kit's poly model or of the sweep's path. The
    # sweep is then run again on a finer grid, which takes another path, and
    # only a sweep with no such point is measured.
    if false:
        print(f"# false points at {', '.join(f'{temp:g}' for temp in false)} C, "
              "sweeping again on a finer grid")
        temps, vref, drops, false = sweep(corner, code, seeds, TEMP_STEP_HOT / 2,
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
            point, _ = bench.operating_point(corner, code, temp, f"point_{index}")
            print(f"# {temp:g} C from a ramp-seeded operating point: "
                  f"{point['vref'] * 1e3:.4f} mV")
            vref[index] = point["vref"]
            drops[index] = point["core_drop"]
        left = false_points(temps, vref, corner.vdd)
        if left:
            raise BenchError("false points after the operating points, at "
                             + ", ".join(f"{temp:g}" for temp in left) + " C")

    for temp, drop in zip(temps, drops):
        bench.check_core_running(drop, temp, f"sweep at {temp:g} C")

    # measured curve, for the datasheet plots
    np.savetxt(corner.workdir / "curve.txt", np.column_stack((temps, vref)),
               fmt="%.9g", header="temp vref", comments="")

    for temp, value in zip(temps, vref):
        if temp % 5 != 0:
            continue
        print(f"# {temp:7.1f} C  {value * 1e3:9.4f} mV")
    emit("code", code, "{:d}")
    emit("vref_min_mv", vref.min() * 1e3)
    emit("vref_max_mv", vref.max() * 1e3)
    emit("tc_ppm", measure.box_tc_ppm(temps, vref), "{:.3f}")

    # End-to-end slope with its sign, which adds up over mismatch sources
    # where the box figure does not
    emit("slope_ppm", (vref[-1] - vref[0]) / (vref.mean() * (temps[-1] - temps[0])) * 1e6,
         "{:.3f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
