# =============================================================================
# test_measure.py      Known answers for the waveform measurements
# =============================================================================

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lazref.measure import (
    read_raw_final,
    window_mean,
    box_tc_ppm,
    leakage_bend,
    bow,
    falling_time,
    integrated_noise,
    loop_phase_lf,
    overshoot,
    phase_margin,
    psrr_db,
    read_wrdata,
    recovery_time,
    settling_time,
    tian_loop_gain,
    value_at,
)

CASES = Path(__file__).resolve().parent / "cases"

# Values of tests/cases/tian_rc.sp
GM = 1e-3
R  = 10e3
R3 = 20e3
RY = 20e3

TIAN_LOOPS = {
    #       c1        c2        c3        cy
    "a": (16e-9,    3.3e-12,  0.5e-12,  0.5e-12),
    "b": (12e-12,   4.7e-12,  10e-9,    6e-9),
}


def circular_distance(angle_a, angle_b):
    difference = (angle_a - angle_b) % 360.0
    return min(difference, 360.0 - difference)


# =============================================================================
# wrdata reader
# =============================================================================

def test_read_wrdata_real_and_complex_columns():
    data = read_wrdata(CASES / "wrdata_good.txt")

    assert list(data) == ["frequency", "v(out)", "vdb(out)", "i(vprobe)"]
    np.testing.assert_array_equal(data["frequency"], [10.0, 100.0, 1000.0])
    np.testing.assert_array_equal(data["v(out)"], [1.0 - 0.1j, 0.5 - 0.5j, 0.02 - 0.25j])
    np.testing.assert_array_equal(data["vdb(out)"], [-2.0, -6.0, -12.0])
    np.testing.assert_array_equal(data["i(vprobe)"], [2.5e-6, -1e-5 + 3e-6j, -4e-6j])
    assert not np.iscomplexobj(data["vdb(out)"])


@pytest.mark.parametrize("case", [
    "wrdata_garbled.txt",
    "wrdata_no_header.txt",
    "wrdata_short_row.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_nan.txt",
    "wrdata_pairs.txt",
    "wrdata_two_blocks.txt",
])
def test_read_wrdata_bad_file_raises(case):
    with pytest.raises(ValueError):
        read_wrdata(CASES / case)


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


# =============================================================================
# Box temperature coefficient
# =============================================================================

def test_box_tc_linear_ramp():
    temps = [-40.0, 15.0, 70.0, 125.0]
    rising = [0.599, 0.599 + 0.002 / 3, 0.599 + 0.004 / 3, 0.601]
    expected = 0.002 / (0.6 * 165.0) * 1e6

    assert box_tc_ppm(temps, rising) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temps, rising[::-1]) == pytest.approx(expected, rel=1e-9)


def test_box_tc_parabola():
    # 0.6 V - 100 nV/C^2 * (T - 40 C)^2, so both ends sit 640 uV below the top
    temps = [-40.0, 0.0, 40.0, 80.0, 120.0]
    values = [0.59936, 0.59984, 0.6, 0.59984, 0.59936]
    expected = 0.00064 / (0.59968 * 160.0) * 1e6

    assert box_tc_ppm(temps, values) == pytest.approx(expected, rel=1e-9)


def test_box_tc_extremes_in_either_order():
    temps = [-40.0, 25.0, 125.0]
    expected = 0.003 / (0.6 * 165.0) * 1e6

    assert box_tc_ppm(temps, [0.602, 0.599, 0.599]) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temps, [0.599, 0.599, 0.602]) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temps[::-1], [0.602, 0.599, 0.599]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temps, values", [
    ([25.0], [0.6]),
    ([], []),
    ([-40.0, 125.0], [0.6, 0.601, 0.602]),
    ([-40.0, 125.0], [0.6, float("nan")]),
    ([-40.0, float("inf")], [0.6, 0.601]),
    ([25.0, 25.0], [0.6, 0.601]),
    ([-40.0, 125.0], np.array([0.6 + 0.1j, 0.601])),
    ([-40.0, 125.0], [-0.6, -0.601]),
])
def test_box_tc_bad_input_raises(temps, values):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, values)


# =============================================================================
# Settling time
# =============================================================================

