# ==============================================================================
# line.py             delay-line tables from decoder-alone decks
# ==============================================================================

import re
from dataclasses import dataclass

import numpy as np

from hayline import eye, ngspice, waveform

CODES = 32
BIT = 1e-9
EDGE = 60e-12                   # code and cal sources
M_EDGE = 80e-12                 # m's source ramp; rxbuf's output stage then swings m 20 to 80 % in 30 to 35 ps
SETTLE = 0.5e-9                 # code change to the window's first m edge; edges 0 and 1 measure nothing
RING_SKIP = 2                   # md half-periods after a code change before the average
RING_AVERAGE = 2                # md half-periods averaged at each code, one whole period
TAU_MAX = 1.8e-9                # longest delay a data window leaves room for
WAVES = ("v(m)", "v(xdut.md)")

# The print step caps ngspice's time step. At 50 ps the data delays read 6 to 9 ps long against
# a 5 ps step and the ring 10 ps long against 10 ps (tt, schematic); 20 ps keeps both within 3 ps.
STEP = 20e-12

# m's pulses in a data window, in bits. Edge 0 rises after the long low between windows, and
# every edge from edge 2 on follows two pulses. The order puts each polarity after each pair of
# half-bit and whole-bit pulses exactly once, and the whole-bit pulses all start on odd
# half-bits, as Manchester data's mid-bit to mid-bit pulses do.
PULSE_BITS = (0.5, 1.0, 0.5, 0.5, 1.0, 1.0, 1.0, 0.5, 0.5)
PATTERN = tuple((k + 1) % 2 for k in range(len(PULSE_BITS) + 1))

# The four data delays, by polarity and the pulse before the edge, and their variants by the
# pulse before that. The names give the pulses at 1 Gb/s; at another rate they are half a bit
# and a whole bit.
DELAYS = ("rise500", "rise1000", "fall500", "fall1000")
HISTORY = (500, 1000)


def pulse_name(bits):
    return HISTORY[int(bits >= 1.0)]


def variant_edges():
    """Edge index in a window of each variant, named delay_pulse-before-that."""
    found = {}
    for k in range(2, len(PATTERN)):
        polarity = "rise" if PATTERN[k] else "fall"
        name = f"{polarity}{pulse_name(PULSE_BITS[k - 1])}_{pulse_name(PULSE_BITS[k - 2])}"
        found.setdefault(name, []).append(k)
    return found


VARIANTS = variant_edges()


def group(variant):
    """The data delay a variant belongs to."""
    return variant.split("_")[0]


class LineError(RuntimeError):
    pass


@dataclass
class LineTable:
    """Each variant's data delay and the ring half-period, over codes, in seconds."""
    codes: np.ndarray
    delays: dict
    ring_half: np.ndarray = None

    @property
    def tau(self):
        return np.mean([self.delays[name] for name in VARIANTS], axis=0)

    @property
    def offset(self):
        return self.ring_half - self.tau

    def delay(self, name):
        """One of the four data delays, the mean of its variants."""
        return np.mean([self.delays[variant] for variant in VARIANTS if group(variant) == name], axis=0)

    def at(self, code):
        index = int(np.flatnonzero(self.codes == code)[0])
        found = {name: float(self.delays[name][index]) for name in VARIANTS}
        if self.ring_half is not None:
            found["ring_half"] = float(self.ring_half[index])
        return found


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

BENCH_RXOUT = """\
.subckt bench_rxout a y VDD VSS
XM3 z a VSS VSS sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58  ps=3.58
XM4 z a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=0.35 ad=1.25 as=1.25 pd=9.18  ps=9.18
XM5 y z VSS VSS sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM6 y z VDD VDD sky130_fd_pr__pfet_01v8     w=14  l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
Cwz z VSS 1f
.ends bench_rxout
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
            points += [(t, vdd * level), (t + M_EDGE, vdd * new)]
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
        BENCH_RXOUT,
        f"Vdd VDD 0 {vdd:g}",
        "",
        "* ---- m: 50 ohm source and rxbuf's two restoring stages, device for device ----",
        m_source([start for start, _ in data], vdd, bit),
        "Rsrc src drv 50",
        "Xrx drv m VDD 0 bench_rxout",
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
        ".save " + " ".join(WAVES),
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
    """Each variant's data delay at each window, from m and md crossings.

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
        vdd=None, bit=BIT):
    """Run one decoder-alone deck; return each variant's data delay and the ring half-periods,
    by code. Each window starts from the line at rest, so the codes can be split over decks
    run side by side.
    """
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


def table(codes, delays, ring_half=None):
    return LineTable(np.asarray(codes), {name: np.asarray(delays[name]) for name in VARIANTS}, ring_half)


def planned_half(table, measured, spare=1.1):
    """Ring half-periods to plan for where only the measured codes have data delays. A measured
    code is planned as expected_half plans it, lost pulse included, and every other code from a
    straight line between its measured neighbours, with room to spare for uneven steps."""
    known = expected_half(LineTable(np.asarray(measured), {name: np.asarray(table.delays[name])[measured]
                                                           for name in VARIANTS}))
    points = np.array(sorted(known))
    values = np.array([known[code] for code in points])
    return {int(code): known[int(code)] if int(code) in known else spare * float(np.interp(code, points, values))
            for code in table.codes}


def expected_half(table):
    """Ring half-period to plan windows for: the slowest data delay with room to spare.

    A code that lost its half-bit pulse is slower than every code that kept it, so it is planned
    for the slowest finite delay, or for the straight line through the finite codes beyond the
    last of them, whichever is longer. Interpolating between neighbours would plan a line whose
    codes are out of order for a ring far faster than its own.
    """
    slowest = np.max([table.delays[name] for name in VARIANTS], axis=0)
    slowest = np.where(np.all([np.isfinite(table.delays[name]) for name in VARIANTS], axis=0), slowest, np.nan)
    good = np.flatnonzero(np.isfinite(slowest))
    if good.size < 2:
        raise LineError("fewer than two codes gave data delays")
    codes = np.asarray(table.codes)
    slope = max((slowest[good[-1]] - slowest[good[0]]) / (codes[good[-1]] - codes[good[0]]), 0.0)
    lost = ~np.isfinite(slowest)
    extended = slowest[good[-1]] + slope * np.maximum(codes - codes[good[-1]], 0)
    filled = np.where(lost, np.maximum(extended, np.max(slowest[good])), slowest)
    return {int(code): 1.05 * value + 20e-12 for code, value in zip(table.codes, filled)}
