"""Timing, spectral and power figures from simulated waveforms and edge times."""

import math

import numpy as np


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and signal must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{what} must be a non-empty 1-D list of times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} holds non-finite times")
    if np.any(np.diff(edges) < 0):
        raise ValueError(f"{what} must be in time order")
    return edges


def _wrap(x, period):
    """Into (-period/2, period/2]."""
    return period / 2 - np.mod(period / 2 - np.asarray(x, dtype=float), period)


def crossings(t, v, level, edge="rise"):
    t, v = _waveform(t, v)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")

    # A sample at the level counts as above, so every crossing is found once
    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]

    t0, t1 = t[change], t[change + 1]
    v0, v1 = v[change], v[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, cycles=None):
    rises = crossings(t, v, level, "rise")
    if cycles is not None:
        if cycles < 1:
            raise ValueError("cycles must be at least 1")
        if rises.size < cycles + 1:
            raise ValueError(f"{cycles} cycles asked for, {max(rises.size - 1, 0)} found")
        rises = rises[-(cycles + 1):]
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings")
    return (rises.size - 1) / (rises[-1] - rises[0])


def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus the nearest one to each reference edge (ties go to the earlier)."""
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), fb[before], fb[after])
    return nearest - ref


def settle_index(errors, tolerance, hold):
    """Start of the first run of at least `hold` errors within tolerance, or None."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("errors must be a non-empty 1-D list")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold non-finite values")
    if tolerance < 0:
        raise ValueError("tolerance must not be negative")
    if int(hold) != hold or hold < 1:
        raise ValueError("hold must be a whole number of cycles, at least 1")

    run = 0
    for index, inside in enumerate(np.abs(errors) <= tolerance):
        run = run + 1 if inside else 0
        if run == hold:
            return index - hold + 1
    return None


def spur_dbc(edge_times, f_out, f_ref):
    """Reference sideband in dBc of a clock at f_out, from its edge times.

    The edges are fitted by least squares to a grid plus a tone at f_ref over the last whole
    reference periods. Fitting the tone with the grid keeps the grid's slope from absorbing
    part of it over a short window. The tone's peak phase deviation beta (radians) gives a
    sideband of 20 log10(beta / 2).
    """
    edges = _edges(edge_times, "edge times")
    if not (f_out > 0 and f_ref > 0):
        raise ValueError("frequencies must be positive")
    if f_ref >= f_out / 2:
        raise ValueError("f_ref must be below half of f_out")
    period = 1 / f_out

    # Cycle index of each edge, so a missing edge leaves a gap
    steps = np.rint(np.diff(edges) / period)
    if np.any(steps < 1):
        raise ValueError("edges closer than half a period")
    cycle = np.concatenate(([0.0], np.cumsum(steps)))

    # Last whole reference periods
    per_ref = f_out / f_ref
    whole = math.floor((cycle[-1] + 1) / per_ref)
    if whole < 1:
        raise ValueError("edges span less than one reference period")
    keep = cycle > cycle[-1] - round(whole * per_ref)
    cycle, edges = cycle[keep], edges[keep]
    if edges.size < 5:
        raise ValueError("too few edges for the fit")

    grid_period = np.polyfit(cycle, edges, 1)[0]
    angle = 2 * np.pi * f_ref * grid_period * cycle
    basis = np.column_stack((np.ones_like(cycle), cycle - cycle.mean(), np.cos(angle), np.sin(angle)))
    origin = edges[0]
    solution, *_ = np.linalg.lstsq(basis, edges - origin, rcond=None)
    beta = 2 * np.pi * f_out * math.hypot(solution[2], solution[3])
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(beta / 2))


def static_phase_error(ref_edges, out_edges, period):
    """Mean of each output edge less its nearest reference edge, wrapped into (-T/2, T/2].

    The offsets are unwrapped about their circular mean first, so a phase near T/2 that jitters
    across the wrap point still averages correctly.
    """
    ref = _edges(ref_edges, "reference edges")
    out = _edges(out_edges, "output edges")
    if not period > 0:
        raise ValueError("period must be positive")

    offsets = -phase_errors(out, ref)
    circular = np.angle(np.mean(np.exp(2j * np.pi * offsets / period))) * period / (2 * np.pi)
    mean = circular + np.mean(_wrap(offsets - circular, period))
    return float(_wrap(mean, period))