TAU = 1e-6


def exponential(final, start, t_step=0.0, points=20001):
    t = np.linspace(0.0, t_step + 10 * TAU, points)
    v = np.where(t < t_step, start, final + (start - final) * np.exp(-(t - t_step) / TAU))
    return t, v


def test_settling_rising_exponential():
    t, v = exponential(final=0.6, start=0.0)

    assert settling_time(t, v, 0.6, 0.01) == pytest.approx(TAU * math.log(100), rel=1e-4)
    assert settling_time(t, v, 0.6, 0.001) == pytest.approx(TAU * math.log(1000), rel=1e-4)


def test_settling_falling_exponential():
    t, v = exponential(final=0.6, start=1.8)

    assert settling_time(t, v, 0.6, 0.01) == pytest.approx(TAU * math.log(200), rel=1e-4)


def test_settling_counts_from_t_start():
    t, v = exponential(final=0.6, start=0.0, t_step=2 * TAU, points=30001)

    assert settling_time(t, v, 0.6, 0.01, t_start=2 * TAU) == pytest.approx(
        TAU * math.log(100), rel=1e-4)


@pytest.mark.parametrize("v, expected", [
    ([0.0, 1.3, 1.0, 0.7, 1.0, 1.0, 1.0], 3.0 + 0.2 / 0.3),
    ([0.0, 0.7, 1.0, 1.2, 1.0, 1.0, 1.0], 3.5),
])
def test_settling_takes_last_entry(v, expected):
    t = np.arange(7.0)

    assert settling_time(t, v, 1.0, 0.1) == pytest.approx(expected, rel=1e-12)


def test_settling_uses_given_final_value():
    t, v = exponential(final=0.6, start=0.0)

    with pytest.raises(ValueError, match="not settled"):
        settling_time(t, v, 0.62, 0.01)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 0.5, 0.6, 0.6]),
    ([0.0, 1.0, 2.0], [0.0, 0.6]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.6]),
    ([0.0, 1.0, 2.0], [0.0, 0.6, 0.7]),
    ([0.0, 1.0, 2.0], [0.6, 0.6, 0.6]),
])
def test_settling_bad_input_raises(t, v):
    with pytest.raises(ValueError):
        settling_time(t, v, 0.6, 0.01)


def test_recovery_after_a_dip_known_answer():
    # V_REF pulled to half, then back from 2 TAU on
    t, v = exponential(final=0.6, start=0.3, t_step=2 * TAU, points=30001)

    assert recovery_time(t, v, 0.6, 0.01, 2 * TAU) == pytest.approx(TAU * math.log(50),
                                                                    rel=1e-4)


def test_recovery_above_final_known_answer():
    t, v = exponential(final=0.6, start=0.9, t_step=2 * TAU, points=30001)

    assert recovery_time(t, v, 0.6, 0.01, 2 * TAU) == pytest.approx(TAU * math.log(50),
                                                                    rel=1e-4)


def test_recovery_is_zero_inside_the_band():
    # a dip that left V_REF out of the band only before the return
    t = np.arange(6.0)
    v = [0.6, 0.5, 0.5, 0.598, 0.6, 0.601]

    assert recovery_time(t, v, 0.6, 0.01, 3.0) == 0.0


def test_recovery_counts_a_later_exit():
    t = np.arange(7.0)
    v = [0.6, 0.5, 0.6, 0.6, 0.5, 0.6, 0.6]

    assert recovery_time(t, v, 0.6, 0.01, 2.0) == pytest.approx(4.0 + 0.094 / 0.1 - 2.0,
                                                                rel=1e-9)


def test_recovery_not_settled_raises():
    t, v = exponential(final=0.6, start=0.3, t_step=2 * TAU, points=30001)

    with pytest.raises(ValueError, match="not settled"):
        recovery_time(t, v, 0.7, 0.01, 2 * TAU)


