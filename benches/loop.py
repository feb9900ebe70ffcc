#!/usr/bin/env python3
"""Closed-loop bench: codes from the ring's tuning, then the two runs of the loop."""

import concurrent.futures
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import rawfile  # noqa: E402
import spice  # noqa: E402

TARGET_HZ = 500e6
REF_HZ = 50e6
RATIO = 10
DIVIDER_SELECT = (1, 0)        # sel0, sel1 for a ratio of 10
BANDS = 8
WORKERS = 4

# Gain trim: code = round(TRIM_K * RATIO / Kvco), the rule of the logic's trim
FC_TARGET_HZ = 2.7e6
FILTER_R = 9e3
FILTER_B = 50.0
PUMP_UNIT_A = 2.5e-6
TRIM_K = 2 * math.pi * (FILTER_B + 1) * FC_TARGET_HZ / (FILTER_R * FILTER_B * PUMP_UNIT_A)

# Settling run: 1 ns start error, settled and held
SETTLING_ERROR_S = 1e-9
SETTLING_S = 1.5e-6
HOLD_CYCLES = 20
HOLD_TOLERANCE_S = 15e-12
MAX_OFFSET_S = 200e-12

# Transistor run: started in lock with a small error, ten reference cycles
KICK_S = 100e-12
TRANSISTOR_CYCLES = 10
HALF_OUT_S = 0.5 / 500e6
READ_CYCLES = 5
FORCE_S = 30e-9
REFBUF_GUESS_S = 150e-12

# Filter as drawn at typical, for the net charge of each cycle (C2 with the vctrl parasitics)
FILTER_C1 = 36.4e-12
FILTER_C2 = 0.67e-12

PIN_LOAD = "20f"
CLK_OUT_LOAD = "200f"
RING_PHASE_LOAD = "60f"         # selectors' inputs and wire, for the ring-only tuning runs
PHASES = " ".join(f"ph{k}" for k in range(16))


def nets(value, width):
    return " ".join("vdd" if (value >> index) & 1 else "0" for index in range(width))


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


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


def ring_frequency(corner, band, vctrl):
    work = Path(corner.dir) / f"ring_b{band}_{vctrl:.4f}"
    work.mkdir(parents=True, exist_ok=True)
    spice.run(ring_deck(corner, band, vctrl), "ring", work)
    wave = rawfile.read_raw(work / "ring.raw", ["time", "v(ph0)"])
    keep = wave["time"] > 20e-9
    return measure.frequency(wave["time"][keep], wave["v(ph0)"][keep], corner.vdd / 2)


def ring_state(corner, band, vctrl):
    """.ic lines that start the loop's ring mid-cycle, from a settled ring-only run."""
    work = Path(corner.dir) / f"ring_state_b{band}"
    work.mkdir(parents=True, exist_ok=True)
    spice.run(ring_deck(corner, band, vctrl, keep_all=True), "ring", work)
    vectors = rawfile.read_raw(work / "ring.raw")
    lines = []
    for name, values in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node.startswith("xring."):
            target = "xpll.xcore." + node
        elif node in ("vbp", "vbn"):
            target = "xpll.xcore." + node
        elif node.startswith("ph"):
            target = node
        else:
            continue
        lines.append(f".ic v({target})={values[-1]:.5f}")
    if len(lines) < 50:
        raise spice.BenchError(f"ring state: only {len(lines)} nodes read")
    return "\n".join(lines)


def pump_state(corner, codes, vctrl, prefix):
    """.ic lines that start the pump's bias at its operating point. Its reference and decoupling
    take microseconds to settle from zero, far longer than a run, while on silicon they settle
    during calibration."""
    work = Path(corner.dir) / "pump_state"
    work.mkdir(parents=True, exist_ok=True)
    deck = "\n".join([
        "kauri-phase pump bias at its operating point",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vsupply vdd 0 {corner.vdd}",
        f"vctrl vctrl 0 {vctrl:.5f}",
        f"xpump 0 vdd 0 vdd {nets(codes['code'], 6)} vctrl vdd 0 chargepump",
        ".control",
        "set num_threads=1",
        "op",
        "set filetype=binary",
        "write pump.raw",
        ".endc",
        ".end",
    ])
    spice.run(deck, "pump", work)
    lines = []
    for name, values in rawfile.read_raw(work / "pump.raw").items():
        if name.startswith("v(xpump.") and name.endswith(")"):
            lines.append(f".ic v({prefix}{name[len('v(xpump.'):-1]})={values[-1]:.5f}")
    if len(lines) < 10:
        raise spice.BenchError(f"pump state: only {len(lines)} nodes read")
    return "\n".join(lines)


