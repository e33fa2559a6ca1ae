# ==============================================================================
# jitter.py           time interval error against a fitted clock grid
# ==============================================================================

import numpy as np

from hayline.eye import check_trace, check_window, crossings

SENSE = {"rise": 1, "fall": -1}


def tie(t, v, threshold, edge, period, t_start, t_stop):
    """Time interval error of one edge against a least-squares grid.

    Each crossing takes the cycle index of the one before plus its spacing
    rounded to the nominal period, so a small frequency offset or a missing
    edge does not upset the count. Returns the errors and the fitted period.
    """
    t, v = check_trace(t, v)
    if edge not in SENSE:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    check_window(t, t_start, t_stop)
    times, sense = crossings(t, v, threshold, t_start, t_stop)
    times = times[sense == SENSE[edge]]
    if times.size < 4:
        raise ValueError(f"{times.size} {edge} crossings of {threshold:.4g} V in the window, at least 4 needed")

    steps = np.rint(np.diff(times) / period).astype(int)
    if np.any(steps < 1):
        k = int(np.argmax(steps < 1))
        raise ValueError(f"two {edge} crossings within half a period near {times[k]:.6g} s (runt or glitch)")
    index = np.concatenate(([0], np.cumsum(steps)))

    slope, intercept = np.polyfit(index, times, 1)
    return times - (intercept + slope * index), float(slope)


def tie_pp(t, v, threshold, edge, period, t_start, t_stop):
    """Peak-to-peak time interval error in seconds."""
    errors, _ = tie(t, v, threshold, edge, period, t_start, t_stop)
    return float(np.ptp(errors))
