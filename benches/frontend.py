#!/usr/bin/env python3
"""Front-end block bench: divider, refbuf, PFD, charge pump, loop filter and preset on transistors."""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spice  # noqa: E402

# Divider checks
RATIOS = {(0, 0): 8, (0, 1): 10, (1, 0): 12}
DIVIDER_CLOCKS_HZ = (600e6, 1e9)
# Start states (q2, q1, q0) of the shift register for each clock, both off every selected cycle,
# and 101 is the state that takes longest (two c2 cycles) to enter the /10 and /12 cycles
START_STATES = ((1, 0, 1), (0, 1, 0))
DIVIDER_STOP_S = 70e-9

# Clock drive into the divider and the PFD, as a buffer would give it
CLOCK_SOURCE_OHM = 100
CLOCK_EDGE_S = 50e-12
PFD_EDGE_S = 80e-12

# Reference pad
PAD_SOURCE_OHM = 50
PAD_EDGE_S = 200e-12
PAD_PIN_F = 1e-12
REF_PERIOD_S = 20e-9

# Loop operating point
LOCK_CLOCK_HZ = 500e6
LOCK_SEL = (0, 1)
PUMP_CODE = 40
# Chain run: warm-up cycles, then feedback offsets at the PFD, at the lowest code in use
CHAIN_CODE = 16
CHAIN_WARM_CYCLES = 3
CHAIN_OFFSETS_S = (30e-12, -30e-12, 100e-12, -100e-12)
WINDOW = (0.3, 0.5, 0.7)
PFD_OFFSETS_S = (0.0, 20e-12, -20e-12, 100e-12, -100e-12)

# Preset
PRESET_STOP_S = 2e-6
PRESET_EN_S = 10e-9
PRESET_TOLERANCE = 0.01


def deck(corner, title, body, control):
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"Vhi vhi 0 {corner.vdd:.4g}",
        body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        ".endc",
        ".end",
    ])


def level(vdd, bit):
    """Node for a static control input; every deck holds vhi at the supply."""
    return "vhi" if bit else "0"


def volts(vdd, bit):
    return f"{vdd:.4g}" if bit else "0"


def clock(name, node, freq, vdd, delay=0.5e-9, edge=CLOCK_EDGE_S, ohm=CLOCK_SOURCE_OHM):
    period = 1 / freq
    return (f"V{name} {node}_src 0 pulse(0 {vdd:.4g} {delay:.6g} {edge:.4g} {edge:.4g} "
            f"{period / 2 - edge:.6g} {period:.6g})\n"
            f"R{name} {node}_src {node} {ohm}")


def pump_code(code, vdd):
    return " ".join(level(vdd, (code >> bit) & 1) for bit in range(6))


def rises(wave, name, vdd):
    edges = measure.crossings(wave["time"], wave[name], vdd / 2, "rise")
    if edges.size == 0:
        raise spice.BenchError(f"{name} never rises")
    return edges


# Divider ratio and start-up

def divider_ratio(corner):
    vdd = corner.vdd
    lines, ics, probes = [], [], []
    for index, freq in enumerate(DIVIDER_CLOCKS_HZ):
        lines.append(clock(f"clk{index}", f"clk{index}", freq, vdd))
        for (sel1, sel0), ratio in RATIOS.items():
            name = f"d{index}_{ratio}"
            lines.append(f"X{name} clk{index} {level(vdd, sel0)} {level(vdd, sel1)} fb_{name} vdd 0 divider")
            lines.append(f"Cpfd_{name} fb_{name} 0 3f")
            q2, q1, q0 = START_STATES[index]
            ics.append(f".ic v(x{name}.q2)={volts(vdd, q2)} v(x{name}.q1)={volts(vdd, q1)} "
                       f"v(x{name}.q0)={volts(vdd, q0)}")
            probes.append(f"fb_{name}")
    body = "\n".join([f"Vdd vdd 0 {vdd:.4g}"] + lines + ics)
    clocks = [f"clk{index}" for index in range(len(DIVIDER_CLOCKS_HZ))]
    control = (f"tran 20p {DIVIDER_STOP_S:.4g}\n"
               f"wrdata divider_ratio.txt {' '.join(f'v({n})' for n in clocks + probes)}")
    spice.run(deck(corner, "divider ratio and start-up", body, control), "divider_ratio", corner.dir)
    wave = spice.read_wrdata(Path(corner.dir) / "divider_ratio.txt", clocks + probes)

    all_right, startup = True, 0
    for index, freq in enumerate(DIVIDER_CLOCKS_HZ):
        clk = rises(wave, f"clk{index}", vdd)
        for ratio in RATIOS.values():
            fb = rises(wave, f"fb_d{index}_{ratio}", vdd)
            counts = measure.edges_per_period(clk, fb)
            if len(counts) < 3:
                raise spice.BenchError(f"divider /{ratio} at {freq / 1e6:.0f} MHz gave {len(counts)} periods")
            wrong = [k for k, count in enumerate(counts) if count != ratio]
            # the first period may be short while the register leaves its start state
            if any(k > 0 for k in wrong):
                all_right = False
            startup = max(startup, len(wrong))
    spice.emit("div_ratio_ok", int(all_right))
    spice.emit("div_startup_periods", startup)


