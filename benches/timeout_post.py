"""Timed-out conversions against the reference decisions"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mouflon.waveform import Waveforms, read_names  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 1e-9
STAGES = range(5, -1, -1)


def decisions(waves, number, half):
    """Held decisions (stage: bit or None) at the end of one conversion, and its end time."""
    edge = waves.first("clk", half, "rise", FIRST_EDGE + number * PERIOD - 0.2e-9)
    if edge is None:
        raise SystemExit(f"error: no clock edge {number}")
    fall = waves.first("track", half, "fall", edge, edge + PERIOD)
    end = waves.first("track", half, "rise", fall, edge + PERIOD) if fall is not None else None
    if end is None:
        raise SystemExit(f"error: conversion {number} did not start and end")
    index = waves.time.searchsorted(end)
    held = {}
    for stage in STAGES:
        decided = waves[f"valid{stage}"][index] > half
        held[stage] = int(waves[f"qp{stage}"][index] > half) if decided else None
    return held, edge, end


def overlapping_clocks(waves, start, stop, half):
    """Comparator clocks that rise while another comparator's clock is high."""
    count = 0
    for stage in STAGES:
        for rise in waves.crossings(f"clk{stage}", half, "rise", start, stop):
            index = min(waves.time.searchsorted(rise + 5e-12), waves.time.size - 1)
            count += sum(waves[f"clk{other}"][index] > half for other in STAGES if other != stage)
    return count


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading traces in {run_dir}")
    reference = Waveforms(run_dir / "reference.txt", read_names(run_dir / "reference_names.txt"))
    short = Waveforms(run_dir / "short.txt", read_names(run_dir / "short_names.txt"))
    half = float(reference["vdd"][0]) / 2

    # reference code from conversions 1 and 2 with the normal clock
    expected, _, _ = decisions(reference, 1, half)
    again, _, _ = decisions(reference, 2, half)
    if expected != again or None in expected.values():
        raise SystemExit(f"error: reference conversions disagree or are incomplete: {expected} {again}")
    print("reference bits " + "".join(str(expected[stage]) for stage in STAGES))

    wrong = overlaps = timeouts = decided_bits = 0
    for number in range(1, 5):
        held, edge, end = decisions(short, number, half)
        overlaps += overlapping_clocks(short, edge, end, half)
        timeouts += None in held.values()
        for stage, bit in held.items():
            if bit is not None:
                decided_bits += 1
                wrong += bit != expected[stage]
        print(f"conversion {number}: ended {1e9 * (end - edge):.3f} ns after the edge, bits "
              + "".join("-" if held[stage] is None else str(held[stage]) for stage in STAGES))
    if timeouts == 0:
        raise SystemExit("error: no conversion was ended by the timeout")
    print(f"timed_out_conversions = {timeouts}")
    print(f"decided_bits = {decided_bits}")
    print(f"timeout_wrong_bits = {wrong}")
    print(f"timeout_overlapping_clocks = {overlaps}")


if __name__ == "__main__":
    main()
