# ==============================================================================
# margin.py           blanking-window margins and their budget
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from hayline.line import VARIANTS, group

Q_1E12 = 7.03                   # Gaussian tail at 1e-12
RANDOM_JITTER = 8e-12           # rms a edge
TAU_SHARE = 0.75                # the decision point is trained to this share of the bit
ITEMS = ("jitter", "centring", "residual", "drift", "distortion", "interval", "aperture")


class MarginError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Edge flops
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Aperture:
    """Setup and hold of the two edge flops, s.

    The set flop decides on m's rising edges against md's edge from the falling edge of m
    before it, and the clear flop on m's falling edges against the rising edge's. Each flop's
    figures therefore belong to the delays of the polarity that launched md's edge.
    """
    setup_set: float = 0.0
    hold_set: float = 0.0
    setup_clear: float = 0.0
    hold_clear: float = 0.0

    def setup(self, rising):
        return np.where(rising, self.setup_clear, self.setup_set)

    def hold(self, rising):
        return np.where(rising, self.hold_clear, self.hold_set)

    def centre(self, rising):
        """Decision point after md's edge, (setup - hold) / 2."""
        return (self.setup(rising) - self.hold(rising)) / 2

    def half(self, rising):
        """What the aperture costs each side, (setup + hold) / 2."""
        return (self.setup(rising) + self.hold(rising)) / 2

    @property
    def mean_centre(self):
        """Mean of the two decision points, the one the target centres."""
        return float(self.centre(True) + self.centre(False)) / 2


# ------------------------------------------------------------------------------
# Edges and their delays
# ------------------------------------------------------------------------------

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
    """Each edge's delay: its own polarity's, after its own two previous pulses.

    table holds every variant of line.VARIANTS (rise500_1000 is a rising edge after half a bit
    that followed a whole bit). Pulse lengths between the two interpolate, shorter or longer
    ones take the nearer end, and the first edges take a whole bit for the pulses before them.
    """
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    missing = [name for name in VARIANTS if name not in table]
    if missing:
        raise MarginError(f"the delay table lacks {', '.join(missing)}")
    last = np.diff(times, prepend=times[0] - bit)
    before = np.concatenate(([bit], last[:-1]))

    def share(pulse):
        return np.clip((pulse - bit / 2) / (bit / 2), 0.0, 1.0)

    def value(newer, older):
        return np.where(rising, table[f"rise{newer}_{older}"], table[f"fall{newer}_{older}"])

    near, far = share(last), share(before)
    short_last = (1 - far) * value(500, 500) + far * value(500, 1000)
    long_last = (1 - far) * value(1000, 500) + far * value(1000, 1000)
    return short_last + near * (long_last - short_last)


def arrivals(times, rising, table, bit=1e-9):
    return np.asarray(times, dtype=float) + tau_of_edges(times, rising, table, bit)


# ------------------------------------------------------------------------------
# Pairs that set the margins
# ------------------------------------------------------------------------------

def early_pairs(times, arrivals, mid, hold=0.0):
    """Index of each bit-boundary edge and its margin: the arrival at md of the mid-bit edge
    before it, less the edge and less the hold that edge's flop needs (hold is a value or one
    per edge, by the edge that launched md's)."""
    times, arrivals, mid = check_edges(times, arrivals, mid)
    hold = np.broadcast_to(np.asarray(hold, dtype=float), times.shape)
    boundary = np.flatnonzero(~mid)
    boundary = boundary[boundary > 0]
    return boundary, arrivals[boundary - 1] - times[boundary] - hold[boundary - 1]


def late_pairs(times, arrivals, mid, setup=0.0):
    """Index and margin of each mid-bit edge after an unequal bit against the previous mid-bit
    edge's arrival, and of every edge against the arrival of the edge two before it, each less
    the setup of the flop that decides (one value or one per launching edge)."""
    times, arrivals, mid = check_edges(times, arrivals, mid)
    setup = np.broadcast_to(np.asarray(setup, dtype=float), times.shape)
    after_mid = np.flatnonzero(mid[1:] & mid[:-1]) + 1
    two_back = np.arange(2, times.size)
    index = np.concatenate((after_mid, two_back))
    back = np.concatenate((np.ones(after_mid.size, dtype=int), np.full(two_back.size, 2)))
    launch = index - back
    return index, times[index] - arrivals[launch] - setup[launch], back


def early(times, arrivals, mid, hold=0.0):
    return early_pairs(times, arrivals, mid, hold)[1]


def late(times, arrivals, mid, setup=0.0):
    return late_pairs(times, arrivals, mid, setup)[1]