# Delays, PFD balance, pump gain and supply currents with every block loaded by its next stage

def chain(corner):
    vdd = corner.vdd
    sel1, sel0 = LOCK_SEL
    pad_delay = 2e-9
    # With the divider's start state fixed, this delay puts fb near the reference edge at the PFD
    clock_delay = pad_delay + PAD_EDGE_S / 2 + 12e-9
    offsets = [0.0] * CHAIN_WARM_CYCLES + list(CHAIN_OFFSETS_S)
    # a later feedback edge is an earlier reference edge here, since the divider's clock runs free
    pad_edges = [pad_delay + k * REF_PERIOD_S - offset for k, offset in enumerate(offsets)]
    points = ["0 0"]
    for edge in pad_edges:
        points += [f"{edge:.6g} 0", f"{edge + PAD_EDGE_S:.6g} {vdd:.4g}",
                   f"{edge + REF_PERIOD_S / 2:.6g} {vdd:.4g}", f"{edge + REF_PERIOD_S / 2 + PAD_EDGE_S:.6g} 0"]
    body = "\n".join([
        f"Vrb vdd_rb 0 {vdd:.4g}",
        f"Vdiv vdd_div 0 {vdd:.4g}",
        f"Vpfd vdd_pfd 0 {vdd:.4g}",
        f"Vcp vdd_cp 0 {vdd:.4g}",
        f"Vpre vdd_pre 0 {vdd:.4g}",
        f"Ven en 0 {vdd:.4g}",
        f"Vpad pad_src 0 pwl({' '.join(points)})",
        f"Rpad pad_src pad {PAD_SOURCE_OHM}",
        f"Cpin pad 0 {PAD_PIN_F:.4g}",
        clock("clk", "clk", LOCK_CLOCK_HZ, vdd, delay=clock_delay),
        "Xrefbuf pad ref vdd_rb 0 refbuf",
        f"Xdivider clk {level(vdd, sel0)} {level(vdd, sel1)} fb vdd_div 0 divider",
        "Xpfd ref fb en up upb dn dnb vdd_pfd 0 pfd",
        f"Xpump up upb dn dnb {pump_code(CHAIN_CODE, vdd)} vctrl vdd_cp 0 chargepump",
        # vctrl and C1 held at mid-rail, so the pump's charge is read as the source's current
        f"Vctl vctrl 0 {vdd / 2:.4g}",
        f"Vc1 vc1 0 {vdd / 2:.4g}",
        "Xpreset 0 0 0 0 vctrl vc1 vdd_pre 0 preset",
        # logic clock pins and their wire on the reference and the feedback
        "Clogic ref 0 10f",
        "Clogicfb fb 0 10f",
        # divider start state fixed, so that the feedback edge lands on the reference edge
        f".ic v(xdivider.q0)=0 v(xdivider.q1)=0 v(xdivider.q2)=0 v(xdivider.hqn)=0 v(xdivider.rqn)={vdd:.4g}",
    ])
    t0, t1 = REF_PERIOD_S, CHAIN_WARM_CYCLES * REF_PERIOD_S
    supplies = ["vrb", "vdiv", "vpfd", "vcp", "vpre"]
    stop = pad_delay + len(offsets) * REF_PERIOD_S
    measures = [f"meas tran q{k} integ i(vctl) from={edge - 3e-9:.6g} to={edge + REF_PERIOD_S - 3e-9:.6g}"
                for k, edge in enumerate(pad_edges)]
    control = "\n".join([
        f"tran 10p {stop:.4g}",
        *measures,
        "wrdata chain.txt v(pad) v(ref) v(clk) v(fb) v(up) v(dn) "
        + " ".join(f"i({s})" for s in supplies),
    ])
    log = spice.run(deck(corner, "front-end chain", body, control), "chain", corner.dir)
    names = ["pad", "ref", "clk", "fb", "up", "dn"] + [f"i({s})" for s in supplies]
    wave = spice.read_wrdata(Path(corner.dir) / "chain.txt", names)
    t = wave["time"]

    pad, ref, clk, fb_all = (rises(wave, n, vdd) for n in ("pad", "ref", "clk", "fb"))
    pad = pad[pad > REF_PERIOD_S]
    refbuf_delays = [ref[ref > edge][0] - edge for edge in pad if np.any(ref > edge)]
    fb = fb_all[fb_all > REF_PERIOD_S]
    divider_delays = [edge - clk[clk < edge][-1] for edge in fb]
    if not refbuf_delays or not divider_delays:
        raise spice.BenchError("no settled reference or feedback edges in the chain run")
    refbuf_ps = 1e12 * float(np.mean(refbuf_delays))
    divider_ps = 1e12 * float(np.mean(divider_delays))
    spice.emit("refbuf_delay_ps", refbuf_ps)
    spice.emit("div_delay_ps", divider_ps)
    spice.emit("delay_mismatch_ps", divider_ps - refbuf_ps)

    # net charge of each cycle against the phase error at the PFD inputs
    ref_cycles = ref[ref > pad_delay][:len(offsets)]
    if ref_cycles.size < len(offsets) or fb_all.size == 0:
        raise spice.BenchError(f"chain run: {ref_cycles.size} reference edges, {len(offsets)} needed, "
                               f"and {fb_all.size} feedback edges")
    # The divider can leave its start state one reference period late (slow corner), so the warm-up
    # cycles before its first edge are left out with their charge readings.
    skip = int(np.count_nonzero(ref_cycles < fb_all[0] - REF_PERIOD_S / 2))
    if skip >= CHAIN_WARM_CYCLES:
        raise spice.BenchError(f"the divider's first edge comes after {skip} reference edges")
    warm = CHAIN_WARM_CYCLES - skip
    errors = measure.phase_errors(ref_cycles[skip:], fb_all)
    if np.max(np.abs(errors)) > 1e-9:
        raise spice.BenchError(f"feedback sits {1e12 * np.max(np.abs(errors)):.0f} ps from the reference, so the run is not in lock")
    charges = np.array([spice.read_measures(log, [f"q{k}"])[f"q{k}"] for k in range(skip, len(offsets))])
    gain, at_zero = measure.charge_response(errors[warm:], charges[warm:])
    if gain <= 0:
        raise spice.BenchError(f"pump charge falls with the phase error (slope {gain:.3g} A)")
    spice.emit("chain_skipped_cycles", skip)
    spice.emit("chain_pfd_offset_ps", 1e12 * float(np.mean(errors[:warm])))
    spice.emit("pfd_balance_ps", -1e12 * at_zero / gain)
    spice.emit("pump_gain_ua", 1e6 * gain)
    spice.emit("pump_gain_unit_ua", 1e6 * gain / CHAIN_CODE)

    total = 0.0
    for block, source in zip(("refbuf", "divider", "pfd", "chargepump", "preset"), supplies):
        if block == "preset":
            # off in lock, so its mean is leakage and may come out a hair negative
            inside = (t >= t0) & (t <= t1)
            power = vdd * max(0.0, float(np.trapezoid(-wave[f"i({source})"][inside], t[inside]) / (t1 - t0)))
        else:
            power = measure.average_power(t, -wave[f"i({source})"], vdd, t0, t1)
        spice.emit(f"idd_{block}_ua", 1e6 * power / vdd)
        spice.emit(f"power_{block}_uw", 1e6 * power)
        total += power
    spice.emit("power_frontend_uw", 1e6 * total)