def choose_codes(corner):
    """Band, pump code and first vctrl, chosen the way calibration does."""
    vdd = corner.vdd
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        mids = list(pool.map(lambda band: ring_frequency(corner, band, 0.5 * vdd), range(BANDS)))
        order = sorted(range(BANDS), key=lambda band: abs(mids[band] - TARGET_HZ))
        for band in order[:2]:
            low, high = pool.map(lambda v: ring_frequency(corner, band, v), (0.3 * vdd, 0.7 * vdd))
            if low <= TARGET_HZ <= high:
                break
        else:
            raise spice.BenchError(f"no band holds {TARGET_HZ / 1e6:.0f} MHz, mid taps {mids}")

    mid = mids[band]
    if TARGET_HZ >= mid:
        outer, outer_v = high, 0.7 * vdd
    else:
        outer, outer_v = low, 0.3 * vdd
    kvco = abs(outer - mid) / (0.2 * vdd)
    code = min(max(int(round(TRIM_K * RATIO / kvco)), 16), 63)
    vctrl = 0.5 * vdd + (TARGET_HZ - mid) * (outer_v - 0.5 * vdd) / (outer - mid)
    return {"band": band, "code": code, "kvco": kvco, "vctrl": vctrl,
            "mids": mids, "low": low, "high": high}


# transistor run

