# ==============================================================================
# model.py            bit-by-bit model of the 16 lanes
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from hayline import frontend, margin, prbs
from hayline.line import LineTable

LANES = 16
BIT = 1e-9
TAU_SHARE = 0.75                # tau is trained to this share of the bit
WINDOW_BITS = 128               # a calibration window counts 2 x 4096 T / 64 ring half-periods
RING_OFFSET_TT = 5.5e-12        # ring half-period less tau at tt (decoder_tb), as the reset target takes it
DRIFT_TEMP = 5.0                # C between calibrations
DRIFT_SUPPLY = 0.03             # V between calibrations
VARIANTS = ("rise500", "rise1000", "fall500", "fall1000")


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Line per lane
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mismatch:
    """rms sizes of one lane's line draw, from fixed-seed mismatch samples of the line."""
    gain: float                 # whole line, relative
    step: float                 # one code step, s
    offset: float               # ring half-period less tau, s
    distortion: float           # each data delay about their mean, s
    samples: int


@dataclass(frozen=True)
class Drift:
    """tau's slopes at the code nearest 0.75 T."""
    temperature: float          # s per C
    supply: float               # s for VDD less 30 mV

    @property
    def tau(self):
        return abs(self.temperature) * DRIFT_TEMP + abs(self.supply)


def mismatch_from_samples(nominal, samples, codes):
    """Draw sizes from sample tables over three adjacent codes, against the nominal line."""
    if len(samples) < 2 or len(codes) != 3:
        raise ModelError("mismatch needs at least two samples over three adjacent codes")
    index = [int(np.flatnonzero(nominal.codes == code)[0]) for code in codes]
    centre = index[1]
    gains, steps, offsets, distortions = [], [], [], []
    ring_gains, ring_steps = [], []
    for sample in samples:
        gains.append(sample.tau[1] / nominal.tau[centre] - 1)
        ring_gains.append(sample.ring_half[1] / nominal.ring_half[centre] - 1)
        for k in (0, 1):
            steps.append((sample.tau[k + 1] - sample.tau[k]) - (nominal.tau[index[k + 1]] - nominal.tau[index[k]]))
            ring_steps.append((sample.ring_half[k + 1] - sample.ring_half[k])
                              - (nominal.ring_half[index[k + 1]] - nominal.ring_half[index[k]]))
        offsets.append(sample.offset[1] - nominal.offset[centre])
        for name in VARIANTS:
            own = getattr(sample, name)[1] - sample.tau[1]
            distortions.append(own - (getattr(nominal, name)[centre] - nominal.tau[centre]))

    def rms(values, fallback=()):
        # A code that lost a half-bit pulse gives no delay, and its terms are left out. Where
        # none is left, the ring half-period, which every code has, sizes the gain or step.
        values = np.asarray(values, dtype=float)
        values = values[np.isfinite(values)]
        if values.size == 0:
            values = np.asarray(fallback, dtype=float)
            values = values[np.isfinite(values)]
        if values.size == 0:
            raise ModelError("the mismatch samples gave no delay at the codes drawn from")
        return float(np.sqrt(np.mean(np.square(values))))

    return Mismatch(rms(gains, ring_gains), rms(steps, ring_steps), rms(offsets), rms(distortions), len(samples))


def draw_lines(nominal, mismatch, lanes=LANES, seed=1):
    """One line table a lane. Lane 0 is the nominal line; the others carry a fixed-seed draw."""
    rng = np.random.default_rng(seed)
    tables = [nominal]
    count = nominal.codes.size
    for _ in range(1, lanes):
        gain = rng.normal(0.0, mismatch.gain)
        walk = np.concatenate(([0.0], np.cumsum(rng.normal(0.0, mismatch.step, count - 1))))
        offset = rng.normal(0.0, mismatch.offset)
        distortion = rng.normal(0.0, mismatch.distortion, len(VARIANTS))
        delays = {name: getattr(nominal, name) * (1 + gain) + walk + extra
                  for name, extra in zip(VARIANTS, distortion)}
        ring = nominal.ring_half * (1 + gain) + walk + offset
        tables.append(LineTable(nominal.codes, ring_half=ring, **delays))
    return tables