@pytest.mark.parametrize("t, v, t_start", [
    ([0.0, 1.0, 2.0], [0.6, 0.6], 0.5),
    ([0.0, 1.0, 2.0], [0.6, float("nan"), 0.6], 0.5),
    ([0.0, 2.0, 1.0], [0.6, 0.6, 0.6], 0.5),
    ([0.0, 1.0, 2.0], [0.6, 0.6, 0.6], 2.0),
    ([0.0, 1.0, 2.0], ["0.6", "0.6", "0.6"], 0.5),
])
def test_recovery_bad_input_raises(t, v, t_start):
    with pytest.raises(ValueError):
        recovery_time(t, v, 0.6, 0.01, t_start)


# =============================================================================
# Overshoot
# =============================================================================

def second_order(zeta, final=0.6, points=40001):
    # unit-frequency step response, peak 1 + exp(-zeta pi / sqrt(1 - zeta^2))
    t = np.linspace(0.0, 30.0, points)
    damped = math.sqrt(1.0 - zeta ** 2)
    shape = np.exp(-zeta * t) * (np.cos(damped * t) + zeta / damped * np.sin(damped * t))
    return t, final * (1.0 - shape)


def test_overshoot_second_order_known_answer():
    zeta = 0.5
    t, v = second_order(zeta)
    expected = 100.0 * math.exp(-zeta * math.pi / math.sqrt(1.0 - zeta ** 2))

    percent, peak, t_peak = overshoot(t, v, 0.6)

    assert percent == pytest.approx(expected, rel=1e-4)
    assert peak == pytest.approx(0.6 * (1.0 + expected / 100.0), rel=1e-6)
    assert t_peak == pytest.approx(math.pi / math.sqrt(1.0 - zeta ** 2), abs=2e-3)


def test_overshoot_is_relative_to_given_final():
    t = np.arange(6.0)
    v = [0.0, 0.9, 1.2, 1.05, 1.0, 1.0]

    assert overshoot(t, v, 1.0)[0] == pytest.approx(20.0, rel=1e-12)
    assert overshoot(t, v, 0.6)[0] == pytest.approx(100.0, rel=1e-12)
    assert overshoot(t, np.array(v) * 2.0, 1.0)[0] == pytest.approx(140.0, rel=1e-12)


def test_overshoot_finds_the_higher_of_two_peaks_in_either_order():
    t = np.arange(7.0)

    assert overshoot(t, [0.0, 1.3, 1.0, 1.1, 1.0, 1.0, 1.0], 1.0)[1:] == (1.3, 1.0)
    assert overshoot(t, [0.0, 1.1, 1.0, 1.3, 1.0, 1.0, 1.0], 1.0)[1:] == (1.3, 3.0)


def test_overshoot_of_monotonic_rise_is_zero():
    t, v = exponential(final=0.6, start=0.0)

    percent, peak, _ = overshoot(t, v, 0.6)

    assert percent == 0.0
    assert 0.5999 < peak <= 0.6


def test_overshoot_below_final_is_zero_not_negative():
    t = np.arange(5.0)

    assert overshoot(t, [0.0, 0.5, 0.9, 0.95, 0.95], 1.0) == (0.0, 0.95, 3.0)


@pytest.mark.parametrize("t, v, final", [
    ([], [], 0.6),
    ([0.0], [0.6], 0.6),
    ([0.0, 1.0, 2.0], [0.0, 0.6], 0.6),
    ([0.0, 2.0, 1.0], [0.0, 0.7, 0.6], 0.6),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.6], 0.6),
    ([0.0, 1.0, 2.0], ["0", "0.7", "0.6"], 0.6),
    ([0.0, 1.0, 2.0], [0.0, 0.7 + 0.1j, 0.6], 0.6),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.6], 0.0),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.6], -0.6),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.6], float("nan")),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.6], None),
])
def test_overshoot_bad_input_raises(t, v, final):
    with pytest.raises(ValueError):
        overshoot(t, v, final)


# =============================================================================
# Supply rejection
# =============================================================================

def test_psrr_known_ratio_and_sign():
    assert psrr_db(1e-3, 1.0) == pytest.approx(60.0, rel=1e-12)
    assert psrr_db(2.0, 1.0) == pytest.approx(-20 * math.log10(2), rel=1e-12)
    assert psrr_db(3e-3 - 4e-3j, 1.0 + 0j) == pytest.approx(20 * math.log10(200), rel=1e-12)


