# =============================================================================
# sweep.py      Per-sample record of the start-up mismatch sweep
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


def write(records, text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "samples.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["a0_towards", "sample", "settle_us", "overshoot_pct", "status"])
        for record in records:
            writer.writerow([record.sign, record.sample, number(record.settle_us, "{:.2f}"),
                             number(record.overshoot_pct, "{:.3f}"),
                             "fail" if record.failed else "pass"])
    (folder / "summary.txt").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="values.csv of the signoff sim run")
    parser.add_argument("config", help="the sweep's configuration")
    parser.add_argument("folder", help="where samples.csv and summary.txt go")
    arguments = parser.parse_args(argv)
    try:
        count, bounds = limits(arguments.config)
        records = samples(read_values(arguments.values), count, bounds)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = summary(records, bounds)
    write(records, text, arguments.folder)
    print(text, end="")
    return 1 if any(record.failed for record in records) else 0


if __name__ == "__main__":
    sys.exit(main())
