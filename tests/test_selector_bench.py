import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import selector  # noqa: E402


def test_gray_to_binary_inverts_gray():
    for code in range(128):
        assert selector.gray_to_binary(selector.gray(code)) == code


def test_each_interval_step_moves_the_member_or_the_group_alone():
    for interval in range(16):
        following = (interval + 1) % 16
        member_moves = selector.member_of(interval) != selector.member_of(following)
        group_moves = interval // 4 != following // 4
        assert member_moves != group_moves


def test_member_and_group_pick_each_interval_once():
    pairs = {(k // 4, selector.member_of(k)) for k in range(16)}
    assert len(pairs) == 16


def test_walk_goes_up_through_the_wrap_and_back_down():
    units = selector.walk_units(up_only=False)
    assert units[:3] == [0, 1, 2]
    assert units[128] == 128
    assert units[-1] == 0
    assert [u % 128 for u in units].count(127) == 2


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


def test_select_changes_put_the_fine_lines_after_the_coarse_lines():
    coarse, fine = selector.select_changes(list(range(10)), 10e-9, 2e-9)
    assert [k for _, k in coarse] == [code // 8 for code in range(1, 10)]
    assert [f for _, f in fine] == [code % 8 for code in range(1, 10)]
    assert all(tf > tc for (tc, _), (tf, _) in zip(coarse, fine))


def test_aligned_fall_lands_on_a_fall_after_the_walk_start():
    fall = selector.aligned_fall(0.7e-9, 2e-9)
    assert fall >= selector.WALK_START
    assert ((fall - 0.7e-9) / 2e-9) == pytest.approx(round((fall - 0.7e-9) / 2e-9))
