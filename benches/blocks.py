"""Block characterisation on transistors for the real-number model, one short deck a figure."""

import math
import os
import signal
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
RING = ROOT / "analog" / "ring.spice"
SELECTOR = ROOT / "analog" / "selector.spice"

BANDS = 8
TAPS = (0.3, 0.5, 0.7)
HOLD_HZ = 500e6
REF_HZ = 50e6
REF_PERIOD_S = 1 / REF_HZ
RUN_LIMIT_S = 900

# Loads as the loop has them
SUPPLY_OHM = 1
PHASE_LOAD_F = 60e-15           # both selectors' inputs, the 20 fF pin and the wire, on every phase
REPLICA_INPUT_F = 14e-15        # one selector's inputs on a phase: 25 fC over a full swing at tt
LOGIC_CLOCK_F = 10e-15          # the logic's clock pin and its wire, on refclk and on fb
PAD_OHM = 50
PAD_PIN_F = 1e-12
PAD_EDGE_S = 200e-12
SOURCE_OHM = 100
SOURCE_EDGE_S = 50e-12

# The live selector's select clocks run through replica delay cells on a filtered copy of vbp and
# vbn (three in coarsemux's selectclock, two for the coarse clock and one for the fine clock, each
# with a band bank on both outputs). This stand-in carries that many, behind the same filter.
SELECT_CLOCK_CELLS = 3

# Ring tuning runs
STEPS_PER_CYCLE = 50
START_CYCLES = 3
READ_CYCLES = 3
SETTLED_DRIFT = 0.005
KVCO_DELTA_V = 0.04
# Read 0.3 % lower than at 2e-3, for two thirds of the CPU time at the fast corner
TUNING_RELTOL = 5e-3

# Bias pole run
POLE_STEP_V = 0.04
POLE_LEAD_CYCLES = 6
POLE_FIT_BEFORE_CYCLES = 4
POLE_AFTER_S = 20e-9
POLE_EDGE_S = 100e-12
POLE_STEPS_PER_CYCLE = 100

# Pump and PFD
PUMP_CODE = 32
PFD_ERRORS_S = (0.0, 10e-12, -10e-12, 20e-12, -20e-12)
PFD_WARMUP_CYCLES = 1
PFD_IDLE_S = 5e-9

# Preset
PRESET_ENABLE_S = 10e-9
PRESET_STOP_S = 2e-6
PRESET_SETTLED_V = 1e-3

# Replica path: the ratio with the shortest feedback period
PATH_SELECT = (0, 0)
PATH_RUN_S = 9.5e-9
PATH_SETTLE_CYCLES = 2


# Running a command or a deck, with the CPU time of that one process

def command(args, workdir, output, limit_s=RUN_LIMIT_S):
    """Exit code and CPU seconds of one process, its output in the file output.

    wait4 gives this child's own rusage, which RUSAGE_CHILDREN cannot while threads run others.
    """
    with open(output, "w") as sink:
        try:
            # a process group of its own for the time-out, in this session (see spice.run)
            process = subprocess.Popen(args, cwd=workdir, stdin=subprocess.DEVNULL, stdout=sink,
                                       stderr=subprocess.STDOUT, process_group=0)
        except FileNotFoundError:
            raise spice.BenchError(f"{args[0]} is not on PATH") from None
        timer = threading.Timer(limit_s, os.killpg, (process.pid, signal.SIGKILL))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(deck_text, name, workdir, may_fail=()):
    """Log and CPU seconds of one ngspice run; an error line or a non-zero exit raises."""
    if "set num_threads=1" not in deck_text:
        raise spice.BenchError(f"deck {name} lacks 'set num_threads=1'")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck_path.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    if log.exists():
        log.unlink()
    code, cpu = command(["ngspice", "-b", deck_path.name, "-o", log.name], workdir, workdir / f"{name}.console")
    print(f"ngspice {name}: {cpu:.1f} s CPU", file=sys.stderr)
    text = log.read_text(errors="replace") if log.exists() else ""
    if code != 0:
        raise spice.BenchError(f"ngspice {name} exited with {code} (log {log})")
    errors = spice.error_lines(text, may_fail)
    if errors:
        raise spice.BenchError(f"ngspice {name} reported errors (log {log}):\n" + "\n".join(errors[:20]))
    if not text:
        raise spice.BenchError(f"ngspice {name} wrote no log {log}")
    return text, cpu


