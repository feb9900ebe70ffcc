#!/usr/bin/env python3
"""Closed-loop bench: codes from the model's block runs, then the settling run and the two transistor runs."""

import concurrent.futures
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402
import rawfile  # noqa: E402
import spice  # noqa: E402

TARGET_HZ = 500e6
REF_HZ = 50e6
REF_PERIOD_S = 1 / REF_HZ
RATIO = 10
DIVIDER_SELECT = (1, 0)        # sel0, sel1 for a ratio of 10
BANDS = 8

# Gain trim, the rule of the logic: code = round(TRIM_K / dcount) from two 256-cycle counts
TRIM_K = 1418
TRIM_CYCLES = 256
CODE_MIN, CODE_MAX = 16, 63

# Settling run: 1 ns start error, settled and held
SETTLING_ERROR_S = 1e-9
SETTLING_S = 1.5e-6
HOLD_CYCLES = 20
HOLD_TOLERANCE_S = 15e-12
MAX_OFFSET_S = 200e-12

# Transistor runs: two frequency readings with vctrl held, then started in lock for STEP_CYCLE
# reference cycles and COMPARED_CYCLES more, in one run with the reference edges STEP_S later from
# STEP_CYCLE on and in one without. The two must agree within SAME_START_S before the step.
STEP_CYCLE = 1
COMPARED_CYCLES = 10
CYCLES = STEP_CYCLE + COMPARED_CYCLES
STEP_S = 200e-12
SAME_START_S = 1e-12
READINGS = ((12e-9, 36.1e-9, RATIO), (4e-9, 27.1e-9, RATIO))   # settle, length, periods
HOLD_V3_S = 4e-9
FIRST_EDGE_AFTER_S = 2.5e-9
PROBE_EDGE_S = 4e-9
RUN_LIMIT_S = 300e-9
MAX_STEP = "40p"
IDLE_BEFORE_S = 2e-9
HALF_OUT_S = 0.5 / TARGET_HZ

PAD_EDGE_S = 200e-12
PIN_LOAD = "20f"
CLK_OUT_LOAD = "200f"
RING_PHASE_LOAD = "60f"         # selectors' inputs and wire, for the ring-only tuning runs
PHASES = " ".join(f"ph{k}" for k in range(16))

# The corner whose transistor run takes longest, and how far the others lower their priority.
# The others also run the loaded ring and the settling run after their transistor runs rather than
# beside them, since they end well before the fast corner's chain.
LONGEST_CORNER = "fast"
OTHER_CORNERS_NICE = 5
OTHER_CORNERS_PROCESSES = 2

# ngspice runs at a time: the model bench's block runs sit on the bench's longest chain, and the
# two transistor runs go side by side with the ring curve and settling runs
PROCESSES = 4
PROCESSES_VARIABLE = "LOOP_BENCH_PROCESSES"

# Ring with the loop's loads at the ring-only vctrl and CURVE_SPAN_V either side: (side, settling
# time) in run order, each read over RATIO replica periods, since the divider's switching moves
# the ring's periods in a pattern that long
CURVE_SPAN_V = 0.04
CURVE_READINGS = ((0, 12e-9), (1, 6e-9), (-1, 8e-9))
CURVE_SLOWEST = 0.92

# Model step runs
MODEL_LIMIT_S = 120

# Power by block: in the transistor deck each group's supply reaches vdd through a 0 V source of its
# own, named after the group, in the levels of METERED_LEVELS rewritten with one supply pin a group
SUPPLY_GROUPS = {
    "replicabias": "ring", "delaycell": "ring", "bandbank": "ring", "phasebuf": "phasebuf",
    "selector": "selector", "selector_replica": "replica",
    "refbuf": "frontend", "pfd": "frontend", "chargepump": "frontend", "preset": "frontend",
    "divider": "divider",
}
GROUPS = ("ring", "phasebuf", "selector", "replica", "frontend", "divider")
METERED_LEVELS = ("ring", "clockcore", "pll")
LEVEL_FILES = (ROOT / "analog" / "ring.spice", ROOT / "analog" / "pll.spice")
GROUP_SUPPLIES = " ".join(f"vdd_{group}" for group in GROUPS)

# Vectors of the transistor runs
SAVED = ["v(ref_in)", "v(xpll.refclk)", "v(fb)", "v(clk_out)", "v(xpll.clk_replica)", "v(vctrl)", "v(vc1)",
         "i(vsupply)", *[f"i(vmeter_{group})" for group in GROUPS]]
POWER_SUM_TOLERANCE = 0.01
_STEP_LINE = re.compile(r"^\s*(error|vctrl)_(\d+)\s*=\s*(\S+)\s*$")


def nets(value, width):
    return " ".join("vdd" if (value >> index) & 1 else "0" for index in range(width))


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def processes(environ=None):
    """ngspice runs at a time, PROCESSES unless the environment asks for fewer."""
    environ = os.environ if environ is None else environ
    text = environ.get(PROCESSES_VARIABLE, "").strip()
    if not text:
        return PROCESSES
    try:
        count = int(text)
    except ValueError:
        raise spice.BenchError(f"{PROCESSES_VARIABLE}={text!r} is not a whole number") from None
    if count < 1:
        raise spice.BenchError(f"{PROCESSES_VARIABLE}={count} leaves no run")
    return min(count, PROCESSES)


def run_deck(deck, name, workdir):
    """One ngspice run, checked as spice.run checks it, and its own CPU seconds from wait4. It has
    no time limit, since every deck ends by its own stop time."""
    if "set num_threads=1" not in deck:
        raise spice.BenchError(f"deck {name} lacks 'set num_threads=1'")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(deck if deck.endswith("\n") else deck + "\n")
    log_path = workdir / f"{name}.log"
    if log_path.exists():
        log_path.unlink()
    with open(workdir / f"{name}.console", "w") as console:
        # a process group of its own, in this session (see spice.run)
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", log_path.name], cwd=workdir,
                                   stdin=subprocess.DEVNULL, stdout=console, stderr=subprocess.STDOUT,
                                   process_group=0)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"ngspice {name}: {cpu:.1f} s CPU", file=sys.stderr)
    code = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if code != 0:
        raise spice.BenchError(f"ngspice {name} exited with {code} (log {log_path})")
    errors = spice.error_lines(log) + spice.error_lines((workdir / f"{name}.console").read_text(errors="replace"))
    if errors:
        raise spice.BenchError(f"ngspice {name} reported errors (log {log_path}):\n" + "\n".join(errors[:20]))
    if not log:
        raise spice.BenchError(f"ngspice {name} wrote no log {log_path}")
    return log, cpu


class Runs:
    """ngspice runs of the bench in a pool of threads, with the CPU time of each."""

    def __init__(self, limit, times=None):
        self.pool = concurrent.futures.ThreadPoolExecutor(limit)
        self.times = {} if times is None else times

    def start(self, job):
        deck, name, workdir = job
        return self.pool.submit(self.run, deck, name, workdir)

    def run(self, deck, name, workdir):
        log, cpu = run_deck(deck, name, workdir)
        self.times[str(Path(workdir) / name)] = cpu
        return log

    def run_many(self, jobs):
        return [future.result() for future in [self.start(job) for job in jobs]]

    def cpu(self, job):
        return self.times[str(Path(job[2]) / job[1])]

    def longest(self):
        return max(self.times.values()) if self.times else 0.0


