#!/usr/bin/env python3
# =============================================================================
# function.py      Untrimmed V_REF after a supply ramp, with key nodes
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from lazref import bench, measure
from lazref.bench import BenchError, emit

# amplifier, the net it drives, and its inputs (inp, inn)
AMPLIFIERS = [("a0", "vg", "b_tap", "a_tap"),
              ("a1", "vn", "e_tap", "c_tap"),
              ("a2", "vf", "f_tap", "a_tap")]
CELLS = {"a0": "lazref_ota_a0", "a1": "lazref_ota", "a2": "lazref_ota"}

# A0's finite gain is in the TC budget at 80 dB, so an output level counts
# as inside the amplifier's range only where the gain reaches that.
GAIN_FLOOR_DB = 80.0
LEVEL_STEP    = 0.01
LEVEL_EDGE    = 0.10


def output_range_margins(corner, point):
    """Output margin of each amplifier at its operating point.

    Each amplifier is copied into a follower with a level shift, biased from
    the same vbp, at the same supply, temperature and input common mode, and
    its DC gain is read at output levels in 10 mV steps. The margin is the
    distance from its real output level to the nearer edge of the range with
    80 dB or more."""
    levels = np.round(np.arange(LEVEL_EDGE, corner.vdd - LEVEL_EDGE + 1e-9, LEVEL_STEP), 6)
    body = [f"vsupply vdd 0 dc {point['vdd']:.6g}",
            f"vbias vbp 0 dc {point['vbp']:.6g}"]
    for amplifier, _, _, _ in AMPLIFIERS:
        common = point[f"{amplifier}_cm"]
        body += [f"vin_{amplifier} inp_{amplifier} 0 dc {common:.6g} ac 1",
                 f"vshift_{amplifier} out_{amplifier} inn_{amplifier} dc 0",
                 f"x{amplifier} vdd 0 inp_{amplifier} inn_{amplifier} out_{amplifier} vbp "
                 f"{CELLS[amplifier]}"]
    control = [f"option temp={corner.temp:g}",
               "compose levels values " + " ".join(f"{level:g}" for level in levels),
               "let index = 0",
               f"while index < {levels.size}",
               "let level = levels[index]"]
    for amplifier, _, _, _ in AMPLIFIERS:
        common = point[f"{amplifier}_cm"]
        control += [f"let shift = level - {common:.6g}",
                    f"alter vshift_{amplifier} dc = $&shift"]
    control += ["ac lin 1 1 1"]
    for amplifier, _, _, _ in AMPLIFIERS:
        control += [f"let gain_{amplifier} = db(mag(v(out_{amplifier}) / "
                    f"(v(inp_{amplifier}) - v(inn_{amplifier}))))"]
    control += ["echo RANGE $&level " + " ".join(f"$&gain_{amplifier}"
                                                  for amplifier, _, _, _ in AMPLIFIERS),
                "destroy",
                "let index = index + 1",
                "end"]
    log = bench.run_spice(bench.deck("amplifier output range", corner, "\n".join(body),
                                     "\n".join(control)),
                          corner.workdir, "output_range")

    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["RANGE"]:
            continue
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError:
            raise BenchError(f"output range: unparsed line {line.strip()!r}") from None
    if len(rows) != levels.size or any(len(row) != 1 + len(AMPLIFIERS) for row in rows):
        raise BenchError(f"output range: {len(rows)} of {levels.size} levels read")
    table = np.array(rows)
    if not np.allclose(table[:, 0], levels, atol=1e-6):
        raise BenchError("output range: levels read back differ from those set")

    margins = {}
    for column, (amplifier, _, _, _) in enumerate(AMPLIFIERS, start=1):
        margins[amplifier] = measure.gain_range_margin(levels, table[:, column],
                                                       point[f"{amplifier}_out"],
                                                       GAIN_FLOOR_DB)
    return margins


def main():
    corner = bench.corner_from_environment()

    # operating points at codes 0, 16 and 31, all seeded from the end of the
    # mid-code supply ramp
    probes = "\n".join([
        "let v_b_a = v(xdut.r0_top) - v(xdut.a)",
        "echo RESULT v_b_a $&v_b_a",
        "let v_e_c = v(xdut.e) - v(xdut.c)",
        "echo RESULT v_e_c $&v_e_c",
        "let v_g = v(xdut.vg)",
        "echo RESULT vg $&v_g",
        "let v_bp = v(xdut.vbp)",
        "echo RESULT vbp $&v_bp",
        "let v_dd = v(vdd)",
        "echo RESULT vdd $&v_dd",
    ] + [line for amplifier, output, positive, negative in AMPLIFIERS for line in (
        f"let {amplifier}_tail = v(vdd) - v(xdut.x{amplifier}.tail)",
        f"echo RESULT {amplifier}_tail $&{amplifier}_tail",
        f"let {amplifier}_out = v(xdut.{output})",
        f"echo RESULT {amplifier}_out $&{amplifier}_out",
        f"let {amplifier}_cm = (v(xdut.{positive}) + v(xdut.{negative})) / 2",
        f"echo RESULT {amplifier}_cm $&{amplifier}_cm",
    )])
    state = bench.settled_state(corner, bench.CODE_MID, corner.temp, "op_mid")
    mid, _ = bench.operating_point(corner, bench.CODE_MID, corner.temp, "op_mid", probes,
                                   state=state)
    low, _ = bench.operating_point(corner, 0, corner.temp, "op_low", state=state)
    high, _ = bench.operating_point(corner, bench.CODE_MAX, corner.temp, "op_high",
                                    state=state)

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
    emit("vbp_v", mid["vbp"])
    emit("supply_ua", mid["supply"] * 1e6)
    margins = output_range_margins(corner, mid)
    for amplifier, _, _, _ in AMPLIFIERS:
        emit(f"{amplifier}_tail_vsd_mv", mid[f"{amplifier}_tail"] * 1e3, "{:.1f}")
        emit(f"{amplifier}_out_v", mid[f"{amplifier}_out"], "{:.4f}")
        emit(f"{amplifier}_out_margin_mv", margins[amplifier] * 1e3, "{:.1f}")
    emit("amp_margin_mv", min(margins.values()) * 1e3, "{:.1f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