def transistor_deck(corner, codes, state):
    vdd = corner.vdd
    sel0, sel1 = ("vdd" if bit else "0" for bit in DIVIDER_SELECT)
    period = 1 / REF_HZ
    half = vdd / 2
    kvco = codes["kvco"]
    return "\n".join([
        "kauri-phase closed loop on transistors",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'analog' / 'ring.spice'}",
        f".include {ROOT / 'analog' / 'selector.spice'}",
        f".include {ROOT / 'analog' / 'pll.spice'}",
        "",
        "* supply through 1 ohm",
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd 1",
        "",
        "* reference through 50 ohm into the 1 pF pin, placed once the feedback edges are known",
        f"vref refsource 0 pulse(0 {vdd} 1 200p 200p {period / 2 - 200e-12:.5e} {period:.5e})",
        "rref refsource ref_in 50",
        "cref ref_in 0 1p",
        "",
        "* reset pin, asserted at power-up",
        f"vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})",
        "rreset reset_source rst_n 1k",
        "",
        "* pump enable, the sequencer's close step",
        f"venable enable_source 0 pwl(0 0 1 0)",
        "renable enable_source pump_en 1k",
        "",
        "* preset: vctrl and C1 held by the bench until the loop closes",
        f"vforce force 0 {codes['vctrl']:.5f}",
        "rforce force vctrl 100",
        "rforce1 force vc1 100",
        "",
        "* pin loads",
        *[f"cpin{k} ph{k} 0 {PIN_LOAD}" for k in range(16)],
        f"cload clk_out 0 {CLK_OUT_LOAD}",
        "",
        f"xpll ref_in rst_n pump_en 0 0 0 0 {sel0} {sel1} {nets(codes['band'], 3)}",
        f"+ {nets(codes['code'], 6)} {nets(0, 7)} clk_out {PHASES} vctrl vc1 fb vdd 0 pll",
        "",
        "* supply, ring and pump bias start at their operating levels",
        f".ic v(vdd)={vdd}",
        state,
        "",
        ".save v(ref_in) v(xpll.refclk) v(fb) v(clk_out) v(xpll.clk_replica) v(vctrl) v(vc1) i(vsupply)",
        "* KLU takes half the time of the default solver on this deck",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "",
        "* two frequency readings on the whole deck correct the ring-only vctrl",
        "* Values pass between plots as shell variables, since each tran opens a new plot.",
        f"set kvco = {kvco:.6e}",
        f"set v1 = {codes['vctrl']:.6f}",
        "tran 10p 24n 0 40p uic",
        f"meas tran t1a when v(xpll.clk_replica)={half} td=8n rise=1",
        f"meas tran t1b when v(xpll.clk_replica)={half} td=8n rise=5",
        "let f1 = 4 / (t1b - t1a)",
        "set f1 = \"$&f1\"",
        f"let v2 = $v1 + ({TARGET_HZ:.6e} - $f1) / $kvco",
        "set v2 = \"$&v2\"",
        "alter vforce = $v2",
        "tran 10p 24n 0 40p uic",
        f"meas tran t2a when v(xpll.clk_replica)={half} td=8n rise=1",
        f"meas tran t2b when v(xpll.clk_replica)={half} td=8n rise=5",
        "let f2 = 4 / (t2b - t2a)",
        "set f2 = \"$&f2\"",
        f"let v3 = $v2 + ({TARGET_HZ:.6e} - $f2) * ($v2 - $v1) / ($f2 - $f1)",
        "if abs(v3 - $v2) > 0.05",
        f"  let v3 = $v2 + ({TARGET_HZ:.6e} - $f2) / $kvco",
        "end",
        "set v3 = \"$&v3\"",
        "alter vforce = $v3",
        "",
        "* preset held, pump off, until the feedback edges are known",
        f"stop when time > {FORCE_S:.4e}",
        f"tran 10p {FORCE_S + 245e-9:.4e} 0 40p uic",
        f"meas tran tlast when v(fb)={half} rise=last",
        f"let tfb = tlast + {RATIO / TARGET_HZ:.6e}",
        f"if tfb - 10e-9 < {FORCE_S + 1e-9:.4e}",
        f"  let tfb = tfb + {RATIO / TARGET_HZ:.6e}",
        "end",
        f"let tpad = tfb - {KICK_S:.4e} - {REFBUF_GUESS_S:.4e}",
        "let tdelay = tpad - 100e-12",
        "let ton = tfb - 10e-9",
        "let ton2 = ton + 100e-12",
        f"alter @vref[pulse] = [ 0 {vdd} $&tdelay 200p 200p {period / 2 - 200e-12:.5e} {period:.5e} ]",
        f"alter @venable[pwl] = [ 0 0 $&ton 0 $&ton2 {vdd} ]",
        "alter rforce = 1e15",
        "alter rforce1 = 1e15",
        "delete all",
        "resume",
        "echo \"loop_f1 = $f1\"",
        "echo \"loop_f2 = $f2\"",
        "echo \"loop_v1 = $v1\"",
        "echo \"loop_v2 = $v2\"",
        "echo \"loop_v3 = $v3\"",
        "echo \"loop_tfb = $&tfb\"",
        "echo \"loop_ton = $&ton\"",
        "set filetype=binary",
        "write closedloop.raw v(ref_in) v(xpll.refclk) v(fb) v(clk_out) v(xpll.clk_replica) v(vctrl) v(vc1) i(vsupply)",
        ".endc",
        ".end",
    ])


def printed(log, name):
    """Value of `name = value` as ngspice's print writes it, last occurrence."""
    value = None
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            value = float(fields[2])
    if value is None:
        raise spice.BenchError(f"transistor run: {name} was not printed")
    return value


def transistor_run(corner, codes, state):
    work = Path(corner.dir) / "transistor"
    work.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    log = spice.run(transistor_deck(corner, codes, state), "closedloop", work)
    cpu = cpu_seconds() - started
    names = ["time", "v(ref_in)", "v(xpll.refclk)", "v(fb)", "v(clk_out)", "v(xpll.clk_replica)",
             "v(vctrl)", "v(vc1)", "i(vsupply)"]
    wave = rawfile.read_raw(work / "closedloop.raw", names)
    values = {name: printed(log, "loop_" + name) for name in ("f1", "f2", "v1", "v2", "v3", "ton", "tfb")}
    return wave, values, cpu


# settling run

