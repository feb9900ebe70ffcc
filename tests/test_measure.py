import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

T_OUT = 2e-9
F_OUT = 500e6
F_REF = 50e6


def square(high_times, low_times, start=1e-9, step=1e-12, edge=20e-12, vdd=1.8):
    """Piecewise-linear clock with the given high and low times, repeated in turn."""
    corners_t, corners_v = [0.0], [0.0]
    now = start
    for high, low in zip(high_times, low_times):
        corners_t += [now, now + edge, now + high, now + high + edge]
        corners_v += [0.0, vdd, vdd, 0.0]
        now += high + low
    corners_t.append(now + 1e-9)
    corners_v.append(0.0)
    t = np.arange(0.0, corners_t[-1], step)
    return t, np.interp(t, corners_t, corners_v)


# crossings

def test_crossings_interpolate_between_coarse_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx([0.25, 2.75])


def test_crossings_keep_rise_and_fall_apart():
    t, v = square([0.3e-9, 0.5e-9], [0.7e-9, 0.5e-9])
    rises = measure.crossings(t, v, 0.9, "rise")
    falls = measure.crossings(t, v, 0.9, "fall")
    assert rises == pytest.approx([1.01e-9, 2.01e-9], abs=1e-15)
    assert falls == pytest.approx([1.31e-9, 2.51e-9], abs=1e-15)


def test_crossing_on_a_sample_counts_once():
    t = np.arange(6.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.5])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.0, 5.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3.0])


@pytest.mark.parametrize(
    "t, v, edge",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
        ([0.0], [0.0], "rise"),
    ],
)
def test_crossings_refuse_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


# frequency

def test_frequency_of_a_coarse_sine():
    t = np.linspace(0, 40e-9, 2001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * F_OUT * t + 0.4)
    assert measure.frequency(t, v, 0.9) == pytest.approx(F_OUT, rel=1e-6)


def test_frequency_uses_the_last_cycles():
    t = np.linspace(0, 40e-9, 40001)
    f = np.where(t < 20e-9, 400e6, 600e6)
    phase = np.concatenate(([0.0], np.cumsum(2 * np.pi * f[:-1] * np.diff(t))))
    v = np.sin(phase + 0.1)
    assert measure.frequency(t, v, 0.0, cycles=5) == pytest.approx(600e6, rel=1e-4)
    assert measure.frequency(t, v, 0.0) < 560e6


def test_frequency_refuses_too_few_cycles():
    t = np.linspace(0, 4e-9, 401)
    v = np.sin(2 * np.pi * F_OUT * t + 0.1)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.0, cycles=5)
    with pytest.raises(ValueError):
        measure.frequency(t, np.zeros_like(t), 0.5)


# phase errors

def test_phase_error_is_positive_when_feedback_lags():
    ref = np.arange(5) * 20e-9
    fb = ref + np.array([1e-9, 1e-9, -2e-9, 0.5e-9, 0.0])
    assert measure.phase_errors(ref, fb) == pytest.approx([1e-9, 1e-9, -2e-9, 0.5e-9, 0.0], abs=1e-18)


def test_phase_error_pairs_the_nearest_feedback_edge():
    ref = np.array([20e-9, 40e-9, 60e-9])
    fb = np.array([5e-9, 19e-9, 23e-9, 42.5e-9, 57e-9, 61e-9, 80e-9])
    assert measure.phase_errors(ref, fb) == pytest.approx([-1e-9, 2.5e-9, 1e-9], abs=1e-18)


@pytest.mark.parametrize("ref, fb", [([], [1.0]), ([1.0], []), ([2.0, 1.0], [1.0]), ([1.0], [np.nan])])
def test_phase_error_refuses_bad_edges(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


# settling

def test_settle_index_finds_the_first_long_enough_run():
    errors = [5, -4, 0.5, 3, -0.5, 0.2, -1.0, 0.1, 2]
    assert measure.settle_index(errors, 1.0, 3) == 4
    assert measure.settle_index(errors, 1.0, 1) == 2
    assert measure.settle_index(errors, 1.0, 5) is None
    assert measure.settle_index(np.negative(errors), 1.0, 3) == 4


def test_settle_index_tolerance_is_inclusive():
    assert measure.settle_index([2.0, 1.0, -1.0], 1.0, 2) == 1


@pytest.mark.parametrize("errors, tolerance, hold", [([], 1, 1), ([1.0], -1, 1), ([1.0], 1, 0), ([1.0], 1, 1.5), ([np.nan], 1, 1)])
def test_settle_index_refuses_bad_input(errors, tolerance, hold):
    with pytest.raises(ValueError):
        measure.settle_index(errors, tolerance, hold)


# reference spur

def clock_edges(cycles, beta, f_ref=F_REF, start=1.3e-9, period=T_OUT, extra=None):
    k = np.arange(cycles)
    deviation = beta / (2 * np.pi * F_OUT) * np.sin(2 * np.pi * f_ref * k * period + 0.7)
    if extra is not None:
        deviation = deviation + extra(k)
    return start + k * period + deviation


@pytest.mark.parametrize("beta", [0.01, 0.02, 0.001])
def test_spur_of_a_known_tone(beta):
    expected = 20 * np.log10(beta / 2)
    assert measure.spur_dbc(clock_edges(1000, beta), F_OUT, F_REF) == pytest.approx(expected, abs=0.01)


def test_spur_over_a_short_window_and_a_frequency_offset():
    edges = clock_edges(25, 0.01, period=T_OUT * (1 + 1e-4))
    assert measure.spur_dbc(edges, F_OUT, F_REF) == pytest.approx(-46.02, abs=0.02)


def test_spur_ignores_harmonics_and_drift():
    def harmonic_and_drift(k):
        return 3e-12 * np.cos(2 * np.pi * 2 * F_REF * k * T_OUT) + 1e-15 * k
    edges = clock_edges(400, 0.01, extra=harmonic_and_drift)
    assert measure.spur_dbc(edges, F_OUT, F_REF) == pytest.approx(-46.02, abs=0.02)


def test_spur_survives_a_missing_edge():
    edges = np.delete(clock_edges(400, 0.01), 137)
    assert measure.spur_dbc(edges, F_OUT, F_REF) == pytest.approx(-46.02, abs=0.02)


def test_spur_of_a_tone_elsewhere_is_low():
    edges = clock_edges(1000, 0.01, f_ref=F_REF * 1.5)
    assert measure.spur_dbc(edges, F_OUT, F_REF) < -90


@pytest.mark.parametrize(
    "edges, f_ref",
    [
        (clock_edges(8, 0.01), F_REF),
        (clock_edges(100, 0.01), F_OUT / 2),
        (np.repeat(clock_edges(100, 0.01), 2), F_REF),
        ([], F_REF),
    ],
)
def test_spur_refuses_bad_input(edges, f_ref):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, F_OUT, f_ref)


