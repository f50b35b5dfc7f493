# =============================================================================
# test_trim.py      Trim logic RTL through the Icarus runner
# =============================================================================

import math
import re
import sys
from pathlib import Path

import pytest

# The repository has no package install, so its root is put on the path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import trim  # noqa: E402
from lazref.trim import TrimError, TrimResult  # noqa: E402

TARGET   = 18_000_000
LIMIT    = 36_000
BASE     = 284
MID_CODE = 16


# -----------------------------------------------------------------------------
# Reference search
# -----------------------------------------------------------------------------

def reference(reading, parity):
    best_code, best_residual = 0, None
    for code in range(32):
        residual = abs(reading * (BASE + code) - TARGET)
        if best_residual is None or residual < best_residual:
            best_code, best_residual = code, residual

    if trim.even_parity(reading) != parity or best_residual > LIMIT:
        return TrimResult(MID_CODE, 0, 1)
    return TrimResult(best_code, 1, 0)


def test_reference_known_answers():
    assert reference(60000, 1) == TrimResult(16, 1, 0)
    assert reference(57029, trim.even_parity(57029)) == TrimResult(31, 1, 0)
    assert reference(57028, trim.even_parity(57028)) == TrimResult(16, 0, 1)
    assert reference(57000, 1) == TrimResult(16, 0, 1)
    assert reference(57600, 0) == TrimResult(28, 1, 0)
    assert reference(56999, 1) == TrimResult(16, 0, 1)
    assert reference(60000, 0) == TrimResult(16, 0, 1)


# -----------------------------------------------------------------------------
# Known answers on the RTL
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("reading_mv, code", [
    (600.00, 16),
    (570.29, 31),
    (634.00, 0),
])
def test_known_answer(reading_mv, code, tmp_path):
    assert trim.trim_code(reading_mv, tmp_path) == TrimResult(code, 1, 0)


# Codes 16 and 15 meet between 601.00 and 601.01 mV. At 576.00 mV codes 28
# and 29 leave an equal residual of 28,800, and the lower code must win.
@pytest.mark.parametrize("reading_mv, code", [
    (601.00, 16),
    (601.01, 15),
    (575.99, 29),
    (576.00, 28),
])
def test_code_step(reading_mv, code, tmp_path):
    assert trim.trim_code(reading_mv, tmp_path) == TrimResult(code, 1, 0)


# -----------------------------------------------------------------------------
# Residual limit and parity
# -----------------------------------------------------------------------------

# A residual of 36,000 (0.20%) passes readings from 570.29 to 635.07 mV.
@pytest.mark.parametrize("reading_mv, expected", [
    (0.00,   TrimResult(16, 0, 1)),
    (655.35, TrimResult(16, 0, 1)),
    (569.99, TrimResult(16, 0, 1)),
    (570.00, TrimResult(16, 0, 1)),
    (570.28, TrimResult(16, 0, 1)),
    (570.29, TrimResult(31, 1, 0)),
    (635.07, TrimResult(0, 1, 0)),
    (635.08, TrimResult(16, 0, 1)),
])
def test_residual_limit(reading_mv, expected, tmp_path):
    assert trim.trim_code(reading_mv, tmp_path) == expected


@pytest.mark.parametrize("reading", [60000, 57029])
def test_wrong_parity(reading, tmp_path):
    parity = trim.even_parity(reading)
    good = trim.trim_code_raw(reading, parity, tmp_path / "good")
    bad = trim.trim_code_raw(reading, 1 - parity, tmp_path / "bad")
    assert good.valid == 1
    assert bad == TrimResult(16, 0, 1)


def test_parity_bit():
    assert trim.even_parity(60000) == 1
    assert trim.even_parity(57600) == 0
    assert trim.even_parity(65535) == 0


# -----------------------------------------------------------------------------
# RTL against the reference
# -----------------------------------------------------------------------------

SPREAD_MV = [
    565.00, 568.40, 569.99, 572.15, 575.60, 579.05, 582.50, 585.95, 589.40, 592.85,
    596.30, 599.75, 603.20, 606.65, 610.10, 613.55, 617.00, 624.45, 631.90, 640.00,
]


@pytest.mark.parametrize("reading_mv", SPREAD_MV)
def test_against_reference(reading_mv, tmp_path):
    reading = trim.reading_from_mv(reading_mv)
    expected = reference(reading, trim.even_parity(reading))
    assert trim.trim_code(reading_mv, tmp_path) == expected


def test_spread_covers_both_outcomes():
    readings = [trim.reading_from_mv(value) for value in SPREAD_MV]
    outcomes = [reference(reading, trim.even_parity(reading)) for reading in readings]
    codes = {outcome.code for outcome in outcomes if outcome.valid}
    assert len(codes) >= 15
    assert any(outcome.fail for outcome in outcomes)


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

def test_reading_conversion():
    assert trim.reading_from_mv(600.0) == 60000
    assert trim.reading_from_mv(570.004) == 57000
    assert trim.reading_from_mv(570.006) == 57001
    assert trim.reading_from_mv(655.35) == 65535


@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*arguments, **keywords):
        pytest.fail("simulation started for a bad input")
    monkeypatch.setattr(trim, "compile_drive", refuse)
    monkeypatch.setattr(trim, "run_drive", refuse)


@pytest.mark.parametrize("reading_mv", [
    math.nan, math.inf, -1.0, -0.01, 655.36, 1000.0, "600.0", None, True,
])
def test_bad_reading(reading_mv, tmp_path, no_simulation):
    with pytest.raises((ValueError, TypeError)):
        trim.trim_code(reading_mv, tmp_path)


@pytest.mark.parametrize("reading, parity", [
    (-1, 0), (65536, 0), (60000, 2), (60000, -1), (600.0, 0), (60000, "1"),
])
def test_bad_raw_input(reading, parity, tmp_path, no_simulation):
    with pytest.raises((ValueError, TypeError)):
        trim.trim_code_raw(reading, parity, tmp_path)


# -----------------------------------------------------------------------------
# Broken simulation output
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("output", [
    "trim code=zz\n",
    "trim code=16 valid=x fail=0\n",
    "trim code=16 valid=1 fail=1\n",
    "trim code=16 valid=0 fail=0\n",
    "trim code=32 valid=1 fail=0\n",
    "trim code=16 valid=1 fail=0\ntrim code=16 valid=1 fail=0\n",
    "",
])
def test_garbled_output(output, tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "run_drive", lambda *arguments: output)
    with pytest.raises(TrimError):
        trim.trim_code(600.0, tmp_path)


def test_bench_exit_status(tmp_path):
    image = trim.compile_drive(tmp_path)
    with pytest.raises(TrimError, match="exited"):
        trim._execute(["vvp", "-n", str(image)], tmp_path)


def test_missing_tool(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(TrimError, match="not found"):
        trim.trim_code(600.0, tmp_path / "run")


# Stand-in blocks with the same ports, one that never finishes and one that
# drives an unknown code once started.
SILENT_BLOCK = """
module lazref_trim_calc (input logic clk, rst_n, start, input logic [15:0] reading,
                         input logic parity, output logic [4:0] code,
                         output logic valid, fail, busy);
    assign code  = 5'd16;
    assign valid = 1'b0;
    assign fail  = 1'b0;
    assign busy  = 1'b0;
endmodule
"""

UNKNOWN_BLOCK = """
module lazref_trim_calc (input logic clk, rst_n, start, input logic [15:0] reading,
                         input logic parity, output logic [4:0] code,
                         output logic valid, fail, busy);
    logic started;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) started <= 1'b0;
        else if (start) started <= 1'b1;
    assign code  = started ? 5'bx0000 : 5'd16;
    assign valid = started;
    assign fail  = 1'b0;
    assign busy  = 1'b0;
endmodule
"""


@pytest.mark.parametrize("source, message", [
    (SILENT_BLOCK,  "no valid or fail after 200 cycles"),
    (UNKNOWN_BLOCK, "unknown output"),
])
def test_bench_catches_bad_block(source, message, tmp_path):
    block = tmp_path / "lazref_trim_calc.sv"
    block.write_text(source)
    image = trim.compile_drive(tmp_path, rtl=block)
    with pytest.raises(TrimError, match=re.escape(message)):
        trim.run_drive(image, 60000, 1, tmp_path)


# -----------------------------------------------------------------------------
# Command line and working folder
# -----------------------------------------------------------------------------

def test_command_line(tmp_path, capsys):
    assert trim.main(["600.0", "--workdir", str(tmp_path / "good")]) == 0
    assert capsys.readouterr().out.splitlines() == ["code = 16", "valid = 1", "fail = 0"]

    assert trim.main(["0", "--workdir", str(tmp_path / "loose")]) == 0
    assert capsys.readouterr().out.splitlines() == ["code = 16", "valid = 0", "fail = 1"]

    assert trim.main(["0", "--strict", "--workdir", str(tmp_path / "strict")]) == 1
    assert trim.main(["nan", "--workdir", str(tmp_path / "nan")]) == 2


def test_relative_workdir(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert trim.trim_code(600.0, "run") == TrimResult(16, 1, 0)
    assert (tmp_path / "run" / "trim_drive.vvp").is_file()


def test_rtl_is_synthesizable_style():
    source = trim.RTL_SOURCE.read_text()
    assert "initial" not in source
    assert "$" not in source
    assert "#" not in source
