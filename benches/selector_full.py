#!/usr/bin/env python3
"""Selector bench, full sweep: the method of the first selector bench, kept to check the faster one.

Three transients run side by side. In each the live selector powers up with every select line
low and is reset. Once the ring has settled, two of them walk the Gray code up, from 0 to 64 and
from 64 through the wrap, and the third, which also carries the replica, walks it down from the
wrap. Each output edge is tagged with the code held by the select registers at that moment, so
the step table comes from settled edges only.
"""

import argparse
import concurrent.futures
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import rawfile  # noqa: E402
import spice  # noqa: E402

F_TARGET = 500e6
PERIOD = 1 / F_TARGET
CODES = 128
# The ring starts from uic in about 12 ns, and its period still moves by 3 % over the next 40 ns
SETTLE = 60e-9
# Each code is held for a number of output cycles, two going up and one going down. The output
# period differs from the ring's by one step per code, and the margin covers the ring frequency
# found without the selectors, so no code of the up sweep loses its settled second edge.
CYCLES_UP = 2
CYCLES_DOWN = 1
HOLD_MARGIN = 0.03
WORKERS = 3
PIN_LOAD = "20f"
CLK_LOAD = "200f"
SUPPLY_OHMS = "1"
SOURCE_OHMS = "1k"
EDGE = 100e-12
RING_SURVEY = 30e-9
RING_RUN = 80e-9
SEARCH_RUNS = 8
FREQ_TOLERANCE = 0.003
# reset while the ring runs, checked over the rest of the settling time
RESET_LOW = (20e-9, 25e-9)
RESET_CHECK = 35e-9
DEAD_CHECK = 10e-9
# two synchroniser flops and the last rank: a code reaches the select lines 2 to 3 cycles late
TAIL = 6 * PERIOD

PHASES = " ".join(f"ph{k}" for k in range(16))
VECTORS = ["v(ph0)", "v(clk_out)", "v(clk_replica)", "v(probecode)", "v(probehot)",
           "i(vsel)", "i(vrep)"]


def saved_vectors(replica):
    return VECTORS if replica else [vector for vector in VECTORS if "rep" not in vector]


def gray(code):
    return code ^ (code >> 1)


# Deck pieces

def common_lines(corner, vctrl, band):
    lines = [
        "* selector bench",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "analog" / "ring.spice"}"',
        ".options klu rshunt=1e9",
        f"vring vringsrc 0 {corner.vdd}",
        f"rring vringsrc vddring {SUPPLY_OHMS}",
        f"vctrl vctrl 0 {vctrl:.5f}",
    ]
    for bit in range(3):
        level = corner.vdd if (band >> bit) & 1 else 0
        lines.append(f"vband{bit} band{bit} 0 {level}")
    lines.append(f"xring vctrl band0 band1 band2 {PHASES} vbp vbn vddring 0 ring")
    lines += [f"cpin{k} ph{k} 0 {PIN_LOAD}" for k in range(16)]
    return lines


def ring_deck(corner, vctrl, band, name, tstop=RING_RUN):
    lines = common_lines(corner, vctrl, band)
    # stand-in for the two selectors' inputs, about 10 fF each
    lines += [f"cselectors{k} ph{k} 0 20f" for k in range(16)]
    lines += [".ic v(xring.node0)=0 v(xring.node8)={:.3f}".format(corner.vdd)]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {tstop:.5e} 0 20p uic",
        f"wrdata {name}.txt v(ph0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pwl(times_levels):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in times_levels) + ")"


def step_source(name, node, first, changes, vdd):
    """Source through a real resistance, with EDGE-long transitions at the given times."""
    points = [(0.0, first * vdd)]
    level = first
    for time, new in changes:
        if new == level:
            continue
        points += [(time, level * vdd), (time + EDGE, new * vdd)]
        level = new
    return [f"v{name} {name}src 0 {pwl(points)}", f"r{name} {name}src {node} {SOURCE_OHMS}"]


