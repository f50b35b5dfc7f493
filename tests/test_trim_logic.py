# =============================================================================
# test_trim_logic.py      Trim logic testbench against slipped copies of the RTL
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("trim_logic_bench",
                                              ROOT / "benches" / "trim_logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# A coarse sweep keeps these runs short; the bench itself sweeps every reading.
SWEEP_STEP = 13


# -----------------------------------------------------------------------------
# Summary line
# -----------------------------------------------------------------------------

def test_summary_known_answer():
    text = (CASES / "trim_logic_summary_good.txt").read_text()
    assert bench.parse_summary(text) == bench.Summary(1, 22, 0)


@pytest.mark.parametrize("name", ["trim_logic_summary_garbled.txt",
                                  "trim_logic_summary_missing.txt"])
def test_summary_bad(name):
    with pytest.raises(bench.TrimLogicError):
        bench.parse_summary((CASES / name).read_text())


def test_summary_twice():
    text = (CASES / "trim_logic_summary_good.txt").read_text()
    with pytest.raises(bench.TrimLogicError, match="found 2"):
        bench.parse_summary(text + text)


# -----------------------------------------------------------------------------
# Testbench on the RTL and on slipped copies
# -----------------------------------------------------------------------------

def test_rtl_passes(tmp_path):
    output, summary = bench.run_bench(tmp_path, sweep_step=SWEEP_STEP)
    assert summary == bench.Summary(0, summary.checks, 0)
    assert summary.checks >= 6


def slipped(tmp_path, old, new):
    source = bench.RTL_SOURCE.read_text()
    assert source.count(old) == 1
    copy = tmp_path / "lazref_trim_calc.sv"
    copy.write_text(source.replace(old, new))
    return copy


SLIPS = {
    "higher code on a tie": (
        "better             = residual < best_residual;",
        "better             = residual <= best_residual;"),
    "old fail threshold": (
        "LIMIT      = 25'd36_000;",
        "LIMIT      = 25'd45_000;"),
    "parity ignored": (
        "parity_error  <= ^{reading, parity};",
        "parity_error  <= 1'b0;"),
    "threshold a little loose": (
        "LIMIT      = 25'd36_000;",
        "LIMIT      = 25'd36_200;"),
    "threshold a little tight": (
        "LIMIT      = 25'd36_000;",
        "LIMIT      = 25'd35_980;"),
}


@pytest.mark.parametrize("name", SLIPS)
def test_slip_is_caught(name, tmp_path):
    copy = slipped(tmp_path, *SLIPS[name])
    output, summary = bench.run_bench(tmp_path / "run", rtl=copy, sweep_step=SWEEP_STEP)
    assert summary.failures > 0
    assert "expected" in output


def test_unreset_code_is_caught(tmp_path):
    copy = slipped(tmp_path, "            code          <= MID_CODE;\n            valid         <= 1'b0;\n",
                   "            valid         <= 1'b0;\n")
    output, summary = bench.run_bench(tmp_path / "run", rtl=copy, sweep_step=SWEEP_STEP)
    assert summary.reset_unknowns == 5
    assert summary.failures > 0


def test_output_moving_before_start_is_caught(tmp_path):
    copy = slipped(tmp_path, "        end else if (start) begin",
                   "        end else if (start || !busy && !valid && !fail) begin")
    output, summary = bench.run_bench(tmp_path / "run", rtl=copy, sweep_step=SWEEP_STEP)
    assert summary.failures > 0
    assert "before the first start" in output


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.TrimLogicError, match="not found"):
        bench.run_bench(tmp_path / "run")


def test_broken_rtl_fails(tmp_path):
    copy = slipped(tmp_path, "endmodule", "")
    with pytest.raises(bench.TrimLogicError, match="iverilog exited"):
        bench.run_bench(tmp_path / "run", rtl=copy)
