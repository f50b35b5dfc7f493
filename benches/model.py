#!/usr/bin/env python3
# =============================================================================
# model.py         Model parameters from block runs, then model against circuit
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench, measure, model, tempsweep, trim
from lazref.bench import BenchError, emit
from lazref.model import TEMPS, TEMP_NOMINAL

PNP_UNITS = {"Q1": 4, "Q0": 32, "Q2": 4}       # kit cells in each core PNP
CHECK_CODES = (0, 31)
STARTUP_STOP_US = 400.0
STARTUP_TOLERANCE = 0.01
DIP_AT_US = 300.0
DIP_WINDOW_US = 300.0

# Unit currents of the first guess at the core's node voltages. The resistor
# run needs the voltages only. They land within some 20 mV of the fitted
# point, which moves no resistor by more than 10 ppm.
GUESSED_UNIT_CURRENT = {"Q1": 0.3e-6, "Q0": 0.04e-6, "Q2": 0.6e-6}
GUESSED_VREF = 0.6


def at_nominal(values):
    return float(np.interp(TEMP_NOMINAL, TEMPS, values))


def drifted(parameters, name, temps):
    offsets = np.asarray(temps) - TEMP_NOMINAL
    return parameters[name] * (1.0 + parameters[f"{name}_TC1"] * offsets
                               + parameters[f"{name}_TC2"] * offsets ** 2)


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def start_parameters(law, vdd):
    parameters = {"VDD_NOMINAL": vdd, "VBE_N": law["N"]}
    for device in ("Q1", "Q0", "Q2"):
        parameters.update({f"{device}_VG": law["VG"], f"{device}_VR": law["VR"],
                           f"{device}_ETA": law["ETA"], f"{device}_C2": law["C2"],
                           f"{device}_IREF": model.CURRENT_REFERENCE})
    return parameters


def guessed_point(law):
    def v_eb(device):
        return model.grid_law_value(law, TEMPS, GUESSED_UNIT_CURRENT[device])

    flat = np.ones_like(TEMPS)
    unknown = np.full_like(TEMPS, np.nan)
    return model.Operating(v_a=v_eb("Q1"), v_b=v_eb("Q1"), v_c=v_eb("Q2"), v_d=v_eb("Q2"),
                           v_e=v_eb("Q2"), v_f=v_eb("Q1"), v_q0=v_eb("Q0"),
                           v_ref=GUESSED_VREF * flat, i_ref=unknown, i_q0=unknown,
                           i_q1=unknown, i_q2=unknown, i_m4=unknown, i_m7=unknown)


def resistor_parameters(corner, point):
    values, tap = model.resistor_run(corner, point)
    parameters = {"TAP": at_nominal(tap)}
    for name, series in values.items():
        nominal, first, second, residual = model.fit_drift(TEMPS, series)
        parameters.update({name: nominal, f"{name}_TC1": first, f"{name}_TC2": second})
        print(f"# {name} {nominal / 1e3:.3f} kOhm, TC1 {first * 1e6:.1f} ppm/K, "
              f"TC2 {second * 1e6:.3f} ppm/K2, residual {residual * 1e6:.1f} ppm")
    return parameters


def point_from_model(result, parameters):
    i_r5 = (result["v_e"] - result["v_f"]) / drifted(parameters, "R5", TEMPS)
    return model.Operating(v_a=result["v_a"], v_b=result["v_b"], v_c=result["v_c"],
                           v_d=result["v_d"], v_e=result["v_e"], v_f=result["v_f"],
                           v_q0=result["v_b"] - result["i_q0"] * drifted(parameters, "R0", TEMPS),
                           v_ref=result["vref"], i_ref=result["i_ref"], i_q0=result["i_q0"],
                           i_q1=result["i_q1"], i_q2=result["i_q2"], i_m4=result["i_m4"],
                           i_m7=result["v_f"] / drifted(parameters, "RD", TEMPS) - i_r5)


