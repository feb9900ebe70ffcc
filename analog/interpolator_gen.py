#!/usr/bin/env python3
"""Resistor-string interpolator: sizes R1..R8 and writes analog/interpolator.spice.

The taps divide the interval between two ends of nearly equal capacitance, each charged by a
strong pre-buffer, so that most of the tap span follows T/16 at every corner and frequency rather
than an RC of the string. C2 is chosen, not sized. The starting shape of R1..R8 follows
equations (1) to (3) of section 3.3 of "A Low Jitter and Low Power Frequency Synthesizer Applied
to 1000Base-T Ethernet" at STRING_SCALE times their resistance. Each resistor carries a correction
factor, fitted against simulated tap times at the typical corner (`--fit`, on the drawn cells'
extracted netlists with `--extracted`) and kept in analog/interpolator_fit.json. The fit aims the first step of each interval longer than the rest
(FIRST_STEP_EXTRA_PS), for the late first edge after a coarse step.
"""

import argparse
import concurrent.futures
import json
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
FIT_FILE = HERE / "interpolator_fit.json"

# Step and tap slope
PERIOD = 2e-9
STEP = PERIOD / 128
# Tap slope at mid-rail at tt. The edge must last about twice the ring interval at the fast
# corner, so that the lagging end is already moving when tap 1 crosses.
SLOPE = 5.1e9

# Pre-buffer: three inverters (n width, p width, length in um), the last one drives the end
PRE_BUFFER = [(2.0, 4.0, 0.15), (6.0, 15.0, 0.15), (18.0, 45.0, 0.15)]

# Fine-mux receiver (n width, p width, length); the lagging end carries copies of it as dummies
RECEIVER = (3.0, 6.0, 0.25)
DUMMIES = 8

# Effective load of one tap: receiver gate with its Miller share, wire and string parasitics
C_LOAD = 20e-15

# The live string is drawn and extracted. The replica string is not, so it keeps this estimate.
C_TAP_WIRE = 1.0e-15

# Leading-end capacitor, chosen first, and the current left in R8 as a multiple of I_load (this
# sets the starting shape only). C1 was 600 fF with the 12/30 pre-buffer. With the wider one the
# ends' edges got short enough at fast that the steps along the string tilted with the corner
# (into 8k+2 short and 8k+6 long at fast, the reverse at slow), so C1 and C2 grew by 150 fF.
C1 = 750e-15
R8_LOADS = 2.35

# The equations size C2 well above C1 for the current that the string hands to the lagging end
# (C2 = C1 + 8 C_LOAD + 2 I_R8 / a, 1004 fF with C1 at 750 fF; the first string, with C1 at 600 fF,
# had 854 fF). That extra charge delays the lagging end by a fixed time, so the span from tap 0 to
# tap 7 was about 0.52 T/16 + 46 ps: 0.96 of the interval at 600 MHz and slow, 0.84 at 400 MHz and
# fast. With C2 (receiver copies included) only 60 fF above C1, the string at 1.5 times the
# equations' resistance and the last pre-buffer stage 1.5 times wider, the span is 0.87 of the
# interval at 600 MHz and slow and 0.91 at 400 MHz and fast. The drawn string's extracted span
# came out 9 ps short at tt with C2 at 810 fF (lagging end 21 ps early), so C2 is 864 fF there,
# set on the fit deck of the extracted cells.
C2 = 864e-15
STRING_SCALE = 1.5

# The first output edge after a coarse step comes 3 to 5 ps late (3.4 ps at tt, 4.6 ps at fast on
# a short deck), which a fit at held codes does not see, so the step into code 8k+1 fell to 7.55 ps
# at the fast corner. The fit therefore aims the first step FIRST_STEP_EXTRA_PS long and the six
# steps after it shorter by a sixth of that each, so that tap 7 and the step across the interval
# boundary stay where they were. On the present string most of the first step is the RC of R1
# into seven tap loads, which grows by about 3.5 ps at slow and shrinks as much at fast, so the
# extra is now 2 ps (4 ps gave 24.7 ps into 8k+1 at slow).
FIRST_STEP_EXTRA_PS = 2.0


def step_targets(step_ps=STEP * 1e12, extra_ps=FIRST_STEP_EXTRA_PS):
    """Target of each of the eight steps from tap 0 of interval 0 to tap 0 of interval 1 (ps)."""
    return [step_ps + extra_ps] + [step_ps - extra_ps / 6] * 6 + [step_ps]


