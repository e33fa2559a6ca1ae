# ==============================================================================
# model.py            bit-by-bit model of the 16 lanes
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from hayline import frontend, margin, prbs
from hayline.line import DELAYS, VARIANTS, LineTable

LANES = 16
BIT = 1e-9
TAU_SHARE = margin.TAU_SHARE
WINDOW_BITS = 128               # a calibration window counts 2 x 4096 T / 64 ring half-periods
WCLK_BITS = 16

# Target offset at tt, extracted decoder. The reset value of 169 was set from the ring offset
# alone, before the flops' decision point was counted, so the flop centre stays 0 until the
# reset value is set again from bench aperture's tt figures; a test ties the two together.
RING_OFFSET_TT = 5.5e-12        # ring half-period less tau (decoder_tb)
FLOP_CENTRE_TT = 0.0            # mean of the two flops' (setup - hold) / 2 (aperture)

# Drift between good calibrations: 5 C and 30 mV over the default longest interval, the
# recal period of 2^16 wclk plus the grant and calibration time-outs.
DRIFT_TEMP = 5.0                # C
DRIFT_SUPPLY = 0.03             # V
DRIFT_INTERVAL = 65536 + 2048 + 4096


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
    distortion: float           # each variant's delay about their mean, s
    samples: int


@dataclass(frozen=True)
class Drift:
    """Slopes of the four data delays at the trained code, and the interval they act over."""
    temperature: dict           # s per C, each delay
    supply: dict                # s for 30 mV, each delay, the larger of the two directions
    interval: int               # longest wclk between two good calibrations

    @property
    def share(self):
        """The interval against the one the 5 C and 30 mV are stated for."""
        return self.interval / DRIFT_INTERVAL

    @property
    def delays(self):
        """Drift of each data delay over the interval, either way."""
        return {name: (abs(self.temperature[name]) * DRIFT_TEMP + abs(self.supply[name])) * self.share
                for name in DELAYS}


def drift_from_runs(cold, hot, low, centre, high, temperatures, interval):
    """Per-delay slopes from data delays at both temperature ends and at VDD less and more 30 mV."""
    span = temperatures[1] - temperatures[0]
    temperature, supply = {}, {}
    for name in DELAYS:
        values = [cold[name], hot[name], low[name], centre[name], high[name]]
        if not all(np.isfinite(value) for value in values):
            raise ModelError(f"a drift run gave no {name} delay at the trained code")
        temperature[name] = (hot[name] - cold[name]) / span
        supply[name] = max(centre[name] - low[name], high[name] - centre[name], key=abs)
    return Drift(temperature, supply, interval)


@dataclass(frozen=True)
class Sample:
    """One run of the line near the trained code: every data delay at that code, and the ring
    half-period there and at the codes either side of it."""
    delays: dict
    ring_half: np.ndarray

    @property
    def tau(self):
        return float(np.mean([self.delays[name][0] for name in VARIANTS]))

    @property
    def offset(self):
        return float(self.ring_half[1]) - self.tau


def mismatch_from_samples(pairs):
    """Draw sizes from mismatch samples, each against the nominal line at its own temperature
    (pairs of nominal and sample)."""
    if len(pairs) < 2:
        raise ModelError("mismatch needs at least two samples")
    gains, steps, offsets, distortions = [], [], [], []
    for nominal, sample in pairs:
        for run in (nominal, sample):
            if np.asarray(run.ring_half).size != 3 or not np.all(np.isfinite(run.ring_half)):
                raise ModelError("a mismatch run gave no ring half-period at one of its three codes")
            if not all(np.isfinite(run.delays[name][0]) for name in VARIANTS):
                raise ModelError("a mismatch run lost a pulse at the trained code")
        gains.append(sample.tau / nominal.tau - 1)
        for k in (0, 1):
            steps.append((sample.ring_half[k + 1] - sample.ring_half[k]) - (nominal.ring_half[k + 1] - nominal.ring_half[k]))
        offsets.append(sample.offset - nominal.offset)
        for name in VARIANTS:
            distortions.append((sample.delays[name][0] - sample.tau) - (nominal.delays[name][0] - nominal.tau))

    def rms(values):
        return float(np.sqrt(np.mean(np.square(values))))

    return Mismatch(rms(gains), rms(steps), rms(offsets), rms(distortions), len(pairs))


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
        delays = {name: nominal.delays[name] * (1 + gain) + walk + extra
                  for name, extra in zip(VARIANTS, distortion)}
        ring = nominal.ring_half * (1 + gain) + walk + offset
        tables.append(LineTable(nominal.codes, delays, ring))
    return tables


