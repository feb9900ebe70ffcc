"""Open-loop gain of the charge-pump loop, its unity-gain frequency and phase margin."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Loop:
    icp_a: float            # pump current that the loop sees, PFD gain included
    kvco_hz_per_v: float    # local slope of the ring at the lock point
    ratio: int
    r_ohm: float
    c1_f: float
    c2_f: float             # with the vctrl parasitics
    ref_hz: float = 50e6
    pole_hz: float = math.inf   # vctrl-to-frequency pole of the replica bias

    def __post_init__(self):
        for name in ("icp_a", "kvco_hz_per_v", "ratio", "r_ohm", "c1_f", "c2_f", "ref_hz", "pole_hz"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value) or value <= 0:
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        for name in ("icp_a", "kvco_hz_per_v", "ratio", "r_ohm", "c1_f", "c2_f", "ref_hz"):
            if math.isinf(getattr(self, name)):
                raise ValueError(f"{name} must be finite")


def gain(loop, f_hz):
    """G(j 2 pi f): pump, filter impedance, ring as an integrator, divider, half-period sampling
    delay and the bias pole."""
    f = np.asarray(f_hz, dtype=float)
    s = 2j * np.pi * f
    c1, c2, r = loop.c1_f, loop.c2_f, loop.r_ohm
    series = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    ring = 2 * np.pi * loop.kvco_hz_per_v / s
    delay = np.exp(-s / (2 * loop.ref_hz))
    pole = 1 / (1 + s / (2 * np.pi * loop.pole_hz)) if math.isfinite(loop.pole_hz) else 1.0
    return loop.icp_a / (2 * np.pi) * impedance * ring / loop.ratio * delay * pole


def unity_gain_hz(loop, low=1e3, high=None, steps=200):
    """Lowest frequency where |G| falls through 1, by a log grid and bisection."""
    high = loop.ref_hz / 2 if high is None else high
    grid = np.geomspace(low, high, 400)
    magnitude = np.abs(gain(loop, grid))
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] < 1 or below.size == 0:
        raise ValueError(f"|G| does not cross 1 between {low:.3g} and {high:.3g} Hz")
    lo, hi = grid[below[0] - 1], grid[below[0]]
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if abs(gain(loop, mid)) >= 1:
            lo = mid
        else:
            hi = mid
        if hi / lo - 1 < 1e-9:
            break
    return math.sqrt(lo * hi)


def phase_margin_deg(loop, fc_hz=None):
    fc = unity_gain_hz(loop) if fc_hz is None else fc_hz
    phase = math.degrees(np.angle(gain(loop, fc)))
    # the two integrators put the phase near -180, so unwrap from there
    return 180.0 + phase if phase <= 0 else phase - 180.0


def textbook_fc_hz(loop):
    """Icp R Kvco b / (2 pi N (b + 1)), the plan's estimate with b = C1 / C2."""
    b = loop.c1_f / loop.c2_f
    return loop.icp_a * loop.r_ohm * loop.kvco_hz_per_v * b / (2 * math.pi * loop.ratio * (b + 1))