# Replica path's string (code 0 only): the leading end as in the live string, and in place of the
# lagging end's pre-buffer, C2 and dummies a small capacitor on the far end. Tap 0 then feeds the
# string much as in the live path, where the lagging end stays low for the first T/16 of the edge:
# with the whole string's resistance it charges in about T/16.
C_REPLICA_END = 50e-15

# The replica's leading end at half scale: half the last pre-buffer stage into half of C1. Tap 0
# keeps nearly the live slope, since C1 is most of that node's load, and the loop saves about
# 0.7 mW at tt. The slope that the string and receivers take from the smaller end moves tap 0 by
# a few ps, which adds to the static phase error's path offset.
REPLICA_SCALE = 0.5

# Kit: res_high_po at w = 1.41 um (body 325 ohm/sq, effective width, two heads)
RES_WIDTH = 1.41
RES_SHEET = 325.0
RES_WIDTH_EFFECTIVE = RES_WIDTH - 0.001
RES_LENGTH_EXTRA = 0.247
RES_HEAD = 345.8312 / (RES_WIDTH_EFFECTIVE + 0.1558)
RES_LENGTH_MIN = 0.5
GRID = 0.005

# Kit: cap_mim_m3_1 at 2 fF/um2, drawn edge plus 0.15 um
MIM_DENSITY = 2e-15
MIM_EDGE = 0.15

GENERATED_LINE = "* Generated by analog/interpolator_gen.py; do not edit by hand."


def string_values(c_load, c1, slope, r8_loads, step=STEP):
    """Currents, R1..R8 (ohm) and C2 (F) from equations (1) to (3).

    I_Rk = I_buffer - I_C1 - k I_load, with I_R8 = r8_loads * I_load, R_k = V / I_Rk with
    V = a * step, and C2 = (I_buffer + I_R8) / a.
    """
    if r8_loads <= 0:
        raise ValueError("R8 must carry some current into the lagging end")
    voltage = slope * step
    i_load = slope * c_load
    i_c1 = slope * c1
    i_r8 = r8_loads * i_load
    i_buffer = i_r8 + i_c1 + 8 * i_load
    currents = [i_buffer - i_c1 - k * i_load for k in range(1, 9)]
    resistors = [voltage / current for current in currents]
    c2 = (i_buffer + i_r8) / slope
    return {"voltage": voltage, "i_buffer": i_buffer, "currents": currents, "resistors": resistors, "c2": c2}


def fitted_values(fit=None):
    """Equation shape at STRING_SCALE with the fitted corrections applied, and C2."""
    fit = load_fit() if fit is None else fit
    values = string_values(C_LOAD, C1, SLOPE, R8_LOADS)
    values["resistors"] = [r * STRING_SCALE * f for r, f in zip(values["resistors"], fit["resistor_factors"])]
    values["c2"] = C2
    return values


def load_fit():
    fit = json.loads(FIT_FILE.read_text())
    if len(fit["resistor_factors"]) != 8:
        raise ValueError(f"{FIT_FILE} needs eight resistor factors")
    return fit


def unit_resistance(length):
    return RES_HEAD + RES_SHEET * (length + RES_LENGTH_EXTRA) / RES_WIDTH_EFFECTIVE


def unit_length(count, resistance):
    """Length of each of count parallel units that together give resistance."""
    return (count * resistance - RES_HEAD) * RES_WIDTH_EFFECTIVE / RES_SHEET - RES_LENGTH_EXTRA


def resistor_units(resistance):
    """Parallel units of w = 1.41 and their length for one string resistor."""
    count = max(1, math.ceil(unit_resistance(RES_LENGTH_MIN) / resistance))
    length = unit_length(count, resistance)
    # on the kit's 5 nm grid, as the layout draws it
    return count, round(round(length / GRID) * GRID, 3)


def mim_side(capacitance):
    return round(math.sqrt(capacitance / MIM_DENSITY) - MIM_EDGE, 2)


def _mos(name, drain, gate, source, kind, width, length, note):
    bulk = "vdd" if kind == "pfet" else "vss"
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"* {note}\n"
            f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


