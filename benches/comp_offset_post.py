"""Comparator offset from the comp_offset deck's decisions"""

import os
import sys
from pathlib import Path

import numpy as np

# run from the project root as a plain script, so put the root on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mouflon import offset, waveform  # noqa: E402

HOLD_READ = 20e-12
DECISION_READ = 30e-12
MAX_WIDTH = 1e-3
START_CYCLES = 2




def cycle_records(waves):
    """Held differential input before each clock rise and the decision before the next fall."""
    time = waves["time"]
    vdd = float(np.median(waves["v(vdd)"]))
    rises = offset.crossings(time, waves["v(clk)"], vdd / 2, rising=True)
    falls = offset.crossings(time, waves["v(clk)"], vdd / 2, rising=False)
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count < START_CYCLES + 3:
        raise ValueError("fewer than three comparator clock cycles in the run")
    # drop the cycles that start from the operating point
    rises, falls = rises[START_CYCLES:count], falls[START_CYCLES:count]

    # read the held input before the clock and the decision before reset
    held_p = np.interp(rises - HOLD_READ, time, waves["v(dac_p)"])
    held_n = np.interp(rises - HOLD_READ, time, waves["v(dac_n)"])
    decided_p = np.interp(falls - DECISION_READ, time, waves["v(dac_p)"])
    decided_n = np.interp(falls - DECISION_READ, time, waves["v(dac_n)"])
    votes = offset.decisions(
        np.interp(falls - DECISION_READ, time, waves["v(outp)"]),
        np.interp(falls - DECISION_READ, time, waves["v(outn)"]),
        vdd,
    )
    return {
        "vdd": vdd,
        "input": held_p - held_n,
        "held_cm": (held_p + held_n) / 2,
        "evaluation_cm_drop": (held_p + held_n) / 2 - (decided_p + decided_n) / 2,
        "votes": votes,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading comparator decisions in {folder}", file=sys.stderr)
    records = cycle_records(waveform.read_named_table(folder / "decisions.txt"))
    letters = "".join({-1: "N", 0: "-", 1: "P"}[vote] for vote in records["votes"])
    print(f"{records['votes'].size} decisions: {letters}", file=sys.stderr)

    trip = offset.trip_point(records["input"], records["votes"], MAX_WIDTH)
    print(f"offset_mv = {trip.offset * 1e3:.4g}")
    print(f"transition_mv = {trip.width * 1e3:.4g}")
    print(f"ramp_step_mv = {trip.step * 1e3:.4g}")
    print(f"held_cm_v = {np.mean(records['held_cm']):.4g}")
    print(f"evaluation_cm_drop_mv = {np.mean(records['evaluation_cm_drop']) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"comp_offset: {error}", file=sys.stderr)
        sys.exit(1)