# static phase error

def out_edges(offset, jitter=None, cycles=200):
    k = np.arange(cycles)
    edges = 5e-9 + k * T_OUT + offset
    if jitter is not None:
        edges = edges + jitter * np.where(k % 2 == 0, 1.0, -1.0)
    return edges


REF = 5e-9 + np.arange(40) * 10 * T_OUT


@pytest.mark.parametrize("offset", [100e-12, -300e-12, 0.9e-9])
def test_static_phase_error_of_a_known_offset(offset):
    assert measure.static_phase_error(REF, out_edges(offset), T_OUT) == pytest.approx(offset, abs=1e-15)


def test_static_phase_error_straddling_the_wrap():
    near_half = measure.static_phase_error(REF, out_edges(0.998e-9, jitter=5e-12), T_OUT)
    assert near_half == pytest.approx(0.998e-9, abs=1e-15)
    beyond_half = measure.static_phase_error(REF, out_edges(1.003e-9, jitter=5e-12), T_OUT)
    assert beyond_half == pytest.approx(1.003e-9 - T_OUT, abs=1e-15)


def test_static_phase_error_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.static_phase_error([], out_edges(0.0), T_OUT)
    with pytest.raises(ValueError):
        measure.static_phase_error(REF, out_edges(0.0), 0.0)


# code steps

IDEAL = np.arange(128) * T_OUT / 128


def test_code_steps_of_an_ideal_selector():
    steps, monotonic = measure.code_steps(IDEAL + 0.4e-9, T_OUT)
    assert len(steps) == 128
    assert steps == pytest.approx([T_OUT / 128] * 128, abs=1e-18)
    assert monotonic == 128


def test_code_steps_include_the_wrap_into_the_next_period():
    delays = IDEAL.copy()
    delays[127] += 5e-12
    steps, monotonic = measure.code_steps(delays, T_OUT)
    assert steps[126] == pytest.approx(T_OUT / 128 + 5e-12, abs=1e-18)
    assert steps[127] == pytest.approx(T_OUT / 128 - 5e-12, abs=1e-18)
    assert monotonic == 128


def test_code_steps_catch_a_swapped_pair():
    delays = IDEAL.copy()
    delays[[40, 41]] = delays[[41, 40]]
    steps, monotonic = measure.code_steps(delays, T_OUT)
    assert steps[39] == pytest.approx(2 * T_OUT / 128, abs=1e-18)
    assert steps[40] == pytest.approx(-T_OUT / 128, abs=1e-18)
    assert monotonic == 127


def test_code_steps_count_a_flat_step_as_not_monotonic():
    delays = IDEAL.copy()
    delays[50] = delays[49]
    steps, monotonic = measure.code_steps(delays, T_OUT)
    assert steps[49] == 0.0
    assert monotonic == 127


def test_code_steps_of_delays_measured_modulo_the_period():
    steps, monotonic = measure.code_steps(np.mod(IDEAL + 1.5e-9, T_OUT), T_OUT)
    assert steps == pytest.approx([T_OUT / 128] * 128, abs=1e-18)
    assert monotonic == 128


def ideal_runs(offset_second):
    """Up walk 0..64 and 64..127, 0 as two runs, the second read against another ring edge."""
    first = IDEAL[:65] + 0.4e-9
    second = np.mod(np.append(IDEAL[64:], T_OUT) + 0.4e-9 + offset_second, T_OUT)
    return first, second


def test_joined_steps_of_an_ideal_selector_in_two_runs():
    first, second = ideal_runs(0.7e-9)
    steps, joined = measure.joined_steps([first, second], T_OUT)
    assert len(steps) == 128
    assert steps == pytest.approx([T_OUT / 128] * 128, abs=1e-18)
    assert joined.size == 129
    assert joined[128] - joined[0] == pytest.approx(T_OUT, abs=1e-18)


