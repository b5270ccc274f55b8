"""Offset share of each comparator device pair"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# kit mismatch per device, delvto in V*um and factuo as a fraction*um, dl and dw in m
MISMATCH = {
    "nmos": {"delvto": 3.9e-3, "factuo": 0.005, "dl": 2e-9, "dw": 4e-9},
    "pmos": {"delvto": 2.2e-3, "factuo": 0.0033, "dl": 2e-9, "dw": 4e-9},
}
GATE_SHIFT = 5e-3
LENGTH_SHIFT = 10e-9
WIDTH_SCALE = 1.05
DEVICES = ["XMinp", "XMhold_p", "XMlatch_pp", "XMlatch_np", "XMreset_n"]


def size(text):
    scale = {"u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]]


def device_line(cells, name):
    match = re.search(rf"^{name} .*$", cells, flags=re.MULTILINE)
    if not match:
        raise ValueError(f"{name} is not in the comparator")
    return match.group(0)


def perturbed(cells, name, kind):
    """Cells text with one device moved by a known amount."""
    line = device_line(cells, name)
    fields = line.split()
    if kind == "gate":
        fields[2] = f"{fields[2]}_shifted"
        new = " ".join(fields) + f"\nVshift {fields[2]} {line.split()[2]} {GATE_SHIFT}"
    elif kind == "length":
        new = re.sub(r" l=(\S+)", lambda m: f" l={size(m.group(1)) + LENGTH_SHIFT:.6g}", line)
    elif kind == "width":
        new = re.sub(r" w=(\S+)", lambda m: f" w={size(m.group(1)) * WIDTH_SCALE:.6g}", line)
    else:
        raise ValueError(kind)
    return cells.replace(line, new)


def offset_of(folder):
    """Run the deck in folder and read offset_mv from the post script."""
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    post = subprocess.run(
        [sys.executable, str(ROOT / "benches/comp_offset_post.py")],
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    values = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, flags=re.MULTILINE))
    if post.returncode != 0 or "offset_mv" not in values:
        raise RuntimeError(f"no offset in {folder}: {post.stderr.strip()}")
    return float(values["offset_mv"])


def device_sigma(cells, name, shifts):
    """Offset sigma in mV that one device's kit mismatch gives, and its parts."""
    fields = dict(re.findall(r" (w|l)=(\S+)", device_line(cells, name)))
    width, length = size(fields["w"]), size(fields["l"])
    kind = "pmos" if "pmos" in device_line(cells, name) else "nmos"
    mismatch = MISMATCH[kind]
    area = width * length * 1e12
    width_fraction = math.hypot(mismatch["factuo"] / math.sqrt(area), mismatch["dw"] / width)
    parts = {
        "delvto": shifts["gate"] / GATE_SHIFT * mismatch["delvto"] / math.sqrt(area),
        "dl": shifts["length"] / LENGTH_SHIFT * mismatch["dl"],
        "width": shifts["width"] / (WIDTH_SCALE - 1) * width_fraction,
    }
    return math.sqrt(sum(value**2 for value in parts.values())), parts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cm-drop", default="0")
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--devices", nargs="+", default=DEVICES)
    parser.add_argument("--gate-only", action="store_true", help="print offset per mV of gate shift only")
    arguments = parser.parse_args()

    # nominal run by signoff, to take its deck and cells
    base = ROOT / f"build/shares/{arguments.corner}_{arguments.cm_drop}"
    print(f"nominal comp_offset at {arguments.corner}, cm_drop {arguments.cm_drop}", flush=True)
    subprocess.run(
        ["signoff", "sim", "signoff/mouflon.toml", "comp_offset", "--corner", arguments.corner,
         "--samples", "0", "--at", f"cm_drop={arguments.cm_drop}", "--out", str(base / "signoff"), "-j", "1"],
        cwd=ROOT, check=True, capture_output=True,
    )
    nominal = next((base / "signoff").rglob("run.sp")).parent
    cells = (nominal / "cells.spice").read_text()
    shutil.copy(base / "signoff/spice/.spiceinit", nominal / ".spiceinit")
    reference = offset_of(nominal)

    # one run per device and kind of shift
    jobs = {}
    kinds = ("gate",) if arguments.gate_only else ("gate", "length", "width")
    for name in arguments.devices:
        for kind in kinds:
            folder = base / f"{name}_{kind}"
            shutil.rmtree(folder, ignore_errors=True)
            shutil.copytree(nominal, folder)
            (folder / "cells.spice").write_text(perturbed(cells, name, kind))
            jobs[(name, kind)] = folder
    print(f"running {len(jobs)} shifted decks, {arguments.j} at a time", flush=True)
    with ThreadPoolExecutor(arguments.j) as pool:
        offsets = dict(zip(jobs, pool.map(offset_of, jobs.values())))

    # scale each shift by the kit's sigma
    print(f"nominal offset {reference:.3f} mV")
    if arguments.gate_only:
        for name in arguments.devices:
            print(f"{name}: {(offsets[(name, 'gate')] - reference) * 1e-3 / GATE_SHIFT:.3f} mV per mV of gate shift")
        return
    print("| Pair | Offset per 1 mV gate shift | Per 1 nm of L | Pair sigma (mV) | delvto | dl | width and factuo |")
    print("|---|---|---|---|---|---|---|")
    total = 0.0
    for name in arguments.devices:
        shifts = {kind: (offsets[(name, kind)] - reference) * 1e-3 for kind in ("gate", "length", "width")}
        sigma, parts = device_sigma(cells, name, shifts)
        pair = math.sqrt(2) * sigma * 1e3
        total += pair**2
        print(
            f"| {name} | {shifts['gate'] / GATE_SHIFT:.3f} | {shifts['length'] / LENGTH_SHIFT * 1e-6:.3f} mV | {pair:.2f} | "
            + " | ".join(f"{math.sqrt(2) * abs(value) * 1e3:.2f}" for value in parts.values())
            + " |"
        )
    print(f"all pairs: {math.sqrt(total):.2f} mV")


if __name__ == "__main__":
    main()
