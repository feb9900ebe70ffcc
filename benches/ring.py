#!/usr/bin/env python3
"""Ring bench: band edges and overlap, start from a latched state, and band hold over temperature."""

import concurrent.futures
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spice  # noqa: E402

RING = ROOT / "analog" / "ring.spice"

BANDS = 8
TAPS = (0.3, 0.5, 0.7)
WORKERS = 2

# Both selectors' inputs, the 20 fF pin and the wire, on every phase
PHASE_LOAD_F = 60e-15

STARTUP_CYCLES = 3
STEP_CYCLES = 2
SETTLED_CYCLES = 10
SETTLED_SPREAD = 0.02
SETTLED_DRIFT = 0.005

HOLD_TARGETS_HZ = (400e6, 500e6, 600e6)
HOLD_TEMPS = (-40.0, 125.0)
LATCH_TAP = 0.5
LATCH_BREAK_S = 20e-9
STEP_RAMP_S = 200e-12


@dataclass(frozen=True)
class Case:
    band: int
    taps: tuple
    temp: float | None = None
    latched: bool = False

    @property
    def name(self):
        parts = [f"ring_b{self.band}_v" + "".join(f"{round(tap * 100):02d}" for tap in self.taps)]
        if self.temp is not None:
            parts.append(f"t{'m' if self.temp < 0 else ''}{abs(round(self.temp))}")
        if self.latched:
            parts.append("latched")
        return "_".join(parts)


def phase_loads():
    """Load on each phase as the loop sees it, replaced by the real selectors later."""
    return "\n".join(f"Cload{k} ph{k} 0 {PHASE_LOAD_F:.4g}" for k in range(16))


def latched_state(vdd):
    """Both nodes of a stage equal, the level alternating from stage to stage."""
    lines = []
    for stage in range(8):
        level = vdd if stage % 2 == 0 else 0.0
        lines.append(f".ic v(xring.node{stage})={level:.4g} v(xring.node{stage + 8})={level:.4g}")
    return "\n".join(lines)


# A run's length comes from a frequency below the ring's (low) and its step limit, 50 steps a cycle,
# from the middle of that and one above it (high). They only size the run: a run that comes out short is repeated at twice
# the length. The first guesses, for the outer bands, hold at the slow corner. The other runs are
# sized from the outer bands as measured.
STEPS_PER_CYCLE = 50


def design_range(band, tap):
    low = 590e6 / (1 + 0.14 * band) * (0.38 + 1.55 * (tap - 0.3))
    return low, 1.5 * low


def interpolated(outer, band, tap, low=0.9, high=1.15):
    """Range around the frequency read between the outer bands, whose period grows about linearly with band."""
    first, last = outer[0][tap], outer[BANDS - 1][tap]
    period = 1 / first + (1 / last - 1 / first) * band / (BANDS - 1)
    return low / period, high / period


def segments(case, estimates, stretch):
    """Start and end time of each vctrl step and the step limit, from (low, high) frequency estimates."""
    edges, start = [], 0.0
    for index, (low, _) in enumerate(estimates):
        lead = (LATCH_BREAK_S if case.latched else 3e-9) if index == 0 else STEP_RAMP_S
        cycles = (STARTUP_CYCLES if index == 0 else STEP_CYCLES) + SETTLED_CYCLES
        end = start + lead + cycles / low * stretch
        edges.append((start, end))
        start = end
    max_step = 1 / (STEPS_PER_CYCLE * max((low + high) / 2 for low, high in estimates))
    return edges, max_step