# ring-only tuning

def ring_deck(corner, band, vctrl, keep_all=False):
    return "\n".join([
        f"kauri-phase ring tuning, band {band}, vctrl {vctrl:.4f}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'analog' / 'ring.spice'}",
        f"vsupply supply 0 {corner.vdd}",
        "rsupply supply vdd 1",
        f"vctrl vctrl 0 {vctrl:.5f}",
        f"xring vctrl {nets(band, 3)} {PHASES} vbp vbn vdd 0 ring",
        *[f"cload{k} ph{k} 0 {RING_PHASE_LOAD}" for k in range(16)],
        "" if keep_all else ".save v(ph0)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "tran 5p 40n 0 20p",
        "set filetype=binary",
        "write ring.raw" if keep_all else "write ring.raw v(ph0)",
        ".endc",
        ".end",
    ])


def ring_job(corner, band, vctrl, keep_all=False):
    tag = "state" if keep_all else f"{vctrl:.4f}"
    work = Path(corner.dir) / f"ring_b{band}_{tag}"
    work.mkdir(parents=True, exist_ok=True)
    return ring_deck(corner, band, vctrl, keep_all), "ring", str(work)


def ring_state(work, prefix="xpll.xcore."):
    """.ic lines that start the loop's ring mid-cycle, from a settled ring-only run."""
    vectors = rawfile.read_raw(Path(work) / "ring.raw")
    lines = []
    for name, values in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node.startswith("xring.") or node in ("vbp", "vbn"):
            lines.append(f".ic v({prefix}{node})={values[-1]:.5f}")
        # the live select clocks' filtered bias copy, whose pole would still be settling in lock
        if node in ("vbp", "vbn"):
            lines.append(f".ic v({prefix}xlive.xcoarse.xclock.{node}f)={values[-1]:.5f}")
    if len(lines) < 50:
        raise spice.BenchError(f"ring state: only {len(lines)} nodes read")
    return "\n".join(lines)


def choose_codes(corner, table):
    """Band, pump code and first vctrl from the model bench's tuning table, chosen the way
    calibration does."""
    mids = [table[band][1] for band in range(BANDS)]
    order = sorted(range(BANDS), key=lambda band: abs(mids[band] - TARGET_HZ))
    for band in order[:2]:
        low, mid, high = table[band]
        if low <= TARGET_HZ <= high:
            break
    else:
        raise spice.BenchError(f"no band holds {TARGET_HZ / 1e6:.0f} MHz, mid taps {mids}")

    outer = high if TARGET_HZ >= mid else low
    rule_code, dcount = measure.trim_code(mid, outer, RATIO, REF_HZ, TRIM_K, TRIM_CYCLES)
    trim_error = int(not CODE_MIN <= rule_code <= CODE_MAX)
    code = min(max(rule_code, CODE_MIN), CODE_MAX)
    return {"band": band, "code": code, "rule_code": rule_code, "trim_error": trim_error,
            "dcount": dcount, "mids": mids, **band_point(corner, table, band)}


def band_point(corner, table, band):
    """Counted Kvco, first vctrl for the target on the taps' curve, and band edges of one band."""
    low, mid, high = table[band]
    outer = high if TARGET_HZ >= mid else low
    levels = [tap * corner.vdd for tap in blocks.TAPS]
    vctrl = blocks.solve(blocks.quadratic(list(zip(levels, table[band]))), TARGET_HZ, levels[0], levels[-1])
    if vctrl is None:
        raise spice.BenchError(f"band {band} curve does not reach {TARGET_HZ / 1e6:.0f} MHz")
    return {"kvco": abs(outer - mid) / (0.2 * corner.vdd), "vctrl": vctrl, "low": low, "high": high}


def logic_codes(corner, table, codes, chosen):
    """Band and pump code that the logic chose in the model's cold start, with the first vctrl from
    that band's curve. Where the cold start did not lock, the table's choice stands and locked must
    read 0."""
    if not chosen["lock"]:
        flags = [name for name in ("band_error", "trim_error", "timeout_error") if chosen[name]]
        print(f"loop bench: the model's cold start at ratio {RATIO} did not lock ({', '.join(flags) or 'no flag'}); "
              f"the runs below use band {codes['band']} and code {codes['code']} from the tuning table",
              file=sys.stderr)
        return {**codes, "logic_lock": 0}
    band, code = int(chosen["band"]), int(chosen["code"])
    if (band, code) != (codes["band"], codes["rule_code"]):
        print(f"loop bench: the logic chose band {band} and code {code}, the tuning table band {codes['band']} "
              f"and code {codes['rule_code']}", file=sys.stderr)
    return {**codes, "band": band, "code": code, "rule_code": code, "trim_error": 0, "logic_lock": 1,
            **band_point(corner, table, band)}


# ring with the loop's loads, for the model's curve near lock

def curve_segments(centre):
    """(vctrl, start, end) of each reading of the ring curve run, in run order."""
    segments, begin = [], 0.0
    length = (RATIO + 1) / (CURVE_SLOWEST * TARGET_HZ)
    for side, settle in CURVE_READINGS:
        segments.append((centre + side * CURVE_SPAN_V, begin + settle, begin + settle + length))
        begin += settle + length
    return segments


def curve_deck(corner, codes, state):
    """The ring with every load that the loop deck puts on it (live selector at code 0, replica
    path, divider, pins, supply through 1 ohm), vctrl stepped through the readings of
    curve_segments."""
    vdd = corner.vdd
    sel0, sel1 = ("vdd" if bit else "0" for bit in DIVIDER_SELECT)
    segments = curve_segments(codes["vctrl"])
    points = [f"0 {segments[0][0]:.6f}"]
    for (before, _, end), (after, _, _) in zip(segments[:-1], segments[1:]):
        points += [f"{end:.5e} {before:.6f}", f"{end + 100e-12:.5e} {after:.6f}"]
    return "\n".join([
        f"kauri-phase ring with the loop's loads, band {codes['band']}, vctrl {codes['vctrl']:.4f}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'analog' / 'ring.spice'}",
        f".include {ROOT / 'analog' / 'selector.spice'}",
        f".include {ROOT / 'analog' / 'pll.spice'}",
        "",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        f"vctrl vctrl 0 pwl({' '.join(points)})",
        f"vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})",
        "rreset reset_source rst_n 1k",
        *[f"cpin{k} ph{k} 0 {PIN_LOAD}" for k in range(16)],
        f"cload clk_out 0 {CLK_OUT_LOAD}",
        f"xcore vctrl {nets(codes['band'], 3)} {nets(0, 7)} rst_n clk_out clk_replica {PHASES} vdd 0 clockcore",
        f"xdivider clk_replica {sel0} {sel1} fb vdd 0 divider",
        "* the PFD's feedback input as the divider's load",
        "xpfd 0 fb 0 up upb dn dnb vdd 0 pfd",
        f".ic v(vdd)={vdd}",
        state,
        ".save v(clk_replica) v(vctrl)",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        f"tran 10p {segments[-1][2]:.5e} 0 {MAX_STEP} uic",
        "set filetype=binary",
        "write curve.raw v(clk_replica) v(vctrl)",
        ".endc",
        ".end",
    ])