def deck(corner, title, body, control, includes=()):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += ["", body, "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nets(value, width):
    return " ".join("vdd" if (value >> bit) & 1 else "0" for bit in range(width))


PHASES = " ".join(f"ph{k}" for k in range(16))


def ring_lines(corner, band_nets, control, phase_load=PHASE_LOAD_F):
    return [
        "* supply through 1 ohm",
        f"Vsupply supply 0 {corner.vdd:.6g}",
        f"Rsupply supply vdd {SUPPLY_OHM}",
        control,
        f"xring vctrl {band_nets} {PHASES} vbp vbn vdd 0 ring",
        *[f"Cload{k} ph{k} 0 {phase_load:.4g}" for k in range(16)],
        "* Stage 0 is held apart while the operating point is found, so the ring starts at once and",
        "* its bias starts near its running level. From rest it creeps up for over 40 ns.",
        f".ic v(xring.node0)={corner.vdd:.6g} v(xring.node8)=0",
    ]


# Tuning curves

def quadratic(points):
    """Coefficients (c0, c1, c2) of f = c0 + c1 v + c2 v^2 through three (v, f) points."""
    (x0, f0), (x1, f1), (x2, f2) = points
    if not (x0 < x1 < x2):
        raise ValueError("tuning points must rise in vctrl")
    c2 = ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)
    c1 = (f1 - f0) / (x1 - x0) - c2 * (x0 + x1)
    return f0 - c1 * x0 - c2 * x0 * x0, c1, c2


def slope(coefficients, v):
    _, c1, c2 = coefficients
    return c1 + 2 * c2 * v


def solve(coefficients, f, low, high):
    """vctrl in [low, high] where the curve reaches f, or None."""
    c0, c1, c2 = coefficients
    roots = np.roots([c2, c1, c0 - f]) if abs(c2) > 1e-30 else np.array([(f - c0) / c1])
    inside = [float(r.real) for r in np.atleast_1d(roots) if abs(r.imag) < 1e-12 and low <= r.real <= high]
    return min(inside, key=lambda v: abs(v - (low + high) / 2)) if inside else None


def hold_point(table, vdd, target_hz=HOLD_HZ):
    """Band and vctrl that hold target_hz: of the bands that reach it, the one nearest at the mid tap."""
    levels = [tap * vdd for tap in TAPS]
    reaching = [band for band, f in table.items() if min(f[0], f[2]) <= target_hz <= max(f[0], f[2])]
    if not reaching:
        raise spice.BenchError(f"no band reaches {target_hz / 1e6:.0f} MHz between the outer taps")
    band = min(reaching, key=lambda b: abs(table[b][1] - target_hz))
    vctrl = solve(quadratic(list(zip(levels, table[band]))), target_hz, levels[0], levels[-1])
    if vctrl is None:
        raise spice.BenchError(f"band {band} curve does not reach {target_hz / 1e6:.0f} MHz")
    return band, vctrl


# Ring tuning: one run a band, a transient from the operating point at each tap

def tap_run(low, high):
    """Length and step limit of a tap's transient, from (low, high) frequency guesses."""
    return (START_CYCLES + READ_CYCLES + 3) / low, 1 / (STEPS_PER_CYCLE * high)