def power_up_ic(instance, vdd):
    """Every select rank, synchroniser and decoded select line low, as after a bad power-up."""
    flops = [(f"xcoarse.{kind}{m}", f"x{kind}reg{m}") for kind in ("member", "group") for m in range(1, 4)]
    flops += [(f"xcoarse.fg{bit}", f"xfinereg{bit}") for bit in range(3)]
    for bit in range(7):
        flops.append((f"xcoarse.meta{bit}", f"xsyncfirst{bit}"))
        flops.append((f"xcoarse.gray{bit}", f"xsyncsecond{bit}"))
    pairs = []
    for node, flop in flops:
        pairs.append(f"v({instance}.{node})=0")
        pairs.append(f"v({instance}.xcoarse.{flop}.s3)={vdd}")
    # the flops of member 0 and group 0 hold the complement line, high when the line is low
    for kind in ("member", "group"):
        pairs += [f"v({instance}.xcoarse.{kind}bar0)={vdd}", f"v({instance}.xcoarse.x{kind}reg0.s3)=0",
                  f"v({instance}.xcoarse.{kind}0)=0"]
    lines = [f"v({instance}.fsel{f})=0" for f in range(8)]
    pairs += lines
    pairs += [f"v({instance}.xcoarse.rst)=0", f"v({instance}.xcoarse.rstn)={vdd}"]
    return [".ic " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]


def code_probes(vdd):
    """Behavioural probes, outside the circuit, reading the live selector's decoded select lines."""
    terms = []
    for k in range(16):
        group, place = divmod(k, 4)
        member = place if group % 2 == 0 else 3 - place
        terms.append(f"{k}*v(xsel.xcoarse.group{group})*v(xsel.xcoarse.member{member})")
    interval = " + ".join(terms)
    tap = " + ".join(f"{f}*v(xsel.fsel{f})" for f in range(1, 8))
    hot = " + ".join([f"v(xsel.xcoarse.member{m})" for m in range(4)]
                     + [f"v(xsel.xcoarse.group{g})" for g in range(4)]
                     + [f"v(xsel.fsel{f})" for f in range(8)])
    return [
        f"bcode probecode 0 v = ({interval})*8/{vdd * vdd} + ({tap})/{vdd}",
        f"bhot probehot 0 v = ({hot})/{vdd}",
    ]


def schedule(up_count, total, ring_period):
    """Start time of each code of the sweep and the end of the last one."""
    up_hold = CYCLES_UP * ring_period * (1 + 1 / CODES / CYCLES_UP) * (1 + HOLD_MARGIN)
    down_hold = CYCLES_DOWN * ring_period * (1 - 1 / CODES / CYCLES_DOWN) * (1 + HOLD_MARGIN)
    starts = []
    time = SETTLE
    for index in range(total):
        starts.append(time)
        time += up_hold if index < up_count else down_hold
    return starts, time


