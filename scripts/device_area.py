#!/usr/bin/env python3
"""Device area of the blocks outside the drawn array"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# copies of each leaf cell in mouflon_adc
COPIES = {"bootstrap_switch": 2, "comparator": 6, "stage_ctrl": 6, "pulse_gen": 5, "clock_gen": 1}

# a MOS takes its width by its length plus a contacted source and drain
DIFFUSION_UM = 0.6
SIZE = re.compile(r"\b([wl])=([0-9.]+)u\b")


def device_area_um2(line):
    """Drawn area of one device line: MOS W (L + diffusion), cap_cmim and rppd W L."""
    fields = line.split(";")[0].split()
    if not fields or fields[0][0].upper() != "X":
        return 0.0
    sizes = dict(SIZE.findall(line.split(";")[0]))
    if "w" not in sizes or "l" not in sizes:
        return 0.0
    width, length = float(sizes["w"]), float(sizes["l"])
    if "sg13_lv_nmos" in fields or "sg13_lv_pmos" in fields:
        return width * (length + DIFFUSION_UM)
    if "cap_cmim" in fields or "rppd" in fields:
        return width * length
    return 0.0


def main():
    total = 0.0
    for cell, copies in COPIES.items():
        lines = (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
        area = sum(device_area_um2(line) for line in lines)
        if area <= 0:
            sys.exit(f"no devices read in {cell}")
        print(f"{cell}: {area:.1f} um2 a copy, {copies} copies, {copies * area:.1f} um2")
        total += copies * area
    print(f"device_area_um2 = {total:.0f}")


if __name__ == "__main__":
    main()