def test_joined_steps_keep_each_step_inside_its_run():
    first, second = ideal_runs(0.3e-9)
    second[1] += 6e-12
    steps, _ = measure.joined_steps([first, second], T_OUT)
    assert steps[63] == pytest.approx(T_OUT / 128, abs=1e-18)
    assert steps[64] == pytest.approx(T_OUT / 128 + 6e-12, abs=1e-18)
    assert steps[65] == pytest.approx(T_OUT / 128 - 6e-12, abs=1e-18)


def test_joined_steps_catch_a_swapped_pair_and_the_order_of_runs():
    first, second = ideal_runs(0.0)
    second[[6, 7]] = second[[7, 6]]
    steps, _ = measure.joined_steps([first, second], T_OUT)
    assert steps[69] == pytest.approx(2 * T_OUT / 128, abs=1e-18)
    assert steps[70] == pytest.approx(-T_OUT / 128, abs=1e-18)
    assert sum(step > 0 for step in steps) == 127
    reversed_steps, _ = measure.joined_steps([second, first], T_OUT)
    assert reversed_steps[5] == pytest.approx(2 * T_OUT / 128, abs=1e-18)
    assert reversed_steps[64] == pytest.approx(T_OUT / 128, abs=1e-18)


def test_joined_steps_refuse_garbled_runs():
    first, second = ideal_runs(0.0)
    with pytest.raises(ValueError):
        measure.joined_steps([], T_OUT)
    with pytest.raises(ValueError):
        measure.joined_steps([first, second[:1]], T_OUT)
    with pytest.raises(ValueError):
        measure.joined_steps([first, np.append(second, np.nan)], T_OUT)
    with pytest.raises(ValueError):
        measure.joined_steps([first, second], 0.0)


def test_code_steps_refuse_bad_input():
    with pytest.raises(ValueError):
        measure.code_steps(IDEAL[:127], T_OUT)
    with pytest.raises(ValueError):
        measure.code_steps(np.where(np.arange(128) == 3, np.nan, IDEAL), T_OUT)
    with pytest.raises(ValueError):
        measure.code_steps(IDEAL, -T_OUT)


# minimum pulse

def test_min_pulse_finds_a_short_high_time():
    t, v = square([1e-9, 0.3e-9, 1e-9], [1e-9, 1e-9, 1e-9])
    assert measure.min_pulse(t, v, 0.9) == pytest.approx(0.3e-9, abs=1e-14)


def test_min_pulse_finds_a_short_low_time():
    t, v = square([1e-9, 1e-9, 1e-9], [1e-9, 0.2e-9, 1e-9])
    assert measure.min_pulse(t, v, 0.9) == pytest.approx(0.2e-9, abs=1e-14)


def test_min_pulse_refuses_a_flat_signal():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.min_pulse(t, np.full_like(t, 1.8), 0.9)


# average power

def test_average_power_weights_uneven_steps():
    t = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 5e-9, 10e-9])
    i = np.array([1e-3, 1e-3, 9e-3, 1e-3, 1e-3, 1e-3])
    # a 0.2 ns triangle of 8 mA peak on 1 mA
    expected = 1.8 * (1e-3 + 8e-3 * 0.1e-9 / 10e-9)
    assert measure.average_power(t, i, 1.8, 0.0, 10e-9) == pytest.approx(expected, rel=1e-12)
    assert measure.average_power(t, i, 1.8, 0.0, 10e-9) < 1.8 * np.mean(i)


def test_average_power_interpolates_the_window_edges():
    t = np.array([0.0, 2e-9, 4e-9])
    i = np.array([0.0, 2e-3, 4e-3])
    assert measure.average_power(t, i, 1.8, 1e-9, 3e-9) == pytest.approx(1.8 * 2e-3, rel=1e-12)
    assert measure.average_power(t, i, 1.8, 0.5e-9, 1.5e-9) == pytest.approx(1.8 * 1e-3, rel=1e-12)


def test_average_power_with_a_supply_waveform():
    t = np.array([0.0, 1e-9, 2e-9])
    vdd = np.array([1.8, 1.8, 1.6])
    i = np.full(3, 1e-3)
    assert measure.average_power(t, i, vdd, 0.0, 2e-9) == pytest.approx(1e-3 * 1.75, rel=1e-12)


def test_average_power_refuses_bad_input():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(3, -1e-3), 1.8, 0.0, 2e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(3, 1e-3), 1.8, 0.0, 3e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(3, 1e-3), 1.8, 1e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(2, 1e-3), 1.8, 0.0, 1e-9)


# lock verdict

def test_edges_per_period_counts_each_interval():
    out = np.arange(0, 100e-9, 2e-9) + 0.5e-9
    assert measure.edges_per_period(out, [0, 20e-9, 40e-9]) == [10, 10]
    assert measure.edges_per_period(out, [0, 10e-9]) == [5]


def test_edges_per_period_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.edges_per_period([], [0, 1e-9])
    with pytest.raises(ValueError):
        measure.edges_per_period([1e-9], [0])


