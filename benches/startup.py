#!/usr/bin/env python3
# =============================================================================
# startup.py       Untrimmed start-up from a 10 us supply ramp
# =============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench, measure
from lazref.bench import emit

STOP_US   = 400.0
TOLERANCE = 0.01

# Adverse offsets, 3 sigma each: A0 pushed towards turning the core off
# (0.4 mV sigma from its offset deck), and the release comparator towards an
# early release (4.4 mV sigma from the kit's threshold mismatch of its pair
# and its loads).
A0_OFFSET_MV       = 1.2
DETECTOR_OFFSET_MV = 13.2


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--adverse", action="store_true",
                        help="add the adverse A0 and detector offsets")
    parser.add_argument("--a0-sign", choices=["off", "on"], default="off",
                        help="with --adverse, push A0 towards turning the core off "
                             "(default) or on")
    arguments = parser.parse_args(argv)
    corner = bench.corner_from_environment()

    if arguments.a0_sign != "off" and not arguments.adverse:
        parser.error("--a0-sign needs --adverse")

    top, ports, sources, netlist = "lazref", [], "", None
    if arguments.adverse:
        a0_offset = A0_OFFSET_MV if arguments.a0_sign == "off" else -A0_OFFSET_MV
        edits = [("xa0", 2, "a0_inp"), ("xstart", 3, "start_sense")]
        inside = [f"voffset_a0 a0_inp b_tap dc {a0_offset * 1e-3:g}",
                  f"voffset_start start_sense r0_top dc {DETECTOR_OFFSET_MV * 1e-3:g}"]
        netlist = bench.extended_netlist(corner, edits, "lazref_offset", "cells_offset",
                                         inside=inside)
        top = "lazref_offset"

    # final value from its own operating point, never the last sample
    final, _ = bench.operating_point(corner, bench.CODE_MID, corner.temp, "final",
                                     top=top, extra_ports=ports, netlist=netlist,
                                     extra_body=sources)
    data, _ = bench.transient(corner, bench.CODE_MID, corner.temp, STOP_US, "ramp",
                              vectors=["v(vdd)"], top=top, extra_ports=ports,
                              netlist=netlist, extra_body=sources)

    drop = data["core_drop"][-1]
    bench.check_core_running(drop, corner.temp, "end of ramp")

    settle = measure.settling_time(data["time"], data["v(vref)"], final["vref"], TOLERANCE)
    percent, peak, peak_time = measure.overshoot(data["time"], data["v(vref)"], final["vref"])
    emit("final_mv", final["vref"] * 1e3)
    emit("settle_us", settle * 1e6, "{:.2f}")
    emit("peak_mv", peak * 1e3, "{:.2f}")
    emit("peak_us", peak_time * 1e6, "{:.2f}")
    emit("overshoot_pct", percent, "{:.3f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
