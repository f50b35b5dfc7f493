# =============================================================================
# flow.py      Stock OpenROAD flow and corner timing of the trim logic
# =============================================================================

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO_ROOT))

from lazref.flow_report import (FlowReportError, parse_corner_timing,  # noqa: E402
                                route_violations, worst_derate_pct)

DESIGN      = "lazref_trim_calc"
PLATFORM    = "sky130hd"
FLOW_CONFIG = REPO_ROOT / "flow" / "config.mk"
SDC         = REPO_ROOT / "flow" / "constraint.sdc"
TIMING_TCL  = REPO_ROOT / "flow" / "time_corner.tcl"
NUM_CORES   = 2

# Same Liberty files as CORNERS in the flow configuration
CORNER_LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(RuntimeError):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise FlowError(f"{name} is not a folder: {value}")
    return path


def run_logged(command, log_path, cwd, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log_path).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, "
                        f"log {log_path}:\n{tail}")


# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

def run_flow(work, flow_home):
    if shutil.which("make") is None or shutil.which("openroad") is None:
        raise FlowError("make or openroad not found on PATH")

    env = dict(os.environ, NUM_CORES=str(NUM_CORES), TMPDIR="/tmp",
               FLOW_HOME=str(flow_home))
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW_CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}"]
    run_logged(command, work / "flow.log", work, env)


def time_corner(work, corner, liberty):
    results = work / "results" / PLATFORM / DESIGN / "base"
    inputs = {
        "TIMING_LIBERTY": liberty,
        "TIMING_ODB":     results / "6_final.odb",
        "TIMING_SDC":     SDC,
        "TIMING_SPEF":    results / "6_final.spef",
    }
    for path in inputs.values():
        if not Path(path).is_file():
            raise FlowError(f"missing {path}")

    env = dict(os.environ, **{key: str(value) for key, value in inputs.items()})
    log_path = work / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-exit", str(TIMING_TCL)], log_path, work, env)
    return parse_corner_timing(log_path.read_text())


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------

def main():
    try:
        work = environment_path("SIGNOFF_DIR").resolve() / "orfs"
        flow_home = environment_path("FLOW_HOME").resolve()
        liberty_dir = environment_path("PDK_ROOT") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        began = time.monotonic()
        run_flow(work, flow_home)
        flow_minutes = (time.monotonic() - began) / 60.0

        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")

        timing = {corner: time_corner(work, corner, liberty_dir / name)
                  for corner, name in CORNER_LIBERTY.items()}
    except (FlowError, FlowReportError, OSError) as error:
        print(f"flow error: {error}", file=sys.stderr)
        return 1

    for corner, result in timing.items():
        print(f"setup_slack_{corner}_ns = {result.setup_slack_ns:.4f}")
        print(f"hold_slack_{corner}_ns = {result.hold_slack_ns:.4f}")
    print(f"derate_pct = {worst_derate_pct(list(timing.values())):.2f}")
    print(f"route_violations = {violations}")
    print(f"flow_minutes = {flow_minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