def deck(corner, case, estimates, stretch):
    edges, max_step = segments(case, estimates, stretch)
    bits = ["vdd" if (case.band >> index) & 1 else "0" for index in range(3)]
    phases = " ".join(f"ph{k}" for k in range(16))
    levels = [tap * corner.vdd for tap in case.taps]
    if len(levels) == 1:
        control = f"Vctrl vctrl 0 {levels[0]:.6g}"
    else:
        points = [(0.0, levels[0])]
        for (_, end), level in zip(edges[:-1], levels[1:]):
            points += [(end, points[-1][1]), (end + STEP_RAMP_S, level)]
        control = "Vctrl vctrl 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"
    lines = [
        f"* ring bench: band {case.band}, vctrl {' '.join(str(tap) for tap in case.taps)} VDD",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {RING}",
    ]
    if case.temp is not None:
        lines.append(f".temp {case.temp:g}")
    lines += [
        "",
        "* supply through 1 ohm",
        f"Vsupply supply 0 {corner.vdd:g}",
        "Rsupply supply vdd 1",
        "",
        control,
        "",
        f"xring vctrl {' '.join(bits)} {phases} vbp vbn vdd 0 ring",
        "",
        "* phase loads",
        phase_loads(),
        "",
    ]
    if case.latched:
        # Held while the operating point is found, then released
        lines += ["* latched start", latched_state(corner.vdd), ""]
    lines += [
        ".option method=trap reltol=2e-3",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {max_step:.4g} {edges[-1][1]:.4g} 0 {max_step:.4g}",
        f"wrdata {case.name}.dat v(ph0) v(ph8) i(Vsupply)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", edges


def settled_frequency(t, v, level, skip):
    """Mean frequency over the last settled cycles, or None if the ring has not settled."""
    rises = measure.crossings(t, v, level, "rise")
    if rises.size < skip + SETTLED_CYCLES + 1:
        return None
    window = rises[-(SETTLED_CYCLES + 1):]
    periods = np.diff(window)
    if (periods.max() - periods.min()) / periods.mean() > SETTLED_SPREAD:
        return None
    half = SETTLED_CYCLES // 2
    first, second = periods[:half].mean(), periods[half:].mean()
    if abs(first - second) / periods.mean() > SETTLED_DRIFT:
        return None
    return measure.frequency(t, v, level, cycles=SETTLED_CYCLES)


def simulate(corner, case, estimates):
    """Per vctrl step, settled frequency (Hz) and mean supply current (A); None where it never settles."""
    level = corner.vdd / 2
    for stretch in (1, 2):
        text, edges = deck(corner, case, estimates, stretch)
        spice.run(text, case.name, corner.dir, timeout_s=900)
        wave = spice.read_wrdata(Path(corner.dir) / f"{case.name}.dat", ["v(ph0)", "v(ph8)", "i(Vsupply)"])
        t = wave["time"]
        results = []
        for index, (start, end) in enumerate(edges):
            inside = (t >= start) & (t <= end)
            skip = STARTUP_CYCLES if index == 0 else STEP_CYCLES
            f_true = settled_frequency(t[inside], wave["v(ph0)"][inside], level, skip)
            f_comp = settled_frequency(t[inside], wave["v(ph8)"][inside], level, skip)
            if f_true is None or f_comp is None:
                break
            if abs(f_true - f_comp) / f_true > 0.002:
                raise spice.BenchError(f"{case.name}: ph0 at {f_true:.4g} Hz but ph8 at {f_comp:.4g} Hz")
            settled = inside & (t >= end - SETTLED_CYCLES / f_true)
            results.append((f_true, -float(np.mean(wave["i(Vsupply)"][settled]))))
        if len(results) == len(edges):
            return results
    return [(None, None)] * len(edges)


def hold_margin(target, chosen, other):
    """Margin (fraction of target) by which target sits inside the band chosen in one window set, read in the other."""
    holding = [b for b, (low, _, high) in chosen.items() if low <= target <= high]
    if holding:
        band = min(holding, key=lambda b: abs(chosen[b][1] - target))
    else:
        band = min(chosen, key=lambda b: max(chosen[b][0] - target, target - chosen[b][2]))
    low, _, high = other[band]
    return min(target - low, high - target) / target, band


def run_all(corner, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(simulate, corner, case, estimates) for case, estimates in jobs}
        return {case: future.result() for case, future in futures.items()}


def main():
    corner = spice.Corner.from_env()
    if not RING.is_file():
        raise spice.BenchError(f"{RING} is missing (the bench must start in the project root)")
    started = time.monotonic()

    # Band table: each band starts from the operating point at the lowest tap, then vctrl steps
    # through the other taps. The outer bands run first and size the rest.
    outer_bands = (0, BANDS - 1)
    first = run_all(corner, [(Case(b, TAPS), [design_range(b, tap) for tap in TAPS]) for b in outer_bands])
    outer = {case.band: dict(zip(TAPS, (f for f, _ in result))) for case, result in first.items()}
    for case, result in first.items():
        if None in outer[case.band].values():
            raise spice.BenchError(f"{case.name}: no settled oscillation from the operating point")

    inner = [Case(b, TAPS) for b in range(1, BANDS - 1)]
    latched = [Case(b, (LATCH_TAP,), latched=True) for b in outer_bands]
    hold_temps = [temp for temp in HOLD_TEMPS if temp != corner.temp]
    hold = [Case(b, TAPS, temp) for temp in hold_temps for b in range(BANDS)]
    jobs = [(case, [interpolated(outer, case.band, tap, 0.85, 1.05) for tap in TAPS]) for case in inner]
    jobs += [(case, [interpolated(outer, case.band, LATCH_TAP)]) for case in latched]
    for case in hold:
        # about 0.06 %/K slower when hotter, and no faster assumed when colder
        scale = min(1.0, 1 - 0.0006 * (case.temp - corner.temp))
        jobs.append((case, [interpolated(outer, case.band, tap, 0.8 * scale, 1.15 * scale) for tap in TAPS]))
    second = run_all(corner, jobs)

    table = {**first, **{case: second[case] for case in inner}}
    windows = {}
    for case, result in table.items():
        frequencies = tuple(f for f, _ in result)
        if None in frequencies:
            raise spice.BenchError(f"{case.name}: no settled oscillation from the operating point")
        windows[case.band] = frequencies

    vdd = corner.vdd
    spice.emit("fmin_mhz", min(w[0] for w in windows.values()) / 1e6)
    spice.emit("fmax_mhz", max(w[2] for w in windows.values()) / 1e6)
    overlaps = [(windows[b + 1][2] - windows[b][0]) / windows[b][0] * 100 for b in range(BANDS - 1)]
    spice.emit("overlap_min_pct", min(overlaps))
    for b in range(BANDS):
        low, mid, high = windows[b]
        spice.emit(f"f03_b{b}_mhz", low / 1e6)
        spice.emit(f"f05_b{b}_mhz", mid / 1e6)
        spice.emit(f"f07_b{b}_mhz", high / 1e6)
        spice.emit(f"kvco_b{b}_mhz_per_v", (high - low) / ((TAPS[-1] - TAPS[0]) * vdd) / 1e6)

    with open(Path(corner.dir) / "tuning.csv", "w") as table_file:
        table_file.write("band,vctrl_v,freq_mhz\n")
        for b in range(BANDS):
            for tap, frequency in zip(TAPS, windows[b]):
                table_file.write(f"{b},{tap * vdd:.4f},{frequency / 1e6:.3f}\n")

    spice.emit("start_latched_ok", sum(second[case][0][0] is not None for case in latched))

    by_temp = {corner.temp: windows}
    for case in hold:
        frequencies = [frequency for frequency, _ in second[case]]
        if None in frequencies:
            raise spice.BenchError(f"{case.name}: no settled oscillation at every tap")
        by_temp.setdefault(case.temp, {})[case.band] = tuple(frequencies)
    cold, hot = (by_temp[temp] for temp in HOLD_TEMPS)
    margins = []
    for target in HOLD_TARGETS_HZ:
        for chosen, other in ((cold, hot), (hot, cold)):
            margin, _ = hold_margin(target, chosen, other)
            margins.append(margin)
    spice.emit("temp_hold_margin_pct", min(margins) * 100)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = len(first) + len(second)
    print(
        f"ring bench at {corner.name}: {runs} runs, {cpu.ru_utime + cpu.ru_stime:.0f} s CPU, "
        f"{time.monotonic() - started:.0f} s wall",
        file=sys.stderr,
    )


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
