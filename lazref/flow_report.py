# =============================================================================
# flow_report.py      Readers of the OpenROAD flow's route and timing reports
# =============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path


class FlowReportError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Detailed-route violations
# -----------------------------------------------------------------------------

VIOLATION_LINE = re.compile(r"violation type: \S.*")
SOURCES_LINE   = re.compile(r"srcs:( \S+)*")
BOX_LINE       = re.compile(r"bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - "
                            r"\(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+")
LOG_COUNT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def count_route_violations(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = 0
    boxed = True
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if VIOLATION_LINE.fullmatch(line):
            if not boxed:
                raise FlowReportError(f"route report line {number}: violation without a bbox")
            count += 1
            boxed = False
        elif count and SOURCES_LINE.fullmatch(line):
            continue
        elif count and BOX_LINE.fullmatch(line):
            boxed = True
        else:
            raise FlowReportError(f"route report line {number}: unparsed {raw!r}")
    if not boxed:
        raise FlowReportError("route report ends inside a violation")
    return count


def last_logged_violations(text):
    """Count of the detailed router's last iteration, from its log."""
    counts = LOG_COUNT_LINE.findall(text)
    if not counts:
        raise FlowReportError("route log holds no violation count")
    return int(counts[-1])


def route_violations(report_path, log_path):
    report_path = Path(report_path)
    log_path = Path(log_path)
    for path in (report_path, log_path):
        if not path.is_file():
            raise FlowReportError(f"missing {path}")

    listed = count_route_violations(report_path.read_text())
    logged = last_logged_violations(log_path.read_text())
    if listed != logged:
        raise FlowReportError(f"route report lists {listed} violations, "
                              f"the router's log ends at {logged}")
    return listed


# -----------------------------------------------------------------------------
# Timing at one corner
# -----------------------------------------------------------------------------

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

TIMING_LINES = {
    "time_unit":   re.compile(r"time (\S+)"),
    "clocks":      re.compile(r"timing clocks (\d+)"),
    "setup_slack": re.compile(r"worst slack max " + NUMBER),
    "hold_slack":  re.compile(r"worst slack min " + NUMBER),
    "late_ratio":  re.compile(r"timing late_ratio " + NUMBER),
    "early_ratio": re.compile(r"timing early_ratio " + NUMBER),
}

# Lines that look like one of the above but did not parse
TIMING_PREFIXES = ("worst slack", "timing clocks", "timing late_ratio", "timing early_ratio")


@dataclass(frozen=True)
class CornerTiming:
    setup_slack_ns: float
    hold_slack_ns:  float
    late_ratio:     float
    early_ratio:    float

    @property
    def derate_pct(self):
        return derate_pct(self.late_ratio, self.early_ratio)


def parse_corner_timing(text):
    found = {}
    for raw in text.splitlines():
        line = raw.strip()
        matched = False
        for key, pattern in TIMING_LINES.items():
            match = pattern.fullmatch(line)
            if match:
                if key in found:
                    raise FlowReportError(f"timing log repeats {key}: {raw!r}")
                found[key] = match.group(1)
                matched = True
        if not matched and line.startswith(TIMING_PREFIXES):
            raise FlowReportError(f"unparsed timing line {raw!r}")

    missing = [key for key in TIMING_LINES if key not in found]
    if missing:
        raise FlowReportError(f"timing log lacks {', '.join(missing)}")
    if found["time_unit"] != "1ns":
        raise FlowReportError(f"time unit is {found['time_unit']}, not 1ns")
    if int(found["clocks"]) != 1:
        raise FlowReportError(f"{found['clocks']} clocks defined, expected 1")

    values = {key: float(found[key]) for key in
              ("setup_slack", "hold_slack", "late_ratio", "early_ratio")}
    for key, value in values.items():
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowReportError(f"{key} {value} is not a timed figure")
    for key in ("late_ratio", "early_ratio"):
        if not 0.5 < values[key] < 1.5:
            raise FlowReportError(f"{key} {values[key]} is not a derate")

    return CornerTiming(values["setup_slack"], values["hold_slack"],
                        values["late_ratio"], values["early_ratio"])


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

def derate_pct(late_ratio, early_ratio):
    """The smaller of the late and early derates, in percent."""
    return round(min(late_ratio - 1.0, 1.0 - early_ratio) * 100.0, 2)


def worst_derate_pct(corners):
    if not corners:
        raise FlowReportError("no corner timed")
    return min(corner.derate_pct for corner in corners)