# ------------------------------------------------------------------------------
# Calibration residual
# ------------------------------------------------------------------------------

def rate_target(bit, offset=RING_OFFSET_TT):
    """Target count that trains tau to 0.75 T at another bit period."""
    return int(round(WINDOW_BITS * bit / (TAU_SHARE * bit + offset)))


def trained_half(target, bit=BIT):
    """Ring half-period at which a window counts exactly the target."""
    return WINDOW_BITS * bit / target


def count_step(target, bit=BIT):
    """Ring half-period of one count at the target."""
    return trained_half(target, bit) / target


def step_near(table, code):
    """Largest ring step on either side of the code."""
    ring = table.ring_half
    sides = [abs(ring[code] - ring[code - 1])] if code > 0 else []
    if code < ring.size - 1:
        sides.append(abs(ring[code + 1] - ring[code]))
    return max(sides)


@dataclass(frozen=True)
class LaneState:
    """One lane after calibration, with the delays each side of the window is judged at."""
    code: int
    tau: float                  # mean of the four data delays at the code
    offset: float               # ring half-period less tau at the code
    step: float                 # largest ring step next to the code
    residual: float             # ring half-period at the code less the trained half-period
    allowance: float            # worst residual the calibration allows
    drift: float
    short: dict                 # data delays for the early side
    long: dict                  # data delays for the late side


def lane_state(table, code, target, drift, counts=2, bit=BIT):
    """Data delays at the worst residual: half the step, two counts and the lane's own offset.

    The ring trains to within the allowance of trained_half, and tau sits one offset below
    the ring. A realised residual larger than the allowance is taken in its place.
    """
    if not 0 <= code < table.codes.size:
        raise ModelError(f"code {code} is outside the line")
    delays = table.at(code)
    if not all(np.isfinite(delays[name]) for name in VARIANTS):
        raise ModelError(f"the line has no data delay at code {code} (a half-bit pulse is lost)")
    tau = float(np.mean([delays[name] for name in VARIANTS]))
    offset = delays["ring_half"] - tau
    step = step_near(table, code)
    residual = delays["ring_half"] - trained_half(target, bit)
    allowance = max(step / 2 + counts * count_step(target, bit), abs(residual))
    centre = trained_half(target, bit) - offset
    short = {name: delays[name] - tau + centre - allowance - drift.tau for name in VARIANTS}
    long = {name: delays[name] - tau + centre + allowance + drift.tau for name in VARIANTS}
    return LaneState(code, tau, offset, step, residual, allowance, drift.tau, short, long)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def lane_bits(bits, lanes=LANES, seed=1):
    """Random bits for every lane and for the two outer neighbours of the edge lanes."""
    rng = np.random.default_rng(seed)
    return rng.integers(0, 2, size=(lanes + 2, bits), dtype=np.int8)


@dataclass(frozen=True)
class Edges:
    times: np.ndarray
    rising: np.ndarray
    mid: np.ndarray


def lane_edges(beta, bits, left, right, ui=BIT / 2, jitter=0.0, rng=None):
    """Edges at the decoder input for one lane and its two neighbours' bits."""
    symbols = prbs.manchester(bits)
    neighbour_a = prbs.manchester(left)
    neighbour_b = prbs.manchester(right)
    boundaries = frontend.edge_boundaries(symbols, 4, symbols.size)
    times = frontend.edge_times(beta, symbols, neighbour_a, neighbour_b, boundaries, ui)
    if jitter > 0:
        times = times + rng.normal(0.0, jitter, times.size)
    rising = frontend.transitions(symbols)[boundaries] > 0
    # symbol 2k + 1 is the second half of bit k, so an edge into it is a mid-bit edge
    mid = boundaries % 2 == 1
    return Edges(times, rising, mid)