def test_psrr_over_frequency():
    vout = np.array([1e-4, -1e-3j, 1e-2 + 0j])

    np.testing.assert_allclose(psrr_db(vout, 1.0), [80.0, 60.0, 40.0], rtol=1e-12)


@pytest.mark.parametrize("vout, vsupply", [
    (0.0, 1.0),
    (1e-3, 0.0),
    (float("nan"), 1.0),
    (1e-3, complex("inf")),
    (np.array([1e-3, 1e-2]), np.array([1.0, 1.0, 1.0])),
    (np.array([]), 1.0),
])
def test_psrr_bad_input_raises(vout, vsupply):
    with pytest.raises(ValueError):
        psrr_db(vout, vsupply)


# =============================================================================
# Spectra
# =============================================================================

def test_value_at_power_law():
    f = np.array([1.0, 10.0, 100.0, 1e3, 1e4])

    falling = 4e-6 * f ** -0.5
    assert value_at(f, falling, 37.0) == pytest.approx(4e-6 * 37.0 ** -0.5, rel=1e-12)
    assert value_at(f, falling, 1e4) == pytest.approx(4e-8, rel=1e-12)

    rising = 2e-3 * f
    assert value_at(f, rising, 370.0) == pytest.approx(0.74, rel=1e-12)


@pytest.mark.parametrize("f, y, f0", [
    ([1.0, 10.0, 100.0], [1.0, 2.0, 3.0], 0.5),
    ([1.0, 10.0, 100.0], [1.0, 2.0, 3.0], 101.0),
    ([1.0, 100.0, 10.0], [1.0, 2.0, 3.0], 5.0),
    ([1.0, 10.0, 100.0], [1.0, 0.0, 3.0], 5.0),
    ([1.0, 10.0, 100.0], [1.0, float("nan"), 3.0], 5.0),
    ([1.0, 10.0], [1.0, 2.0, 3.0], 5.0),
])
def test_value_at_bad_input_raises(f, y, f0):
    with pytest.raises(ValueError):
        value_at(f, y, f0)


def test_integrated_white_noise():
    f = np.logspace(0, 6, 25)
    density = np.full(f.size, 20e-9)

    expected = math.sqrt(20e-9 ** 2 * (1e5 - 10.0))
    assert integrated_noise(f, density, 10.0, 1e5) == pytest.approx(expected, rel=0.01)


def test_integrated_flicker_noise():
    # 30 nV/rtHz at 100 Hz, falling at 10 dB per decade
    f = np.logspace(-2, 4, 13)
    density = 30e-9 * np.sqrt(100.0 / f)

    expected = 30e-9 * math.sqrt(100.0 * math.log(870.0 / 0.13))
    assert integrated_noise(f, density, 0.13, 870.0) == pytest.approx(expected, rel=0.01)


def test_integrated_flicker_plus_white_noise():
    f = np.logspace(-1, 5, 121)
    density = np.sqrt((30e-9) ** 2 * 100.0 / f + (10e-9) ** 2)

    expected = math.sqrt((30e-9) ** 2 * 100.0 * math.log(1e4 / 0.1)
                         + (10e-9) ** 2 * (1e4 - 0.1))
    assert integrated_noise(f, density, 0.1, 1e4) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("f_low, f_high", [
    (0.5, 100.0),
    (10.0, 2e6),
    (100.0, 10.0),
    (100.0, 100.0),
])
def test_integrated_noise_band_outside_data_raises(f_low, f_high):
    f = np.logspace(0, 6, 25)

    with pytest.raises(ValueError):
        integrated_noise(f, np.full(f.size, 20e-9), f_low, f_high)


@pytest.mark.parametrize("density", [
    [20e-9, 20e-9, float("nan")],
    [20e-9, 0.0, 20e-9],
    [20e-9, 20e-9],
    [],
])
def test_integrated_noise_bad_density_raises(density):
    with pytest.raises(ValueError):
        integrated_noise([1.0, 10.0, 100.0], density, 1.0, 100.0)


# =============================================================================
# Loop gain from synthetic return ratios
# =============================================================================

