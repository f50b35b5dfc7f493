#!/usr/bin/env python3
# =============================================================================
# psrr.py          Trimmed supply rejection at 1 kHz
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench, measure
from lazref.bench import emit


def main():
    corner = bench.corner_from_environment()
    code, state = bench.trimmed_state(corner)

    control = "\n".join([
        f"option temp={corner.temp:g}",
        "op",
        bench.core_check_lines(),
        "ac dec 20 10 1meg",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata rejection.txt v(vref) v(vdd)",
    ])
    seeds, _ = state or bench.settled_state(corner, code, corner.temp, "rejection")
    body = "\n".join([bench.supply_source(ac=1), bench.dut(code), seeds])
    log = bench.run_spice(bench.deck("supply rejection", corner, body, control),
                          corner.workdir, "rejection")
    drop = bench.results(log, ["core_drop"], "rejection")["core_drop"]
    bench.check_core_running(drop, corner.temp, "rejection")

    data = measure.read_wrdata(corner.workdir / "rejection.txt")
    frequency = data["frequency"]
    output = abs(data["v(vref)"])
    supply = abs(data["v(vdd)"])
    emit("code", code, "{:d}")
    for label, point in (("100", 100.0), ("1k", 1e3), ("10k", 1e4)):
        rejection = measure.psrr_db(measure.value_at(frequency, output, point),
                                    measure.value_at(frequency, supply, point))
        emit(f"psrr_{label}_db", rejection, "{:.2f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
