# =============================================================================
# test_dip_grid.py      Tests of the supply-dip grid record
# =============================================================================

import csv
import math
import shutil
from pathlib import Path

import pytest

from lazref import dip_grid

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "dip_grid_config.toml"
RUN    = CASES / "dip_grid_run"


def run_copy(folder):
    shutil.copytree(RUN, folder / "run")
    return folder / "run"


def log(run, point):
    return run / "spec" / "startup_dip" / point / "command.log"


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def known_dips():
    grid = dip_grid.dip_limits(CONFIG)
    dips, worst, problems = dip_grid.read_dips(RUN, grid)
    assert problems == []
    assert worst == {("startup_dip_grid", "ss_1v62_high", -40.0): 150.25,
                     ("startup_dip_grid", "ff_1v98_low", -40.0): 175.5}
    return grid, dips


# =============================================================================
# Configuration
# =============================================================================

def test_grid_from_configuration():
    grid = dip_grid.dip_limits(CONFIG)

    assert [corner.name for corner in grid.corners] == ["ss_1v62_high", "ff_1v98_low"]
    assert grid.temps == (-40.0, 125.0)
    assert grid.levels == (0.0, 0.5, 1.1)
    assert (grid.row, grid.settle_max) == ("startup_dip_grid", 200.0)


def test_project_grid_has_60_points_and_16_levels():
    grid = dip_grid.dip_limits(ROOT / "sweeps" / "startup_dip_grid.toml")

    assert len(grid.corners) * len(grid.temps) == 60
    assert [dip_grid.level_tag(level) for level in grid.levels] == \
        [f"{tenth // 10}v{tenth % 10}0" for tenth in range(16)]
    assert grid.settle_max == 200.0


@pytest.mark.parametrize("name", ["startup_grid_config.toml", "no_such_config.toml"])
def test_configuration_without_dip_bench_or_row_fails(name):
    with pytest.raises(ValueError):
        dip_grid.dip_limits(CASES / name)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no corner tt_1v62_low"):
        dip_grid.restricted(dip_grid.dip_limits(CONFIG), ["tt_1v62_low"])


# =============================================================================
# Known answer
# =============================================================================

def test_known_dips_by_point_and_level():
    _, dips = known_dips()

    assert [(dip.corner.name, dip.temp, dip.level, dip.settle_us, dip.status)
            for dip in dips if dip.status == dip_grid.SETTLED] == [
        ("ss_1v62_high", -40.0, 0.0, 150.25, "settled"),
        ("ss_1v62_high", -40.0, 0.5, 88.5, "settled"),
        ("ss_1v62_high", -40.0, 1.1, 40.75, "settled"),
        ("ss_1v62_high", 125.0, 0.0, 120.0, "settled"),
        ("ss_1v62_high", 125.0, 1.1, 210.5, "settled"),
        ("ff_1v98_low", -40.0, 0.0, 175.5, "settled"),
        ("ff_1v98_low", -40.0, 0.5, 95.25, "settled"),
        ("ff_1v98_low", -40.0, 1.1, 35.0, "settled"),
        ("ff_1v98_low", 125.0, 0.0, 98.0, "settled"),
    ]
    assert len(dips) == 12


def test_level_that_did_not_settle():
    _, dips = known_dips()

    dip = next(dip for dip in dips if dip.status == dip_grid.NOT_SETTLED)

    assert (dip.corner.name, dip.temp, dip.level) == ("ss_1v62_high", 125.0, 0.5)
    assert math.isnan(dip.settle_us)
    assert dip.note.startswith("V_REF 412.30 mV against 607.86 mV")


def test_levels_after_a_bench_failure_have_no_figure():
    _, dips = known_dips()

    missing = [(dip.corner.name, dip.temp, dip.level, dip.note) for dip in dips
               if dip.status == dip_grid.NO_FIGURE]

    assert missing == [("ff_1v98_low", 125.0, 0.5, "dip_0v50: ngspice exited with 1"),
                       ("ff_1v98_low", 125.0, 1.1, "dip_0v50: ngspice exited with 1")]


@pytest.mark.parametrize("level, settle_us, corner, temp", [
    (0.0, 175.5, "ff_1v98_low", -40.0),
    (0.5, 95.25, "ff_1v98_low", -40.0),
    (1.1, 210.5, "ss_1v62_high", 125.0),
])
def test_worst_of_each_level_in_either_order(level, settle_us, corner, temp):
    _, dips = known_dips()
    at_level = [dip for dip in dips if dip.level == level]

    for ordered in (at_level, at_level[::-1]):
        worst = dip_grid.sweep.worst(ordered, "settle_us")
        assert (worst.settle_us, worst.corner.name, worst.temp) == (settle_us, corner, temp)