def single_pole(f, dc_gain, pole):
    return dc_gain / (1 + 1j * f / pole)


def test_phase_margin_single_pole():
    f = np.logspace(0, 9, 181)
    expected_unity = 1e3 * math.sqrt(1000.0 ** 2 - 1)
    expected_margin = 180.0 - math.degrees(math.atan(expected_unity / 1e3))

    margin, unity = phase_margin(f, single_pole(f, 1000.0, 1e3))
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)


@pytest.mark.parametrize("first, second", [(-120.0, -150.0), (-150.0, -120.0)])
def test_phase_margin_takes_first_crossing(first, second):
    f = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    magnitude = np.array([10.0, 10.0, 0.1, 10.0, 0.1])
    phase = np.radians([0.0, first, first, second, second])

    margin, unity = phase_margin(f, magnitude * np.exp(1j * phase))
    assert unity == pytest.approx(math.sqrt(10.0 * 100.0), rel=1e-12)
    assert margin == pytest.approx(180.0 + first, abs=1e-9)


@pytest.mark.parametrize("loop_gain", [
    np.full(4, 1000.0 + 0j),
    np.full(4, 0.5 + 0j),
    -single_pole(np.logspace(0, 9, 4), 1000.0, 1e3),
    np.array([1000.0, float("nan"), 1.0, 1e-3]),
    np.array([1000.0, 0.0, 1.0, 1e-3]),
])
def test_phase_margin_bad_loop_raises(loop_gain):
    with pytest.raises(ValueError):
        phase_margin(np.logspace(0, 9, 4), loop_gain)


@pytest.mark.parametrize("loop_gain, expected", [
    (1000.0, 180.0),
    (-1000.0, 0.0),
    (1000.0 * np.exp(-1j * math.radians(30.0)), 150.0),
    (1000.0 * np.exp(1j * math.radians(30.0)), 210.0),
])
def test_loop_phase_at_low_frequency(loop_gain, expected):
    f = np.array([1.0, 10.0])
    phase = loop_phase_lf(f, np.array([loop_gain, loop_gain / 10]))

    assert 0.0 <= phase < 360.0
    assert circular_distance(phase, expected) < 1e-9


def test_tian_loop_gain_bad_input_raises():
    good = np.ones(3, dtype=complex)

    with pytest.raises(ValueError):
        tian_loop_gain(good, good, good, good[:2])
    with pytest.raises(ValueError):
        tian_loop_gain(good, np.array([1.0, float("nan"), 1.0]), good, good)
    with pytest.raises(ValueError):
        tian_loop_gain([], [], [], [])


# =============================================================================
# Loop gain from ngspice (tests/cases/tian_rc.sp)
# =============================================================================

def analytic_loop_gain(f, c1, c2, c3, cy):
    cut = R3 * RY / (R3 + RY)
    s = 2j * np.pi * np.asarray(f)
    return (GM * R / (1 + s * R * c1)
            * GM * R / (1 + s * R * c2)
            * GM * cut / (1 + s * cut * (c3 + cy)))


def analytic_margin(c1, c2, c3, cy):
    cut = R3 * RY / (R3 + RY)
    time_constants = (R * c1, R * c2, cut * (c3 + cy))
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(analytic_loop_gain(middle, c1, c2, c3, cy)) > 1:
            low = middle
        else:
            high = middle
    phase = -sum(math.atan(2 * math.pi * low * tau) for tau in time_constants)
    return 180.0 + math.degrees(phase), low


