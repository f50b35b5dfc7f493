# =============================================================================
# spread.py      Mismatch spread of the tc bench from a signoff run
# =============================================================================

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROW        = "tc_mismatch"
BENCH      = "tc"
REFUSED    = "trim logic failed the reading"
FIGURES    = ("reading_mv", "tc_ppm", "slope_ppm", "fine_sweep", "replaced_points")
CURVE      = "curve.txt"
TRIM_TEMP  = 27.0
# trimmed V_REF at 27 C must lie within 600 mV +-0.3%, and the box TC of a
# die within the tc_mismatch row's 60 ppm/C
VREF_LOW_MV, VREF_HIGH_MV = 598.2, 601.8
TC_LIMIT_PPM = 60.0

FIGURE_LINE  = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
SAMPLE_WHERE = re.compile(r"\bsample (\d+)$")
SAMPLE_DIR   = re.compile(r"_sample_(\d+)$")


class SpreadError(RuntimeError):
    pass


@dataclass
class Sample:
    index:      int
    reading_mv: float = None
    tc_ppm:     float = None
    slope_ppm:  float = None
    refused:    bool = False
    vref27_mv:  float = None
    fine_sweep: bool = None
    replaced_points: int = None

    @property
    def failed(self):
        return self.tc_ppm is None


# =============================================================================
# Reading the run folder
# =============================================================================

def read_values(path, row=ROW):
    """The row's value of each sample in signoff's values.csv, by sample."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"missing {path}")
    with path.open(newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise SpreadError(f"{path}: no header row, where, value")

    values = {}
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) < 3:
            raise SpreadError(f"{path}:{number}: short line {fields}")
        if fields[0] != row:
            continue
        match = SAMPLE_WHERE.search(fields[1])
        if match is None:
            raise SpreadError(f"{path}:{number}: no sample in {fields[1]!r}")
        values[int(match.group(1))] = finite(fields[2], f"{path}:{number}")
    return values


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpreadError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpreadError(f"{where}: {text!r} is not finite")
    return value


def read_log(path, names=FIGURES):
    """Figures of the given names printed in one sample's command log,
    whether the bench stopped on an error, and whether the trim logic
    refused the reading."""
    path = Path(path)
    if not path.is_file():
        return {}, True, False
    figures = {}
    text = path.read_text()
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if match is not None and match.group(1) in names:
            figures[match.group(1)] = finite(match.group(2), f"{path}:{number}")
    stopped = any(line.startswith("error:") for line in text.splitlines())
    return figures, stopped, REFUSED in text


def sweep_figures(figures, where):
    """Whether the sweep needed the finer grid, and how many points came from
    ramp-seeded operating points; None for a log that does not say."""
    fine = figures.get("fine_sweep")
    replaced = figures.get("replaced_points")
    if fine is not None and fine not in (0.0, 1.0):
        raise SpreadError(f"{where}: fine_sweep {fine:g} is neither 0 nor 1")
    if replaced is not None and (replaced < 0 or replaced != int(replaced)):
        raise SpreadError(f"{where}: replaced_points {replaced:g} is not a count")
    return (None if fine is None else fine == 1.0,
            None if replaced is None else int(replaced))


def read_curve(path):
    """Trimmed V_REF in mV at 27 C from the tc bench's curve.txt (a header
    line, then temperature in C and V_REF in V on each line)."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["temp", "vref"]:
        raise SpreadError(f"{path}: no header line 'temp vref'")
    found = None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise SpreadError(f"{path}:{number}: expected two fields, got {fields}")
        temp = finite(fields[0], f"{path}:{number}")
        vref = finite(fields[1], f"{path}:{number}")
        if abs(temp - TRIM_TEMP) < 1e-6:
            found = vref * 1e3
    if found is None:
        raise SpreadError(f"{path}: no point at {TRIM_TEMP:g} C")
    return found


def collect(run_dir, samples, bench=BENCH, row=ROW):
    """One Sample for each of 1..samples, with its figures from its own log.

    signoff writes no value of the row for any sample once one sample has
    failed, so the logs are read for every sample, and values.csv, where it
    holds a sample, must agree with its log. A sample whose log holds no box
    TC, or stops on an error, has failed, and a missing log counts so too."""
    run_dir = Path(run_dir)
    if samples < 2:
        raise SpreadError(f"needs 2 or more samples, got {samples}")
    values = read_values(run_dir / "spec" / "values.csv", row)
    extra = sorted(index for index in values if not 1 <= index <= samples)
    if extra:
        raise SpreadError(f"values.csv holds samples {extra} beyond the {samples} expected")

    folders = {}
    bench_dir = run_dir / "spec" / bench
    if bench_dir.is_dir():
        for folder in bench_dir.iterdir():
            match = SAMPLE_DIR.search(folder.name)
            if match is not None:
                folders[int(match.group(1))] = folder

    found = []
    for index in range(1, samples + 1):
        figures, stopped, refused = {}, True, False
        if index in folders:
            figures, stopped, refused = read_log(folders[index] / "command.log")
        tc_ppm = None if stopped else figures.get("tc_ppm")
        if index in values and (tc_ppm is None or
                                abs(tc_ppm - values[index]) > 1e-3 * max(1.0, abs(tc_ppm))):
            raise SpreadError(f"sample {index}: values.csv gives {values[index]} but its "
                              f"log gives {tc_ppm}")
        if values and index not in values and tc_ppm is not None:
            raise SpreadError(f"sample {index}: a box TC in its log but none in values.csv")
        vref27 = None
        if tc_ppm is not None:
            try:
                vref27 = read_curve(folders[index] / CURVE)
            except SpreadError as error:
                raise SpreadError(f"sample {index}: {error}") from None
        fine, replaced = sweep_figures(figures, f"sample {index}")
        found.append(Sample(index, figures.get("reading_mv"), tc_ppm,
                            None if tc_ppm is None else figures.get("slope_ppm"), refused,
                            vref27, fine, replaced))
    return found


