#!/usr/bin/env python3
"""Select window bench: the live selector crosses every interval boundary up and down at the
corner's edge of the frequency range (600 MHz at slow, 400 MHz at fast)."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import rawfile  # noqa: E402
import selector  # noqa: E402
import spice  # noqa: E402
import windowmeasure  # noqa: E402

# The select window narrows with the period at the slow corner and the fixed gate delays shrink
# most at the fast corner, so each corner runs at the end of the range that is hardest for it.
# Other corners and conditions take WINDOW_MHZ.
CORNER_MHZ = {"slow": 600, "fast": 400}

PROBES = ([f"v(ph{k})" for k in range(16)]
          + [f"v(xsel.xcoarse.{kind}{bar}{m})" for kind in ("member", "group") for bar in ("", "bar")
             for m in range(4)]
          + [f"v(xsel.fsel{f})" for f in range(8)]
          + ["v(xsel.xcoarse.clkc)", "v(xsel.xcoarse.clkf)", "v(xsel.lead)", "v(xsel.lag)",
             "v(xsel.tap0)", "v(xsel.tap7)"]
          + [f"v(xsel.xcoarse.{node})" for node in ("clockbar", "xclock.cpbuf", "xclock.c1p", "xclock.c1n",
                                                    "xclock.c2p", "xclock.c2n", "xclock.clkcbar",
                                                    "xclock.lagbar", "xclock.lagbuf", "xclock.f1p",
                                                    "xclock.f1n", "xclock.clkfbar")])


def target_mhz(corner, override):
    if override:
        return float(override)
    if corner.name not in CORNER_MHZ:
        raise spice.BenchError(f"no window frequency for corner {corner.name}")
    return float(CORNER_MHZ[corner.name])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--boundaries", type=int, default=16, help="interval boundaries to cross each way")
    parser.add_argument("--probe", action="store_true", help="also save the phases, select lines and clocks")
    arguments = parser.parse_args()

    corner = spice.Corner.from_env()
    spice.lower_priority()
    target = target_mhz(corner, os.environ.get("WINDOW_MHZ")) * 1e6
    runs = selector.Runs(corner)
    band, vctrl, state, wave = selector.find_operating_point(corner, runs, target)
    period, first_fall, frequency = selector.settled(corner, wave)
    spice.emit("window_mhz", frequency / 1e6)
    spice.emit("tuning_cpu_s", sum(runs.cpu))

    # walks up and down, side by side from one ring state
    walks = {direction: windowmeasure.boundary_walk(direction, arguments.boundaries) for direction in ("up", "down")}
    saves = PROBES if arguments.probe else ()
    runs.run_side_by_side([selector.walk_deck(corner, band, vctrl, state, period, first_fall, units,
                                              f"window_{direction}", saves)
                           for direction, units in walks.items()])

    steps, moves_worst, pulses, shortest, resets, powers, rows = [], [], [], [], [], [], []
    duty, pulse_changes = [], []
    for direction, units in walks.items():
        result = selector.read_walk(corner, units, f"window_{direction}", pulses=True)
        ring = result["ring"]
        moves = windowmeasure.change_moves(result["edges"], result["groups"], ring)
        steps += list(windowmeasure.boundary_steps(units, moves) / (ring / windowmeasure.CODES))
        moves_worst.append(windowmeasure.window_edge_move(units, moves) / (ring / windowmeasure.CODES))
        pulses.append(result["min_pulse"] / ring)
        shortest.append(result["min_pulse"])
        resets.append(result["reset_ok"])
        powers.append(result["power"])
        duty.append(result["duty"])
        pulse_changes.append(result["pulse_changes"] / (ring / windowmeasure.CODES))
        kinds = windowmeasure.changes(units)
        rows += [f"{direction} {before % 128} {after % 128} {kind} {move * 1e12:.3f}\n"
                 for before, after, kind, move in zip(units[:-1], units[1:], kinds, moves)]

    spice.emit("window_min_pulse_pct", min(pulses) * 100)
    spice.emit("window_edge_move_steps", max(moves_worst))
    spice.emit("window_step_min_steps", min(steps))
    spice.emit("window_step_max_steps", max(steps))
    duty_min, duty_max = windowmeasure.duty_extremes(*duty)
    spice.emit("window_duty_min_pct", duty_min * 100)
    spice.emit("window_duty_max_pct", duty_max * 100)
    spice.emit("window_pulse_change_max_steps", windowmeasure.worst_magnitude(*pulse_changes))
    spice.emit("window_min_pulse_ps", min(shortest) * 1e12)
    spice.emit("window_reset_start_ok", int(all(resets)))
    spice.emit("window_selector_power_mw", float(np.mean(powers)) * 1e3)
    (Path(corner.dir) / "boundary_steps.txt").write_text("walk from to kind move_ps\n" + "".join(rows))

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)
    spice.emit("longest_run_cpu_s", runs.longest())


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, rawfile.RawError, ValueError) as error:
        print(f"window bench failed: {error}", file=sys.stderr)
        sys.exit(1)
