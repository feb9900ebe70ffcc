import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_gain  # noqa: E402

# the plan's loop at 500 MHz: code 31 of 2.5 uA, 250 MHz/V, R 9 kohm, C1 36.4 pF, C2 0.7 pF
PLAN = dict(icp_a=77.5e-6, kvco_hz_per_v=250e6, ratio=10, r_ohm=9e3, c1_f=36.4e-12, c2_f=0.7e-12)


def wide(**changes):
    """Zero far below and pole far above fc, so the textbook formula is exact to a fraction of 1 %."""
    values = dict(icp_a=100e-6, kvco_hz_per_v=250e6, ratio=10, r_ohm=9e3, c1_f=3.6e-9, c2_f=0.36e-15,
                  ref_hz=1e12)
    values.update(changes)
    return loop_gain.Loop(**values)


def test_unity_gain_matches_textbook_where_zero_and_pole_are_far():
    loop = wide()
    fc = loop_gain.unity_gain_hz(loop, high=1e9)
    assert fc == pytest.approx(loop_gain.textbook_fc_hz(loop), rel=2e-3)
    assert fc == pytest.approx(100e-6 * 9e3 * 250e6 / (2 * math.pi * 10), rel=3e-3)


def test_unity_gain_scales_with_pump_and_ratio():
    base = loop_gain.unity_gain_hz(wide(), high=1e9)
    assert loop_gain.unity_gain_hz(wide(icp_a=200e-6), high=1e9) == pytest.approx(2 * base, rel=5e-3)
    assert loop_gain.unity_gain_hz(wide(ratio=20), high=1e9) == pytest.approx(base / 2, rel=5e-3)


def test_margin_near_ninety_between_far_zero_and_pole():
    loop = wide()
    fc = loop_gain.unity_gain_hz(loop, high=1e9)
    zero = 1 / (2 * math.pi * loop.r_ohm * loop.c1_f)
    series = loop.c1_f * loop.c2_f / (loop.c1_f + loop.c2_f)
    pole = 1 / (2 * math.pi * loop.r_ohm * series)
    expected = math.degrees(math.atan(fc / zero) - math.atan(fc / pole))
    assert loop_gain.phase_margin_deg(loop) == pytest.approx(expected, abs=0.05)


def test_sampling_delay_costs_its_phase():
    plan = loop_gain.Loop(**PLAN)
    fc = loop_gain.unity_gain_hz(plan)
    without = loop_gain.phase_margin_deg(loop_gain.Loop(**PLAN, ref_hz=1e15), fc)
    with_delay = loop_gain.phase_margin_deg(plan, fc)
    # half a 20 ns period: 360 fc x 10 ns degrees
    assert without - with_delay == pytest.approx(360 * fc * 10e-9, abs=0.01)


def test_bias_pole_costs_its_phase_and_sign():
    plan = loop_gain.Loop(**PLAN)
    fc = loop_gain.unity_gain_hz(plan)
    slow_pole = loop_gain.Loop(**PLAN, pole_hz=30e6)
    assert loop_gain.phase_margin_deg(plan, fc) - loop_gain.phase_margin_deg(slow_pole, fc) == pytest.approx(
        math.degrees(math.atan(fc / 30e6)), abs=0.01)
    assert loop_gain.phase_margin_deg(slow_pole) < loop_gain.phase_margin_deg(plan)


def test_plan_loop_in_its_window():
    plan = loop_gain.Loop(**PLAN)
    fc = loop_gain.unity_gain_hz(plan)
    assert 2.3e6 < fc < 3.3e6
    assert 55 < loop_gain.phase_margin_deg(plan) < 75


def test_negative_margin_is_not_wrapped():
    # a bias pole below the zero leaves three integrators' worth of phase at fc
    bad = loop_gain.Loop(**{**PLAN, "icp_a": 3 * PLAN["icp_a"], "pole_hz": 1e5})
    assert -40 < loop_gain.phase_margin_deg(bad) < -10


@pytest.mark.parametrize("name, value", [("r_ohm", -9e3), ("c1_f", 0.0), ("icp_a", float("nan")),
                                         ("ratio", "10"), ("kvco_hz_per_v", float("inf"))])
def test_garbled_values_fail(name, value):
    with pytest.raises(ValueError):
        loop_gain.Loop(**{**PLAN, name: value})


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop_gain.unity_gain_hz(loop_gain.Loop(**{**PLAN, "icp_a": 1e-15}))
