#!/usr/bin/env python3
# =============================================================================
# startup_dip.py   Recovery of V_REF after a supply dip from the running state
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench, measure
from lazref.bench import BenchError, emit

TOLERANCE = 0.01
START_US  = 2.0
RETURN_US = START_US + bench.DIP_FALL_US + bench.DIP_HOLD_US

# 100 us past the 200 us limit, so a settling time up to the limit is found
# and V_REF is seen to stay in the band
WINDOW_US = 300.0

# pin loads of the regulators' error amplifiers
SUPPLY_PIN_PF = 100.0
DRIVER_CELL   = "sky130_fd_sc_hd__inv_1"
INPUT_W, INPUT_L = 20.0, 1.0


def level_name(level):
    return f"{level:.2f}".replace(".", "v")


def dip_body(level, code):
    """Supply dip, trim pins from inverters on vdd, and V_REF into 10 pF and
    the gate of an amplifier's PMOS input."""
    lines = [bench.dip_supply(level, bench.DIP_FALL_US, bench.DIP_HOLD_US, bench.DIP_RISE_US,
                              START_US),
             f"cpin vdd 0 {SUPPLY_PIN_PF:g}p"]
    for bit in range(5):
        driver_in = "0" if (code >> bit) & 1 else "vdd"
        lines.append(f"xdrive{bit} {driver_in} 0 0 vdd vdd trim{bit} {DRIVER_CELL}")
    # the input device's channel is held at vdd, so vref sees its whole gate
    area = INPUT_W * 0.29
    lines += ["xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 lazref",
              f"cload vref 0 {bench.LOAD_PF:g}p",
              f"xinput vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w={INPUT_W:g} l={INPUT_L:g} "
              f"ad={area:g} as={area:g} pd={2 * INPUT_W + 0.58:g} ps={2 * INPUT_W + 0.58:g}"]
    return "\n".join(lines)


def run_dip(corner, level, seeds, driver):
    name = f"dip_{level_name(level)}"
    stop_us = RETURN_US + WINDOW_US
    saved = ["v(vref)", "v(vdd)", "core_drop", "v(xdut.vg)", "v(xdut.vl)"]
    control = "\n".join([
        f"option temp={corner.temp:g}",
        "op",
        "let vref_op = v(vref)",
        "echo RESULT vref $&vref_op",
        bench.core_check_lines(),
        f"tran 0.2u {stop_us:g}u 0 {bench.MAX_STEP_US:g}u",
        "let core_drop = v(xdut.r0_top) - v(xdut.r0_bottom)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(saved)}",
    ])
    body = "\n".join([driver, dip_body(level, bench.CODE_MID), seeds])
    log = bench.run_spice(bench.deck(f"{name} supply dip", corner, body, control),
                          corner.workdir, name)
    final = bench.results(log, ["vref", "core_drop"], name)
    bench.check_core_running(final["core_drop"], corner.temp, f"{name} before the dip")
    data = measure.read_wrdata(corner.workdir / f"{name}.txt")
    return final["vref"], data


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--levels", type=float, nargs="+", default=list(bench.DIP_LEVELS_V),
                        help="supply levels of the dips in V")
    arguments = parser.parse_args(argv)
    corner = bench.corner_from_environment()
    if any(not 0 <= level < corner.vdd for level in arguments.levels):
        parser.error(f"dip levels must lie from 0 V to below vdd ({corner.vdd:g} V)")

    seeds, _ = bench.settled_state(corner, bench.CODE_MID, corner.temp, "running")
    driver = bench.standard_cell(DRIVER_CELL)

    worst, missed, finals = 0.0, [], []
    for level in arguments.levels:
        final, data = run_dip(corner, level, seeds, driver)
        finals.append(final)
        time, vref = data["time"], data["v(vref)"]
        if abs(vref[0] - final) > 1e-4:
            raise BenchError(f"dip to {level:g} V: transient starts at {vref[0] * 1e3:.3f} mV, "
                             f"not at the operating point {final * 1e3:.3f} mV")
        bench.check_node_range({key: float(np.max(np.abs(values))) for key, values in data.items()
                                if key.startswith("v(")}, corner.vdd, f"dip to {level:g} V")
        tag = level_name(level)
        if abs(vref[-1] - final) > TOLERANCE * abs(final):
            print(f"# dip to {level:g} V: V_REF {vref[-1] * 1e3:.2f} mV against "
                  f"{final * 1e3:.2f} mV at {WINDOW_US:g} us after the return, "
                  f"R0 drop {data['core_drop'][-1] * 1e3:.2f} mV, "
                  f"vg {data['v(xdut.vg)'][-1]:.3f} V")
            missed.append(level)
            continue
        bench.check_core_running(data["core_drop"][-1], corner.temp,
                                 f"end of the window after the dip to {level:g} V")
        settle = measure.recovery_time(time, vref, final, TOLERANCE, RETURN_US * 1e-6) * 1e6
        emit(f"settle_{tag}_us", settle, "{:.2f}")
        worst = max(worst, settle)

    if missed:
        raise BenchError("V_REF not within 1% at the end of the window after the dip to "
                         + ", ".join(f"{level:g} V" for level in missed))
    emit("final_mv", finals[0] * 1e3)
    emit("settle_us", worst, "{:.2f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
