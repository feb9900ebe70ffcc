#!/usr/bin/env python3
"""Datasheet plots from the typical ring and loop bench runs: tuning curves and lock transient."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"


def newest(pattern):
    found = sorted(ROOT.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"plots: no {pattern}; run the benches first (make check or signoff sim)")
    return found[-1]


def tuning_plot(path):
    rows = list(csv.DictReader(open(path)))
    if not rows:
        sys.exit(f"plots: {path} is empty")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((float(row["vctrl_v"]), float(row["freq_mhz"]))
                        for row in rows if int(row["band"]) == band)
        x, y = zip(*points)
        axes.plot(x, y, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(400, 600, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning per band at tt (schematic, ring bench)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "ring_tuning_tt.png")


def lock_plot(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3:
        sys.exit(f"plots: {path} is not time, phase error, vctrl")
    time_us = data[:, 0] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.8), dpi=100)
    top.plot(time_us, data[:, 1] * 1e12, marker=".", markersize=2, linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    top.grid(True, linewidth=0.3)
    bottom.plot(time_us, data[:, 2], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    top.set_title("Loop bench settling run at tt: 1 ns start error\n(behavioural oscillator, schematic refbuf, PFD, pump, filter)", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient_tt.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ring", type=Path, help="ring bench run folder at tt")
    parser.add_argument("--loop", type=Path, help="loop bench run folder at tt")
    args = parser.parse_args()
    ring = args.ring or newest("build/signoff/*/spec/ring/tt").resolve()
    loop = args.loop or newest("build/signoff/*/spec/loop/tt").resolve()
    OUT.mkdir(parents=True, exist_ok=True)
    tuning_plot(ring / "tuning.csv")
    lock_plot(loop / "phase_error.txt")
    print(f"plots: from {ring} and {loop} into {OUT}")


if __name__ == "__main__":
    main()
