# =============================================================================
# production.py      Verdict of the production trim on one die
# =============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lazref import spread
from lazref.spread import SpreadError

WAIT_MS       = 10.0
VERIFY_MIN_MV = 598.2
VERIFY_MAX_MV = 601.8
CODE_MAX      = 31

BENCH          = "trim"
MISMATCH_BENCH = "trim_mismatch"
FIGURES        = ("reading_mv", "code", "valid", "fail", "verify_mv", "final_mv",
                  "settle_ms")
FORMATS        = {"code": "{:.0f}", "valid": "{:.0f}", "fail": "{:.0f}",
                  "settle_ms": "{:.3f}"}
SAMPLE_FOLDER  = re.compile(r"_sample_(\d+)$")


class ProductionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Verdict:
    passed:  bool
    reason:  str
    figures: dict


# =============================================================================
# Checks
# =============================================================================

def verify_in_window(verify_mv):
    """Whether a verify reading lies within 600 mV +-0.3%, edges included."""
    if isinstance(verify_mv, bool) or not isinstance(verify_mv, (int, float)):
        raise ProductionError(f"verify reading {verify_mv!r} is not a number")
    if not math.isfinite(verify_mv):
        raise ProductionError(f"verify reading {verify_mv!r} is not finite")
    return VERIFY_MIN_MV <= verify_mv <= VERIFY_MAX_MV


def flag(figures, name):
    value = figures[name]
    if value not in (0.0, 1.0):
        raise ProductionError(f"{name} = {value:g} is not 0 or 1")
    return int(value)


def judge(figures, stopped=False):
    """Verdict on the figures of one die's log.

    A die passes only when the trim logic gave a valid code and the verify
    reading lies in the window. A figure missing or out of its range is an
    error, never a pass."""
    missing = [name for name in ("reading_mv", "code", "valid", "fail")
               if name not in figures]
    if missing:
        raise ProductionError(f"no {', '.join(missing)} in the log")
    code = figures["code"]
    if code != int(code) or not 0 <= code <= CODE_MAX:
        raise ProductionError(f"code = {code:g} is not a code of 0..{CODE_MAX}")
    valid, fail = flag(figures, "valid"), flag(figures, "fail")
    if valid == fail:
        raise ProductionError(f"valid = {valid} and fail = {fail} together")

    if fail:
        return Verdict(False, "the trim logic raised fail", figures)
    if stopped:
        raise ProductionError("the bench stopped on an error")
    if "verify_mv" not in figures:
        raise ProductionError("no verify_mv in the log")
    if not verify_in_window(figures["verify_mv"]):
        return Verdict(False, f"verify reading {figures['verify_mv']:.4f} mV outside "
                              f"{VERIFY_MIN_MV} to {VERIFY_MAX_MV} mV", figures)
    return Verdict(True, "verify reading in the window", figures)


# =============================================================================
# Run folder
# =============================================================================

def die_log(run_dir, sample):
    """command.log of one die in a signoff sim run folder.

    Sample 0 is the die without mismatch, from the trim bench; sample k is
    mismatch sample k, from the trim_mismatch bench."""
    if isinstance(sample, bool) or not isinstance(sample, int) or sample < 0:
        raise ProductionError(f"sample {sample!r} is not 0 or a sample number")
    bench_dir = Path(run_dir) / "spec" / (MISMATCH_BENCH if sample else BENCH)
    if not bench_dir.is_dir():
        raise ProductionError(f"missing {bench_dir}")

    found = []
    for folder in sorted(bench_dir.iterdir()):
        match = SAMPLE_FOLDER.search(folder.name)
        number = int(match.group(1)) if match else 0
        if folder.is_dir() and number == sample:
            found.append(folder)
    if len(found) != 1:
        raise ProductionError(f"{bench_dir}: {len(found)} run folders for sample {sample}")
    log = found[0] / "command.log"
    if not log.is_file():
        raise ProductionError(f"missing {log}")
    return log


def judge_log(path):
    if not Path(path).is_file():
        raise ProductionError(f"missing {path}")
    try:
        figures, stopped, _ = spread.read_log(path, FIGURES)
    except SpreadError as error:
        raise ProductionError(str(error)) from None
    return judge(figures, stopped)


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lazref.production",
                                     description="Verdict of the production trim on one die.")
    parser.add_argument("run_dir", type=Path, help="signoff sim output folder")
    parser.add_argument("--sample", type=int, default=0,
                        help="0 for the die without mismatch, else the mismatch sample")
    arguments = parser.parse_args(argv)

    try:
        log = die_log(arguments.run_dir, arguments.sample)
        verdict = judge_log(log)
    except ProductionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# {log}")
    for name in FIGURES:
        if name in verdict.figures:
            print(f"{name} = {FORMATS.get(name, '{:.4f}').format(verdict.figures[name])}")
    print(f"trim {'pass' if verdict.passed else 'FAIL'}: {verdict.reason}")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