# ------------------------------------------------------------------------------
# Calibration residual
# ------------------------------------------------------------------------------

def target_offset(ring_offset=RING_OFFSET_TT, flop_centre=FLOP_CENTRE_TT):
    """Ring half-period less the mean decision point, which the target sets to 0.75 T."""
    return ring_offset - flop_centre


def rate_target(bit, offset=None):
    """Target count that puts the mean of the two decision points at 0.75 T."""
    offset = target_offset() if offset is None else offset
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
    """One lane after calibration."""
    code: int
    tau: float                  # mean of the data delays at the code
    offset: float               # ring half-period less tau at the code
    step: float                 # largest ring step next to the code
    residual: float             # ring half-period at the code less the trained half-period
    allowance: float            # worst residual the calibration allows
    trained: margin.Trained


def lane_state(table, code, target, drift, counts=2, bit=BIT):
    """The lane's trained line at the worst residual: half the step, two counts and the lane's
    own offset. A realised residual larger than the allowance is taken in its place."""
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
    trained = margin.Trained(centre=trained_half(target, bit) - offset, residual=allowance, drift=drift.delays,
                             shape={name: delays[name] - tau for name in VARIANTS})
    return LaneState(code, tau, offset, step, residual, allowance, trained)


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


def lane_errors(edges, state, aperture, bit=BIT):
    """Edges decoded wrong, the early side at its short delays and the late side at its long."""
    short = margin.arrivals(edges.times, edges.rising, state.trained.delays(-1), bit)
    long = margin.arrivals(edges.times, edges.rising, state.trained.delays(+1), bit)
    wrong = np.zeros(edges.times.size, dtype=bool)
    index, value = margin.early_pairs(edges.times, short, edges.mid, aperture.hold(edges.rising))
    wrong[index[value <= 0]] = True
    index, value, _ = margin.late_pairs(edges.times, long, edges.mid, aperture.setup(edges.rising))
    wrong[index[value <= 0]] = True
    return int(np.count_nonzero(wrong))


# ------------------------------------------------------------------------------
# All lanes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LaneResult:
    early: float                # margin at 1e-12, s
    late: float
    early_items: dict
    late_items: dict
    errors: int
    bits: int


def run_lanes(beta, states, bits, aperture, seed=1, jitter=margin.RANDOM_JITTER, bit=BIT):
    """Margins, their items and error counts of every lane over `bits` random bits each."""
    lanes = len(states)
    data = lane_bits(bits, lanes, seed)
    rng = np.random.default_rng(seed + 1000)
    results = []
    for lane, state in enumerate(states):
        # row 0 and row lanes + 1 are the outer neighbours
        own, left, right = data[lane + 1], data[lane], data[lane + 2]
        quiet = lane_edges(beta, own, left, right, bit / 2)
        early, _ = margin.early_items(quiet.times, quiet.rising, quiet.mid, state.trained, aperture, bit, jitter)
        late, _ = margin.late_items(quiet.times, quiet.rising, quiet.mid, state.trained, aperture, bit, jitter)
        noisy = lane_edges(beta, own, left, right, bit / 2, jitter=jitter, rng=rng)
        results.append(LaneResult(margin.side(early, bit), margin.side(late, bit), early, late,
                                  lane_errors(noisy, state, aperture, bit), bits))
    return results
