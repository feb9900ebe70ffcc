"""Figures of the ring bench: settled frequency, local tuning slope, range and band overlap,
gain-trim code, band hold over temperature and the pole of the vctrl-to-frequency response."""

import math

import numpy as np


def _times(edges, what, minimum=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise ValueError(f"{what} needs at least {minimum} times, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} holds non-finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} must rise strictly")
    return edges


def settled_frequency(rises, cycles, spread=0.02, drift=0.002):
    """Mean frequency over the last `cycles` periods of a list of rising-edge times, or None when
    those periods are not settled: their spread (max - min over mean) exceeds `spread`, or the mean
    of the second half differs from that of the first by more than `drift`."""
    if int(cycles) != cycles or cycles < 2:
        raise ValueError("cycles must be a whole number, at least 2")
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise ValueError("rising edges must be a 1-D list of finite times")
    if rises.size < cycles + 1:
        return None
    window = _times(rises[-(cycles + 1):], "rising edges")
    periods = np.diff(window)
    mean = periods.mean()
    if (periods.max() - periods.min()) / mean > spread:
        return None
    half = cycles // 2
    if abs(periods[-half:].mean() - periods[:half].mean()) / mean > drift:
        return None
    return cycles / (window[-1] - window[0])


def slope_at(volts, freqs, v):
    """Local slope df/dv at v, from the quadratic through the three points nearest v (v among them
    when it is a point). Exact for a quadratic; second order in the spacing otherwise."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 3:
        raise ValueError("need at least three points, as many frequencies as voltages")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise ValueError("points must be finite")
    if np.unique(volts).size != volts.size:
        raise ValueError("voltages must differ")
    if not (volts.min() <= v <= volts.max()):
        raise ValueError(f"{v} V lies outside the points")
    nearest = np.sort(np.argsort(np.abs(volts - v), kind="stable")[:3])
    x, y = volts[nearest], freqs[nearest]
    slope = 0.0
    # derivative of the Lagrange quadratic
    for i in range(3):
        j, k = [m for m in range(3) if m != i]
        slope += y[i] * ((v - x[j]) + (v - x[k])) / ((x[i] - x[j]) * (x[i] - x[k]))
    return float(slope)


def checked_windows(windows, bands):
    """Windows (low, mid, high) of bands 0 to bands - 1 as floats, each rising with vctrl; a missing
    or extra band, a window that is not three finite positive frequencies, or one that does not
    rise is an error."""
    if int(bands) != bands or bands < 2:
        raise ValueError("bands must be a whole number, at least 2")
    if not isinstance(windows, dict) or set(windows) != set(range(bands)):
        found = sorted(windows, key=str) if isinstance(windows, dict) else type(windows).__name__
        raise ValueError(f"windows must hold bands 0 to {bands - 1}, got {found}")
    checked = {}
    for band in range(bands):
        try:
            low, mid, high = (float(f) for f in windows[band])
        except (TypeError, ValueError):
            raise ValueError(f"band {band}: window {windows[band]!r} is not three frequencies") from None
        if not all(math.isfinite(f) and f > 0 for f in (low, mid, high)) or not low < mid < high:
            raise ValueError(f"band {band}: window {windows[band]} is not 0 < low < mid < high")
        checked[band] = (low, mid, high)
    return checked


def frequency_order(windows, bands):
    """Band codes from the slowest band to the fastest by mid frequency. The codes must run one way
    or the other along that order, since the band search halves the code range; bands out of
    order, or two with the same mid, are an error."""
    checked = checked_windows(windows, bands)
    order = sorted(checked, key=lambda band: checked[band][1])
    steps = {later - earlier for earlier, later in zip(order, order[1:])}
    mids = [checked[band][1] for band in order]
    if steps not in ({1}, {-1}) or len(set(mids)) != len(mids):
        raise ValueError(f"band codes {order}, slowest first, do not run in order of frequency")
    return order


def band_range(windows, bands):
    """(fmin, fmax): the lowest frequency at the low tap and the highest at the high tap of any band."""
    checked = checked_windows(windows, bands)
    return min(w[0] for w in checked.values()), max(w[2] for w in checked.values())


def band_overlaps(windows, bands):
    """Overlap of each pair of bands adjacent in frequency, slowest pair first, as
    (slower band, faster band, percent): the slower band's high tap minus the faster band's low
    tap, over the faster band's low tap. A gap between the two is negative."""
    checked = checked_windows(windows, bands)
    order = frequency_order(checked, bands)
    overlaps = []
    for slower, faster in zip(order, order[1:]):
        low = checked[faster][0]
        overlaps.append((slower, faster, (checked[slower][2] - low) / low * 100))
    return overlaps


def overlap_min_pct(windows, bands):
    """Smallest overlap (percent) of two bands adjacent in frequency."""
    return min(overlap for _, _, overlap in band_overlaps(windows, bands))


def band_for(target, windows):
    """Band kept for a target: the one whose mid frequency is nearest the target among those whose
    window (low, mid, high) holds it, or None when no window holds it."""
    if not target > 0:
        raise ValueError("target must be positive")
    holding = []
    for band, window in windows.items():
        low, mid, high = (float(f) for f in window)
        if not (math.isfinite(low) and math.isfinite(mid) and math.isfinite(high)) or not low < mid < high:
            raise ValueError(f"band {band}: window {window} is not low < mid < high")
        if low <= target <= high:
            holding.append((abs(mid - target), band))
    return min(holding)[1] if holding else None


def trim_code(window, target, ratio, trim_k=1418, ref_hz=50e6, cycles=256):
    """Gain-trim code of the logic for a band window (low, mid, high) and the target N x f_ref:
    dcount = cycles |f(outer tap) - f(mid tap)| / (N f_ref), the outer tap on the target's side,
    code = round(trim_k / dcount). Returns (code, dcount)."""
    low, mid, high = (float(f) for f in window)
    if not low < mid < high:
        raise ValueError(f"window {window} is not low < mid < high")
    if not low <= target <= high:
        raise ValueError(f"target {target:.4g} Hz lies outside the window {window}")
    if ratio <= 0 or ref_hz <= 0 or cycles <= 0 or trim_k <= 0:
        raise ValueError("ratio, reference, cycles and trim constant must be positive")
    outer = high if target >= mid else low
    dcount = cycles * abs(outer - mid) / (ratio * ref_hz)
    return int(math.floor(trim_k / dcount + 0.5)), dcount


def hold_margin(target, chosen, other):
    """Margin (fraction of the target) by which the target stays inside the band kept for it in one
    set of windows when that band is read in the other set; negative when it falls outside.
    A target that no window of `chosen` holds takes the band whose window misses it least."""
    band = band_for(target, chosen)
    if band is None:
        band = min(chosen, key=lambda b: max(chosen[b][0] - target, target - chosen[b][2]))
    if band not in other:
        raise ValueError(f"band {band} was not run in the other set")
    low, _, high = other[band]
    return min(target - low, high - target) / target, band


def hold_bands(windows, targets, bands, drift):
    """Bands to read at the other temperature: for each target, the band kept for it, and the
    neighbour in frequency on the target's side of that band's mid frequency when a move of the
    mids by `drift` (a fraction of the target) could make it the nearer one."""
    if not 0 <= drift < 1:
        raise ValueError("drift must be a fraction below 1")
    order = frequency_order(windows, bands)
    picked = set()
    for target in targets:
        band = band_for(target, windows)
        if band is None:
            raise ValueError(f"no window holds {target:.4g} Hz")
        picked.add(band)
        place = order.index(band) + (1 if target >= windows[band][1] else -1)
        if 0 <= place < bands:
            neighbour = order[place]
            gap = abs(windows[neighbour][1] - target) - abs(windows[band][1] - target)
            if gap < 2 * drift * target:
                picked.add(neighbour)
    return sorted(picked)


def _step_phase(t, t_step, tau, delay):
    """Phase (in seconds of unit frequency) after a unit frequency step through a first-order pole
    with time constant tau, starting `delay` after t_step."""
    u = np.maximum(np.asarray(t, dtype=float) - t_step - delay, 0.0)
    return u - tau * (-np.expm1(-u / tau))


def _fit_linear(sequences, t_step, tau, delay):
    """Least squares of the cycle count against time: each edge sequence its own offset, a shared
    frequency before the step and a shared frequency step. Returns (coefficients, residual rms)."""
    rows, counts = [], []
    n = len(sequences)
    for index, edges in enumerate(sequences):
        block = np.zeros((edges.size, n + 2))
        block[:, index] = 1.0
        block[:, n] = edges - t_step
        block[:, n + 1] = _step_phase(edges, t_step, tau, delay)
        rows.append(block)
        counts.append(np.arange(edges.size, dtype=float))
    matrix, count = np.vstack(rows), np.concatenate(counts)
    coefficients, *_ = np.linalg.lstsq(matrix, count, rcond=None)
    residual = count - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual**2)))


