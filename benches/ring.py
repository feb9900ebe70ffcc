#!/usr/bin/env python3
"""Ring bench: tuning table with local slopes and gain-trim codes, start from a latched state, band
hold over temperature, and the pole of the vctrl-to-frequency response."""

import concurrent.futures
import math
import multiprocessing
import resource
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import ringmeasure  # noqa: E402
import spice  # noqa: E402

RING = ROOT / "analog" / "ring.spice"

BANDS = 8
TAPS = (0.3, 0.5, 0.7)
STAIRCASE = (0.3, 0.4, 0.5, 0.6, 0.7)
WORKERS = 2

# Both selectors' inputs, the 20 fF pin and the wire, on every phase
PHASE_LOAD_F = 60e-15
# Select clocks of the live selector: replica delay cells with their band banks on vbp and vbn,
# as many as coarsemux's selectclock holds (two for the coarse clock, one for the fine clock)
SELECT_CLOCK_CELLS = 3
CONTROL_SOURCE_OHM = 50

# Run timing. A 0.1 VDD step settles to within 0.1 % of the frequency in about 4 ns at 27 C; the
# bias rings a little longer at -40 C.
START_S = 6e-9
SETTLE_S = 6e-9
MEASURE_CYCLES = 4
STEP_RAMP_S = 200e-12
STEPS_PER_CYCLE = 50
SETTLED_SPREAD = 0.01
SETTLED_DRIFT = 0.002

LATCH_TAP = 0.5
LATCH_BREAK_S = 30e-9

HOLD_TARGETS_HZ = (400e6, 500e6, 600e6)
HOLD_TEMPS = (-40.0, 125.0)
# Largest move of a band's mid frequency between -40 C and 125 C that the hold runs allow for
HOLD_DRIFT = 0.1

TRIM_RATIOS = (8, 10, 12)
REF_HZ = 50e6

POLE_TARGET_HZ = 500e6
POLE_STEP_V = 0.03
POLE_EDGE_S = 100e-12
POLE_SETTLE_S = 20e-9
POLE_AFTER_S = 25e-9
POLE_STEPS_PER_CYCLE = 100
POLE_DELAY_RANGE_S = (0.0, 3e-9)

# First guesses (Hz) of band 0 and band 7 at 0.3 and 0.7 VDD for each process. They only size the
# runs; a run too short to settle is repeated at twice the length.
GUESS_HZ = {
    "tt": {0: (590e6, 820e6), BANDS - 1: (255e6, 373e6)},
    "ss": {0: (480e6, 640e6), BANDS - 1: (205e6, 300e6)},
    "ff": {0: (730e6, 1100e6), BANDS - 1: (350e6, 550e6)},
}


@dataclass(frozen=True)
class Case:
    kind: str
    band: int
    levels: tuple
    estimates: tuple
    temp: float | None = None
    stretch: int = 1

    @property
    def name(self):
        parts = [f"ring_{self.kind}_b{self.band}_v" + "".join(f"{round(x * 100):02d}" for x in self.levels)]
        if self.temp is not None:
            parts.append(f"t{'m' if self.temp < 0 else ''}{abs(round(self.temp))}")
        if self.stretch > 1:
            parts.append(f"x{self.stretch}")
        return "_".join(parts)


def select_clock_standin():
    """Load of the live selector's select clocks on vbp and vbn: a ring phase through two small
    inverters into a chain of delay cells with a band bank on every output, on a filtered copy of
    the bias, as the coarse mux has it."""
    device = "X{name} {d} {g} {s} {s} sky130_fd_pr__{kind}_01v8 w={w:g} l=0.15 ad={a:.3g} as={a:.3g} pd={p:.3g} ps={p:.3g}"

    def inverter(prefix, a, y):
        return [
            device.format(name=f"{prefix}p", d=y, g=a, s="vdd", kind="pfet", w=2, a=0.58, p=4.58),
            device.format(name=f"{prefix}n", d=y, g=a, s="vss", kind="nfet", w=1, a=0.29, p=2.58),
        ]

    lines = [".subckt selectclock_standin in vbp vbn band0 band1 band2 vdd vss"]
    lines += inverter("first", "in", "inbar") + inverter("second", "inbar", "inbuf")
    # the select clocks' filtered copy of the bias, as selectclock has it
    lines += [
        "Xbiasrp vbp vbpf vss sky130_fd_pr__res_high_po w=0.35 l=21",
        "Xbiasrn vbn vbnf vss sky130_fd_pr__res_high_po w=0.35 l=21",
        "Xbiascp vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "Xbiascn vss vbnf vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58",
    ]
    plus, minus = "inbuf", "inbar"
    for cell in range(SELECT_CLOCK_CELLS):
        lines.append(f"Xcell{cell} {plus} {minus} p{cell} n{cell} vbpf vbnf vdd vss delaycell")
        lines.append(f"Xbankp{cell} p{cell} band0 band1 band2 vdd vss bandbank")
        lines.append(f"Xbankn{cell} n{cell} band0 band1 band2 vdd vss bandbank")
        plus, minus = f"p{cell}", f"n{cell}"
    lines += inverter("receive", minus, "clockbar") + inverter("dummy", plus, "dummybar")
    lines.append(".ends selectclock_standin")
    return "\n".join(lines)


