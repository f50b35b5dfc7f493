#!/usr/bin/env python3
# =============================================================================
# trim_procedure.py      Production trim of one die at 27 C
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench, measure, production, trim
from lazref.bench import BenchError, emit

TEST_TEMP = 27.0
CHANGE_US = 500.0
STOP_US   = CHANGE_US + production.WAIT_MS * 1e3
TOLERANCE = 0.001

# The bypass opens within the first 500 us, and a long step across its edge
# moves V_REF by up to 1 mV, so the steps are held at 1 us as in code_step.
MAX_STEP_US = 1.0

# V_REF at the code change must still be the reading's die and level.
SAME_DIE = 0.001


def main():
    corner = bench.corner_from_environment()

    # reading at mid-code
    reading, _ = bench.operating_point(corner, bench.CODE_MID, TEST_TEMP, "reading")
    reading_mv = reading["vref"] * 1e3

    # code from the trim logic
    result = trim.trim_code(reading_mv, corner.workdir / "trim")
    if result.fail:
        emit("reading_mv", reading_mv)
        emit("code", result.code, "{:d}")
        emit("valid", result.valid, "{:d}")
        emit("fail", result.fail, "{:d}")
        print(f"error: trim logic raised fail on {reading_mv:.3f} mV", file=sys.stderr)
        return 1

    # code applied after power-up, then the wait
    changed = result.code != bench.CODE_MID
    if changed:
        final, _ = bench.operating_point(corner, result.code, TEST_TEMP, "final")
    pins = bench.trim_sources(bench.CODE_MID, result.code, CHANGE_US, bench.RAMP_US)
    data, _ = bench.transient(corner, bench.CODE_MID, TEST_TEMP, STOP_US, "apply",
                              ["v(xdut.byp)"], trim=pins, max_step_us=MAX_STEP_US)

    time, vref = data["time"], data["v(vref)"]
    bench.check_core_running(data["core_drop"][-1], TEST_TEMP, "end of the wait")
    if abs(time[-1] - STOP_US * 1e-6) > 1e-9:
        raise BenchError(f"transient ended at {time[-1] * 1e3:.4f} ms")
    bypass = float(np.interp(CHANGE_US * 1e-6, time, data["v(xdut.byp)"]))
    if bypass > 0.2 * corner.vdd:
        raise BenchError(f"bypass still closed at the code change ({bypass:.3f} V)")
    before = float(np.interp(CHANGE_US * 1e-6, time, vref))
    if abs(before - reading["vref"]) > SAME_DIE * reading["vref"]:
        raise BenchError(f"V_REF before the change {before * 1e3:.3f} mV differs from "
                         f"the reading {reading_mv:.3f} mV")
    if changed:
        settle = measure.settling_time(time, vref, final["vref"], TOLERANCE,
                                       t_start=CHANGE_US * 1e-6)

    # verify at the end of the wait
    verify_mv = float(vref[-1]) * 1e3
    emit("reading_mv", reading_mv)
    emit("code", result.code, "{:d}")
    emit("valid", result.valid, "{:d}")
    emit("fail", result.fail, "{:d}")
    emit("verify_mv", verify_mv)
    if changed:
        emit("final_mv", final["vref"] * 1e3)
        emit("settle_ms", settle * 1e3, "{:.3f}")
    else:
        print("# code stays at mid-code, so V_REF has no step to settle")
    return 0


if __name__ == "__main__":
    bench.run(main)