PRE_BUFFER_NOTES = ["light load on the coarse mux output", "taper of about three",
                    "strong against the string and its loads, so both ends keep the same edge"]


def pre_buffer(end, node, stages=len(PRE_BUFFER), last_scale=1.0):
    """The first `stages` inverters of an end's pre-buffer, the last of all three driving node
    at `last_scale` times its width."""
    lines = []
    source = end
    for index, (wn, wp, length) in enumerate(PRE_BUFFER[:stages]):
        out = node if index == len(PRE_BUFFER) - 1 else f"{end}{index + 1}"
        note = PRE_BUFFER_NOTES[index]
        if out == node and last_scale != 1.0:
            wn, wp = wn * last_scale, wp * last_scale
            note = f"the live end's last stage at {last_scale:g} scale, into C1 at the same scale"
        lines.append(_mos(f"{end}{index + 1}p", out, source, "vdd", "pfet", wp, length, f"{wp:g}/{length:g}: {note}"))
        lines.append(_mos(f"{end}{index + 1}n", out, source, "vss", "nfet", wn, length, f"{wn:g}/{length:g}: {note}"))
        source = out
    return lines


def string_lines(values, wire_estimates=False):
    """R1..R8 from tap 0 to the far end, with wire estimates where the string is not drawn."""
    lines = []
    nodes = [f"tap{k}" for k in range(8)] + ["end"]
    for k, resistance in enumerate(values["resistors"], start=1):
        count, length = resistor_units(resistance)
        lines.append(f"* R{k} = {resistance:.1f} ohm: {count} unit{'s' if count > 1 else ''} of {RES_WIDTH}/{length}")
        for unit in range(count):
            lines.append(f"Xr{k}u{unit} {nodes[k - 1]} {nodes[k]} vss sky130_fd_pr__res_high_po "
                         f"w={RES_WIDTH} l={length}")
    if not wire_estimates:
        return lines
    lines.append("")
    lines.append("* wire estimates, part of C_load")
    for k in range(8):
        lines.append(f"Cwire_tap{k} tap{k} vss {C_TAP_WIRE * 1e15:g}f")
    lines.append(f"Cwire_end end vss {C_TAP_WIRE * 1e15:g}f")
    return lines


def replica_netlist(values):
    """The replica path's string, which only ever gives tap 0."""
    side = mim_side(C_REPLICA_END)
    c1 = C1 * REPLICA_SCALE
    lines = ["* interpolator_replica: the string of the replica path, whose fine mux holds tap 0. It keeps",
             f"* the leading end at {REPLICA_SCALE:g} scale and the string, so tap 0 and the eight receivers see",
             "* nearly the live slope, and drops the lagging end's drive, which no tap-0 edge waits for.",
             "* It is not drawn, so it keeps the estimated wire loads that the live string has lost.",
             ".subckt interpolator_replica lead lag tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss",
             "",
             f"* lead pre-buffer, last stage at {REPLICA_SCALE:g} scale"]
    lines += pre_buffer("lead", "tap0", last_scale=REPLICA_SCALE)
    lines += ["", "* lag input: the pre-buffer's first stage alone, the live load on the coarse mux's lag output"]
    lines += pre_buffer("lag", "end", stages=1)
    lines += ["",
              "* end capacitors",
              f"* {mim_side(c1)}x{mim_side(c1)} MIM: {c1 * 1e15:.1f} fF, C1 at the end's scale",
              f"Xc1 tap0 vss sky130_fd_pr__cap_mim_m3_1 w={mim_side(c1)} l={mim_side(c1)}",
              f"* {side}x{side} MIM: {C_REPLICA_END * 1e15:.0f} fF on the far end, charged through the whole string in",
              "* about T/16, as the live lagging end stays low that long",
              f"Xcend end vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}",
              ""]
    lines += string_lines(values, wire_estimates=True)
    lines += [".ends interpolator_replica"]
    return "\n".join([GENERATED_LINE] + lines) + "\n"


