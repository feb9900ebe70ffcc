import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import spice  # noqa: E402


# tuning curves

def curve(v):
    return 100e6 + 400e6 * v - 80e6 * v * v


POINTS = [(0.54, curve(0.54)), (0.9, curve(0.9)), (1.26, curve(1.26))]


def test_quadratic_through_three_points():
    c0, c1, c2 = blocks.quadratic(POINTS)
    assert (c0, c1, c2) == pytest.approx((100e6, 400e6, -80e6), rel=1e-9)
    assert blocks.slope((c0, c1, c2), 1.0) == pytest.approx(240e6)
    assert blocks.solve((c0, c1, c2), curve(0.7), 0.54, 1.26) == pytest.approx(0.7)
    assert blocks.solve((c0, c1, c2), curve(1.5), 0.54, 1.26) is None


def test_quadratic_refuses_points_out_of_order():
    with pytest.raises(ValueError):
        blocks.quadratic([POINTS[1], POINTS[0], POINTS[2]])


def band_table(mids):
    return {band: (0.8 * mid, mid, 1.2 * mid) for band, mid in enumerate(mids)}


@pytest.mark.parametrize("mids, band", [((560e6, 480e6), 1), ((510e6, 430e6), 0)])
def test_hold_point_takes_the_band_nearest_at_the_mid_tap(mids, band):
    chosen, vctrl = blocks.hold_point(band_table(mids), 1.8)
    assert chosen == band
    c0, c1, c2 = blocks.quadratic(list(zip((0.54, 0.9, 1.26), band_table(mids)[band])))
    assert c0 + c1 * vctrl + c2 * vctrl**2 == pytest.approx(500e6, rel=1e-9)


def test_hold_point_fails_where_no_band_reaches():
    with pytest.raises(spice.BenchError):
        blocks.hold_point(band_table((300e6, 250e6)), 1.8)


# ring frequency from phase-0 rises

def test_settled_frequency_reads_the_last_cycles():
    rises = 1e-9 + 2e-9 * np.arange(12)
    assert blocks.settled_frequency(rises, 3) == pytest.approx(500e6)
    assert blocks.settled_frequency(0.5 * rises, 3) == pytest.approx(1e9)


def test_settled_frequency_refuses_a_drifting_or_short_run():
    periods = 2e-9 * (1 + 0.008 * np.arange(12))
    assert blocks.settled_frequency(np.cumsum(periods), 3) is None
    assert blocks.settled_frequency(2e-9 * np.arange(6), 3) is None


def test_rough_frequency():
    assert blocks.rough_frequency(3e-9 * np.arange(8)) == pytest.approx(1 / 3e-9)
    assert blocks.rough_frequency([1e-9, 2e-9]) is None


# pole of the vctrl-to-frequency response

def phase_edges(f0, df, tau, t_step, stop=40e-9, offsets=None):
    """Rise times of 16 phases of a ring whose frequency follows a first-order step."""
    t = np.arange(0.0, stop, 1e-13)
    x = np.clip(t - t_step, 0.0, None)
    cycles = f0 * t + df * (x - tau * (1 - np.exp(-x / tau)))
    offsets = np.linspace(0, 15 / 16, 16) if offsets is None else offsets
    edges = []
    for offset in offsets:
        shifted = cycles - offset
        crossings = np.flatnonzero(np.floor(shifted[1:]) > np.floor(shifted[:-1]))
        edges.append(t[crossings + 1])
    return edges


@pytest.mark.parametrize("tau, df", [(2e-9, 20e6), (4e-9, 20e6), (2e-9, -20e6)])
def test_fit_pole_recovers_the_time_constant_and_sign(tau, df):
    rng = np.random.default_rng(3)
    edges = phase_edges(500e6, df, tau, 12e-9, offsets=np.linspace(0, 15 / 16, 16) + rng.normal(0, 0.002, 16))
    f0, fitted_df, fitted_tau, rms = blocks.fit_pole(edges, 12e-9, 4e-9)
    assert f0 == pytest.approx(500e6, rel=1e-4)
    assert fitted_df == pytest.approx(df, rel=1e-3)
    assert fitted_tau == pytest.approx(tau, rel=0.02)
    assert rms < 0.5e-12


def test_fit_pole_needs_edges_after_the_step():
    edges = phase_edges(500e6, 20e6, 2e-9, 12e-9, stop=13e-9)
    with pytest.raises(ValueError):
        blocks.fit_pole(edges, 12e-9, 4e-9)
    with pytest.raises(ValueError):
        blocks.fit_pole([], 12e-9, 4e-9)


# PFD and pump

def test_charge_line_gives_offset_and_slope():
    errors = np.array([0.0, 10e-12, -10e-12, 20e-12, -20e-12])
    offset, slope = blocks.charge_line(errors, 80e-6 * (errors - 5e-12))
    assert offset == pytest.approx(5e-12)
    assert slope == pytest.approx(80e-6)
    offset, _ = blocks.charge_line(errors, 80e-6 * (errors + 5e-12))
    assert offset == pytest.approx(-5e-12)