def test_summary_and_record(tmp_path):
    run = run_copy(tmp_path)

    status = dip_grid.main([str(CONFIG), str(run), "--commit", "6c7f126-dirty"])

    assert status == 0
    text = (run / "summary.txt").read_text()
    assert "0 V        175.50     0            0          0  ff, 1.98 V, -40 C, low R and C" in text
    assert "0.5 V       95.25     0            1          1  ff, 1.98 V, -40 C" in text
    assert "1.1 V      210.50     1            0          1  ss, 1.62 V, 125 C, high R and C" in text
    assert "worst settling: 210.50 us after the dip to 1.1 V at ss, 1.62 V, 125 C" in text
    assert "over 200 us or without a figure: 4 of 12 (1 over, 1 not settled, 2 no figure)" in text
    assert "errors: 0" in text
    assert "  1.1 V     210.50 us, over 200 us" in text
    assert text.endswith("run on commit 6c7f126-dirty\n")

    rows = list(csv.reader((run / "dips.csv").read_text().splitlines()))
    assert rows[0] == ["corner", "process", "vdd", "passives", "temp", "level_v", "settle_us",
                       "status", "limit", "note"]
    assert len(rows) == 13
    assert rows[5] == ["ss_1v62_high", "ss", "1.62", "high", "125", "0.5", "missing",
                       "not settled", "fail", rows[5][-1]]
    assert rows[6][5:9] == ["1.1", "210.50", "settled", "fail"]


# =============================================================================
# Missing and unreadable points
# =============================================================================

@pytest.mark.parametrize("remove", ["log", "folder"])
def test_point_without_its_log_fails_and_is_still_listed(tmp_path, remove):
    run = run_copy(tmp_path)
    path = log(run, "ff_1v98_low_temp_-40")
    if remove == "log":
        path.unlink()
    else:
        shutil.rmtree(path.parent)

    status = dip_grid.main([str(CONFIG), str(run)])

    assert status == 1
    text = (run / "summary.txt").read_text()
    assert "errors: 1" in text
    assert "0 V        150.25" in text
    assert "over 200 us or without a figure: 7 of 12 (1 over, 1 not settled, 5 no figure)" in text


@pytest.mark.parametrize("old, new, message", [
    ("settle_0v50_us = 95.25", "settle_0v50_us = 9S.25", "not a number"),
    ("settle_0v50_us = 95.25", "settle_0v50_us =", "unreadable figure line"),
    ("settle_0v50_us = 95.25", "settle_0v60_us = 95.25", "level 0v60 is not in"),
])
def test_garbled_figure_line_fails(tmp_path, capsys, old, new, message):
    run = run_copy(tmp_path)
    replace_in(log(run, "ff_1v98_low_temp_-40"), old, new)

    status = dip_grid.main([str(CONFIG), str(run)])

    assert status == 1
    assert message in capsys.readouterr().err
    assert "errors: 1" in (run / "summary.txt").read_text()


@pytest.mark.parametrize("new, message", [
    ("# dip to 0.S V:", "is not a number"),
    ("# dip to 0.6 V:", "dip to 0.6 V is not in"),
])
def test_garbled_dip_line_fails(tmp_path, capsys, new, message):
    run = run_copy(tmp_path)
    replace_in(log(run, "ss_1v62_high_temp_125"), "# dip to 0.5 V:", new)

    assert dip_grid.main([str(CONFIG), str(run)]) == 1
    assert message in capsys.readouterr().err


def test_run_folder_outside_the_grid_fails(tmp_path, capsys):
    run = run_copy(tmp_path)
    shutil.copytree(log(run, "ss_1v62_high_temp_-40").parent,
                    run / "spec" / "startup_dip" / "ss_1v62_high_temp_27")

    assert dip_grid.main([str(CONFIG), str(run)]) == 1
    assert "ss_1v62_high_temp_27: not a point of the configuration" in capsys.readouterr().err


def test_partial_run_is_judged_at_its_own_corners_only_when_asked(tmp_path):
    run = run_copy(tmp_path)
    for temp in ("-40", "125"):
        shutil.rmtree(log(run, f"ff_1v98_low_temp_{temp}").parent)

    assert dip_grid.main([str(CONFIG), str(run)]) == 1
    assert dip_grid.main([str(CONFIG), str(run), "--corner", "ss_1v62_high"]) == 0
    assert "at 2 points" in (run / "summary.txt").read_text()


# =============================================================================
# signoff's values.csv against the logs
# =============================================================================

def write_values(run, lines):
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"startup_dip_grid,{where},{value},us,configured\n" for where, value in lines))


def test_values_agreeing_with_the_logs(tmp_path):
    run = run_copy(tmp_path)
    write_values(run, [("ss_1v62_high temp=-40", 150.25), ("ff_1v98_low temp=-40", 175.5)])

    assert dip_grid.main([str(CONFIG), str(run)]) == 0


def test_values_disagreeing_with_a_log_fail(tmp_path, capsys):
    run = run_copy(tmp_path)
    write_values(run, [("ff_1v98_low temp=-40", 95.25)])

    assert dip_grid.main([str(CONFIG), str(run)]) == 1
    assert "the log gives 175.5" in capsys.readouterr().err


def test_missing_values_fail_and_the_record_is_still_written(tmp_path):
    run = run_copy(tmp_path)
    (run / "spec" / "values.csv").unlink()

    assert dip_grid.main([str(CONFIG), str(run)]) == 1
    assert "errors: 1" in (run / "summary.txt").read_text()