def netlist(values):
    lines = [GENERATED_LINE,
             "* interpolator: pre-buffers and resistor string, eight taps between the leading and lagging phase",
             ".subckt interpolator lead lag tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss",
             ""]

    # The coarse mux hands over each phase inverted, so three stages give taps in phase.
    for end, node in (("lead", "tap0"), ("lag", "end")):
        lines.append(f"* {end} pre-buffer")
        lines += pre_buffer(end, node)
        lines.append("")

    c2_mim = values["c2"] - DUMMIES * C_LOAD
    side1 = mim_side(C1)
    side2 = mim_side(c2_mim)
    lines.append("* end capacitors")
    lines.append(f"* {side1}x{side1} MIM: C1 = {C1 * 1e15:.1f} fF, chosen first")
    lines.append(f"Xc1 tap0 vss sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1}")
    lines.append(f"* {side2}x{side2} MIM and {DUMMIES} receiver copies: C2 = {values['c2'] * 1e15:.1f} fF, "
                 f"{(values['c2'] - C1) * 1e15:.0f} fF above C1")
    lines.append(f"Xc2 end vss sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}")
    lines.append("* The receiver copies carry the tap loads' share of C2, so it follows their corner.")
    for dummy in range(DUMMIES):
        lines.append(f"xdummy{dummy} end dummyout{dummy} vdd vss interpolator_dummy")
    lines.append("")

    lines += string_lines(values)
    lines.append(".ends interpolator")
    lines.append("")

    wn, wp, length = RECEIVER
    lines.append("* copy of the fine-mux receiver, a tap load on the lagging end")
    lines.append(".subckt interpolator_dummy in out vdd vss")
    lines.append(_mos("p", "out", "in", "vdd", "pfet", wp, length, f"{wp:g}/{length:g}: as the receiver"))
    lines.append(_mos("n", "out", "in", "vss", "nfet", wn, length, f"{wn:g}/{length:g}: as the receiver"))
    lines.append(".ends interpolator_dummy")
    return "\n".join(lines) + "\n"


# Wiring of the drawn cells, for the fit

STRING_NETS = [f"tap{k}" for k in range(8)] + ["end"]
_SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def spice_number(text):
    lowered = text.lower()
    if lowered[-1:] in _SPICE_SCALE:
        return float(lowered[:-1]) * _SPICE_SCALE[lowered[-1]]
    return float(lowered)


def wiring_capacitance(paths):
    """Extracted wiring capacitance on each string net (taps and the lagging end), in farads,
    summed over the given flat extracted netlists. A coupling capacitor counts in full on each of
    its nets."""
    totals = dict.fromkeys(STRING_NETS, 0.0)
    for path in paths:
        text = Path(path).read_text()
        found = False
        for number, line in enumerate(text.splitlines(), start=1):
            fields = line.split()
            if not fields or not fields[0][:1] in ("C", "c"):
                continue
            if len(fields) < 4:
                raise ValueError(f"{path}:{number}: a capacitor needs two nets and a value")
            try:
                value = spice_number(fields[3])
            except ValueError:
                raise ValueError(f"{path}:{number}: {fields[3]!r} is not a capacitance") from None
            if not (value >= 0 and math.isfinite(value)):
                raise ValueError(f"{path}:{number}: {fields[3]!r} is not a capacitance")
            found = True
            for net in fields[1:3]:
                if net in totals:
                    totals[net] += value
        if not found:
            raise ValueError(f"{path} holds no capacitor, so it is no extracted netlist")
    return totals


_DRAWN_RESISTOR = re.compile(r"^(X\S*) (\S+) (\S+) (vss sky130_fd_pr__res_high_po_1p41) l=(\S+)(.*)$")


_DRAWN_C2 = re.compile(r"^(X\S* end vss sky130_fd_pr__cap_mim_m3_1) l=\S+ w=\S+")


def drawn_string(text, values):
    """The extracted interpolator with its live string resistors redrawn to values, each at its
    drawn unit count, and C2's MIM at its value. The fit then sees the layout's wiring."""
    nodes = [f"tap{k}" for k in range(8)] + ["end"]
    pairs = {frozenset(nodes[k:k + 2]): k for k in range(8)}
    found = [[] for _ in range(8)]
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = _DRAWN_RESISTOR.match(line)
        if match and frozenset(match.group(2, 3)) in pairs:
            found[pairs[frozenset(match.group(2, 3))]].append(index)
    if not all(found):
        raise ValueError("the extracted netlist lacks a resistor of the string")
    side = mim_side(values["c2"] - DUMMIES * C_LOAD)
    c2 = [index for index, line in enumerate(lines) if _DRAWN_C2.match(line)]
    if len(c2) != 1:
        raise ValueError("the extracted netlist has no single MIM capacitor on the lagging end")
    lines[c2[0]] = _DRAWN_C2.sub(rf"\g<1> l={side} w={side}", lines[c2[0]])
    for k, indices in enumerate(found):
        count = len(indices)
        length = unit_length(count, values["resistors"][k])
        if length < RES_LENGTH_MIN - 0.05:
            raise ValueError(f"R{k + 1} needs {length:.3f} um at {count} drawn units")
        for index in indices:
            match = _DRAWN_RESISTOR.match(lines[index])
            lines[index] = f"{match.group(1)} {match.group(2)} {match.group(3)} {match.group(4)} l={length:.4f}{match.group(6)}"
    return "\n".join(lines) + "\n"


