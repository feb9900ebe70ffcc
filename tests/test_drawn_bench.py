import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import drawn  # noqa: E402
import spice  # noqa: E402

INTERVAL_PS = 125.0
VDD = 1.8


def square(t, rise, period=drawn.PERIOD, edge=20e-12):
    """Clock whose 20 ps edges start at rise + n * period, high for half a period."""
    phase = np.mod(t - rise, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (up - down)


# Steps

def test_even_edges_give_eight_ideal_steps():
    steps, error = drawn.fine_steps([k * 15.625 for k in range(8)], INTERVAL_PS)
    assert np.allclose(steps, 15.625) and error == pytest.approx(0, abs=1e-9)


def test_eighth_step_is_the_interval_less_the_span():
    edges = [0, 15, 30, 45, 60, 75, 90, 100]
    steps, error = drawn.fine_steps(edges, INTERVAL_PS)
    assert steps[-1] == pytest.approx(25)
    assert error == pytest.approx(25 - 15.625)


def test_a_string_at_half_the_span_misses_by_a_step_and_more():
    steps, error = drawn.fine_steps([k * 15.625 / 2 for k in range(8)], INTERVAL_PS)
    assert steps[-1] == pytest.approx(125 - 7 * 7.8125)
    assert error == pytest.approx(125 - 7 * 7.8125 - 15.625)


def edges_from(steps):
    """Edges of codes 0 to 7 from the first seven steps."""
    return np.concatenate([[0.0], np.cumsum(steps[:7])])


def test_worst_step_is_found_first_or_last():
    rest = [100 / 7] * 7
    for steps in ([25] + rest, rest + [25]):
        found, error = drawn.fine_steps(edges_from(steps), INTERVAL_PS)
        assert np.allclose(found, steps)
        assert error == pytest.approx(25 - 15.625)


def test_larger_of_a_long_and_a_short_step_wins_in_both_orders():
    ideal = 15.625
    long_then_short = [ideal + 6, ideal - 4] + [ideal] * 5 + [ideal - 2]
    short_then_long = [ideal - 4, ideal + 6] + [ideal] * 5 + [ideal - 2]
    for steps in (long_then_short, short_then_long):
        _, error = drawn.fine_steps(edges_from(steps), INTERVAL_PS)
        assert error == pytest.approx(6)


def test_swapped_codes_show_as_a_large_error():
    edges = [k * 15.625 for k in range(8)]
    edges[3], edges[4] = edges[4], edges[3]
    _, error = drawn.fine_steps(edges, INTERVAL_PS)
    assert error == pytest.approx(2 * 15.625)


@pytest.mark.parametrize("edges", [[0] * 7, [0, 1, 2, 3, 4, 5, 6, float("nan")], []])
def test_missing_or_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        drawn.fine_steps(edges, INTERVAL_PS)


def test_interval_must_be_positive():
    with pytest.raises(ValueError):
        drawn.fine_steps([k * 15.625 for k in range(8)], 0)


# Edges from waveforms

def test_settled_edges_read_each_code_after_code_zero():
    stop = drawn.START + drawn.CYCLES * drawn.PERIOD
    t = np.arange(0, stop, 1e-12)
    rises = [0.9e-9 + k * 15.625e-12 for k in range(8)]
    edges = drawn.settled_edges(t, [square(t, rise) for rise in rises], VDD, stop)
    expected = 0.9e-9 + 10e-12 + 3 * drawn.PERIOD + np.arange(8) * 15.625e-12
    assert np.allclose(edges, expected, atol=0.05e-12)


def test_settled_edges_take_a_falling_output_as_no_edge():
    stop = drawn.START + drawn.CYCLES * drawn.PERIOD
    t = np.arange(0, stop, 1e-12)
    waves = [square(t, 0.9e-9 + k * 15.625e-12) for k in range(8)]
    waves[5] = np.zeros_like(t)
    with pytest.raises(spice.BenchError):
        drawn.settled_edges(t, waves, VDD, stop)


def test_settled_edges_need_three_cycles_of_code_zero():
    stop = drawn.START + drawn.CYCLES * drawn.PERIOD
    t = np.arange(0, stop, 1e-12)
    waves = [np.where(t > stop - 1.5 * drawn.PERIOD, square(t, 0.9e-9), 0.0) for _ in range(8)]
    with pytest.raises(spice.BenchError):
        drawn.settled_edges(t, waves, VDD, stop)


# Deck

class FakeCorner:
    header = "/kit/header.spice"
    netlist = "/run/netlist.spice"
    vdd = 1.71


def test_deck_holds_one_fine_code_in_each_copy():
    text, vectors, stop = drawn.deck(FakeCorner())
    assert vectors == [f"v(clk{k})" for k in range(8)]
    for code in range(8):
        line = next(line for line in text.splitlines() if line.startswith(f"xfine{code} "))
        selects = line.split()[9:17]
        assert selects == ["vdd" if k == code else "0" for k in range(8)]
    assert "set num_threads=1" in text and "vdd vdd 0 1.71" in text
    assert stop == pytest.approx(drawn.START + drawn.CYCLES * drawn.PERIOD)


def test_phases_are_one_interval_apart():
    lead = drawn.phase_source("vlead", "phlead", 0.0, 1.8)
    lag = drawn.phase_source("vlag", "phlag", drawn.INTERVAL, 1.8)
    first_rise = [float(text.split("(")[1].split()[2]) for text in (lead, lag)]
    assert first_rise[1] - first_rise[0] == pytest.approx(drawn.INTERVAL)
