#!/usr/bin/env python3
"""Selector bench: ring, phase buffers, live selector and the replica's phase load at 500 MHz.

The ring is tuned in short ring-only runs, and the selector run starts from the state the last
tuning run left. The live selector powers up with every select line low, is reset, and walks the
Gray code one code an output cycle through every code and the wrap: up in one run and down in
another, side by side. Every code step is read from both walks and the worse of the two counts.
A mismatch sample walks up alone, so its steps come from the up walk only.
"""

import argparse
import concurrent.futures
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import rawfile  # noqa: E402
import spice  # noqa: E402
import windowmeasure  # noqa: E402

CODES = 128
PIN_LOAD = "20f"
CLK_LOAD = "200f"
SUPPLY_OHMS = "1"
SOURCE_OHMS = "1k"
EDGE = 100e-12

# Ring tuning: band survey at mid control, then regula falsi on vctrl, each run from the last
# run's state so that the bias needs only a few ns to settle
SURVEY_RUN = 30e-9
SEARCH_RUN = 16e-9
SEARCH_RUNS = 7
FREQ_TOLERANCE = 0.002
BAND_STEP = 1.15

# Corner run: reset while the ring runs, then the walks
RESET_LOW = (2e-9, 4e-9)
RESET_CHECK = (5e-9, 11.5e-9)
WALK_START = 12e-9
# A Gray change goes in 14 intervals after the selected leading phase falls, well away from the
# fine clock that samples it (4.6 to 8.6 intervals after that fall over corners and frequency).
GRAY_PLACE = 14
# Codes reach the select lines three output cycles after the Gray inputs change.
LATENCY = 3

PHASES = " ".join(f"ph{k}" for k in range(16))


def gray(code):
    return code ^ (code >> 1)


class Runs:
    """ngspice runs of this bench, with the CPU time of each."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = []

    def run(self, deck, name):
        self.cpu.append(timed_run(deck, name, self.corner.dir))

    def run_side_by_side(self, jobs):
        """Several (deck, name) runs at once, one worker process and one ngspice thread each."""
        with concurrent.futures.ProcessPoolExecutor(len(jobs)) as pool:
            futures = [pool.submit(timed_run, deck, name, self.corner.dir) for deck, name in jobs]
            self.cpu += [future.result() for future in futures]

    def longest(self):
        return max(self.cpu) if self.cpu else 0.0


def timed_run(deck, name, workdir):
    """CPU seconds of one spice.run; in a worker process of its own when runs go side by side, so
    that the children's CPU time is that run's alone."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, name, workdir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


# Deck pieces

def gate_sizes(subckt, devices):
    """Width and length of the named devices of a coarse mux gate."""
    text = (ROOT / "analog" / "coarsemux.spice").read_text()
    start = text.index(f".subckt {subckt} ")
    body = text[start:text.index(".ends", start)]
    sizes = {}
    for name in devices:
        match = re.search(rf"^{name} .* w=([\d.]+) l=([\d.]+)", body, re.MULTILINE)
        if not match:
            raise spice.BenchError(f"{subckt} has no {name}")
        sizes[name] = (float(match.group(1)), float(match.group(2)))
    return sizes


