#!/usr/bin/env python3
# =============================================================================
# model.py         Model parameters from block runs, then model against circuit
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench, measure, model, tempsweep
from lazref.bench import emit
from lazref.model import TEMPS, TEMP_NOMINAL

# Passes of block runs, each at the operating point that the model of the
# last pass gives. The first model has the PNP grid law and resistors taken
# at a guessed operating point.
PASSES = 2
PNP_UNITS = {"Q1": 4, "Q0": 32, "Q2": 4}       # kit cells in each core PNP
CHECK_CODES = (0, 31)
STARTUP_STOP_US = 400.0
STARTUP_TOLERANCE = 0.01


def at_nominal(values):
    return float(np.interp(TEMP_NOMINAL, TEMPS, values))


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def start_parameters(law, vdd):
    parameters = {"VDD_NOMINAL": vdd, "VBE_N": law["N"]}
    for device in ("Q1", "Q0", "Q2"):
        parameters.update({f"{device}_VG": law["VG"], f"{device}_VR": law["VR"],
                           f"{device}_ETA": law["ETA"], f"{device}_C2": law["C2"],
                           f"{device}_IREF": model.CURRENT_REFERENCE,
                           f"{device}_ITC1": 0.0, f"{device}_ITC2": 0.0})
    return parameters


def guessed_point():
    flat = np.ones_like(TEMPS)
    return model.Operating(v_a=0.65 * flat, v_b=0.65 * flat, v_c=0.68 * flat,
                           v_d=0.68 * flat, v_e=0.68 * flat, v_f=0.65 * flat,
                           v_q0=0.60 * flat, v_ref=0.60 * flat, i_ref=2.5e-6 * flat,
                           i_q0=1.2e-6 * flat, i_q1=1.2e-6 * flat, i_q2=2.5e-6 * flat,
                           i_m4=1.0e-6 * flat, i_m7=0.5e-6 * flat)


def resistor_parameters(corner, point):
    values, tap = model.resistor_run(corner, point)
    parameters = {"TAP": at_nominal(tap)}
    for name, series in values.items():
        nominal, drift, residual = model.fit_drift(TEMPS, series)
        if residual > 2e-5:
            print(f"# {name} departs from its linear drift by {residual * 1e6:.1f} ppm")
        parameters[name] = nominal
        parameters[f"{name}_TC"] = drift
    return parameters


def point_from_model(result, parameters):
    def drifted(name):
        return parameters[name] * (1.0 + parameters[f"{name}_TC"] * (TEMPS - TEMP_NOMINAL))

    i_r5 = (result["v_e"] - result["v_f"]) / drifted("R5")
    return model.Operating(v_a=result["v_a"], v_b=result["v_b"], v_c=result["v_c"],
                           v_d=result["v_d"], v_e=result["v_e"], v_f=result["v_f"],
                           v_q0=result["v_b"] - result["i_q0"] * drifted("R0"),
                           v_ref=result["vref"], i_ref=result["i_ref"], i_q0=result["i_q0"],
                           i_q1=result["i_q1"], i_q2=result["i_q2"], i_m4=result["i_m4"],
                           i_m7=result["v_f"] / drifted("RD") - i_r5)


def pnp_parameters(corner, point):
    trajectories = {name: current / PNP_UNITS[name] for name, current in
                    (("Q1", point.i_q1), ("Q0", point.i_q0), ("Q2", point.i_q2))}
    coefficients = {name: model.polynomial(values, degree=2)
                    for name, values in trajectories.items()}
    voltages = model.pnp_trajectories(corner, coefficients)
    parameters = {}
    for name, vbe in voltages.items():
        law, residual = model.fit_trajectory_law(TEMPS, vbe)
        print(f"# {name} V_EB law: VG {law['VG']:.5f} V, VR {law['VR']:.5f} V, "
              f"ETA {law['ETA']:.4f}, residual {residual * 1e6:.2f} uV")
        first = coefficients[name]
        parameters.update({f"{name}_VG": law["VG"], f"{name}_VR": law["VR"],
                           f"{name}_ETA": law["ETA"], f"{name}_C2": law["C2"],
                           f"{name}_IREF": first[0], f"{name}_ITC1": first[1] / first[0],
                           f"{name}_ITC2": first[2] / first[0]})
    return parameters