# =============================================================================
# Summary
# =============================================================================

@dataclass
class Spread:
    samples:       int
    with_tc:       int
    tc_sigma:      float
    tc_worst:      float
    tc_worst_at:   int
    slope_sigma:   float
    reading_mean:  float
    reading_sigma: float
    refused:       int
    failed_other:  int
    over_limit:    int = 0
    vref27_mean:   float = math.nan
    vref27_sigma:  float = math.nan
    vref27_outside: int = 0
    fine_sweeps:      int = 0
    replaced_samples: int = 0
    replaced_points:  int = 0
    sweep_unreported: int = 0

    @property
    def refused_share(self):
        return self.refused / self.samples


def sigma(values):
    return float(np.std(values, ddof=1)) if len(values) >= 2 else math.nan


def summarise(samples):
    if not samples:
        raise SpreadError("no samples")
    with_tc = [sample for sample in samples if not sample.failed]
    readings = [sample.reading_mv for sample in samples if sample.reading_mv is not None]
    slopes = [sample.slope_ppm for sample in with_tc if sample.slope_ppm is not None]
    worst = max(with_tc, key=lambda sample: sample.tc_ppm, default=None)
    refused = sum(1 for sample in samples if sample.failed and sample.refused)
    trimmed = [sample.vref27_mv for sample in with_tc if sample.vref27_mv is not None]
    return Spread(
        samples=len(samples),
        with_tc=len(with_tc),
        tc_sigma=sigma([sample.tc_ppm for sample in with_tc]),
        tc_worst=worst.tc_ppm if worst else math.nan,
        tc_worst_at=worst.index if worst else 0,
        slope_sigma=sigma(slopes),
        reading_mean=float(np.mean(readings)) if readings else math.nan,
        reading_sigma=sigma(readings),
        refused=refused,
        failed_other=sum(1 for sample in samples if sample.failed) - refused,
        over_limit=sum(1 for sample in with_tc if sample.tc_ppm > TC_LIMIT_PPM),
        vref27_mean=float(np.mean(trimmed)) if trimmed else math.nan,
        vref27_sigma=sigma(trimmed),
        vref27_outside=sum(1 for value in trimmed
                           if not VREF_LOW_MV <= value <= VREF_HIGH_MV),
        fine_sweeps=sum(1 for sample in samples if sample.fine_sweep),
        replaced_samples=sum(1 for sample in samples if sample.replaced_points),
        replaced_points=sum(sample.replaced_points or 0 for sample in samples),
        sweep_unreported=sum(1 for sample in with_tc
                             if sample.fine_sweep is None or sample.replaced_points is None),
    )


def report(spread, title):
    rows = [
        ("samples", f"{spread.samples}"),
        ("samples with a box TC", f"{spread.with_tc}"),
        ("box TC, sigma", f"{spread.tc_sigma:.2f} ppm/C"),
        ("box TC, worst", f"{spread.tc_worst:.2f} ppm/C (sample {spread.tc_worst_at})"),
        ("slope, sigma", f"{spread.slope_sigma:.2f} ppm/C"),
        ("mid-code reading, mean", f"{spread.reading_mean:.2f} mV"),
        ("mid-code reading, sigma", f"{spread.reading_sigma:.2f} mV"),
        ("refused by the trim logic", f"{spread.refused} ({100 * spread.refused_share:.1f}%)"),
        ("failed otherwise", f"{spread.failed_other}"),
        (f"box TC over {TC_LIMIT_PPM:g} ppm/C", f"{spread.over_limit}"),
        ("trimmed V_REF at 27 C, mean", f"{spread.vref27_mean:.3f} mV"),
        ("trimmed V_REF at 27 C, sigma", f"{spread.vref27_sigma:.3f} mV"),
        (f"trimmed V_REF outside {VREF_LOW_MV:g} to {VREF_HIGH_MV:g} mV",
         f"{spread.vref27_outside}"),
        ("sweeps on the finer grid", f"{spread.fine_sweeps}"),
        ("ramp-seeded points", f"{spread.replaced_points} in {spread.replaced_samples} samples"),
        ("box TC without the sweep's record", f"{spread.sweep_unreported}"),
    ]
    width = max(len(name) for name, _ in rows)
    return "\n".join([title, *(f"{name:<{width}}  {value}" for name, value in rows)]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch spread of the tc bench")
    parser.add_argument("run_dir", help="the --out folder of the signoff run")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    parser.add_argument("--write", help="also write the summary to this file")
    args = parser.parse_args(argv)
    try:
        spread = summarise(collect(args.run_dir, args.samples))
    except SpreadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(spread, f"tc over {args.samples} mismatch samples, {args.run_dir}")
    print(text, end="")
    if args.write:
        Path(args.write).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
