# ==============================================================================
# frontend.py         edge timing fit at the decoder input
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from hayline import eye, ngspice, prbs, waveform

TERMS = ("delay", "polarity", "history2", "history3", "history4", "polarity_history2",
         "neighbour_a", "neighbour_b")
WAVES = ("v(mr)", "v(padf)")
NEIGHBOUR_SEEDS = (0x15, 0x6A)    # the lane deck's neighbours, PRBS7
FIT_SEED = 7                      # the fit's own random bits, so the lane's PRBS7 is a pattern it never saw


class FrontEndError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    bit: float = 1e-9
    edge: float = 60e-12
    lead_bits: int = 20             # rxbuf's bias settles
    fit_bits: int = 96
    step: float = 20e-12

    @property
    def ui(self):
        return self.bit / 2

    @property
    def first_symbol(self):
        return 2 * self.bit

    @property
    def bits(self):
        return self.lead_bits + self.fit_bits + 2

    @property
    def window(self):
        start = self.first_symbol + self.lead_bits * self.bit
        return start, self.first_symbol + (self.bits - 1) * self.bit

    @property
    def stop(self):
        return self.first_symbol + self.bits * self.bit


@dataclass(frozen=True)
class Fit:
    beta: np.ndarray                # one coefficient per TERMS entry, seconds
    residual_rms: float
    residual_max: float
    edges: int


# ------------------------------------------------------------------------------
# Edge terms
# ------------------------------------------------------------------------------

def transitions(symbols):
    """+1 where symbol i rises from symbol i - 1, -1 where it falls, 0 where it holds."""
    symbols = np.asarray(symbols, dtype=np.int8)
    change = np.zeros(symbols.size, dtype=np.int8)
    change[1:] = symbols[1:] - symbols[:-1]
    return change


def columns(symbols, neighbour_a, neighbour_b, boundaries):
    """Regressors of the edges that start the symbols at `boundaries` (index of the new symbol).

    history k is +1 where symbol i - k equals the level the edge leaves, so a rising and a
    falling edge after the same run lengths get the same value. A neighbour term is +1 when
    that neighbour switches the same way at the same boundary, -1 the other way, 0 if it holds.
    """
    symbols = np.asarray(symbols, dtype=np.int8)
    boundaries = np.asarray(boundaries, dtype=int)
    if boundaries.size and boundaries.min() < 4:
        raise FrontEndError("an edge needs four symbols before it")
    polarity = transitions(symbols)[boundaries].astype(float)
    if np.any(polarity == 0):
        raise FrontEndError("a boundary without a transition has no edge")
    left = symbols[boundaries - 1]

    def history(k):
        return np.where(symbols[boundaries - k] == left, 1.0, -1.0)

    return [
        np.ones(boundaries.size),
        polarity,
        history(2),
        history(3),
        history(4),
        polarity * history(2),
        polarity * transitions(neighbour_a)[boundaries],
        polarity * transitions(neighbour_b)[boundaries],
    ]


def terms(symbols, neighbour_a, neighbour_b, boundaries):
    return np.column_stack(columns(symbols, neighbour_a, neighbour_b, boundaries))


def edge_boundaries(symbols, first, last):
    """Indices from first to last of the symbols that start with an edge."""
    change = transitions(symbols)
    index = np.arange(max(first, 4), min(last, len(symbols)))
    return index[change[index] != 0]


# ------------------------------------------------------------------------------
# Matching crossings to symbols
# ------------------------------------------------------------------------------