def mirror_parameters(corner, point):
    nominal = model.mirror_run(corner, point, corner.vdd)
    higher = model.mirror_run(corner, point, corner.vdd + model.SUPPLY_STEP)
    ratio = nominal["m8"] + nominal["unit16"]
    _, drift, _ = model.fit_drift(TEMPS, ratio)
    ratio_high = higher["m8"] + higher["unit16"]
    parameters = {"M8": at_nominal(nominal["m8"]), "MIRROR_TC": drift,
                  "MIRROR_PSR": at_nominal(ratio_high / ratio - 1.0) / model.SUPPLY_STEP}
    for gate in ("vg", "vn", "vf"):
        print(f"# DC load of {gate}: {nominal[f'load_{gate}'][0] * 1e12:.2f} pA at -40 C, "
              f"{nominal[f'load_{gate}'][-1] * 1e12:.2f} pA at 125 C")
    for node in ("vl", "vref"):
        flat, hot, scale, residual = model.fit_leakage(TEMPS, nominal[f"leak_{node}"])
        parameters.update({f"{node.upper()}_LEAK_FLAT": flat, f"{node.upper()}_LEAK_HOT": hot,
                           f"{node.upper()}_LEAK_SCALE": scale})
        print(f"# leakage into {node}: {nominal[f'leak_{node}'][-1] * 1e12:.2f} pA at 125 C, "
              f"e-fold {scale:.2f} K, residual {residual * 1e12:.3f} pA")
    for bit in range(5):
        parameters[f"UNIT{bit}"] = at_nominal(nominal[f"unit{1 << bit}"])
    print(f"# mirror: M1/M0 {at_nominal(nominal['m1']):.5f}, M8 {parameters['M8'] * 300:.3f}/300, "
          "units " + ", ".join(f"{parameters[f'UNIT{bit}'] * 300:.3f}" for bit in range(5))
          + "/300")
    return parameters, nominal


def amplifier_parameters(corner, point, gates, tap):
    nominal = model.amplifier_run(corner, point, gates, tap, corner.vdd, "amplifiers")
    shifted = {name: values + model.SUPPLY_STEP if name.startswith("v") else values
               for name, values in gates.items()}
    higher = model.amplifier_run(corner, point, shifted, tap,
                                 corner.vdd + model.SUPPLY_STEP, "amplifiers_high")
    parameters = {}
    for amp, values in nominal.items():
        coefficients = model.polynomial(values, degree=2)
        residual = np.max(np.abs(values - np.polynomial.polynomial.polyval(
            TEMPS - TEMP_NOMINAL, coefficients)))
        name = amp.upper()
        parameters.update({f"{name}_OS0": coefficients[0], f"{name}_OS1": coefficients[1],
                           f"{name}_OS2": coefficients[2],
                           f"{name}_PSR": at_nominal(higher[amp] - values) / model.SUPPLY_STEP})
        print(f"# {name} input error {at_nominal(values) * 1e6:.1f} uV at 27 C, "
              f"{values[0] * 1e6:.1f} to {values[-1] * 1e6:.1f} uV from -40 to 125 C, "
              f"residual {residual * 1e6:.2f} uV")
    return parameters


# -----------------------------------------------------------------------------
# Block runs and fits
# -----------------------------------------------------------------------------

def fitted_parameters(corner):
    law, residual = model.pnp_grid(corner)
    print(f"# PNP grid law: N {law['N']:.5f}, residual {residual * 1e6:.1f} uV")
    parameters = start_parameters(law, corner.vdd)
    parameters.update(resistor_parameters(corner, guessed_point()))
    workdir = corner.workdir
    points = [(corner.vdd, temp, bench.CODE_MID) for temp in TEMPS]

    for number in range(1, PASSES + 1):
        image = model.compile_model(workdir, parameters, f"model_pass{number}")
        result = model.model_points(workdir, image, points, f"model_pass{number}_points")
        point = point_from_model(result, parameters)
        parameters.update(resistor_parameters(corner, point))
        parameters.update(pnp_parameters(corner, point))
        mirror, gates = mirror_parameters(corner, point)
        parameters.update(mirror)
        parameters.update(amplifier_parameters(corner, point, gates, parameters["TAP"]))

    parameters.update(startup_parameters(corner, point, gates, parameters))
    return parameters


def startup_parameters(corner, point, gates, parameters):
    def at_corner(values):
        return float(np.interp(corner.temp, TEMPS, values))

    delay = model.hold_delay(corner, at_corner(gates["vg"]), at_corner(gates["vbp"]),
                             at_corner(point.v_b), at_corner(point.v_q0))
    capacitance = model.filter_capacitance(corner)
    load = parameters["RL"] * (1.0 + parameters["RL_TC"] * (corner.temp - TEMP_NOMINAL))
    tau = load * (capacitance + bench.LOAD_PF * 1e-12)
    print(f"# start-up: hold falls {delay * 1e6:.2f} us after release, C_F "
          f"{capacitance * 1e12:.2f} pF, R_L (C_F + load) {tau * 1e6:.2f} us")
    return {"VDD_START": model.SUPPLY_SEEN * corner.vdd, "DELAY_US": delay * 1e6,
            "TAU_US": tau * 1e6}


# -----------------------------------------------------------------------------
# Model against the whole circuit
# -----------------------------------------------------------------------------

def main():
    corner = bench.corner_from_environment()
    parameters = fitted_parameters(corner)
    image = model.compile_model(corner.workdir, parameters, "model_final")
    (corner.workdir / "model_parameters.txt").write_text(
        "".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))

    code = bench.trimmed_code(corner)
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

    for check in CHECK_CODES:
        circuit, _ = bench.operating_point(corner, check, TEMP_NOMINAL, f"code_{check}")
        value = model.model_points(corner.workdir, image,
                                   [(corner.vdd, TEMP_NOMINAL, check)], f"model_code_{check}")
        emit(f"error_code{check}_mv", (value["vref"][0] - circuit["vref"]) * 1e3)
    return 0


if __name__ == "__main__":
    bench.run(main)
