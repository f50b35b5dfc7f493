# =============================================================================
# test_model.py      Model fits, netlist copies and model output parsing
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from lazref import measure, model
from lazref.bench import BenchError

CASES = Path(__file__).parent / "cases"


def law_values(temps, currents, vg, vr, eta, c2, n):
    grid_temps, grid_currents = np.meshgrid(temps, currents, indexing="ij")
    x, vt, _ = model.law_basis(grid_temps)
    return (vg * (1 - x) + vr * x - eta * vt * np.log(x) + c2 * (x - 1) ** 2
            + n * vt * np.log(grid_currents / model.CURRENT_REFERENCE))


# -----------------------------------------------------------------------------
# PNP laws
# -----------------------------------------------------------------------------

def test_grid_law_known_answer():
    vbe = law_values(model.TEMPS, model.GRID_CURRENTS, 1.12, 0.66, 4.2, 0.004, 1.013)
    law, residual = model.fit_grid_law(model.TEMPS, model.GRID_CURRENTS, vbe)
    assert law["VG"] == pytest.approx(1.12, abs=1e-9)
    assert law["VR"] == pytest.approx(0.66, abs=1e-9)
    assert law["ETA"] == pytest.approx(4.2, abs=1e-6)
    assert law["N"] == pytest.approx(1.013, abs=1e-9)
    assert residual < 1e-9


def test_grid_law_sees_a_doubled_slope():
    single = law_values(model.TEMPS, model.GRID_CURRENTS, 1.12, 0.66, 4.2, 0.0, 1.0)
    double = law_values(model.TEMPS, model.GRID_CURRENTS, 1.12, 0.66, 4.2, 0.0, 2.0)
    assert model.fit_grid_law(model.TEMPS, model.GRID_CURRENTS, double)[0]["N"] == \
        pytest.approx(2 * model.fit_grid_law(model.TEMPS, model.GRID_CURRENTS, single)[0]["N"])


def test_grid_law_wrong_shape_fails():
    with pytest.raises(BenchError):
        model.fit_grid_law(model.TEMPS, model.GRID_CURRENTS, np.zeros((3, 3)))


def test_trajectory_law_known_answer_and_sign():
    vbe = law_values(model.TEMPS, [1e-6], 1.10, 0.70, 5.5, -0.002, 1.0)[:, 0]
    law, residual = model.fit_trajectory_law(model.TEMPS, vbe)
    assert law["VR"] == pytest.approx(0.70, abs=1e-9)
    assert law["ETA"] == pytest.approx(5.5, abs=1e-6)
    assert law["C2"] == pytest.approx(-0.002, abs=1e-6)
    assert residual < 1e-9
    # falling with temperature, as a forward-biased junction must
    assert vbe[0] > vbe[-1]


def trajectory(reference):
    offsets = model.TEMPS - 27
    return reference * (1 + 6e-3 * offsets + 1.5e-5 * offsets ** 2)


def test_grid_law_value_matches_the_grid():
    law = {"VG": 1.11, "VR": 0.65, "ETA": 5.6, "C2": -0.001, "N": 1.013}
    expected = law_values(model.TEMPS, [0.3e-6], 1.11, 0.65, 5.6, -0.001, 1.013)[:, 0]
    assert model.grid_law_value(law, model.TEMPS, 0.3e-6) == pytest.approx(expected, abs=1e-12)


def test_device_law_takes_the_trajectory_off():
    # V_EB along a current that rises 2.5 times over temperature
    reference = 0.31e-6
    currents = trajectory(reference)
    _, vt, basis = model.law_basis(model.TEMPS)
    vbe = (1.11 * basis[0] + 0.65 * basis[1] + 5.6 * basis[2] - 0.001 * basis[3]
           + 1.013 * vt * np.log(currents / reference))
    law, residual = model.fit_device_law(model.TEMPS, vbe, currents, reference, 1.013)
    assert law["VG"] == pytest.approx(1.11, abs=1e-9)
    assert law["VR"] == pytest.approx(0.65, abs=1e-9)
    assert law["ETA"] == pytest.approx(5.6, abs=1e-6)
    assert residual < 1e-9
    # the trajectory left in, or taken off twice, moves ETA by more than 1
    assert abs(model.fit_trajectory_law(model.TEMPS, vbe)[0]["ETA"] - 5.6) > 1.0
    doubled, _ = model.fit_device_law(model.TEMPS, vbe, currents, reference, 2.026)
    assert abs(doubled["ETA"] - 5.6) > 1.0


