# ==============================================================================
# line.py             delay-line tables from decoder-alone decks
# ==============================================================================

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from hayline import eye, ngspice, waveform

CODES = 32
BIT = 1e-9
EDGE = 60e-12
SETTLE = 1.0e-9                 # code change to the window's first m edge
PATTERN = (1, 0, 1, 0, 1, 0)
PULSE_BITS = (1.0, 1.0, 0.5, 0.5, 1.0)
RING_SKIP = 2                   # md half-periods after a code change before the average
RING_AVERAGE = 2                # md half-periods averaged at each code, one whole period
TAU_MAX = 1.8e-9                # longest delay a data window leaves room for
WAVES = ("v(m)", "v(xdut.md)")

# The print step caps ngspice's time step. At 50 ps the data delays read 6 to 9 ps long against
# a 5 ps step and the ring 10 ps long against 10 ps (tt, schematic); 20 ps keeps both within 3 ps.
STEP = 20e-12

# Edge k of a window's pattern and the delay it measures. Edge 0 follows the long low
# between windows and measures nothing. The names give the pulse before the edge at 1 Gb/s;
# at another rate the pulses are half a bit and a whole bit.
VARIANTS = {
    "fall1000": (1, 5),
    "rise1000": (2,),
    "fall500": (3,),
    "rise500": (4,),
}


class LineError(RuntimeError):
    pass


@dataclass
class LineTable:
    """tau of the four data edges and the ring half-period, over codes, in seconds."""
    codes: np.ndarray
    rise500: np.ndarray
    rise1000: np.ndarray
    fall500: np.ndarray
    fall1000: np.ndarray
    ring_half: np.ndarray = None

    @property
    def tau(self):
        return (self.rise500 + self.rise1000 + self.fall500 + self.fall1000) / 4

    @property
    def offset(self):
        return self.ring_half - self.tau

    def at(self, code):
        index = int(np.flatnonzero(self.codes == code)[0])
        return {name: float(getattr(self, name)[index])
                for name in ("rise500", "rise1000", "fall500", "fall1000", "ring_half")
                if getattr(self, name) is not None}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

BENCH_INVERTER = """\
.subckt bench_inv a y VDD VSS wn=1 wp=2
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bench_inv
"""


def pulses(bit):
    return [share * bit for share in PULSE_BITS]


def data_window(tau_max, bit=BIT):
    """Length of one code's data window for a line no slower than tau_max."""
    return SETTLE + sum(pulses(bit)) + tau_max + 0.2e-9


def ring_window(half_period):
    return (RING_SKIP + RING_AVERAGE + 2) * half_period + 0.3e-9


def code_sources(schedule, vdd):
    """Five code pins, each a 50 ohm source stepping at the window starts."""
    lines = []
    for bit in range(5):
        points = []
        previous = None
        for start, code in schedule:
            level = vdd * ((code >> bit) & 1)
            if previous is None:
                points.append((0.0, level))
            elif level != previous:
                points += [(start, previous), (start + EDGE, level)]
            previous = level
        text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        lines.append(f"Vc{bit} c{bit}s 0 pwl({text})")
        lines.append(f"Rc{bit} c{bit}s c{bit} 50")
    return lines


def m_source(windows, vdd, bit=BIT):
    """m's bench source: in each data window the pattern's pulses after SETTLE."""
    widths = pulses(bit)
    points = [(0.0, 0.0)]
    for start in windows:
        t = start + SETTLE
        level = 0
        for k, new in enumerate(PATTERN):
            points += [(t, vdd * level), (t + EDGE, vdd * new)]
            level = new
            if k < len(widths):
                t += widths[k]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"Vsrc src 0 pwl({text})"