def gate_pair(name, phase, wp, lp, wn, ln):
    """A gate's input pair on a phase, each channel tied to its own rail."""
    def device(kind, rail, w, l):
        area, perimeter = 0.29 * w, 2 * (w + 0.29)
        return (f"X{kind}{name} {rail} {phase} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 w={w:g} l={l:g} "
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return [device("p", "vdd", wp, lp), device("n", "vss", wn, ln)]


def phase_load_subckts():
    """Stand-ins for the phase loads of blocks left out of a run.

    selector_phaseload is the replica path's load on each phase, the data pair of its two
    first-level tri-states, and selector_clockload the live clock pick's gate on each phase.
    Idle tri-states hold their inner node at the data device's rail, so each gate sees its
    channel tied to that rail, as here.
    """
    tristate = gate_sizes("coarsemux_tristate", ("Xpin", "Xnin"))
    pick = gate_sizes("coarsemux_nor2pick", ("Xpa", "Xna"))
    lines = [f".subckt selector_phaseload {PHASES} vdd vss"]
    for k in range(16):
        for side in ("lead", "lag"):
            lines += gate_pair(f"{side}{k}", f"ph{k}", *tristate["Xpin"], *tristate["Xnin"])
    lines += [".ends selector_phaseload", f".subckt selector_clockload {PHASES} vdd vss"]
    for k in range(16):
        lines += gate_pair(f"clock{k}", f"ph{k}", *pick["Xpa"], *pick["Xna"])
    lines.append(".ends selector_clockload")
    return lines


def ring_lines(corner, vctrl, band):
    lines = [
        "* selector bench",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "analog" / "ring.spice"}"',
        f'.include "{ROOT / "analog" / "selector.spice"}"',
        ".options klu rshunt=1e9",
        f"vring vringsrc 0 {corner.vdd}",
        f"rring vringsrc vddring {SUPPLY_OHMS}",
        f"vsel vselsrc 0 {corner.vdd}",
        f"rsel vselsrc vddsel {SUPPLY_OHMS}",
        f"vctrl vctrl 0 {vctrl:.5f}",
    ]
    for bit in range(3):
        level = corner.vdd if (band >> bit) & 1 else 0
        lines.append(f"vband{bit} band{bit} 0 {level}")
    lines.append(f"xring vctrl band0 band1 band2 {PHASES} vbp vbn vddring 0 ring")
    lines += [f"cpin{k} ph{k} 0 {PIN_LOAD}" for k in range(16)]
    lines += phase_load_subckts()
    lines.append(f"xreplicaload {PHASES} vddsel 0 selector_phaseload")
    return lines


def tuning_deck(corner, vctrl, band, name, tstop, state):
    """Ring with both selectors' phase loads."""
    lines = ring_lines(corner, vctrl, band)
    lines.append(f"xliveload {PHASES} vddsel 0 selector_phaseload")
    lines.append(f"xliveclock {PHASES} vddsel 0 selector_clockload")
    # The first run kicks the ring and presets the bias reference, which settles in tens of ns.
    lines += state or [f".ic v(xring.node0)=0 v(xring.node8)={corner.vdd:.3f} v(xring.xbias.vref)={corner.vdd / 2:.4f}"]
    lines += [f".ic v(vddring)={corner.vdd} v(vddsel)={corner.vdd}"]
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 2p {tstop:.5e} 0 20p uic",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pwl(times_levels):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in times_levels) + ")"


def step_source(name, node, first, changes, vdd, ohms=SOURCE_OHMS):
    """Source through a real resistance, with EDGE-long transitions at the given times."""
    points = [(0.0, first * vdd)]
    level = first
    for time, new in changes:
        if new == level:
            continue
        points += [(time, level * vdd), (time + EDGE, new * vdd)]
        level = new
    if len(points) == 1:
        points.append((1e-6, level * vdd))
    return [f"v{name} {name}src 0 {pwl(points)}", f"r{name} {name}src {node} {ohms}"]