# PFD reset pulse, gain near zero, en, and the pump's net charge, one offset a reference cycle

def edge_pwl(times, vdd, edge):
    points = ["0 0"]
    for rise, fall in times:
        points += [f"{rise - edge / 2:.6g} 0", f"{rise + edge / 2:.6g} {vdd:.4g}",
                   f"{fall - edge / 2:.6g} {vdd:.4g}", f"{fall + edge / 2:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def pfd_gain(corner):
    vdd = corner.vdd
    start = 2e-9
    period = REF_PERIOD_S
    # two warm-up cycles, one for the reset pulse and net charge, the offsets, then en low
    offsets = [0.0, 0.0, 0.0] + list(PFD_OFFSETS_S[1:]) + [100e-12, -100e-12]
    en_low_from = 3 + len(PFD_OFFSETS_S[1:])
    ref_edges = [(start + k * period, start + (k + 0.5) * period) for k in range(len(offsets))]
    fb_edges = [(rise + offset, fall + offset) for (rise, fall), offset in zip(ref_edges, offsets)]
    en_fall = start + en_low_from * period - 5e-9
    stop = start + len(offsets) * period
    body = "\n".join([
        f"Vdd vdd 0 {vdd:.4g}",
        f"Vcp vdd_cp 0 {vdd:.4g}",
        f"Vctl vctrl 0 {vdd / 2:.4g}",
        f"Ven en 0 pwl(0 {vdd:.4g} {en_fall:.6g} {vdd:.4g} {en_fall + 0.1e-9:.6g} 0)",
        f"Vref ref_src 0 {edge_pwl(ref_edges, vdd, PFD_EDGE_S)}",
        f"Vfb fb_src 0 {edge_pwl(fb_edges, vdd, PFD_EDGE_S)}",
        f"Rref ref_src ref {CLOCK_SOURCE_OHM}",
        f"Rfb fb_src fb {CLOCK_SOURCE_OHM}",
        "Xpfd ref fb en up upb dn dnb vdd 0 pfd",
        f"Xpump up upb dn dnb {pump_code(PUMP_CODE, vdd)} vctrl vdd_cp 0 chargepump",
    ])
    q_from, q_to = start + 2 * period - 2e-9, start + 3 * period - 2e-9
    probes = ["up", "dn", "upb", "dnb"]
    control = "\n".join([
        f"tran 10p {stop:.6g}",
        f"meas tran qnet integ i(vctl) from={q_from:.6g} to={q_to:.6g}",
        f"wrdata pfd.txt {' '.join(f'v({p})' for p in probes)}",
    ])
    log = spice.run(deck(corner, "PFD and pump", body, control), "pfd", corner.dir)
    wave = spice.read_wrdata(Path(corner.dir) / "pfd.txt", probes)
    t = wave["time"]

    def width(name, cycle, high=True):
        """Pulse on name that starts near the reference edge of a cycle, 0 when there is none."""
        begin = start + cycle * period - 1e-9
        first = measure.crossings(t, wave[name], vdd / 2, "rise" if high else "fall")
        first = first[(first > begin) & (first < begin + period / 2)]
        if first.size == 0:
            return 0.0
        last = measure.crossings(t, wave[name], vdd / 2, "fall" if high else "rise")
        last = last[last > first[0]]
        if last.size == 0:
            raise spice.BenchError(f"{name} never returns after its pulse in cycle {cycle}")
        return float(last[0] - first[0])

    up0, dn0 = width("up", 1), width("dn", 1)
    if up0 == 0.0 or dn0 == 0.0:
        raise spice.BenchError("no reset pulse at zero phase error")
    spice.emit("pfd_reset_up_ps", 1e12 * up0)
    spice.emit("pfd_reset_dn_ps", 1e12 * dn0)
    spice.emit("pfd_reset_upb_ps", 1e12 * width("upb", 1, high=False))
    spice.emit("pfd_reset_dnb_ps", 1e12 * width("dnb", 1, high=False))

    spice.emit("pfd_diff_0_ps", 1e12 * (up0 - dn0))
    differences = {}
    for cycle, offset in enumerate(offsets[:en_low_from]):
        if cycle < 3:
            continue
        differences[offset] = width("up", cycle) - width("dn", cycle)
        tag = f"{'p' if offset > 0 else 'm'}{round(abs(offset) * 1e12)}"
        spice.emit(f"pfd_diff_{tag}_ps", 1e12 * differences[offset])

    # Gain as the slope between opposite offsets, and near zero against the wider pair
    small, large = sorted({abs(offset) for offset in differences})
    gain_small = (differences[small] - differences[-small]) / (2 * small)
    gain_large = (differences[large] - differences[-large]) / (2 * large)
    spice.emit("pfd_gain_small", gain_small)
    spice.emit("pfd_gain_large", gain_large)
    spice.emit("pfd_gain_error_pct", 100 * abs(gain_small / gain_large - 1))

    # en low must hold both outputs low while the inputs run
    quiet = max(float(np.max(wave[name][t > en_fall + 1e-9])) for name in ("up", "dn"))
    spice.emit("pfd_en_off_ok", int(quiet < 0.1 * vdd))

    return spice.read_measures(log, ["qnet"])["qnet"]


# Pump currents, Icp x R and the loop filter as drawn

def pump_dc(corner, qnet):
    vdd = corner.vdd
    lo, hi = WINDOW[0] * vdd, WINDOW[-1] * vdd
    step = (hi - lo) / 2
    body = "\n".join([
        f"Vdd vdd 0 {vdd:.4g}",
        f"Vupb upb 0 0",
        f"Vup up 0 {vdd:.4g}",
        f"Vdn dn 0 0",
        f"Vdnb dnb 0 {vdd:.4g}",
        f"Vsw vctrl 0 {vdd / 2:.4g}",
        f"Xpump up upb dn dnb {pump_code(PUMP_CODE, vdd)} vctrl vdd 0 chargepump",
        # loop filter alone, for R, C1 and C2, and C2 with the pump and preset parasitics
        f"Vr fr 0 dc {vdd / 2:.4g} ac 1",
        f"Vr1 fc1 0 dc {vdd / 2:.4g} ac 0",
        "Xfilter fr fc1 0 loopfilter",
        f"Vp pr 0 dc {vdd / 2:.4g} ac 1",
        f"Xpark 0 vhi 0 vhi {pump_code(PUMP_CODE, vdd)} pr vdd 0 chargepump",
        "Xparp 0 0 0 0 pr prc1 vdd 0 preset",
        f"Vpc1 prc1 0 {vdd / 2:.4g}",
    ])
    control = "\n".join([
        f"dc Vsw {lo:.6g} {hi + 1e-6:.6g} {step:.6g}",
        "let iup = i(vsw)",
        "wrdata pump_up.txt iup",
        "alter Vupb dc=" + f"{vdd:.4g}",
        "alter Vup dc=0",
        "alter Vdn dc=" + f"{vdd:.4g}",
        "alter Vdnb dc=0",
        f"dc Vsw {lo:.6g} {hi + 1e-6:.6g} {step:.6g}",
        "let idn = -i(vsw)",
        "wrdata pump_dn.txt idn",
        "ac lin 1 1e6 1e6",
        "let c2 = imag(-i(vr)) / (2 * pi * 1e6)",
        "let gr = real(-i(vr))",
        "let cpar = imag(-i(vp)) / (2 * pi * 1e6)",
        "print c2 gr cpar",
        "alter Vr ac=0",
        "alter Vr1 ac=1",
        "ac lin 1 1e6 1e6",
        "let c1 = imag(-i(vr1)) / (2 * pi * 1e6)",
        "print c1",
    ])
    log = spice.run(deck(corner, "pump currents and filter", body, control), "pump_dc", corner.dir)
    up = spice.read_wrdata(Path(corner.dir) / "pump_up.txt", ["iup"])
    dn = spice.read_wrdata(Path(corner.dir) / "pump_dn.txt", ["idn"])
    if len(up["iup"]) != 3 or len(dn["idn"]) != 3:
        raise spice.BenchError("pump sweep did not give three points")
    for fraction, i_up, i_dn in zip(WINDOW, up["iup"], dn["idn"]):
        tag = round(fraction * 100)
        spice.emit(f"icp_up_ua_{tag:02d}", 1e6 * i_up)
        spice.emit(f"icp_dn_ua_{tag:02d}", 1e6 * i_dn)
    mean = (up["iup"] + dn["idn"]) / 2
    mismatch = 100 * np.max(np.abs(up["iup"] - dn["idn"]) / mean)
    icp = float(mean[1])
    if icp <= 0:
        raise spice.BenchError(f"pump current {icp} has the wrong sign")
    spice.emit("icp_ua", 1e6 * icp)
    spice.emit("iunit_ua", 1e6 * icp / PUMP_CODE)
    spice.emit("mismatch_max_pct", mismatch)
    spice.emit("pump_offset_ps", 1e12 * qnet / icp)

    values = spice.read_measures(log, ["c2", "gr", "cpar", "c1"])
    r_filter = 1 / values["gr"]
    spice.emit("filter_r_kohm", r_filter / 1e3)
    spice.emit("filter_c1_pf", 1e12 * values["c1"])
    spice.emit("filter_c2_pf", 1e12 * values["c2"])
    spice.emit("vctrl_parasitic_ff", 1e15 * values["cpar"])
    spice.emit("icp_r_v", icp * r_filter)


# Preset taps, settling, supply and leakage

def preset(corner):
    vdd = corner.vdd
    lines = [f"Vdd vdd 0 {vdd:.4g}", f"Vpre vdd_pre 0 {vdd:.4g}",
             f"Ven en 0 pwl(0 0 {PRESET_EN_S:.4g} 0 {PRESET_EN_S + 0.2e-9:.4g} {vdd:.4g})"]
    taps = {"lo": (1, 0, 0), "mid": (0, 1, 0), "hi": (0, 0, 1)}
    ics = []
    for name, (lo, mid, hi) in taps.items():
        supply = "vdd_pre" if name == "mid" else "vdd"
        lines.append(f"Xpre_{name} en {level(vdd, lo)} {level(vdd, mid)} {level(vdd, hi)} "
                     f"vctrl_{name} vc1_{name} {supply} 0 preset")
        lines.append(f"Xfil_{name} vctrl_{name} vc1_{name} 0 loopfilter")
        ics.append(f"v(vctrl_{name})=0 v(vc1_{name})=0")
    # en low holding the window top, for leakage
    lines.append(f"Xpre_off 0 0 {level(vdd, 1)} 0 vctrl_off vc1_off vdd 0 preset")
    lines.append(f"Vleak vctrl_off 0 {WINDOW[-1] * vdd:.4g}")
    lines.append(f"Vleak1 vc1_off 0 {WINDOW[-1] * vdd:.4g}")
    lines.append(".ic " + " ".join(ics))
    probes = [f"vctrl_{n}" for n in taps] + [f"vc1_{n}" for n in taps]
    control = "\n".join([
        f"tran 2n {PRESET_STOP_S:.4g}",
        f"meas tran ipre avg i(vpre) from={PRESET_STOP_S * 0.9:.4g} to={PRESET_STOP_S:.4g}",
        f"meas tran ipre_off avg i(vpre) from=1n to={PRESET_EN_S - 1e-9:.4g}",
        f"meas tran ileak avg i(vleak) from={PRESET_STOP_S * 0.9:.4g} to={PRESET_STOP_S:.4g}",
        f"meas tran ileak1 avg i(vleak1) from={PRESET_STOP_S * 0.9:.4g} to={PRESET_STOP_S:.4g}",
        f"wrdata preset.txt {' '.join(f'v({p})' for p in probes)}",
    ])
    log = spice.run(deck(corner, "preset", "\n".join(lines), control), "preset", corner.dir)
    values = spice.read_measures(log, ["ipre", "ipre_off", "ileak", "ileak1"])
    wave = spice.read_wrdata(Path(corner.dir) / "preset.txt", probes)
    t = wave["time"]
    for name, fraction in zip(taps, WINDOW):
        final = wave[f"vctrl_{name}"][-1]
        spice.emit(f"preset_{name}_frac", final / vdd)
        if abs(final / vdd - fraction) > 0.02:
            raise spice.BenchError(f"preset {name} tap settles at {final / vdd:.3f} VDD")
    target = WINDOW[1] * vdd
    settled = []
    for node in ("vctrl_mid", "vc1_mid"):
        outside = np.flatnonzero(np.abs(wave[node] - target) > PRESET_TOLERANCE * target)
        if outside.size == 0 or outside[-1] + 1 >= t.size:
            raise spice.BenchError(f"{node} does not settle within the preset run")
        settled.append(t[outside[-1] + 1] - PRESET_EN_S)
    spice.emit("preset_settle_ns", 1e9 * max(settled))
    spice.emit("preset_ladder_ua", -1e6 * values["ipre"])
    spice.emit("preset_off_ua", -1e6 * values["ipre_off"])
    spice.emit("preset_leak_na", 1e9 * (abs(values["ileak"]) + abs(values["ileak1"])))


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    runs = []

    def timed(step, *args):
        started = children_cpu()
        result = step(*args)
        runs.append(children_cpu() - started)
        return result

    try:
        corner = spice.Corner.from_env()
        timed(divider_ratio, corner)
        timed(chain, corner)
        qnet = timed(pfd_gain, corner)
        timed(pump_dc, corner, qnet)
        timed(preset, corner)
    except (spice.BenchError, ValueError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    spice.emit("longest_run_cpu_s", max(runs))
    spice.emit("cpu_s", children_cpu())
    return 0


if __name__ == "__main__":
    sys.exit(main())