def settled_frequency(rises, skip):
    """Mean frequency over the last READ_CYCLES periods, or None if the ring has not settled.

    Settled means skip rises, then one period within SETTLED_DRIFT of the read window's mean period.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.size < skip + READ_CYCLES + 2:
        return None
    window = rises[-(READ_CYCLES + 1):]
    period = (window[-1] - window[0]) / READ_CYCLES
    before = window[0] - rises[-(READ_CYCLES + 2)]
    if not period > 0 or abs(before / period - 1) > SETTLED_DRIFT:
        return None
    return 1 / period


def rough_frequency(rises):
    rises = np.asarray(rises, dtype=float)
    return (rises.size - 2) / (rises[-1] - rises[1]) if rises.size >= 4 else None


def tune_bands(corner, guesses, name):
    """{band: frequencies at the three taps} from one deck, and its CPU seconds.

    The deck holds a transient for each band and tap, each from its own operating point, so the kit
    is read once. Band and tap whose ring has not settled are run again in a second deck, sized
    from what they did.
    """
    levels = [tap * corner.vdd for tap in TAPS]
    guesses = {band: list(values) for band, values in guesses.items()}
    found = {band: [None] * len(TAPS) for band in guesses}
    longest = 0.0
    for attempt in range(2):
        control = []
        for band, values in found.items():
            for index in (i for i, f in enumerate(values) if f is None):
                length, max_step = tap_run(*guesses[band][index])
                control += [*(f"alter Vband{bit} dc={corner.vdd if (band >> bit) & 1 else 0:.6g}" for bit in range(3)),
                            f"alter Vctrl dc={levels[index]:.6g}",
                            f"tran {max_step:.4g} {length:.6g} 0 {max_step:.4g}",
                            f"wrdata {name}_b{band}_t{index}.dat v(ph0)"]
        body = ring_lines(corner, "band0 band1 band2", f"Vctrl vctrl 0 {levels[0]:.6g}") + [
            *(f"Vband{bit} band{bit} 0 0" for bit in range(3)), f".option method=trap reltol={TUNING_RELTOL}"]
        bands = " ".join(str(band) for band in found)
        _, cpu = run(deck(corner, f"ring tuning, bands {bands}", "\n".join(body), "\n".join(control), includes=[RING]),
                     name if attempt == 0 else f"{name}_again", corner.dir)
        longest = max(longest, cpu)
        for band, values in found.items():
            for index in (i for i, f in enumerate(values) if f is None):
                wave = spice.read_wrdata(Path(corner.dir) / f"{name}_b{band}_t{index}.dat", ["v(ph0)"])
                rises = measure.crossings(wave["time"], wave["v(ph0)"], corner.vdd / 2, "rise")
                values[index] = settled_frequency(rises, START_CYCLES)
                if values[index] is None:
                    rough = rough_frequency(rises)
                    low, high = guesses[band][index]
                    guesses[band][index] = (0.8 * rough, 1.2 * rough) if rough else (low / 2.5, high)
        if all(None not in values for values in found.values()):
            return {band: tuple(values) for band, values in found.items()}, longest
    raise spice.BenchError(f"the ring did not settle at every band and tap: {found}")


def local_kvco(corner, points, name):
    """Slope (Hz/V) of the ring where it runs at the target, near each (band, vctrl, target).

    Three runs KVCO_DELTA_V apart give a local quadratic, and the slope is read where that reaches
    the target (within two steps of vctrl), or at vctrl itself if it does not. Returns (slope,
    frequency at vctrl, vctrl where the target is met or None) for each point, and the CPU seconds.
    """
    control = []
    for number, (band, vctrl, target) in enumerate(points):
        for side in (-1, 0, 1):
            length, max_step = tap_run(0.85 * target, 1.15 * target)
            control += [*(f"alter Vband{bit} dc={corner.vdd if (band >> bit) & 1 else 0:.6g}" for bit in range(3)),
                        f"alter Vctrl dc={vctrl + side * KVCO_DELTA_V:.6g}",
                        f"tran {max_step:.4g} {length:.6g} 0 {max_step:.4g}",
                        f"wrdata {name}_{number}_{side + 1}.dat v(ph0)"]
    body = ring_lines(corner, "band0 band1 band2", "Vctrl vctrl 0 0") + [
        *(f"Vband{bit} band{bit} 0 0" for bit in range(3)), f".option method=trap reltol={TUNING_RELTOL}"]
    _, cpu = run(deck(corner, "ring slope at the lock points", "\n".join(body), "\n".join(control),
                      includes=[RING]), name, corner.dir)
    results = []
    for number, (band, vctrl, target) in enumerate(points):
        found = []
        for side in (0, 1, 2):
            wave = spice.read_wrdata(Path(corner.dir) / f"{name}_{number}_{side}.dat", ["v(ph0)"])
            found.append(settled_frequency(measure.crossings(wave["time"], wave["v(ph0)"], corner.vdd / 2, "rise"),
                                           START_CYCLES))
        if None in found:
            raise spice.BenchError(f"band {band} near {vctrl:.3f} V: the ring did not settle ({found})")
        levels = [vctrl - KVCO_DELTA_V, vctrl, vctrl + KVCO_DELTA_V]
        local = quadratic(list(zip(levels, found)))
        where = solve(local, target, vctrl - 2 * KVCO_DELTA_V, vctrl + 2 * KVCO_DELTA_V)
        results.append((slope(local, vctrl if where is None else where), found[1], where))
    return results, cpu


CORNER_SPEED = {"tt": 1.0, "ss": 0.72, "ff": 1.45}


def outer_guess(corner, band):
    """First guesses for the outer bands, moved by the corner's speed. The band step lies between the
    first ring's (1.10) and the plan's (1.146), and the tap shape between a square-law bias (0.56 and
    1.25 of the mid tap) and the plan's."""
    mid = 680e6 / 1.115**band * CORNER_SPEED.get(corner.process, 1.0)
    return [(0.7 * mid * share, 1.35 * mid * share) for share in (0.65, 1.0, 1.25)]


def inner_guess(outer, band):
    """Guesses between the measured outer bands, whose period grows about linearly with the band."""
    guesses = []
    for index in range(len(TAPS)):
        first, last = outer[0][index], outer[BANDS - 1][index]
        period = 1 / first + (1 / last - 1 / first) * band / (BANDS - 1)
        guesses.append((0.95 / period, 1.08 / period))
    return guesses