def test_device_law_missing_or_negative_input_fails():
    currents = trajectory(0.31e-6)
    vbe = np.full(len(model.TEMPS), 0.6)
    with pytest.raises(BenchError):
        model.fit_device_law(model.TEMPS, vbe[:-1], currents, 0.31e-6, 1.0)
    with pytest.raises(BenchError):
        model.fit_device_law(model.TEMPS, vbe, -currents, 0.31e-6, 1.0)
    vbe[3] = np.nan
    with pytest.raises(BenchError):
        model.fit_device_law(model.TEMPS, vbe, currents, 0.31e-6, 1.0)


# -----------------------------------------------------------------------------
# Polynomials and drift
# -----------------------------------------------------------------------------

def test_polynomial_and_expression_round_trip():
    values = 2.5e-6 * (1 + 1e-3 * (model.TEMPS - 27) + 2e-6 * (model.TEMPS - 27) ** 2)
    coefficients = model.polynomial(values, degree=2)
    assert coefficients[0] == pytest.approx(2.5e-6)
    assert coefficients[1] == pytest.approx(2.5e-9)
    text = model.temper_expression(coefficients)
    assert "pwr" not in text
    # both ends, because a signed power turns an even term over below 27 C
    for index in (0, -1):
        temper = model.TEMPS[index]
        value = eval(text.replace("temper", f"({temper:g})"))
        assert value == pytest.approx(values[index], rel=1e-9)


def test_polynomial_rejects_missing_or_nan():
    with pytest.raises(BenchError):
        model.polynomial(np.ones(3))
    values = np.ones_like(model.TEMPS)
    values[4] = np.nan
    with pytest.raises(BenchError):
        model.polynomial(values)


def test_drift_known_answer():
    offsets = model.TEMPS - 27
    values = 47e3 * (1 - 2.47e-3 * offsets + 2.7e-6 * offsets ** 2)
    nominal, first, second, residual = model.fit_drift(model.TEMPS, values)
    assert nominal == pytest.approx(47e3)
    assert first == pytest.approx(-2.47e-3)
    assert second == pytest.approx(2.7e-6)
    assert residual < 1e-12
    # about +17% at -40 C and -22% at 125 C
    assert values[0] / nominal == pytest.approx(1.17, abs=0.01)
    assert values[-1] / nominal == pytest.approx(0.78, abs=0.01)


def test_drift_missing_or_garbled_fails():
    values = 47e3 * np.ones(len(model.TEMPS))
    with pytest.raises(BenchError):
        model.fit_drift(model.TEMPS, values[:-1])
    values[2] = np.nan
    with pytest.raises(BenchError):
        model.fit_drift(model.TEMPS, values)


# -----------------------------------------------------------------------------
# Device copies
# -----------------------------------------------------------------------------

def test_device_copy_keeps_only_the_kinds_asked():
    text = (CASES / "model_cells.spice").read_text()
    copy = model.device_copy(text, "lazref_core", "core_mos", ["pfet", "nfet"])
    lines = copy.splitlines()
    assert lines[0] == ".subckt core_mos vdd vss vg a vl"
    assert lines[-1] == ".ends core_mos"
    assert [line.split()[0] for line in lines[1:-1]] == ["xm0", "xm8"]
    assert "m=75" in lines[1]
    resistors = model.device_copy(text, "lazref_core", "core_res", ["res_"])
    assert [line.split()[0] for line in resistors.splitlines()[1:-1]] == ["xr1"]


def test_device_copy_missing_cell_or_device_fails():
    text = (CASES / "model_cells.spice").read_text()
    with pytest.raises(BenchError):
        model.device_copy(text, "lazref_nokit", "copy", ["pfet"])
    with pytest.raises(BenchError):
        model.device_copy(text, "lazref_other", "copy", ["pfet"])
    with pytest.raises(BenchError):
        model.device_copy(text.replace(".ends lazref_core", ""), "lazref_core", "copy",
                          ["pfet"])


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def amplifier_point():
    flat = np.ones(len(model.TEMPS))
    point = model.Operating(*(0.7 * flat for _ in range(14)))
    gates = {"vg": 0.5 * flat, "vn": 0.6 * flat, "vf": 0.4 * flat, "vbp": 1.0 * flat,
             "load_vg": 1e-12 * flat, "load_vn": 1e-12 * flat, "load_vf": 1e-12 * flat}
    return point, gates


