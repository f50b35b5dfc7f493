# =============================================================================
# test_plots.py      Tests of the datasheet plot readers
# =============================================================================

import math
import shutil
from pathlib import Path

import pytest

from lazref import plots
from lazref.plots import PlotError

CASES = Path(__file__).resolve().parent / "cases" / "plots"
ROOT = Path(__file__).resolve().parent.parent


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# =============================================================================
# Known answers
# =============================================================================

def test_temperature_curve_rising_and_falling():
    rising = plots.temperature_curve(CASES / "tc_rising")
    falling = plots.temperature_curve(CASES / "tc_falling")

    for curve in (rising, falling):
        assert curve.x[0] == -40.0 and curve.x[-1] == 125.0
        assert curve.figures["tc_ppm"] == pytest.approx(10.0, abs=1e-9)
    assert rising.figures["code"] == 17
    assert falling.figures["code"] == 15
    assert rising.figures["vref_min_mv"] == pytest.approx(599.505)
    assert rising.figures["vref_max_mv"] == pytest.approx(600.495)
    assert falling.figures["vref_min_mv"] == pytest.approx(599.505)
    assert rising.figures["vref_27_mv"] == pytest.approx(599.907)
    assert falling.figures["vref_27_mv"] == pytest.approx(600.093)


def test_noise_curve_known_spectrum():
    curve = plots.noise_curve(CASES / "noise_flicker")
    assert curve.figures["noise_1k_nv"] == pytest.approx(316.228, abs=1e-3)
    assert curve.figures["noise_low_nv"] == pytest.approx(1e4)
    assert curve.figures["noise_int_uv"] == pytest.approx(1e6 * math.sqrt(1e-10 * math.log(1e4)))


def test_psrr_curve_known_slope():
    curve = plots.psrr_curve(CASES / "psrr_rising")
    assert curve.figures["psrr_1k_db"] == pytest.approx(60.0, abs=1e-9)
    assert curve.y[0] == pytest.approx(100.0)
    assert curve.y[-1] == pytest.approx(0.0, abs=1e-9)


def test_least_psrr_found_at_either_end(tmp_path):
    rising = plots.psrr_curve(CASES / "psrr_rising")
    assert rising.figures["psrr_least_db"] == pytest.approx(0.0, abs=1e-9)
    assert rising.figures["psrr_least_hz"] == pytest.approx(1e6)

    folder = copy_case("psrr_rising", tmp_path)
    path = folder / "rejection.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    outputs = [fields[1:3] for fields in rows][::-1]
    lines[1:] = [" ".join([fields[0], *output, *fields[3:]])
                 for fields, output in zip(rows, outputs)]
    path.write_text("\n".join(lines) + "\n")
    replace_line(folder / "command.log", "psrr_1k_db = 60.00", "psrr_1k_db = 40.00")
    falling = plots.psrr_curve(folder)
    assert falling.figures["psrr_1k_db"] == pytest.approx(40.0, abs=1e-9)
    assert falling.figures["psrr_least_db"] == pytest.approx(0.0, abs=1e-9)
    assert falling.figures["psrr_least_hz"] == pytest.approx(10.0)


def test_startup_curve_takes_the_last_entry_into_the_band():
    curve = plots.startup_curve(CASES / "startup_overshoot")
    assert curve.figures["settle_us"] == pytest.approx(250.0)
    assert curve.figures["overshoot_pct"] == pytest.approx(5.0)
    assert curve.figures["final_mv"] == 600.0
    assert curve.supply[-1] == pytest.approx(1.8)


def test_corner_settings_of_the_project():
    corners = plots.corner_settings(ROOT / plots.LIMITS)
    assert corners["tt"] == ("tt", 1.8, 27.0)
    assert corners["slow"] == ("ss", 1.62, -40.0)
    assert corners["fast"] == ("ff", 1.98, 125.0)


def test_folder_names_of_a_temperature_sweep(tmp_path):
    assert plots.temperature_where("tt", -40) == "tt_temp_-40.0"
    assert plots.temperature_where("tt", 125.0) == "tt_temp_125.0"
    (tmp_path / "startup" / "spec" / "startup" / "tt_temp_27.0").mkdir(parents=True)
    assert plots.run_folder(tmp_path, "startup", "startup", "tt_temp_27.0").is_dir()


def test_pictures_are_small(tmp_path):
    curves = {"tt": plots.temperature_curve(CASES / "tc_rising"),
              "slow": plots.temperature_curve(CASES / "tc_falling")}
    corners = plots.corner_settings(ROOT / plots.LIMITS)
    picture = tmp_path / "temperature.png"
    plots.draw_temperature(curves, corners, picture)
    header = picture.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 800
    assert int.from_bytes(header[20:24], "big") == 500
    assert picture.stat().st_size < 100_000


# =============================================================================
# Data that disagree with the printed figures
# =============================================================================

