import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import windowmeasure as wm  # noqa: E402

PERIOD = 1.6e-9
STEP = PERIOD / 128


def delay(unit, table):
    """Delay of an unwrapped code: one period more for each turn through the wrap."""
    return table[unit % 128] + (unit // 128) * PERIOD


def walk(units, table, hold_first=3):
    """Edges and code groups of a walk that holds each unit for one edge, the first for a few."""
    edges, groups = [], []
    for index, unit in enumerate(units):
        count = hold_first if index == 0 else 1
        start = len(edges)
        for _ in range(count):
            edges.append(len(edges) * PERIOD + delay(unit, table))
        groups.append((unit % 128, list(range(start, len(edges)))))
    return np.array(edges), groups


def even_table():
    return [k * STEP for k in range(128)]


def test_boundary_walks_cross_every_boundary_once_each_way():
    up, down = wm.boundary_walk("up"), wm.boundary_walk("down")
    assert up[0] == down[0] == 0 and up[-1] == 128 and down[-1] == -128
    for units, direction in ((up, "up"), (down, "down")):
        kinds = wm.changes(units)
        assert kinds.count(direction) == 16 and kinds.count("jump") == 16 and len(kinds) == 32
        crossed = {max(a, b) % 128 for a, b, k in zip(units, units[1:], kinds) if k == direction}
        assert crossed == set(range(0, 128, 8))


def test_boundary_walks_change_one_gray_bit_a_cycle():
    for direction in ("up", "down"):
        units = wm.boundary_walk(direction)
        assert all(wm.one_gray_bit(a, b) for a, b in zip(units, units[1:]))
    assert wm.boundary_walk("up", 1) == [0, 7, 8]
    assert wm.boundary_walk("down", 2) == [0, -1, -8, -9, -16]


def test_boundary_walk_refuses_a_count_or_direction_out_of_range():
    with pytest.raises(ValueError):
        wm.boundary_walk("up", 0)
    with pytest.raises(ValueError):
        wm.boundary_walk("down", 17)
    with pytest.raises(ValueError):
        wm.boundary_walk("sideways")


def test_changes_refuse_a_held_code_or_two_gray_bits():
    with pytest.raises(ValueError):
        wm.changes([0, 7, 7, 8])
    with pytest.raises(ValueError):
        wm.changes([0, 2])


def test_boundary_steps_read_a_known_walk_in_both_directions():
    table = even_table()
    table[8] += 6e-12
    table[16] -= 4e-12
    for direction in ("up", "down"):
        units = wm.boundary_walk(direction)
        edges, groups = walk(units, table)
        steps = wm.boundary_steps(units, wm.change_moves(edges, groups, PERIOD))
        assert steps.size == 16
        # boundary 8 reads the same step either way, the down crossing with its sign turned
        assert np.max(steps) == pytest.approx(STEP + 6e-12)
        assert np.min(steps) == pytest.approx(STEP - 4e-12)


def test_boundary_steps_catch_a_doubled_step_and_a_backward_one():
    table = even_table()
    for k in range(8, 128):
        table[k] += STEP
    for direction in ("up", "down"):
        units = wm.boundary_walk(direction)
        steps = wm.boundary_steps(units, wm.change_moves(*walk(units, table), PERIOD))
        # boundary 8 takes the extra step and the wrap gives it back
        assert np.max(steps) == pytest.approx(2 * STEP) and np.min(steps) == pytest.approx(0, abs=1e-15)
    table = even_table()
    table[24] -= 2 * STEP
    for direction in ("up", "down"):
        units = wm.boundary_walk(direction)
        steps = wm.boundary_steps(units, wm.change_moves(*walk(units, table), PERIOD))
        assert np.min(steps) == pytest.approx(-STEP)


def test_window_edge_move_leaves_the_jumps_out():
    for direction in ("up", "down"):
        units = wm.boundary_walk(direction)
        edges, groups = walk(units, even_table())
        moves = wm.change_moves(edges, groups, PERIOD)
        assert wm.window_edge_move(units, moves) == pytest.approx(STEP)


def test_window_edge_move_finds_the_worst_in_either_order():
    units = [0, 7, 8, 7, 0]
    for moves in ([7 * STEP, 1 * STEP, -3 * STEP, -7 * STEP], [7 * STEP, 3 * STEP, -1 * STEP, -7 * STEP]):
        assert wm.window_edge_move(units, moves) == pytest.approx(3 * STEP)
    # a late edge at a crossing, twice the step
    assert wm.window_edge_move(units, [7 * STEP, 2 * STEP, -STEP, -7 * STEP]) == pytest.approx(2 * STEP)
    with pytest.raises(ValueError):
        wm.window_edge_move([0, 7, 0], [7 * STEP, -7 * STEP])


def test_change_moves_fail_on_a_missing_edge_or_a_bad_input():
    units = [0, 7, 8, 7, 0]
    edges, groups = walk(units, even_table())
    broken = edges.copy()
    broken[4:] += PERIOD
    with pytest.raises(ValueError):
        wm.change_moves(broken, groups, PERIOD)
    with pytest.raises(ValueError):
        wm.change_moves(edges, groups[:1], PERIOD)
    with pytest.raises(ValueError):
        wm.change_moves(edges, [(0, [0, 1, 2]), (7, [])], PERIOD)
    with pytest.raises(ValueError):
        wm.change_moves(edges, groups, 0.0)
    with pytest.raises(ValueError):
        wm.boundary_steps(units, [STEP, STEP])


def test_walk_code_steps_agree_between_up_and_down_walks():
    table = even_table()
    table[40] += 5e-12
    up_units = list(range(129))
    down_units = list(range(0, -129, -1))
    up = wm.walk_code_steps(up_units, wm.change_moves(*walk(up_units, table), PERIOD))
    down = wm.walk_code_steps(down_units, wm.change_moves(*walk(down_units, table), PERIOD))
    assert up == pytest.approx(down)
    assert up[39] == pytest.approx(STEP + 5e-12) and up[40] == pytest.approx(STEP - 5e-12)
    assert up[127] == pytest.approx(STEP)


def test_walk_code_steps_refuse_a_jump_and_a_short_move_list():
    with pytest.raises(ValueError):
        wm.walk_code_steps([0, 7], [STEP])
    with pytest.raises(ValueError):
        wm.walk_code_steps([0, 1, 2], [STEP])


def test_worst_of_walks_takes_the_worst_in_either_order():
    first = np.full(128, STEP)
    second = np.full(128, STEP)
    first[10] = -1e-12
    second[20] = 3 * STEP
    for walks in ((first, second), (second, first)):
        worst = wm.worst_of_walks(*walks)
        assert worst["monotonic_codes"] == 127
        assert worst["step_min"] == pytest.approx(-1e-12)
        assert worst["step_max"] == pytest.approx(3 * STEP)


def test_worst_of_walks_fails_on_a_code_without_a_step():
    steps = np.full(128, STEP)
    steps[5] = np.nan
    with pytest.raises(ValueError):
        wm.worst_of_walks(steps)
