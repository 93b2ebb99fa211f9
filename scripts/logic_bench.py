#!/usr/bin/env python3
"""Compile and run the controller's Icarus testbench, then print its two figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/hound_ctrl.sv", "rtl/hound_ctrl_tb.sv"]
FIGURES = ["failures", "unknown_outputs"]


def fail(message):
    print(f"logic_bench: error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "hound_ctrl_tb.vvp"
    log = work / "logic.log"

    compile_command = ["iverilog", "-g2012", "-Wall", "-s", "hound_ctrl_tb", "-o", str(image)]
    compile_command += [str(ROOT / source) for source in SOURCES]
    try:
        result = subprocess.run(compile_command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"cannot run iverilog: {error}")
    if result.returncode != 0:
        fail(f"iverilog failed:\n{result.stdout}{result.stderr}")

    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"cannot run vvp: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"vvp exited with {result.returncode}, see {log}")

    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            fail(f"the testbench printed {name} {len(found)} times, see {log}")
        values[name] = int(found[0])
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
