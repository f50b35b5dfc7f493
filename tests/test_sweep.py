# =============================================================================
# test_sweep.py      Tests of the start-up mismatch record
# =============================================================================

import csv
import math
import shutil
from pathlib import Path

import pytest

from lazref import sweep

CASES = Path(__file__).resolve().parent / "cases"

BOUNDS = {"startup_mismatch_a0_off": 200.0, "startup_mismatch_a0_on": 200.0,
          "startup_mismatch_overshoot_a0_off": 5.0, "startup_mismatch_overshoot_a0_on": 5.0}


def known_records(count=2):
    return sweep.samples(sweep.read_values(CASES / "sweep_values.csv"), count, BOUNDS)


def test_limits_from_configuration():
    assert sweep.limits(CASES / "sweep_config.toml") == (2, BOUNDS)


def test_known_record_and_failure():
    records = known_records()

    assert [(r.sign, r.sample, r.settle_us, r.overshoot_pct, r.failed) for r in records] == [
        ("off", 1, 121.5, 0.01, False),
        ("off", 2, 118.25, 4.5, False),
        ("on", 1, 117.0, 0.25, False),
        ("on", 2, 205.75, 0.5, True),
    ]


def test_worst_in_either_order():
    records = known_records()

    assert sweep.worst(records, "settle_us").settle_us == 205.75
    assert sweep.worst(records[::-1], "settle_us").settle_us == 205.75
    assert sweep.worst(records, "overshoot_pct").overshoot_pct == 4.5
    assert sweep.worst(records[::-1], "overshoot_pct").overshoot_pct == 4.5


def test_overshoot_over_its_limit_fails():
    values = sweep.read_values(CASES / "sweep_values.csv")
    values[("startup_mismatch_overshoot_a0_off", 1)] = 5.5

    failed = [(r.sign, r.sample) for r in sweep.samples(values, 2, BOUNDS) if r.failed]

    assert failed == [("off", 1), ("on", 2)]


def test_missing_sample_fails():
    records = known_records(count=3)

    missing = [r for r in records if r.sample == 3]
    assert len(missing) == 2
    assert all(r.failed and math.isnan(r.settle_us) for r in missing)


def test_main_writes_record_and_exits_non_zero_on_failure(tmp_path, capsys):
    status = sweep.main([str(CASES / "sweep_values.csv"), str(CASES / "sweep_config.toml"),
                         str(tmp_path)])

    assert status == 1
    rows = list(csv.reader((tmp_path / "samples.csv").read_text().splitlines()))
    assert rows[0] == ["a0_towards", "sample", "settle_us", "overshoot_pct", "status"]
    assert rows[4] == ["on", "2", "205.75", "0.500", "fail"]
    text = (tmp_path / "summary.txt").read_text()
    assert "worst settling: 205.750 us (A0 towards on, sample 2)" in text
    assert "worst overshoot: 4.500 % (A0 towards off, sample 2)" in text
    assert "failures: 1 of 4" in text


