# =============================================================================
# sweep.py      Records of the start-up mismatch and grid sweeps
# =============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

SIGNS       = ("off", "on")
SAMPLE_NAME = re.compile(r"^tt temp=-40 sample (\d+)$")


@dataclass(frozen=True)
class Sample:
    sign:          str
    sample:        int
    settle_us:     float
    overshoot_pct: float
    failed:        bool


def row_names(sign):
    return f"startup_mismatch_a0_{sign}", f"startup_mismatch_overshoot_a0_{sign}"


def limits(config):
    """Sample count and the max of each sweep row, from the sweep's own configuration."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(config).read_text())["spec"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config}: unreadable configuration ({error})") from None
    bounds = {}
    for sign in SIGNS:
        for name in row_names(sign):
            if name not in rows or "max" not in rows[name] or "samples" not in rows[name]:
                raise ValueError(f"{config}: no row {name} with max and samples")
            bounds[name] = (rows[name]["samples"], float(rows[name]["max"]))
    counts = {count for count, _ in bounds.values()}
    if len(counts) != 1:
        raise ValueError(f"{config}: the rows have different sample counts {sorted(counts)}")
    return counts.pop(), {name: bound for name, (_, bound) in bounds.items()}


def read_values(path):
    """Values of the sweep rows from signoff's values.csv, by row and sample."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ValueError(f"{path}: no header with row, where and value")
    for number, line in enumerate(reader, start=2):
        if line["row"] is None or line["where"] is None or line["value"] is None:
            raise ValueError(f"{path}:{number}: short line")
        match = SAMPLE_NAME.match(line["where"])
        if match is None:
            raise ValueError(f"{path}:{number}: not a sample at tt and -40 C: {line['where']!r}")
        try:
            value = float(line["value"])
        except ValueError:
            raise ValueError(f"{path}:{number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value is not finite")
        key = (line["row"], int(match.group(1)))
        if key in values:
            raise ValueError(f"{path}:{number}: {key[0]} sample {key[1]} given twice")
        values[key] = value
    return values


def samples(values, count, bounds):
    """One record per sign and sample. A sample with a value missing fails."""
    records = []
    for sign in SIGNS:
        settle_row, overshoot_row = row_names(sign)
        for sample in range(1, count + 1):
            settle = values.get((settle_row, sample), math.nan)
            overshoot = values.get((overshoot_row, sample), math.nan)
            failed = not (settle <= bounds[settle_row] and overshoot <= bounds[overshoot_row])
            records.append(Sample(sign, sample, settle, overshoot, failed))
    return records


def number(value, fmt):
    return "missing" if math.isnan(value) else fmt.format(value)


def worst(records, field):
    measured = [record for record in records if not math.isnan(getattr(record, field))]
    if not measured:
        return None
    return max(measured, key=lambda record: getattr(record, field))


def summary(records, bounds):
    lines = []
    for label, field, unit in (("settling", "settle_us", "us"),
                               ("overshoot", "overshoot_pct", "%")):
        record = worst(records, field)
        if record is None:
            lines.append(f"worst {label}: no sample measured")
        else:
            lines.append(f"worst {label}: {getattr(record, field):.3f} {unit} "
                         f"(A0 towards {record.sign}, sample {record.sample})")
    failed = [record for record in records if record.failed]
    lines.append(f"failures: {len(failed)} of {len(records)}")
    for record in failed:
        lines.append(f"  A0 towards {record.sign}, sample {record.sample}: settle "
                     f"{number(record.settle_us, '{:.2f}')} us, overshoot "
                     f"{number(record.overshoot_pct, '{:.3f}')} %")
    limit_text = ", ".join(f"{name} at most {bound:g}" for name, bound in sorted(bounds.items()))
    lines.append(f"limits: {limit_text}")
    return "\n".join(lines) + "\n"


