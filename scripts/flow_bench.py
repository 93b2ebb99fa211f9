#!/usr/bin/env python3
"""Take the controller through the stock OpenROAD flow on sky130hd and print its timing and violations."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = "sky130hd/hound_ctrl/base"
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]


def fail(message):
    print(f"flow_bench: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_metric(path, key, kind):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if key not in metrics:
        fail(f"{path} has no {key}")
    try:
        value = kind(metrics[key])
    except (TypeError, ValueError):
        fail(f"{path}: {key} is {metrics[key]!r}, not a number")
    # OpenSTA reports 1e30 for a slack with no timed path
    if not math.isfinite(value) or abs(value) >= 1e29:
        fail(f"{path}: {key} is {value}, so nothing was timed")
    return value


def read_drc_count(reports):
    database = reports / "6_drc.lyrdb"
    count_file = reports / "6_drc_count.rpt"
    if not database.is_file() or "<report-database>" not in database.read_text(errors="replace"):
        fail(f"KLayout wrote no DRC database at {database}")
    try:
        return int(count_file.read_text().strip())
    except (OSError, ValueError) as error:
        fail(f"cannot read the DRC count in {count_file}: {error}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"

    # Yosys's abc can hang under a long TMPDIR when TERM is unset, as under signoff, so the flow gets /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=2", "finish", "drc"]
    try:
        with log.open("w") as output:
            result = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"cannot run the flow: {error}")
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        fail(f"the flow exited with {result.returncode}, see {log}:\n{tail}")

    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    setup = read_metric(logs / "6_report.json", "finish__timing__setup__ws", float)
    hold = read_metric(logs / "6_report.json", "finish__timing__hold__ws", float)
    route_errors = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors", int)
    antenna_nets = read_metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets", int)
    drc_markers = read_drc_count(reports)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {route_errors + antenna_nets + drc_markers}")


if __name__ == "__main__":
    main()