def test_a0_runs_alone_on_its_own_cell(monkeypatch):
    decks, controls = {}, {}

    def fake_run(corner, name, body, control, results=()):
        decks[name] = body
        controls[name] = control
        amplifiers = [word[len("error_"):] for word in control.split() if word.startswith("error_")]
        data = {f"error_{amp}": np.full(len(model.TEMPS), 1e-6) for amp in amplifiers}
        data.update({key: (3e-6 if key.startswith("high") else 1e-6) for key in results})
        return data

    monkeypatch.setattr(model, "run_block", fake_run)
    point, gates = amplifier_point()
    errors, shifts = model.amplifier_run(None, point, gates, 0.375, 1.8)

    assert sorted(errors) == ["a0", "a1", "a2"]
    assert shifts == {amp: pytest.approx(2e-6) for amp in ("a0", "a1", "a2")}
    assert sorted(decks) == ["amplifiers_a0", "amplifiers_a1_a2"]
    lone = decks["amplifiers_a0"].splitlines()
    assert [line.split()[-1] for line in lone if line.startswith("x")] == ["lazref_ota_a0"]
    assert "xa0 vdd 0 inp_a0 inn_a0 out_a0 bias lazref_ota_a0" in lone
    assert any(line.startswith("bin_a0 inp_a0 inn_a0 v=max(-0.1,min(0.1,1e+08*") for line in lone)
    shared = [line.split()[-1] for line in decks["amplifiers_a1_a2"].splitlines()
              if line.startswith("x")]
    assert shared == ["lazref_ota", "lazref_ota"]

    # the higher supply lifts the bias and the outputs with it, at 27 C
    steps = controls["amplifiers_a1_a2"].splitlines()
    high = steps.index("alter vsupply dc = 1.85")
    assert steps[high + 1:high + 4] == ["alter vmbias dc = -0.05", "alter vmout_a1 dc = -0.05",
                                        "alter vmout_a2 dc = -0.05"]
    assert steps[high + 4:high + 6] == ["option temp=27", "op"]


def test_amplifier_run_missing_error_fails(monkeypatch):
    monkeypatch.setattr(model, "run_block", lambda *args, **options: {})
    point, gates = amplifier_point()
    with pytest.raises(KeyError):
        model.amplifier_run(None, point, gates, 0.375, 1.8)


class MirrorCorner:
    def __init__(self, folder):
        self.workdir = folder
        self.netlist = CASES / "model_cells.spice"


def mirror_data(leg):
    flat = np.ones(len(model.TEMPS))
    data = {"v(vg)": 0.9 * flat, "v(vn)": 0.8 * flat, "v(vf)": 0.7 * flat, "v(vbp)": 1.0 * flat,
            "v(vcas)": 0.3 * flat, "i(vma)": -leg * flat, "i(vmr0_top)": -leg * flat,
            "i(vmvl)": -284 / 300 * leg * flat, "i(vmidle)": -2e-12 * flat,
            "i(vmidle_out)": -1e-13 * flat, "i(vmload)": (-2e-12 - 16 / 300 * leg) * flat}
    data.update({f"i({name})": 1e-12 * flat for name in
                 ("vmvg_core", "vmvg_div", "vmvg_trim", "vmvn_core", "vmvn_div", "vmvf_core",
                  "vmvf_div")})
    for label, scale in (("nominal", 1.0), ("high", 1.001)):
        data.update({f"{label}_leg": leg, f"{label}_m1": leg, f"{label}_m8": 284 / 300 * leg * scale,
                     f"{label}_idle": -2e-12, f"{label}_load": -2e-12 - 16 / 300 * leg})
    for bit in range(4):
        data[f"bit{bit}_idle"] = -2e-12 - (1 << bit) / 300 * leg
    return data


def test_mirror_run_units_known_answer(monkeypatch, tmp_path):
    leg = 2.5e-6
    seen = {}

    def fake_run(corner, name, body, control, results=()):
        seen.update(name=name, body=body, control=control, results=results)
        return mirror_data(leg)

    monkeypatch.setattr(model, "run_block_retried", fake_run)
    point, _ = amplifier_point()
    result = model.mirror_run(MirrorCorner(tmp_path), point, 1.8)

    assert seen["name"] == "mirrors_1p800"
    for code in (1, 2, 4, 8, 16):
        assert result[f"unit{code}"] == pytest.approx(code / 300)
    assert result["nominal_m8"] == pytest.approx(284 / 300)
    assert result["high_m8"] == pytest.approx(284.284 / 300)
    assert result["ratio"] == pytest.approx(np.full(len(model.TEMPS), 300 / 300))
    assert result["leak_vl"] == pytest.approx(np.full(len(model.TEMPS), 2e-12))
    assert result["load_vg"] == pytest.approx(np.full(len(model.TEMPS), 3e-12))
    assert result["vcas"] == pytest.approx(np.full(len(model.TEMPS), 0.3))
    # two trim leaves, whatever the number of bits
    leaves = [line for line in seen["body"].splitlines() if line.endswith("lazref_trim")]
    assert [line.split()[0] for line in leaves] == ["xidle", "xload"]
    assert "alter vbit3 dc = 1.8" in seen["control"].splitlines()
    assert "bit3_idle" in seen["results"] and "high_leg" in seen["results"]