# Fit against simulated tap times

def refit(factors, jacobian, residuals, weights, damping=0.3, limit=0.4):
    """One damped Gauss-Newton step on log(R_k).

    residuals: eight steps less their targets (ps); jacobian: their derivatives by log(R_1..R_8).
    The eight steps always add up to the interval, so the total resistance is held by a row of
    weights, and each log step is limited.
    """
    import numpy as np

    jacobian = np.asarray(jacobian, dtype=float)
    residuals = np.asarray(residuals, dtype=float)
    if jacobian.shape != (8, 8) or residuals.shape != (8,):
        raise ValueError("need eight residuals and an 8 x 8 Jacobian")
    if not (np.all(np.isfinite(jacobian)) and np.all(np.isfinite(residuals))):
        raise ValueError("Jacobian and residuals must be finite")
    hold = np.asarray(weights, dtype=float) * 10
    matrix = np.vstack([jacobian, hold, damping * np.eye(8)])
    target = np.concatenate([-residuals, [0.0], np.zeros(8)])
    change = np.clip(np.linalg.lstsq(matrix, target, rcond=None)[0], -limit, limit)
    return [f * math.exp(d) for f, d in zip(factors, change)]


def fit_deck(header, text, vdd, tap, name_prefix="", period=PERIOD, vectors=None, finemux=None):
    """Three phases through phase buffers and two coarse-mux pick blocks (intervals 0 and 1),
    each into a string, a fine mux and an output buffer into the clk_out load. Interval 0
    selects the tap under test and interval 1 tap 0, which gives the boundary step.

    The taps are read at the output rather than at the receivers, because an idle tap's
    receiver still switches next to the bus and moves the selected tap's edge by a few tenths
    of a picosecond, more for the later taps.
    """
    interval = period / 16
    edge = 120e-12
    lines = ["* interpolator fit", f'.include "{header}"']
    for name in ("coarsemux", "outbuf", "phasebuf", "delaycell", "bandbank"):
        lines.append(f'.include "{HERE / (name + ".spice")}"')
    lines.append(f'.include "{finemux or HERE / "finemux.spice"}"')
    lines += [text, f"vdd vdd 0 {vdd}"]
    for phase in range(3):
        start = 0.3e-9 + phase * interval
        points = [(0.0, 0.0)]
        for cycle in range(4):
            t = start + cycle * period
            points += [(t, 0.0), (t + edge, vdd), (t + period / 2, vdd), (t + period / 2 + edge, 0.0)]
        lines.append(f"vp{phase} n{phase} 0 pwl(" + " ".join(f"{t:.5e} {v:g}" for t, v in points) + ")")
        lines.append(f"xpb{phase} n{phase} ph{phase} vdd 0 phasebuf")
        lines.append(f"cpin{phase} ph{phase} 0 20f")
    group = ["vdd", "0", "0", "0", "0", "vdd", "vdd", "vdd"]
    for index, selected in ((0, tap), (1, 0)):
        member = ["vdd" if m == index else "0" for m in range(4)] + ["0" if m == index else "vdd" for m in range(4)]
        phases = " ".join(f"ph{k}" if k < 3 else "0" for k in range(16))
        taps = " ".join(f"t{index}_{k}" for k in range(8))
        fine = " ".join("vdd" if k == selected else "0" for k in range(8))
        lines += [
            f"xmux{index} {phases} {' '.join(member)} {' '.join(group)} lead{index} lag{index} vdd 0 coarsemux_pick",
            f"xleadload{index} lead{index} leadload{index} vdd 0 coarsemux_inv1",
            f"xlagload{index} lag{index} lagload{index} vdd 0 coarsemux_inv1",
            f"xs{index} lead{index} lag{index} {taps} vdd 0 interpolator",
            f"xf{index} {taps} {fine} fo{index} vdd 0 finemux",
            f"xo{index} fo{index} clk{index} vdd 0 outbuf",
            f"cclk{index} clk{index} 0 200f",
        ]
    vectors = vectors or ["v(clk0)", "v(clk1)", "v(xs0.end)", "v(t1_0)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {0.3e-9 + 3 * period:.4e} 0 5p", f"wrdata {name_prefix}fit.txt {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def simulate_steps(header, vdd, values, workdir, name, pool=None, drawn=None):
    """Steps of interval 0 and its boundary, and the lagging end's offset, all in ps."""
    sys.path.insert(0, str(HERE.parent / "benches"))
    import measure
    import spice
    import numpy as np

    text = drawn_string(drawn["interpolator"], values) if drawn else netlist(values)
    finemux = drawn["finemux"] if drawn else HERE / "finemux.spice"

    def one(tap):
        deck, vectors = fit_deck(header, text, vdd, tap, f"{name}_t{tap}_", finemux=finemux)
        spice.run(deck, f"{name}_t{tap}", workdir)
        wave = spice.read_wrdata(Path(workdir) / f"{name}_t{tap}_fit.txt", vectors)
        t = wave["time"]
        keep = t > 0.3e-9 + 2 * PERIOD - 0.2e-9

        def first(vector, edge):
            times = measure.crossings(t[keep], wave[vector][keep], vdd / 2, edge)
            if times.size == 0:
                raise spice.BenchError(f"{vector} has no {edge} edge in the fit window")
            return times[0]

        offset = first("v(xs0.end)", "rise") - first("v(t1_0)", "rise")
        return first("v(clk0)", "rise"), first("v(clk1)", "rise"), offset

    results = list(pool.map(one, range(8))) if pool else [one(tap) for tap in range(8)]
    outputs = [r[0] for r in results] + [results[7][1]]
    steps = np.diff(outputs) * 1e12
    return steps, results[0][2] * 1e12


# Span check at other corners and frequencies

SPAN_RECEIVERS = [f"v(xf0.tapbar{k})" for k in range(8)] + ["v(xf1.tapbar0)"]


def span_figures(times_ps, interval_ps):
    """Span from tap 0 to tap 7, its share of the interval and the boundary step in nominal steps,
    from the nine receiver edges of the span deck (taps 0 to 7 of interval 0, tap 0 of interval 1)."""
    import numpy as np

    times = np.asarray(times_ps, dtype=float)
    if times.shape != (9,) or not np.all(np.isfinite(times)):
        raise ValueError("need nine finite edge times")
    if interval_ps <= 0:
        raise ValueError("the interval must be positive")
    if np.any(np.diff(times) <= -interval_ps / 2):
        raise ValueError("edge times are out of order")
    span = times[7] - times[0]
    return {"span_ps": span, "span_share": span / interval_ps,
            "boundary_steps": (times[8] - times[7]) / (interval_ps / 8),
            "steps_ps": np.diff(times).tolist()}


def measure_span(header, vdd, mhz, workdir, name):
    """Tap edges at the receivers of the fit deck, every tap in one run, at mhz."""
    sys.path.insert(0, str(HERE.parent / "benches"))
    import measure
    import spice

    period = 1e-6 / mhz
    deck, vectors = fit_deck(header, netlist(fitted_values()), vdd, 0, f"{name}_", period, SPAN_RECEIVERS)
    spice.run(deck, name, workdir)
    wave = spice.read_wrdata(Path(workdir) / f"{name}_fit.txt", vectors)
    keep = wave["time"] > 0.3e-9 + 2 * period - 0.2e-9
    times = []
    for vector in vectors:
        # a receiver inverts, so a rising tap gives a falling edge here
        edges = measure.crossings(wave["time"][keep], wave[vector][keep], vdd / 2, "fall")
        if edges.size == 0:
            raise spice.BenchError(f"{vector} has no edge in the span window")
        times.append(edges[0] * 1e12)
    return span_figures(times, period / 16 * 1e12)


def fit(header, vdd, workdir, iterations, workers=3, drawn=None):
    import numpy as np

    factors = list(load_fit()["resistor_factors"])
    target = np.array(step_targets())
    delta = 0.05
    # recorded in the fit file, so a later extraction can be compared with the one fitted on
    wiring = wiring_capacitance([drawn["interpolator_path"], drawn["finemux"]]) if drawn else {}
    wiring_ff = {net: round(value * 1e15, 2) for net, value in wiring.items()}

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        def residuals(factors, name):
            values = fitted_values({"resistor_factors": factors})
            steps, offset = simulate_steps(header, vdd, values, workdir, name, pool, drawn)
            return steps - target, steps, offset

        for iteration in range(iterations):
            base, steps, offset = residuals(factors, f"fit{iteration}")
            print(f"iteration {iteration}: steps {np.round(steps, 2).tolist()} lagging end {offset:+.2f} ps", flush=True)
            if np.max(np.abs(base)) < 0.15:
                break
            columns = []
            for index in range(8):
                moved = list(factors)
                moved[index] *= math.exp(delta)
                columns.append((residuals(moved, f"fit{iteration}_r{index}")[0] - base) / delta)
            resistors = fitted_values({"resistor_factors": factors})["resistors"]
            weights = np.array(resistors) / sum(resistors)
            factors = refit(factors, np.array(columns).T, base, weights)
        else:
            # the last step was not simulated yet, so the steps kept are those of the values written
            _, steps, offset = residuals(factors, "fit_final")
            print(f"final: steps {np.round(steps, 2).tolist()} lagging end {offset:+.2f} ps", flush=True)
    result = {"resistor_factors": [round(f, 5) for f in factors],
              "tap_steps_tt_ps": [round(float(s), 2) for s in steps], "lagging_end_offset_tt_ps": round(float(offset), 2)}
    if wiring_ff:
        result["wiring_ff"] = wiring_ff
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default=str(HERE / "interpolator.spice"))
    parser.add_argument("--replica-output", default=str(HERE / "interpolator_replica.spice"))
    parser.add_argument("--fit", action="store_true", help="refit the corrections against simulated tap times")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="typical-corner header for --fit")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--workdir", default="build/interpolator_fit")
    parser.add_argument("--iterations", type=int, default=4)
    parser.add_argument("--workers", type=int, default=3, help="fit decks run at once")
    parser.add_argument("--extracted", nargs=2, metavar=("INTERPOLATOR", "FINEMUX"),
                        help="fit on these extracted netlists (signoff extract), the string's lengths redrawn")
    parser.add_argument("--span", type=float, metavar="MHZ",
                        help="print the tap span at MHZ with --header and --vdd of any corner, and write nothing")
    args = parser.parse_args(argv)

    if args.span:
        if not args.header:
            parser.error("--span needs --header (a corner header from a signoff run)")
        Path(args.workdir).mkdir(parents=True, exist_ok=True)
        figures = measure_span(args.header, args.vdd, args.span, args.workdir, f"span{args.span:g}")
        print(f"span {figures['span_ps']:.2f} ps, {figures['span_share']:.3f} of the interval, "
              f"boundary step {figures['boundary_steps']:.2f} steps; steps (ps) "
              + " ".join(f"{step:.2f}" for step in figures["steps_ps"]))
        return

    if args.fit:
        if not args.header:
            parser.error("--fit needs --header (a typical-corner header from a signoff run)")
        Path(args.workdir).mkdir(parents=True, exist_ok=True)
        drawn = None
        if args.extracted:
            interpolator, finemux = (str(Path(path).resolve()) for path in args.extracted)
            drawn = {"interpolator": Path(interpolator).read_text(), "interpolator_path": interpolator, "finemux": finemux}
        result = fit(args.header, args.vdd, args.workdir, args.iterations, args.workers, drawn)
        FIT_FILE.write_text(json.dumps(result, indent=2) + "\n")

    values = fitted_values()
    Path(args.output).write_text(netlist(values))
    Path(args.replica_output).write_text(replica_netlist(values))
    for k, resistance in enumerate(values["resistors"], start=1):
        print(f"R{k} = {resistance:.2f} ohm")
    print(f"C2 = {values['c2'] * 1e15:.2f} fF")


if __name__ == "__main__":
    main()
