#!/usr/bin/env python3
"""Solver settings of the sndr bench against a 10 ps reference run."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mouflon import capture  # noqa: E402

CONFIG = "signoff/mouflon.toml"
OUT = ROOT / "build" / "solver"
CORNER = "tt"
VDD = 1.2
FULL_SCALE_TOLERANCE_V = 0.3e-3

# step limit, reltol, chgtol, KLU (1) or Sparse 1.3 (0); the first is the reference
SETTINGS = [
    ("10p", "1e-3", "1e-14", "0"),
    ("20p", "1e-3", "1e-14", "0"),
    ("20p", "1e-3", "1e-14", "1"),
    ("30p", "1e-3", "1e-16", "1"),
]


def label(setting):
    step, reltol, chgtol, klu = setting
    return f"step{step}_reltol{reltol}_chgtol{chgtol}_{'klu' if klu == '1' else 'sparse'}"


def run(setting):
    step, reltol, chgtol, klu = setting
    out = OUT / label(setting)
    command = ["signoff", "sim", CONFIG, "sndr", "--corner", CORNER, "--samples", "0", "-j", "1",
               "--out", str(out), "--at", f"tstep={step}", "--at", f"solver_reltol={reltol}",
               "--at", f"solver_chgtol={chgtol}", "--at", f"solver_klu={klu}"]
    print(f"solver: running {label(setting)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{label(setting)}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{label(setting)} failed; see {OUT / (label(setting) + '.log')}")
    return out


def figures(out):
    """Codes, full scale and ngspice analysis time of one run folder."""
    captures = sorted(out.glob("spec/sndr/*/capture.txt"))
    logs = sorted(out.glob("spec/sndr/*/run.log"))
    if len(captures) != 1 or len(logs) != 1:
        raise SystemExit(f"{out}: expected one capture file and one log")
    codes = capture.read_bits(captures[0], VDD).codes
    try:
        full_scale = capture.printed_figure(logs[0], "full_scale_vpp")
    except ValueError as error:
        raise SystemExit(str(error)) from None
    seconds = re.findall(r"Total analysis time \(seconds\) = (\S+)", logs[0].read_text())
    if not seconds:
        raise SystemExit(f"{logs[0]}: no analysis time")
    return codes, full_scale, max(float(value) for value in seconds)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    print(f"solver: {len(SETTINGS)} sndr runs at {CORNER}, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = list(pool.map(run, SETTINGS))

    reference_codes, reference_scale, _ = figures(folders[0])
    print("| Step | reltol | chgtol | Solver | Analysis time | Full scale | Codes unlike the reference | Agrees |")
    print("|---|---|---|---|---|---|---|---|")
    for setting, folder in zip(SETTINGS, folders):
        codes, scale, seconds = figures(folder)
        unlike = int(np.count_nonzero(codes != reference_codes))
        agrees = unlike == 0 and abs(scale - reference_scale) <= FULL_SCALE_TOLERANCE_V
        step, reltol, chgtol, klu = setting
        solver = "KLU" if klu == "1" else "Sparse 1.3"
        print(f"| {step} | {reltol} | {chgtol} | {solver} | {seconds:.0f} s | {scale:.4f} Vpp | {unlike} of "
              f"{codes.size} | {'yes' if agrees else 'no'} |")


if __name__ == "__main__":
    main()