def settling_deck(corner, codes, vctrl, frequency, state):
    vdd = corner.vdd
    period = 1 / REF_HZ
    ref_at = 10e-9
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
        f"xosc vctrl out fb vdd 0 osc_b f0={frequency:.6e} kvco={codes['kvco']:.6e} v0={vctrl:.6f}"
        f" ratio={RATIO}",
        "",
        "* preset: vctrl and C1 held by the bench while the blocks power up",
        f"vforce force 0 {vctrl:.6f}",
        "rforce force vctrl 100",
        "rforce1 force vc1 100",
        f".ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f} v(xosc.phase)={start_phase:.6f} v(vdd)={vdd}",
        state,
        ".save v(ref_in) v(refclk) v(fb) v(out) v(vctrl)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "stop when time > 6n",
        f"tran 10p {SETTLING_S:.4e} 0 40p uic",
        "alter rforce = 1e15",
        "alter rforce1 = 1e15",
        "delete all",
        "resume",
        "set filetype=binary",
        "write settling.raw v(ref_in) v(refclk) v(fb) v(out) v(vctrl)",
        ".endc",
        ".end",
    ])


def settling_run(corner, codes, vctrl, frequency):
    state = pump_state(corner, codes, vctrl, "xpump.")
    work = Path(corner.dir) / "settling"
    work.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()
    spice.run(settling_deck(corner, codes, vctrl, frequency, state), "settling", work)
    cpu = cpu_seconds() - started
    wave = rawfile.read_raw(work / "settling.raw",
                            ["time", "v(ref_in)", "v(refclk)", "v(fb)", "v(out)", "v(vctrl)"])
    return wave, cpu


def transistor_figures(wave, enable, half, vdd):
    """Count, correction, offsets, spur and power of the ten-cycle transistor run."""
    time_s = wave["time"]
    refclk = rises(wave, "v(xpll.refclk)", half, enable)
    pad = rises(wave, "v(ref_in)", half, enable)
    feedback = rises(wave, "v(fb)", half, enable - 5e-9)
    output = rises(wave, "v(clk_out)", half, enable - 5e-9)
    if len(refclk) < TRANSISTOR_CYCLES or len(pad) < TRANSISTOR_CYCLES:
        raise spice.BenchError(f"transistor run: {len(refclk)} reference edges, {TRANSISTOR_CYCLES} needed")
    refclk, pad = refclk[:TRANSISTOR_CYCLES], pad[:TRANSISTOR_CYCLES]
    errors = measure.phase_errors(refclk, feedback)

    # clk_out edges sit on the reference edges in lock, so each cycle is counted between
    # boundaries half an output period after them
    counts = measure.edges_per_period(output, refclk + HALF_OUT_S)
    count_ok = int(all(count == RATIO for count in counts))

    # net charge into the filter over each cycle, read where the pump is idle
    idle = refclk - 2e-9
    charge = FILTER_C1 * np.interp(idle, time_s, wave["v(vc1)"]) + FILTER_C2 * np.interp(idle, time_s, wave["v(vctrl)"])
    gain, charge_at_zero = measure.charge_response(errors[:-1], np.diff(charge))
    correction_ok = int(gain > 0)

    out_from_pad = measure.phase_errors(pad, output)
    path = measure.wrapped(out_from_pad - errors, 1 / TARGET_HZ)
    path_offset = float(np.mean(path[-READ_CYCLES:]))

    window_start = refclk[TRANSISTOR_CYCLES - READ_CYCLES - 1]
    window_end = refclk[-1]
    read_out = output[(output >= window_start) & (output <= window_end)]
    return {
        "errors": errors,
        "count_ok": count_ok,
        "gain": gain,
        "charge_at_zero": charge_at_zero,
        "correction_ok": correction_ok,
        "balance_offset": -charge_at_zero / gain if gain > 0 else float("nan"),
        "path_offset": path_offset,
        "spur": measure.spur_dbc(read_out, TARGET_HZ, REF_HZ),
        "power": measure.average_power(time_s, -wave["i(vsupply)"], vdd, window_start, window_end),
    }


def rises(wave, node, level, after=0.0):
    edges = measure.crossings(wave["time"], wave[node], level, "rise")
    return edges[edges > after]


