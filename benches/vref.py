#!/usr/bin/env python3
# =============================================================================
# vref.py          Trimmed V_REF at 27 C
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lazref import bench
from lazref.bench import emit


def main():
    corner = bench.corner_from_environment()
    code, state = bench.trimmed_state(corner)
    values, _ = bench.operating_point(corner, code, corner.temp, "trimmed", state=state)
    emit("code", code, "{:d}")
    emit("vref_mv", values["vref"] * 1e3)
    return 0


if __name__ == "__main__":
    bench.run(main)