def assign(times, senses, symbols, ui, first_symbol):
    """Symbol index of each crossing, found by the whole-symbol delay that lines up every edge.

    The fractional delay comes from the crossings' circular mean phase. Whole symbols of
    delay are tried from 0 to 8; exactly one must put every crossing on an edge of its own
    sense and leave no edge between the first and last without a crossing.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 8:
        raise FrontEndError(f"{times.size} crossings at the decoder input, at least 8 needed")
    angle = 2 * np.pi * (times - first_symbol) / ui
    phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * ui
    if phase < 0:
        phase += ui
    change = transitions(symbols)
    base = np.rint((times - first_symbol - phase) / ui).astype(int)
    found = []
    for shift in range(9):
        index = base - shift
        if index.min() < 1 or index.max() >= len(symbols):
            continue
        expected = np.flatnonzero(change[index[0]:index[-1] + 1]) + index[0]
        if np.all(change[index] == senses) and np.array_equal(index, expected):
            found.append(index)
    if len(found) != 1:
        raise FrontEndError(f"{len(found)} whole-symbol delays line the crossings up with the symbols sent, "
                            "one needed")
    return found[0]


def fit(times, senses, symbols, neighbour_a, neighbour_b, ui, first_symbol):
    """Least-squares edge terms: crossing time less the ideal boundary time."""
    index = assign(times, senses, symbols, ui, first_symbol)
    keep = index >= 4
    index, times = index[keep], np.asarray(times)[keep]
    matrix = terms(symbols, neighbour_a, neighbour_b, index)
    deviation = times - (first_symbol + index * ui)
    if matrix.shape[0] < 3 * matrix.shape[1]:
        raise FrontEndError(f"{matrix.shape[0]} edges for {matrix.shape[1]} terms, too few to fit")
    beta, *_ = np.linalg.lstsq(matrix, deviation, rcond=None)
    residual = deviation - matrix @ beta
    return Fit(beta, float(np.sqrt(np.mean(residual ** 2))), float(np.max(np.abs(residual))), int(index.size))


def edge_times(beta, symbols, neighbour_a, neighbour_b, boundaries, ui):
    """Noise-free edge times from the fit, on a grid with symbol 0 at time 0."""
    times = boundaries * ui
    for coefficient, column in zip(beta, columns(symbols, neighbour_a, neighbour_b, boundaries)):
        times = times + coefficient * column
    return times


def eye_opening(times, ui):
    """ui less the spread of edge times about the ui grid (as eye.eye_width reads a trace)."""
    angle = 2 * np.pi * np.asarray(times) / ui
    phase = np.angle(np.mean(np.exp(1j * angle)))
    offset = (angle - phase + np.pi) % (2 * np.pi) - np.pi
    return float(ui - np.ptp(offset) * ui / (2 * np.pi))


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def source(name, node, symbols, run, vdd):
    pairs = prbs.pwl(symbols, run.ui, run.first_symbol, run.edge, 0.0, vdd)
    return f"V{name} {name}_src 0 pwl({pairs})\nR{name} {name}_src {node} 50\n"


def neighbour(name, source_text):
    """A neighbouring lane from its source to its far termination, on its own supply."""
    return [
        source_text,
        f"X{name}drv {name}m_in {name}n vddn 0 txdrv",
        f"X{name}padn {name}n vddn 0 pad",
        f"X{name}padf {name}f vddn 0 pad",
        f"X{name}term {name}f vddn 0 term",
    ]


def deck(env, run, victim, neighbours, channel):
    lines = [
        f"hayline front end at {env.corner}",
        f".include {env.header}",
        f".include {env.netlist}",
        f".include {channel}",
        f"Vlane vddl 0 {env.vdd:g}",
        f"Vnbr vddn 0 {env.vdd:g}",
        "",
        "* ---- victim: bench source into txdrv ----",
        source("m", "m", victim, run, env.vdd),
        "Xdrv m padn vddl 0 txdrv",
        "Xpadn padn vddl 0 pad",
        "Xch padn padf an af bn bf 0 channel",
    ]
    for name, symbols in zip(("a", "b"), neighbours):
        lines += neighbour(name, source(f"{name}m", f"{name}m_in", symbols, run, env.vdd))
    lines += [
        "",
        "* ---- receiver, loaded by the decoder in data mode ----",
        "Xpadf padf vddl 0 pad",
        "Xterm padf vddl 0 term",
        "Xbuf padf mr vddl 0 rxbuf",
        "Xdec mr 0 0 0 0 vddl 0 q rclk ringdiv vddl 0 decoder",
        "Cwmr mr 0 10f",
        "Cq q 0 15f",
        "Crclk rclk 0 15f",
        "Cdiv ringdiv 0 5f",
        "",
        ".options klu",
        f".tran {run.step * 1e12:g}p {run.stop * 1e12:.0f}p",
        ".control",
        "run",
        "wrdata front.txt " + " ".join(WAVES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def patterns(run):
    """Victim and neighbour symbols of the fit, from fixed-seed random bits."""
    bits = np.random.default_rng(FIT_SEED).integers(0, 2, size=(3, run.bits), dtype=np.int8)
    victim, *neighbours = [prbs.manchester(row) for row in bits]
    return victim, neighbours


def characterise(env, folder, channel, run=Run()):
    """Run the front end at the corner and fit its edge terms; also return the check figures."""
    victim, neighbours = patterns(run)
    ngspice.run(deck(env, run, victim, neighbours, channel), folder / "front", "front")
    wave = waveform.read_wrdata(folder / "front" / "front.txt", WAVES)
    start, stop = run.window
    times, senses = eye.crossings(wave["time"], wave["v(mr)"], env.vdd / 2, start, stop)
    result = fit(times, senses, victim, *neighbours, run.ui, run.first_symbol)

    index = assign(times, senses, victim, run.ui, run.first_symbol)
    predicted = edge_times(result.beta, victim, *neighbours, index[index >= 4], run.ui)
    checks = {
        "eye_run": eye.eye_width(wave["time"], wave["v(mr)"], env.vdd / 2, run.ui, start, stop),
        "eye_fit": eye_opening(predicted, run.ui),
    }
    return result, checks
