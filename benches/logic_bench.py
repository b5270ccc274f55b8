#!/usr/bin/env python3
"""Icarus testbenches of the output logic sar_out"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_out.sv"
TIMEOUT_S = 300

# testbench, figure that it prints
BENCHES = [
    (ROOT / "tests" / "logic" / "sar_out_tb.sv", "failures"),
    (ROOT / "tests" / "logic" / "sar_out_reset_tb.sv", "reset_unknowns"),
]


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"error: {what} timed out after {TIMEOUT_S} s")
    sys.stderr.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"error: {what} failed with exit code {result.returncode}")
    return result.stdout


def simulate(work, bench, figure):
    image = work / f"{bench.stem}.vvp"
    progress(f"compiling {bench.name}")
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(bench)], f"iverilog on {bench.name}")
    progress(f"running {bench.name}")
    output = run(["vvp", "-n", str(image)], f"vvp on {bench.name}")
    matches = re.findall(rf"^{figure} = (\d+)\s*$", output, re.MULTILINE)
    if len(matches) != 1:
        raise SystemExit(f"error: {bench.name} printed {len(matches)} '{figure} = N' lines")
    return int(matches[0])


def main():
    # check the tools first
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"error: {tool} is not on PATH")

    # work in the run folder, or in a temporary one outside signoff
    run_dir = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="logic_bench_") as scratch:
        work = Path(run_dir) if run_dir else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        figures = [(figure, simulate(work, bench, figure)) for bench, figure in BENCHES]

    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
