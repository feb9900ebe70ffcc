import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ringmeasure  # noqa: E402


# settled_frequency

def test_settled_frequency_reads_a_steady_clock():
    rises = np.arange(20) * 2e-9 + 1e-9
    assert ringmeasure.settled_frequency(rises, 6) == pytest.approx(500e6, rel=1e-12)


def test_settled_frequency_catches_twice_the_period():
    rises = np.arange(20) * 4e-9
    assert ringmeasure.settled_frequency(rises, 6) == pytest.approx(250e6, rel=1e-12)


def test_settled_frequency_refuses_a_drifting_clock():
    periods = 2e-9 * (1 + 0.001 * np.arange(12))
    rises = np.concatenate(([0.0], np.cumsum(periods)))
    assert ringmeasure.settled_frequency(rises, 6, spread=0.02, drift=0.002) is None


def test_settled_frequency_needs_enough_edges():
    assert ringmeasure.settled_frequency([0.0, 2e-9, 4e-9], 6) is None


def test_settled_frequency_refuses_garbled_edges():
    with pytest.raises(ValueError):
        ringmeasure.settled_frequency([0.0, 2e-9, float("nan"), 6e-9, 8e-9, 10e-9, 12e-9, 14e-9], 6)
    with pytest.raises(ValueError):
        ringmeasure.settled_frequency(np.arange(10)[::-1] * 1e-9, 6)


# slope_at

VOLTS = np.array([0.54, 0.72, 0.90, 1.08, 1.26])


def quadratic(v):
    return 400e6 + 250e6 * (v - 0.9) - 80e6 * (v - 0.9) ** 2


def test_slope_at_is_exact_for_a_quadratic():
    freqs = quadratic(VOLTS)
    for v in (0.54, 0.9, 1.26):
        assert ringmeasure.slope_at(VOLTS, freqs, v) == pytest.approx(250e6 - 160e6 * (v - 0.9), rel=1e-9)


def test_slope_at_follows_a_cubic_closely_and_catches_a_factor_of_two():
    freqs = 500e6 + 250e6 * (VOLTS - 0.9) + 60e6 * (VOLTS - 0.9) ** 3
    true = 250e6 + 180e6 * (0.54 - 0.9) ** 2
    slope = ringmeasure.slope_at(VOLTS, freqs, 0.54)
    assert slope == pytest.approx(true, rel=0.05)
    assert ringmeasure.slope_at(VOLTS, 2 * freqs, 0.54) == pytest.approx(2 * slope, rel=1e-9)


def test_slope_at_takes_points_in_any_order_and_keeps_the_sign():
    order = [3, 0, 4, 2, 1]
    freqs = quadratic(VOLTS)
    assert ringmeasure.slope_at(VOLTS[order], freqs[order], 1.26) == pytest.approx(
        ringmeasure.slope_at(VOLTS, freqs, 1.26), rel=1e-12
    )
    assert ringmeasure.slope_at(VOLTS, -freqs, 0.9) == pytest.approx(-250e6, rel=1e-9)


def test_slope_at_refuses_bad_points():
    freqs = quadratic(VOLTS)
    with pytest.raises(ValueError):
        ringmeasure.slope_at(VOLTS[:2], freqs[:2], 0.6)
    with pytest.raises(ValueError):
        ringmeasure.slope_at(VOLTS, freqs[:4], 0.9)
    with pytest.raises(ValueError):
        ringmeasure.slope_at(VOLTS, np.where(VOLTS > 1, np.nan, freqs), 0.9)
    with pytest.raises(ValueError):
        ringmeasure.slope_at(VOLTS, freqs, 1.5)
    with pytest.raises(ValueError):
        ringmeasure.slope_at([0.5, 0.5, 0.7], [1e8, 2e8, 3e8], 0.6)


# band_for and trim_code

WINDOWS = {
    0: (560e6, 690e6, 810e6),
    1: (480e6, 590e6, 690e6),
    2: (420e6, 515e6, 605e6),
    3: (365e6, 450e6, 530e6),
}


def test_band_for_keeps_the_nearest_mid_that_holds_the_target():
    assert ringmeasure.band_for(600e6, WINDOWS) == 1
    assert ringmeasure.band_for(500e6, WINDOWS) == 2
    assert ringmeasure.band_for(800e6, WINDOWS) == 0
    assert ringmeasure.band_for(300e6, WINDOWS) is None