def write_record(folder, table, header, lines, text):
    """One CSV line per record, and summary.txt beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(lines)
    (folder / "summary.txt").write_text(text)


def write(records, text, folder):
    write_record(folder, "samples.csv",
                 ["a0_towards", "sample", "settle_us", "overshoot_pct", "status"],
                 [[record.sign, record.sample, number(record.settle_us, "{:.2f}"),
                   number(record.overshoot_pct, "{:.3f}"),
                   "fail" if record.failed else "pass"] for record in records],
                 text)


# =============================================================================
# Start-up grid
# =============================================================================

SETTLE_FIGURE    = "startup.settle_us"
OVERSHOOT_FIGURE = "startup.overshoot_pct"
GRID_WHERE       = re.compile(r"^(\S+) temp=(-?\d+(?:\.\d*)?)$")
FIGURE_LINE      = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")

# Points that meet the row's 200 us but settle later than 160 us are listed
# apart, because the design keeps 20% of margin at every corner
SETTLE_MARGIN_US = 160.0


@dataclass(frozen=True)
class GridCorner:
    name:     str
    process:  str
    vdd:      float
    passives: str


@dataclass(frozen=True)
class Grid:
    corners:        tuple
    temps:          tuple
    settle_row:     str
    settle_max:     float
    overshoot_row:  str
    overshoot_max:  float


@dataclass(frozen=True)
class Point:
    corner:        GridCorner
    temp:          float
    settle_us:     float
    overshoot_pct: float
    failed:        bool
    error:         str = ""

    @property
    def where(self):
        return point_name(self.corner, self.temp)


def point_name(corner, temp):
    return (f"{corner.process}, {corner.vdd:g} V, {temp:g} C, "
            f"{corner.passives} R and C ({corner.name})")


def grid_row(rows, figure, config):
    found = [row for row in rows if row.get("figure") == figure]
    if len(found) != 1 or "max" not in found[0] or "name" not in found[0]:
        raise ValueError(f"{config}: needs one row of {figure} with a name and a max")
    temps = found[0].get("at", {}).get("temp")
    if temps is None:
        raise ValueError(f"{config}: row {found[0]['name']} has no temperatures in at")
    temps = tuple(float(temp) for temp in (temps if isinstance(temps, list) else [temps]))
    return found[0]["name"], float(found[0]["max"]), temps


def grid_table(config):
    """A grid configuration's tables and its corners."""
    try:
        table = tomllib.loads(Path(config).read_text())
        if not isinstance(table["spec"], list):
            raise TypeError("spec is not a list of rows")
        corners = tuple(GridCorner(corner["name"], corner["process"], float(corner["vdd"]),
                                   corner["res"])
                        for corner in table["corner"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config}: unreadable configuration ({error!r})") from None
    if not corners:
        raise ValueError(f"{config}: no corners")
    return table, corners


def grid_limits(config):
    """Corners, temperatures and both rows of the grid's own configuration."""
    table, corners = grid_table(config)
    rows = table["spec"]
    settle_row, settle_max, temps = grid_row(rows, SETTLE_FIGURE, config)
    overshoot_row, overshoot_max, overshoot_temps = grid_row(rows, OVERSHOOT_FIGURE, config)
    if temps != overshoot_temps:
        raise ValueError(f"{config}: the rows run at different temperatures")
    return Grid(corners, temps, settle_row, settle_max, overshoot_row, overshoot_max)


def read_grid_values(path, grid, rows=None):
    """Values of the grid rows (both start-up rows unless given) from
    signoff's values.csv, by row, corner and temperature."""
    rows = rows or (grid.settle_row, grid.overshoot_row)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ValueError(f"{path}: no header with row, where and value")
    names = {corner.name for corner in grid.corners}
    values = {}
    for number, line in enumerate(reader, start=2):
        if line["row"] is None or line["where"] is None or line["value"] is None:
            raise ValueError(f"{path}:{number}: short line")
        if line["row"] not in rows:
            continue
        match = GRID_WHERE.match(line["where"])
        if match is None or match.group(1) not in names:
            raise ValueError(f"{path}:{number}: not a corner of the grid: {line['where']!r}")
        try:
            value = float(line["value"])
        except ValueError:
            raise ValueError(f"{path}:{number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value is not finite")
        key = (line["row"], match.group(1), float(match.group(2)))
        if key in values:
            raise ValueError(f"{path}:{number}: {key[0]} at {line['where']} given twice")
        values[key] = value
    return values


def read_grid_logs(spec_dir, grid):
    """Values of both rows from each run's command log, and the error line of
    each run that stopped.

    signoff writes no value of a row to values.csv once one of its runs has
    failed, so the logs stand in for every point."""
    bench, settle_name = SETTLE_FIGURE.split(".")
    rows = {settle_name: grid.settle_row, OVERSHOOT_FIGURE.split(".")[1]: grid.overshoot_row}
    values, errors = {}, {}
    for corner in grid.corners:
        for temp in grid.temps:
            log = grid_log(spec_dir, bench, corner, temp)
            if not log.is_file():
                continue
            figures, error = log_figures(log, rows)
            if error:
                errors[(corner.name, temp)] = error
                continue
            values.update({(rows[name], corner.name, temp): value
                           for name, value in figures.items()})
    return values, errors


def grid_log(spec_dir, bench, corner, temp):
    return Path(spec_dir) / bench / f"{corner.name}_temp_{temp:g}" / "command.log"


def log_figures(log, names):
    """The named figures in one command log, and its last error line.

    A line that starts with a wanted name but holds no number fails rather
    than being passed over, because a point would otherwise lose a figure
    without notice."""
    figures, error = {}, ""
    for number, line in enumerate(Path(log).read_text().splitlines(), start=1):
        if line.startswith("error:"):
            error = line[len("error:"):].strip()
        name = line.split("=", 1)[0].strip()
        if name not in names:
            continue
        match = FIGURE_LINE.match(line.strip())
        if match is None:
            raise ValueError(f"{log}:{number}: unreadable figure line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{log}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{log}:{number}: value is not finite")
        figures[name] = value
    return figures, error


def merged_values(table, logs):
    """values.csv and the logs together; they must agree where both hold a point."""
    for key, value in table.items():
        if key not in logs:
            raise ValueError(f"{key[0]} at {key[1]} temp={key[2]:g}: in values.csv "
                             "but not in its run's log")
        if abs(logs[key] - value) > 1e-3 * max(1.0, abs(value)):
            raise ValueError(f"{key[0]} at {key[1]} temp={key[2]:g}: values.csv gives "
                             f"{value} but the log gives {logs[key]}")
    return {**logs, **table}


def grid_points(values, grid, errors=None):
    """One point per corner and temperature. A point with a value missing fails."""
    errors = errors or {}
    points = []
    for corner in grid.corners:
        for temp in grid.temps:
            settle = values.get((grid.settle_row, corner.name, temp), math.nan)
            overshoot = values.get((grid.overshoot_row, corner.name, temp), math.nan)
            failed = not (settle <= grid.settle_max and overshoot <= grid.overshoot_max)
            points.append(Point(corner, temp, settle, overshoot, failed,
                                errors.get((corner.name, temp), "")))
    return points


def grid_summary(points, grid):
    lines = []
    for label, field, unit in (("overshoot", "overshoot_pct", "%"),
                               ("settling", "settle_us", "us")):
        point = worst(points, field)
        if point is None:
            lines.append(f"worst {label}: no point measured")
        else:
            lines.append(f"worst {label}: {getattr(point, field):.3f} {unit} at {point.where}")

    failed = [point for point in points if point.failed]
    lines.append(f"failures: {len(failed)} of {len(points)}")
    lines += [f"  {point.where}: settle {number(point.settle_us, '{:.2f} us')}, overshoot "
              f"{number(point.overshoot_pct, '{:.3f} %')}"
              + (f" ({point.error})" if point.error else "") for point in failed]

    slow = [point for point in points
            if not point.failed and point.settle_us > SETTLE_MARGIN_US]
    lines.append(f"settling over {SETTLE_MARGIN_US:g} us: {len(slow)} of {len(points)}")
    lines += [f"  {point.where}: settle {point.settle_us:.2f} us" for point in slow]

    lines.append(f"limits: {grid.settle_row} at most {grid.settle_max:g} us, "
                 f"{grid.overshoot_row} at most {grid.overshoot_max:g} %")
    return "\n".join(lines) + "\n"


GRID_COLUMNS = ["corner", "process", "vdd", "passives", "temp"]


def grid_columns(corner, temp):
    return [corner.name, corner.process, f"{corner.vdd:g}", corner.passives, f"{temp:g}"]


def write_grid(points, text, folder):
    write_record(folder, "points.csv",
                 GRID_COLUMNS + ["settle_us", "overshoot_pct", "status"],
                 [grid_columns(point.corner, point.temp)
                  + [number(point.settle_us, "{:.2f}"), number(point.overshoot_pct, "{:.3f}"),
                     "fail" if point.failed else "pass"] for point in points],
                 text)


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--grid", action="store_true",
                        help="summarise the start-up grid instead of the mismatch sweep")
    parser.add_argument("values", help="values.csv of the signoff sim run")
    parser.add_argument("config", help="the sweep's configuration")
    parser.add_argument("folder", help="where the record and summary.txt go")
    arguments = parser.parse_args(argv)
    try:
        if arguments.grid:
            grid = grid_limits(arguments.config)
            logs, errors = read_grid_logs(Path(arguments.values).parent, grid)
            values = merged_values(read_grid_values(arguments.values, grid), logs)
            records = grid_points(values, grid, errors)
        else:
            count, bounds = limits(arguments.config)
            records = samples(read_values(arguments.values), count, bounds)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.grid:
        text = grid_summary(records, grid)
        write_grid(records, text, arguments.folder)
    else:
        text = summary(records, bounds)
        write(records, text, arguments.folder)
    print(text, end="")
    return 1 if any(record.failed for record in records) else 0


if __name__ == "__main__":
    sys.exit(main())