def worst(times, arrivals, mid, rising=None, aperture=Aperture()):
    """Smallest early and late margins of one stream of edges, at the flops' decision when
    the launching edges' polarities are given."""
    hold = 0.0 if rising is None else aperture.hold(rising)
    setup = 0.0 if rising is None else aperture.setup(rising)
    return float(np.min(early(times, arrivals, mid, hold))), float(np.min(late(times, arrivals, mid, setup)))


def errors(times, arrivals, mid, rising=None, aperture=Aperture()):
    """Edges decoded wrong: a boundary edge not blanked, or an edge that finds an earlier one
    still in the line."""
    hold = 0.0 if rising is None else aperture.hold(rising)
    setup = 0.0 if rising is None else aperture.setup(rising)
    wrong = np.zeros(np.asarray(times).size, dtype=bool)
    index, value = early_pairs(times, arrivals, mid, hold)
    wrong[index[value <= 0]] = True
    index, value, _ = late_pairs(times, arrivals, mid, setup)
    wrong[index[value <= 0]] = True
    return int(np.count_nonzero(wrong))


def jitter_allowance(rms=RANDOM_JITTER):
    """Two edges of Gaussian jitter at the 1e-12 tail."""
    return Q_1E12 * np.sqrt(2.0) * rms


# ------------------------------------------------------------------------------
# Window budget
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Trained:
    """A lane's line as calibration leaves it, in seconds.

    centre is the trained tau (the ring's trained half-period less the lane's own offset),
    residual the worst calibration residual allowed, drift the drift of each of the four data
    delays between good calibrations, and shape each variant's delay less the lane's tau.
    """
    centre: float
    residual: float
    drift: dict
    shape: dict

    def drift_of_edges(self, times, rising, bit=1e-9):
        return tau_of_edges(times, rising, {name: self.drift[group(name)] for name in VARIANTS}, bit)

    def delays(self, side):
        """Each variant's delay with residual and drift on the side's worse end (-1 early, +1 late)."""
        return {name: self.centre + self.shape[name] + side * (self.residual + self.drift[group(name)])
                for name in VARIANTS}


def early_items(times, rising, mid, trained, aperture=Aperture(), bit=1e-9, rms=RANDOM_JITTER):
    """What each item takes from the early side's quarter bit, at its worst pair, and that
    pair's boundary edge.

    The early side runs from a boundary edge to the decision point of the mid-bit edge before
    it, so it loses a short trained tau, a long interval and the hold side of the aperture.
    """
    table = trained.delays(-1)
    arrival = arrivals(times, rising, table, bit)
    index, value = early_pairs(times, arrival, mid, aperture.hold(rising))
    edge = index[int(np.argmin(value))]
    launch = edge - 1
    up = bool(rising[launch])
    shape = tau_of_edges(times, rising, trained.shape, bit)[launch] + aperture.centre(up) - aperture.mean_centre
    items = {
        "jitter": jitter_allowance(rms),
        "centring": TAU_SHARE * bit - (trained.centre + aperture.mean_centre),
        "residual": trained.residual,
        "drift": trained.drift_of_edges(times, rising, bit)[launch],
        "distortion": -shape,
        "interval": (times[edge] - times[launch]) - bit / 2,
        "aperture": float(aperture.half(up)),
    }
    return items, edge


def late_items(times, rising, mid, trained, aperture=Aperture(), bit=1e-9, rms=RANDOM_JITTER):
    """As early_items for the late side, which runs from the decision point of a mid-bit edge
    to the next mid-bit edge (a whole bit after it at best), so it loses a long trained tau,
    a short interval and the setup side of the aperture."""
    table = trained.delays(+1)
    arrival = arrivals(times, rising, table, bit)
    index, value, back = late_pairs(times, arrival, mid, aperture.setup(rising))
    pick = int(np.argmin(value))
    edge = index[pick]
    launch = edge - back[pick]
    up = bool(rising[launch])
    shape = tau_of_edges(times, rising, trained.shape, bit)[launch] + aperture.centre(up) - aperture.mean_centre
    items = {
        "jitter": jitter_allowance(rms),
        "centring": (trained.centre + aperture.mean_centre) - TAU_SHARE * bit,
        "residual": trained.residual,
        "drift": trained.drift_of_edges(times, rising, bit)[launch],
        "distortion": shape,
        "interval": bit - (times[edge] - times[launch]),
        "aperture": float(aperture.half(up)),
    }
    return items, edge


def side(items, bit=1e-9):
    """A side's margin: a quarter bit (250 ps at 1 Gb/s) less its items."""
    return bit / 4 - sum(items[name] for name in ITEMS)

