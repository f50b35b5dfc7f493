# =============================================================================
# test_production.py      Tests of the production trim verdict
# =============================================================================

import math
import shutil
from pathlib import Path

import pytest

from lazref import production
from lazref.production import ProductionError

CASES = Path(__file__).resolve().parent / "cases"
RUN   = CASES / "trim_run"

PASSING = {"reading_mv": 602.4, "code": 14.0, "valid": 1.0, "fail": 0.0, "verify_mv": 600.1}


# =============================================================================
# Verify window
# =============================================================================

@pytest.mark.parametrize("verify_mv, inside", [
    (600.0,   True),
    (598.2,   True),
    (601.8,   True),
    (598.19,  False),
    (601.81,  False),
    (597.0,   False),
    (603.0,   False),
    (300.0,   False),
    (1200.0,  False),
    (-600.0,  False),
])
def test_window(verify_mv, inside):
    assert production.verify_in_window(verify_mv) is inside


@pytest.mark.parametrize("verify_mv", [math.nan, math.inf, None, "600.0", True])
def test_window_refuses_what_is_no_reading(verify_mv):
    with pytest.raises(ProductionError):
        production.verify_in_window(verify_mv)


# =============================================================================
# Verdict on figures
# =============================================================================

def test_valid_code_and_reading_in_window_pass():
    verdict = production.judge(dict(PASSING))
    assert verdict.passed
    assert verdict.figures["code"] == 14.0


@pytest.mark.parametrize("verify_mv", [598.1, 601.9])
def test_reading_outside_the_window_fails(verify_mv):
    assert not production.judge(dict(PASSING, verify_mv=verify_mv)).passed


def test_fail_flag_fails_without_a_verify_reading():
    figures = {"reading_mv": 640.0, "code": 16.0, "valid": 0.0, "fail": 1.0}
    verdict = production.judge(figures, stopped=True)
    assert not verdict.passed
    assert "fail" in verdict.reason


@pytest.mark.parametrize("name", ["reading_mv", "code", "valid", "fail", "verify_mv"])
def test_missing_figure_is_an_error(name):
    figures = dict(PASSING)
    del figures[name]
    with pytest.raises(ProductionError):
        production.judge(figures)


@pytest.mark.parametrize("changes", [
    {"code": 32.0},
    {"code": -1.0},
    {"code": 14.5},
    {"valid": 0.5},
    {"valid": 0.0},
    {"valid": 1.0, "fail": 1.0},
    {"fail": 2.0},
])
def test_inconsistent_flags_or_code_are_errors(changes):
    with pytest.raises(ProductionError):
        production.judge(dict(PASSING, **changes))


def test_stopped_bench_is_an_error_even_with_a_reading():
    with pytest.raises(ProductionError):
        production.judge(dict(PASSING), stopped=True)


# =============================================================================
# Run folder
# =============================================================================

def test_die_without_mismatch():
    log = production.die_log(RUN, 0)
    assert log.parent.name == "tt_temp_27"
    verdict = production.judge_log(log)
    assert verdict.passed
    assert verdict.figures["verify_mv"] == pytest.approx(599.3183)
    assert "settle_ms" not in verdict.figures


def test_sample_one_is_not_sample_ten():
    one = production.judge_log(production.die_log(RUN, 1))
    ten = production.judge_log(production.die_log(RUN, 10))
    assert one.figures["code"] == 14.0
    assert one.figures["settle_ms"] == pytest.approx(1.85)
    assert ten.figures["code"] == 16.0


def test_logged_fail_flag_fails():
    verdict = production.judge_log(production.die_log(RUN, 2))
    assert not verdict.passed


@pytest.mark.parametrize("sample, verify_mv", [(3, 601.85), (4, 598.15)])
def test_logged_reading_outside_either_edge_fails(sample, verify_mv):
    verdict = production.judge_log(production.die_log(RUN, sample))
    assert not verdict.passed
    assert verdict.figures["verify_mv"] == pytest.approx(verify_mv)


@pytest.mark.parametrize("sample", [5, 6])
def test_garbled_or_stopped_log_is_an_error(sample):
    with pytest.raises(ProductionError):
        production.judge_log(production.die_log(RUN, sample))


@pytest.mark.parametrize("sample", [7, 8])
def test_missing_log_or_folder_is_an_error(sample):
    with pytest.raises(ProductionError):
        production.die_log(RUN, sample)


def test_missing_log_file_is_an_error(tmp_path):
    with pytest.raises(ProductionError):
        production.judge_log(tmp_path / "command.log")


def test_missing_run_folder_is_an_error(tmp_path):
    with pytest.raises(ProductionError):
        production.die_log(tmp_path, 0)


def test_two_folders_for_one_die_are_an_error(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.copytree(run / "spec" / "trim" / "tt_temp_27", run / "spec" / "trim" / "fast_temp_27")
    with pytest.raises(ProductionError):
        production.die_log(run, 0)


@pytest.mark.parametrize("sample", [-1, 1.0, "1", True])
def test_sample_must_be_a_number_from_zero(sample):
    with pytest.raises(ProductionError):
        production.die_log(RUN, sample)


# =============================================================================
# Command line
# =============================================================================

def test_exit_status(capsys):
    assert production.main([str(RUN), "--sample", "1"]) == 0
    printed = capsys.readouterr().out
    assert "verify_mv = 600.1000" in printed
    assert "code = 14" in printed
    assert production.main([str(RUN), "--sample", "3"]) == 1
    assert production.main([str(RUN), "--sample", "5"]) == 1
    assert production.main([str(RUN), "--sample", "8"]) == 1