def test_band_for_refuses_a_garbled_window():
    with pytest.raises(ValueError):
        ringmeasure.band_for(500e6, {0: (600e6, 500e6, 700e6)})
    with pytest.raises(ValueError):
        ringmeasure.band_for(500e6, {0: (400e6, float("nan"), 700e6)})


def test_trim_code_follows_the_rule():
    # N = 12: 600 MHz above the mid of band 1, so the 0.7 VDD tap counts: 256 x 100 MHz / 600 MHz
    code, dcount = ringmeasure.trim_code(WINDOWS[1], 600e6, 12)
    assert dcount == pytest.approx(256 * 100e6 / 600e6, rel=1e-12)
    assert code == round(1418 / dcount) == 33
    # N = 10: 500 MHz below the mid of band 2, so the 0.3 VDD tap counts
    code, dcount = ringmeasure.trim_code(WINDOWS[2], 500e6, 10)
    assert dcount == pytest.approx(256 * 95e6 / 500e6, rel=1e-12)
    assert code == 29


def test_trim_code_halves_with_twice_the_slope():
    code, dcount = ringmeasure.trim_code((400e6, 500e6, 600e6), 550e6, 11)
    wide_code, wide_dcount = ringmeasure.trim_code((300e6, 500e6, 700e6), 550e6, 11)
    assert wide_dcount == pytest.approx(2 * dcount, rel=1e-12)
    assert wide_code == round(code / 2)


def test_trim_code_refuses_a_target_outside_the_window_or_a_bad_ratio():
    with pytest.raises(ValueError):
        ringmeasure.trim_code(WINDOWS[3], 600e6, 12)
    with pytest.raises(ValueError):
        ringmeasure.trim_code(WINDOWS[1], 600e6, 0)
    with pytest.raises(ValueError):
        ringmeasure.trim_code((600e6, 590e6, 690e6), 600e6, 12)


# hold_margin and hold_bands

def test_hold_margin_reads_the_kept_band_at_the_other_temperature():
    cold = {1: (480e6, 590e6, 690e6), 2: (420e6, 515e6, 605e6)}
    hot = {1: (500e6, 600e6, 680e6), 2: (450e6, 530e6, 598e6)}
    margin, band = ringmeasure.hold_margin(600e6, cold, hot)
    assert band == 1
    assert margin == pytest.approx(80e6 / 600e6, rel=1e-12)
    # the other way round picks band 1 too, read cold
    margin, band = ringmeasure.hold_margin(600e6, hot, cold)
    assert band == 1
    assert margin == pytest.approx(90e6 / 600e6, rel=1e-12)


def test_hold_margin_goes_negative_when_the_target_falls_out():
    cold = {2: (420e6, 515e6, 605e6)}
    hot = {2: (450e6, 530e6, 590e6)}
    margin, _ = ringmeasure.hold_margin(600e6, cold, hot)
    assert margin == pytest.approx(-10e6 / 600e6, rel=1e-12)


def test_hold_margin_refuses_a_band_missing_in_the_other_set():
    with pytest.raises(ValueError):
        ringmeasure.hold_margin(600e6, {1: (480e6, 590e6, 690e6)}, {2: (420e6, 515e6, 605e6)})


def test_hold_bands_adds_the_neighbour_on_the_targets_side():
    assert ringmeasure.hold_bands(WINDOWS, (600e6,), 4, 0.1) == [0, 1]
    assert ringmeasure.hold_bands(WINDOWS, (500e6,), 4, 0.1) == [2, 3]
    assert ringmeasure.hold_bands(WINDOWS, (400e6, 500e6, 600e6), 4, 0.1) == [0, 1, 2, 3]


def test_hold_bands_leaves_out_a_neighbour_that_drift_cannot_make_nearer():
    # 600 MHz sits 10 MHz above band 1's mid and 90 MHz below band 0's: 80 MHz apart
    assert ringmeasure.hold_bands(WINDOWS, (600e6,), 4, 0.05) == [1]
    assert ringmeasure.hold_bands(WINDOWS, (600e6,), 4, 0.07) == [0, 1]


def test_hold_bands_refuses_a_target_no_band_holds_or_a_bad_drift():
    with pytest.raises(ValueError):
        ringmeasure.hold_bands(WINDOWS, (900e6,), 4, 0.1)
    with pytest.raises(ValueError):
        ringmeasure.hold_bands(WINDOWS, (600e6,), 4, 1.5)