def _settled(offset, wobble, hold=20):
    return offset + wobble * np.where(np.arange(hold) % 2, 1.0, -1.0)


def test_lock_verdict_on_a_settled_loop():
    errors = np.concatenate([np.linspace(1e-9, 0, 30), _settled(-30e-12, 5e-12)])
    assert measure.lock_verdict(errors, [10] * 50, 10, 20, 15e-12, 200e-12) == 1


def test_lock_verdict_refuses_a_wobble_a_drift_or_an_offset():
    counts = [10] * 20
    assert measure.lock_verdict(_settled(0, 20e-12), counts, 10, 20, 15e-12, 200e-12) == 0
    assert measure.lock_verdict(np.linspace(-40e-12, 40e-12, 20), counts, 10, 20, 15e-12, 200e-12) == 0
    assert measure.lock_verdict(_settled(300e-12, 1e-12), counts, 10, 20, 15e-12, 200e-12) == 0
    assert measure.lock_verdict(_settled(-300e-12, 1e-12), counts, 10, 20, 15e-12, 200e-12) == 0


def test_lock_verdict_refuses_a_wrong_count_anywhere_in_the_window():
    errors = _settled(0, 1e-12)
    for bad in (0, 19):
        counts = [10] * 20
        counts[bad] = 11
        assert measure.lock_verdict(errors, counts, 10, 20, 15e-12, 200e-12) == 0
    assert measure.lock_verdict(errors, [5] * 20, 10, 20, 15e-12, 200e-12) == 0


def test_lock_verdict_refuses_short_or_garbled_input():
    with pytest.raises(ValueError):
        measure.lock_verdict(np.zeros(5), [10] * 5, 10, 20, 15e-12, 200e-12)
    with pytest.raises(ValueError):
        measure.lock_verdict(np.full(20, np.nan), [10] * 20, 10, 20, 15e-12, 200e-12)


# pump response and wrap

def test_charge_response_recovers_gain_and_offset():
    errors = np.array([300e-12, -100e-12, 50e-12, 600e-12, -250e-12])
    charges = 40e-6 * errors - 8e-15
    slope, offset = measure.charge_response(errors, charges)
    assert slope == pytest.approx(40e-6, rel=1e-6)
    assert offset == pytest.approx(-8e-15, rel=1e-6)


def test_charge_response_sees_a_reversed_pump():
    errors = np.array([-200e-12, 100e-12, 400e-12])
    slope, _ = measure.charge_response(errors, -20e-6 * errors)
    assert slope < 0
    slope, _ = measure.charge_response(errors[::-1], (20e-6 * errors)[::-1])
    assert slope > 0


def test_charge_response_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.charge_response([1e-12, 2e-12], [1e-15, 2e-15])
    with pytest.raises(ValueError):
        measure.charge_response([1e-12, 1e-12, 1e-12], [1e-15, 2e-15, 3e-15])
    with pytest.raises(ValueError):
        measure.charge_response([1e-12, np.nan, 3e-12], [1e-15, 2e-15, 3e-15])


def test_wrapped_folds_into_half_periods():
    assert measure.wrapped(1.5e-9, 2e-9) == pytest.approx(-0.5e-9)
    assert measure.wrapped(-1.5e-9, 2e-9) == pytest.approx(0.5e-9)
    assert measure.wrapped(0.3e-9, 2e-9) == pytest.approx(0.3e-9)
    with pytest.raises(ValueError):
        measure.wrapped(1e-9, 0)


# calibration counts and the trim rule

def test_window_count_at_the_target_is_the_window():
    assert measure.window_count(500e6, 10, 50e6, 256) == 256
    assert measure.window_count(499.9e6, 10, 50e6, 256) == 255
    assert measure.window_count(400e6, 8, 50e6, 64) == 64


@pytest.mark.parametrize("args", [(0.0, 10, 50e6, 256), (500e6, 0, 50e6, 256), (500e6, 10, -1.0, 256),
                                  (500e6, 10, 50e6, 0)])
def test_window_count_refuses_a_non_positive_input(args):
    with pytest.raises(ValueError):
        measure.window_count(*args)


def test_trim_code_by_the_rule():
    # 250 MHz/V over 0.36 V at 500 MHz and a ratio of 10: 90 MHz, a count step of 46
    assert measure.trim_code(500e6, 590e6, 10, 50e6, 1418, 256) == (31, 46)
    # the outer tap below the mid tap gives the same code
    assert measure.trim_code(590e6, 500e6, 10, 50e6, 1418, 256) == (31, 46)
    # twice the slope halves the code
    assert measure.trim_code(500e6, 680e6, 10, 50e6, 1418, 256) == (15, 92)


def test_trim_code_of_a_flat_band_is_zero():
    assert measure.trim_code(500e6, 500.01e6, 10, 50e6, 1418, 256) == (0, 0)


# phase-integrator turns

def test_whole_turns_count_crossings_of_whole_numbers():
    t = np.linspace(0.0, 100e-9, 1001)
    phase = -0.5 + 500e6 * t
    bounds = np.array([1e-9, 21e-9, 41e-9, 61e-9])
    assert measure.whole_turns(t, phase, bounds) == [10, 10, 10]
    assert measure.whole_turns(t, 2 * phase, bounds) == [20, 20, 20]