def _minimise(function, low, high, scan=13, passes=30):
    """Minimum of a function of one variable on [low, high]: a scan of `scan` points, then a fixed
    number of golden-section passes between the neighbours of the best point. Returns (x, value)."""
    points = np.linspace(low, high, scan)
    values = [function(x) for x in points]
    best = int(np.argmin(values))
    a, b = points[max(best - 1, 0)], points[min(best + 1, scan - 1)]
    golden = (math.sqrt(5) - 1) / 2
    c, d = b - golden * (b - a), a + golden * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(passes):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - golden * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + golden * (b - a)
            fd = function(d)
    found = [(values[best], points[best]), (fc, c), (fd, d)]
    value, x = min(found)
    return float(x), float(value)


def pole_fit(sequences, t_step, tau_range=(20e-12, 20e-9), delay_range=(0.0, 1e-9)):
    """Fit a frequency step through one pole and a delay to the rising edges of several phases.

    Each sequence holds one phase's rising edges before and after a control step at t_step. The
    cycle count of every edge is fitted as offset + f0 (t - t_step) + df phase(t), where phase() is
    the integral of a unit step through the pole, starting `delay` after t_step. Fitting the count
    rather than edge-to-edge periods uses every edge once, so a period's own averaging does not
    hide the pole. The best tau (on a log scale) is found for each trial delay, because the two
    trade against each other along a narrow valley. Returns a dict with tau_s, delay_s, pole_hz,
    f0_hz, df_hz and rms_cycles (residual).
    """
    sequences = [_times(edges, "edge sequence", minimum=4) for edges in sequences]
    if not sequences:
        raise ValueError("no edge sequences")
    if not all(edges[0] < t_step < edges[-1] for edges in sequences):
        raise ValueError("every sequence must have edges on both sides of the step")
    if not (0 < tau_range[0] < tau_range[1]) or not (0 <= delay_range[0] < delay_range[1]):
        raise ValueError("bad search ranges")
    log_low, log_high = math.log(tau_range[0]), math.log(tau_range[1])

    def best_tau(delay):
        return _minimise(lambda lt: _fit_linear(sequences, t_step, math.exp(lt), delay)[1], log_low, log_high)

    delay, _ = _minimise(lambda dl: best_tau(dl)[1], *delay_range, scan=11, passes=24)
    tau = math.exp(best_tau(delay)[0])
    coefficients, rms = _fit_linear(sequences, t_step, tau, delay)
    f0, df = coefficients[-2], coefficients[-1]
    if not (f0 > 0 and math.isfinite(df) and df != 0):
        raise ValueError(f"fit found no frequency step (f0 {f0:.4g} Hz, step {df:.4g} Hz)")
    return {
        "tau_s": tau,
        "delay_s": delay,
        "pole_hz": 1 / (2 * math.pi * tau),
        "f0_hz": float(f0),
        "df_hz": float(df),
        "rms_cycles": rms,
    }
