"""SNDR bench figures from the captured codes"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mouflon import capture, measure  # noqa: E402

SIGNAL_BIN = 31
COMPARATORS = 6


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading captures in {run_dir}")

    # codes as registered at the next clock edge
    # A captured output between the logic levels is a capture failure of the circuit, so it
    # counts as a mismatch and an undecided bit instead of stopping the measurement.
    outputs = capture.read_bits(run_dir / "capture.txt", vdd, mid_level_undecided=True)
    if outputs.codes.size != 64:
        raise SystemExit(f"expected 64 captured codes, read {outputs.codes.size}")

    # decisions held in the stages at the end of each conversion
    decisions = capture.read_bits(run_dir / "decision.txt", vdd, mid_level_undecided=True)
    mismatches = int(np.count_nonzero(decisions.codes != outputs.codes))
    mismatches += int(np.count_nonzero(decisions.decided != outputs.decided))
    mismatches += outputs.mid_levels
    undecided = int(np.count_nonzero(~outputs.decided))

    # spectrum of the 64 codes
    result = measure.spectrum(outputs.codes - outputs.codes.mean(), signal_bin=SIGNAL_BIN)

    # DAC common mode at each comparator's start, against the input common mode
    cm_table = capture.read_rows(run_dir / "cm.txt", columns=1 + COMPARATORS)
    starts = cm_table[:, 1:]
    started = starts >= 0
    if not np.any(started):
        raise SystemExit("no comparator started in any conversion")
    drop_mv = np.where(started, 1e3 * ((vdd - 0.2) - starts), -np.inf)

    print(f"codes: {' '.join(str(code) for code in outputs.codes)}")
    for index in range(COMPARATORS):
        stage = COMPARATORS - 1 - index
        if np.any(started[:, index]):
            print(f"dac_cm_drop{stage}_mv = {drop_mv[:, index].max():.2f}")
    print(f"dac_cm_drop_max_mv = {drop_mv.max():.2f}")
    print(f"missing_starts = {int(np.count_nonzero(~started))}")
    print(f"capture_mismatches = {mismatches}")
    print(f"undecided_bits = {undecided}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"enob_bits = {result.enob_bits:.3f}")


if __name__ == "__main__":
    main()