def main():
    corner = spice.Corner.from_env()
    wall = time.time()
    half = corner.vdd / 2

    codes = choose_codes(corner)
    state = ring_state(corner, codes["band"], codes["vctrl"])
    state += "\n" + pump_state(corner, codes, codes["vctrl"], "xpll.xpump.")

    # transistor run: started in lock, pump on for ten reference cycles
    wave, values, transistor_cpu = transistor_run(corner, codes, state)
    enable = values["ton"]
    replica = rises(wave, "v(xpll.clk_replica)", half)
    before = replica[(replica > FORCE_S - 12e-9) & (replica < FORCE_S)]
    if len(before) < 3:
        raise spice.BenchError("transistor run: the replica output did not run before the loop closed")
    start_hz = (len(before) - 1) / (before[-1] - before[0])
    transistor = transistor_figures(wave, enable, half, corner.vdd)
    # settling run on the fitted oscillator, from a 1 ns error
    settle_wave, settling_cpu = settling_run(corner, codes, values["v3"], start_hz)
    refclk_a = rises(settle_wave, "v(refclk)", half)
    errors_a = measure.phase_errors(refclk_a, rises(settle_wave, "v(fb)", half))
    counts_a = measure.edges_per_period(rises(settle_wave, "v(out)", half), refclk_a + HALF_OUT_S)
    locked_a = measure.lock_verdict(errors_a, counts_a, RATIO, HOLD_CYCLES, HOLD_TOLERANCE_S, MAX_OFFSET_S)
    pfd_offset = float(np.mean(errors_a[-HOLD_CYCLES:]))
    settle = measure.settle_index(errors_a - pfd_offset, HOLD_TOLERANCE_S, HOLD_CYCLES)
    t = transistor
    locked = int(locked_a and t["count_ok"] and t["correction_ok"])

    # Static phase error: the offset at the PFD where the transistor pump's net charge is zero,
    # plus the path offset from the pin to clk_out against refclk to fb, both from the transistor run
    static = t["balance_offset"] + t["path_offset"]
    if not np.isfinite(static):
        print("loop bench: the pump does not correct in the right sense, so no static phase error",
              file=sys.stderr)

    spice.emit("locked", locked)
    spice.emit("locked_settling_run", locked_a)
    spice.emit("count_ok_transistor_run", t["count_ok"])
    spice.emit("correction_ok_transistor_run", t["correction_ok"])
    spice.emit("pump_gain_transistor_run_ua", t["gain"] * 1e6)
    spice.emit("zero_error_charge_transistor_run_fc", t["charge_at_zero"] * 1e15)
    if np.isfinite(static):
        spice.emit("static_phase_error_ps", abs(static) * 1e12)
        spice.emit("static_phase_error_signed_ps", static * 1e12)
        spice.emit("balance_offset_transistor_run_ps", t["balance_offset"] * 1e12)
    spice.emit("path_offset_transistor_run_ps", t["path_offset"] * 1e12)
    spice.emit("pfd_offset_settling_run_ps", pfd_offset * 1e12)
    spice.emit("first_error_transistor_run_ps", t["errors"][0] * 1e12)
    spice.emit("last_error_transistor_run_ps", t["errors"][-1] * 1e12)
    spice.emit("error_span_transistor_run_ps", np.ptp(t["errors"]) * 1e12)
    spice.emit("first_error_settling_run_ps", errors_a[0] * 1e12)
    spice.emit("settle_us", (refclk_a[settle] - refclk_a[0]) * 1e6 if settle is not None else -1)
    spice.emit("spur_dbc", t["spur"])
    spice.emit("power_mw", t["power"] * 1e3)
    spice.emit("start_freq_error_pct", (start_hz - TARGET_HZ) / TARGET_HZ * 100)
    spice.emit("band", codes["band"])
    spice.emit("pump_code", codes["code"])
    spice.emit("kvco_mhz_per_v", codes["kvco"] / 1e6)
    spice.emit("vctrl_ring_only_v", codes["vctrl"])
    spice.emit("vctrl_start_v", values["v3"])
    spice.emit("transistor_cpu_s", transistor_cpu)
    spice.emit("settling_cpu_s", settling_cpu)
    spice.emit("bench_cpu_s", cpu_seconds())
    spice.emit("bench_wall_s", time.time() - wall)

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