def arrivals(edges, delays, bit=BIT):
    return edges.times + margin.tau_of_edges(edges.times, edges.rising, delays, bit)


def lane_margins(edges, state, bit=BIT):
    """Noise-free worst early and late margins of one lane."""
    early = np.min(margin.early(edges.times, arrivals(edges, state.short, bit), edges.mid))
    late = np.min(margin.late(edges.times, arrivals(edges, state.long, bit), edges.mid))
    return float(early), float(late)


def lane_errors(edges, state, bit=BIT):
    """Edges decoded wrong, the early side at its short delays and the late side at its long."""
    short = arrivals(edges, state.short, bit)
    long = arrivals(edges, state.long, bit)
    wrong = np.zeros(edges.times.size, dtype=bool)
    index, value = margin.early_pairs(edges.times, short, edges.mid)
    wrong[index[value <= 0]] = True
    index, value = margin.late_pairs(edges.times, long, edges.mid)
    wrong[index[value <= 0]] = True
    return int(np.count_nonzero(wrong))


def budget(edges, state, target, bit=BIT):
    """Items that make up a lane's worst early and late margins, in seconds.

    Each side's items add up to its noise-free margin: the nominal window at 0.75 T, the
    trained tau's distance from 0.75 T, the residual allowance, drift, the line's distortion
    of the edge that sets the margin, and that edge's interval error at the decoder input.
    """
    ideal = TAU_SHARE * bit
    centre = trained_half(target, bit) - state.offset
    items = {}

    short = arrivals(edges, state.short, bit)
    index, value = margin.early_pairs(edges.times, short, edges.mid)
    worst = index[np.argmin(value)]
    interval = edges.times[worst] - edges.times[worst - 1]
    tau = short[worst - 1] - edges.times[worst - 1]
    items["early"] = {
        "window": ideal - bit / 2,
        "centre": centre - ideal,
        "residual": -state.allowance,
        "drift": -state.drift,
        "distortion": tau - (centre - state.allowance - state.drift),
        "interval": -(interval - bit / 2),
    }

    long = arrivals(edges, state.long, bit)
    index, value = margin.late_pairs(edges.times, long, edges.mid)
    pick = int(np.argmin(value))
    worst = index[pick]
    back = 1 if pick < index.size - (edges.times.size - 2) else 2
    interval = edges.times[worst] - edges.times[worst - back]
    nominal = np.rint(interval / (bit / 2)) * bit / 2
    tau = long[worst - back] - edges.times[worst - back]
    items["late"] = {
        "window": nominal - ideal,
        "centre": -(centre - ideal),
        "residual": -state.allowance,
        "drift": -state.drift,
        "distortion": -(tau - (centre + state.allowance + state.drift)),
        "interval": interval - nominal,
    }
    return items


# ------------------------------------------------------------------------------
# All lanes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LaneResult:
    early: float
    late: float
    errors: int
    bits: int
    budget: dict


def run_lanes(beta, states, bits, target, seed=1, jitter=margin.RANDOM_JITTER, bit=BIT):
    """Margins, their budgets and error counts of every lane over `bits` random bits each."""
    lanes = len(states)
    data = lane_bits(bits, lanes, seed)
    rng = np.random.default_rng(seed + 1000)
    results = []
    for lane, state in enumerate(states):
        # row 0 and row lanes + 1 are the outer neighbours
        own, left, right = data[lane + 1], data[lane], data[lane + 2]
        quiet = lane_edges(beta, own, left, right, bit / 2)
        early, late = lane_margins(quiet, state, bit)
        noisy = lane_edges(beta, own, left, right, bit / 2, jitter=jitter, rng=rng)
        results.append(LaneResult(early, late, lane_errors(noisy, state, bit), bits,
                                  budget(quiet, state, target, bit)))
    return results
