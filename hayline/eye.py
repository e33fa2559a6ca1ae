# ==============================================================================
# eye.py              eye height and width of a sampled waveform
# ==============================================================================

import numpy as np


def check_trace(t, v):
    """Both arrays as floats, after checking they form one usable trace."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds a NaN or infinite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    return t, v


def check_window(t, t_start, t_stop):
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(
            f"window {t_start:.4g} to {t_stop:.4g} s is not inside the trace ({t[0]:.4g} to {t[-1]:.4g} s)"
        )


def crossings(t, v, threshold, t_start, t_stop):
    """Interpolated threshold crossings in the window, with +1 rising and -1 falling."""
    high = v >= threshold
    k = np.flatnonzero(high[:-1] != high[1:])
    times = t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    sense = np.where(high[k + 1], 1, -1)
    keep = (times >= t_start) & (times <= t_stop)
    return times[keep], sense[keep]


def eye_height(t, v, symbols, ui, t_first, delays, skip=0):
    """Vertical opening at the best of the candidate delays, and that delay.

    Symbol i leaves the source centred at t_first + (i + 0.5) ui and is read at
    that time plus the delay. The height is the lowest 1 less the highest 0, so
    a closed eye is negative. On a tie the earlier delay in `delays` wins.
    Samples past the end of the trace are dropped, and one before its start is
    an error.
    """
    t, v = check_trace(t, v)
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or not np.all((symbols == 0) | (symbols == 1)):
        raise ValueError("symbols must be a 1-D sequence of 0 and 1")
    delays = np.atleast_1d(np.asarray(delays, dtype=float))
    if delays.size == 0 or not ui > 0 or skip < 0:
        raise ValueError("need at least one delay, ui > 0 and skip >= 0")

    centres = t_first + (np.arange(symbols.size) + 0.5) * ui
    best = None
    for delay in delays:
        times = centres + delay
        keep = (np.arange(symbols.size) >= skip) & (times <= t[-1])
        if np.any(times[keep] < t[0]):
            raise ValueError(f"delay {delay:.4g} s samples before the trace starts")
        ones = symbols[keep] == 1
        zeros = symbols[keep] == 0
        if not ones.any() or not zeros.any():
            raise ValueError(f"delay {delay:.4g} s leaves no 1 or no 0 inside the trace")
        sampled = np.interp(times[keep], t, v)
        height = sampled[ones].min() - sampled[zeros].max()
        if best is None or height > best[0]:
            best = (float(height), float(delay))
    return best


def eye_width(t, v, threshold, ui, t_start, t_stop):
    """Horizontal opening: ui less the spread of crossings about a fitted ui grid."""
    t, v = check_trace(t, v)
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    check_window(t, t_start, t_stop)
    times, _ = crossings(t, v, threshold, t_start, t_stop)
    if times.size < 8:
        raise ValueError(f"{times.size} crossings of {threshold:.4g} V in the window, at least 8 needed")

    # grid phase by circular mean
    angle = 2 * np.pi * times / ui
    phase = np.angle(np.mean(np.exp(1j * angle)))
    offset = (angle - phase + np.pi) % (2 * np.pi) - np.pi
    spread = (offset.max() - offset.min()) * ui / (2 * np.pi)
    return float(ui - spread)
