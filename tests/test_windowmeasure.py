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


# Duty cycle and pulse changes

def train(shifts, highs, period=PERIOD):
    """Rises one period apart plus each cycle's shift, each followed by a fall after its high time."""
    rises = np.arange(len(shifts)) * period + np.asarray(shifts, dtype=float)
    return rises, rises + np.asarray(highs, dtype=float)


def low_middle(rises, falls, cycle):
    """An instant in the middle of the low pulse after the fall of the given cycle."""
    return (falls[cycle] + rises[cycle + 1]) / 2


def test_steady_duty_of_a_clean_square_wave():
    rises, falls = train(np.zeros(12), np.full(12, 0.45 * PERIOD))
    duty = wm.steady_duty(rises, falls, [])
    assert duty.size == 11 and duty == pytest.approx(np.full(11, 0.45), abs=1e-12)
    rises, falls = train(np.zeros(12), np.full(12, 0.25 * PERIOD))
    assert wm.steady_duty(rises, falls, []) == pytest.approx(np.full(11, 0.25), abs=1e-12)
    # the high time runs from a rise: with the edges swapped the same wave reads 75 %
    assert wm.steady_duty(falls, rises, []) == pytest.approx(np.full(11, 0.75), abs=1e-12)


def test_steady_duty_leaves_out_the_cycle_that_holds_a_change():
    shifts = np.where(np.arange(12) >= 6, 3 * STEP, 0.0)
    highs = np.where(np.arange(12) >= 6, 0.52 * PERIOD, 0.48 * PERIOD)
    rises, falls = train(shifts, highs)
    duty = wm.steady_duty(rises, falls, [low_middle(rises, falls, 5)])
    assert duty.size == 10
    assert np.min(duty) == pytest.approx(0.48, abs=1e-12) and np.max(duty) == pytest.approx(0.52, abs=1e-12)


def test_steady_duty_fails_without_a_steady_cycle_or_on_garbled_edges():
    rises, falls = train(np.zeros(3), np.full(3, 0.5 * PERIOD))
    with pytest.raises(ValueError):
        wm.steady_duty(rises, falls, [low_middle(rises, falls, 0), low_middle(rises, falls, 1)])
    with pytest.raises(ValueError):
        wm.steady_duty(rises, np.delete(falls, 1), [])
    with pytest.raises(ValueError):
        wm.steady_duty([np.nan, PERIOD], [PERIOD / 2, 1.5 * PERIOD], [])


@pytest.mark.parametrize("steps, error", [(3, 2e-12), (-3, -2e-12), (-7, 1.5e-12), (1, 0.0)])
def test_pulse_change_reads_the_error_of_a_change_in_the_low_pulse(steps, error):
    moved = np.arange(10) >= 5
    rises, falls = train(np.where(moved, steps * STEP + error, 0.0), np.full(10, 0.48 * PERIOD))
    readings = wm.pulse_changes(rises, falls, [([low_middle(rises, falls, 4)], steps * STEP)], PERIOD)
    assert readings.size == 1 and readings[0] == pytest.approx(error, abs=1e-16)


def test_pulse_change_catches_a_cut_low_pulse_and_its_size():
    # a jump of 7 steps whose new rise comes 6 steps early, where the select switched
    shifts = np.where(np.arange(10) >= 5, 7 * STEP, 0.0)
    rises, falls = train(shifts, np.full(10, 0.5 * PERIOD))
    rises[5] -= 6 * STEP
    instant = rises[5] - 1e-12
    readings = wm.pulse_changes(rises, falls, [([instant], 7 * STEP)], PERIOD)
    assert readings[0] / STEP == pytest.approx(-6, abs=0.05)
    assert wm.worst_magnitude(readings) / STEP > 1


def test_pulse_change_takes_the_high_pulse_when_the_change_falls_in_it():
    # the change lands while clk_out is high, so the fall is the new code's first edge
    rises, falls = train(np.where(np.arange(10) >= 6, 2 * STEP, 0.0), np.full(10, 0.5 * PERIOD))
    falls[5] += 2 * STEP
    instant = (rises[5] + falls[5]) / 2
    assert wm.pulse_changes(rises, falls, [([instant], 2 * STEP)], PERIOD)[0] == pytest.approx(0, abs=1e-16)
    # a fall cut 4 steps short of the old code's fall on a down jump of 7
    rises, falls = train(np.where(np.arange(10) >= 6, -7 * STEP, 0.0), np.full(10, 0.5 * PERIOD))
    falls[5] -= 4 * STEP
    instant = falls[5] - 1e-12
    reading = wm.pulse_changes(rises, falls, [([instant], -7 * STEP)], PERIOD)[0]
    assert reading / STEP == pytest.approx(3, abs=0.05)