# pole_fit

def phase_edges(f0, step, tau, delay, t_step, offset, t_end):
    """Rising edges of a clock whose frequency steps by `step` through one pole after a delay."""
    t = np.linspace(0.0, t_end, 2_000_001)
    u = np.maximum(t - t_step - delay, 0.0)
    cycles = f0 * t + step * (u - tau * (-np.expm1(-u / tau))) + offset
    counts = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(counts, cycles, t)


def sixteen_phases(tau, delay, step=8e6):
    return [phase_edges(500e6, step, tau, delay, 20e-9, k / 16 + 0.003 * math.sin(k), 50e-9) for k in range(16)]


def test_pole_fit_finds_a_known_pole_and_delay():
    fit = ringmeasure.pole_fit(sixteen_phases(1.5e-9, 0.3e-9), 20e-9)
    assert fit["pole_hz"] == pytest.approx(1 / (2 * math.pi * 1.5e-9), rel=0.02)
    assert fit["delay_s"] == pytest.approx(0.3e-9, abs=20e-12)
    assert fit["df_hz"] == pytest.approx(8e6, rel=0.01)
    assert fit["f0_hz"] == pytest.approx(500e6, rel=1e-4)


def test_pole_fit_tells_a_pole_twice_as_fast_and_a_falling_step():
    fit = ringmeasure.pole_fit(sixteen_phases(0.75e-9, 0.3e-9, step=-8e6), 20e-9)
    assert fit["pole_hz"] == pytest.approx(1 / (2 * math.pi * 0.75e-9), rel=0.02)
    assert fit["df_hz"] == pytest.approx(-8e6, rel=0.01)


def test_pole_fit_refuses_garbled_edges():
    good = sixteen_phases(1e-9, 0.1e-9)
    with pytest.raises(ValueError):
        ringmeasure.pole_fit([edges[edges < 15e-9] for edges in good], 20e-9)
    with pytest.raises(ValueError):
        ringmeasure.pole_fit([np.append(good[0], np.nan)] + good[1:], 20e-9)
    with pytest.raises(ValueError):
        ringmeasure.pole_fit([good[0][::-1]] + good[1:], 20e-9)
    with pytest.raises(ValueError):
        ringmeasure.pole_fit([], 20e-9)


def test_band_for_and_hold_bands_do_not_depend_on_the_order_of_the_bands():
    reverse = dict(reversed(list(WINDOWS.items())))
    for target in (400e6, 500e6, 600e6):
        assert ringmeasure.band_for(target, reverse) == ringmeasure.band_for(target, WINDOWS)
    assert ringmeasure.hold_bands(reverse, (400e6, 600e6), 4, 0.1) == ringmeasure.hold_bands(WINDOWS, (400e6, 600e6), 4, 0.1)


# band_range, band_overlaps and overlap_min_pct

# Band 0 fastest. Overlaps, slower high over faster low: 3 into 2 is 530/420 - 1 = 26.19 %,
# 2 into 1 is 605/480 - 1 = 26.04 %, 1 into 0 is 690/560 - 1 = 23.21 %
OVERLAPS = {(3, 2): 530 / 420 - 1, (2, 1): 605 / 480 - 1, (1, 0): 690 / 560 - 1}


def reversed_codes(windows):
    """The same bands with their codes in the other order (band 0 slowest)."""
    last = max(windows)
    return {last - band: window for band, window in windows.items()}


def test_band_range_reads_the_outer_taps_of_the_outer_bands():
    assert ringmeasure.band_range(WINDOWS, 4) == (365e6, 810e6)
    doubled = {band: tuple(2 * f for f in window) for band, window in WINDOWS.items()}
    assert ringmeasure.band_range(doubled, 4) == (730e6, 1620e6)


def test_band_overlaps_read_a_known_table():
    overlaps = ringmeasure.band_overlaps(WINDOWS, 4)
    assert [(slower, faster) for slower, faster, _ in overlaps] == [(3, 2), (2, 1), (1, 0)]
    for slower, faster, overlap in overlaps:
        assert overlap == pytest.approx(100 * OVERLAPS[(slower, faster)], rel=1e-12)
    assert ringmeasure.overlap_min_pct(WINDOWS, 4) == pytest.approx(100 * (690 / 560 - 1), rel=1e-12)


