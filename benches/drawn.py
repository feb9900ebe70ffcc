#!/usr/bin/env python3
"""Drawn bench: the extracted interpolator and fine mux alone, one ring interval at 500 MHz.

Two ideal phases T/16 apart go through copies of the coarse mux's output stage (second-level
tri-state and bus driver, with the leading output's load) into the string. Eight copies of the
string and fine mux run side by side in one deck, copy k holding fine code k, each into an
output buffer and the clk_out load. The rising clk_out edges give the seven steps from tap 0 to
tap 7, and the eighth step is T/16 less the span from tap 0 to tap 7.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402

# The row is read at 500 MHz. DRAWN_MHZ runs the same bench at another frequency, outside CI.
PERIOD = 1e-6 / float(os.environ.get("DRAWN_MHZ", "500"))
INTERVAL = PERIOD / 16
STEP = PERIOD / 128
TAPS = 8
CYCLES = 4
START = 0.3e-9
EDGE = 80e-12
CLK_LOAD = "200f"

# Leading output of the coarse mux as drawn in coarsemux_pick, for the lagging one too
LEAD_WIRE = "5f"


def phase_source(name, node, delay, vdd):
    """Square wave at PERIOD, rising at START + delay, as a PWL of CYCLES + 1 periods."""
    points = [(0.0, 0.0)]
    for cycle in range(CYCLES + 1):
        t = START + delay + cycle * PERIOD
        points += [(t, 0.0), (t + EDGE, vdd), (t + PERIOD / 2, vdd), (t + PERIOD / 2 + EDGE, 0.0)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def deck(corner):
    lines = [
        "* drawn interpolator and fine mux, eight fine codes held",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "analog" / "coarsemux.spice"}"',
        f'.include "{ROOT / "analog" / "outbuf.spice"}"',
        f"vdd vdd 0 {corner.vdd:g}",
        phase_source("vlead", "phlead", 0.0, corner.vdd),
        phase_source("vlag", "phlag", INTERVAL, corner.vdd),
    ]

    for code in range(TAPS):
        taps = " ".join(f"t{code}_{k}" for k in range(TAPS))
        fine = " ".join("vdd" if k == code else "0" for k in range(TAPS))
        lines.append(f"* fine code {code}")
        for end in ("lead", "lag"):
            lines += [
                f"xgroup{end}{code} ph{end} vdd 0 bus{end}{code} vdd 0 coarsemux_tristate2",
                f"xdrive{end}{code} bus{end}{code} {end}{code} vdd 0 coarsemux_busdrive",
                f"xload{end}{code} {end}{code} load{end}{code} vdd 0 coarsemux_inv1",
                f"cwire{end}{code} {end}{code} 0 {LEAD_WIRE}",
            ]
        lines += [
            f"xstring{code} lead{code} lag{code} {taps} vdd 0 interpolator",
            f"xfine{code} {taps} {fine} fine{code} vdd 0 finemux",
            f"xout{code} fine{code} clk{code} vdd 0 outbuf",
            f"cclk{code} clk{code} 0 {CLK_LOAD}",
        ]

    vectors = [f"v(clk{code})" for code in range(TAPS)]
    stop = START + CYCLES * PERIOD
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.4e} 0 5p",
        f"wrdata drawn.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors, stop


def settled_edges(t, waves, vdd, stop):
    """Rising clk_out edge of each code in the last settled cycle, code 0's edge first, each
    taken as the first rise after code 0's edge less a quarter interval."""
    rises = [measure.crossings(t, wave, vdd / 2, "rise") for wave in waves]
    first = rises[0][rises[0] < stop - PERIOD / 4]
    if first.size < 3:
        raise spice.BenchError(f"code 0 has {first.size} rising clk_out edges, not three or more")
    edges = [first[-1]]
    for code, times in enumerate(rises[1:], start=1):
        later = times[times > first[-1] - INTERVAL / 4]
        if later.size == 0:
            raise spice.BenchError(f"code {code} has no rising clk_out edge after code 0's last")
        edges.append(later[0])
    return np.array(edges)


def fine_steps(edges_ps, interval_ps):
    """The eight steps of one interval from the clk_out edges at codes 0 to 7, and the largest
    deviation from interval / 8. The eighth step is the interval less the span from tap 0 to tap 7."""
    edges = np.asarray(edges_ps, dtype=float)
    if edges.shape != (TAPS,) or not np.all(np.isfinite(edges)):
        raise ValueError(f"need {TAPS} finite edge times")
    if not interval_ps > 0:
        raise ValueError("the interval must be positive")
    steps = np.append(np.diff(edges), interval_ps - (edges[-1] - edges[0]))
    error = np.max(np.abs(steps - interval_ps / TAPS))
    return steps, float(error)


def main():
    spice.lower_priority()
    corner = spice.Corner.from_env()
    text, vectors, stop = deck(corner)

    spice.run(text, "drawn", corner.dir)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    wave = spice.read_wrdata(Path(corner.dir) / "drawn.txt", vectors)
    edges = settled_edges(wave["time"], [wave[v] for v in vectors], corner.vdd, stop)
    steps, error = fine_steps(edges * 1e12, INTERVAL * 1e12)

    spice.emit("step_error_max_ps", error)
    for index, step in enumerate(steps, start=1):
        spice.emit(f"step{index}_ps", step)
    spice.emit("span_ps", (edges[-1] - edges[0]) * 1e12)
    own = resource.getrusage(resource.RUSAGE_SELF)
    spice.emit("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"drawn bench failed: {error}", file=sys.stderr)
        sys.exit(1)
