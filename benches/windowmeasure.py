"""Code patterns and readings of the select window walks, and the steps of the selector's walks."""

import numpy as np

CODES = 128
INTERVAL = 8


def gray(code):
    return code ^ (code >> 1)


def one_gray_bit(before, after):
    """True when the Gray codes of two codes differ in exactly one bit."""
    change = gray(before % CODES) ^ gray(after % CODES)
    return change != 0 and change & (change - 1) == 0


def boundary_walk(direction, boundaries=CODES // INTERVAL):
    """Unwrapped code of each output cycle of a walk from code 0 that crosses interval boundaries.

    Inside an interval the code jumps between taps 0 and 7, one Gray bit apart, so a crossing
    follows every second cycle. Up goes 0, 7, 8, 15, 16 ... 127, 128 and down goes 0, -1, -8,
    -9 ... -121, -128, so each walk crosses every boundary once, the wrap included.
    """
    if not 1 <= boundaries <= CODES // INTERVAL:
        raise ValueError(f"{boundaries} boundaries is not 1 to {CODES // INTERVAL}")
    units = [0]
    if direction == "up":
        for start in range(0, boundaries * INTERVAL, INTERVAL):
            units += [start + INTERVAL - 1, start + INTERVAL]
    elif direction == "down":
        for start in range(0, -boundaries * INTERVAL, -INTERVAL):
            units += [start - 1, start - INTERVAL]
    else:
        raise ValueError(f"walk direction {direction!r} is neither up nor down")
    return units


def changes(units):
    """Kind of each change between consecutive cycles: up, down (an interval boundary), jump or step."""
    kinds = []
    for before, after in zip(units[:-1], units[1:]):
        if after == before:
            raise ValueError(f"code {before} is held twice, so the walk has a cycle without a change")
        if not one_gray_bit(before, after):
            raise ValueError(f"codes {before} and {after} differ in more than one Gray bit")
        if abs(after - before) > 1:
            kinds.append("jump")
        elif before // INTERVAL != after // INTERVAL:
            kinds.append("up" if after > before else "down")
        else:
            kinds.append("step")
    return kinds


def change_moves(edges, groups, period):
    """Move of the first edge of each code against the last edge of the code before, less the
    periods between them (s). groups holds (code, [edge indices]) in walk order."""
    edges = np.asarray(edges, dtype=float)
    if len(groups) < 2:
        raise ValueError("fewer than two codes, so no change")
    if not period > 0:
        raise ValueError("period must be positive")
    moves = []
    for (_, before), (_, after) in zip(groups[:-1], groups[1:]):
        if not before or not after:
            raise ValueError("a code holds no edge")
        moves.append(edges[after[0]] - edges[before[-1]] - period * (after[0] - before[-1]))
    moves = np.array(moves)
    if not np.all(np.isfinite(moves)) or np.any(np.abs(moves) >= period / 2):
        raise ValueError("an edge moved by half a period or more, so an edge is missing or extra")
    return moves


def boundary_steps(units, moves):
    """Step of each boundary crossing, as the delay of the upper code less the lower (s)."""
    kinds = changes(units)
    if len(moves) != len(kinds):
        raise ValueError(f"{len(moves)} moves for {len(kinds)} changes")
    steps = [move if kind == "up" else -move for kind, move in zip(kinds, moves) if kind in ("up", "down")]
    if not steps:
        raise ValueError("the walk crosses no interval boundary")
    return np.array(steps)


def window_edge_move(units, moves):
    """Largest edge move in either direction over the changes of one code (s).

    A jump inside an interval moves the edge by about seven steps by design, and by the string's
    own span, so it is left out here. A glitch there still shows as a short pulse, a wrong code
    read, or a move of half a period or more, which change_moves refuses.
    """
    kinds = changes(units)
    if len(moves) != len(kinds):
        raise ValueError(f"{len(moves)} moves for {len(kinds)} changes")
    single = [abs(move) for kind, move in zip(kinds, moves) if kind != "jump"]
    if not single:
        raise ValueError("the walk has no change of one code")
    return float(np.max(single))


def walk_code_steps(units, moves):
    """Step into each code k+1 from code k, indexed by k, from a walk of single steps either way.

    An up change from k to k+1 gives its move, a down change from k+1 to k the negative. Codes
    that the walk does not step stay NaN.
    """
    if len(moves) != len(units) - 1:
        raise ValueError(f"{len(moves)} moves for {len(units) - 1} changes")
    steps = np.full(CODES, np.nan)
    for before, after, move in zip(units[:-1], units[1:], moves):
        if abs(after - before) != 1:
            raise ValueError(f"codes {before} and {after} are not one step apart")
        lower = min(before, after) % CODES
        steps[lower] = move if after > before else -move
    return steps


def worst_of_walks(*walks):
    """Smallest and largest step of every code over several walks, and the codes that rise in all."""
    table = np.vstack(walks)
    if np.any(np.isnan(table)):
        missing = sorted(set(np.nonzero(np.isnan(table))[1].tolist()))
        raise ValueError(f"no step read for codes {missing[:8]}")
    return {
        "monotonic_codes": int(np.sum(np.all(table > 0, axis=0))),
        "step_min": float(np.min(table)),
        "step_max": float(np.max(table)),
    }


# Duty cycle and the pulses at code changes

def pulse_train(rises, falls):
    """Crossings of one signal in time order, and which of them are rises. Rises and falls must
    alternate, so a missing or extra edge fails here."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.ndim != 1 or falls.ndim != 1 or rises.size + falls.size < 3:
        raise ValueError("a pulse train needs at least three crossings")
    times = np.concatenate((rises, falls))
    if not np.all(np.isfinite(times)):
        raise ValueError("crossings hold non-finite times")
    is_rise = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))
    order = np.argsort(times, kind="stable")
    times, is_rise = times[order], is_rise[order]
    if np.any(np.diff(times) <= 0):
        raise ValueError("two crossings at one time")
    if np.any(is_rise[1:] == is_rise[:-1]):
        at = times[1:][is_rise[1:] == is_rise[:-1]][0]
        raise ValueError(f"two rises or two falls in a row at {at * 1e9:.3f} ns")
    return times, is_rise


def pulse_index(times, instant):
    """Index of the pulse (times[i], times[i+1]) that holds instant."""
    index = int(np.searchsorted(times, instant, side="right")) - 1
    if index < 0 or index >= times.size - 1:
        raise ValueError(f"{instant * 1e9:.3f} ns lies outside the pulse train")
    return index


def referred_times(instants, node_rises, node_falls, out_rises, out_falls, inverting):
    """Instants on a node of the output path, carried to the output.

    Each instant is placed at the same fraction of an output pulse as it holds of the node's pulse
    that becomes that output pulse. The output pulse starts at the first output crossing after the
    node pulse's start that has its polarity (the other one for an inverting path), so the path
    must delay by less than one period.
    """
    node, node_rise = pulse_train(node_rises, node_falls)
    out, out_rise = pulse_train(out_rises, out_falls)
    placed, delays = [], []
    for instant in np.atleast_1d(np.asarray(instants, dtype=float)):
        start = pulse_index(node, instant)
        wanted = node_rise[start] != inverting
        later = np.flatnonzero((out > node[start]) & (out_rise == wanted))
        if later.size == 0 or later[0] >= out.size - 1:
            raise ValueError(f"no whole output pulse follows the node's edge at {node[start] * 1e9:.3f} ns")
        image = later[0]
        share = (instant - node[start]) / (node[start + 1] - node[start])
        placed.append(out[image] + share * (out[image + 1] - out[image]))
        delays.append(out[image] - node[start])
    delays = np.array(delays)
    period = float(np.median(np.diff(out[out_rise]))) if np.sum(out_rise) > 1 else np.inf
    # A node pulse paired with the wrong output pulse shows as a delay half a period off the others.
    if delays.size and np.ptp(delays) > period / 4:
        raise ValueError(f"node-to-output delays spread over {np.ptp(delays) * 1e12:.0f} ps, so pulses are mispaired")
    return np.array(placed)


def change_instants(instants, out_rises, moves):
    """Select-line instants, carried to the output, grouped by the output cycle (rise to rise) that
    holds them: one group for each code change of the walk, in order, paired with its nominal move."""
    instants = np.sort(np.asarray(instants, dtype=float))
    rises = np.asarray(out_rises, dtype=float)
    if instants.size == 0:
        raise ValueError("no select line moved")
    cycles = np.searchsorted(rises, instants, side="right")
    groups = [instants[cycles == cycle] for cycle in np.unique(cycles)]
    if len(groups) != len(moves):
        raise ValueError(f"select lines moved in {len(groups)} output cycles for {len(moves)} code changes")
    return list(zip(groups, moves))


def steady_duty(rises, falls, instants):
    """High time over the period of each whole cycle, rise to rise, that holds no select-line instant."""
    times, is_rise = pulse_train(rises, falls)
    instants = np.asarray(instants, dtype=float)
    starts = np.flatnonzero(is_rise[:-2])
    duty = []
    for start in starts:
        begin, end = times[start], times[start + 2]
        if np.any((instants > begin) & (instants <= end)):
            continue
        duty.append((times[start + 1] - begin) / (end - begin))
    if not duty:
        raise ValueError("no whole cycle holds one code")
    return np.array(duty)


def pulse_changes(rises, falls, changes, period):
    """Each pulse that a code change falls in, against the old code's own pulse of that polarity,
    less the change's nominal move (s).

    changes holds (instants, nominal move) for each change, the instants carried to the output. The
    old code's pulse is the same-polarity pulse one cycle earlier when no change falls in it. A walk
    that changes code every cycle leaves none, and then the old code's pulse is one period less the
    pulse of the other polarity just before the change. A change whose instants span an output edge
    gives a reading for each pulse it touches.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    times, _ = pulse_train(rises, falls)
    owner = {}
    for number, (instants, nominal) in enumerate(changes):
        instants = np.atleast_1d(np.asarray(instants, dtype=float))
        if instants.size == 0 or not np.all(np.isfinite(instants)) or not np.isfinite(nominal):
            raise ValueError(f"code change {number} has no instant or no finite move")
        for index in {pulse_index(times, instant) for instant in instants}:
            if owner.get(index, number) != number:
                raise ValueError(f"two code changes fall in the pulse at {times[index] * 1e9:.3f} ns")
            owner[index] = number
    if not owner:
        raise ValueError("no code change")

    lengths = np.diff(times)
    readings = []
    for index in sorted(owner):
        if index >= 2 and index - 2 not in owner:
            reference = lengths[index - 2]
        elif index >= 1 and index - 1 not in owner:
            reference = period - lengths[index - 1]
        else:
            raise ValueError(f"the code before the change at {times[index] * 1e9:.3f} ns holds no whole pulse")
        readings.append(lengths[index] - reference - changes[owner[index]][1])
    return np.array(readings)


def worst_magnitude(*readings):
    """Largest magnitude over one or more lists of readings."""
    values = np.concatenate([np.atleast_1d(np.asarray(reading, dtype=float)) for reading in readings])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("readings must be finite and at least one")
    return float(np.max(np.abs(values)))


def duty_extremes(*walks):
    """Smallest and largest duty cycle over the steady cycles of one or more walks."""
    values = np.concatenate([np.atleast_1d(np.asarray(walk, dtype=float)) for walk in walks])
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any((values <= 0) | (values >= 1)):
        raise ValueError("duty cycles must be finite, inside 0 to 1, and at least one")
    return float(np.min(values)), float(np.max(values))


def nominal_moves(units, period):
    """Nominal move of each code change of a walk: the code difference in steps of T/128, signed."""
    if not period > 0:
        raise ValueError("period must be positive")
    return [(after - before) * period / CODES for before, after in zip(units[:-1], units[1:]) if after != before]