def latched_state(vdd):
    """Both nodes of a stage equal, the level alternating from stage to stage."""
    lines = []
    for stage in range(8):
        level = vdd if stage % 2 == 0 else 0.0
        lines.append(f".ic v(xring.node{stage})={level:.4g} v(xring.node{stage + 8})={level:.4g}")
    return "\n".join(lines)


def segments(case):
    """(start, end) of each vctrl level and the step limit, from the case's (low, high) estimates."""
    lead = LATCH_BREAK_S if case.kind == "latched" else START_S
    edges, start = [], 0.0
    for index, (low, _) in enumerate(case.estimates):
        head = lead if index == 0 else STEP_RAMP_S
        end = start + head + SETTLE_S + MEASURE_CYCLES / low * case.stretch
        edges.append((start, end))
        start = end
    max_step = 1 / (STEPS_PER_CYCLE * max(high for _, high in case.estimates))
    return edges, max_step


def pole_timing(case):
    t_step = START_S + POLE_SETTLE_S
    return t_step, t_step + POLE_AFTER_S, 1 / (POLE_STEPS_PER_CYCLE * case.estimates[0][1])


def control_points(corner, case):
    """Corners of the vctrl source's piecewise-linear wave."""
    levels = [x * corner.vdd for x in case.levels]
    if case.kind == "pole":
        t_step, _, _ = pole_timing(case)
        low = levels[0]
        return [(0.0, low), (t_step, low), (t_step + POLE_EDGE_S, low + POLE_STEP_V)]
    edges, _ = segments(case)
    points = [(0.0, levels[0])]
    for (_, end), level in zip(edges[:-1], levels[1:]):
        points += [(end, points[-1][1]), (end + STEP_RAMP_S, level)]
    if len(points) == 1:
        points.append((1.0, levels[0]))
    return points


