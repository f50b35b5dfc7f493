# =============================================================================
# shares.py      Box TC over mismatch, one device group at a time
# =============================================================================

import argparse
import math
import subprocess
import sys
from pathlib import Path

from lazref import mismatch, spread

CONFIG = "signoff/lazref.toml"


def run_folder(out, group):
    return Path(out) / group


def simulate(out, group, samples, jobs):
    # On the schematic core: the extraction names its devices by number, so
    # the groups, which go by instance name, can only be split there.
    command = ["signoff", "sim", CONFIG, "tc", "--corner", "tt", "--samples", str(samples),
               "--schematic", "-j", str(jobs), "--out", str(run_folder(out, group))]
    if group != "all":
        number = mismatch.GROUP_NAMES.index(group) + 1
        command += ["--at", f"mismatch_group={number}"]
    print(" ".join(command), flush=True)
    # A failed sample leaves signoff's exit non-zero; the table counts it.
    subprocess.run(command, check=False)


def table(out, samples):
    full = spread.summarise(spread.collect(run_folder(out, "all"), samples))
    rows = []
    for group in mismatch.GROUP_NAMES:
        rows.append((group, spread.summarise(spread.collect(run_folder(out, group), samples))))

    lines = [
        f"Box TC at tt over {samples} mismatch samples, kit mismatch on for one group at a time",
        "",
        f"{'group':<10} {'TC sigma':>9} {'TC worst':>9} {'slope sigma':>12} {'share':>6} "
        f"{'reading sigma':>14} {'failed':>6}",
    ]
    total = 0.0
    for group, figures in [*rows, ("all", full)]:
        share = figures.slope_sigma ** 2 / full.slope_sigma ** 2
        if group != "all":
            total += share
        lines.append(f"{group:<10} {figures.tc_sigma:>9.2f} {figures.tc_worst:>9.2f} "
                     f"{figures.slope_sigma:>12.2f} {100 * share:>5.0f}% "
                     f"{figures.reading_sigma:>11.2f} mV {figures.samples - figures.with_tc:>6d}")
    lines += ["", f"The groups' shares add up to {100 * total:.0f}% of the slope variance "
              "with every group on.", "TC and slope in ppm/C."]
    if math.isnan(total):
        raise spread.SpreadError("a group has fewer than two samples with a TC")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch shares of the box TC")
    parser.add_argument("--out", default="build/signoff/shares")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--table-only", action="store_true",
                        help="tabulate the runs already in --out")
    args = parser.parse_args(argv)

    if not args.table_only:
        for group in ["all", *mismatch.GROUP_NAMES]:
            simulate(args.out, group, args.samples, args.jobs)
    try:
        text = table(args.out, args.samples)
    except spread.SpreadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    (Path(args.out) / "shares.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