def pnp_parameters(corner, point, n):
    trajectories = {name: current / PNP_UNITS[name] for name, current in
                    (("Q1", point.i_q1), ("Q0", point.i_q0), ("Q2", point.i_q2))}
    coefficients = {name: model.polynomial(values, degree=2)
                    for name, values in trajectories.items()}
    voltages = model.pnp_trajectories(corner, coefficients)
    parameters = {}
    for name, vbe in voltages.items():
        reference = coefficients[name][0]
        currents = np.polynomial.polynomial.polyval(TEMPS - TEMP_NOMINAL, coefficients[name])
        law, residual = model.fit_device_law(TEMPS, vbe, currents, reference, n)
        print(f"# {name} V_EB law at {reference * 1e9:.2f} nA: VG {law['VG']:.5f} V, "
              f"VR {law['VR']:.5f} V, ETA {law['ETA']:.4f}, residual {residual * 1e6:.2f} uV")
        parameters.update({f"{name}_VG": law["VG"], f"{name}_VR": law["VR"],
                           f"{name}_ETA": law["ETA"], f"{name}_C2": law["C2"],
                           f"{name}_IREF": reference})
    return parameters


def mirror_parameters(corner, point):
    mirror = model.mirror_run(corner, point, corner.vdd)
    _, first, second, _ = model.fit_drift(TEMPS, mirror["ratio"])
    ratio = mirror["nominal_m8"] + mirror["nominal_unit16"]
    ratio_high = mirror["high_m8"] + mirror["high_unit16"]
    parameters = {"M8": mirror["nominal_m8"], "MIRROR_TC1": first, "MIRROR_TC2": second,
                  "MIRROR_PSR": (ratio_high / ratio - 1.0) / model.SUPPLY_STEP}
    for gate in ("vg", "vn", "vf"):
        print(f"# DC load of {gate}: {mirror[f'load_{gate}'][0] * 1e12:.2f} pA at -40 C, "
              f"{mirror[f'load_{gate}'][-1] * 1e12:.2f} pA at 125 C")
    for node in ("vl", "vref"):
        flat, hot, scale, residual = model.fit_leakage(TEMPS, mirror[f"leak_{node}"])
        parameters.update({f"{node.upper()}_LEAK_FLAT": flat, f"{node.upper()}_LEAK_HOT": hot,
                           f"{node.upper()}_LEAK_SCALE": scale})
        print(f"# leakage into {node}: {mirror[f'leak_{node}'][-1] * 1e12:.2f} pA at 125 C, "
              f"e-fold {scale:.2f} K, residual {residual * 1e12:.3f} pA")
    for bit in range(5):
        parameters[f"UNIT{bit}"] = mirror[f"unit{1 << bit}"]
    print(f"# mirror: M1/M0 {mirror['nominal_m1']:.5f}, M8 {parameters['M8'] * 300:.3f}/300, "
          "units " + ", ".join(f"{parameters[f'UNIT{bit}'] * 300:.3f}" for bit in range(5))
          + f"/300, supply term {parameters['MIRROR_PSR'] * 100:.4f} %/V")
    return parameters, mirror


def amplifier_parameters(corner, point, gates, tap):
    errors, shifts = model.amplifier_run(corner, point, gates, tap, corner.vdd)
    parameters = {}
    for amp, values in errors.items():
        coefficients = model.polynomial(values, degree=2)
        residual = np.max(np.abs(values - np.polynomial.polynomial.polyval(
            TEMPS - TEMP_NOMINAL, coefficients)))
        name = amp.upper()
        parameters.update({f"{name}_OS0": coefficients[0], f"{name}_OS1": coefficients[1],
                           f"{name}_OS2": coefficients[2],
                           f"{name}_PSR": shifts[amp] / model.SUPPLY_STEP})
        print(f"# {name} input error {coefficients[0] * 1e6:.1f} uV at 27 C, "
              f"{values[0] * 1e6:.1f} to {values[-1] * 1e6:.1f} uV from -40 to 125 C, "
              f"residual {residual * 1e6:.2f} uV")
    return parameters