def curve_points(time_s, replica, vdd, segments):
    """(vctrl, frequency) of each reading, in rising vctrl, from RATIO replica periods that start
    in its window."""
    rises = measure.crossings(time_s, replica, vdd / 2, "rise")
    points = []
    for level, begin, end in segments:
        inside = rises[(rises >= begin) & (rises <= end)]
        if inside.size < RATIO + 1:
            raise spice.BenchError(f"ring curve run: {inside.size} replica edges at {level:.4f} V, "
                                   f"{RATIO + 1} needed")
        points.append((level, RATIO / (inside[RATIO] - inside[0])))
    return sorted(points)


def ring_curve(points, target):
    """vctrl where the quadratic through the three points meets the target, and its slope there.
    Where the curve does not reach the target within one span beyond the points, the bench stops."""
    coefficients = blocks.quadratic(points)
    low, high = points[0][0], points[-1][0]
    span = high - low
    vctrl = blocks.solve(coefficients, target, low - span / 2, high + span / 2)
    if vctrl is None:
        raise spice.BenchError(f"the ring with the loop's loads does not reach {target / 1e6:.0f} MHz near "
                               f"{low:.3f} to {high:.3f} V ({[f / 1e6 for _, f in points]} MHz)")
    slope = blocks.slope(coefficients, vctrl)
    if not slope > 0:
        raise spice.BenchError(f"the ring curve falls with vctrl ({slope:.3g} Hz/V)")
    return vctrl, slope


def local_parameters(values, band, pairs):
    """The model's parameters with the band's curve near the operating point replaced by three
    measured points."""
    local = dict(values, ring_local_band=band)
    for index, (level, frequency) in enumerate(pairs):
        local[f"ring_local_v{index}"] = level
        local[f"ring_local_f{index}"] = frequency
    return local


# model fitted at the corner, and its step run

def fit_model(corner, workers):
    """The model bench's block runs at the corner, in their own folder, and the parameter file.
    Returns the blocks found, the parameter file, the compiled run and each run's CPU seconds."""
    work = Path(corner.dir) / "model"
    work.mkdir(parents=True, exist_ok=True)
    model_corner = dataclasses.replace(corner, dir=str(work))
    cpus = []

    def take(result):
        value, cpu = result
        cpus.append(cpu)
        return value

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        found = model_bench.characterise(model_corner, pool, take)
    parameter_file = work / "model.params"
    values = model_bench.parameters(model_corner, found["table"], found["pole"], found["pump"], found["pfd"],
                                    found["filter"], found["preset"], found["refbuf_s"], found["path"])
    model_bench.write_parameters(parameter_file, values, corner.name)
    return found, values, parameter_file, cpus


def parse_step(text, cycles):
    """Per-cycle phase errors (s) and vctrl (V) of the model's step run. Every cycle must be printed
    exactly once with a finite number, and the model must report no failed assertion."""
    found = {"error": {}, "vctrl": {}}
    failures = None
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == "model_errors":
            failures = fields[1].strip()
            continue
        match = _STEP_LINE.match(line)
        if not match:
            continue
        kind, index = match.group(1), int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise spice.BenchError(f"model step run printed {line.strip()!r}") from None
        if not math.isfinite(value):
            raise spice.BenchError(f"model step run printed {line.strip()!r}")
        if index in found[kind]:
            raise spice.BenchError(f"model step run printed {kind}_{index} twice")
        found[kind][index] = value
    if failures != "0":
        raise spice.BenchError(f"model step run: model_errors = {failures}")
    for kind, values in found.items():
        if sorted(values) != list(range(cycles)):
            raise spice.BenchError(f"model step run printed {kind} for cycles {sorted(values)}, "
                                   f"0 to {cycles - 1} needed")
    return (np.array([found["error"][k] for k in range(cycles)]),
            np.array([found["vctrl"][k] for k in range(cycles)]))


def model_step(image, parameter_file, codes, start, step_s, workdir, name):
    """The model's loop from the transistor runs' starting state, with the reference edges step_s
    later from STEP_CYCLE on. Returns per-cycle errors and vctrl, and the CPU seconds."""
    cycles = CYCLES
    output = Path(workdir) / f"{name}.log"
    args = ["vvp", "-n", str(image), f"+params={parameter_file}", "+mode=step", f"+ratio={RATIO}",
            f"+band={codes['band']}", f"+code={codes['code']}", f"+vctrl={start['vctrl']:.6f}",
            f"+vc1={start['vc1']:.6f}", f"+error0_s={start['error']:.6e}", f"+step_s={step_s:.6e}",
            f"+step_cycle={STEP_CYCLE}", f"+cycles={cycles}"]
    code, cpu = blocks.command(args, workdir, output, MODEL_LIMIT_S)
    text = output.read_text(errors="replace")
    if code != 0:
        raise spice.BenchError(f"model step run exited with {code}:\n{text[-2000:]}")
    errors, vctrl = parse_step(text, cycles)
    return errors, vctrl, cpu


def model_frequency(values, band, vctrl):
    """The model's ring frequency at vctrl: the quadratic through the band's local points where the
    parameters give them, otherwise through its three taps."""
    if values.get("ring_local_band") == band:
        points = [(values[f"ring_local_v{index}"], values[f"ring_local_f{index}"]) for index in range(3)]
    else:
        points = [(values[f"ring_v{index}"], values[f"ring_f_b{band}_v{index}"]) for index in range(3)]
    c0, c1, c2 = blocks.quadratic(points)
    return c0 + c1 * vctrl + c2 * vctrl * vctrl


# front end at its operating point

