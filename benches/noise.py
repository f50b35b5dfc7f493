#!/usr/bin/env python3
# =============================================================================
# noise.py         Trimmed output noise into 10 pF from .noise
# =============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench, measure
from lazref.bench import BenchError, emit

BAND_LOW  = 10.0
BAND_HIGH = 100e3
BOLTZMANN = 1.380649e-23
LOAD_LEAST_OHM = 150e3


def main():
    corner = bench.corner_from_environment()
    code, state = bench.trimmed_state(corner)

    # netlist with the poly bodies' thermal noise restored
    original = bench.netlist_text(corner)
    text, count = bench.with_body_noise(original)
    netlist = corner.workdir / "cells_noise.spice"
    netlist.write_text(text)
    print(f"# body noise added to {count} poly resistors")

    load_bodies = [f"onoise_r.xdut.xcore.xnoise_{name[1:].lower()}.rnoise"
                   for name in bench.resistor_chain(original, "lazref_core", "vl")]
    control = "\n".join([
        f"option temp={corner.temp:g}",
        "op",
        bench.core_check_lines(),
        "noise v(vref) vsupply dec 20 1 1meg 1",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata density.txt onoise_spectrum {' '.join(load_bodies)}",
    ])
    seeds, _ = state or bench.settled_state(corner, code, corner.temp, "noise")
    body = "\n".join([bench.supply_source(ac=1), bench.dut(code), seeds])
    log = bench.run_spice(bench.deck("output noise", corner, body, control, netlist),
                          corner.workdir, "noise")
    drop = bench.results(log, ["core_drop"], "noise")["core_drop"]
    bench.check_core_running(drop, corner.temp, "noise")

    data = measure.read_wrdata(corner.workdir / "density.txt")
    frequency = data["frequency"]
    total = data["onoise_spectrum"]
    load = sum(data[name] ** 2 for name in load_bodies) ** 0.5

    # Below the filter pole R_L alone gives sqrt(4kT R_L), and R_L is above
    # 150 kOhm at every corner. Less than that means the poly bodies went
    # silent again.
    kelvin = corner.temp + 273.15
    least = math.sqrt(4.0 * BOLTZMANN * kelvin * LOAD_LEAST_OHM)
    if not load[0] >= least:
        raise BenchError(f"R_L gives {load[0] * 1e9:.2f} nV/rtHz at {frequency[0]:g} Hz, "
                         f"below {least * 1e9:.2f}: poly bodies are silent")
    load_1k = measure.value_at(frequency, load, 1e3)
    total_1k = measure.value_at(frequency, total, 1e3)

    emit("code", code, "{:d}")
    emit("load_low_nv", load[0] * 1e9, "{:.2f}")
    emit("load_1k_nv", load_1k * 1e9, "{:.2f}")
    emit("noise_1k_nv", total_1k * 1e9, "{:.2f}")
    emit("noise_int_uv",
         measure.integrated_noise(frequency, total, BAND_LOW, BAND_HIGH) * 1e6, "{:.3f}")
    return 0


if __name__ == "__main__":
    bench.run(main)