def startup_parameters(corner, point, gates, parameters):
    def at_corner(values):
        return float(np.interp(corner.temp, TEMPS, values))

    delay = model.hold_delay(corner, at_corner(gates["vg"]), at_corner(gates["vbp"]),
                             at_corner(gates["vcas"]),
                             at_corner(point.v_b), at_corner(point.v_q0))
    capacitance = model.filter_capacitance(corner)
    load = float(drifted(parameters, "RL", corner.temp))
    tau = load * (capacitance + bench.LOAD_PF * 1e-12)
    print(f"# start-up: hold falls {delay * 1e6:.2f} us after release, C_F "
          f"{capacitance * 1e12:.2f} pF, R_L (C_F + load) {tau * 1e6:.2f} us")
    return {"VDD_START": model.SUPPLY_SEEN * corner.vdd, "DELAY_US": delay * 1e6,
            "TAU_US": tau * 1e6}


# -----------------------------------------------------------------------------
# Block runs and fits
# -----------------------------------------------------------------------------

def model_point(workdir, parameters, name):
    image = model.compile_model(workdir, parameters, name)
    points = [(parameters["VDD_NOMINAL"], temp, bench.CODE_MID) for temp in TEMPS]
    return model.model_points(workdir, image, points, f"{name}_points"), image


def fitted_parameters(corner):
    """Every block runs once. The resistors run at node voltages from the
    PNP grid law. A first model of grid law, resistors, ideal mirrors and
    amplifiers then gives the operating point for every other block."""
    law, residual = model.pnp_grid(corner)
    print(f"# PNP grid law: N {law['N']:.5f}, residual {residual * 1e6:.1f} uV")
    parameters = start_parameters(law, corner.vdd)
    parameters.update(resistor_parameters(corner, guessed_point(law)))

    first, _ = model_point(corner.workdir, parameters, "model_first")
    point = point_from_model(first, parameters)
    parameters.update(pnp_parameters(corner, point, law["N"]))
    mirror, gates = mirror_parameters(corner, point)
    parameters.update(mirror)
    parameters.update(amplifier_parameters(corner, point, gates, parameters["TAP"]))
    parameters.update(startup_parameters(corner, point, gates, parameters))

    # how far the fitted model sits from the point that the blocks ran at
    fitted, image = model_point(corner.workdir, parameters, "model_final")
    moved = max(np.max(np.abs(fitted[node] - first[node])) for node in ("v_a", "v_b", "v_c"))
    drift = np.max(np.abs(fitted["i_ref"] / first["i_ref"] - 1.0))
    print(f"# fitted model against the first: nodes within {moved * 1e3:.3f} mV, "
          f"I_REF within {drift * 100:.3f}%")
    return parameters, image


# -----------------------------------------------------------------------------
# Whole circuit
# -----------------------------------------------------------------------------

def code_readings(corner, seeds):
    """V_REF at 27 C at mid-code and at each check code, as operating points
    from one settled mid-code state."""
    control = [f"option temp={TEMP_NOMINAL:g}"]
    expected = []
    for code in (bench.CODE_MID, *CHECK_CODES):
        for bit in range(5):
            level = corner.vdd if (code >> bit) & 1 else 0.0
            control.append(f"alter vtrim{bit} dc = {level:.6g}")
        control += ["op",
                    f"let vref_{code} = v(vref)",
                    f"echo RESULT vref_{code} $&vref_{code}",
                    f"let drop_{code} = v(xdut.r0_top) - v(xdut.r0_bottom)",
                    f"echo RESULT drop_{code} $&drop_{code}"]
        expected += [f"vref_{code}", f"drop_{code}"]
    body = "\n".join([bench.supply_source(), bench.dut(bench.CODE_MID), seeds])
    log = bench.run_spice(bench.deck("code readings", corner, body, "\n".join(control)),
                          corner.workdir, "code_readings")
    values = bench.results(log, expected, "code_readings")
    readings = {}
    for code in (bench.CODE_MID, *CHECK_CODES):
        bench.check_core_running(values[f"drop_{code}"], TEMP_NOMINAL, f"code {code}")
        bench.check_node_range({"v(vref)": values[f"vref_{code}"]}, corner.vdd, f"code {code}")
        readings[code] = values[f"vref_{code}"]
    return readings