def power_up_ic(instance, vdd):
    """Every rank and decoded select line low, and the synchronisers holding code 127 rather
    than the 0 that the inputs hold, as after a bad power-up."""
    pairs = []
    flops = [(f"xcoarse.fg{bit}", f"xfinereg{bit}", 0) for bit in range(3)]
    # A staged code other than the inputs' shows a reset that leaves the synchronisers out: the
    # ranks would load it at the first coarse clock after rst_n rises.
    for bit in range(7):
        flops.append((f"xcoarse.meta{bit}", f"xsyncfirst{bit}", 1))
        flops.append((f"xcoarse.gray{bit}", f"xsyncsecond{bit}", 1))
    # The fine clock rests high (below), so each flop on it starts in its evaluated state: s3 the
    # complement of q, y the complement of s3 and x the complement of y. A y left at 0 V under a
    # high s3 would flip that flop before any clock has run.
    for node, flop, level in flops:
        q = vdd * level
        pairs.append(f"v({instance}.{node})={q:g}")
        pairs += [f"v({instance}.xcoarse.{flop}.s3)={vdd - q:g}", f"v({instance}.xcoarse.{flop}.y)={q:g}",
                  f"v({instance}.xcoarse.{flop}.x)={vdd - q:g}"]
    # The coarse clock rests low, so the coarse rank's flops start precharged (y high), the true
    # lines low and the complement lines high, so that no tri-state is enabled.
    for kind in ("member", "group"):
        for m in range(4):
            true, bar = f"{instance}.xcoarse.x{kind}reg{m}", f"{instance}.xcoarse.x{kind}barreg{m}"
            pairs += [f"v({instance}.xcoarse.{kind}{m})=0", f"v({true}.s3)={vdd}", f"v({true}.y)={vdd}",
                      f"v({instance}.xcoarse.{kind}bar{m})={vdd}", f"v({bar}.s3)=0", f"v({bar}.y)={vdd}"]
    pairs += [f"v({instance}.fsel{f})=0" for f in range(8)]
    pairs += [f"v({instance}.xcoarse.rst)=0", f"v({instance}.xcoarse.rstn)={vdd}"]
    # With no line high every slot is off, so the pick holds clockbar low and the coarse clock
    # rests low, and the mux buses float low, so the fine clock rests high. Started at 0 V either
    # clock could rise once while settling and clock code 0 into a rank before any reset.
    pick = f"{instance}.xcoarse.xclockpick"
    clock = f"{instance}.xcoarse.xclock"
    pairs += [f"v({pick}.slotbar{k})={vdd}" for k in range(16)] + [f"v({pick}.picked{k})=0" for k in range(16)]
    pairs += [f"v({pick}.anybar{g})={vdd}" for g in range(4)]
    high = [f"{clock}.cpbuf", f"{clock}.c1n", f"{clock}.c2n", f"{clock}.clkcbar", f"{instance}.lag",
            f"{clock}.lagbuf", f"{clock}.f1p", f"{instance}.xcoarse.clkf", f"{instance}.lead"]
    low = [f"{instance}.xcoarse.clockbar", f"{clock}.c1p", f"{clock}.c2p", f"{instance}.xcoarse.clkc",
           f"{clock}.lagbar", f"{clock}.f1n", f"{clock}.clkfbar", f"{instance}.xcoarse.xmux.leadbus",
           f"{instance}.xcoarse.xmux.lagbus"]
    pairs += [f"v({node})={vdd}" for node in high] + [f"v({node})=0" for node in low]
    return [".ic " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]


RANK_NODES = ([f"v(xsel.xcoarse.{kind}{m})" for kind in ("member", "group") for m in range(4)]
              + [f"v(xsel.xcoarse.fg{bit})" for bit in range(3)])

# Select lines and the data each one switches. A fine line enables its own slice's tri-state, whose
# data (sharpbar) is the sharpened tap, inverted against clk_out. A coarse line switches phases at
# the first mux level; they are taken as ph0 moved by whole intervals, since the ring's phases are
# evenly spaced and only ph0 is saved.
COARSE_LINES = [f"v(xsel.xcoarse.{kind}{m})" for kind in ("member", "group") for m in range(4)]
FINE_LINES = [f"v(xsel.fsel{f})" for f in range(8)]
FINE_DATA = [f"v(xsel.xfine.sharpbar{f})" for f in range(8)]
PULSE_NODES = FINE_LINES + FINE_DATA


