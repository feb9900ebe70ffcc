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


# Pulse readings of a walk, on ideal waveforms

VDD = 1.8
PERIOD = 2e-9
STEP = PERIOD / 128
RAMP = 20e-12
PATH = 1.2e-9


def level(t, rises, falls):
    """A signal with linear 20 ps edges, centred on the given times, low or high before its first edge."""
    first_rise = min(rises, default=np.inf) < min(falls, default=np.inf)
    v = np.full_like(t, 0.0 if first_rise else VDD)
    for edge in rises:
        v += VDD * np.clip((t - edge) / RAMP + 0.5, 0, 1)
    for edge in falls:
        v -= VDD * np.clip((t - edge) / RAMP + 0.5, 0, 1)
    return v


def walk_wave(late=0.0, high_change=False, base=40):
    """Codes base + 0, 0, 0, 0, 7, 8, 8, 8 a cycle, from an interval boundary; the jump's rise comes
    late by `late`, and the last code is high for 52 % of the period, the others for 50 %. With
    high_change the fine lines of the jump move half a period early, into the sharpened tap's low
    time, which becomes the high pulse of the first code's last cycle."""
    t = np.arange(0, 9 * PERIOD, 1e-12)
    codes = [base + offset for offset in (0, 0, 0, 0, 7, 8, 8, 8)]
    rises = np.array([j * PERIOD + PATH + code * STEP for j, code in enumerate(codes)])
    rises[4] += late
    highs = np.array([0.52 * PERIOD if code == base + 8 else 0.5 * PERIOD for code in codes])
    wave = {"time": t, "v(clk_out)": level(t, rises, rises + highs)}
    wave["v(ph0)"] = level(t, np.arange(9) * PERIOD, np.arange(9) * PERIOD + PERIOD / 2)

    # sharpbar: the tap inverted, 0.5 ns ahead of clk_out
    for tap in range(8):
        interval = np.array([base // 8 if j <= 4 else base // 8 + 1 for j in range(9)])
        falls = np.arange(9) * PERIOD + PATH - 0.5e-9 + (8 * interval + tap) * STEP
        wave[f"v(xsel.xfine.sharpbar{tap})"] = level(t, falls + PERIOD / 2, falls)

    # fine lines move 0.3 into the sharpened tap's high time, coarse ones just after the leading
    # phase falls, where a phase one interval later would still be high
    fine_7_8 = 4 * PERIOD + PATH - 0.5e-9 + base * STEP + PERIOD / 2 + 0.3 * PERIOD / 2
    fine_0_7 = fine_7_8 - PERIOD - (PERIOD / 2 if high_change else 0.0)
    selects = {f"v(xsel.fsel{tap})": ([], []) for tap in range(8)}
    selects["v(xsel.fsel0)"] = ([fine_7_8 + 50e-12], [fine_0_7 + 50e-12])
    selects["v(xsel.fsel7)"] = ([fine_0_7], [fine_7_8])
    coarse = 4 * PERIOD + base * STEP + PERIOD / 2 + 0.04 * PERIOD / 2
    selects["v(xsel.xcoarse.member0)"] = ([], [coarse + 30e-12])
    selects["v(xsel.xcoarse.member1)"] = ([coarse], [])
    for line in [f"v(xsel.xcoarse.member{m})" for m in (2, 3)] + [f"v(xsel.xcoarse.group{g})" for g in range(4)]:
        selects[line] = ([], [])
    for line, (up, down) in selects.items():
        high_at_start = line in ("v(xsel.fsel0)", "v(xsel.xcoarse.member0)")
        wave[line] = level(t, up, down) if up or down else np.full_like(t, VDD if high_at_start else 0.0)
    return wave, rises, codes


def test_pulse_readings_of_a_known_walk():
    wave, rises, codes = walk_wave(late=3e-12)
    result = selector.pulse_readings(wave, VDD, [40, 47, 48], PERIOD, rises, codes, 0.5e-9, 8.9 * PERIOD)
    # the jump into code 7 is 3 ps long and the boundary step after it 3 ps short
    assert result["pulse_changes"] == pytest.approx([3e-12, -3e-12], abs=0.02e-12)
    assert np.min(result["duty"]) == pytest.approx(0.50, abs=1e-4)
    assert np.max(result["duty"]) == pytest.approx(0.52, abs=1e-4)
    assert result["duty"].size == 5


def test_pulse_readings_take_the_high_pulse_of_a_late_fine_change():
    # the jump's lines land in code 0's last high pulse, whose fall did not move with them, and the
    # low pulse of the boundary step is compared with the stretched one before it: both read seven
    # steps short
    wave, rises, codes = walk_wave(high_change=True)
    result = selector.pulse_readings(wave, VDD, [40, 47, 48], PERIOD, rises, codes, 0.5e-9, 8.9 * PERIOD)
    assert result["pulse_changes"] / STEP == pytest.approx([-7, -7], abs=0.01)


def test_pulse_readings_refuse_a_coarse_line_before_the_first_edge():
    wave, rises, codes = walk_wave()
    t = wave["time"]
    wave["v(xsel.xcoarse.group2)"] = level(t, [0.8e-9], [0.9e-9])
    with pytest.raises(ValueError):
        selector.pulse_readings(wave, VDD, [40, 47, 48], PERIOD, rises, codes, 0.5e-9, 8.9 * PERIOD)