def frontend_job(corner, code, vctrl):
    """Deck of refbuf, PFD, pump and preset at their idle operating point (pump off, reference
    low), and the loop filter as drawn at the corner, as a (deck, name, folder) job. With uic alone
    the PFD outputs start at 0 V, which turns the up switches on at time 0 and leaves the pump's
    source nodes charged, so they bleed into vctrl for hundreds of ns. On silicon that settles
    during calibration."""
    work = Path(corner.dir) / "frontend_state"
    work.mkdir(parents=True, exist_ok=True)
    deck = "\n".join([
        "kauri-phase front end at its idle operating point",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vsupply vdd 0 {corner.vdd}",
        f"vforce vctrl 0 {vctrl:.5f}",
        f"vforce1 vc1 0 {vctrl:.5f}",
        "vpad ref_in 0 0",
        "vfb fb 0 0",
        "xrefbuf ref_in refclk vdd 0 refbuf",
        "xpfd refclk fb 0 up upb dn dnb vdd 0 pfd",
        f"xpump up upb dn dnb {nets(code, 6)} vctrl vdd 0 chargepump",
        "xfilter vctrl vc1 0 loopfilter",
        "xpreset 0 0 0 0 vctrl vc1 vdd 0 preset",
        "* filter as drawn, and the vctrl parasitics of the pump and preset, at 1 MHz",
        f"vr fr 0 dc {vctrl:.5f} ac 1",
        f"vr1 fc1 0 dc {vctrl:.5f} ac 0",
        "xfiltercopy fr fc1 0 loopfilter",
        f"vp pr 0 dc {vctrl:.5f} ac 1",
        f"xpumpcopy 0 vdd 0 vdd {nets(code, 6)} pr vdd 0 chargepump",
        "xpresetcopy 0 0 0 0 pr prc1 vdd 0 preset",
        f"vpc1 prc1 0 {vctrl:.5f}",
        ".control",
        "set num_threads=1",
        "op",
        "set filetype=binary",
        "write state.raw",
        "ac lin 1 1e6 1e6",
        "let c2 = imag(-i(vr)) / (2 * pi * 1e6)",
        "let cpar = imag(-i(vp)) / (2 * pi * 1e6)",
        "print c2 cpar",
        "alter vr ac=0",
        "alter vr1 ac=1",
        "ac lin 1 1e6 1e6",
        "let c1 = imag(-i(vr1)) / (2 * pi * 1e6)",
        "print c1",
        ".endc",
        ".end",
    ])
    return deck, "state", str(work)


def frontend_state(corner, log, work):
    """.ic levels of the front end and the filter's capacitances from the run of frontend_job."""
    work = Path(work)
    values = spice.read_measures(log, ["c1", "c2", "cpar"])
    levels = {}
    for name, level in rawfile.read_raw(work / "state.raw").items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node.split(".")[0] in ("xrefbuf", "xpfd", "xpump", "xpreset") or node in ("refclk", "up", "upb", "dn", "dnb"):
            levels[node] = float(level[-1])
    if len(levels) < 50:
        raise spice.BenchError(f"front-end state: only {len(levels)} nodes read")
    # The flop copy's output node is dynamic while the reference is low, so the operating point
    # leaves it undecided. Held high, the first reference edge gives a rising refclk.
    levels["xrefbuf.qn"] = corner.vdd
    filter_caps = {"c1": values["c1"], "c2": values["c2"] + values["cpar"]}
    if not (20e-12 < filter_caps["c1"] < 60e-12 and 0.2e-12 < filter_caps["c2"] < 2e-12):
        raise spice.BenchError(f"filter reads C1 {filter_caps['c1']:.3g} F and C2 {filter_caps['c2']:.3g} F")
    return levels, filter_caps


def ic_lines(levels, prefix):
    return "\n".join(f".ic v({prefix}{node})={level:.5f}" for node, level in levels.items())


# transistor run

def subcircuits(text):
    """Subcircuits of a SPICE text by name, each as its lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        fields = line.split()
        if fields[:1] == [".subckt"]:
            current = fields[1]
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if fields[:1] == [".ends"]:
                current = None
    return found


def metered_levels(text):
    """The levels of METERED_LEVELS in text as NAME_metered, with vdd split into GROUP_SUPPLIES.
    Every element on vdd must be an instance of a cell of SUPPLY_GROUPS or of one of those levels,
    so that each block's current is read by its own group."""
    found = subcircuits(text)
    written = []
    for level in METERED_LEVELS:
        if level not in found:
            raise spice.BenchError(f"power by block: no subcircuit {level}")
        for line in found[level]:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                written.append(line)
                continue
            if fields[0] == ".subckt":
                if fields.count("vdd") != 1:
                    raise spice.BenchError(f"power by block: {level} needs exactly one vdd pin")
                fields = [GROUP_SUPPLIES if field == "vdd" else field for field in fields]
                fields[1] = f"{level}_metered"
            elif fields[0] == ".ends":
                fields = [".ends", f"{level}_metered"]
            elif "vdd" in fields[1:]:
                cell = fields[-1]
                if not fields[0].lower().startswith("x") or "=" in cell:
                    raise spice.BenchError(f"power by block: {fields[0]} in {level} sits on vdd and is no "
                                           f"plain instance of a block")
                if cell in SUPPLY_GROUPS:
                    fields = [f"vdd_{SUPPLY_GROUPS[cell]}" if field == "vdd" else field for field in fields]
                elif cell in METERED_LEVELS:
                    fields = [GROUP_SUPPLIES if field == "vdd" else field for field in fields[:-1]]
                    fields.append(f"{cell}_metered")
                else:
                    raise spice.BenchError(f"power by block: {fields[0]} in {level} is a {cell}, "
                                           f"which has no supply group")
            elif fields[0].lower().startswith("x") and fields[-1] in METERED_LEVELS:
                raise spice.BenchError(f"power by block: {fields[0]} in {level} is a {fields[-1]} off vdd")
            written.append(" ".join(fields))
    return "\n".join(written)


