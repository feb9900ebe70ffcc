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
