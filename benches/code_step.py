#!/usr/bin/env python3
# =============================================================================
# code_step.py     V_REF settling after a trim code change
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench, measure
from lazref.bench import BenchError, emit

CODE_FROM = bench.CODE_MID
CODE_TO   = 15
CHANGE_US = 500.0
TOLERANCE = 0.001

# The window reaches 0.5 ms past the 10 ms limit, so any settling time up to
# the limit is found and a move still outside the band at the end fails
LIMIT_US  = 10000.0
STOP_US   = CHANGE_US + LIMIT_US + 500.0

# A long step across the bypass opening moves V_REF by up to 1 mV (trapezoidal
# error at the switch edge, 20 us steps), which is more than the band. 1 us
# keeps it under 0.05 mV.
MAX_STEP_US = 1.0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--to", type=int, default=CODE_TO,
                        help=f"code applied at the change, from {CODE_FROM} (default {CODE_TO})")
    arguments = parser.parse_args(argv)
    if arguments.to == CODE_FROM or not 0 <= arguments.to <= bench.CODE_MAX:
        parser.error(f"--to must be a code other than {CODE_FROM} in 0..{bench.CODE_MAX}")
    corner = bench.corner_from_environment()

    final, _ = bench.operating_point(corner, arguments.to, corner.temp, "final")
    trim = bench.trim_sources(CODE_FROM, arguments.to, CHANGE_US, bench.RAMP_US)
    data, _ = bench.transient(corner, CODE_FROM, corner.temp, STOP_US, "step",
                              ["v(xdut.byp)"], trim=trim, max_step_us=MAX_STEP_US)

    time = data["time"]
    bypass = float(np.interp(CHANGE_US * 1e-6, time, data["v(xdut.byp)"]))
    if bypass > 0.2 * corner.vdd:
        raise BenchError(f"bypass still closed at the code change ({bypass:.3f} V)")
    bench.check_core_running(data["core_drop"][-1], corner.temp, "end of step")

    settle = measure.settling_time(time, data["v(vref)"], final["vref"], TOLERANCE,
                                   t_start=CHANGE_US * 1e-6)
    emit("final_mv", final["vref"] * 1e3)
    emit("settle_ms", settle * 1e3, "{:.3f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
