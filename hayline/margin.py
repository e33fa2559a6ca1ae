# ==============================================================================
# margin.py           blanking-window margins from edges and their delays
# ==============================================================================

import numpy as np

Q_1E12 = 7.03                   # Gaussian tail at 1e-12
RANDOM_JITTER = 8e-12           # rms a edge


class MarginError(ValueError):
    pass


def check_edges(times, arrivals, mid):
    times = np.asarray(times, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    mid = np.asarray(mid, dtype=bool)
    if times.ndim != 1 or times.shape != arrivals.shape or times.shape != mid.shape or times.size < 3:
        raise MarginError("edge times, arrivals and kinds must be 1-D arrays of one length, at least 3")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(arrivals))):
        raise MarginError("an edge time or arrival is not finite")
    if np.any(np.diff(times) <= 0):
        raise MarginError("edge times must increase")
    if np.any(~mid[1:] & ~mid[:-1]):
        raise MarginError("two bit-boundary edges in a row")
    return times, arrivals, mid


def tau_of_edges(times, rising, table, bit=1e-9):
    """Each edge's delay: its own polarity's, after its own previous pulse.

    table holds rise500, rise1000, fall500 and fall1000 in seconds, the delays after pulses
    of half a bit and a whole bit. Pulse lengths between the two interpolate, and shorter or
    longer ones take the nearer end.
    """
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    pulse = np.diff(times, prepend=times[0] - bit)
    share = np.clip((pulse - bit / 2) / (bit / 2), 0.0, 1.0)
    after_500 = np.where(rising, table["rise500"], table["fall500"])
    after_1000 = np.where(rising, table["rise1000"], table["fall1000"])
    return after_500 + share * (after_1000 - after_500)


def early_pairs(times, arrivals, mid):
    """Index of each bit-boundary edge and its margin against the arrival at md of the mid-bit
    edge before it. The boundary edge is blanked only if that arrival comes after it."""
    times, arrivals, mid = check_edges(times, arrivals, mid)
    boundary = np.flatnonzero(~mid)
    boundary = boundary[boundary > 0]
    return boundary, arrivals[boundary - 1] - times[boundary]


def late_pairs(times, arrivals, mid):
    """Index and margin of each mid-bit edge after an unequal bit against the previous mid-bit
    edge's arrival, and of every edge against the arrival of the edge two before it."""
    times, arrivals, mid = check_edges(times, arrivals, mid)
    after_mid = np.flatnonzero(mid[1:] & mid[:-1]) + 1
    two_back = np.arange(2, times.size)
    index = np.concatenate((after_mid, two_back))
    margin = np.concatenate((times[after_mid] - arrivals[after_mid - 1], times[two_back] - arrivals[two_back - 2]))
    return index, margin


def early(times, arrivals, mid):
    return early_pairs(times, arrivals, mid)[1]


def late(times, arrivals, mid):
    return late_pairs(times, arrivals, mid)[1]


def worst(times, arrivals, mid):
    """Smallest early and late margins of one stream of edges."""
    return float(np.min(early(times, arrivals, mid))), float(np.min(late(times, arrivals, mid)))


def less_aperture(early, late, setup, hold):
    """Margins less the edge flops' aperture: the hold off the early side and the setup off the
    late side, each only where it is positive."""
    return early - max(hold, 0.0), late - max(setup, 0.0)


def jitter_allowance(rms=RANDOM_JITTER):
    """Two edges of Gaussian jitter at the 1e-12 tail."""
    return Q_1E12 * np.sqrt(2.0) * rms


def errors(times, arrivals, mid):
    """Edges decoded wrong: a boundary edge not blanked, or an edge that finds an earlier one
    still in the line."""
    times, arrivals, mid = check_edges(times, arrivals, mid)
    wrong = np.zeros(times.size, dtype=bool)
    for index, margin in (early_pairs(times, arrivals, mid), late_pairs(times, arrivals, mid)):
        wrong[index[margin <= 0]] = True
    return int(np.count_nonzero(wrong))