def code_steps(delays, period, count=128):
    """Delay steps for each code to the next and from the last back to code 0 one period later.

    Steps are wrapped into (-T/2, T/2], so delays measured modulo the period give the same steps.
    Returns the steps in seconds and how many of them are positive.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size != count:
        raise ValueError(f"expected {count} delays, got {delays.size}")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delays hold non-finite values")
    if not period > 0:
        raise ValueError("period must be positive")

    steps, _ = joined_steps([np.append(delays, delays[0] + period)], period)
    return steps, sum(step > 0 for step in steps)


def joined_steps(chunks, period):
    """Delay steps over runs that each walk a stretch of consecutive codes.

    Each run after the first starts at the code on which the one before ended, so every step is
    read inside one run. Returns the steps in seconds, wrapped into (-T/2, T/2], and the delays
    joined into one walk, each run shifted to meet the one before at the shared code.
    """
    if len(chunks) == 0:
        raise ValueError("no runs to join")
    if not period > 0:
        raise ValueError("period must be positive")
    steps, joined = [], []
    for chunk in chunks:
        chunk = np.asarray(chunk, dtype=float)
        if chunk.ndim != 1 or chunk.size < 2:
            raise ValueError("each run needs the delays of at least two codes")
        if not np.all(np.isfinite(chunk)):
            raise ValueError("delays hold non-finite values")
        chunk_steps = _wrap(np.diff(chunk), period)
        if not joined:
            joined.append(float(chunk[0]))
        joined += list(joined[-1] + np.cumsum(chunk_steps))
        steps += [float(step) for step in chunk_steps]
    return steps, np.array(joined)


def min_pulse(t, v, level):
    times = crossings(t, v, level, "both")
    if times.size < 2:
        raise ValueError("fewer than two crossings, so no whole pulse")
    return float(np.min(np.diff(times)))


def average_power(t, i, vdd, t0, t1):
    """Mean of vdd * i over [t0, t1], trapezoidal over uneven time steps.

    Pass the current drawn from the supply (minus ngspice's i(vdd) source current); a negative
    mean is refused because it almost always means the wrong sign.
    """
    t, i = _waveform(t, i)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(np.isfinite(vdd)):
        raise ValueError("vdd holds non-finite values")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0}, {t1}] is not inside the waveform [{t[0]}, {t[-1]}]")

    power = vdd * i
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    energy = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    mean = energy / (t1 - t0)
    if mean < 0:
        raise ValueError(f"mean power {mean:.4g} W is negative; pass the current drawn from the supply")
    return float(mean)


def edges_per_period(edges, bounds):
    """Number of edges in each interval (bounds[k], bounds[k+1]]."""
    edges = _edges(edges, "edges")
    bounds = _edges(bounds, "bounds")
    if bounds.size < 2:
        raise ValueError("bounds need at least two times")
    return [int(np.sum((edges > a) & (edges <= b))) for a, b in zip(bounds[:-1], bounds[1:])]


def lock_verdict(errors, counts, ratio, hold, tolerance, max_offset):
    """1 when the last `hold` phase errors stay within `tolerance` of their mean, that mean is
    within `max_offset` of zero, and every one of the last `hold` reference periods holds exactly
    `ratio` output edges; else 0."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < hold or len(counts) < hold or hold < 1:
        raise ValueError(f"need at least {hold} errors and counts, got {errors.size} and {len(counts)}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase errors hold non-finite values")
    held = errors[-hold:]
    mean = float(np.mean(held))
    spread = float(np.max(np.abs(held - mean)))
    right_count = all(count == ratio for count in list(counts)[-hold:])
    return int(spread <= tolerance and abs(mean) <= max_offset and right_count)


def wrapped(x, period):
    """x folded into (-period/2, period/2]."""
    if period <= 0:
        raise ValueError("period must be positive")
    return _wrap(x, period)


def charge_response(errors, charges):
    """Least-squares line through the net charge of each reference cycle against that cycle's phase
    error: returns (slope in A, charge at zero error in C). A pump that corrects in the right sense
    has a positive slope (a late feedback edge gives net charge up)."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 3:
        raise ValueError("need at least three errors and as many charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("errors and charges must be finite")
    if np.ptp(errors) == 0:
        raise ValueError("errors do not vary, so the slope is undefined")
    slope, intercept = np.polyfit(errors, charges, 1)
    return float(slope), float(intercept)


def window_count(frequency, ratio, f_ref, cycles):
    """Whole feedback edges (the output divided by ratio) that a counter sees in `cycles` reference
    periods, as the logic's frequency counter counts them."""
    if not (frequency > 0 and ratio > 0 and f_ref > 0 and cycles > 0):
        raise ValueError("frequency, ratio, f_ref and cycles must be positive")
    return math.floor(frequency * cycles / (ratio * f_ref))


def trim_code(f_mid, f_outer, ratio, f_ref, constant, cycles):
    """Pump code by the calibration rule, round(constant / dcount), where dcount is the difference
    of the two windowed counts at the mid and outer taps. Returns (code, dcount); a dcount of 0
    gives code 0, which no range holds."""
    dcount = abs(window_count(f_outer, ratio, f_ref, cycles) - window_count(f_mid, ratio, f_ref, cycles))
    if dcount == 0:
        return 0, 0
    return int(math.floor(constant / dcount + 0.5)), dcount


def whole_turns(t, phase, bounds):
    """Whole turns of a phase (in cycles) between successive bounds: the output edges of a phase
    integrator whose edges fall where the phase crosses a whole number."""
    t, phase = _waveform(t, phase)
    bounds = _edges(bounds, "bounds")
    if bounds.size < 2:
        raise ValueError("bounds need at least two times")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise ValueError("bounds lie outside the waveform")
    turns = np.floor(np.interp(bounds, t, phase))
    return [int(count) for count in np.diff(turns)]


def step_recovers(errors, step_cycle, step):
    """1 when a reference step applied from cycle `step_cycle` on (edges `step` later) first moves
    the phase error (feedback minus reference) by about -step, and the error is back within half of
    that jump of its mean before the step by the last cycle; else 0."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a 1-D list of finite values")
    if not (1 <= step_cycle < errors.size - 1):
        raise ValueError("the step needs cycles before it and at least two from it on")
    if step == 0:
        raise ValueError("the step must not be zero")
    before = float(np.mean(errors[:step_cycle]))
    jump = errors[step_cycle] - before
    left = errors[-1] - before
    right_way = np.sign(jump) == -np.sign(step) and abs(jump) > 0.5 * abs(step)
    return int(bool(right_way and abs(left) < 0.5 * abs(jump)))


def step_response_error(reference, candidate, step):
    """Largest per-cycle difference of two phase-step responses, in percent of the step."""
    reference = np.asarray(reference, dtype=float)
    candidate = np.asarray(candidate, dtype=float)
    if reference.ndim != 1 or reference.shape != candidate.shape or reference.size < 2:
        raise ValueError("responses must be 1-D lists of one length, two or more")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(candidate))):
        raise ValueError("responses must be finite")
    if not (math.isfinite(step) and step != 0):
        raise ValueError("the step must be finite and not zero")
    return float(np.max(np.abs(candidate - reference)) / abs(step) * 100)


def edge_moves(edges, period):
    """Move of each edge against the one before it, less one period (s).

    Over a walk of one code an output cycle, each move is that code's step.
    """
    edges = _edges(edges, "edges")
    if edges.size < 2:
        raise ValueError("need at least two edges for a move")
    if not period > 0:
        raise ValueError("period must be positive")
    moves = np.diff(edges) - period
    if np.any(np.abs(moves) >= period / 2):
        raise ValueError("an edge moved by half a period or more, so an edge is missing or extra")
    return [float(move) for move in moves]


def worst_edge_move(moves):
    """Largest move in either direction (s), for a bound on how far any edge jumps."""
    moves = np.asarray(moves, dtype=float)
    if moves.ndim != 1 or moves.size == 0:
        raise ValueError("moves must be a non-empty 1-D list")
    if not np.all(np.isfinite(moves)):
        raise ValueError("moves hold non-finite values")
    return float(np.max(np.abs(moves)))


# Closed-loop compositions

def reference_step(step_pins, plain_pins, step_cycle, tolerance=1e-12):
    """How far the reference pin's edges of the step run lie after those of the run without the
    step, from cycle step_cycle on (s). Before that cycle the two runs must agree within tolerance,
    and from it on every edge must move by one amount within tolerance."""
    step_pins = _edges(step_pins, "step run's reference edges")
    plain_pins = _edges(plain_pins, "reference edges without the step")
    if step_pins.shape != plain_pins.shape:
        raise ValueError(f"{step_pins.size} and {plain_pins.size} reference edges, one count needed")
    if not 1 <= step_cycle < step_pins.size:
        raise ValueError(f"step cycle {step_cycle} leaves no cycle before or after the step")
    moved = step_pins - plain_pins
    if np.max(np.abs(moved[:step_cycle])) > tolerance:
        raise ValueError(f"reference edges differ by {np.max(np.abs(moved[:step_cycle])):.3g} s before the step")
    step = float(np.mean(moved[step_cycle:]))
    if np.max(np.abs(moved[step_cycle:] - step)) > tolerance:
        raise ValueError("the reference edges do not all move by one step")
    return step


def superposition_error(step_run, plain_run, model_step_run, model_plain_run, step_cycle, compared, step,
                        tolerance=1e-12):
    """Largest per-cycle difference of the transistors' and the model's responses to a reference
    step, in percent of the step, over `compared` cycles from step_cycle on.

    Each response is the phase error (feedback minus reference) of the run with the step less that
    of the run without it from the same start, so whatever the start was still doing cancels. The
    two runs of each pair must agree within tolerance before the step, and the transistors'
    response must first jump by about -step."""
    runs = [np.asarray(run, dtype=float) for run in (step_run, plain_run, model_step_run, model_plain_run)]
    if any(run.ndim != 1 or run.shape != runs[0].shape for run in runs):
        raise ValueError("the four runs must be 1-D lists of one length")
    if not all(np.all(np.isfinite(run)) for run in runs):
        raise ValueError("phase errors must be finite")
    if not (math.isfinite(step) and step != 0):
        raise ValueError("the step must be finite and not zero")
    if int(compared) != compared or compared < 1 or int(step_cycle) != step_cycle or step_cycle < 1:
        raise ValueError("step cycle and compared cycles must be whole numbers, at least 1")
    if runs[0].size < step_cycle + compared:
        raise ValueError(f"{runs[0].size} cycles, {step_cycle + compared} needed")

    transistor = runs[0] - runs[1]
    model = runs[2] - runs[3]
    for name, response in (("transistor", transistor), ("model", model)):
        before = np.max(np.abs(response[:step_cycle]))
        if before > tolerance:
            raise ValueError(f"the two {name} runs differ by {before * 1e12:.2f} ps before the step")
    if abs(transistor[step_cycle] + step) > 0.5 * abs(step):
        raise ValueError(f"the transistor response jumps by {transistor[step_cycle]:.3g} s at a step of {step:.3g} s")
    window = slice(step_cycle, step_cycle + compared)
    return float(np.max(np.abs(model[window] - transistor[window])) / abs(step) * 100)


def balance_offset(errors, charges):
    """Phase error (feedback minus reference) at which the pump's net charge a cycle is zero, from
    the least-squares line through the (error, charge) pairs. A pump whose net charge does not rise
    as the feedback edge lags corrects in the wrong sense, and raises."""
    slope, intercept = charge_response(errors, charges)
    if not slope > 0:
        raise ValueError(f"net charge falls as the feedback edge lags ({slope:.3g} A): wrong sense")
    return -intercept / slope


def composed_static_error(charge_errors, charges, pfd_errors, pin_offsets, period):
    """Mean offset from the reference pin to the output in lock: the balance offset at the PFD
    plus the path offset, the mean of each cycle's output-minus-pin offset less its PFD error,
    wrapped into (-T/2, T/2]. Returns (offset, balance, path) in seconds."""
    pfd_errors = np.asarray(pfd_errors, dtype=float)
    pin_offsets = np.asarray(pin_offsets, dtype=float)
    if pfd_errors.ndim != 1 or pfd_errors.shape != pin_offsets.shape or pfd_errors.size == 0:
        raise ValueError("PFD errors and pin offsets must be 1-D lists of one length")
    if not (np.all(np.isfinite(pfd_errors)) and np.all(np.isfinite(pin_offsets))):
        raise ValueError("PFD errors and pin offsets must be finite")
    balance = balance_offset(charge_errors, charges)
    path = float(np.mean(wrapped(pin_offsets - pfd_errors, period)))
    return balance + path, balance, path


def cycle_counts(ref_edges, out_edges, out_period):
    """Output edges in each reference cycle. A cycle is counted between points half an output
    period after successive reference edges, so an output edge that sits on a reference edge falls
    in the cycle that this edge starts. The reference edges must be evenly spaced."""
    ref = _edges(ref_edges, "reference edges")
    if ref.size < 2:
        raise ValueError("need at least two reference edges")
    if not out_period > 0:
        raise ValueError("the output period must be positive")
    spacing = np.diff(ref)
    if np.any(np.abs(spacing / np.median(spacing) - 1) > 0.1):
        raise ValueError("reference edges are not evenly spaced, so one is missing or extra")
    return edges_per_period(out_edges, ref + out_period / 2)


def window_spur_dbc(ref_edges, out_edges, f_out, f_ref):
    """Reference spur of the output edges from the first to the last reference edge."""
    ref = _edges(ref_edges, "reference edges")
    out = _edges(out_edges, "output edges")
    inside = out[(out >= ref[0]) & (out <= ref[-1])]
    if inside.size == 0:
        raise ValueError("no output edge between the first and the last reference edge")
    return spur_dbc(inside, f_out, f_ref)


def window_power(t, i, vdd, ref_edges):
    """Mean supply power from the first to the last reference edge."""
    ref = _edges(ref_edges, "reference edges")
    if ref.size < 2:
        raise ValueError("need at least two reference edges")
    return average_power(t, i, vdd, ref[0], ref[-1])


def paired_offsets(out_edges, replica_edges, period):
    """Each output edge less the replica edge nearest to it, before or after. Every pair must lie
    within half a period, no replica edge may pair twice, and every replica edge within half a
    period of the output edges must be paired, so that an edge missing on either side fails."""
    out = _edges(out_edges, "output edges")
    replica = _edges(replica_edges, "replica edges")
    if not period > 0:
        raise ValueError("the period must be positive")
    after = np.clip(np.searchsorted(replica, out), 0, replica.size - 1)
    before = np.clip(after - 1, 0, replica.size - 1)
    nearest = np.where(np.abs(replica[before] - out) <= np.abs(replica[after] - out), before, after)
    offsets = out - replica[nearest]
    if np.any(np.abs(offsets) >= period / 2):
        worst = offsets[np.argmax(np.abs(offsets))]
        raise ValueError(f"an output edge is {worst:.4g} s from the nearest replica edge, half a period or more")
    if np.unique(nearest).size != nearest.size:
        raise ValueError("two output edges pair with one replica edge")
    near = np.count_nonzero((replica > out[0] - period / 2) & (replica < out[-1] + period / 2))
    if near != out.size:
        raise ValueError(f"{near} replica edges beside {out.size} output edges")
    return offsets


def block_powers(t, currents, vdd, ref_edges, total, tolerance=0.01):
    """Mean power of each block's supply current over the window of window_power. The blocks must
    add up to the whole supply's power (total) within tolerance, a share of total."""
    if not currents:
        raise ValueError("no block currents")
    if not total > 0:
        raise ValueError(f"the whole supply's power {total!r} W is not positive")
    powers = {name: window_power(t, current, vdd, ref_edges) for name, current in currents.items()}
    share = abs(sum(powers.values()) - total) / total
    if not share <= tolerance:
        raise ValueError(f"the blocks add up to {sum(powers.values()) * 1e3:.4g} mW against "
                         f"{total * 1e3:.4g} mW of the whole supply ({share * 100:.2f} % apart)")
    return powers
