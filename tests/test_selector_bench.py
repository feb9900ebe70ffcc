import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import selector  # noqa: E402


def test_gray_to_binary_inverts_gray():
    for code in range(128):
        assert selector.gray_to_binary(selector.gray(code)) == code


def test_walks_cross_the_wrap_up_and_down():
    up = selector.walk_units("up")
    down = selector.walk_units("down")
    assert up[:3] == [0, 1, 2] and up[-1] == 128 and len(up) == 129
    assert [u % 128 for u in down[:3]] == [0, 127, 126] and down[-1] % 128 == 0 and len(down) == 129
    # every code is left once in each direction
    assert sorted(u % 128 for u in up[:-1]) == list(range(128))
    assert sorted(u % 128 for u in down[:-1]) == list(range(128))
    with pytest.raises(ValueError):
        selector.walk_units("sideways")


def test_gray_changes_of_a_down_walk_come_one_period_apart_or_one_interval_less():
    period = 2e-9
    units = selector.walk_units("down")[:20]
    changes = selector.gray_changes(units, 10e-9, period)
    assert [code for _, code in changes] == [u % 128 for u in units[1:]]
    gaps = np.diff([time for time, _ in changes])
    assert set(np.round(gaps / (period / 16)).astype(int)) == {15, 16}


def test_code_groups_keep_runs_in_order():
    groups = selector.code_groups([0, 0, 1, 2, 2, 2, 1])
    assert groups == [(0, [0, 1]), (1, [2]), (2, [3, 4, 5]), (1, [6])]
    assert selector.dedupe([5, 5, 6, 5]) == [5, 6, 5]


def test_gray_changes_follow_the_selected_interval():
    period = 2e-9
    units = list(range(20))
    changes = selector.gray_changes(units, 10e-9, period)
    assert [code for _, code in changes] == units[1:]
    gaps = np.diff([time for time, _ in changes])
    # one period a code, and one interval more where the selected code crosses into the next interval
    assert set(np.round(gaps / (period / 16)).astype(int)) == {16, 17}


def test_aligned_fall_lands_on_a_fall_after_the_walk_start():
    fall = selector.aligned_fall(0.7e-9, 2e-9)
    assert fall >= selector.WALK_START
    assert ((fall - 0.7e-9) / 2e-9) == pytest.approx(round((fall - 0.7e-9) / 2e-9))


def up_walk(delays, holds, period=2e-9):
    """Edges and code groups of a walk that holds code n for holds[n] edges."""
    edges, codes = [], []
    cycle = 0
    for unit, hold in enumerate(holds):
        for _ in range(hold):
            edges.append(cycle * period + delays[unit])
            codes.append(unit % 128)
            cycle += 1
    return {"edges": np.array(edges), "groups": selector.code_groups(codes), "ring": period}


def test_walk_steps_read_each_code_step_through_the_wrap():
    delays = [15e-12 * unit for unit in range(129)]
    delays[8] += 6e-12
    holds = [3] + [1] * 127 + [2]
    steps = selector.walk_steps(up_walk(delays, holds))
    assert steps.size == 128
    assert steps[7] == pytest.approx(21e-12) and steps[8] == pytest.approx(9e-12)
    assert np.delete(steps, [7, 8]) == pytest.approx(15e-12)


def test_walk_steps_keep_the_sign_of_a_backward_step():
    delays = [15e-12 * unit for unit in range(129)]
    delays[20] -= 20e-12
    steps = selector.walk_steps(up_walk(delays, [1] * 129))
    assert steps[19] == pytest.approx(-5e-12) and steps[20] == pytest.approx(35e-12)


def test_walk_steps_fail_on_a_short_walk():
    delays = [15e-12 * unit for unit in range(129)]
    with pytest.raises(ValueError):
        selector.walk_steps(up_walk(delays, [1] * 100))
