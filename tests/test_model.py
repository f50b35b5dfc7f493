# =============================================================================
# test_model.py      Model fits, netlist copies and model output parsing
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from lazref import model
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


# -----------------------------------------------------------------------------
# Polynomials and drift
# -----------------------------------------------------------------------------

def test_polynomial_and_expression_round_trip():
    values = 2.5e-6 * (1 + 1e-3 * (model.TEMPS - 27) + 2e-6 * (model.TEMPS - 27) ** 2)
    coefficients = model.polynomial(values, degree=2)
    assert coefficients[0] == pytest.approx(2.5e-6)
    assert coefficients[1] == pytest.approx(2.5e-9)
    text = model.temper_expression(coefficients)
    temper = 125.0
    value = eval(text.replace("pwr(", "pow(").replace("temper", str(temper)),
                 {"pow": pow})
    assert value == pytest.approx(values[-1], rel=1e-9)


def test_polynomial_rejects_missing_or_nan():
    with pytest.raises(BenchError):
        model.polynomial(np.ones(3))
    values = np.ones_like(model.TEMPS)
    values[4] = np.nan
    with pytest.raises(BenchError):
        model.polynomial(values)


def test_drift_known_answer():
    values = 47e3 * (1 - 5e-5 * (model.TEMPS - 27))
    nominal, drift, residual = model.fit_drift(model.TEMPS, values)
    assert nominal == pytest.approx(47e3)
    assert drift == pytest.approx(-5e-5)
    assert residual < 1e-12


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
    decks = {}

    def fake_run(corner, name, body, control):
        decks[name] = body
        amplifiers = [word[len("error_"):] for word in control.split() if word.startswith("error_")]
        return {f"error_{amp}": np.full(len(model.TEMPS), 1e-6) for amp in amplifiers}

    monkeypatch.setattr(model, "run_block", fake_run)
    point, gates = amplifier_point()
    errors = model.amplifier_run(None, point, gates, 0.375, 1.8, "amplifiers")

    assert sorted(errors) == ["a0", "a1", "a2"]
    assert sorted(decks) == ["amplifiers_a0", "amplifiers_a1_a2"]
    lone = decks["amplifiers_a0"].splitlines()
    assert [line.split()[-1] for line in lone if line.startswith("x")] == ["lazref_ota_a0"]
    assert "xa0 vdd 0 inp_a0 inn_a0 out_a0 bias lazref_ota_a0" in lone
    assert any(line.startswith("bin_a0 inp_a0 inn_a0 v=max(-0.1,min(0.1,1e+08*") for line in lone)
    shared = [line.split()[-1] for line in decks["amplifiers_a1_a2"].splitlines()
              if line.startswith("x")]
    assert shared == ["lazref_ota", "lazref_ota"]


def test_amplifier_run_missing_error_fails(monkeypatch):
    monkeypatch.setattr(model, "run_block", lambda *args: {})
    point, gates = amplifier_point()
    with pytest.raises(KeyError):
        model.amplifier_run(None, point, gates, 0.375, 1.8, "amplifiers")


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

    def fake_run(corner, name, body, control, options):
        seen.append(options)
        if len(seen) == 1:
            raise model.BenchError("mirrors: Warning: source stepping failed")
        return {"ok": True}

    monkeypatch.setattr(model, "run_block", fake_run)
    assert model.run_block_retried(None, "mirrors", "", "") == {"ok": True}
    assert seen == [model.MIRROR_OPTIONS, model.MIRROR_RETRY_OPTIONS]
    assert "reltol=1e-6" in seen[0] and "reltol=1e-5" in seen[1]


def test_mirror_run_failing_twice_fails(monkeypatch):
    def fake_run(corner, name, body, control, options):
        raise model.BenchError("mirrors: Warning: source stepping failed")

    monkeypatch.setattr(model, "run_block", fake_run)
    with pytest.raises(model.BenchError):
        model.run_block_retried(None, "mirrors", "", "")