def deck(corner, cases, name):
    """One ngspice run of several cases in turn: the band, vctrl wave and temperature of each are
    set by alter and option, so the kit is read once."""
    latched = {case.kind == "latched" for case in cases}
    if len(latched) != 1:
        raise spice.BenchError("a latched start cannot share a run with other cases")
    phases = " ".join(f"ph{k}" for k in range(16))
    first = control_points(corner, cases[0])
    lines = [
        f"* ring bench: {', '.join(case.name for case in cases)}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {RING}",
        select_clock_standin(),
        "",
        "* supplies through 1 ohm, the select-clock stand-in on its own",
        f"Vsupply supply 0 {corner.vdd:g}",
        "Rsupply supply vdd 1",
        f"Vselect selectsupply 0 {corner.vdd:g}",
        "Rselect selectsupply vddselect 1",
        "",
        "* band code and vctrl, through a real source impedance",
        *(f"Vband{bit} band{bit} 0 0" for bit in range(3)),
        "Vctrl control 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in first) + ")",
        f"Rctrl control vctrl {CONTROL_SOURCE_OHM}",
        "",
        f"xring vctrl band0 band1 band2 {phases} vbp vbn vdd 0 ring",
        "xselect ph0 vbp vbn band0 band1 band2 vddselect 0 selectclock_standin",
        "",
        "* phase loads",
        *(f"Cload{k} ph{k} 0 {PHASE_LOAD_F:.4g}" for k in range(16)),
        "",
    ]
    if latched.pop():
        # Held while the operating point is found, then released
        lines += ["* latched start", latched_state(corner.vdd), ""]
    lines += [
        ".option method=trap reltol=2e-3",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for case in cases:
        if case.kind == "pole":
            _, stop, max_step = pole_timing(case)
            saved = " ".join(f"v(ph{k})" for k in range(16))
        else:
            edges, max_step = segments(case)
            stop = edges[-1][1]
            saved = "v(ph0) v(ph8) i(Vsupply)"
        points = control_points(corner, case)
        temp = corner.temp if case.temp is None else case.temp
        lines += [
            *(f"alter vband{bit} dc = {corner.vdd if (case.band >> bit) & 1 else 0:g}" for bit in range(3)),
            "alter @vctrl[pwl] = [ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]",
            f"option temp={temp:g}",
            f"tran {max_step:.4g} {stop:.4g} 0 {max_step:.4g}",
            f"wrdata {case.name}.dat {saved}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def child_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def staircase_result(corner, case):
    """Per vctrl level, settled frequency (Hz) and mean supply current (A), or None when a level did
    not settle."""
    level = corner.vdd / 2
    wave = spice.read_wrdata(Path(corner.dir) / f"{case.name}.dat", ["v(ph0)", "v(ph8)", "i(Vsupply)"])
    t = wave["time"]
    edges, _ = segments(case)
    results = []
    for start, end in edges:
        inside = (t >= start) & (t <= end)
        rises = [measure.crossings(t[inside], wave[name][inside], level, "rise") for name in ("v(ph0)", "v(ph8)")]
        f_true, f_comp = (ringmeasure.settled_frequency(r, MEASURE_CYCLES, SETTLED_SPREAD, SETTLED_DRIFT) for r in rises)
        if f_true is None or f_comp is None:
            return None
        if abs(f_true - f_comp) / f_true > 0.002:
            raise spice.BenchError(f"{case.name}: ph0 at {f_true:.4g} Hz but ph8 at {f_comp:.4g} Hz")
        settled = inside & (t >= end - MEASURE_CYCLES / f_true)
        results.append((f_true, -float(np.mean(wave["i(Vsupply)"][settled]))))
    return results


def pole_result(corner, case):
    names = [f"v(ph{k})" for k in range(16)]
    wave = spice.read_wrdata(Path(corner.dir) / f"{case.name}.dat", names)
    t = wave["time"]
    t_step, _, _ = pole_timing(case)
    # edges from a settled stretch before the step to the end
    keep = t >= t_step - POLE_SETTLE_S / 2
    sequences = [measure.crossings(t[keep], wave[name][keep], corner.vdd / 2, "rise") for name in names]
    return ringmeasure.pole_fit(sequences, t_step, delay_range=POLE_DELAY_RANGE_S)


def run_deck(corner, cases, name):
    """Runs the cases, each unsettled one again alone at twice the length (latched starts excepted,
    where not settling is the answer). Returns ({case: result}, [CPU seconds of each ngspice run])."""
    cpu = []
    before = child_cpu()
    spice.run(deck(corner, cases, name), name, corner.dir, timeout_s=1800)
    cpu.append(child_cpu() - before)
    results = {}
    for case in cases:
        if case.kind == "pole":
            results[case] = pole_result(corner, case)
            continue
        result = staircase_result(corner, case)
        if result is None and case.kind != "latched":
            longer = replace(case, stretch=2)
            before = child_cpu()
            spice.run(deck(corner, [longer], longer.name), longer.name, corner.dir, timeout_s=1800)
            cpu.append(child_cpu() - before)
            result = staircase_result(corner, longer)
        results[case] = result
    return results, cpu


def run_all(pool, corner, decks):
    """Decks in parallel; returns the merged results and every run's CPU time."""
    futures = [pool.submit(run_deck, corner, cases, name) for name, cases in decks]
    results, cpu = {}, []
    for future in futures:
        deck_results, deck_cpu = future.result()
        results.update(deck_results)
        cpu += deck_cpu
    return results, cpu


def interpolated(outer, band, index, low=0.85, high=1.1):
    """Range around the frequency read between the outer bands, whose period grows about linearly with band."""
    first, last = outer[0][index], outer[BANDS - 1][index]
    period = 1 / first + (1 / last - 1 / first) * band / (BANDS - 1)
    return low / period, high / period


def control_for(volts, freqs, target):
    """vctrl (V) at which the quadratic through the three staircase points nearest the target
    reaches it."""
    order = np.argsort(np.abs(np.asarray(freqs) - target))[:3]
    x, y = np.asarray(volts)[order], np.asarray(freqs)[order]
    a, b, c = np.polyfit(x, y, 2)
    roots = [r.real for r in np.roots([a, b, c - target]) if abs(r.imag) < 1e-12]
    inside = [r for r in roots if min(volts) <= r <= max(volts)]
    if not inside:
        raise spice.BenchError(f"no vctrl in the window reaches {target / 1e6:.0f} MHz")
    return min(inside, key=lambda r: abs(r - x[0]))


def settled_table(results, cases):
    table = {}
    for case in cases:
        result = results[case]
        if result is None:
            raise spice.BenchError(f"{case.name}: no settled oscillation from the operating point")
        table[case.band] = result
    return table


def emit_table(corner, volts, freqs, windows, table):
    """Range, overlap, tuning table with local slopes, gain-trim codes and the supply at 500 MHz.
    Returns the problems that stop a figure from being read."""
    vdd = corner.vdd
    problems = []
    fmin, fmax = ringmeasure.band_range(windows, BANDS)
    spice.emit("fmin_mhz", fmin / 1e6)
    spice.emit("fmax_mhz", fmax / 1e6)
    spice.emit("overlap_min_pct", ringmeasure.overlap_min_pct(windows, BANDS))

    deviations = []
    for band in range(BANDS):
        low, mid, high = windows[band]
        spice.emit(f"f03_b{band}_mhz", low / 1e6)
        spice.emit(f"f05_b{band}_mhz", mid / 1e6)
        spice.emit(f"f07_b{band}_mhz", high / 1e6)
        slopes = [ringmeasure.slope_at(volts, freqs[band], x * vdd) for x in TAPS]
        for x, slope in zip(TAPS, slopes):
            spice.emit(f"kvco{round(x * 10):02d}_b{band}_mhz_per_v", slope / 1e6)
        deviations += [abs(slopes[0] / slopes[1] - 1), abs(slopes[2] / slopes[1] - 1)]
    spice.emit("kvco_half_window_dev_max_pct", max(deviations) * 100)

    with open(Path(corner.dir) / "tuning.csv", "w") as table_file:
        table_file.write("band,vctrl_v,freq_mhz,supply_ma\n")
        for band in range(BANDS):
            for v, (f, current) in zip(volts, table[band]):
                table_file.write(f"{band},{v:.4f},{f / 1e6:.3f},{current * 1e3:.4f}\n")

    # Gain trim, by the logic's rule, for the band kept for each ratio
    for ratio in TRIM_RATIOS:
        target = ratio * REF_HZ
        band = ringmeasure.band_for(target, windows)
        if band is None:
            problems.append(f"no band holds {target / 1e6:.0f} MHz, so N = {ratio} has no trim code")
            continue
        code, dcount = ringmeasure.trim_code(windows[band], target, ratio, ref_hz=REF_HZ)
        spice.emit(f"trim_band_n{ratio}", band)
        spice.emit(f"trim_dcount_n{ratio}", dcount)
        spice.emit(f"trim_code_n{ratio}", code)

    # Supply of the ring with its phase buffers at 500 MHz, in the band kept for 500 MHz
    band = ringmeasure.band_for(POLE_TARGET_HZ, windows)
    if band is not None:
        supply = float(np.interp(POLE_TARGET_HZ, freqs[band], [i for _, i in table[band]]))
        spice.emit("supply_500_ma", supply * 1e3)
        spice.emit("power_500_mw", supply * vdd * 1e3)
    return problems


def main():
    corner = spice.Corner.from_env()
    # no chain in CI waits on this bench, so its runs take the cores the others leave idle
    spice.lower_priority()
    if not RING.is_file():
        raise spice.BenchError(f"{RING} is missing (the bench must start in the project root)")
    started = time.monotonic()
    vdd = corner.vdd
    runs_cpu = []
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS, mp_context=context) as pool:

        # Outer bands first: each starts from the operating point at 0.3 VDD and steps up the
        # staircase. They size the other runs.
        guesses = GUESS_HZ.get(corner.process, GUESS_HZ["tt"])
        outer_cases = []
        for band in (0, BANDS - 1):
            low, high = guesses[band]
            guess = [low + (high - low) * (x - STAIRCASE[0]) / (STAIRCASE[-1] - STAIRCASE[0]) for x in STAIRCASE]
            outer_cases.append(Case("table", band, STAIRCASE, tuple((0.8 * f, 1.1 * f) for f in guess)))
        results, cpu = run_all(pool, corner, [(case.name, [case]) for case in outer_cases])
        runs_cpu += cpu
        table = settled_table(results, outer_cases)
        outer = {band: [f for f, _ in table[band]] for band in (0, BANDS - 1)}

        # Inner bands in two runs
        inner_cases = [
            Case("table", band, STAIRCASE, tuple(interpolated(outer, band, i) for i in range(len(STAIRCASE))))
            for band in range(1, BANDS - 1)
        ]
        half = len(inner_cases) // 2
        results, cpu = run_all(pool, corner, [("ring_table_inner_a", inner_cases[:half]), ("ring_table_inner_b", inner_cases[half:])])
        runs_cpu += cpu
        table.update(settled_table(results, inner_cases))

        volts = [x * vdd for x in STAIRCASE]
        freqs = {band: [f for f, _ in table[band]] for band in range(BANDS)}
        tap_index = [STAIRCASE.index(x) for x in TAPS]
        windows = {band: tuple(freqs[band][i] for i in tap_index) for band in range(BANDS)}
        problems = emit_table(corner, volts, freqs, windows, table)

        # Temperature hold: the band kept for each target and its neighbour on the target's side,
        # one run for each end of the temperature range that the table does not cover
        held = [target for target in HOLD_TARGETS_HZ if ringmeasure.band_for(target, windows) is not None]
        if len(held) < len(HOLD_TARGETS_HZ):
            problems.append("a hold target lies outside every band, so the hold margin has no value")
        hold_bands = ringmeasure.hold_bands(windows, held, BANDS, HOLD_DRIFT) if held else []
        decks = []
        for temp in (temp for temp in HOLD_TEMPS if temp != corner.temp):
            # about 0.06 %/K either way
            scale = 1 - 0.0006 * abs(temp - corner.temp)
            cases = [
                Case("hold", band, TAPS, tuple((0.85 * scale * f, 1.1 / scale * f) for f in windows[band]), temp)
                for band in hold_bands
            ]
            if cases:
                decks.append((f"ring_hold_t{'m' if temp < 0 else ''}{abs(round(temp))}", cases))

        # Latched starts in the slowest and fastest band
        latch_index = STAIRCASE.index(LATCH_TAP)
        latched_cases = [
            Case("latched", band, (LATCH_TAP,), (interpolated(outer, band, latch_index, 0.8, 1.2),))
            for band in (0, BANDS - 1)
        ]
        decks.append(("ring_latched", latched_cases))

        # Pole of the vctrl-to-frequency response at the band and vctrl that hold 500 MHz
        pole_band = ringmeasure.band_for(POLE_TARGET_HZ, windows)
        pole_case = None
        if pole_band is None:
            problems.append("no band holds 500 MHz, so the pole has no operating point")
        else:
            pole_vctrl = control_for(volts, freqs[pole_band], POLE_TARGET_HZ)
            pole_case = Case("pole", pole_band, (pole_vctrl / vdd,), ((0.9 * POLE_TARGET_HZ, POLE_TARGET_HZ),))
            decks.append(("ring_pole", [pole_case]))
        results, cpu = run_all(pool, corner, decks)
        runs_cpu += cpu

    spice.emit("start_latched_ok", sum(results[case] is not None for case in latched_cases))

    if held == list(HOLD_TARGETS_HZ):
        by_temp = {corner.temp: windows}
        for name, cases in decks:
            if not name.startswith("ring_hold"):
                continue
            for case in cases:
                if results[case] is None:
                    raise spice.BenchError(f"{case.name}: no settled oscillation at every tap")
                by_temp.setdefault(case.temp, {})[case.band] = tuple(f for f, _ in results[case])
        cold, hot = ({band: by_temp[temp][band] for band in hold_bands} for temp in HOLD_TEMPS)
        margins = []
        for target in HOLD_TARGETS_HZ:
            for chosen, other in ((cold, hot), (hot, cold)):
                margin, _ = ringmeasure.hold_margin(target, chosen, other)
                margins.append(margin)
        spice.emit("temp_hold_margin_pct", min(margins) * 100)

    if pole_case is not None:
        pole = results[pole_case]
        spice.emit("vctrl_pole_band", pole_band)
        spice.emit("vctrl_pole_vctrl_v", pole_vctrl)
        spice.emit("vctrl_pole_mhz", pole["pole_hz"] / 1e6)
        spice.emit("vctrl_delay_ps", pole["delay_s"] * 1e12)
        # one pole with the same phase lag at the loop bandwidth, for the model
        spice.emit("vctrl_lag_pole_mhz", 1 / (2 * math.pi * (pole["tau_s"] + pole["delay_s"])) / 1e6)
        spice.emit("vctrl_step_mhz_per_v", pole["df_hz"] / POLE_STEP_V / 1e6)
        spice.emit("vctrl_fit_rms_ps", pole["rms_cycles"] / pole["f0_hz"] * 1e12)

    own = resource.getrusage(resource.RUSAGE_SELF)
    spice.emit("cpu_s", own.ru_utime + own.ru_stime + child_cpu())
    spice.emit("longest_run_cpu_s", max(runs_cpu))
    print(f"ring bench at {corner.name}: {len(runs_cpu)} runs, {time.monotonic() - started:.0f} s wall", file=sys.stderr)
    if problems:
        raise spice.BenchError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