def transistor_deck(corner, codes, state, step_s):
    """The whole loop on transistors. The runs with and without the step differ in nothing but
    the reference edges from STEP_CYCLE on, so they match to the last time point before it."""
    vdd = corner.vdd
    half = vdd / 2
    sel0, sel1 = ("vdd" if bit else "0" for bit in DIVIDER_SELECT)
    v1 = codes["vctrl"]
    probe = PROBE_EDGE_S
    control = [
        ".control",
        "set num_threads=1",
        f"let kvco = {codes['kvco']:.6e}",
        f"let target = {TARGET_HZ:.6e}",
        f"let v1 = {v1:.6f}",
    ]

    # Two readings of the replica's frequency with vctrl held, and a secant to the target. The
    # divider's switching reaches the ring through the supply and moves each period by a few ps in
    # a pattern of RATIO periods, so each reading covers RATIO periods. The first waits 12 ns for
    # the selectors' bias loads to settle from their start.
    (settle1, length1, periods1), (settle2, length2, periods2) = READINGS
    release = length1 + length2 + HOLD_V3_S
    control += [
        f"stop when time > {length1:.4e}",
        f"tran 10p {RUN_LIMIT_S:.4e} 0 {MAX_STEP} uic",
        f"meas tran ra1 when v(xpll.clk_replica)={half} td={settle1:.4e} rise=1",
        f"meas tran rb1 when v(xpll.clk_replica)={half} td={settle1:.4e} rise={periods1 + 1}",
        f"meas tran tprobe when v(xpll.refclk)={half} rise=1",
        f"let f1 = {periods1} / (rb1 - ra1)",
        "let v2 = v1 + (target - f1) / kvco",
        "alter vforce = $&v2",
        "delete all",
        f"stop when time > {length1 + length2:.4e}",
        "resume",
        f"meas tran ra2 when v(xpll.clk_replica)={half} td={length1 + settle2:.4e} rise=1",
        f"meas tran rb2 when v(xpll.clk_replica)={half} td={length1 + settle2:.4e} rise={periods2 + 1}",
        f"let f2 = {periods2} / (rb2 - ra2)",
        "let slope = (f2 - f1) / (v2 - v1)",
        "if slope < 0.3 * kvco",
        "  let slope = kvco",
        "end",
        "let v3 = v2 + (target - f2) / slope",
        "alter vforce = $&v3",
        "delete all",
        f"stop when time > {release:.4e}",
        "resume",
    ]

    # Reference edges from the next feedback edge on, placed so that refclk meets fb there. That
    # edge comes RATIO replica periods after the one that gave the last fb edge, and the periods
    # still to come run at the target. Times are rounded to 1 ps, which ngspice's number
    # substitution keeps exactly.
    cycles = CYCLES
    control += [
        f"meas tran tfb when v(fb)={half} rise=last",
        "let tsearch = tfb - 1e-9",
        f"meas tran tsource when v(xpll.clk_replica)={half} td=$&tsearch rise=1",
        f"meas tran tlast when v(xpll.clk_replica)={half} rise=last",
        "let turns = floor((tlast - tsource) * target + 0.5)",
        f"let tfirst = tlast + ({RATIO} - turns) / target + (tfb - tsource)",
        f"while tfirst < {release + FIRST_EDGE_AFTER_S:.4e}",
        f"  let tfirst = tfirst + {REF_PERIOD_S:.6e}",
        "end",
        f"let tdelay = tprobe - {probe:.4e}",
        "let tedge0 = floor((tfirst - tdelay) * 1e12 + 0.5) * 1e-12",
        "* the PFD is enabled after the feedback edge before the first compared one, or that edge",
        "* would hold dn on until the first reference edge",
        f"let ton = tfirst - {REF_PERIOD_S / 2:.4e}",
        f"if ton < {release + 0.5e-9:.4e}",
        f"  let ton = {release + 0.5e-9:.4e}",
        "end",
        f"let ton2 = ton + 100e-12",
        f"let tend = tfirst + {(cycles - 1) * REF_PERIOD_S + 2e-9:.4e}",
        f"set pts = ( 0 0 {probe:.4e} 0 {probe + PAD_EDGE_S:.4e} {vdd} {probe + 5e-9:.4e} {vdd} "
        f"{probe + 5e-9 + PAD_EDGE_S:.4e} 0 )",
        "let k = 0",
        f"while k < {cycles}",
        f"  let ta = tedge0 + k * {REF_PERIOD_S:.6e}",
        f"  if k >= {STEP_CYCLE}",
        f"    let ta = ta + {step_s:.4e}",
        "  end",
        f"  let tb = ta + {PAD_EDGE_S:.4e}",
        f"  let tc = ta + {REF_PERIOD_S / 2:.4e}",
        f"  let td = tc + {PAD_EDGE_S:.4e}",
        f"  set pts = ( $pts $&ta 0 $&tb {vdd} $&tc {vdd} $&td 0 )",
        "  let k = k + 1",
        "end",
        "alter @vref[pwl] = [ $pts ]",
        f"alter @venable[pwl] = [ 0 0 $&ton 0 $&ton2 {vdd} ]",
        "alter rforce = 1e15",
        "alter rforce1 = 1e15",
        "delete all",
        "stop when time > $&tend",
        "resume",
    ]
    for name in ("f1", "f2", "v1", "v2", "v3", "slope", "tlast", "tfirst", "ton", "tdelay", "tedge0"):
        control.append(f'echo "loop_{name} = $&{name}"')
    control += [
        "set filetype=binary",
        f"write closedloop.raw {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]

    return "\n".join([
        f"kauri-phase closed loop on transistors, reference step {step_s * 1e12:.0f} ps",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'analog' / 'selector.spice'}",
        "",
        "* ring, clockcore and pll of analog/, with a supply pin a block group",
        metered_levels("\n".join(path.read_text() for path in LEVEL_FILES)),
        "",
        "* supply through 1 ohm, and each group's supply joined to it through 0 V",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        *[f"vmeter_{group} vdd vdd_{group} 0" for group in GROUPS],
        "",
        "* reference through 50 ohm into the 1 pF pin: one edge for the refbuf delay, then the",
        "* edge list placed once the feedback edges are known",
        f"vref refsource 0 pwl(0 0 {probe:.4e} 0 {probe + PAD_EDGE_S:.4e} {vdd} {probe + 5e-9:.4e} {vdd} "
        f"{probe + 5e-9 + PAD_EDGE_S:.4e} 0)",
        "rref refsource ref_in 50",
        "cref ref_in 0 1p",
        "",
        "* reset pin, asserted at power-up",
        f"vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})",
        "rreset reset_source rst_n 1k",
        "",
        "* pump enable, the sequencer's close step",
        "venable enable_source 0 pwl(0 0 1 0)",
        "renable enable_source pump_en 1k",
        "",
        "* vctrl and C1 held by the bench until the loop closes",
        f"vforce force 0 {v1:.6f}",
        "rforce force vctrl 100",
        "rforce1 force vc1 10",
        "",
        "* pin loads",
        *[f"cpin{k} ph{k} 0 {PIN_LOAD}" for k in range(16)],
        f"cload clk_out 0 {CLK_OUT_LOAD}",
        "",
        f"xpll ref_in rst_n pump_en 0 0 0 0 {sel0} {sel1} {nets(codes['band'], 3)}",
        f"+ {nets(codes['code'], 6)} {nets(0, 7)} clk_out {PHASES} vctrl vc1 fb {GROUP_SUPPLIES} 0 pll_metered",
        "",
        "* supply, filter, ring and front end start at their operating levels",
        f".ic v(vdd)={vdd} v(vctrl)={v1:.6f} v(vc1)={v1:.6f}",
        ".ic " + " ".join(f"v(vdd_{group})={vdd}" for group in GROUPS),
        state,
        "",
        f".save {' '.join(SAVED)}",
        "* KLU takes half the time of the default solver on this deck",
        ".options method=trap klu",
        *control,
    ])


def printed(log, name):
    """Value of `name = value` as ngspice's echo writes it, last occurrence."""
    value = None
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            value = float(fields[2])
    if value is None:
        raise spice.BenchError(f"transistor run: {name} was not printed")
    return value


def read_transistor_run(work, log):
    wave = rawfile.read_raw(Path(work) / "closedloop.raw", ["time", *SAVED])
    values = {name: printed(log, "loop_" + name)
              for name in ("f1", "f2", "v1", "v2", "v3", "slope", "tlast", "tfirst", "ton", "tdelay", "tedge0")}
    return wave, values


def rises(wave, node, level, after=0.0):
    edges = measure.crossings(wave["time"], wave[node], level, "rise")
    return edges[edges > after]