def trimmed_code(corner, reading):
    result = trim.trim_code(reading * 1e3, corner.workdir / "trim")
    print(f"# mid-code reading {reading * 1e3:.3f} mV at 27 C gives code "
          f"{result.code} (valid {result.valid}, fail {result.fail})")
    if result.fail or not result.valid:
        raise BenchError(f"trim logic failed the reading {reading * 1e3:.3f} mV")
    return result.code


# -----------------------------------------------------------------------------
# Model against the whole circuit
# -----------------------------------------------------------------------------

def main():
    corner = bench.corner_from_environment()
    parameters, image = fitted_parameters(corner)
    (corner.workdir / "model_parameters.txt").write_text(
        "".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))

    seeds, _ = bench.settled_state(corner, bench.CODE_MID, TEMP_NOMINAL, "trim_reading")
    readings = code_readings(corner, seeds)
    code = trimmed_code(corner, readings[bench.CODE_MID])
    temps, vref, _, _ = tempsweep.vref_sweep(corner, code)

    predicted = model.model_points(corner.workdir, image,
                                   [(corner.vdd, temp, code) for temp in temps], "model_sweep")
    error = (predicted["vref"] - vref) * 1e3
    for temp, circuit, value, difference in zip(temps, vref, predicted["vref"], error):
        if temp % 5 == 0:
            print(f"# {temp:7.1f} C  circuit {circuit * 1e3:9.4f} mV  "
                  f"model {value * 1e3:9.4f} mV  error {difference:+.4f} mV")

    emit("code", code, "{:d}")
    emit("max_error_mv", float(np.max(np.abs(error))))
    emit("mean_error_mv", float(np.mean(error)))
    emit("tc_model_ppm", measure.box_tc_ppm(temps, predicted["vref"]), "{:.3f}")

    # start-up from a supply ramp, untrimmed as the start-up row is judged
    final = model.model_points(corner.workdir, image,
                               [(corner.vdd, corner.temp, bench.CODE_MID)], "model_final_point")
    time, wave = model.model_ramp(corner.workdir, image, corner.vdd, corner.temp,
                                  bench.CODE_MID, STARTUP_STOP_US)
    emit("startup_settle_us",
         measure.settling_time(time, wave, final["vref"][0], STARTUP_TOLERANCE) * 1e6, "{:.2f}")

    # the dips of the startup_dip row, from a settled model
    returns_us = DIP_AT_US + bench.DIP_FALL_US + bench.DIP_HOLD_US
    recoveries = []
    for level in bench.DIP_LEVELS_V:
        time, wave = model.model_ramp(corner.workdir, image, corner.vdd, corner.temp,
                                      bench.CODE_MID, returns_us + DIP_WINDOW_US,
                                      f"model_dip_{level:g}",
                                      dip=(level, DIP_AT_US, bench.DIP_FALL_US,
                                           bench.DIP_HOLD_US, bench.DIP_RISE_US))
        recoveries.append(measure.recovery_time(time, wave, final["vref"][0], STARTUP_TOLERANCE,
                                                returns_us * 1e-6))
    emit("startup_dip_settle_us", max(recoveries) * 1e6, "{:.2f}")

    checks = model.model_points(corner.workdir, image,
                                [(corner.vdd, TEMP_NOMINAL, check) for check in CHECK_CODES],
                                "model_codes")
    for check, value in zip(CHECK_CODES, checks["vref"]):
        emit(f"error_code{check}_mv", (value - readings[check]) * 1e3)
    return 0


if __name__ == "__main__":
    bench.run(main)