def hot_probe(vdd):
    """Behavioural probe, outside the circuit: how many decoded select lines are high."""
    hot = " + ".join([f"v(xsel.xcoarse.member{m})" for m in range(4)]
                     + [f"v(xsel.xcoarse.group{g})" for g in range(4)]
                     + [f"v(xsel.fsel{f})" for f in range(8)])
    return f"bhot probehot 0 v = ({hot})/{vdd}"


def corner_deck(corner, vctrl, band, state, changes, tstop, name, saves=()):
    vdd = corner.vdd
    lines = ring_lines(corner, vctrl, band)
    lines += [
        f"xsel {PHASES} g0 g1 g2 g3 g4 g5 g6 rst_n vbp vbn band0 band1 band2 clk_out vddsel 0 selector",
        f"cclk clk_out 0 {CLK_LOAD}",
    ]
    for bit in range(7):
        bit_changes = [(time, (gray(code) >> bit) & 1) for time, code in changes]
        lines += step_source(f"g{bit}", f"g{bit}", 0, bit_changes, vdd)
    lines += step_source("rst", "rst_n", 1, [(RESET_LOW[0], 0), (RESET_LOW[1], 1)], vdd)
    lines.append(hot_probe(vdd))
    lines += state
    lines += power_up_ic("xsel", vdd)
    lines.append(f".ic v(rst_n)={vdd} v(vddring)={vdd} v(vddsel)={vdd}")
    nodes = list(dict.fromkeys(RANK_NODES + PULSE_NODES + list(saves)))
    lines += [
        ".save v(ph0) v(clk_out) v(probehot) i(vsel) " + " ".join(nodes),
        ".control",
        "set num_threads=1",
        f"tran 2p {tstop:.5e} 0 20p uic",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Ring tuning

def ring_state(vectors, vdd):
    """.ic lines for every ring node, the phases and the bias lines at the end of a run."""
    lines = []
    for name, values in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node.startswith("xring.") or node in ("vbp", "vbn") or re.fullmatch(r"ph\d+", node):
            lines.append(f"v({node})={values[-1]:.5f}")
    if len(lines) < 50:
        raise spice.BenchError(f"ring state: only {len(lines)} nodes read")
    return [".ic " + " ".join(lines[i:i + 6]) for i in range(0, len(lines), 6)]


def ring_reading(wave, vdd):
    """Frequency over the last cycles of a run, leaving the first for the bias to settle."""
    rises = measure.crossings(wave["time"], wave["v(ph0)"], vdd / 2, "rise")
    if rises.size < 4:
        raise spice.BenchError(f"ring ran {rises.size} cycles, fewer than 4")
    return measure.frequency(wave["time"], wave["v(ph0)"], vdd / 2, cycles=min(8, rises.size - 2))


def tune(corner, runs, vctrl, band, name, tstop, state=None):
    runs.run(tuning_deck(corner, vctrl, band, name, tstop, state), name)
    wave = rawfile.read_raw(Path(corner.dir) / f"{name}.raw")
    return ring_reading(wave, corner.vdd), ring_state(wave, corner.vdd), wave


def find_operating_point(corner, runs, target):
    """Band and vctrl that put the loaded ring within FREQ_TOLERANCE of the target.

    Each run starts from the state the last one left, so the slow bias nodes (the replica
    bias reference, the off band capacitors) keep settling from run to run.
    """
    vdd = corner.vdd
    low, high = 0.3 * vdd, 0.7 * vdd
    state = None
    survey = {}
    band = 3
    # A higher band carries more capacitance and runs slower. The first reading gives the step
    # to the band that should hold the target, taking a band step as about BAND_STEP.
    for _ in range(4):
        survey[band], state, _ = tune(corner, runs, 0.5 * vdd, band, f"ring_band{band}", SURVEY_RUN, state)
        jump = int(round(np.log(survey[band] / target) / np.log(BAND_STEP)))
        nearer = min(max(band + jump, 0), 7)
        if nearer == band or nearer in survey:
            break
        band = nearer
    band = min(survey, key=lambda b: abs(np.log(survey[b] / target)))

    # secant then regula falsi on vctrl inside the calibration window
    points = [(0.5 * vdd, survey[band])]
    guess = 0.5 * vdd + (0.1 if survey[band] < target else -0.1) * vdd
    for run in range(SEARCH_RUNS):
        guess = min(max(guess, low), high)
        f_guess, state, wave = tune(corner, runs, guess, band, f"ring_search{run}", SEARCH_RUN, state)
        points.append((guess, f_guess))
        if abs(f_guess / target - 1) < FREQ_TOLERANCE:
            return band, guess, state, wave
        below = [p for p in points if p[1] <= target]
        above = [p for p in points if p[1] > target]
        if below and above:
            a = max(below, key=lambda p: p[1])
            b = min(above, key=lambda p: p[1])
        else:
            if guess in (low, high) and len(points) > 2:
                raise spice.BenchError(f"band {band} does not reach {target / 1e6:.0f} MHz inside the window")
            a, b = sorted(points[-2:], key=lambda p: p[1])
        guess = a[0] + (target - a[1]) * (b[0] - a[0]) / (b[1] - a[1])
    raise spice.BenchError(f"vctrl search ended at {points[-1][1] / 1e6:.2f} MHz")


def settled(corner, wave):
    """Period and first ph0 fall of the next run, which starts where the last search run ended."""
    t = wave["time"]
    frequency = ring_reading(wave, corner.vdd)
    falls = measure.crossings(t, wave["v(ph0)"], corner.vdd / 2, "fall")
    period = 1 / frequency
    return period, falls[-1] + period - t[-1], frequency


# Walks

def walk_units(direction):
    """Unwrapped code of each output cycle of a walk from code 0 after reset, one code a cycle.

    Up goes 0 to 128 through the wrap, down goes 0 to -128 (127, 126, ... 0), so each walk
    crosses the wrap and steps every code once.
    """
    if direction == "up":
        return list(range(CODES + 1))
    if direction == "down":
        return list(range(0, -CODES - 1, -1))
    raise ValueError(f"walk direction {direction!r} is neither up nor down")


def gray_changes(units, walk_fall, period):
    """Time and code of each Gray input change, placed against the selected leading phase."""
    interval = period / 16
    changes = []
    for n in range(1, len(units)):
        if units[n] == units[n - 1]:
            continue
        selected = units[max(n - 1 - LATENCY, 0)]
        time = walk_fall + (n - 1) * period + (selected // 8 + GRAY_PLACE) * interval
        changes.append((time, units[n] % CODES))
    return changes


def output_edges(wave, vdd, t_from, t_to):
    t = wave["time"]
    rises = measure.crossings(t, wave["v(clk_out)"], vdd / 2, "rise")
    return rises[(rises > t_from) & (rises < t_to)]


def local_period(wave, vdd, t_from, t_to):
    t = wave["time"]
    keep = (t > t_from) & (t < t_to)
    return 1 / measure.frequency(t[keep], wave["v(ph0)"][keep], vdd / 2)


def rank_codes(wave, vdd, edges, period):
    """Code held by the select ranks a little before each output edge."""
    sample = edges - period / 8
    bits = {}
    for node in RANK_NODES:
        levels = np.interp(sample, wave["time"], wave[node]) / vdd
        if np.any((levels > 0.25) & (levels < 0.75)):
            raise spice.BenchError(f"{node} is between levels at an output edge")
        bits[node] = (levels > 0.5).astype(int)
    hot = np.interp(sample, wave["time"], wave["v(probehot)"])
    if np.any(np.abs(hot - 3) > 0.2):
        bad = edges[np.argmax(np.abs(hot - 3) > 0.2)]
        raise spice.BenchError(f"select lines are not one-hot at {bad * 1e9:.2f} ns")
    codes = []
    for index in range(edges.size):
        members = [m for m in range(4) if bits[f"v(xsel.xcoarse.member{m})"][index]]
        groups = [g for g in range(4) if bits[f"v(xsel.xcoarse.group{g})"][index]]
        if len(members) != 1 or len(groups) != 1:
            raise spice.BenchError(f"coarse rank not one-hot at {edges[index] * 1e9:.2f} ns")
        group, member = groups[0], members[0]
        interval = 4 * group + (member if group % 2 == 0 else 3 - member)
        tap_gray = sum(bits[f"v(xsel.xcoarse.fg{bit})"][index] << bit for bit in range(3))
        codes.append(8 * interval + gray_to_binary(tap_gray))
    return np.array(codes)


def gray_to_binary(value):
    result = 0
    while value:
        result ^= value
        value >>= 1
    return result


# Runs

def walk_deck(corner, band, vctrl, state, period, first_fall, units, name, saves=()):
    """Whole live selector: power-up with the select lines low, reset, then a walk of units."""
    walk_fall = aligned_fall(first_fall, period)
    changes = gray_changes(units, walk_fall, period)
    tstop = walk_fall + (len(units) + LATENCY + 1) * period
    return corner_deck(corner, vctrl, band, state, changes, tstop, name, saves), name


def pulse_readings(wave, vdd, units, ring, edges, codes, t_from, t_to):
    """Duty cycle of each steady output cycle, and the pulse change at each code change less its
    nominal move (s). Every select-line crossing is carried to clk_out from the data it switches.

    edges are clk_out's rises from t_from to t_to and codes the code that the ranks hold at each.
    """
    t = wave["time"]

    def crossings(node, kind, window=True):
        times = measure.crossings(t, wave[node], vdd / 2, kind)
        return times[(times > t_from) & (times < t_to)] if window else times

    falls = crossings("v(clk_out)", "fall")
    instants = []
    for line, data in zip(FINE_LINES, FINE_DATA):
        moved = crossings(line, "both")
        if moved.size:
            instants += list(windowmeasure.referred_times(moved, crossings(data, "rise"), crossings(data, "fall"),
                                                          edges, falls, inverting=True))

    # each coarse crossing against the leading phase of the interval that the ranks held before it
    moved = np.sort(np.concatenate([crossings(line, "both") for line in COARSE_LINES]))
    held = np.searchsorted(edges - ring / 8, moved) - 1
    if np.any(held < 0):
        raise ValueError("a coarse select line moved before the first output edge")
    intervals = np.asarray(codes)[held] // windowmeasure.INTERVAL
    phase_rises, phase_falls = crossings("v(ph0)", "rise", False), crossings("v(ph0)", "fall", False)
    for interval in np.unique(intervals):
        shift = interval * ring / 16
        instants += list(windowmeasure.referred_times(moved[intervals == interval], phase_rises + shift,
                                                      phase_falls + shift, edges, falls, inverting=False))

    changes = windowmeasure.change_instants(instants, edges, windowmeasure.nominal_moves(units, ring))
    return {
        "duty": windowmeasure.steady_duty(edges, falls, instants),
        "pulse_changes": windowmeasure.pulse_changes(edges, falls, changes, ring),
    }


def read_walk(corner, units, name, pulses=False):
    """Each output edge from the end of the reset check, tagged with the code the ranks hold; with
    pulses, also the steady duty cycles and the pulse changes."""
    vdd = corner.vdd
    wave = rawfile.read_raw(Path(corner.dir) / f"{name}.raw",
                            ["time", "v(ph0)", "v(clk_out)", "v(probehot)", "i(vsel)"] + RANK_NODES
                            + (PULSE_NODES if pulses else []))
    t = wave["time"]
    # reset start: clk_out at the ring frequency and code 0 held once rst_n is released
    keep = (t > RESET_CHECK[0]) & (t < RESET_CHECK[1])
    rises = measure.crossings(t[keep], wave["v(clk_out)"][keep], vdd / 2, "rise")
    reset_ok = 0
    before = measure.crossings(t[t < RESET_LOW[0]], wave["v(clk_out)"][t < RESET_LOW[0]], vdd / 2, "rise").size
    # two rises, a whole output cycle: at 400 MHz the check's 6.5 ns can hold only two
    if rises.size >= 2:
        f_out = measure.frequency(t[keep], wave["v(clk_out)"][keep], vdd / 2)
        f_ring = measure.frequency(t[keep], wave["v(ph0)"][keep], vdd / 2)
        period = 1 / f_ring
        held = rank_codes(wave, vdd, rises, period)
        reset_ok = int(abs(f_out / f_ring - 1) < 0.01 and np.all(held == 0) and before == 0)
    ring = local_period(wave, vdd, RESET_CHECK[1], t[-1])
    edges = output_edges(wave, vdd, RESET_CHECK[1], t[-1] - ring / 2)
    codes = rank_codes(wave, vdd, edges, ring)
    groups = code_groups(codes)
    expected = dedupe([u % CODES for u in units])
    seen = [code for code, _ in groups]
    if seen != expected:
        raise spice.BenchError(f"{name} read codes {seen[:12]}... against {expected[:12]}...")
    keep = t > RESET_CHECK[1]
    result = pulse_readings(wave, vdd, units, ring, edges, codes, RESET_CHECK[1], t[-1] - ring / 2) if pulses else {}
    return result | {
        "edges": edges,
        "groups": groups,
        "ring": ring,
        "reset_ok": reset_ok,
        "edges_before_reset": before,
        "min_pulse": measure.min_pulse(t[keep], wave["v(clk_out)"][keep], vdd / 2),
        "power": measure.average_power(t, -wave["i(vsel)"], vdd, RESET_CHECK[1], t[-1]),
    }


def walk_steps(result):
    """Up walk steps: from the last edge of each code to the first edge of the next, through the wrap."""
    edges, groups, ring = result["edges"], result["groups"], result["ring"]
    if len(groups) < CODES + 1:
        raise ValueError(f"the walk visited {len(groups)} codes, fewer than {CODES + 1}")
    steps = []
    for (_, before), (_, after) in zip(groups[:CODES], groups[1:CODES + 1]):
        steps.append(edges[after[0]] - edges[before[-1]] - ring * (after[0] - before[-1]))
    return np.array(steps)


def corner_run(corner, runs, band, vctrl, state, period, first_fall):
    """Reset, then the walks up and down on the whole live selector, as two runs side by side.

    Both start from the same ring state and from code 0 after reset, so neither needs the other.
    """
    walks = {direction: walk_units(direction) for direction in ("up", "down")}
    runs.run_side_by_side([walk_deck(corner, band, vctrl, state, period, first_fall, units, f"walk_{direction}")
                           for direction, units in walks.items()])
    up, down = (read_walk(corner, units, f"walk_{direction}", pulses=True) for direction, units in walks.items())
    moves = (measure.edge_moves(up["edges"], up["ring"]) + measure.edge_moves(down["edges"], down["ring"]))
    # every code step read from both walks, the down walk's with its sign turned
    table = [windowmeasure.walk_code_steps(walks[direction],
                                           windowmeasure.change_moves(result["edges"], result["groups"], result["ring"]))
             for direction, result in (("up", up), ("down", down))]
    return {
        "steps": table,
        "edge_move_max": measure.worst_edge_move(moves),
        "duty": windowmeasure.duty_extremes(up["duty"], down["duty"]),
        "pulse_change_max": windowmeasure.worst_magnitude(*(walk["pulse_changes"] / (walk["ring"] / CODES)
                                                            for walk in (up, down))),
        "min_pulse": min(up["min_pulse"], down["min_pulse"]),
        "reset_ok": int(up["reset_ok"] and down["reset_ok"]),
        "edges_before_reset": max(up["edges_before_reset"], down["edges_before_reset"]),
        "power": (up["power"] + down["power"]) / 2,
    }


def sample_run(corner, runs, band, vctrl, state, period, first_fall):
    """Reset, then the up walk alone, for the step figures of a mismatch sample."""
    units = walk_units("up")
    runs.run(*walk_deck(corner, band, vctrl, state, period, first_fall, units, "walk_up"))
    result = read_walk(corner, units, "walk_up")
    result["steps"] = walk_steps(result)
    return result


def aligned_fall(first_fall, period):
    """First ph0 fall at or after WALK_START."""
    return first_fall + np.ceil((WALK_START - first_fall) / period) * period


def code_groups(codes):
    """Runs of one code: [(code, [edge indices])]."""
    groups = []
    for index, code in enumerate(codes):
        if groups and groups[-1][0] == code:
            groups[-1][1].append(index)
        else:
            groups.append((int(code), [index]))
    return groups


def dedupe(sequence):
    return [code for code, _ in code_groups(sequence)]


def emit_steps(walks):
    """Step figures over one walk's steps or the worst of several."""
    worst = windowmeasure.worst_of_walks(*walks)
    spice.emit("monotonic_codes", worst["monotonic_codes"])
    spice.emit("step_min_ps", worst["step_min"] * 1e12)
    spice.emit("step_max_ps", worst["step_max"] * 1e12)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sample", action="store_true", help="the up walk of a sample, without a seed")
    arguments = parser.parse_args()

    corner = spice.Corner.from_env()
    # no chain in CI waits on this bench, so its runs take the cores the others leave idle
    spice.lower_priority()
    target = float(os.environ.get("SELECTOR_MHZ", "500")) * 1e6
    runs = Runs(corner)
    band, vctrl, state, wave = find_operating_point(corner, runs, target)
    period, first_fall, frequency = settled(corner, wave)
    spice.emit("tuning_cpu_s", sum(runs.cpu))
    spice.emit("ring_band", band)
    spice.emit("ring_vctrl", vctrl)
    spice.emit("ring_mhz", frequency / 1e6)

    if corner.seed is not None or arguments.sample:
        # a sample prints the step figures alone; the corner runs carry the rest
        result = sample_run(corner, runs, band, vctrl, state, period, first_fall)
        result["steps"] = [result["steps"]]
        emit_steps(result["steps"])
    else:
        result = corner_run(corner, runs, band, vctrl, state, period, first_fall)
        emit_steps(result["steps"])
        spice.emit("edge_move_max_ps", result["edge_move_max"] * 1e12)
        spice.emit("duty_min_pct", result["duty"][0] * 100)
        spice.emit("duty_max_pct", result["duty"][1] * 100)
        spice.emit("pulse_change_max_steps", result["pulse_change_max"])
        spice.emit("min_pulse_ps", result["min_pulse"] * 1e12)
        spice.emit("reset_start_ok", result["reset_ok"])
        spice.emit("clk_out_edges_before_reset", result["edges_before_reset"])
        spice.emit("selector_power_mw", result["power"] * 1e3)
    steps = np.vstack(result["steps"])
    spice.emit("step_deviation_ps", float(np.max(np.abs(steps - period / CODES))) * 1e12)
    table = Path(corner.dir) / "steps.txt"
    header = "code " + " ".join(("step_up_ps", "step_down_ps")[:len(steps)]) + "\n"
    table.write_text(header + "".join(f"{(k + 1) % CODES} " + " ".join(f"{s * 1e12:.3f}" for s in column) + "\n"
                                      for k, column in enumerate(steps.T)))

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)
    spice.emit("longest_run_cpu_s", runs.longest())


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, rawfile.RawError, ValueError) as error:
        print(f"selector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
