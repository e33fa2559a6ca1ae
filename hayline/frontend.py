# ==============================================================================
# frontend.py         edge timing fit at the decoder input
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hayline import eye, ngspice, prbs, waveform

TERMS = ("delay", "polarity", "history2", "history3", "history4", "polarity_history2",
         "neighbour_a", "neighbour_b")
WAVES = ("v(mr)", "v(padf)")
NEIGHBOUR_SEEDS = (0x15, 0x6A)    # the lane deck's neighbours, PRBS7
FIT_SEED = 7                      # the fit's own random bits, so the lane's PRBS7 is a pattern it never saw
DECODER = "decoder"
DECODER_INPUT = "m"
SUPPLIES = ("VDD", "VSS", "0")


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
# The decoder's input stage as rxbuf's load
# ------------------------------------------------------------------------------
# The whole extracted decoder as rxbuf's load cost about 97 % of the front end's run, because
# the line and flops behind m switch on every edge. Only the devices whose gates sit on m, with
# the devices channel-connected to them and every capacitor on their nets, load rxbuf. Nets
# those devices read but do not drive are held at the whole decoder's operating point.

@dataclass(frozen=True)
class InputStage:
    ports: list
    devices: list               # element lines kept as written
    capacitors: list            # (name, net, net, value), a net outside the stage taken to VSS
    ties: list                  # nets read by the stage that nothing in it drives
    open_ports: list            # ports on no transistor of the stage


def cell_lines(text, cell):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw.strip())
    ports, body, inside = None, [], False
    for row in joined:
        words = row.split()
        if not words or row.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise FrontEndError(f"no whole subcircuit {cell} in the netlist")


def flat(text, cell=DECODER):
    """True when `cell` instantiates no subcircuit defined in the netlist, as an extraction."""
    defined = {row.split()[1] for row in text.splitlines()
               if row.lower().startswith(".subckt") and len(row.split()) > 1}
    _, body = cell_lines(text, cell)
    return not any(word in defined for words in body if words[0][0].upper() == "X" for word in words[1:])


def input_stage(text, cell=DECODER, pin=DECODER_INPUT):
    """The devices of `cell` that `pin` drives, their channel-connected devices and the
    capacitors on their nets."""
    ports, body = cell_lines(text, cell)
    if pin not in ports:
        raise FrontEndError(f"{cell} has no port {pin}")
    transistors, capacitors, others = [], [], []
    for words in body:
        kind = words[0][0].upper()
        if kind == "X" and len(words) >= 6 and "fet" in words[5]:
            transistors.append(words)
        elif kind == "C" and len(words) >= 4:
            capacitors.append(words)
        elif kind == "X" and len(words) >= 4 and "cap" in words[3]:
            capacitors.append(words[:3] + [" ".join(words[3:])])
        elif kind in "XRC":
            others.append(words)
        else:
            raise FrontEndError(f"{cell}: element {' '.join(words)} is not read")

    by_channel = {}
    for index, words in enumerate(transistors):
        for net in (words[1], words[3]):
            by_channel.setdefault(net, set()).add(index)
    kept = {index for index, words in enumerate(transistors) if words[2] == pin}
    if not kept:
        raise FrontEndError(f"no transistor gate of {cell} sits on {pin}")
    todo = list(kept)
    while todo:
        words = transistors[todo.pop()]
        for net in (words[1], words[3]):
            if net in SUPPLIES:
                continue
            for index in by_channel[net] - kept:
                kept.add(index)
                todo.append(index)

    devices = [transistors[index] for index in sorted(kept)]
    driven = {net for words in devices for net in (words[1], words[3])} | set(ports) | set(SUPPLIES)
    nets = driven | {words[2] for words in devices} | {words[4] for words in devices}
    for words in others:
        if any(net in nets and net not in SUPPLIES for net in words[1:]):
            raise FrontEndError(f"{cell}: {words[0]} on the input stage is neither transistor nor capacitor")
    loads = []
    for words in capacitors:
        if words[1] in nets or words[2] in nets:
            ends = [net if net in nets else "VSS" for net in words[1:3]]
            if ends[0] != ends[1]:
                loads.append((words[0], ends[0], ends[1], words[3]))
    ties = sorted({net for words in devices for net in (words[2], words[4])} - driven)
    used = {net for words in devices for net in words[1:5]}
    open_ports = [port for port in ports if port not in used and port not in SUPPLIES]
    return InputStage(ports, [" ".join(words) for words in devices], loads, ties, open_ports)


def stage_subcircuit(stage, volts, name=f"{DECODER}_input"):
    """The input stage as a subcircuit with the decoder's ports, each tie at its level in volts."""
    missing = [net for net in stage.ties if net not in volts]
    if missing:
        raise FrontEndError(f"no operating-point level for {', '.join(missing)}")
    lines = [f".subckt {name} " + " ".join(stage.ports), *stage.devices]
    lines += [f"{label} {first} {second} {value}" for label, first, second, value in stage.capacitors]
    lines += [f"Vtie{index} {net} VSS {volts[net]:.6g}" for index, net in enumerate(stage.ties)]
    # a port on no transistor of the stage gets a DC path, so that no capacitor on it floats
    lines += [f"Ropen{index} {port} VSS 1G" for index, port in enumerate(stage.open_ports)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


LEVEL = re.compile(r"^\s*v\(xdec\.([^)\s]+)\)\s*=\s*([-+0-9.eE]+)\s*$")


def levels(log, nets):
    """Operating-point levels of the decoder's nets from ngspice's print lines."""
    found = {}
    for row in log.splitlines():
        match = LEVEL.match(row)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [net for net in nets if net.lower() not in found]
    if missing:
        raise FrontEndError(f"the operating point gave no level for {', '.join(missing)}")
    return {net: found[net.lower()] for net in nets}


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


def deck(env, run, victim, neighbours, channel, load=None, probe=None):
    """The front-end deck: a transient into the decoder's input stage in `load`, or with probe,
    the operating point of the whole decoder printing the levels of those nets."""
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
    ]
    if load is not None:
        lines += [f".include {load}", f"Xdec mr 0 0 0 0 vddl 0 q rclk ringdiv vddl 0 {DECODER}_input"]
    else:
        lines.append(f"Xdec mr 0 0 0 0 vddl 0 q rclk ringdiv vddl 0 {DECODER}")
    lines += [
        "Cwmr mr 0 10f",
        "Cq q 0 15f",
        "Crclk rclk 0 15f",
        "Cdiv ringdiv 0 5f",
        "",
        ".options klu",
    ]
    if probe is not None:
        lines += [".control", "op", *[f"print v(xdec.{net})" for net in probe], ".endc", ".end"]
    else:
        lines += [
            ".save " + " ".join(WAVES),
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
    text = Path(env.netlist).read_text()
    load = None
    # a schematic decoder is built of subcircuits, so it stays whole behind rxbuf
    if flat(text):
        stage = input_stage(text)
        found = {}
        if stage.ties:
            probe = deck(env, run, victim, neighbours, channel, probe=stage.ties)
            found = levels(ngspice.run(probe, folder / "front", "levels"), stage.ties)
        load = folder / "front" / f"{DECODER}_input.spice"
        load.parent.mkdir(parents=True, exist_ok=True)
        load.write_text(stage_subcircuit(stage, found))
    ngspice.run(deck(env, run, victim, neighbours, channel, load=load), folder / "front", "front")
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