def test_mirror_run_missing_point_fails(monkeypatch, tmp_path):
    data = mirror_data(2.5e-6)
    del data["bit2_idle"]
    monkeypatch.setattr(model, "run_block_retried", lambda *args, **options: data)
    point, _ = amplifier_point()
    with pytest.raises(KeyError):
        model.mirror_run(MirrorCorner(tmp_path), point, 1.8)


def test_parameter_text_is_one_define():
    text = model.parameter_text({"R0": 47e3, "M8": 284 / 300})
    assert text == "`define LAZREF_MODEL_PARAMETERS .R0(47000), .M8(0.946666666667)\n"


def test_model_points_through_icarus(tmp_path):
    image = model.compile_model(tmp_path, {"R0": 47e3})
    result = model.model_points(tmp_path, image, [(1.8, 27.0, 16), (1.8, 27.0, 31),
                                                   (1.8, 27.0, 0)])
    assert result["vref"][1] > result["vref"][0] > result["vref"][2]
    # code 31 is 15/300 above code 16 in the default mirror
    assert result["vref"][1] / result["vref"][0] == pytest.approx(315 / 300, rel=1e-9)
    assert np.all(result["v_b"] == result["v_a"])


def test_model_restarts_after_a_dip_below_its_start_level(tmp_path):
    parameters = {"VDD_START": 1.78, "DELAY_US": 30.0, "TAU_US": 10.0}
    image = model.compile_model(tmp_path, parameters)
    final = model.model_points(tmp_path, image, [(1.8, 27.0, 16)])["vref"][0]
    returns_us = 300.0 + 5.0 + 20.0

    time, wave = model.model_ramp(tmp_path, image, 1.8, 27.0, 16, returns_us + 200.0,
                                  dip=(0.9, 300.0, 5.0, 20.0, 10.0))
    assert np.max(np.abs(wave[(time > 310e-6) & (time < returns_us * 1e-6)])) == 0.0
    # back at 1.78 V 9.78 us into the rise, then the delay and 1% of the rise
    expected_us = 10.0 * (1.78 - 0.9) / 0.9 + 30.0 + 10.0 * math.log(100)
    recovery = measure.recovery_time(time, wave, final, 0.01, returns_us * 1e-6)
    assert recovery * 1e6 == pytest.approx(expected_us, abs=1.5)

    time, wave = model.model_ramp(tmp_path, image, 1.8, 27.0, 16, returns_us + 200.0,
                                  dip=(1.79, 300.0, 5.0, 20.0, 10.0))
    assert measure.recovery_time(time, wave, final, 0.01, returns_us * 1e-6) == 0.0


def test_model_dip_inside_the_ramp_fails(tmp_path):
    image = model.compile_model(tmp_path, {})
    with pytest.raises(BenchError):
        model.model_ramp(tmp_path, image, 1.8, 27.0, 16, 200.0, dip=(0.9, 5.0, 5.0, 20.0, 10.0))


def test_model_rejects_a_bad_code(tmp_path):
    image = model.compile_model(tmp_path, {})
    with pytest.raises(BenchError):
        model.model_points(tmp_path, image, [(1.8, 27.0, 32)])


def test_model_output_garbled_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "run_model",
                        lambda *args: "point 1.8 27 16 0.6 x 1 2 3 4 5 6 7 8 9 10\nmodel done\n")
    with pytest.raises(BenchError):
        model.model_points(tmp_path, None, [(1.8, 27.0, 16)])
    monkeypatch.setattr(model, "run_model", lambda *args: "model done\n")
    with pytest.raises(BenchError):
        model.model_points(tmp_path, None, [(1.8, 27.0, 16)])


def test_mirror_run_retried_once_at_the_looser_tolerance(monkeypatch):
    seen = []

    def fake_run(corner, name, body, control, options, results):
        seen.append(options)
        if len(seen) == 1:
            raise model.BenchError("mirrors: Warning: source stepping failed")
        return {"ok": True}

    monkeypatch.setattr(model, "run_block", fake_run)
    assert model.run_block_retried(None, "mirrors", "", "") == {"ok": True}
    assert seen == [model.MIRROR_OPTIONS, model.MIRROR_RETRY_OPTIONS]
    assert "reltol=1e-6" in seen[0] and "reltol=1e-5" in seen[1]


def test_mirror_run_failing_twice_fails(monkeypatch):
    def fake_run(corner, name, body, control, options, results):
        raise model.BenchError("mirrors: Warning: source stepping failed")

    monkeypatch.setattr(model, "run_block", fake_run)
    with pytest.raises(model.BenchError):
        model.run_block_retried(None, "mirrors", "", "")