@pytest.fixture(scope="module")
def tian_runs(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    workdir = tmp_path_factory.mktemp("tian")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", str(CASES / "tian_rc.sp")], cwd=workdir,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    run1 = read_wrdata(workdir / "tian_run1.txt")
    run2 = read_wrdata(workdir / "tian_run2.txt")
    np.testing.assert_array_equal(run1["frequency"], run2["frequency"])
    return run1, run2


def simulated_loop_gain(runs, loop):
    run1, run2 = runs
    node, probe = f"v({loop}x)", f"i(vp{loop})"
    return run1["frequency"], tian_loop_gain(run1[node], run1[probe], run2[node], run2[probe])


def test_tian_matches_analytic_return_ratio(tian_runs):
    for loop, capacitors in TIAN_LOOPS.items():
        f, loop_gain = simulated_loop_gain(tian_runs, loop)
        expected = analytic_loop_gain(f, *capacitors)
        # 9-digit wrdata columns limit the probe formula once |T| is tiny
        usable = np.abs(expected) > 1e-3
        np.testing.assert_allclose(loop_gain[usable], expected[usable], rtol=1e-3)


@pytest.mark.parametrize("loop, nominal", [("a", 75.0), ("b", 45.0)])
def test_tian_phase_margin(tian_runs, loop, nominal):
    expected_margin, expected_unity = analytic_margin(*TIAN_LOOPS[loop])
    assert expected_margin == pytest.approx(nominal, abs=1.0)

    f, loop_gain = simulated_loop_gain(tian_runs, loop)
    margin, unity = phase_margin(f, loop_gain)
    assert margin == pytest.approx(expected_margin, abs=1.0)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert circular_distance(loop_phase_lf(f, loop_gain), 180.0) < 1.0


def test_tian_probe_turned_round(tian_runs):
    f, forward = simulated_loop_gain(tian_runs, "a")
    _, reverse = simulated_loop_gain(tian_runs, "d")

    np.testing.assert_allclose(reverse, forward, rtol=1e-6)


def test_tian_positive_loop(tian_runs):
    f, loop_gain = simulated_loop_gain(tian_runs, "c")

    assert circular_distance(loop_phase_lf(f, loop_gain), 0.0) < 1.0
    with pytest.raises(ValueError, match="not a negative-feedback loop"):
        phase_margin(f, loop_gain)


# =============================================================================
# Window mean
# =============================================================================

def test_window_mean_uneven_samples():
    # a step from 1 to 3 at t = 1, sampled densely before it
    t = np.array([0.0, 0.1, 0.2, 0.5, 0.999, 1.0, 2.0])
    y = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 3.0, 3.0])
    assert window_mean(t, y, 1.0) == pytest.approx(3.0)
    assert window_mean(t, y, 0.0) == pytest.approx((0.999 + 0.001 * 2.0 + 3.0) / 2.0)


def test_window_mean_ramp_both_signs():
    t = np.linspace(0.0, 4.0, 41)
    assert window_mean(t, 2.0 * t, 2.0) == pytest.approx(6.0)
    assert window_mean(t, -2.0 * t, 2.0) == pytest.approx(-6.0)


@pytest.mark.parametrize("t, y, t_from", [
    ([0.0, 1.0], [1.0, float("nan")], 0.0),
    ([0.0, 1.0], [1.0], 0.0),
    ([1.0, 0.0], [1.0, 1.0], 0.0),
    ([0.0, 1.0], [1.0, 1.0], 1.0),
    ([], [], 0.0),
])
def test_window_mean_bad_input_raises(t, y, t_from):
    with pytest.raises(ValueError):
        window_mean(t, y, t_from)


def test_phase_margin_folds_phase_risen_past_zero():
    # a loop whose phase rises to +100 deg at crossing sits 80 deg short of -1
    # on the other side, and must not read as a margin of 280
    f = np.logspace(0, 6, 601)
    phase = np.where(f < 100.0, -10.0, 100.0)
    magnitude = 1e3 / f
    T = magnitude * np.exp(1j * np.radians(phase))
    margin, unity = phase_margin(f, T)
    assert margin == pytest.approx(-80.0, abs=0.5)
    assert unity == pytest.approx(1e3, rel=0.01)


# =============================================================================
# Rawfile, last point
# =============================================================================

def test_read_raw_final_takes_last_point():
    values = read_raw_final(CASES / "raw_good.txt")
    assert values == {"time": 2e-6, "v(a)": 1.5, "v(b)": -0.25}


@pytest.mark.parametrize("case", ["raw_short.txt", "raw_garbled.txt",
                                  "raw_no_values.txt", "raw_complex.txt"])
def test_read_raw_final_bad_file_raises(case):
    with pytest.raises(ValueError):
        read_raw_final(CASES / case)


def test_read_raw_final_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_raw_final(tmp_path / "none.raw")