def tuning_table(corner, pool):
    """{band: (f at 0.3, 0.5 and 0.7 VDD)} and the longest run's CPU seconds.

    The outer bands run first, one a worker, and size the others, half of them a worker.
    """
    ends = [pool.submit(tune_bands, corner, {band: outer_guess(corner, band)}, f"tune{band}")
            for band in (0, BANDS - 1)]
    table, longest = {}, 0.0
    for future in ends:
        found, cpu = future.result()
        table.update(found)
        longest = max(longest, cpu)
    inner = list(range(1, BANDS - 1))
    halves = [inner[:len(inner) // 2], inner[len(inner) // 2:]]
    futures = [pool.submit(tune_bands, corner, {band: inner_guess(table, band) for band in half}, f"tune{half[0]}")
               for half in halves]
    for future in futures:
        found, cpu = future.result()
        table.update(found)
        longest = max(longest, cpu)
    return dict(sorted(table.items())), longest


# vctrl-to-frequency pole of the bias, with every load on vbp and vbn

def select_clock_stand_in(band):
    """The live selector's select-clock cells on vbp and vbn, clocked from phase 0 as at code 0."""
    lines = ["* select-clock delay cells of the live selector (stand-in)",
             "xclkfirst ph0 clkbar vdd 0 coarsemux_inv1",
             "xclksecond clkbar clkbuf vdd 0 coarsemux_inv1",
             "* the select clocks' filtered copy of the bias, as selectclock has it",
             "xselbiasrp vbp vbpf 0 sky130_fd_pr__res_high_po w=0.35 l=21",
             "xselbiasrn vbn vbnf 0 sky130_fd_pr__res_high_po w=0.35 l=21",
             "xselbiascp vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58",
             "xselbiascn 0 vbnf 0 0 sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58"]
    inp, inn = "clkbuf", "clkbar"
    for cell in range(1, SELECT_CLOCK_CELLS + 1):
        outp, outn = f"selp{cell}", f"seln{cell}"
        lines += [f"xselcell{cell} {inp} {inn} {outp} {outn} vbpf vbnf vdd 0 delaycell",
                  f"xselbankp{cell} {outp} {nets(band, 3)} vdd 0 bandbank",
                  f"xselbankn{cell} {outn} {nets(band, 3)} vdd 0 bandbank"]
        inp, inn = outp, outn
    lines += [f"xselrecv {inn} selrecv vdd 0 coarsemux_inv1", f"xseldummy {inp} seldummy vdd 0 coarsemux_inv1"]
    return lines


def phase_of_edges(edges_by_phase):
    """(times, cycle count, phase index) of every rise; each phase counts its own cycles."""
    times, counts, index = [], [], []
    for k, edges in enumerate(edges_by_phase):
        edges = np.asarray(edges, dtype=float)
        times.append(edges)
        counts.append(np.arange(edges.size, dtype=float))
        index.append(np.full(edges.size, k))
    return np.concatenate(times), np.concatenate(counts), np.concatenate(index)


def fit_pole(edges_by_phase, t_step, fit_from):
    """First-order response of the ring's frequency to a vctrl step at t_step, from phase edges.

    Each phase's rises count whole cycles, so the phase is known at each edge up to one offset a
    phase. The fit is f0 (t - t_step) + df (x - tau (1 - exp(-x / tau))), x = max(t - t_step, 0),
    plus those offsets, least squares in cycles, with tau found on a log grid and refined.
    Returns f0, df, tau and the rms residual in seconds.
    """
    if len(edges_by_phase) < 1:
        raise ValueError("no phase edges")
    times, counts, index = phase_of_edges([np.asarray(e)[np.asarray(e) >= fit_from] for e in edges_by_phase])
    phases = int(index.max()) + 1 if index.size else 0
    after = times > t_step
    if np.count_nonzero(~after) < 2 * phases or np.count_nonzero(after) < 4 * phases:
        raise ValueError("too few edges on either side of the step")
    x = np.clip(times - t_step, 0.0, None)
    offsets = np.column_stack([(index == k).astype(float) for k in range(phases)])

    def residual(tau):
        ramp = x - tau * (1 - np.exp(-x / tau))
        matrix = np.column_stack([times - t_step, ramp, offsets])
        solution, *_ = np.linalg.lstsq(matrix, counts, rcond=None)
        error = counts - matrix @ solution
        return float(error @ error), solution

    grid = np.geomspace(1e-12, 1e-7, 121)
    errors = [residual(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, grid.size - 1):
        raise ValueError(f"pole time constant at the edge of the search ({grid[best]:.3g} s)")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        a, b = high - golden * (high - low), low + golden * (high - low)
        if residual(math.exp(a))[0] < residual(math.exp(b))[0]:
            high = b
        else:
            low = a
    tau = math.exp((low + high) / 2)
    error, solution = residual(tau)
    f0, df = float(solution[0]), float(solution[1])
    if not f0 > 0:
        raise ValueError(f"fitted frequency {f0} is not positive")
    return f0, df, tau, math.sqrt(error / times.size) / f0


def bias_pole(corner, band, vctrl):
    """Pole of the vctrl-to-frequency response at the band and vctrl that hold 500 MHz."""
    period = 1 / HOLD_HZ
    t_step = POLE_LEAD_CYCLES * period
    stop = t_step + POLE_AFTER_S
    max_step = period / POLE_STEPS_PER_CYCLE
    control = (f"Vsource vstep 0 pwl(0 {vctrl:.6g} {t_step - POLE_EDGE_S / 2:.6g} {vctrl:.6g} "
               f"{t_step + POLE_EDGE_S / 2:.6g} {vctrl + POLE_STEP_V:.6g})\n"
               f"Rsource vstep vctrl {SOURCE_OHM}")
    body = ring_lines(corner, nets(band, 3), control) + select_clock_stand_in(band) + [".option method=trap reltol=1e-3"]
    probes = " ".join(f"v(ph{k})" for k in range(16))
    text = deck(corner, f"vctrl step, band {band}", "\n".join(body),
                f"tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}\nwrdata pole.dat {probes}", includes=[RING])
    _, cpu = run(text, "pole", corner.dir)
    wave = spice.read_wrdata(Path(corner.dir) / "pole.dat", [f"v(ph{k})" for k in range(16)])
    edges = [measure.crossings(wave["time"], wave[f"v(ph{k})"], corner.vdd / 2, "rise") for k in range(16)]
    f0, df, tau, rms = fit_pole(edges, t_step, t_step - POLE_FIT_BEFORE_CYCLES * period)
    if abs(df) < 1e-3 * f0:
        raise spice.BenchError(f"vctrl step of {POLE_STEP_V} V moved the ring by only {df:.3g} Hz")
    return {"pole_hz": 1 / (2 * math.pi * tau), "tau_s": tau, "f0_hz": f0, "df_hz": df,
            "kvco_hz_per_v": df / POLE_STEP_V, "rms_s": rms}, cpu


# Pump currents over the window, into vctrl held by a source

def pump_currents(corner):
    vdd = corner.vdd
    low, high = TAPS[0] * vdd, TAPS[-1] * vdd
    body = "\n".join([
        f"Vdd vdd 0 {vdd:.6g}",
        f"Vup up 0 {vdd:.6g}", "Vupb upb 0 0", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd:.6g}",
        f"Vsweep vctrl 0 {vdd / 2:.6g}",
        f"xpump up upb dn dnb {nets(PUMP_CODE, 6)} vctrl vdd 0 chargepump",
    ])
    sweep = f"dc Vsweep {low:.6g} {high + 1e-6:.6g} {(high - low) / 2:.6g}"
    control = "\n".join([
        sweep, "let iup = i(vsweep)", "wrdata pump_up.dat iup",
        "alter Vup dc=0", f"alter Vupb dc={vdd:.6g}", f"alter Vdn dc={vdd:.6g}", "alter Vdnb dc=0",
        sweep, "let idn = -i(vsweep)", "wrdata pump_dn.dat idn",
    ])
    _, cpu = run(deck(corner, "pump currents", body, control), "pump", corner.dir)
    up = spice.read_wrdata(Path(corner.dir) / "pump_up.dat", ["iup"])["iup"]
    dn = spice.read_wrdata(Path(corner.dir) / "pump_dn.dat", ["idn"])["idn"]
    if up.size != 3 or dn.size != 3:
        raise spice.BenchError("pump sweep did not give three points")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise spice.BenchError(f"pump currents have the wrong sign: up {up}, down {dn}")
    mean = (up + dn) / 2
    return {
        "up_a": tuple(float(i) for i in up),
        "dn_a": tuple(float(i) for i in dn),
        "unit_a": float(mean[1]) / PUMP_CODE,
        "mismatch": float((up[1] - dn[1]) / mean[1]),
        "mismatch_max": float(np.max(np.abs(up - dn) / mean)),
    }, cpu


# Loop filter by AC, with every block on vctrl: the idle pump, the preset off and the replica bias

def loop_filter(corner):
    vdd = corner.vdd
    body = "\n".join([
        f"Vdd vdd 0 {vdd:.6g}",
        f"Vctrl vctrl 0 dc {vdd / 2:.6g} ac 1",
        f"Vc1 vc1 0 dc {vdd / 2:.6g} ac 0",
        "xfilter vctrl vc1 0 loopfilter",
        f"xpump 0 vdd 0 vdd {nets(PUMP_CODE, 6)} vctrl vdd 0 chargepump",
        "xpreset 0 0 0 0 vctrl vc1 vdd 0 preset",
        "xbias vctrl vbp vbn vdd 0 replicabias",
    ])
    control = "\n".join([
        "ac lin 1 1e6 1e6",
        "let yr = real(-i(vctrl))", "let c2 = imag(-i(vctrl)) / (2 * pi * 1e6)", "print yr c2",
        "alter Vctrl ac=0", "alter Vc1 ac=1",
        "ac lin 1 1e6 1e6",
        "let c1 = imag(-i(vc1)) / (2 * pi * 1e6)", "print c1",
    ])
    log, cpu = run(deck(corner, "loop filter", body, control), "filter", corner.dir)
    values = spice.read_measures(log, ["yr", "c2", "c1"])
    if not (values["yr"] > 0 and values["c1"] > 0 and values["c2"] > 0):
        raise spice.BenchError(f"filter admittances out of sense: {values}")
    return {"r_ohm": 1 / values["yr"], "c1_f": values["c1"], "c2_f": values["c2"]}, cpu


# PFD: reset pulse, and the pump's net charge a cycle against the phase error

def charge_line(errors, charges):
    """Offset (error of zero net charge) and slope (C/s) of a straight line through the points."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise ValueError("errors and charges must be 1-D lists of one length, two or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("errors or charges hold non-finite values")
    if np.ptp(errors) == 0:
        raise ValueError("all errors are equal")
    slope_cs, intercept = np.polyfit(errors, charges, 1)
    if not slope_cs > 0:
        raise ValueError(f"net charge falls as feedback lags ({slope_cs:.3g} C/s): wrong sense")
    return float(-intercept / slope_cs), float(slope_cs)


def edge_pwl(rises, vdd, high_s, edge):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise - edge / 2:.6g} 0", f"{rise + edge / 2:.6g} {vdd:.6g}",
                   f"{rise + high_s - edge / 2:.6g} {vdd:.6g}", f"{rise + high_s + edge / 2:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def pulse_widths(t, v, level, starts, window):
    """Width of the high pulse that starts within window after each start, 0 where there is none."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for start in starts:
        begun = rises[(rises >= start) & (rises < start + window)]
        if begun.size == 0:
            widths.append(0.0)
            continue
        ended = falls[falls > begun[0]]
        if ended.size == 0:
            raise ValueError(f"pulse starting at {begun[0]:.4g} s never ends")
        widths.append(float(ended[0] - begun[0]))
    return np.array(widths)


def pfd_pump(corner):
    vdd = corner.vdd
    errors = [0.0] * PFD_WARMUP_CYCLES + list(PFD_ERRORS_S)
    first = 2e-9 + PFD_IDLE_S
    refs = [first + k * REF_PERIOD_S for k in range(len(errors))]
    fbs = [ref + error for ref, error in zip(refs, errors)]
    stop = refs[-1] + REF_PERIOD_S - PFD_IDLE_S
    body = "\n".join([
        f"Vdd vdd 0 {vdd:.6g}",
        f"Ven en 0 {vdd:.6g}",
        f"Vref refsrc 0 {edge_pwl(refs, vdd, REF_PERIOD_S / 2, SOURCE_EDGE_S)}",
        f"Rref refsrc refclk {SOURCE_OHM}",
        f"Vfb fbsrc 0 {edge_pwl(fbs, vdd, REF_PERIOD_S / 2, SOURCE_EDGE_S)}",
        f"Rfb fbsrc fb {SOURCE_OHM}",
        f"Clogicref refclk 0 {LOGIC_CLOCK_F:.4g}",
        f"Clogicfb fb 0 {LOGIC_CLOCK_F:.4g}",
        "xpfd refclk fb en up upb dn dnb vdd 0 pfd",
        f"xpump up upb dn dnb {nets(PUMP_CODE, 6)} vctrl vdd 0 chargepump",
        f"Vctrl vctrl 0 {vdd / 2:.6g}",
        ".option method=trap reltol=1e-4",
    ])
    control = f"tran 10p {stop:.6g} 0 100p\nwrdata pfd.dat v(up) v(dn) i(vctrl)"
    _, cpu = run(deck(corner, "PFD and pump", body, control), "pfd", corner.dir)
    wave = spice.read_wrdata(Path(corner.dir) / "pfd.dat", ["v(up)", "v(dn)", "i(vctrl)"])
    t = wave["time"]

    # net charge into vctrl in each cycle, read between the pump's idle times
    bounds = [ref - PFD_IDLE_S for ref in refs] + [stop]
    charges = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = (t >= begin) & (t <= end)
        charges.append(float(np.trapezoid(wave["i(vctrl)"][inside], t[inside])))
    measured = slice(PFD_WARMUP_CYCLES, None)
    offset, slope_cs = charge_line(errors[measured], charges[measured])

    # pulse widths: the reset pulse at zero error, and the width difference against the error
    starts = [ref - 1e-9 for ref in refs[measured]]
    up = pulse_widths(t, wave["v(up)"], vdd / 2, starts, REF_PERIOD_S / 2)
    dn = pulse_widths(t, wave["v(dn)"], vdd / 2, starts, REF_PERIOD_S / 2)
    if np.any(up == 0) or np.any(dn == 0):
        raise spice.BenchError("a cycle without its reset pulse on up or down")
    zero = np.array(errors[measured]) == 0.0
    width_gain = np.polyfit(errors[measured], up - dn, 1)[0]
    return {
        "reset_s": float(np.mean((up[zero] + dn[zero]) / 2)),
        "offset_s": offset,
        "slope_a": slope_cs,
        "width_gain": float(width_gain),
        "charges_c": charges[measured],
    }, cpu


# Preset: tap levels and settling

def settling_tau(t, v, start, final):
    """Time constant of v settling to final after start, from the log of the error between 60 %
    and 5 % of its first value."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = t >= start
    error = np.abs(v[keep] - final)
    if error.size < 3 or error[0] <= 0:
        raise ValueError("no settling after the start")
    window = (error <= 0.6 * error[0]) & (error >= 0.05 * error[0])
    if np.count_nonzero(window) < 3:
        raise ValueError("too few points between 60 % and 5 % of the first error")
    rate = np.polyfit(t[keep][window], np.log(error[window]), 1)[0]
    if not rate < 0:
        raise ValueError("the error does not fall")
    return -1 / rate


def preset(corner):
    vdd = corner.vdd
    taps = {"lo": (1, 0, 0), "mid": (0, 1, 0), "hi": (0, 0, 1)}
    lines = [f"Vdd vdd 0 {vdd:.6g}",
             f"Ven en 0 pwl(0 0 {PRESET_ENABLE_S:.4g} 0 {PRESET_ENABLE_S + 0.2e-9:.4g} {vdd:.6g})"]
    ics = []
    for name, bits in taps.items():
        tap_nets = " ".join("vdd" if bit else "0" for bit in bits)
        lines += [f"xpreset_{name} en {tap_nets} vctrl_{name} vc1_{name} vdd 0 preset",
                  f"xfilter_{name} vctrl_{name} vc1_{name} 0 loopfilter"]
        # each filter starts where calibration leaves it, on the mid tap or the low one
        start = TAPS[0] * vdd if name == "mid" else TAPS[1] * vdd
        ics.append(f"v(vctrl_{name})={start:.6g} v(vc1_{name})={start:.6g}")
    lines.append(".ic " + " ".join(ics))
    probes = [f"vctrl_{n}" for n in taps] + [f"vc1_{n}" for n in taps]
    control = f"tran 1n {PRESET_STOP_S:.4g} 0 2n\nwrdata preset.dat {' '.join(f'v({p})' for p in probes)}"
    _, cpu = run(deck(corner, "preset taps", "\n".join(lines), control), "preset", corner.dir)
    wave = spice.read_wrdata(Path(corner.dir) / "preset.dat", probes)
    t = wave["time"]
    levels, taus = [], []
    for name in taps:
        final = float(wave[f"vctrl_{name}"][-1])
        earlier = float(np.interp(t[-1] - 100e-9, t, wave[f"vctrl_{name}"]))
        if abs(final - earlier) > PRESET_SETTLED_V or abs(wave[f"vc1_{name}"][-1] - final) > PRESET_SETTLED_V:
            raise spice.BenchError(f"preset {name} tap has not settled in {PRESET_STOP_S * 1e6:.1f} us")
        levels.append(final)
        taus.append(settling_tau(t, wave[f"vc1_{name}"], PRESET_ENABLE_S, final))
    return {"levels_v": tuple(levels), "tau_s": max(taus)}, cpu


# Reference receiver: pin through 50 ohm and 1 pF to refclk at the PFD and the logic

def refbuf_delay(corner):
    vdd = corner.vdd
    body = "\n".join([
        f"Vdd vdd 0 {vdd:.6g}",
        f"Vpad padsrc 0 pulse(0 {vdd:.6g} 2n {PAD_EDGE_S:.4g} {PAD_EDGE_S:.4g} "
        f"{REF_PERIOD_S / 2 - PAD_EDGE_S:.6g} {REF_PERIOD_S:.6g})",
        f"Rpad padsrc pad {PAD_OHM}",
        f"Cpin pad 0 {PAD_PIN_F:.4g}",
        "xrefbuf pad refclk vdd 0 refbuf",
        "xpfd refclk 0 0 up upb dn dnb vdd 0 pfd",
        f"Clogic refclk 0 {LOGIC_CLOCK_F:.4g}",
    ])
    stop = 2e-9 + 2 * REF_PERIOD_S + 1e-9
    control = f"tran 5p {stop:.6g} 0 20p\nwrdata refbuf.dat v(pad) v(refclk)"
    _, cpu = run(deck(corner, "reference receiver", body, control), "refbuf", corner.dir)
    wave = spice.read_wrdata(Path(corner.dir) / "refbuf.dat", ["v(pad)", "v(refclk)"])
    pad = measure.crossings(wave["time"], wave["v(pad)"], vdd / 2, "rise")
    out = measure.crossings(wave["time"], wave["v(refclk)"], vdd / 2, "rise")
    return float(np.mean(follow_delays(pad, out, REF_PERIOD_S))), cpu


def follow_delays(causes, effects, period):
    """Each effect edge less the latest cause edge before it; every delay must be under 3/4 period."""
    causes = np.asarray(causes, dtype=float)
    effects = np.asarray(effects, dtype=float)
    effects = effects[effects > causes[0]] if causes.size else effects
    if causes.size == 0 or effects.size == 0:
        raise ValueError("no edges to pair")
    delays = np.array([effect - causes[causes < effect][-1] for effect in effects])
    if np.any(delays >= 0.75 * period):
        raise ValueError(f"delay {delays.max():.3g} s is too near a whole period to pair the edges")
    return delays


# Replica path: ring phase 0 to clk_replica, and clk_replica to fb through the divider

def replica_path(corner, band, vctrl):
    vdd = corner.vdd
    sel0, sel1 = ("vdd" if bit else "0" for bit in PATH_SELECT)
    body = ring_lines(corner, nets(band, 3), f"Vctrl vctrl 0 {vctrl:.6g}", PHASE_LOAD_F - REPLICA_INPUT_F) + [
        f"xreplica {PHASES} vbp vbn {nets(band, 3)} clk_replica vdd 0 selector_replica",
        f"xdivider clk_replica {sel0} {sel1} fb vdd 0 divider",
        "* feedback into the PFD and the logic's counter",
        "xpfd 0 fb 0 up upb dn dnb vdd 0 pfd",
        f"Clogic fb 0 {LOGIC_CLOCK_F:.4g}",
        "* divider state that gives a feedback edge on the third clock edge",
        f".ic v(xdivider.q0)={vdd:.6g} v(xdivider.q1)=0 v(xdivider.q2)=0 v(xdivider.hqn)={vdd:.6g} "
        f"v(xdivider.rqn)={vdd:.6g}",
        ".option method=trap reltol=1e-3",
    ]
    max_step = 1 / (HOLD_HZ * STEPS_PER_CYCLE)
    control = f"tran {max_step:.4g} {PATH_RUN_S:.6g} 0 {max_step:.4g}\nwrdata path.dat v(ph0) v(clk_replica) v(fb)"
    _, cpu = run(deck(corner, f"replica path and divider, band {band}", "\n".join(body), control,
                      includes=[RING, SELECTOR]), "path", corner.dir)
    wave = spice.read_wrdata(Path(corner.dir) / "path.dat", ["v(ph0)", "v(clk_replica)", "v(fb)"])
    t = wave["time"]
    edges = {name: measure.crossings(t, wave[name], vdd / 2, "rise") for name in ("v(ph0)", "v(clk_replica)", "v(fb)")}
    ph0, replica, fb = edges.values()
    if ph0.size > PATH_SETTLE_CYCLES:
        settled = ph0[PATH_SETTLE_CYCLES]
        ph0, replica, fb = ph0[ph0 >= settled], replica[replica > settled], fb[fb > settled]
    if ph0.size < 2 or replica.size < 2 or fb.size < 1:
        raise spice.BenchError(f"replica path run: {ph0.size} ring, {replica.size} replica and {fb.size} feedback edges")
    period = float(np.mean(np.diff(ph0)))
    return {"path_s": float(np.mean(follow_delays(ph0, replica, period))),
            "divider_s": float(np.mean(follow_delays(replica, fb, period))),
            "ring_hz": 1 / period}, cpu
