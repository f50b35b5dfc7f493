# =============================================================================
# test_kit_models.py      Restored poly coefficient in the resistor copy
# =============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lazref import bench, kit_models

CASES = Path(__file__).parent / "cases" / "kit_models"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / kit_models.COMBINED

# One 5.73 x 159 um unit at tt against the card's tc1 and tc2, kOhm
UNIT_AT_TT = {-40.0: 65.71, 27.0: 55.80, 125.0: 43.74}
SHEET = {"tt": 2000.0, "hh": 2300.0, "ll": 1700.0}
TEMPS = (-40.0, 27.0, 125.0)

needs_kit = pytest.mark.skipif(not (KIT / kit_models.RESISTOR_FILE).is_file(),
                               reason="PDK_ROOT has no sky130A kit")


def card_factor(sheet, temp):
    tc1 = -1.47e-3 - 5e-7 * sheet
    delta = temp - 25.0
    return 1.0 + tc1 * delta + 2.7e-6 * delta * delta


# =============================================================================
# Text
# =============================================================================

def test_split_body_gets_its_card_factor():
    text, restored = kit_models.restore_coefficients((CASES / "split_body.spice").read_text())
    assert restored == ["rbody"]
    body = next(line for line in text.splitlines() if line.startswith("rbody"))
    assert "min(bq2*abs(v(r0,r1))*Efac,2)" in body
    assert "(1+(-1.47e-3-5e-7*2000)*(temper-(25))+(2.7e-6)*(temper-(25))*(temper-(25)))" in body
    # the comment inside the continued line is kept and joins nothing
    assert "* a comment inside the continued line" in text.splitlines()


def test_no_body_equation_fails():
    with pytest.raises(kit_models.KitModelError, match="no voltage-dependent body"):
        kit_models.restore_coefficients((CASES / "no_body_equation.spice").read_text())


def test_body_without_voltage_term_fails():
    with pytest.raises(kit_models.KitModelError, match="no voltage term"):
        kit_models.restore_coefficients((CASES / "no_voltage_term.spice").read_text())


def test_card_without_tc1_fails():
    with pytest.raises(kit_models.KitModelError, match="no tc1"):
        kit_models.restore_coefficients((CASES / "card_without_tc1.spice").read_text())


def test_header_without_resistor_include_fails(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "models_resistors.spice").write_text("* copy\n")
    with pytest.raises(bench.BenchError, match="0 times"):
        bench.restored_header(CASES / "header_without_resistors.spice", tmp_path, models)


def test_missing_copy_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="make models"):
        bench.restored_header(CASES / "header_without_resistors.spice", tmp_path,
                              tmp_path / "absent")


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(kit_models.KitModelError, match="no kit resistor file"):
        kit_models.write(tmp_path / "nokit", tmp_path / "out")


@needs_kit
def test_kit_file_restores_the_poly_body(tmp_path):
    copy, restored = kit_models.write(KIT, tmp_path)
    assert restored == ["rbody"]
    text = copy.read_text()
    assert "*(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-(25))" in text
    library = (tmp_path / kit_models.LIBRARY_FILE).read_text()
    assert f".include {copy}" in library
    assert "continuous/models_resistors.spice" not in library.replace(str(copy), "")


# =============================================================================
# One unit through a bench's header
# =============================================================================

def signoff_header(section, path):
    """A header in signoff's form: the includes of one section of the
    kit's library, with absolute paths, then the temperature."""
    lines, inside = [f"* {section}"], False
    for line in (KIT / kit_models.LIBRARY_FILE).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".lib", section]:
            inside = True
        elif fields[:2] == [".endl", section]:
            break
        elif inside and fields[:1] == [".param"]:
            lines.append(line)
        elif inside and fields[:1] == [".include"]:
            lines.append(f".include {KIT / fields[1]}")
    lines.append(".temp 27")
    path.write_text("\n".join(lines) + "\n")
    return path


def unit_kohm(header, workdir, name):
    deck = "\n".join([
        f"unit {name}",
        f".include {header}",
        "iunit 0 top dc 10u",
        "xunit top 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=159",
        ".control",
        "set num_threads=1",
        *[f"option temp={temp:g}\nop\nlet kohm = v(top) / 10u / 1000\n"
          f"echo RESULT {temp:g} $&kohm" for temp in TEMPS],
        "quit",
        ".endc",
        ".end",
        "",
    ])
    log = bench.run_spice(deck, workdir, name)
    return {float(key): value for key, value in bench.results(
        log, [f"{temp:g}" for temp in TEMPS], name).items()}


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="no ngspice")