def test_overlap_catches_a_factor_of_two():
    # band 1's high tap moved so that its overlap with band 0 is 46.4 % instead of 23.2 %
    wide = dict(WINDOWS)
    wide[1] = (480e6, 590e6, 560e6 * (1 + 2 * (690 / 560 - 1)))
    overlaps = {(s, f): overlap for s, f, overlap in ringmeasure.band_overlaps(wide, 4)}
    assert overlaps[(1, 0)] == pytest.approx(200 * (690 / 560 - 1), rel=1e-12)
    assert ringmeasure.overlap_min_pct(wide, 4) == pytest.approx(100 * (605 / 480 - 1), rel=1e-12)


def test_range_and_overlap_do_not_depend_on_the_order_of_the_bands():
    other = reversed_codes(WINDOWS)
    assert ringmeasure.band_range(other, 4) == ringmeasure.band_range(WINDOWS, 4)
    assert ringmeasure.overlap_min_pct(other, 4) == pytest.approx(100 * (690 / 560 - 1), rel=1e-12)
    overlaps = ringmeasure.band_overlaps(other, 4)
    assert [(slower, faster) for slower, faster, _ in overlaps] == [(0, 1), (1, 2), (2, 3)]
    for (slower, faster, overlap), expected in zip(overlaps, OVERLAPS.values()):
        assert overlap == pytest.approx(100 * expected, rel=1e-12)
    shuffled = {band: other[band] for band in (2, 0, 3, 1)}
    assert ringmeasure.band_overlaps(shuffled, 4) == overlaps


def test_overlap_picks_the_worst_pair_wherever_it_lies():
    # 3 % between bands 3 and 2 at the slow end, against 23.2 % at the fast end
    tight = dict(WINDOWS)
    tight[3] = (300e6, 360e6, 420e6 * 1.03)
    for windows in (tight, reversed_codes(tight)):
        assert ringmeasure.overlap_min_pct(windows, 4) == pytest.approx(3.0, rel=1e-9)


def test_a_gap_between_bands_reads_negative():
    # band 2 tops out at 540 MHz and band 1 starts at 560 MHz
    gapped = dict(WINDOWS)
    gapped[1] = (560e6, 600e6, 650e6)
    gapped[2] = (420e6, 480e6, 540e6)
    for windows in (gapped, reversed_codes(gapped)):
        assert ringmeasure.overlap_min_pct(windows, 4) == pytest.approx(-20 / 560 * 100, rel=1e-12)


@pytest.mark.parametrize("change", [
    lambda w: {band: w[band] for band in (0, 1, 3)},
    lambda w: {**w, 4: (300e6, 380e6, 460e6)},
    lambda w: {**w, 2: (420e6, float("nan"), 605e6)},
    lambda w: {**w, 2: (420e6, 515e6)},
    lambda w: {**w, 2: ("420e6", "fast", "605e6")},
    lambda w: {**w, 2: None},
    lambda w: {**w, 2: (605e6, 515e6, 420e6)},
    lambda w: {**w, 2: (-420e6, 515e6, 605e6)},
    lambda w: {str(band): window for band, window in w.items()},
    lambda w: list(w.values()),
])
def test_range_and_overlap_refuse_a_missing_band_or_a_garbled_window(change):
    windows = change(WINDOWS)
    with pytest.raises(ValueError):
        ringmeasure.band_range(windows, 4)
    with pytest.raises(ValueError):
        ringmeasure.overlap_min_pct(windows, 4)


def test_overlap_refuses_codes_out_of_order_of_frequency():
    swapped = {**WINDOWS, 1: WINDOWS[2], 2: WINDOWS[1]}
    with pytest.raises(ValueError, match="order"):
        ringmeasure.overlap_min_pct(swapped, 4)
    with pytest.raises(ValueError, match="order"):
        ringmeasure.hold_bands(swapped, (500e6,), 4, 0.1)
    same_mid = {**WINDOWS, 1: (470e6, 515e6, 690e6)}
    with pytest.raises(ValueError, match="order"):
        ringmeasure.overlap_min_pct(same_mid, 4)


def test_hold_bands_takes_the_neighbour_in_frequency_with_the_codes_reversed():
    other = reversed_codes(WINDOWS)
    for targets in ((600e6,), (500e6,), (400e6, 500e6, 600e6)):
        straight = ringmeasure.hold_bands(WINDOWS, targets, 4, 0.1)
        assert ringmeasure.hold_bands(other, targets, 4, 0.1) == sorted(3 - band for band in straight)