def transistor_cycles(wave, values, caps, vdd):
    """Edges, phase errors, output counts and net filter charge of each reference cycle of one
    transistor run."""
    half = vdd / 2
    time_s = wave["time"]
    after = values["ton"]
    refclk = rises(wave, "v(xpll.refclk)", half, after)
    pad = rises(wave, "v(ref_in)", half, after - 1e-9)
    feedback = rises(wave, "v(fb)", half, after - 5e-9)
    output = rises(wave, "v(clk_out)", half, after - 5e-9)
    replica = rises(wave, "v(xpll.clk_replica)", half, after - 5e-9)
    if len(refclk) < CYCLES or len(pad) < CYCLES:
        raise spice.BenchError(f"transistor run: {len(refclk)} reference edges, {CYCLES} needed")
    refclk, pad = refclk[:CYCLES], pad[:CYCLES]

    # net charge into the filter over each cycle, read where the pump is idle
    idle = refclk - IDLE_BEFORE_S
    vctrl_idle = np.interp(idle, time_s, wave["v(vctrl)"])
    vc1_idle = np.interp(idle, time_s, wave["v(vc1)"])
    charge = caps["c1"] * vc1_idle + caps["c2"] * vctrl_idle
    return {
        "time": time_s, "supply": -wave["i(vsupply)"], "refclk": refclk, "pad": pad, "output": output,
        "replica": replica, "blocks": {group: wave[f"i(vmeter_{group})"] for group in GROUPS},
        "errors": measure.phase_errors(refclk, feedback),
        "out_from_pad": measure.phase_errors(pad, output),
        "counts": measure.cycle_counts(refclk, output, 1 / TARGET_HZ),
        "vctrl_idle": vctrl_idle, "vc1_idle": vc1_idle, "charges": np.diff(charge),
    }


def transistor_figures(stepped, plain, values, vdd, workdir):
    """Lock, offsets, spur and power from the two transistor runs, and their per-cycle file. The
    run without the step gives the spur, power, power by block, path offset and the live output
    against the replica. The pump's charge line takes the cycles of both, since the step spreads
    the errors that its slope needs."""
    try:
        step = measure.reference_step(stepped["pad"], plain["pad"], STEP_CYCLE, SAME_START_S)
    except ValueError as error:
        raise spice.BenchError(f"transistor runs: {error}") from None
    if abs(step - STEP_S) > SAME_START_S:
        raise spice.BenchError(f"transistor runs: the reference moved by {step * 1e12:.2f} ps, "
                               f"{STEP_S * 1e12:.0f} ps asked for")
    count_ok = int(all(count == RATIO for count in plain["counts"] + stepped["counts"]))

    charge_errors = np.concatenate([plain["errors"][:-1], stepped["errors"][STEP_CYCLE:-1]])
    charges = np.concatenate([plain["charges"], stepped["charges"][STEP_CYCLE:]])
    gain, charge_at_zero = measure.charge_response(charge_errors, charges)
    if gain > 0:
        static, balance, path = measure.composed_static_error(charge_errors, charges, plain["errors"],
                                                              plain["out_from_pad"], 1 / TARGET_HZ)
    else:
        static = balance = path = float("nan")

    # clk_out at code 0 against clk_replica, edge by edge over the reference cycles
    window = plain["output"][(plain["output"] >= plain["refclk"][0]) & (plain["output"] <= plain["refclk"][-1])]
    try:
        tracking = float(np.mean(measure.paired_offsets(window, plain["replica"], 1 / TARGET_HZ)))
    except ValueError as error:
        raise spice.BenchError(f"live output against the replica: {error}") from None

    power = measure.window_power(plain["time"], plain["supply"], vdd, plain["refclk"])
    try:
        blocks_power = measure.block_powers(plain["time"], plain["blocks"], vdd, plain["refclk"], power,
                                            POWER_SUM_TOLERANCE)
    except ValueError as error:
        raise spice.BenchError(f"power by block: {error}") from None

    # the step moves the reference edges, so the response jumps by -STEP_S and must come back
    response = stepped["errors"] - plain["errors"]
    correction_ok = int(gain > 0 and measure.step_recovers(response, STEP_CYCLE, STEP_S))

    table = np.column_stack([np.arange(CYCLES), plain["pad"], plain["refclk"], plain["errors"],
                             plain["out_from_pad"], plain["vctrl_idle"], plain["vc1_idle"],
                             np.append(plain["charges"], np.nan), stepped["errors"], response])
    np.savetxt(Path(workdir) / "loop_cycles.txt", table, fmt="%.9e",
               header="transistor runs, one line a reference cycle; without the step: cycle pad_rise_s "
                      "refclk_rise_s fb_minus_refclk_s clk_out_minus_pad_s vctrl_idle_v vc1_idle_v charge_c; "
                      "with it: fb_minus_refclk_s; step run less the other: response_s")
    return {
        "errors": plain["errors"],
        "response": response,
        "step_errors": stepped["errors"],
        "step": step,
        "count_ok": count_ok,
        "gain": gain,
        "charge_at_zero": charge_at_zero,
        "correction_ok": correction_ok,
        "static": static,
        "balance": balance,
        "path_offset": path,
        "pin_to_clk_out": float(np.mean(plain["out_from_pad"])),
        "settled_error": float(np.mean(plain["errors"])),
        # the first feedback edge was predicted for the target frequency from the last replica
        # edge before the release, so its error is the drift of the ring at the starting vctrl
        "start_error": -plain["errors"][0] / (values["tfirst"] - values["tlast"]),
        "vctrl_start": float(plain["vctrl_idle"][0]),
        "vc1_start": float(plain["vc1_idle"][0]),
        "spur": measure.window_spur_dbc(plain["refclk"], plain["output"], TARGET_HZ, REF_HZ),
        "power": power,
        "block_power": blocks_power,
        "live_minus_replica": tracking,
    }


# settling run