@pytest.mark.parametrize("name", ["sweep_values_garbled.csv", "no_such_values.csv",
                                  "wrdata_good.txt"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(ValueError):
        sweep.read_values(CASES / name)


def test_missing_configuration_fails():
    with pytest.raises(ValueError):
        sweep.limits(CASES / "no_such_config.toml")


# =============================================================================
# Start-up grid
# =============================================================================

def known_grid():
    grid = sweep.grid_limits(CASES / "startup_grid_config.toml")
    return grid, sweep.grid_points(sweep.read_grid_values(CASES / "startup_grid_values.csv",
                                                          grid), grid)


def test_grid_from_configuration():
    grid = sweep.grid_limits(CASES / "startup_grid_config.toml")

    assert [corner.name for corner in grid.corners] == ["ss_1v62_high", "ff_1v98_low"]
    assert grid.corners[1] == sweep.GridCorner("ff_1v98_low", "ff", 1.98, "low")
    assert grid.temps == (-40.0, 125.0)
    assert (grid.settle_row, grid.settle_max) == ("startup_grid", 200.0)
    assert (grid.overshoot_row, grid.overshoot_max) == ("startup_grid_overshoot", 5.0)


def test_known_grid_points_and_failures():
    _, points = known_grid()

    assert [(p.corner.name, p.temp, p.settle_us, p.overshoot_pct, p.failed)
            for p in points] == [
        ("ss_1v62_high", -40.0, 172.5, 0.004, False),
        ("ss_1v62_high", 125.0, 205.25, 0.057, True),
        ("ff_1v98_low", -40.0, 91.0, 6.5, True),
        ("ff_1v98_low", 125.0, 97.75, 0.044, False),
    ]


def test_grid_worst_in_either_order():
    _, points = known_grid()

    for ordered in (points, points[::-1]):
        assert sweep.worst(ordered, "overshoot_pct").corner.name == "ff_1v98_low"
        assert sweep.worst(ordered, "overshoot_pct").temp == -40.0
        assert sweep.worst(ordered, "settle_us").settle_us == 205.25


def test_grid_summary_names_the_worst_points_and_the_slow_ones():
    grid, points = known_grid()

    text = sweep.grid_summary(points, grid)

    assert "worst overshoot: 6.500 % at ff, 1.98 V, -40 C, low R and C" in text
    assert "worst settling: 205.250 us at ss, 1.62 V, 125 C, high R and C" in text
    assert "failures: 2 of 4" in text
    assert "settling over 160 us: 1 of 4" in text
    assert "ss, 1.62 V, -40 C, high R and C (ss_1v62_high): settle 172.50 us" in text


def test_grid_point_without_a_value_fails():
    grid = sweep.grid_limits(CASES / "startup_grid_config.toml")
    values = sweep.read_grid_values(CASES / "startup_grid_values.csv", grid)
    del values[("startup_grid_overshoot", "ff_1v98_low", 125.0)]

    missing = [p for p in sweep.grid_points(values, grid) if p.temp == 125.0
               and p.corner.name == "ff_1v98_low"]

    assert missing[0].failed and math.isnan(missing[0].overshoot_pct)


def grid_run(folder):
    """A run folder whose logs hold the values of startup_grid_values.csv."""
    spec = folder / "spec"
    figures = {"startup_grid": "settle_us", "startup_grid_overshoot": "overshoot_pct"}
    for line in (CASES / "startup_grid_values.csv").read_text().splitlines()[1:]:
        row, where, value = line.split(",")[:3]
        corner, temp = where.split(" temp=")
        log = spec / "startup" / f"{corner}_temp_{temp}" / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with log.open("a") as stream:
            stream.write(f"{figures[row]} = {value}\n")
    shutil.copy(CASES / "startup_grid_values.csv", spec / "values.csv")
    return spec / "values.csv"


def test_grid_main_writes_points_and_exits_non_zero(tmp_path):
    values = grid_run(tmp_path / "run")

    status = sweep.main(["--grid", str(values), str(CASES / "startup_grid_config.toml"),
                         str(tmp_path)])

    assert status == 1
    rows = list(csv.reader((tmp_path / "points.csv").read_text().splitlines()))
    assert rows[0][:5] == ["corner", "process", "vdd", "passives", "temp"]
    assert rows[3] == ["ff_1v98_low", "ff", "1.98", "low", "-40", "91.00", "6.500", "fail"]
    assert "failures: 2" in (tmp_path / "summary.txt").read_text()


@pytest.mark.parametrize("name", ["startup_grid_values_garbled.csv",
                                  "startup_grid_values_other_corner.csv",
                                  "no_such_values.csv", "wrdata_good.txt"])
def test_garbled_or_foreign_grid_values_fail(name):
    grid = sweep.grid_limits(CASES / "startup_grid_config.toml")
    with pytest.raises(ValueError):
        sweep.read_grid_values(CASES / name, grid)


@pytest.mark.parametrize("name", ["sweep_config.toml", "no_such_config.toml"])
def test_configuration_without_grid_rows_fails(name):
    with pytest.raises(ValueError):
        sweep.grid_limits(CASES / name)


# =============================================================================
# Start-up grid from the run logs
# =============================================================================

GRID_RUN = CASES / "startup_grid_run" / "spec"


def test_logs_stand_in_where_values_csv_is_empty(tmp_path):
    status = sweep.main(["--grid", str(GRID_RUN / "values.csv"),
                         str(CASES / "startup_grid_config.toml"), str(tmp_path)])

    assert status == 1
    text = (tmp_path / "summary.txt").read_text()
    assert "worst settling: 172.500 us at ss, 1.62 V, -40 C, high R and C" in text
    assert "worst overshoot: 0.051 % at ss, 1.62 V, 125 C, high R and C" in text
    assert "failures: 2 of 4" in text
    assert "ff, 1.98 V, -40 C, low R and C (ff_1v98_low): settle missing, overshoot " \
           "missing (final after the supply ramp: v(xdut.vl) at 1920 V, outside the rails)" \
           in text


def test_log_values_and_errors_by_point():
    grid = sweep.grid_limits(CASES / "startup_grid_config.toml")

    values, errors = sweep.read_grid_logs(GRID_RUN, grid)

    assert values == {("startup_grid", "ss_1v62_high", -40.0): 172.5,
                      ("startup_grid_overshoot", "ss_1v62_high", -40.0): 0.004,
                      ("startup_grid", "ss_1v62_high", 125.0): 131.54,
                      ("startup_grid_overshoot", "ss_1v62_high", 125.0): 0.051}
    assert list(errors) == [("ff_1v98_low", -40.0)]


def test_values_csv_disagreeing_with_a_log_fails():
    with pytest.raises(ValueError, match="the log gives 172.5"):
        sweep.merged_values({("startup_grid", "ss_1v62_high", -40.0): 86.25},
                            {("startup_grid", "ss_1v62_high", -40.0): 172.5})


def test_value_without_its_log_fails():
    with pytest.raises(ValueError, match="not in its run's log"):
        sweep.merged_values({("startup_grid", "ff_1v98_low", 125.0): 97.75}, {})


def test_garbled_log_figure_fails(tmp_path):
    shutil.copytree(GRID_RUN, tmp_path / "spec")
    log = tmp_path / "spec" / "startup" / "ss_1v62_high_temp_125" / "command.log"
    log.write_text(log.read_text().replace("131.54", "13l.54"))
    grid = sweep.grid_limits(CASES / "startup_grid_config.toml")

    with pytest.raises(ValueError, match="not a number"):
        sweep.read_grid_logs(tmp_path / "spec", grid)
