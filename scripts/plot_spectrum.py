#!/usr/bin/env python3
"""Output spectrum of an sndr run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mouflon import measure  # noqa: E402

SIGNAL_BIN = 31
CONVERSIONS = 64


def registered_codes(post_log):
    """The output register's codes that the sndr post script printed ('codes: c1 c2 ...')."""
    lines = [line for line in post_log.read_text().splitlines() if line.startswith("codes: ")]
    if len(lines) != 1:
        raise SystemExit(f"{post_log}: expected one 'codes:' line, found {len(lines)}")
    try:
        codes = np.array([int(word) for word in lines[0].split()[1:]])
    except ValueError:
        raise SystemExit(f"{post_log}: a code is not an integer") from None
    if codes.size != CONVERSIONS or codes.min() < 0 or codes.max() > 63:
        raise SystemExit(f"{post_log}: expected {CONVERSIONS} codes from 0 to 63, read {codes.size}")
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", type=Path, help="folder of one sndr run (holds post.log)")
    parser.add_argument("--label", required=True, help="corner and source, printed in the title")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    # the output register's 64 codes, as the post script scored them, and their spectrum
    print(f"reading {args.run_dir / 'post.log'}")
    codes = registered_codes(args.run_dir / "post.log")
    result = measure.spectrum(codes - codes.mean(), signal_bin=SIGNAL_BIN)
    power_dbfs = 10 * np.log10(np.maximum(result.power, 1e-20) / (32.0**2 / 2))

    # plot against frequency in units of the clock
    frequency = np.arange(power_dbfs.size) / codes.size
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequency[1:], -90, power_dbfs[1:], linewidth=1.5)
    axes.set_ylim(-90, 0)
    axes.set_xlim(0, 0.5)
    axes.set_xlabel("frequency / f_clk")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(
        f"{args.label}: SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB, 64 points"
    )
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