# -----------------------------------------------------------------------------
# Falling edge
# -----------------------------------------------------------------------------

def test_falling_time_known_answer():
    t = np.linspace(0.0, 10.0, 101)
    v = np.where(t < 4.0, 1.8, 1.8 - 0.9 * (t - 4.0))
    assert falling_time(t, v, 0.9) == pytest.approx(5.0, abs=1e-9)


def test_falling_time_takes_the_fall_not_the_rise():
    t = np.linspace(0.0, 10.0, 101)
    rising_then_falling = np.interp(t, [0, 2, 6, 8], [0.0, 1.8, 1.8, 0.0])
    assert falling_time(t, rising_then_falling, 0.9) == pytest.approx(7.0, abs=1e-9)


def test_falling_time_without_a_fall_fails():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        falling_time(t, np.full_like(t, 1.8), 0.9)
    with pytest.raises(ValueError):
        falling_time(t, np.zeros_like(t), 0.9)
    with pytest.raises(ValueError):
        falling_time(t[:5], np.zeros(6), 0.9)


# -----------------------------------------------------------------------------
# Leakage bend across R_F
# -----------------------------------------------------------------------------

def test_leakage_bend_hot_rise():
    temps = [-40.0, 27.0, 90.0, 125.0]
    drops = [1e-6, 1e-6, 11e-6, 241e-6]
    assert leakage_bend(temps, drops) == pytest.approx(240e-6, rel=1e-12)
    assert leakage_bend(temps[::-1], drops[::-1]) == pytest.approx(240e-6, rel=1e-12)


def test_leakage_bend_keeps_sign_and_picks_largest_either_order():
    temps = [-40.0, 27.0, 125.0]
    assert leakage_bend(temps, [-50e-6, 0.0, 20e-6]) == pytest.approx(-50e-6, rel=1e-12)
    assert leakage_bend(temps, [20e-6, 0.0, -50e-6]) == pytest.approx(-50e-6, rel=1e-12)
    assert leakage_bend(temps, [-20e-6, 0.0, 50e-6]) == pytest.approx(50e-6, rel=1e-12)


def test_leakage_bend_needs_the_reference_point():
    with pytest.raises(ValueError):
        leakage_bend([-40.0, 125.0], [0.0, 1e-6])
    with pytest.raises(ValueError):
        leakage_bend([27.0, 27.0, 125.0], [0.0, 0.0, 1e-6])


def test_leakage_bend_rejects_garbled_input():
    with pytest.raises(ValueError):
        leakage_bend([27.0, 125.0], [0.0, float("nan")])
    with pytest.raises(ValueError):
        leakage_bend([27.0, 125.0], [0.0])


# -----------------------------------------------------------------------------
# Bow about the straight line
# -----------------------------------------------------------------------------

def test_bow_of_a_slope_is_zero():
    temps = [-40.0, 0.0, 60.0, 125.0]
    values = [0.6 + 2e-6 * temp for temp in temps]
    assert bow(temps, values) == pytest.approx(0.0, abs=1e-15)


def test_bow_of_a_parabola():
    # t^2 at -1, 0, 1: the line is flat at 2/3, residuals 1/3, -2/3, 1/3
    assert bow([-1.0, 0.0, 1.0], [1.0, 0.0, 1.0]) == pytest.approx(1.0, rel=1e-12)
    assert bow([1.0, 0.0, -1.0], [1.0, 0.0, 1.0]) == pytest.approx(1.0, rel=1e-12)
    assert bow([-1.0, 0.0, 1.0], [-1.0, 0.0, -1.0]) == pytest.approx(1.0, rel=1e-12)
    assert bow([-1.0, 0.0, 1.0], [2.0, 0.0, 2.0]) == pytest.approx(2.0, rel=1e-12)


def test_bow_rejects_garbled_input():
    with pytest.raises(ValueError):
        bow([27.0, 27.0, 27.0], [0.6, 0.6, 0.6])
    with pytest.raises(ValueError):
        bow([-40.0, 125.0], [0.6, 0.6])
    with pytest.raises(ValueError):
        bow([-40.0, 27.0, 125.0], [0.6, float("inf"), 0.6])