def test_whole_turns_refuse_bounds_outside_the_waveform():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.whole_turns(t, t * 1e9, [1e-9, 12e-9])
    with pytest.raises(ValueError):
        measure.whole_turns(t, t * 1e9, [3e-9, 2e-9])


# recovery from a reference step

def test_step_recovery_in_the_right_sense():
    errors = [5e-12, 4e-12, 6e-12, -195e-12, -120e-12, -60e-12, -20e-12]
    assert measure.step_recovers(errors, 3, 200e-12) == 1
    # an earlier reference moves the error the other way
    assert measure.step_recovers([-e for e in errors], 3, -200e-12) == 1


def test_step_recovery_fails_on_a_wrong_jump_or_a_growing_error():
    errors = [5e-12, 4e-12, 6e-12, -195e-12, -120e-12, -60e-12, -20e-12]
    assert measure.step_recovers(errors, 3, -200e-12) == 0
    assert measure.step_recovers(errors[:4] + [-250e-12, -300e-12, -350e-12], 3, 200e-12) == 0
    # half way back is not enough
    assert measure.step_recovers(errors[:4] + [-150e-12, -120e-12, -110e-12], 3, 200e-12) == 0


@pytest.mark.parametrize("errors, cycle, step", [([0.0, 0.0, 0.0], 0, 1e-10), ([0.0, 0.0, 0.0], 2, 1e-10),
                                                 ([0.0, np.nan, 0.0, 0.0], 1, 1e-10), ([0.0, 0.0, 0.0, 0.0], 1, 0.0)])
def test_step_recovery_refuses_garbled_input(errors, cycle, step):
    with pytest.raises(ValueError):
        measure.step_recovers(errors, cycle, step)


# edge moves

def test_edge_moves_are_steps_of_a_walk():
    period = 2e-9
    step = period / 128
    edges = 1e-9 + np.arange(6) * period + np.array([0, 1, 2, 3, 2, 2]) * step
    moves = measure.edge_moves(edges, period)
    assert moves == pytest.approx([step, step, step, -step, 0.0], abs=1e-16)


def test_edge_moves_refuse_a_missing_edge():
    edges = np.array([0.0, 2e-9, 6e-9])
    with pytest.raises(ValueError):
        measure.edge_moves(edges, 2e-9)


@pytest.mark.parametrize("edges, period", [
    ([1e-9], 2e-9),
    ([2e-9, 1e-9], 2e-9),
    ([0.0, np.nan], 2e-9),
    ([0.0, 2e-9], 0.0),
])
def test_edge_moves_refuse_garbled_input(edges, period):
    with pytest.raises(ValueError):
        measure.edge_moves(edges, period)


@pytest.mark.parametrize("moves", [[15e-12, -40e-12, 20e-12], [20e-12, 15e-12, -40e-12]])
def test_worst_edge_move_takes_either_direction_in_either_order(moves):
    assert measure.worst_edge_move(moves) == pytest.approx(40e-12)


def test_worst_edge_move_of_forward_moves():
    assert measure.worst_edge_move([16e-12, 109e-12, 15e-12]) == pytest.approx(109e-12)
    assert measure.worst_edge_move([109e-12, 16e-12]) == pytest.approx(109e-12)


@pytest.mark.parametrize("moves", [[], [1e-12, np.inf], [[1e-12, 2e-12]]])
def test_worst_edge_move_refuses_garbled_input(moves):
    with pytest.raises(ValueError):
        measure.worst_edge_move(moves)


# closed-loop compositions

PS = 1e-12
T_REF = 1 / F_REF
PLAIN_PINS = 100e-9 + T_REF * np.arange(11)


def moved_pins(step, cycle=1):
    return PLAIN_PINS + np.where(np.arange(PLAIN_PINS.size) >= cycle, step, 0.0)


def test_reference_step_of_200_ps():
    assert measure.reference_step(moved_pins(200 * PS), PLAIN_PINS, 1) == pytest.approx(200 * PS, abs=1e-15)
    assert measure.reference_step(moved_pins(400 * PS), PLAIN_PINS, 1) == pytest.approx(400 * PS, abs=1e-15)
    assert measure.reference_step(moved_pins(-200 * PS, 3), PLAIN_PINS, 3) == pytest.approx(-200 * PS, abs=1e-15)


def test_reference_step_needs_one_start_and_one_step():
    early = moved_pins(200 * PS)
    early[0] += 1.5 * PS
    with pytest.raises(ValueError, match="before the step"):
        measure.reference_step(early, PLAIN_PINS, 1)
    uneven = moved_pins(200 * PS)
    uneven[-1] += 2 * PS
    with pytest.raises(ValueError, match="one step"):
        measure.reference_step(uneven, PLAIN_PINS, 1)
    with pytest.raises(ValueError):
        measure.reference_step(moved_pins(200 * PS)[:-1], PLAIN_PINS, 1)
    with pytest.raises(ValueError):
        measure.reference_step(moved_pins(200 * PS), PLAIN_PINS, 0)
    garbled = moved_pins(200 * PS)
    garbled[4] = np.nan
    with pytest.raises(ValueError):
        measure.reference_step(garbled, PLAIN_PINS, 1)


