#!/usr/bin/env python3
# =============================================================================
# function.py      Untrimmed V_REF after a supply ramp, with key nodes
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench
from lazref.bench import BenchError, emit

# amplifier and the net it drives
AMPLIFIERS = [("a0", "vg"), ("a1", "vn"), ("a2", "vf")]

# The amplifier keeps 80 dB of gain from 0.30 V up to 0.83 V below vdd.
OUTPUT_LOW  = 0.30
OUTPUT_HEAD = 0.83


def main():
    corner = bench.corner_from_environment()

    # operating points at codes 0, 16 and 31, each seeded from the end of its
    # own supply ramp
    probes = "\n".join([
        "let v_b_a = v(xdut.r0_top) - v(xdut.a)",
        "echo RESULT v_b_a $&v_b_a",
        "let v_e_c = v(xdut.e) - v(xdut.c)",
        "echo RESULT v_e_c $&v_e_c",
        "let v_g = v(xdut.vg)",
        "echo RESULT vg $&v_g",
    ] + [line for amplifier, output in AMPLIFIERS for line in (
        f"let {amplifier}_tail = v(vdd) - v(xdut.x{amplifier}.tail)",
        f"echo RESULT {amplifier}_tail $&{amplifier}_tail",
        f"let {amplifier}_out = v(xdut.{output})",
        f"echo RESULT {amplifier}_out $&{amplifier}_out",
    )])
    mid, _ = bench.operating_point(corner, bench.CODE_MID, corner.temp, "op_mid", probes)
    low, _ = bench.operating_point(corner, 0, corner.temp, "op_low")
    high, _ = bench.operating_point(corner, bench.CODE_MAX, corner.temp, "op_high")

    vref_ramp = mid["vref_ramp"]
    if abs(vref_ramp - mid["vref"]) > 0.001 * mid["vref"]:
        raise BenchError(f"V_REF after the ramp {vref_ramp * 1e3:.3f} mV differs from "
                         f"the operating point {mid['vref'] * 1e3:.3f} mV")

    # trim law (284 + code)/300 against code 16
    for label, code, point in (("low", 0, low), ("high", bench.CODE_MAX, high)):
        emit(f"law_error_{label}_pct",
             (point["vref"] / mid["vref"] / ((284 + code) / (284 + 16)) - 1.0) * 100.0)

    emit("vref_mid_mv", vref_ramp * 1e3)
    emit("vref_op_mv", mid["vref"] * 1e3)
    emit("vref_code0_mv", low["vref"] * 1e3)
    emit("vref_code31_mv", high["vref"] * 1e3)
    emit("v_b_minus_a_mv", mid["v_b_a"] * 1e3)
    emit("v_e_minus_c_mv", mid["v_e_c"] * 1e3)
    emit("vg_v", mid["vg"])
    emit("supply_ua", mid["supply"] * 1e6)
    for amplifier, _ in AMPLIFIERS:
        output = mid[f"{amplifier}_out"]
        emit(f"{amplifier}_tail_vsd_mv", mid[f"{amplifier}_tail"] * 1e3, "{:.1f}")
        emit(f"{amplifier}_out_v", output, "{:.4f}")
        emit(f"{amplifier}_out_margin_mv",
             min(output - OUTPUT_LOW, corner.vdd - OUTPUT_HEAD - output) * 1e3, "{:.1f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