@pytest.mark.parametrize("errors, charges", [
    ([0.0, 10e-12, -10e-12], [0.0, -1e-15, 1e-15]),
    ([0.0, 10e-12], [0.0, float("nan")]),
    ([0.0, 10e-12, 20e-12], [0.0, 1e-15]),
    ([10e-12, 10e-12], [0.0, 1e-15]),
])
def test_charge_line_refuses_wrong_sense_or_garbled_input(errors, charges):
    with pytest.raises(ValueError):
        blocks.charge_line(errors, charges)


def pulses(spans, stop=10e-9, step=1e-12, vdd=1.8):
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for start, width in spans:
        v[(t >= start) & (t < start + width)] = vdd
    return t, v


def test_pulse_widths_reads_each_window():
    t, v = pulses([(1e-9, 300e-12), (6e-9, 320e-12)])
    widths = blocks.pulse_widths(t, v, 0.9, [0.5e-9, 3e-9, 5.5e-9], 2e-9)
    assert widths == pytest.approx([300e-12, 0.0, 320e-12], abs=2e-12)


def test_pulse_widths_refuses_a_pulse_that_never_ends():
    t, v = pulses([(9e-9, 5e-9)])
    with pytest.raises(ValueError):
        blocks.pulse_widths(t, v, 0.9, [8.5e-9], 1e-9)


# preset settling

@pytest.mark.parametrize("tau", [150e-9, 300e-9])
@pytest.mark.parametrize("rising", [True, False])
def test_settling_tau(tau, rising):
    t = np.linspace(0, 2e-6, 2001)
    start = 10e-9
    x = np.clip(t - start, 0, None)
    v = 0.9 + (-0.36 if rising else 0.36) * np.exp(-x / tau)
    assert blocks.settling_tau(t, v, start, 0.9) == pytest.approx(tau, rel=1e-3)


def test_settling_tau_refuses_a_flat_signal():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        blocks.settling_tau(t, np.full_like(t, 0.9), 10e-9, 0.9)


# edge pairing

def test_follow_delays_pairs_each_effect_with_its_cause():
    causes = 2e-9 * np.arange(6)
    delays = blocks.follow_delays(causes, causes[1:] + 0.4e-9, 2e-9)
    assert delays == pytest.approx([0.4e-9] * 5)
    # an effect before the first cause is left out
    assert blocks.follow_delays(causes[1:], causes + 0.4e-9, 2e-9) == pytest.approx([0.4e-9] * 5)


def test_follow_delays_refuses_a_delay_near_a_period_or_no_edges():
    causes = 2e-9 * np.arange(6)
    with pytest.raises(ValueError):
        blocks.follow_delays(causes, causes + 1.7e-9, 2e-9)
    with pytest.raises(ValueError):
        blocks.follow_delays([], causes, 2e-9)


# run sizing

def test_tap_run_sizes_from_the_guesses():
    length, step = blocks.tap_run(200e6, 250e6)
    assert length == pytest.approx((blocks.START_CYCLES + blocks.READ_CYCLES + 3) / 200e6)
    assert step == pytest.approx(1 / (blocks.STEPS_PER_CYCLE * 250e6))


def test_inner_guess_follows_the_period_between_the_outer_bands():
    outer = {0: (800e6, 1000e6, 1200e6), 7: (200e6, 250e6, 300e6)}
    low, high = blocks.inner_guess(outer, 7)[1]
    assert low < 250e6 < high
    period = 1 / 1000e6 + (1 / 250e6 - 1 / 1000e6) * 3 / 7
    low, high = blocks.inner_guess(outer, 3)[1]
    assert low == pytest.approx(0.95 / period) and high == pytest.approx(1.08 / period)


# running a deck with its own CPU time

RC_DECK = """rc step
V1 in 0 PULSE(0 1 1n 1p 1p 20n 40n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 5p 10n
meas tran vfinal FIND v(out) AT=9n
{extra}
.endc
.end
"""


def test_run_gives_the_log_and_a_cpu_time(tmp_path):
    log, cpu = blocks.run(RC_DECK.format(extra=""), "rc", tmp_path)
    assert spice.read_measures(log, ["vfinal"])["vfinal"] == pytest.approx(1 - np.exp(-8), abs=0.01)
    assert 0 < cpu < 60


@pytest.mark.parametrize("deck", [
    RC_DECK.format(extra="wrdata bad.dat v(nowhere)"),
    RC_DECK.format(extra="").replace("C1 out 0 1p", "C1 out 0 1p\n.include /nonexistent/models.spice"),
    RC_DECK.format(extra="").replace("set num_threads=1\n", ""),
])
def test_run_fails_on_an_error_a_bad_exit_or_a_missing_thread_setting(tmp_path, deck):
    with pytest.raises(spice.BenchError):
        blocks.run(deck, "rc", tmp_path)


def test_command_reports_a_missing_program(tmp_path):
    with pytest.raises(spice.BenchError):
        blocks.command(["no-such-program-here"], tmp_path, tmp_path / "out.log")