# Step responses with the step at cycle 1: the transistors' and one 30 ps off at cycle 4
RESPONSE = np.array([0, -200, -150, -105, -70, -42, -22, -9, -1, 3, 4]) * PS
OFF_BY_30 = RESPONSE + np.array([0, 0, 5, -10, 30, 12, 0, -4, 0, 0, 0]) * PS
TRANSISTOR_CREEP = -10 * PS * np.arange(11)
MODEL_CREEP = 25 * PS * np.arange(11) + 40 * PS


def superposed(transistor, model, step=200 * PS):
    return measure.superposition_error(TRANSISTOR_CREEP + transistor, TRANSISTOR_CREEP, MODEL_CREEP + model,
                                       MODEL_CREEP, 1, 10, step)


def test_superposition_of_known_responses():
    assert superposed(RESPONSE, RESPONSE) == pytest.approx(0, abs=1e-9)
    assert superposed(RESPONSE, OFF_BY_30) == pytest.approx(15.0)
    assert superposed(RESPONSE, OFF_BY_30, 400 * PS) == pytest.approx(7.5)


def test_superposition_drops_what_the_start_was_doing():
    # the same responses on top of other creeps read the same
    plain = -30 * PS * np.arange(11) ** 1.5
    figure = measure.superposition_error(plain + RESPONSE, plain, OFF_BY_30, np.zeros(11), 1, 10, 200 * PS)
    assert figure == pytest.approx(15.0)


def test_superposition_catches_a_factor_of_two_and_a_swapped_sign():
    assert superposed(RESPONSE, 2 * RESPONSE) == pytest.approx(100.0)
    assert superposed(RESPONSE, RESPONSE / 2) == pytest.approx(50.0)
    # model runs swapped: the model's response turns over
    swapped = measure.superposition_error(TRANSISTOR_CREEP + RESPONSE, TRANSISTOR_CREEP, MODEL_CREEP,
                                          MODEL_CREEP + RESPONSE, 1, 10, 200 * PS)
    assert swapped == pytest.approx(200.0)


def test_superposition_takes_the_worst_cycle_early_or_late():
    early = RESPONSE + np.array([0, 0, 24, 0, 0, 0, 0, 0, 0, 0, 0]) * PS
    late = RESPONSE + np.array([0, 0, 0, 0, 0, 0, 0, 0, 0, 0, -24]) * PS
    for model in (early, late):
        assert superposed(RESPONSE, model) == pytest.approx(12.0)
        assert superposed(model, RESPONSE) == pytest.approx(12.0)


def test_superposition_reads_only_the_compared_cycles():
    beyond = np.append(RESPONSE, -3 * PS)
    model = np.append(RESPONSE, 90 * PS)
    figure = measure.superposition_error(beyond, np.zeros(12), model, np.zeros(12), 1, 10, 200 * PS)
    assert figure == pytest.approx(0, abs=1e-9)


def test_superposition_fails_on_runs_apart_before_the_step():
    apart = TRANSISTOR_CREEP + RESPONSE
    apart[0] += 1.5 * PS
    with pytest.raises(ValueError, match="before the step"):
        measure.superposition_error(apart, TRANSISTOR_CREEP, MODEL_CREEP + RESPONSE, MODEL_CREEP, 1, 10, 200 * PS)
    near = TRANSISTOR_CREEP + RESPONSE
    near[0] += 0.5 * PS
    assert measure.superposition_error(near, TRANSISTOR_CREEP, MODEL_CREEP + RESPONSE, MODEL_CREEP, 1, 10,
                                       200 * PS) == pytest.approx(0, abs=0.3)
    with pytest.raises(ValueError, match="model runs differ"):
        measure.superposition_error(TRANSISTOR_CREEP + RESPONSE, TRANSISTOR_CREEP, MODEL_CREEP + RESPONSE + 2 * PS,
                                    MODEL_CREEP, 1, 10, 200 * PS)


def test_superposition_fails_on_a_step_that_the_transistors_did_not_take():
    with pytest.raises(ValueError, match="jumps"):
        superposed(-RESPONSE, RESPONSE)
    with pytest.raises(ValueError, match="jumps"):
        superposed(np.zeros(11), RESPONSE)


@pytest.mark.parametrize("change", ["short", "nan", "zero step", "too few", "no cycle before", "2-D"])
def test_superposition_refuses_garbled_input(change):
    runs = [TRANSISTOR_CREEP + RESPONSE, TRANSISTOR_CREEP, MODEL_CREEP + RESPONSE, MODEL_CREEP]
    step_cycle, compared, step = 1, 10, 200 * PS
    if change == "short":
        runs[3] = runs[3][:-1]
    elif change == "nan":
        runs[2] = runs[2].copy()
        runs[2][5] = np.nan
    elif change == "zero step":
        step = 0.0
    elif change == "too few":
        compared = 11
    elif change == "no cycle before":
        step_cycle = 0
    else:
        runs = [np.atleast_2d(run) for run in runs]
    with pytest.raises(ValueError):
        measure.superposition_error(*runs, step_cycle, compared, step)


# static phase error: balance at the PFD plus the path offset

PFD_ERRORS = np.array([-60, -35, -10, 0, 15, 40, 65]) * PS
PUMP_GAIN = 50e-6


