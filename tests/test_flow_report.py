# =============================================================================
# test_flow_report.py      Route and timing readers of the flow bench
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lazref.flow_report import (CornerTiming, FlowReportError, count_route_violations,
                                derate_pct, last_logged_violations, parse_corner_timing,
                                route_violations, worst_derate_pct)

CASES = Path(__file__).resolve().parent / "cases"
FLOW_BENCH = Path(__file__).resolve().parent.parent / "benches" / "flow.py"


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------

def test_route_report_known_answer():
    assert count_route_violations(case("route_drc_three.rpt")) == 3


def test_route_report_clean():
    assert count_route_violations(case("route_drc_clean.rpt")) == 0


def test_route_report_garbled():
    with pytest.raises(FlowReportError):
        count_route_violations(case("route_drc_garbled.rpt"))


def test_route_report_stray_line():
    with pytest.raises(FlowReportError, match="unparsed"):
        count_route_violations("bbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n")


def test_route_log_takes_last_iteration():
    assert last_logged_violations(case("route_log_three.log")) == 3
    assert last_logged_violations(case("route_log_clean.log")) == 0


def test_route_log_without_count():
    with pytest.raises(FlowReportError, match="no violation count"):
        last_logged_violations(case("route_log_no_count.log"))


def test_route_violations_agree():
    assert route_violations(CASES / "route_drc_three.rpt", CASES / "route_log_three.log") == 3
    assert route_violations(CASES / "route_drc_clean.rpt", CASES / "route_log_clean.log") == 0


def test_route_violations_disagree():
    with pytest.raises(FlowReportError, match="lists 0"):
        route_violations(CASES / "route_drc_clean.rpt", CASES / "route_log_three.log")
    with pytest.raises(FlowReportError, match="lists 3"):
        route_violations(CASES / "route_drc_three.rpt", CASES / "route_log_clean.log")


def test_route_report_missing(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_log_clean.log")
    with pytest.raises(FlowReportError, match="missing"):
        route_violations(CASES / "route_drc_clean.rpt", tmp_path / "5_2_route.log")


# -----------------------------------------------------------------------------
# Corner timing
# -----------------------------------------------------------------------------

def test_timing_known_answer():
    timing = parse_corner_timing(case("timing_good.log"))
    assert timing == CornerTiming(4.5454, 0.0902, 1.05, 0.95)
    assert timing.derate_pct == 5.0


def test_timing_negative_slack_kept():
    timing = parse_corner_timing(case("timing_negative.log"))
    assert timing.setup_slack_ns == -0.3125
    assert timing.hold_slack_ns == -0.0417


@pytest.mark.parametrize("name, message", [
    ("timing_garbled.log",     "unparsed"),
    ("timing_no_hold.log",     "lacks hold_slack"),
    ("timing_two_clocks.log",  "2 clocks"),
    ("timing_wrong_unit.log",  "1ps"),
    ("timing_repeated.log",    "repeats setup_slack"),
])
def test_timing_bad_log(name, message):
    with pytest.raises(FlowReportError, match=message):
        parse_corner_timing(case(name))


def test_timing_empty_log():
    with pytest.raises(FlowReportError, match="lacks"):
        parse_corner_timing("")


# -----------------------------------------------------------------------------
# Worst derate
# -----------------------------------------------------------------------------

def test_derate_takes_smaller_side():
    assert derate_pct(1.05, 0.97) == 3.0
    assert derate_pct(1.03, 0.95) == 3.0
    assert derate_pct(1.05, 0.95) == 5.0
    assert derate_pct(1.0, 1.0) == 0.0


def test_derate_rounding_keeps_five():
    assert derate_pct(1.05, 0.949999) == 5.0
    assert derate_pct(1.049999, 0.95) == 5.0
    assert derate_pct(1.049, 0.95) == 4.9


def test_worst_derate_over_corners():
    full = CornerTiming(1.0, 0.1, 1.05, 0.95)
    half = CornerTiming(1.0, 0.1, 1.025, 0.975)
    assert worst_derate_pct([full, half]) == 2.5
    assert worst_derate_pct([half, full]) == 2.5
    with pytest.raises(FlowReportError):
        worst_derate_pct([])


# -----------------------------------------------------------------------------
# Bench command
# -----------------------------------------------------------------------------

def run_bench(environment, tmp_path):
    return subprocess.run([sys.executable, str(FLOW_BENCH)], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)


def test_bench_needs_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = run_bench(dict(os.environ), tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


# Stand-in flows: one stops, one ends without any report.
STOPPING_FLOW = "all:\n\t@echo stand-in flow stops\n\t@exit 2\n"
SILENT_FLOW   = "all:\n\t@echo stand-in flow writes nothing\n"


@pytest.mark.skipif(shutil.which("openroad") is None or shutil.which("make") is None,
                    reason="make and openroad are needed by the bench")
@pytest.mark.parametrize("makefile, message", [
    (STOPPING_FLOW, "make exited with"),
    (SILENT_FLOW,   "missing"),
])
def test_bench_fails_without_a_flow(makefile, message, tmp_path):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(makefile)
    signoff_dir = tmp_path / "run"
    signoff_dir.mkdir()

    environment = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(signoff_dir))
    result = run_bench(environment, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout
