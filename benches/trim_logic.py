# =============================================================================
# trim_logic.py      Self-checking testbench of the trim logic in Icarus
# =============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

REPO_ROOT    = Path(__file__).resolve().parent.parent
RTL_SOURCE   = REPO_ROOT / "rtl" / "lazref_trim_calc.sv"
BENCH_SOURCE = REPO_ROOT / "benches" / "trim_logic_tb.sv"
BENCH_TOP    = "trim_logic_tb"

SUMMARY_LINE = re.compile(r"trim_logic summary failures=(\d+) checks=(\d+) reset_unknowns=(\d+)")


class TrimLogicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Summary:
    failures:       int
    checks:         int
    reset_unknowns: int


def parse_summary(text):
    lines = [line.strip() for line in text.splitlines()
             if line.startswith("trim_logic summary")]
    if len(lines) != 1:
        raise TrimLogicError(f"expected one summary line, found {len(lines)}")
    match = SUMMARY_LINE.fullmatch(lines[0])
    if match is None:
        raise TrimLogicError(f"unparsed summary line {lines[0]!r}")
    return Summary(*(int(group) for group in match.groups()))


def execute(command, workdir):
    if shutil.which(command[0]) is None:
        raise TrimLogicError(f"{command[0]} not found on PATH")
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise TrimLogicError(f"{command[0]} exited with {result.returncode}:\n"
                             f"{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def run_bench(workdir, rtl=RTL_SOURCE, sweep_step=1):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "trim_logic_tb.vvp"
    execute(["iverilog", "-g2012", "-s", BENCH_TOP, "-o", str(image),
             str(Path(rtl).resolve()), str(BENCH_SOURCE)], workdir)
    output = execute(["vvp", "-n", str(image), f"+sweep_step={sweep_step}"], workdir)
    (workdir / "trim_logic.log").write_text(output)
    return output, parse_summary(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking trim logic testbench.")
    parser.add_argument("--rtl", type=Path, default=RTL_SOURCE)
    parser.add_argument("--sweep-step", type=int, default=1,
                        help="stride of the sweep over every reading")
    arguments = parser.parse_args(argv)

    try:
        if os.environ.get("SIGNOFF_DIR"):
            output, summary = run_bench(Path(os.environ["SIGNOFF_DIR"]) / "trim_logic",
                                        arguments.rtl, arguments.sweep_step)
        else:
            with tempfile.TemporaryDirectory(prefix="trim_logic_") as workdir:
                output, summary = run_bench(workdir, arguments.rtl, arguments.sweep_step)
    except TrimLogicError as error:
        print(f"trim_logic error: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("trim_logic: "):
            print(line)
    print(f"failures = {summary.failures}")
    print(f"checks = {summary.checks}")
    print(f"reset_unknowns = {summary.reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