@pytest.mark.parametrize("balance", [40 * PS, -40 * PS])
def test_balance_offset_of_a_known_pump(balance):
    charges = PUMP_GAIN * (PFD_ERRORS - balance)
    assert measure.balance_offset(PFD_ERRORS, charges) == pytest.approx(balance, abs=1e-15)


def test_balance_offset_refuses_a_pump_of_the_wrong_sense():
    with pytest.raises(ValueError, match="wrong sense"):
        measure.balance_offset(PFD_ERRORS, -PUMP_GAIN * (PFD_ERRORS - 40 * PS))


@pytest.mark.parametrize("balance, path, total", [(40 * PS, 10 * PS, 50 * PS), (-40 * PS, 10 * PS, -30 * PS),
                                                  (40 * PS, -40 * PS, 0.0), (-40 * PS, -40 * PS, -80 * PS)])
def test_composed_static_error_adds_balance_and_path_with_their_signs(balance, path, total):
    charges = PUMP_GAIN * (PFD_ERRORS - balance)
    pin_offsets = PFD_ERRORS + path
    found = measure.composed_static_error(PFD_ERRORS, charges, PFD_ERRORS, pin_offsets, T_OUT)
    assert found == pytest.approx((total, balance, path), abs=1e-15)


def test_composed_static_error_wraps_the_path_into_one_output_period():
    charges = PUMP_GAIN * (PFD_ERRORS - 40 * PS)
    # clk_out one whole output period and 10 ps after the pin reads as 10 ps
    total, _, path = measure.composed_static_error(PFD_ERRORS, charges, PFD_ERRORS, PFD_ERRORS + T_OUT + 10 * PS,
                                                   T_OUT)
    assert path == pytest.approx(10 * PS, abs=1e-15)
    assert total == pytest.approx(50 * PS, abs=1e-15)


@pytest.mark.parametrize("pfd, pins", [(PFD_ERRORS[:-1], PFD_ERRORS), ([], []),
                                       (PFD_ERRORS, np.append(PFD_ERRORS[:-1], np.nan))])
def test_composed_static_error_refuses_missing_or_garbled_cycles(pfd, pins):
    with pytest.raises(ValueError):
        measure.composed_static_error(PFD_ERRORS, PUMP_GAIN * PFD_ERRORS, pfd, pins, T_OUT)


# output edges counted per reference cycle

REF_EDGES = 50e-9 + T_REF * np.arange(6)
OUT_EDGES = 50e-9 - 100 * PS + T_OUT * np.arange(60)


def test_cycle_counts_of_a_locked_output():
    assert measure.cycle_counts(REF_EDGES, OUT_EDGES, T_OUT) == [10] * 5


def test_cycle_counts_show_a_missing_output_edge():
    # the first edge, 100 ps before the first reference edge, ends the cycle before the first
    missing = np.delete(OUT_EDGES, 13)
    assert measure.cycle_counts(REF_EDGES, missing, T_OUT) == [10, 9, 10, 10, 10]


def test_cycle_counts_refuse_a_missing_reference_edge():
    with pytest.raises(ValueError, match="missing or extra"):
        measure.cycle_counts(np.delete(REF_EDGES, 2), OUT_EDGES, T_OUT)


@pytest.mark.parametrize("ref, out, period", [(REF_EDGES[:1], OUT_EDGES, T_OUT), (REF_EDGES, [], T_OUT),
                                              (REF_EDGES, OUT_EDGES, 0.0), (REF_EDGES[::-1], OUT_EDGES, T_OUT)])
def test_cycle_counts_refuse_garbled_input(ref, out, period):
    with pytest.raises(ValueError):
        measure.cycle_counts(ref, out, period)


# spur and power over the reference cycles

def test_window_spur_reads_the_edges_between_the_reference_edges():
    out = 50e-9 + T_OUT * np.arange(100)
    out = out + 1 * PS * np.sin(2 * np.pi * F_REF * out)
    # beta = 2 pi 500 MHz 1 ps, sideband 20 log10(beta / 2)
    expected = 20 * np.log10(np.pi * F_OUT * 1 * PS)
    assert measure.window_spur_dbc(REF_EDGES, out, F_OUT, F_REF) == pytest.approx(expected, abs=0.3)
    doubled = 50e-9 + T_OUT * np.arange(100)
    doubled = doubled + 2 * PS * np.sin(2 * np.pi * F_REF * doubled)
    assert measure.window_spur_dbc(REF_EDGES, doubled, F_OUT, F_REF) == pytest.approx(expected + 6.02, abs=0.3)
    # an edge outside the cycles, here 300 ps off the grid, is left out
    stray = np.concatenate([[49e-9 - 300 * PS], out])
    assert measure.window_spur_dbc(REF_EDGES, stray, F_OUT, F_REF) == pytest.approx(expected, abs=0.3)


def test_window_spur_refuses_a_window_without_output_edges():
    with pytest.raises(ValueError):
        measure.window_spur_dbc(REF_EDGES, [10e-9, 12e-9], F_OUT, F_REF)


def test_window_power_averages_between_the_first_and_last_reference_edges():
    t = np.linspace(0, 200e-9, 20001)
    current = np.where((t >= REF_EDGES[0]) & (t <= REF_EDGES[-1]), 10e-3, 50e-3)
    assert measure.window_power(t, current, 1.8, REF_EDGES) == pytest.approx(18e-3, rel=1e-3)