def full_deck(corner, vctrl, band, codes, starts, tstop, name, replica):
    vdd = corner.vdd
    lines = common_lines(corner, vctrl, band)
    lines.insert(4, f'.include "{ROOT / "analog" / "selector.spice"}"')
    lines += [
        f"vsel vselsrc 0 {vdd}",
        f"rsel vselsrc vddsel {SUPPLY_OHMS}",
        f"vrep vrepsrc 0 {vdd}",
        f"rrep vrepsrc vddrep {SUPPLY_OHMS}",
        f"xsel {PHASES} g0 g1 g2 g3 g4 g5 g6 rst_n vbp vbn band0 band1 band2 clk_out vddsel 0 selector",
        f"cclk clk_out 0 {CLK_LOAD}",
    ]
    if replica:
        lines += [
            f"xrep {PHASES} vbp vbn band0 band1 band2 clk_replica vddrep 0 selector_replica",
        ]
    else:
        # The replica's mux and string stay, so the phases carry their full load. Its fine mux
        # and buffer only load the string, and are left out to save time.
        lines += [
            f"xrepmux {PHASES} replead replag rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 vddrep 0 coarsemux_fixed",
            "xrepstring replead replag rtap0 rtap1 rtap2 rtap3 rtap4 rtap5 rtap6 rtap7 vddrep 0 interpolator",
        ]

    # The Gray inputs hold the first code from the start, so the registers load it after reset.
    for bit in range(7):
        changes = [(start, (gray(code) >> bit) & 1) for start, code in zip(starts, codes)]
        lines += step_source(f"g{bit}", f"g{bit}", (gray(codes[0]) >> bit) & 1, changes, vdd)
    lines += step_source("rst", "rst_n", 1, [(RESET_LOW[0], 0), (RESET_LOW[1], 1)], vdd)

    lines += code_probes(vdd)
    lines.append(f".ic v(xring.node0)=0 v(xring.node8)={vdd}")
    lines += power_up_ic("xsel", vdd)
    lines.append(f".ic v(rst_n)={vdd}")

    lines += [
        ".save " + " ".join(saved_vectors(replica)),
        ".control",
        "set num_threads=1",
        f"tran 2p {tstop:.5e} 0 20p uic",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Ring frequency search

def ring_frequency(corner, vctrl, band, name, tstop=RING_RUN):
    spice.run(ring_deck(corner, vctrl, band, name, tstop), name, corner.dir)
    wave = spice.read_wrdata(Path(corner.dir) / f"{name}.txt", ["v(ph0)"])
    rises = measure.crossings(wave["time"], wave["v(ph0)"], corner.vdd / 2, "rise")
    # the first cycles carry the start from uic
    if rises.size < 5:
        raise spice.BenchError(f"ring run {name}: {rises.size} rising edges, the ring did not run")
    cycles = min(8, rises.size - 3)
    return measure.frequency(wave["time"], wave["v(ph0)"], corner.vdd / 2, cycles=cycles)


def find_operating_point(corner, pool):
    mid = 0.5 * corner.vdd
    survey = {band: pool.submit(ring_frequency, corner, mid, band, f"ring_band{band}", RING_SURVEY)
              for band in range(8)}
    frequencies = {band: job.result() for band, job in survey.items()}
    band = min(frequencies, key=lambda b: abs(np.log(frequencies[b] / F_TARGET)))

    # regula falsi on vctrl inside the calibration window, widened once if the band falls short
    low, high = 0.3 * corner.vdd, 0.7 * corner.vdd
    ends = pool.map(lambda v: ring_frequency(corner, v[0], band, v[1]), ((low, "ring_low"), (high, "ring_high")))
    f_low, f_high = ends
    if (f_low - F_TARGET) * (f_high - F_TARGET) > 0:
        low, high = 0.15 * corner.vdd, 0.85 * corner.vdd
        ends = pool.map(lambda v: ring_frequency(corner, v[0], band, v[1]),
                        ((low, "ring_low_wide"), (high, "ring_high_wide")))
        f_low, f_high = ends
        if (f_low - F_TARGET) * (f_high - F_TARGET) > 0:
            raise spice.BenchError(f"band {band} does not reach 500 MHz ({f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz)")

    best = min(((low, f_low), (high, f_high)), key=lambda p: abs(p[1] - F_TARGET))
    for run in range(SEARCH_RUNS):
        if abs(best[1] / F_TARGET - 1) < FREQ_TOLERANCE:
            break
        guess = low + (F_TARGET - f_low) * (high - low) / (f_high - f_low)
        guess = min(max(guess, low + 0.05 * (high - low)), high - 0.05 * (high - low))
        f_guess = ring_frequency(corner, guess, band, f"ring_search{run}")
        if (f_guess - F_TARGET) * (f_low - F_TARGET) > 0:
            low, f_low = guess, f_guess
        else:
            high, f_high = guess, f_guess
        if abs(f_guess - F_TARGET) < abs(best[1] - F_TARGET):
            best = (guess, f_guess)
    if abs(best[1] / F_TARGET - 1) >= FREQ_TOLERANCE:
        raise spice.BenchError(f"vctrl search ended at {best[1] / 1e6:.2f} MHz")
    return band, best[0], best[1]


# Sweep

def sweep_codes(count):
    """Up walks from code 0 and from code 64 through the wrap, and a down walk from code 0.

    Each up walk ends on the code where the next begins, so every step is read inside one run.
    The down walk holds code 0 after reset, then steps across the wrap and down to 0.
    """
    half = CODES // 2
    if count == CODES:
        up = [list(range(half + 1)), list(range(half, CODES)) + [0]]
        down = [0] + list(range(CODES - 1, -1, -1))
    else:
        # short smoke sweep across the first coarse boundary each way
        up = [list(range(count))]
        down = [0] + [CODES - k for k in range(1, count)]
    return up, down


def settled_edges(wave, vdd, t_from):
    """Rising clk_out edges after t_from, each with its code and its place in the ring cycle.

    The place is the time from the preceding ph0 edge as a share of that ph0 cycle, so a slow
    drift of the ring period does not show up as a step.
    """
    t = wave["time"]
    out = measure.crossings(t, wave["v(clk_out)"], vdd / 2, "rise")
    ref = measure.crossings(t, wave["v(ph0)"], vdd / 2, "rise")
    out = out[out > max(t_from, ref[0])]
    index = np.searchsorted(ref, out) - 1
    # the last ph0 cycle of the run is taken as long as the one before
    following = np.append(ref, 2 * ref[-1] - ref[-2])
    phases = (out - ref[index]) / (following[index + 1] - ref[index])

    # select lines are read a quarter period before each edge, while every phase in use is low
    sample = out - PERIOD / 4
    codes = np.interp(sample, t, wave["v(probecode)"])
    hot = np.interp(sample, t, wave["v(probehot)"])
    if np.any(np.abs(hot - 3) > 0.2):
        bad = out[np.argmax(np.abs(hot - 3) > 0.2)]
        raise spice.BenchError(f"select lines are not one-hot at {bad * 1e9:.2f} ns")
    # the probe weights the lines by up to 127, so a few mV of supply droop read as tenths
    rounded = np.rint(codes)
    if np.any(np.abs(codes - rounded) > 0.2 + 0.004 * rounded):
        raise spice.BenchError("select lines are between levels at an output edge")
    return out, rounded.astype(int), phases


def ring_period(wave, vdd, t_from):
    ref = measure.crossings(wave["time"], wave["v(ph0)"], vdd / 2, "rise")
    ref = ref[ref > t_from]
    if ref.size < 3:
        raise spice.BenchError("ph0 has too few edges for its period")
    return (ref[-1] - ref[0]) / (ref.size - 1)


def code_runs(codes, delays):
    """(code, edge count, delay of the last edge) for each run of one code."""
    runs = []
    for code, delay in zip(codes, delays):
        if runs and runs[-1][0] == code:
            runs[-1][1] += 1
            runs[-1][2] = delay
        else:
            runs.append([code, 1, delay])
    return runs


def check_walk(runs, expected, name):
    seen = [code for code, _, _ in runs]
    if seen != list(expected):
        raise spice.BenchError(f"{name}: selector walked {seen[:12]}... instead of {list(expected)[:12]}...")


def check_down(runs, expected):
    """Codes of the one-cycle down sweep that never reached an output edge.

    At one cycle a code, a code can be overtaken by the next before an output edge reads it, so
    the down walk need only keep its order and visit every ring interval.
    """
    seen = [code for code, _, _ in runs]
    position = 0
    for code in seen:
        if code not in expected[position:]:
            raise spice.BenchError(f"down sweep: code {code} out of order in {seen[:16]}...")
        position = expected.index(code, position) + 1
    if not seen or seen[-1] != expected[-1]:
        raise spice.BenchError("down sweep did not reach its last code")
    missing = sorted({code // 8 for code in expected} - {code // 8 for code in seen})
    if missing:
        raise spice.BenchError(f"down sweep skipped ring intervals {missing}")
    return len(expected) - len(seen)


def reset_start(wave, vdd):
    """1 when clk_out, dead after power-up, runs at the ring frequency once reset is released."""
    t = wave["time"]
    if dead_before_reset(wave, vdd) > 0 or ring_edges_before_reset(wave, vdd) < 2:
        return 0
    keep = (t > RESET_CHECK) & (t < SETTLE)
    rises = measure.crossings(t[keep], wave["v(clk_out)"][keep], vdd / 2, "rise")
    if rises.size < 5:
        return 0
    f_out = measure.frequency(t[keep], wave["v(clk_out)"][keep], vdd / 2)
    f_ring = measure.frequency(t[keep], wave["v(ph0)"][keep], vdd / 2)
    return int(abs(f_out / f_ring - 1) < 0.01)


def edges_before_reset(wave, vdd, vector):
    t = wave["time"]
    keep = (t > DEAD_CHECK) & (t < RESET_LOW[0])
    return measure.crossings(t[keep], wave[vector][keep], vdd / 2, "rise").size


def dead_before_reset(wave, vdd):
    return edges_before_reset(wave, vdd, "v(clk_out)")


def ring_edges_before_reset(wave, vdd):
    return edges_before_reset(wave, vdd, "v(ph0)")


def walk(corner, wave, t_from):
    """Settled output edges of one run, as runs of (code, edge count, delay of the last edge)."""
    period = ring_period(wave, corner.vdd, t_from)
    _, edge_codes, phases = settled_edges(wave, corner.vdd, t_from)
    return code_runs(edge_codes, phases * period), period


def report(corner, up_waves, down_wave, up_codes, down_codes, band, vctrl, f_ring, full):
    vdd = corner.vdd
    t_from = SETTLE + PERIOD / 2

    walks = [walk(corner, wave, t_from) for wave in up_waves]
    up_runs = [runs for runs, _ in walks]
    period = walks[0][1]
    for index, (runs, codes) in enumerate(zip(up_runs, up_codes)):
        check_walk(runs, codes, f"up sweep {index + 1}")
    down_runs, _ = walk(corner, down_wave, t_from)
    if not down_runs or down_runs[0][0] != 0:
        raise spice.BenchError("down sweep did not start at code 0")
    skipped = check_down(down_runs[1:], down_codes[1:])

    # A Gray change that meets the synchroniser at its clock edge is taken a cycle late, and the
    # next code then gets one edge. Only a coarse step (tap 0) has a late first edge, so a single
    # edge is accepted after a fine step.
    short = [code for runs in up_runs for code, count, _ in runs if count < CYCLES_UP]
    coarse = [code for code in short if code % 8 == 0]
    if coarse:
        raise spice.BenchError(f"up sweep: coarse codes {coarse[:8]} have one edge, so no settled edge")

    pulses = []
    for wave in up_waves + [down_wave]:
        t = wave["time"]
        keep = t > t_from
        pulses.append(measure.min_pulse(t[keep], wave["v(clk_out)"][keep], vdd / 2))

    # power with the code held or stepping up, and the replica's over the whole down run
    t = up_waves[0]["time"]
    power_selector = measure.average_power(t, -up_waves[0]["i(vsel)"], vdd, t_from, t[-1])
    t = down_wave["time"]
    power_replica = measure.average_power(t, -down_wave["i(vrep)"], vdd, t_from, t[-1])
    ref = measure.crossings(t, down_wave["v(ph0)"], vdd / 2, "rise")
    replica = measure.crossings(t, down_wave["v(clk_replica)"], vdd / 2, "rise")
    replica = replica[(replica > t_from) & (replica > ref[0])]
    if replica.size < 3:
        raise spice.BenchError("clk_replica has too few edges")
    replica_delay = np.mean(replica - ref[np.searchsorted(ref, replica) - 1])
    code0 = up_runs[0][0][2]

    spice.emit("reset_start_ok", min(reset_start(wave, vdd) for wave in up_waves + [down_wave]))
    spice.emit("min_pulse_ps", min(pulses) * 1e12)
    spice.emit("min_pulse_up_ps", min(pulses[:-1]) * 1e12)
    spice.emit("min_pulse_down_ps", pulses[-1] * 1e12)
    spice.emit("ring_band", band)
    spice.emit("ring_vctrl", vctrl)
    spice.emit("ring_search_mhz", f_ring / 1e6)
    spice.emit("ring_mhz", 1e-6 / period)
    spice.emit("selector_power_mw", power_selector * 1e3)
    spice.emit("replica_power_mw", power_replica * 1e3)
    spice.emit("replica_delay_ps", replica_delay * 1e12)
    spice.emit("replica_offset_ps", measure._wrap(code0 - replica_delay, period) * 1e12)
    spice.emit("edges_up_min", min(count for runs in up_runs for _, count, _ in runs))
    spice.emit("up_codes_one_edge", len(short))
    spice.emit("down_codes_skipped", skipped)
    if not full:
        return

    steps, joined = measure.joined_steps([[delay for _, _, delay in runs] for runs in up_runs], period)
    if len(steps) != CODES:
        raise spice.BenchError(f"up sweeps gave {len(steps)} steps")
    wrap_repeat = abs(measure._wrap(joined[CODES] - joined[0], period))

    spice.emit("monotonic_codes", sum(step > 0 for step in steps))
    spice.emit("step_min_ps", min(steps) * 1e12)
    spice.emit("step_max_ps", max(steps) * 1e12)
    spice.emit("step_deviation_ps", max(abs(step - period / CODES) for step in steps) * 1e12)
    spice.emit("wrap_repeat_ps", wrap_repeat * 1e12)

    table = Path(corner.dir) / "steps.txt"
    table.write_text("code delay_up_ps step_ps\n"
                     + "".join(f"{code} {joined[code] * 1e12:.3f} {steps[code] * 1e12:.3f}\n" for code in range(CODES)))


def sweep(corner, vctrl, band, f_ring, codes, up_count, name, replica):
    starts, end = schedule(up_count, len(codes), 1 / f_ring)
    spice.run(full_deck(corner, vctrl, band, codes, starts, end + TAIL, name, replica), name, corner.dir)
    return rawfile.read_raw(Path(corner.dir) / f"{name}.raw", ["time"] + saved_vectors(replica))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", type=int, default=CODES, help="short smoke sweep over the first codes")
    arguments = parser.parse_args(argv)
    full = arguments.codes == CODES
    corner = spice.Corner.from_env()

    # Eight mismatch samples of this bench beside the corner runs overrun CI's time. Until the
    # bench is cheaper a sample stops here and fails, and its rows stand on the pending list.
    if corner.seed is not None:
        raise spice.BenchError(f"mismatch sample {corner.seed} not run: the sweep does not fit "
                               "CI's time eight times over")

    up_codes, down_codes = sweep_codes(arguments.codes)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        band, vctrl, f_ring = find_operating_point(corner, pool)
        up_jobs = [pool.submit(sweep, corner, vctrl, band, f_ring, codes, len(codes), f"sweep_up{index + 1}", False)
                   for index, codes in enumerate(up_codes)]
        # the down walk holds code 0 for one up hold after reset, then steps once a cycle
        down_job = pool.submit(sweep, corner, vctrl, band, f_ring, down_codes, 1, "sweep_down", True)
        up_waves = [job.result() for job in up_jobs]
        down_wave = down_job.result()

    waves = up_waves + [down_wave]
    spice.emit("clk_out_edges_before_reset", max(dead_before_reset(wave, corner.vdd) for wave in waves))
    report(corner, up_waves, down_wave, up_codes, down_codes, band, vctrl, f_ring, full)
    spice.emit("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, rawfile.RawError, ValueError) as error:
        print(f"selector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