def test_tc_twice_the_printed_figure_fails(tmp_path):
    folder = copy_case("tc_rising", tmp_path)
    replace_line(folder / "command.log", "tc_ppm = 10.000", "tc_ppm = 20.000")
    with pytest.raises(PlotError, match="not from that run"):
        plots.temperature_curve(folder)


def test_noise_off_by_a_factor_of_two_fails(tmp_path):
    folder = copy_case("noise_flicker", tmp_path)
    replace_line(folder / "command.log", "noise_1k_nv = 316.23", "noise_1k_nv = 632.46")
    with pytest.raises(PlotError, match="not from that run"):
        plots.noise_curve(folder)


def test_psrr_of_the_wrong_sign_fails(tmp_path):
    folder = copy_case("psrr_rising", tmp_path)
    replace_line(folder / "command.log", "psrr_1k_db = 60.00", "psrr_1k_db = -60.00")
    with pytest.raises(PlotError, match="not from that run"):
        plots.psrr_curve(folder)


def test_startup_first_entry_fails(tmp_path):
    folder = copy_case("startup_overshoot", tmp_path)
    replace_line(folder / "command.log", "settle_us = 250.00", "settle_us = 161.43")
    with pytest.raises(PlotError, match="not from that run"):
        plots.startup_curve(folder)


# =============================================================================
# Missing and garbled inputs
# =============================================================================

@pytest.mark.parametrize("case, data, reader", [
    ("tc_rising", "curve.txt", plots.temperature_curve),
    ("noise_flicker", "density.txt", plots.noise_curve),
    ("psrr_rising", "rejection.txt", plots.psrr_curve),
    ("startup_overshoot", "ramp.txt", plots.startup_curve),
])
def test_missing_files_fail(tmp_path, case, data, reader):
    folder = copy_case(case, tmp_path)
    (folder / data).unlink()
    with pytest.raises(PlotError, match="cannot read"):
        reader(folder)

    folder = copy_case(case, tmp_path / "log")
    (folder / "command.log").unlink()
    with pytest.raises(PlotError, match="missing"):
        reader(folder)


@pytest.mark.parametrize("case, data, reader", [
    ("tc_rising", "curve.txt", plots.temperature_curve),
    ("noise_flicker", "density.txt", plots.noise_curve),
    ("psrr_rising", "rejection.txt", plots.psrr_curve),
    ("startup_overshoot", "ramp.txt", plots.startup_curve),
])
def test_garbled_data_fail(tmp_path, case, data, reader):
    folder = copy_case(case, tmp_path)
    lines = (folder / data).read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (folder / data).write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match="non-numeric"):
        reader(folder)


def test_garbled_printed_figure_fails(tmp_path):
    folder = copy_case("tc_rising", tmp_path)
    replace_line(folder / "command.log", "tc_ppm = 10.000", "tc_ppm = 1O.000")
    with pytest.raises(PlotError, match="not a number"):
        plots.temperature_curve(folder)


def test_stopped_bench_fails(tmp_path):
    folder = copy_case("noise_flicker", tmp_path)
    with (folder / "command.log").open("a") as stream:
        stream.write("error: noise: core not running\n")
    with pytest.raises(PlotError, match="stopped"):
        plots.noise_curve(folder)


def test_figure_missing_from_the_log_fails(tmp_path):
    folder = copy_case("startup_overshoot", tmp_path)
    replace_line(folder / "command.log", "final_mv = 600.0000\n", "")
    with pytest.raises(PlotError, match="printed no final_mv"):
        plots.startup_curve(folder)


def test_short_temperature_sweep_fails(tmp_path):
    folder = copy_case("tc_rising", tmp_path)
    lines = (folder / "curve.txt").read_text().splitlines()
    (folder / "curve.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(PlotError, match="sweep runs from -40 to 120 C"):
        plots.temperature_curve(folder)


def test_short_noise_spectrum_fails(tmp_path):
    folder = copy_case("noise_flicker", tmp_path)
    lines = (folder / "density.txt").read_text().splitlines()
    (folder / "density.txt").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(PlotError, match="covers"):
        plots.noise_curve(folder)


def test_missing_vector_fails(tmp_path):
    folder = copy_case("startup_overshoot", tmp_path)
    path = folder / "ramp.txt"
    lines = path.read_text().splitlines()
    lines = [" ".join(line.split()[:-1]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match="no vector v\\(vdd\\)"):
        plots.startup_curve(folder)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(PlotError, match="no run folder"):
        plots.run_folder(tmp_path, "corners", "tc", "tt")


def test_limits_without_corners_or_garbled_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(PlotError, match="no corners"):
        plots.corner_settings(path)
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(PlotError, match="lacks"):
        plots.corner_settings(path)
    path.write_text('[[corner]\n')
    with pytest.raises(PlotError):
        plots.corner_settings(path)
    with pytest.raises(PlotError, match="cannot read"):
        plots.corner_settings(tmp_path / "none.toml")