def test_window_power_refuses_a_window_outside_the_run():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        measure.window_power(t, np.full_like(t, 10e-3), 1.8, REF_EDGES)
    with pytest.raises(ValueError):
        measure.window_power(t, np.full_like(t, 10e-3), 1.8, REF_EDGES[:1])


# live output against the replica, edge by edge

REPLICA_EDGES = 10e-9 + T_OUT * np.arange(30)


@pytest.mark.parametrize("offset", [55 * PS, -40 * PS, 110 * PS])
def test_paired_offsets_of_a_known_offset_either_side(offset):
    out = REPLICA_EDGES[5:25] + offset
    offsets = measure.paired_offsets(out, REPLICA_EDGES, T_OUT)
    assert offsets.size == 20
    assert offsets == pytest.approx(np.full(20, offset), abs=1e-3 * PS)


def test_paired_offsets_keep_each_edge_in_its_place():
    pattern = np.tile([30.0, 70.0, -20.0], 5)[:14] * PS
    out = REPLICA_EDGES[8:22] + pattern
    offsets = measure.paired_offsets(out, REPLICA_EDGES, T_OUT)
    assert offsets == pytest.approx(pattern, abs=1e-3 * PS)
    assert np.mean(offsets) == pytest.approx(np.mean(pattern), abs=1e-3 * PS)


@pytest.mark.parametrize("case", ["replica edge missing", "output edge missing", "extra replica edge",
                                  "half a period apart"])
def test_paired_offsets_refuse_a_missing_or_stray_edge(case):
    out = REPLICA_EDGES[5:25] + 55 * PS
    replica = REPLICA_EDGES
    if case == "replica edge missing":
        replica = np.delete(REPLICA_EDGES, 12)
    elif case == "output edge missing":
        out = np.delete(out, 7)
    elif case == "extra replica edge":
        replica = np.sort(np.append(REPLICA_EDGES, REPLICA_EDGES[15] + 0.9e-9))
    else:
        out = REPLICA_EDGES[5:25] + 1.0e-9
    with pytest.raises(ValueError):
        measure.paired_offsets(out, replica, T_OUT)


@pytest.mark.parametrize("out, replica, period", [
    ([], REPLICA_EDGES, T_OUT),
    (REPLICA_EDGES[5:9], [], T_OUT),
    ([20e-9, float("nan")], REPLICA_EDGES, T_OUT),
    (REPLICA_EDGES[9:4:-1], REPLICA_EDGES, T_OUT),
    (REPLICA_EDGES[5:9], REPLICA_EDGES, 0.0),
])
def test_paired_offsets_refuse_garbled_input(out, replica, period):
    with pytest.raises(ValueError):
        measure.paired_offsets(out, replica, period)


# power by block

def block_currents(t, ring=3e-3, selector=2e-3, divider=4e-3):
    inside = (t >= REF_EDGES[0]) & (t <= REF_EDGES[-1])
    return {"ring": np.where(inside, ring, 20e-3), "selector": np.where(inside, selector, 0.0),
            "divider": np.full_like(t, divider)}


def test_block_powers_read_each_block_over_the_window():
    t = np.linspace(0, 200e-9, 20001)
    powers = measure.block_powers(t, block_currents(t), 1.8, REF_EDGES, 16.2e-3)
    assert powers["ring"] == pytest.approx(5.4e-3, rel=1e-3)
    assert powers["selector"] == pytest.approx(3.6e-3, rel=1e-3)
    assert powers["divider"] == pytest.approx(7.2e-3, rel=1e-3)
    swapped = measure.block_powers(t, block_currents(t, ring=2e-3, selector=3e-3), 1.8, REF_EDGES, 16.2e-3)
    assert (swapped["ring"], swapped["selector"]) == pytest.approx((3.6e-3, 5.4e-3), rel=1e-3)


@pytest.mark.parametrize("total, fits", [(16.2e-3, True), (16.3e-3, True), (16.5e-3, False), (15.9e-3, False),
                                         (32.4e-3, False), (8.1e-3, False)])
def test_block_powers_must_add_up_to_the_whole_supply(total, fits):
    t = np.linspace(0, 200e-9, 20001)
    if fits:
        measure.block_powers(t, block_currents(t), 1.8, REF_EDGES, total)
    else:
        with pytest.raises(ValueError, match="add up"):
            measure.block_powers(t, block_currents(t), 1.8, REF_EDGES, total)


@pytest.mark.parametrize("case", ["no blocks", "no total", "nan total", "wrong sign", "nan current",
                                  "one reference edge"])
def test_block_powers_refuse_missing_or_garbled_input(case):
    t = np.linspace(0, 200e-9, 20001)
    currents, total, edges = block_currents(t), 16.2e-3, REF_EDGES
    if case == "no blocks":
        currents = {}
    elif case == "no total":
        total = 0.0
    elif case == "nan total":
        total = float("nan")
    elif case == "wrong sign":
        currents["ring"] = -currents["ring"]
    elif case == "nan current":
        currents["divider"] = np.full_like(t, np.nan)
    else:
        edges = REF_EDGES[:1]
    with pytest.raises(ValueError):
        measure.block_powers(t, currents, 1.8, edges, total)
