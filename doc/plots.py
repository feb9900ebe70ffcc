#!/usr/bin/env python3
"""Datasheet plots from the typical model and loop bench runs: tuning curves and lock transient."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"
TT_VDD = 1.8


def newest(pattern):
    found = sorted(ROOT.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"plots: no {pattern}; run the benches first (make check or signoff sim)")
    return found[-1]


TAP_LINE = re.compile(r"^ring_b(\d)_v(\d\d)_mhz = (\S+)$")


def tuning_points(path):
    """Band -> [(tap share of VDD, MHz)] from the ring_bB_vNN_mhz lines of a model bench log."""
    bands = {}
    for line in open(path, errors="replace"):
        match = TAP_LINE.match(line.strip())
        if match:
            bands.setdefault(int(match.group(1)), []).append((int(match.group(2)) / 100, float(match.group(3))))
    if len(bands) != 8 or any(len(points) != 3 for points in bands.values()):
        sys.exit(f"plots: {path} does not hold three taps for each of the eight bands")
    return {band: sorted(points) for band, points in bands.items()}


def tuning_plot(path, vdd, run):
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band, points in sorted(tuning_points(path).items()):
        taps, mhz = zip(*points)
        levels = np.array(taps) * vdd
        curve = np.polyfit(levels, mhz, 2)
        span = np.linspace(levels[0], levels[-1], 40)
        line, = axes.plot(span, np.polyval(curve, span), linewidth=0.8, label=f"band {band}")
        axes.plot(levels, mhz, "o", markersize=3, color=line.get_color())
    axes.axhspan(400, 600, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Ring tuning per band at tt, taps 0.3, 0.5, 0.7 VDD\n(schematic, model bench's block runs, {run})", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "ring_tuning_tt.png")


def lock_plot(path, run):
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
    top.set_title(f"Loop bench settling run at tt: 1 ns start error, {run}\n"
                  "(behavioural oscillator, schematic refbuf, PFD, pump, filter)", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient_tt.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, help="model bench run folder at tt")
    parser.add_argument("--loop", type=Path, help="loop bench run folder at tt")
    parser.add_argument("--run", required=True, help="the runs' commit and command, printed in the titles")
    args = parser.parse_args()
    model = args.model or newest("build/signoff/*/spec/model/tt").resolve()
    loop = args.loop or newest("build/signoff/*/spec/loop/tt").resolve()
    OUT.mkdir(parents=True, exist_ok=True)
    tuning_plot(model / "command.log", TT_VDD, args.run)
    lock_plot(loop / "phase_error.txt", args.run)
    print(f"plots: from {model} and {loop} into {OUT}")


if __name__ == "__main__":
    main()
