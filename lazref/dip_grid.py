# =============================================================================
# dip_grid.py      Record of the supply-dip sweep over the corner grid
# =============================================================================

import argparse
import dataclasses
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from lazref import sweep

BENCH       = "startup_dip"
WORST_NAME  = "settle_us"
FIGURE      = f"{BENCH}.{WORST_NAME}"
DIP_LINE    = re.compile(r"^# dip to (\S+) V: (.*)$")
LEVEL_LINE  = re.compile(r"^settle_(\d+v\d+)_us\b")

SETTLED     = "settled"
NOT_SETTLED = "not settled"
NO_FIGURE   = "no figure"


@dataclass(frozen=True)
class DipGrid:
    corners:    tuple
    temps:      tuple
    levels:     tuple
    row:        str
    settle_max: float


@dataclass(frozen=True)
class Dip:
    corner:    sweep.GridCorner
    temp:      float
    level:     float
    settle_us: float
    status:    str
    note:      str = ""

    @property
    def where(self):
        return sweep.point_name(self.corner, self.temp)


def level_tag(level):
    return f"{level:.2f}".replace(".", "v")


def figure_name(level):
    return f"settle_{level_tag(level)}_us"


# =============================================================================
# Configuration
# =============================================================================

def bench_levels(table, config):
    """Dip levels in V from the --levels list of the bench's command."""
    benches = [bench for bench in table.get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1 or "command" not in benches[0]:
        raise ValueError(f"{config}: needs one bench {BENCH} with a command")
    words = shlex.split(benches[0]["command"])
    if "--levels" not in words:
        raise ValueError(f"{config}: the {BENCH} command gives no --levels")

    levels = []
    for word in words[words.index("--levels") + 1:]:
        if word.startswith("--"):
            break
        try:
            levels.append(float(word))
        except ValueError:
            raise ValueError(f"{config}: dip level {word!r} is not a number") from None
    if not levels:
        raise ValueError(f"{config}: the {BENCH} command lists no levels")
    if len({level_tag(level) for level in levels}) != len(levels):
        raise ValueError(f"{config}: a dip level is listed twice")
    return tuple(levels)


def dip_limits(config):
    """Corners, temperatures, levels and the row of the dip grid's configuration."""
    table, corners = sweep.grid_table(config)
    row, settle_max, temps = sweep.grid_row(table["spec"], FIGURE, config)
    return DipGrid(corners, temps, bench_levels(table, config), row, settle_max)


def restricted(grid, names):
    """The grid at the named corners only."""
    known = {corner.name for corner in grid.corners}
    unknown = sorted(set(names) - known)
    if unknown:
        raise ValueError(f"no corner {', '.join(unknown)} in the configuration")
    return dataclasses.replace(grid, corners=tuple(corner for corner in grid.corners
                                                   if corner.name in names))


# =============================================================================
# Run logs
# =============================================================================

def read_point(log, grid, corner, temp):
    """Every dip of one point from its command log, and the worst settling
    time, which the bench prints only when every level settled."""
    tags = {level_tag(level): level for level in grid.levels}
    names = [figure_name(level) for level in grid.levels]
    figures, error = sweep.log_figures(log, [*names, WORST_NAME])

    unsettled = {}
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        figure = LEVEL_LINE.match(line)
        if figure is not None and figure.group(1) not in tags:
            raise ValueError(f"{log}:{number}: level {figure.group(1)} is not in the configuration")
        match = DIP_LINE.match(line)
        if match is None:
            continue
        try:
            tag = level_tag(float(match.group(1)))
        except ValueError:
            raise ValueError(f"{log}:{number}: dip level {match.group(1)!r} is not a number") from None
        if tag not in tags:
            raise ValueError(f"{log}:{number}: dip to {match.group(1)} V is not in the configuration")
        unsettled[tags[tag]] = match.group(2).strip()

    dips = []
    for level in grid.levels:
        name = figure_name(level)
        if name in figures and level in unsettled:
            raise ValueError(f"{log}: the dip to {level:g} V both settled and did not")
        if name in figures:
            dips.append(Dip(corner, temp, level, figures[name], SETTLED))
        elif level in unsettled:
            dips.append(Dip(corner, temp, level, math.nan, NOT_SETTLED, unsettled[level]))
        else:
            dips.append(Dip(corner, temp, level, math.nan, NO_FIGURE,
                            error or "the bench stopped before this level"))
    return dips, figures.get(WORST_NAME)


def read_dips(run_folder, grid):
    """Every dip at every point, the worst figure of each point that printed
    one, and the points whose log is missing or unreadable. Such a point is
    still recorded, with no figure at any level."""
    spec_dir = Path(run_folder) / "spec"
    dips, worst, problems = [], {}, []
    for corner in grid.corners:
        for temp in grid.temps:
            log = sweep.grid_log(spec_dir, BENCH, corner, temp)
            try:
                if not log.parent.is_dir():
                    raise ValueError(f"{log.parent}: no run folder")
                if not log.is_file():
                    raise ValueError(f"{log}: no command log")
                point, settle = read_point(log, grid, corner, temp)
            except (OSError, ValueError) as error:
                problems.append(f"{sweep.point_name(corner, temp)}: {error}")
                point, settle = [Dip(corner, temp, level, math.nan, NO_FIGURE, str(error))
                                 for level in grid.levels], None
            dips += point
            if settle is not None:
                worst[(grid.row, corner.name, temp)] = settle
    return dips, worst, problems


def check_table(run_folder, grid, judged, worst):
    """signoff's values.csv against the logs. The row's value at a point must
    be the worst figure in that point's log.

    values.csv is read for the whole grid, and only the judged corners are
    compared, because a partial judgement leaves some corners out."""
    table = sweep.read_grid_values(Path(run_folder) / "spec" / "values.csv", grid,
                                   rows=(grid.row,))
    names = {corner.name for corner in judged.corners}
    sweep.merged_values({key: value for key, value in table.items() if key[1] in names}, worst)


def stray_runs(run_folder, grid):
    """Run folders of the bench that are no point of the configuration."""
    expected = {sweep.grid_log("", BENCH, corner, temp).parent.name
                for corner in grid.corners for temp in grid.temps}
    folder = Path(run_folder) / "spec" / BENCH
    if not folder.is_dir():
        return []
    return [f"{path}: not a point of the configuration" for path in sorted(folder.iterdir())
            if path.is_dir() and path.name not in expected]


# =============================================================================
# Record
# =============================================================================

def level_label(level):
    return f"{level:g} V"


def dip_text(dip, settle_max):
    if dip.status != SETTLED:
        return f"{dip.status} ({dip.note})"
    if dip.settle_us > settle_max:
        return f"{dip.settle_us:7.2f} us, over {settle_max:g} us"
    return f"{dip.settle_us:7.2f} us"


def dip_summary(dips, grid, problems, commit=None):
    points = len(grid.corners) * len(grid.temps)
    lines = [f"supply dips to {len(grid.levels)} levels from {level_label(min(grid.levels))} "
             f"to {level_label(max(grid.levels))} at {points} points, "
             f"{grid.row} at most {grid.settle_max:g} us", ""]

    lines.append("level    worst us  over  not settled  no figure  at")
    for level in grid.levels:
        at_level = [dip for dip in dips if dip.level == level]
        worst = sweep.worst(at_level, "settle_us")
        over = sum(dip.settle_us > grid.settle_max for dip in at_level)
        unsettled = sum(dip.status == NOT_SETTLED for dip in at_level)
        missing = sum(dip.status == NO_FIGURE for dip in at_level)
        settle = "-" if worst is None else f"{worst.settle_us:.2f}"
        where = "no dip settled" if worst is None else worst.where
        lines.append(f"{level_label(level):<7}  {settle:>8}  {over:4d}  {unsettled:11d}  "
                     f"{missing:9d}  {where}")
    lines.append("")

    worst = sweep.worst(dips, "settle_us")
    if worst is None:
        lines.append("worst settling: no dip settled")
    else:
        lines.append(f"worst settling: {worst.settle_us:.2f} us after the dip to "
                     f"{worst.level:g} V at {worst.where}")
    failed = [dip for dip in dips if not dip.settle_us <= grid.settle_max]
    over = sum(dip.status == SETTLED for dip in failed)
    unsettled = sum(dip.status == NOT_SETTLED for dip in failed)
    lines.append(f"over {grid.settle_max:g} us or without a figure: {len(failed)} of {len(dips)} "
                 f"({over} over, {unsettled} not settled, {len(failed) - over - unsettled} "
                 "no figure)")
    lines.append(f"errors: {len(problems)}")
    lines += [f"  {problem}" for problem in problems]

    # every point and level
    for corner in grid.corners:
        for temp in grid.temps:
            lines += ["", sweep.point_name(corner, temp)]
            lines += [f"  {level_label(dip.level):<7}  {dip_text(dip, grid.settle_max)}"
                      for dip in dips if dip.corner == corner and dip.temp == temp]

    if commit is not None:
        lines += ["", f"run on commit {commit}"]
    return "\n".join(lines) + "\n"


def write_dips(dips, grid, text, folder):
    sweep.write_record(folder, "dips.csv",
                       sweep.GRID_COLUMNS + ["level_v", "settle_us", "status", "limit", "note"],
                       [sweep.grid_columns(dip.corner, dip.temp)
                        + [f"{dip.level:g}", sweep.number(dip.settle_us, "{:.2f}"), dip.status,
                           "pass" if dip.settle_us <= grid.settle_max else "fail", dip.note]
                        for dip in dips],
                       text)


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config", help="the dip grid's configuration")
    parser.add_argument("run", help="--out folder of the signoff sim run; the record goes there")
    parser.add_argument("--corner", action="append", default=[],
                        help="judge this corner only (repeatable), for a partial run")
    parser.add_argument("--commit", help="commit of the run, for the last line")
    arguments = parser.parse_args(argv)
    try:
        grid = dip_limits(arguments.config)
        judged = restricted(grid, arguments.corner) if arguments.corner else grid
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    dips, worst, problems = read_dips(arguments.run, judged)
    problems += stray_runs(arguments.run, grid)
    try:
        check_table(arguments.run, grid, judged, worst)
    except ValueError as error:
        problems.append(str(error))

    text = dip_summary(dips, judged, problems, arguments.commit)
    write_dips(dips, judged, text, arguments.run)
    print(text, end="")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