@needs_kit
@needs_ngspice
@pytest.mark.parametrize("section", ["tt", "hh", "ll"])
def test_unit_follows_the_card(tmp_path, section):
    models = tmp_path / "models"
    kit_models.write(KIT, models)
    header = signoff_header(section, tmp_path / "header.spice")
    restored = unit_kohm(bench.restored_header(header, tmp_path, models), tmp_path,
                         f"restored_{section}")
    flat = unit_kohm(header, tmp_path, f"flat_{section}")

    # the kit's own file is flat, the copy follows the card
    assert abs(flat[-40.0] / flat[125.0] - 1.0) < 1e-3
    for temp in TEMPS:
        ratio = restored[temp] / flat[temp]
        assert ratio == pytest.approx(card_factor(SHEET[section], temp), rel=5e-3)
    if section == "tt":
        for temp, kohm in UNIT_AT_TT.items():
            assert restored[temp] == pytest.approx(kohm, rel=5e-3)


@needs_kit
@needs_ngspice
def test_body_noise_follows_the_restored_unit(tmp_path):
    # Open-circuit noise of one unit fed by a current source is 4kTR of its
    # body, so the companion must give sqrt(4 k T R(T)) at each temperature
    models = tmp_path / "models"
    kit_models.write(KIT, models)
    header = bench.restored_header(signoff_header("tt", tmp_path / "header.spice"),
                                   tmp_path, models)
    netlist, count = bench.with_body_noise(
        "xunit top 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=159\n")
    assert count == 1
    lines = ["unit noise", f".include {header}", "iunit 0 top dc 10u ac 1", netlist,
             ".control", "set num_threads=1"]
    for temp in (-40.0, 125.0):
        lines += [f"option temp={temp:g}", "op", "let kohm = v(top) / 10u / 1000",
                  f"echo RESULT r{temp:g} $&kohm",
                  "noise v(top) iunit dec 1 1k 1k", "setplot noise1",
                  "let density = mean(onoise_spectrum)",
                  f"echo RESULT n{temp:g} $&density", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    log = bench.run_spice("\n".join(lines), tmp_path, "noise")
    values = bench.results(log, ["r-40", "n-40", "r125", "n125"], "noise")
    for temp in ("-40", "125"):
        kelvin = float(temp) + 273.15
        expected = math.sqrt(4 * 1.380649e-23 * kelvin * values[f"r{temp}"] * 1e3)
        assert values[f"n{temp}"] == pytest.approx(expected, rel=0.02)


# =============================================================================
# Older card
# =============================================================================

@needs_kit
def test_older_card_gives_tc1_without_the_sheet_term():
    card = kit_models.older_card((Path(os.environ["PDK_ROOT"]) / kit_models.OLDER_CARD).read_text())
    assert float(card["tc1"]) == pytest.approx(-1.47e-3)
    assert float(card["tc2"]) == pytest.approx(2.7e-6)


def test_older_card_without_body_fails():
    with pytest.raises(kit_models.KitModelError, match="no voltage-dependent body"):
        kit_models.older_card((CASES / "no_body_equation.spice").read_text())


def test_models_folder_from_the_environment(tmp_path, monkeypatch):
    models = tmp_path / "other"
    models.mkdir()
    (models / "models_resistors.spice").write_text("* other copy\n")
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/continuous/models_resistors.spice\n.temp 27\n")
    monkeypatch.setenv("LAZREF_MODELS_DIR", str(models))
    text = bench.restored_header(header, tmp_path).read_text()
    assert f".include {models / 'models_resistors.spice'}" in text


# =============================================================================
# Bounded voltage term
# =============================================================================

@needs_kit
@needs_ngspice
def test_short_bar_keeps_a_positive_resistance_at_a_kilovolt(tmp_path):
    # The kit's own equation goes negative across a 30 um bar well below a
    # kilovolt, the false state that transients fell into; the copy does not
    models = tmp_path / "models"
    kit_models.write(KIT, models)
    header = signoff_header("tt", tmp_path / "header.spice")
    restored = bench.restored_header(header, tmp_path, models)

    def ohms(path, name):
        deck = "\n".join([f"bar {name}", f".include {path}", "vbar top 0 dc 0",
                          "xbar top 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=30",
                          ".control", "set num_threads=1",
                          *[f"alter vbar dc = {volts}\nop\nlet ohms = -v(top) / i(vbar)\n"
                            f"echo RESULT v{volts} $&ohms" for volts in (1, 1000)],
                          "quit", ".endc", ".end", ""])
        return bench.results(bench.run_spice(deck, tmp_path, name), ["v1", "v1000"], name)

    kit = ohms(header, "kit")
    copy = ohms(restored, "copy")
    assert kit["v1000"] < 0.0
    assert copy["v1000"] > 0.5 * copy["v1"]
    assert copy["v1"] == pytest.approx(kit["v1"] * card_factor(2000.0, 27.0), rel=1e-3)
