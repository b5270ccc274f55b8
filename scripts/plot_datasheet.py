#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mouflon import measure, model  # noqa: E402

CORNERS = ("slow_cold", "slow_hot", "tt", "fast_hot")
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
LINEARITY_DRAWS = 200
LINEARITY_SEED = 2039  # the model bench's own draws


def run_figures(folder):
    """Figures printed as 'name = value' in one run folder's deck and post logs."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures


def plot_corners(bench_folder, out):
    """SNDR and full scale of the sndr bench at each corner."""
    sndr, full_scale, names = [], [], []
    for corner in CORNERS:
        folder = bench_folder / corner
        figures = run_figures(folder)
        for name in ("sndr_db", "full_scale_vpp"):
            if name not in figures:
                raise SystemExit(f"no {name} in {folder}")
        print(f"{corner}: SNDR {figures['sndr_db']:.2f} dB, full scale {figures['full_scale_vpp']:.3f} Vpp")
        names.append(corner)
        sndr.append(figures["sndr_db"])
        full_scale.append(figures["full_scale_vpp"])

    # draw both against corner, limits dashed
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 2.8), dpi=100)
    position = np.arange(len(names))
    left.bar(position, sndr, color="tab:blue")
    left.axhline(30, color="k", linestyle="--", linewidth=1)
    left.set_ylim(25, 40)
    left.set_ylabel("SNDR (dB)")
    right.bar(position, full_scale, color="tab:green")
    right.axhline(0.6, color="k", linestyle="--", linewidth=1)
    right.set_ylim(0.4, 0.7)
    right.set_ylabel("full scale (Vpp, differential)")
    for axes in (left, right):
        axes.set_xticks(position, names, fontsize=8)
        axes.grid(axis="y", alpha=0.3)
    figure.suptitle("sndr bench, extracted CIC array, nominal devices", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def plot_linearity(parameter_file, out):
    """DNL and INL of the model's mismatch draws, code by code."""
    params = model.load_parameters(parameter_file)
    rng = np.random.default_rng(LINEARITY_SEED)
    converters = model.draw_converters(params, LINEARITY_DRAWS, rng)
    levels = model.transition_levels(params, converters)
    results = [measure.dnl_inl_transitions(row) for row in levels]
    dnl = np.array([result.dnl_lsb for result in results])
    inl = np.array([result.inl_lsb for result in results])
    worst = model.worst_per_draw(dnl)
    typical = int(np.argsort(worst)[worst.size // 2])
    print(f"{LINEARITY_DRAWS} draws at {params['corner']}: |DNL| p95 "
          f"{model.percentile_over_draws(worst, 95):.3f} LSB")

    # the 95th percentile of |value| per code, and the median draw
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for row, (values, name) in enumerate(((dnl, "DNL"), (inl, "INL"))):
        codes = np.flatnonzero(np.all(np.isfinite(values), axis=0))
        envelope = np.percentile(np.abs(values[:, codes]), 95, axis=0)
        axes[row].fill_between(codes, -envelope, envelope, color="tab:blue", alpha=0.25,
                               label="95th percentile of |value|")
        axes[row].plot(codes, values[typical, codes], color="tab:blue", linewidth=1,
                       label="median draw")
        axes[row].set_ylabel(f"{name} (LSB)")
        axes[row].grid(alpha=0.3)
    axes[0].legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"model, {params['corner']}, {LINEARITY_DRAWS} mismatch draws", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners", help="SNDR and full scale against corner")
    corners.add_argument("bench_folder", type=Path, help="the sndr bench's folder, one subfolder a corner")
    corners.add_argument("--out", type=Path, required=True)
    linearity = commands.add_parser("linearity", help="the model's DNL and INL")
    linearity.add_argument("parameters", type=Path, help="model_parameters.json of a model run")
    linearity.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    if args.command == "corners":
        plot_corners(args.bench_folder, args.out)
    else:
        plot_linearity(args.parameters, args.out)


if __name__ == "__main__":
    main()