def deck(header, netlist, vdd, data, ring, ring_start, stop, title, bit=BIT):
    """One decoder-alone deck: data windows (start, code), then ring windows (start, code)."""
    schedule = list(data) + list(ring)
    cal = "Vcal cals 0 0"
    if ring:
        cal = (f"Vcal cals 0 pwl(0 0 {ring_start:.6e} 0 {ring_start + EDGE:.6e} {vdd:g})")
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        BENCH_INVERTER,
        f"Vdd VDD 0 {vdd:g}",
        "",
        "* ---- m: 50 ohm source and an inverter pair like rxbuf's output stage ----",
        m_source([start for start, _ in data], vdd, bit),
        "Rsrc src drv 50",
        "Xdrv1 drv drvb VDD 0 bench_inv wn=1 wp=2",
        "Xdrv2 drvb m VDD 0 bench_inv wn=3 wp=6",
        "",
        "* ---- code and cal ----",
        *code_sources(schedule, vdd),
        cal,
        "Rcal cals cal 50",
        "",
        "* ---- decoder, outputs loaded as des4 loads them ----",
        "Xdut m c0 c1 c2 c3 c4 cal q rclk ringdiv VDD 0 decoder",
        "Cq q 0 15f",
        "Crclk rclk 0 15f",
        "Cdiv ringdiv 0 5f",
        "",
        ".options klu",
        f".tran {STEP * 1e12:g}p {stop:.6e}",
        ".control",
        "run",
        "wrdata line.txt " + " ".join(WAVES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading the waves
# ------------------------------------------------------------------------------

def data_delays(time, m, md, vdd, windows):
    """The four data delays at each window, from m and md crossings.

    md is the complement of m delayed, so the k-th md edge of a window is the k-th m edge
    with the other sense. A window whose md lost a pulse gives NaN.
    """
    result = {name: [] for name in VARIANTS}
    for start, stop in windows:
        tm, sm = eye.crossings(time, m, vdd / 2, start, stop)
        td, sd = eye.crossings(time, md, vdd / 2, start, stop)
        if tm.size != len(PATTERN):
            raise LineError(f"window at {start:.4g} s: {tm.size} m edges, {len(PATTERN)} needed")
        if td.size != len(PATTERN):
            # a half-bit pulse swallowed by a long line leaves these delays undefined
            for name in VARIANTS:
                result[name].append(np.nan)
            continue
        if np.any(sm != -sd):
            raise LineError(f"window at {start:.4g} s: md is not the complement of m")
        delay = td - tm
        if np.any(delay <= 0):
            raise LineError(f"window at {start:.4g} s: an md edge comes before its m edge")
        for name, edges in VARIANTS.items():
            result[name].append(float(np.mean(delay[list(edges)])))
    return {name: np.array(values) for name, values in result.items()}


def ring_halves(time, md, vdd, windows):
    """Mean md half-period in each ring window, after the first RING_SKIP edges."""
    halves = []
    for start, stop in windows:
        times, _ = eye.crossings(time, md, vdd / 2, start, stop)
        needed = RING_SKIP + RING_AVERAGE + 1
        if times.size < needed:
            raise LineError(f"ring window at {start:.4g} s: {times.size} md edges, {needed} needed")
        used = times[RING_SKIP:needed]
        halves.append((used[-1] - used[0]) / RING_AVERAGE)
    return np.array(halves)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def header_variant(header, folder, name, temp=None, mismatch_seed=None):
    """A copy of the corner's header at another temperature or with mismatch on."""
    text = header.read_text()
    if temp is not None:
        text, count = re.subn(r"(?mi)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise LineError(f"{header} holds {count} .temp lines, one expected")
    if mismatch_seed is not None:
        text, count = re.subn(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
        if count != 1:
            raise LineError(f"{header} sets no MC_MM_SWITCH, so no mismatch sample can be drawn")
        text, count = re.subn(r"(?mi)^\.option\s+seed\s*=\s*\S+", f".option seed={mismatch_seed}", text)
        if count == 0:
            text += f".option seed={mismatch_seed}\n"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def plan(data_codes, ring_codes, tau_max, ring_guess, bit=BIT):
    """Window starts (start, code) of the data run and then the ring run."""
    data, t = [], 0.5e-9
    width = data_window(tau_max, bit)
    for code in data_codes:
        data.append((t, code))
        t += width
    ring, ring_start = [], t
    if ring_codes:
        t += 3e-9            # settle detector, then the ring closes
        for code in ring_codes:
            ring.append((t, code))
            t += ring_window(ring_guess[code])
    return data, width, ring, ring_start, t


def run(env, folder, name, data_codes, ring_codes=(), ring_guess=None, tau_max=TAU_MAX, header=None,
        vdd=None, bit=BIT, parts=1):
    """Run one decoder-alone deck; return the data delays after pulses of half a bit and a
    bit, and the ring half-periods, by code.

    parts > 1 splits the codes into that many decks of consecutive codes, run side by side.
    Each window starts from the line at rest, so a deck's first code reads as it does after
    another code's window.
    """
    if parts > 1:
        return run_parts(env, folder, name, list(data_codes), list(ring_codes), ring_guess, tau_max,
                         header, vdd, bit, parts)
    header = header or env.header
    vdd = env.vdd if vdd is None else vdd
    data, width, ring, ring_start, stop = plan(data_codes, ring_codes, tau_max, ring_guess, bit)
    text = deck(header, env.netlist, vdd, data, ring, ring_start, stop,
                f"hayline delay line {name} at {env.corner}", bit)
    ngspice.run(text, folder / name, name)
    wave = waveform.read_wrdata(folder / name / "line.txt", WAVES)
    time = wave["time"]

    windows = [(start, start + width) for start, _ in data]
    result = {"delays": data_delays(time, wave["v(m)"], wave["v(xdut.md)"], vdd, windows), "ring_half": None}
    if ring:
        ends = [start for start, _ in ring[1:]] + [stop]
        spans = list(zip([start for start, _ in ring], ends))
        result["ring_half"] = ring_halves(time, wave["v(xdut.md)"], vdd, spans)
    return result


def run_parts(env, folder, name, data_codes, ring_codes, ring_guess, tau_max, header, vdd, bit, parts):
    def split(codes):
        size = -(-len(codes) // parts)
        return [codes[i * size:(i + 1) * size] for i in range(parts)]

    pieces = [(data, ring) for data, ring in zip(split(data_codes), split(ring_codes)) if data or ring]
    with ThreadPoolExecutor(max_workers=len(pieces)) as pool:
        runs = [pool.submit(run, env, folder, f"{name}{index}", data, ring, ring_guess, tau_max, header, vdd, bit)
                for index, (data, ring) in enumerate(pieces)]
        results = [job.result() for job in runs]
    delays = {variant: np.concatenate([result["delays"][variant] for result in results])
              for variant in VARIANTS}
    ring_half = None
    if ring_codes:
        ring_half = np.concatenate([result["ring_half"] for result in results
                                    if result["ring_half"] is not None])
    return {"delays": delays, "ring_half": ring_half}


def table(codes, delays, ring_half=None):
    return LineTable(np.asarray(codes), delays["rise500"], delays["rise1000"], delays["fall500"],
                     delays["fall1000"], ring_half)


def expected_half(table):
    """Ring half-period to plan windows for: the slowest data delay with room to spare.

    A code that lost its half-bit pulse is slower than every code that kept it, so it is planned
    for the slowest finite delay, or for the straight line through the finite codes beyond the
    last of them, whichever is longer. Interpolating between neighbours would plan a line whose
    codes are out of order for a ring far faster than its own.
    """
    slowest = np.fmax(np.fmax(table.rise1000, table.fall1000), np.fmax(table.rise500, table.fall500))
    good = np.flatnonzero(np.isfinite(slowest))
    if good.size < 2:
        raise LineError("fewer than two codes gave data delays")
    slope = max((slowest[good[-1]] - slowest[good[0]]) / (good[-1] - good[0]), 0.0)
    index = np.arange(slowest.size)
    lost = ~np.isfinite(slowest)
    extended = slowest[good[-1]] + slope * np.maximum(index - good[-1], 0)
    filled = np.where(lost, np.maximum(extended, np.max(slowest[good])), slowest)
    return {int(code): 1.05 * value + 20e-12 for code, value in zip(table.codes, filled)}