def test_pulse_change_of_a_walk_that_changes_code_every_cycle():
    # jumps and boundary steps in turn, each with its own error, and a high time that moves with
    # the code; every low pulse holds a change, so the old code's low time is taken from its high time
    count = 12
    nominal = [7 if k % 2 == 0 else 1 for k in range(count - 5)]
    errors = np.array([0.5, -1.0, 2.0, 0.0, -0.5, 1.5, 0.25]) * 1e-12
    shifts = np.zeros(count)
    for k, (steps, error) in enumerate(zip(nominal, errors)):
        shifts[k + 5:] += steps * STEP + error
    highs = np.full(count, 0.5 * PERIOD) + np.array([0, 0, 0, 0, 0, 20, 3, 18, -2, 22, 0, 15]) * 1e-12
    rises, falls = train(shifts, highs)
    changes = [([low_middle(rises, falls, k + 4)], steps * STEP) for k, steps in enumerate(nominal)]
    assert wm.pulse_changes(rises, falls, changes, PERIOD) == pytest.approx(errors, abs=1e-16)


def test_pulse_change_reads_every_pulse_that_a_change_spans():
    rises, falls = train(np.where(np.arange(10) >= 5, STEP, 0.0), np.full(10, 0.5 * PERIOD))
    instants = [falls[4] - 20e-12, low_middle(rises, falls, 4)]
    readings = wm.pulse_changes(rises, falls, [(instants, STEP)], PERIOD)
    # the high pulse kept its length, so it reads one step short; the low pulse reads true
    assert readings == pytest.approx([-STEP, 0.0], abs=1e-16)


def test_pulse_change_refuses_bad_input():
    rises, falls = train(np.zeros(10), np.full(10, 0.5 * PERIOD))
    with pytest.raises(ValueError):
        wm.pulse_changes(rises, falls, [([rises[-1] + PERIOD], STEP)], PERIOD)
    with pytest.raises(ValueError):
        wm.pulse_changes(rises, falls, [([low_middle(rises, falls, 4)], STEP),
                                        ([low_middle(rises, falls, 4) + 1e-12], STEP)], PERIOD)
    with pytest.raises(ValueError):
        wm.pulse_changes(rises, falls, [([], STEP)], PERIOD)
    with pytest.raises(ValueError):
        wm.pulse_changes(rises, falls, [([low_middle(rises, falls, 4)], np.nan)], PERIOD)
    with pytest.raises(ValueError):
        wm.pulse_changes(rises, falls, [], PERIOD)
    with pytest.raises(ValueError):
        wm.pulse_changes(rises, falls, [([low_middle(rises, falls, 4)], STEP)], 0.0)
    with pytest.raises(ValueError):
        wm.pulse_changes(np.append(rises, rises[-1] + 1e-12), falls, [([low_middle(rises, falls, 4)], STEP)], PERIOD)
    # a change in the first pulse has no pulse of the old code to compare with
    with pytest.raises(ValueError):
        wm.pulse_changes(rises, falls, [([rises[0] + 1e-12], STEP)], PERIOD)


def test_worst_magnitude_and_duty_extremes_in_either_order():
    first, second = np.array([0.2, -0.9]), np.array([0.5, 0.1])
    for walks in ((first, second), (second, first)):
        assert wm.worst_magnitude(*walks) == pytest.approx(0.9)
    first, second = np.array([0.47, 0.52]), np.array([0.45, 0.50])
    for walks in ((first, second), (second, first)):
        assert wm.duty_extremes(*walks) == pytest.approx((0.45, 0.52))
    with pytest.raises(ValueError):
        wm.worst_magnitude(np.array([]))
    with pytest.raises(ValueError):
        wm.worst_magnitude(np.array([0.1, np.inf]))
    with pytest.raises(ValueError):
        wm.duty_extremes(np.array([0.5, 1.2]))
    with pytest.raises(ValueError):
        wm.duty_extremes(np.array([]))