def settling_deck(corner, codes, vctrl, frequency, kvco, state):
    vdd = corner.vdd
    period = REF_PERIOD_S
    # early enough that the divided output starts low, since the flop stage in front of the PFD
    # needs a whole high pulse
    ref_at = 8e-9
    # The feedback edge lands on phase/ratio crossing a whole number
    start_phase = -(ref_at + SETTLING_ERROR_S) * frequency
    sel = nets(codes["code"], 6)
    return "\n".join([
        "kauri-phase settling run: behavioural oscillator and dividers, transistor front end",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'benches' / 'behavioural.spice'}",
        "",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        f"vref refsource 0 pulse(0 {vdd} {ref_at - 100e-12:.5e} 200p 200p {period / 2 - 200e-12:.5e} {period:.5e})",
        "rref refsource ref_in 50",
        "cref ref_in 0 1p",
        "",
        "xrefbuf ref_in refclk vdd 0 refbuf",
        "* pump off while the blocks power up",
        f"venable enable_source 0 pwl(0 0 6n 0 6.1n {vdd})",
        "renable enable_source pump_en 1k",
        "xpfd refclk fb pump_en up upb dn dnb vdd 0 pfd",
        f"xpump up upb dn dnb {sel} vctrl vdd 0 chargepump",
        "xfilter vctrl vc1 0 loopfilter",
        "xpreset 0 0 0 0 vctrl vc1 vdd 0 preset",
        f"xosc vctrl out fbideal vdd 0 osc_b f0={frequency:.6e} kvco={kvco:.6e} v0={vctrl:.6f}"
        f" ratio={RATIO}",
        "* The divider ends in the same receiver and flop stage as refbuf, so refbuf stands in for them",
        "xfbstage fbideal fb vdd 0 refbuf",
        "",
        "* vctrl and C1 held by the bench while the blocks power up",
        f"vforce force 0 {vctrl:.6f}",
        "rforce force vctrl 100",
        "rforce1 force vc1 10",
        f".ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f} v(xosc.phase)={start_phase:.6f} v(vdd)={vdd}",
        f".ic v(xfbstage.qn)={vdd}",
        state,
        ".save v(ref_in) v(refclk) v(fb) v(xosc.phase) v(vctrl)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "stop when time > 6n",
        f"tran 10p {SETTLING_S:.4e} 0 {MAX_STEP} uic",
        "alter rforce = 1e15",
        "alter rforce1 = 1e15",
        "delete all",
        "resume",
        "set filetype=binary",
        "write settling.raw v(ref_in) v(refclk) v(fb) v(xosc.phase) v(vctrl)",
        ".endc",
        ".end",
    ])


