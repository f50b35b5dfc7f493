# =============================================================================
# test_sweep.py      Tests of the start-up mismatch record
# =============================================================================

import csv
import math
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