@pytest.mark.parametrize("inverting", [True, False])
def test_referred_times_keep_the_share_of_the_pulse(inverting):
    # the node leads the output by 0.3 periods, and its high time is 0.45 of the period
    # against the output's 0.55
    out_rises, out_falls = train(np.zeros(8), np.full(8, 0.55 * PERIOD))
    node_rises = np.arange(8) * PERIOD - 0.3 * PERIOD
    node_falls = node_rises + 0.45 * PERIOD
    if inverting:
        node_rises, node_falls = node_falls - PERIOD, node_rises
    instant = node_rises[3] + 0.4 * (node_falls[3] - node_rises[3])
    placed = wm.referred_times([instant], node_rises, node_falls, out_rises, out_falls, inverting)
    if inverting:
        # a high node pulse becomes the output's low pulse after the fall of cycle 2
        expected = out_falls[2] + 0.4 * (out_rises[3] - out_falls[2])
    else:
        expected = out_rises[3] + 0.4 * (out_falls[3] - out_rises[3])
    assert placed[0] == pytest.approx(expected, abs=1e-16)


def test_referred_times_refuse_an_instant_outside_the_node_or_output_train():
    out_rises, out_falls = train(np.zeros(6), np.full(6, 0.5 * PERIOD))
    node_rises, node_falls = out_rises - 0.2 * PERIOD, out_falls - 0.2 * PERIOD
    with pytest.raises(ValueError):
        wm.referred_times([node_rises[0] - 1e-12], node_rises, node_falls, out_rises, out_falls, False)
    with pytest.raises(ValueError):
        wm.referred_times([node_falls[-1] + 1e-12], node_rises, node_falls, out_rises, out_falls, False)
    # the node's last pulse becomes an output pulse that the output train does not hold whole
    with pytest.raises(ValueError):
        wm.referred_times([node_rises[-1] + 1e-12], node_rises, node_falls, out_rises, out_falls[:-1], False)
    with pytest.raises(ValueError):
        wm.referred_times([node_rises[2]], node_rises, np.delete(node_falls, 3), out_rises, out_falls, False)
    assert wm.referred_times([node_rises[-1] + 1e-12], node_rises, node_falls, out_rises, out_falls, False)[0] \
        == pytest.approx(out_rises[-1] + 1e-12, abs=1e-16)


def test_referred_times_refuse_mispaired_pulses():
    out_rises, out_falls = train(np.zeros(8), np.full(8, 0.5 * PERIOD))
    node_rises, node_falls = out_rises - 0.2 * PERIOD, out_falls - 0.2 * PERIOD
    node_rises[5] += 0.45 * PERIOD
    node_falls[5] += 0.45 * PERIOD
    instants = [node_rises[1] + 1e-12, node_rises[5] + 1e-12]
    with pytest.raises(ValueError):
        wm.referred_times(instants, node_rises, node_falls, out_rises, out_falls, False)


def test_change_instants_group_by_output_cycle_and_pair_the_moves():
    rises = np.arange(6) * PERIOD
    instants = [2.6 * PERIOD, 1.5 * PERIOD, 1.7 * PERIOD, 3.8 * PERIOD]
    groups = wm.change_instants(instants, rises, [STEP, -7 * STEP, STEP])
    assert [list(times) for times, _ in groups] == [[1.5 * PERIOD, 1.7 * PERIOD], [2.6 * PERIOD], [3.8 * PERIOD]]
    assert [move for _, move in groups] == [STEP, -7 * STEP, STEP]
    with pytest.raises(ValueError):
        wm.change_instants(instants, rises, [STEP, STEP])
    with pytest.raises(ValueError):
        wm.change_instants([], rises, [])


def test_nominal_moves_keep_the_sign_and_the_jump():
    assert wm.nominal_moves([0, 7, 8, 15], PERIOD) == pytest.approx([7 * STEP, STEP, 7 * STEP])
    assert wm.nominal_moves([0, -1, -8], PERIOD) == pytest.approx([-STEP, -7 * STEP])
    with pytest.raises(ValueError):
        wm.nominal_moves([0, 1], 0.0)