def main():
    corner = spice.Corner.from_env()
    # The fast corner's transistor run is CI's longest chain (at -40 C the ff models need about 1.5
    # times the Newton iterations a time point of the other corners), so the others yield it cores.
    if corner.name != LONGEST_CORNER:
        spice.lower_priority(OTHER_CORNERS_NICE)
    wall = time.time()
    half = corner.vdd / 2
    limit = processes()
    runs = Runs(limit)

    # The model bench's block runs give the tuning table that calibration's choice reads, and the
    # model's parameters for the step comparison
    fit_started = children_cpu()
    found, model_values, parameter_file, model_cpus = fit_model(corner, limit)
    fit_cpu = children_cpu() - fit_started
    codes = choose_codes(corner, found["table"])
    chosen, coldstart_cpu = model_bench.coldstart(found["image"], parameter_file, RATIO, Path(corner.dir) / "model")
    codes = logic_codes(corner, found["table"], codes, chosen)
    if codes["trim_error"]:
        print(f"loop bench: the trim rule gives code {codes['rule_code']} (dcount {codes['dcount']}), "
              f"outside {CODE_MIN} to {CODE_MAX}, so calibration would stop with trim_error; the runs "
              f"below use code {codes['code']}, as the pump override would", file=sys.stderr)

    # starting states of the ring and the front end
    state_job = ring_job(corner, codes["band"], codes["vctrl"], keep_all=True)
    front_job = frontend_job(corner, codes["code"], codes["vctrl"])
    _, front_log = runs.run_many([state_job, front_job])
    levels, caps = frontend_state(corner, front_log, front_job[2])

    # The whole deck twice side by side, with and without the step, each finding its own vctrl
    # and then starting in lock. The ring with the loop's loads gives the model's curve near lock,
    # and then the settling run takes that curve's slope.
    work = {name: Path(corner.dir) / name for name in ("transistor_step", "transistor_plain", "curve", "settling")}
    for folder in work.values():
        folder.mkdir(parents=True, exist_ok=True)
    transistor_state = ring_state(state_job[2]) + "\n" + ic_lines(levels, "xpll.")
    step_job = (transistor_deck(corner, codes, transistor_state, STEP_S), "closedloop", str(work["transistor_step"]))
    plain_job = (transistor_deck(corner, codes, transistor_state, 0.0), "closedloop", str(work["transistor_plain"]))
    curve_job = (curve_deck(corner, codes, ring_state(state_job[2], "xcore.")), "curve", str(work["curve"]))
    late = Runs(limit if corner.name == LONGEST_CORNER else min(limit, OTHER_CORNERS_PROCESSES), runs.times)
    transistor_runs = [late.start(step_job), late.start(plain_job)]
    late.start(curve_job).result()
    curve_wave = rawfile.read_raw(work["curve"] / "curve.raw", ["time", "v(clk_replica)", "v(vctrl)"])
    curve = curve_points(curve_wave["time"], curve_wave["v(clk_replica)"], corner.vdd, curve_segments(codes["vctrl"]))
    curve_vctrl, curve_slope = ring_curve(curve, TARGET_HZ)
    settling_job = (settling_deck(corner, codes, curve_vctrl, TARGET_HZ, curve_slope, ic_lines(levels, "")),
                    "settling", str(work["settling"]))
    settling_run = late.start(settling_job)
    step_log, plain_log = [run.result() for run in transistor_runs]
    settling_run.result()

    stepped_wave, stepped_values = read_transistor_run(work["transistor_step"], step_log)
    plain_wave, values = read_transistor_run(work["transistor_plain"], plain_log)
    t = transistor_figures(transistor_cycles(stepped_wave, stepped_values, caps, corner.vdd),
                           transistor_cycles(plain_wave, values, caps, corner.vdd), values, corner.vdd, corner.dir)

    # The model twice from the transistor runs' first cycle, with and without the same step, its
    # curve near lock from the ring curve run alone
    start = {"vctrl": t["vctrl_start"], "vc1": t["vc1_start"], "error": float(t["errors"][0])}
    start_frequency = TARGET_HZ * (1 + t["start_error"])
    taps_start_error = model_frequency(model_values, codes["band"], t["vctrl_start"]) / start_frequency - 1
    model_values = local_parameters(model_values, codes["band"], curve)
    curve_start_error = model_frequency(model_values, codes["band"], t["vctrl_start"]) / start_frequency - 1
    model_work = Path(corner.dir) / "model"
    local_file = model_work / "model_local.params"
    model_bench.write_parameters(local_file, model_values, corner.name)
    model_stepped, model_vctrl, step_cpu = model_step(found["image"], local_file, codes, start, STEP_S, model_work,
                                                      "model_step")
    model_plain, _, plain_cpu = model_step(found["image"], local_file, codes, start, 0.0, model_work, "model_plain")
    try:
        model_error = measure.superposition_error(t["step_errors"], t["errors"], model_stepped, model_plain,
                                                  STEP_CYCLE, COMPARED_CYCLES, STEP_S, SAME_START_S)
    except ValueError as error:
        raise spice.BenchError(f"model comparison: {error}") from None
    model_response = model_stepped - model_plain
    np.savetxt(Path(corner.dir) / "model_step.txt",
               np.column_stack([np.arange(CYCLES), t["step_errors"], t["errors"], t["response"], model_stepped,
                                model_plain, model_response, model_vctrl]), fmt="%.6e",
               header="cycle transistor_step_s transistor_plain_s transistor_response_s model_step_s model_plain_s "
                      "model_response_s model_step_vctrl_v")

    settle_wave = rawfile.read_raw(work["settling"] / "settling.raw",
                                   ["time", "v(ref_in)", "v(refclk)", "v(fb)", "v(xosc.phase)", "v(vctrl)"])
    refclk_a = rises(settle_wave, "v(refclk)", half)
    errors_a = measure.phase_errors(refclk_a, rises(settle_wave, "v(fb)", half))
    bounds_a = refclk_a[refclk_a + HALF_OUT_S < settle_wave["time"][-1]] + HALF_OUT_S
    counts_a = measure.whole_turns(settle_wave["time"], settle_wave["v(xosc.phase)"], bounds_a)
    locked_a = measure.lock_verdict(errors_a, counts_a, RATIO, HOLD_CYCLES, HOLD_TOLERANCE_S, MAX_OFFSET_S)
    pfd_offset = float(np.mean(errors_a[-HOLD_CYCLES:]))
    settle = measure.settle_index(errors_a - pfd_offset, HOLD_TOLERANCE_S, HOLD_CYCLES)
    locked = int(locked_a and t["count_ok"] and t["correction_ok"] and codes["logic_lock"] and not codes["trim_error"])

    # Static phase error, both terms from the transistor runs: the PFD error at which the pump's
    # net charge a cycle is zero, plus the path offset from the pin to clk_out against refclk to fb
    static = t["static"]
    if not np.isfinite(static):
        print("loop bench: the pump does not correct in the right sense, so no static phase error",
              file=sys.stderr)

    spice.emit("locked", locked)
    spice.emit("locked_settling_run", locked_a)
    spice.emit("count_ok_transistor_run", t["count_ok"])
    spice.emit("correction_ok_transistor_run", t["correction_ok"])
    spice.emit("trim_error", codes["trim_error"])
    spice.emit("trim_rule_code", codes["rule_code"])
    spice.emit("trim_dcount", codes["dcount"])
    spice.emit("pump_gain_transistor_run_ua", t["gain"] * 1e6)
    spice.emit("pump_gain_per_unit_ua", t["gain"] * 1e6 / codes["code"])
    spice.emit("zero_error_charge_transistor_run_fc", t["charge_at_zero"] * 1e15)
    if np.isfinite(static):
        spice.emit("static_phase_error_ps", abs(static) * 1e12)
        spice.emit("static_phase_error_signed_ps", static * 1e12)
        spice.emit("balance_offset_transistor_run_ps", t["balance"] * 1e12)
        spice.emit("path_offset_transistor_run_ps", t["path_offset"] * 1e12)
    spice.emit("pin_to_clk_out_transistor_run_ps", t["pin_to_clk_out"] * 1e12)
    spice.emit("settled_error_transistor_run_ps", t["settled_error"] * 1e12)
    spice.emit("pfd_offset_settling_run_ps", pfd_offset * 1e12)
    spice.emit("first_error_transistor_run_ps", t["errors"][0] * 1e12)
    spice.emit("step_ps", t["step"] * 1e12)
    spice.emit("step_cycle", STEP_CYCLE)
    spice.emit("compared_cycles", COMPARED_CYCLES)
    spice.emit("step_response_first_ps", t["response"][STEP_CYCLE] * 1e12)
    spice.emit("step_response_last_ps", t["response"][-1] * 1e12)
    spice.emit("last_error_transistor_run_ps", t["errors"][-1] * 1e12)
    spice.emit("vctrl_start_v", t["vctrl_start"])
    spice.emit("vc1_start_v", t["vc1_start"])
    spice.emit("first_error_settling_run_ps", errors_a[0] * 1e12)
    spice.emit("settle_us", (refclk_a[settle] - refclk_a[0]) * 1e6 if settle is not None else -1)
    spice.emit("spur_dbc", t["spur"])
    spice.emit("power_mw", t["power"] * 1e3)
    for group in GROUPS:
        spice.emit(f"power_{group}_mw", t["block_power"][group] * 1e3)
    spice.emit("power_blocks_sum_mw", sum(t["block_power"].values()) * 1e3)
    spice.emit("live_minus_replica_ps", t["live_minus_replica"] * 1e12)
    spice.emit("live_minus_replica_abs_ps", abs(t["live_minus_replica"]) * 1e12)
    spice.emit("start_freq_error_pct", t["start_error"] * 100)
    spice.emit("ring_only_freq_error_pct", (values["f1"] - TARGET_HZ) / TARGET_HZ * 100)
    spice.emit("refbuf_delay_ps", (values["tdelay"] - PAD_EDGE_S / 2) * 1e12)
    spice.emit("band", codes["band"])
    spice.emit("pump_code", codes["code"])
    spice.emit("kvco_mhz_per_v", codes["kvco"] / 1e6)
    spice.emit("kvco_whole_deck_mhz_per_v", values["slope"] / 1e6)
    spice.emit("kvco_loaded_ring_mhz_per_v", curve_slope / 1e6)
    spice.emit("vctrl_loaded_ring_v", curve_vctrl)
    for index, (level, frequency) in enumerate(curve):
        spice.emit(f"loaded_ring_v{index}_v", level)
        spice.emit(f"loaded_ring_f{index}_mhz", frequency / 1e6)
    spice.emit("filter_c1_pf", caps["c1"] * 1e12)
    spice.emit("filter_c2_pf", caps["c2"] * 1e12)
    spice.emit("vctrl_ring_only_v", codes["vctrl"])
    spice.emit("vctrl_start_run_v", values["v3"])
    spice.emit("transistor_step_cpu_s", runs.cpu(step_job))
    spice.emit("transistor_plain_cpu_s", runs.cpu(plain_job))
    spice.emit("transistor_cpu_s", max(runs.cpu(step_job), runs.cpu(plain_job)))
    spice.emit("curve_cpu_s", runs.cpu(curve_job))
    spice.emit("settling_cpu_s", runs.cpu(settling_job))
    spice.emit("model_error_pct", model_error)
    spice.emit("model_taps_freq_error_pct", taps_start_error * 100)
    spice.emit("model_curve_freq_error_pct", curve_start_error * 100)
    spice.emit("model_response_first_ps", model_response[STEP_CYCLE] * 1e12)
    spice.emit("model_response_last_ps", model_response[-1] * 1e12)
    spice.emit("model_fit_cpu_s", fit_cpu)
    spice.emit("model_step_cpu_s", step_cpu + plain_cpu)
    spice.emit("processes", limit)
    spice.emit("longest_run_cpu_s", max(runs.longest(), *model_cpus, step_cpu, plain_cpu, coldstart_cpu))
    own = resource.getrusage(resource.RUSAGE_SELF)
    spice.emit("cpu_s", children_cpu() + own.ru_utime + own.ru_stime)
    spice.emit("wall_s", time.time() - wall)

    trace = np.column_stack([refclk_a[:len(errors_a)], errors_a,
                             np.interp(refclk_a[:len(errors_a)], settle_wave["time"], settle_wave["v(vctrl)"])])
    np.savetxt(Path(corner.dir) / "phase_error.txt", trace, fmt="%.6e",
               header="settling run: time_s phase_error_s vctrl_v")


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, rawfile.RawError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
