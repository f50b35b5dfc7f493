#!/usr/bin/env python3
# =============================================================================
# tc.py            Trimmed V_REF over temperature, box method
# =============================================================================

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench, measure, mismatch, tempsweep, trim, variants
from lazref.bench import BenchError, emit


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


def without_nlc(corner):
    # The curvature check runs the same sweep with R3 to R5 taken out
    text, removed = variants.without_nlc(corner.netlist.read_text())
    print(f"# curvature branch taken out ({removed} resistor segments)")
    netlist = corner.workdir / "design_without_nlc.spice"
    netlist.write_text(text)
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--without-nlc", action="store_true",
                        help="take R3, R4 and R5 out of the core")
    args = parser.parse_args()

    corner = mismatch_group(bench.corner_from_environment())
    if args.without_nlc:
        # Without the branch I_REF carries I_NL as well, about 7% more, which
        # leaves the trim range. The bow does not depend on the scale, so
        # the sweep runs at mid-code.
        corner = without_nlc(corner)
        code = bench.CODE_MID
    else:
        code = trimmed_code(corner)

    record = tempsweep.vref_sweep_record(corner, code)
    temps, vref, filter_drops = record.temps, record.vref, record.filter_drops

    # how the sweep went, printed only
    emit("fine_sweep", int(record.fine), "{:d}")
    emit("replaced_points", len(record.replaced), "{:d}")

    # measured curve, for the datasheet plots
    np.savetxt(corner.workdir / "curve.txt", np.column_stack((temps, vref)),
               fmt="%.9g", header="temp vref", comments="")

    print("#    temp     V_REF    vl - vref")
    for temp, value, drop in zip(temps, vref, filter_drops):
        if temp % 5 != 0:
            continue
        print(f"# {temp:7.1f} C  {value * 1e3:9.4f} mV  {drop * 1e6:8.2f} uV")
    emit("code", code, "{:d}")
    emit("vref_min_mv", vref.min() * 1e3)
    emit("vref_max_mv", vref.max() * 1e3)
    emit("tc_ppm", measure.box_tc_ppm(temps, vref), "{:.3f}")
    emit("bow_uv", measure.bow(temps, vref) * 1e6, "{:.1f}")

    # Leakage into vref shifts it across R_F (32 MOhm), and trim at 27 C
    # leaves only the change from there
    emit("leak_bend_uv", measure.leakage_bend(temps, filter_drops) * 1e6, "{:.2f}")

    # End-to-end slope with its sign, which adds up over mismatch sources
    # where the box figure does not
    emit("slope_ppm", (vref[-1] - vref[0]) / (vref.mean() * (temps[-1] - temps[0])) * 1e6,
         "{:.3f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
