# ==============================================================================
# lane.py             block runs, 16-lane model and the lane deck
# ==============================================================================

import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from hayline import bits as bitcheck
from hayline import energy, eye, frontend, intervals, jitter, line, margin, model, ngspice, prbs, waveform

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
STDCELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__clkinv_1")
STDCELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WAVES = ("v(padf)", "v(mr)", "v(rclk)", "v(rxclk)", "v(rw0)", "v(rw1)", "v(rw2)", "v(rw3)",
         "i(vlane)", "v(m)", "v(q)", "v(xdec.md)")
BENCHES = ("model", "lane", "lane_fast")
LANE_BITS = {"lane": 1e-9, "lane_fast": 0.8e-9}   # bit period of each lane bench
CHANNEL = ROOT / "channel" / "channel.spice"
TEMPERATURE_ENDS = (-40.0, 105.0)
# ten mismatch draws of the bench's own, five at each temperature end
MISMATCH_SEEDS = tuple(range(11, 21))
MISMATCH_TEMPERATURES = TEMPERATURE_ENDS * 5
WORKERS = 4                     # ngspice runs at a time, one thread each; HAYLINE_WORKERS sets another
LINE_PARTS = 2                  # decks the nominal ring's 32 codes are split into
BAND = 3                        # codes each side of the one nearest 0.75 T with every data delay
SPAN = (0, 8, 16, 31)           # codes that place the band; a long line loses half-bit pulses at the top
RING_EVERY = 4                  # the ring runs at every fourth code and about the band
APERTURE_FIGURES = ("setup_set_rise_ps", "hold_set_rise_ps", "setup_clear_fall_ps", "hold_clear_fall_ps")
MODEL_BITS = 20000              # bits a lane; HAYLINE_MODEL_BITS raises it for long runs
MODEL_SEED = 1


class LaneError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    """Bench timing of the lane deck at one bit period.

    The clock phases are fixed fractions of the bit. Only the cell delays from a ck1g source
    edge to m (clkbuf and menc) and from ck250 to the ck500 mux's input are taken as absolute.
    """
    bit: float = 1e-9               # bit period
    edge: float = 60e-12            # bench source edges, 0-100 %
    source_ohm: float = 50.0
    encoder_delay: float = 0.24e-9  # ck1g source edge to the symbol's edge at m, clkbuf and menc
    mux_delay: float = 0.1e-9       # ck250 to the new bit at ser4's ck250 muxes
    lead_bits: int = 24             # settling of rxbuf bias, decoder and des4 before compare
    compare_bits: int = 132         # bits compared once the settling bits are past
    step: float = 20e-12            # transient print step (also the largest step ngspice takes)

    @property
    def ck1g_delay(self):
        """A serial bit starts on every rising edge of ck1g at its source."""
        return self.bit

    @property
    def ck250_delay(self):
        """Launch edge of the TX flops; ser4 captures on the fall."""
        return 1.5 * self.bit

    @property
    def ck500_delay(self):
        """A quarter period after ck250, so the ck250 muxes are read mid-bit."""
        return self.ck250_delay + self.bit / 2 + self.mux_delay

    @property
    def word_delay(self):
        """Words change on the ck250 fall before their launch edge."""
        return -self.bit / 2

    @property
    def first_symbol(self):
        """Bit 0 (d0 of word 0) at m, from the ck1g source edge of the seventh bit."""
        return 7 * self.bit + self.encoder_delay

    @property
    def reset_release(self):
        """des4 rst falls here."""
        return 22 * self.bit

    @property
    def words(self):
        return (self.lead_bits + self.compare_bits) // 4 + 3

    @property
    def window(self):
        """Start and end of the measured stretch: after the settling bits, short of the run's end."""
        return self.first_symbol + self.lead_bits * self.bit, self.stop - 2 * self.bit

    @property
    def stop(self):
        return self.first_symbol + (4 * self.words - 2) * self.bit


@dataclass(frozen=True)
class Environment:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float


def environment():
    def need(name):
        value = os.environ.get(name)
        if not value:
            raise LaneError(f"${name} is not set; run the lane through signoff or set it by hand")
        return value

    header = Path(need("SIGNOFF_HEADER"))
    netlist = Path(need("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise LaneError(f"{path} does not exist")
    corner = need("SIGNOFF_CORNER")
    if corner not in CORNERS:
        raise LaneError(f"unknown corner {corner!r}; expected one of {', '.join(CORNERS)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    try:
        vdd = float(need("SIGNOFF_VDD"))
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    except ValueError as error:
        raise LaneError(f"bad supply or temperature: {error}") from error
    return Environment(header, netlist, folder, corner, vdd, temp)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def kit_cells(folder):
    """Copy the few kit standard cells the lane needs into the run folder."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL_LIBRARY
    if not library.is_file():
        raise LaneError(f"kit standard-cell SPICE not found at {library}")
    wanted, keep, text = set(STDCELLS), False, []
    for line in library.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in wanted:
            keep = True
            wanted.discard(words[1])
        if keep:
            text.append(line)
            if words and words[0].lower() == ".ends":
                keep = False
    if wanted:
        raise LaneError(f"kit standard cells missing from {library}: {sorted(wanted)}")
    path = folder / "stdcells.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def body_of(deck_path):
    """A bench deck without its title line and with $VARS expanded."""
    if not deck_path.is_file():
        raise LaneError(f"{deck_path} does not exist")
    lines = deck_path.read_text().splitlines()[1:]
    return "\n".join(os.path.expandvars(line) for line in lines) + "\n"


def pwl(name, node, values, timing, delay, low, high, period):
    """A 50 ohm bench source stepping through 0/1 values every period."""
    pairs = prbs.pwl(values, period, delay, timing.edge, low, high)
    return (
        f"V{name} {name}_src 0 pwl({pairs})\n"
        f"R{name} {name}_src {node} {timing.source_ohm:g}\n"
    )


def clock(name, node, timing, delay, period, vdd):
    high = period / 2 - timing.edge
    return (
        f"V{name} {name}_src 0 pulse(0 {vdd:g} {delay * 1e12:.3f}p {timing.edge * 1e12:g}p "
        f"{timing.edge * 1e12:g}p {high * 1e12:.3f}p {period * 1e12:.3f}p)\n"
        f"R{name} {name}_src {node} {timing.source_ohm:g}\n"
    )


def lane_deck(env, code, timing, stdcells, victim, neighbours):
    vdd = env.vdd
    code_bits = [(code >> index) & 1 for index in range(5)]
    words = victim.reshape(-1, 4)
    lines = [
        f"hayline lane at {env.corner}, delay-line code {code}",
        f".include {env.header}",
        f".include {env.netlist}",
        f".include {stdcells}",
        f".include {ROOT / 'channel' / 'channel.spice'}",
        "",
        "* ---- supplies: lane cells, the logic's flops, neighbours ----",
        f"Vlane vddl 0 {vdd:g}",
        f"Vlogic vddg 0 {vdd:g}",
        f"Vnbr vddn 0 {vdd:g}",
        "",
        "* ---- bench clocks through clkbuf ----",
        clock("ck1g", "ck1g_in", timing, timing.ck1g_delay, timing.bit, vdd),
        clock("ck500", "ck500_in", timing, timing.ck500_delay, 2 * timing.bit, vdd),
        clock("ck250", "ck250_in", timing, timing.ck250_delay, 4 * timing.bit, vdd),
        "Xcb1g ck1g_in ck1g vddl 0 clkbuf",
        "Xcb500 ck500_in ck500 vddl 0 clkbuf",
        "Xcb250 ck250_in ck250 vddl 0 clkbuf",
        "",
        "* ---- words into the logic's last TX flops ----",
    ]
    for index in range(4):
        lines.append(pwl(f"w{index}", f"w{index}_in", words[:, index], timing,
                         timing.word_delay, 0.0, vdd, 4 * timing.bit))
        lines.append(f"Xtxf{index} ck250 w{index}_in 0 0 vddg vddg txd{index} sky130_fd_sc_hd__dfxtp_1")
    lines += [
        "",
        "* ---- transmitter ----",
        "Xser txd0 txd1 txd2 txd3 ck250 ck500 sq vddl 0 ser4",
        "Xenc sq ck1g m vddl 0 menc",
        "Xdrv m padn vddl 0 txdrv",
        "Xpadn padn vddl 0 pad",
        "",
        "* ---- channel and neighbours ----",
        "Xch padn padf an af bn bf 0 channel",
    ]
    for name, symbols in zip(("a", "b"), neighbours):
        lines += frontend.neighbour(name, pwl(f"{name}m", f"{name}m_in", symbols, timing, timing.first_symbol,
                                              0.0, vdd, timing.bit / 2))
    lines += [
        "",
        "* ---- receiver ----",
        "Xpadf padf vddl 0 pad",
        "Xterm padf vddl 0 term",
        "Xbuf padf mr vddl 0 rxbuf",
        "Xdec mr " + " ".join("vddl" if bit else "0" for bit in code_bits) + " 0 q rclk ringdiv vddl 0 decoder",
        f"Vrst rst_src 0 pwl(0 {vdd:g} {timing.reset_release * 1e12:.0f}p {vdd:g} "
        f"{(timing.reset_release + timing.edge) * 1e12:.0f}p 0)",
        f"Rrst rst_src rst {timing.source_ohm:g}",
        "Xdes q rclk rst rd0 rd1 rd2 rd3 rxclk vddl 0 des4",
        "",
        "* ---- the logic's first RX flops, on rxclk's falling edge ----",
        "Xrxinv rxclk 0 0 vddg vddg rxclkb sky130_fd_sc_hd__clkinv_1",
    ]
    for index in range(4):
        lines.append(f"Xrxf{index} rxclkb rd{index} 0 0 vddg vddg rw{index} sky130_fd_sc_hd__dfxtp_1")
    lines += [
        "",
        "* ---- route estimates between blocks: 100 um of met1 at 0.1 fF/um, 50 um where blocks abut ----",
        "Cwck1g ck1g 0 10f",
        "Cwck500 ck500 0 10f",
        "Cwck250 ck250 0 10f",
        "Cwsq sq 0 5f",
        "Cwm m 0 5f",
        "Cwmr mr 0 10f",
        "Cwq q 0 10f",
        "Cwrclk rclk 0 10f",
        "Cwrxclk rxclk 0 10f",
    ]
    lines += [f"Cwrd{index} rd{index} 0 5f" for index in range(4)]
    lines += [
        "",
        "* KLU takes about a third off this deck's run time against the default sparse solver",
        ".options klu",
        "* Only the waves written below are kept, so that the extraction's nodes stay out of memory",
        ".save " + " ".join(WAVES),
        f".tran {timing.step * 1e12:g}p {timing.stop * 1e12:.0f}p",
        ".control",
        "run",
        "wrdata lane.txt " + " ".join(WAVES),
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Blocks:
    fit: frontend.Fit
    checks: dict
    nominal: line.LineTable
    mismatch: model.Mismatch = None
    drift: model.Drift = None
    aperture: margin.Aperture = None
    ring_codes: list = None


def setting(name, default, least):
    """A whole-number setting from the environment, at least `least`."""
    text = os.environ.get(name, str(default))
    try:
        value = int(text)
    except ValueError as error:
        raise LaneError(f"{name} must be a whole number, got {text!r}") from error
    if value < least:
        raise LaneError(f"{name} must be at least {least}, got {value}")
    return value


def workers():
    return setting("HAYLINE_WORKERS", WORKERS, 1)


def nearest_code(table, tau):
    good = np.flatnonzero(np.isfinite(table.tau))
    if good.size == 0:
        raise LaneError("the line gave no data delay at any code")
    return int(good[np.argmin(np.abs(table.tau[good] - tau))])


def adjacent(code):
    """Three adjacent codes around `code`, inside the line."""
    first = min(max(code - 1, 0), line.CODES - 3)
    return [first, first + 1, first + 2]


def split(codes, parts=LINE_PARTS):
    size = -(-len(codes) // parts)
    return [codes[index * size:(index + 1) * size] for index in range(parts) if codes[index * size:(index + 1) * size]]


def joined(results):
    """Data delays and ring half-periods of consecutive pieces of the codes, in order."""
    delays = {name: np.concatenate([result["delays"][name] for result in results]) for name in line.VARIANTS}
    rings = [result["ring_half"] for result in results if result["ring_half"] is not None]
    return delays, (np.concatenate(rings) if rings else None)


def aperture_deck(env):
    return "\n".join([f"hayline edge flops' aperture at {env.corner}", f".include {env.header}",
                      f".include {env.netlist}", body_of(ROOT / "bench" / "aperture.sp")])


def read_aperture(log):
    """Each flop's setup and hold from bench aperture's printed figures."""
    found = ngspice.figures(log)
    missing = [name for name in APERTURE_FIGURES if name not in found]
    if missing:
        raise LaneError(f"bench aperture printed no {', '.join(missing)}")
    values = [found[name] * 1e-12 for name in APERTURE_FIGURES]
    if not all(np.isfinite(value) and abs(value) < 1e-9 for value in values):
        raise LaneError(f"bench aperture printed an unreadable figure: {values}")
    return margin.Aperture(*values)


def run_aperture(env, folder):
    return read_aperture(ngspice.run(aperture_deck(env), folder, "aperture"))


def block_runs(env, bit=model.BIT, ring=None, draws=True, aperture=True):
    """Front-end fit and the nominal line at one bit period; with draws, the line's mismatch
    samples and drift runs too, and with aperture the edge flops' setup and hold.

    Every data delay is measured at the SPAN codes and at the codes within BAND of the one
    nearest 0.75 T, where the logic trains every lane; fill_codes adds any other code a lane
    takes. ring, when given, holds the codes and half-periods of an earlier ring run of the same
    bench at the corner, which no bit period bears on, and the ring is not run again.
    """
    codes = list(range(line.CODES))
    folder = env.folder / "line"
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        ends = pool.submit(line.run, env, folder, "ends", list(SPAN), bit=bit)
        front = pool.submit(frontend.characterise, env, env.folder, CHANNEL, frontend.Run(bit=bit))
        flops = pool.submit(run_aperture, env, env.folder / "aperture") if aperture else None

        first = line.table(codes, {name: np.full(line.CODES, np.nan) for name in line.VARIANTS})
        first = filled(first, list(SPAN), ends.result()["delays"])
        band = [code for code in band_codes(estimated_code(first, model.TAU_SHARE * bit)) if code not in SPAN]
        first = filled(first, band, pool.submit(line.run, env, folder, "band", band, bit=bit).result()["delays"])
        measured = sorted({*SPAN, *band})
        guess = line.planned_half(first, measured)

        if ring is None:
            ring_codes = sorted({*SPAN, *range(0, line.CODES, RING_EVERY), *range(band[0] - 1, band[-1] + 2)}
                                & set(codes))
            ring_jobs = [pool.submit(line.run, env, folder, f"ring{index}", [], part, guess)
                         for index, part in enumerate(split(ring_codes))]
        if draws:
            runs = draw_runs(env, pool, folder, first, guess, bit)
        if ring is None:
            _, values = joined([job.result() for job in ring_jobs])
        else:
            ring_codes, values = ring
        ring_half = interpolated_ring(ring_codes, values)
        nominal = replace(first, ring_half=np.asarray(ring_half))
        mismatch = drift = None
        if draws:
            mismatch, drift = draw_results(runs, nominal)
        fit, checks = front.result()
        return Blocks(fit, checks, nominal, mismatch, drift, flops.result() if flops else None, ring_codes)


def interpolated_ring(measured, values):
    """The ring half-period at every code, straight between the codes run."""
    values = np.asarray(values, dtype=float)
    if len(measured) != values.size or not np.all(np.isfinite(values)) or len(measured) < 2:
        raise LaneError("the ring gave no half-period at a code it was run at")
    return np.interp(np.arange(line.CODES), measured, values)


def calibrated(env, blocks, draw, bit=model.BIT, target=None):
    """The logic's calibration on the drawn lines, and the nominal line it ran on.

    The ring runs at every fourth code and about the band, which decides every step of the
    search far from the target. A lane that ends at or next to a code run by neither has
    those codes run and the calibration made again.
    """
    nominal, measured = blocks.nominal, list(blocks.ring_codes)
    for attempt in range(3):
        calibration = calibrate(draw(nominal), env.folder / "logic", bit, target)
        wanted = {near for code, fail in zip(calibration["codes"], calibration["fail"]) if not fail
                  for near in (code - 1, code, code + 1) if 0 <= near < line.CODES}
        missing = sorted(wanted - set(measured))
        if not missing:
            return nominal, calibration, measured
        guess = {code: 1.1 * value + 20e-12 for code, value in enumerate(nominal.ring_half)}
        result = line.run(env, env.folder / "line", f"ring_more{attempt}", [], missing, guess)
        known = dict(zip(measured, nominal.ring_half[measured]))
        known.update(zip(missing, result["ring_half"]))
        measured = sorted(known)
        nominal = replace(nominal, ring_half=interpolated_ring(measured, [known[code] for code in measured]))
    raise LaneError(f"lanes still end next to codes whose ring was not run: {missing}")


def estimated_code(table, tau):
    """Code nearest tau on a straight line through the codes with data delays."""
    good = np.flatnonzero(np.isfinite(table.tau))
    if good.size < 2:
        raise LaneError("the line gave data delays at fewer than two codes")
    slope = (table.tau[good[-1]] - table.tau[good[0]]) / (good[-1] - good[0])
    if slope <= 0:
        raise LaneError("the line's delay does not rise from its first code to its last")
    return int(np.clip(np.rint(good[0] + (tau - table.tau[good[0]]) / slope), 0, line.CODES - 1))


def band_codes(code):
    first = min(max(code - BAND, 0), line.CODES - 1 - 2 * BAND)
    return list(range(first, first + 2 * BAND + 1))


def filled(table, codes, delays):
    """The table with the data delays of `codes` written in."""
    new = {name: np.array(values, dtype=float) for name, values in table.delays.items()}
    for name in line.VARIANTS:
        new[name][codes] = delays[name]
    return replace(table, delays=new)


def fill_codes(env, table, codes, bit=model.BIT):
    """The nominal table with data delays at every code in `codes`, run where it has none."""
    missing = sorted({code for code in codes if not np.isfinite(table.tau[code])})
    if not missing:
        return table
    result = line.run(env, env.folder / "line", "more", missing, bit=bit)
    return filled(table, missing, result["delays"])


def draw_runs(env, pool, folder, first, guess, bit):
    """Mismatch samples at both temperature ends and the drift runs, at the code nearest 0.75 T
    and, for the ring, the codes next to it."""
    centre = nearest_code(first, model.TAU_SHARE * bit)
    near = adjacent(centre)
    # the temperature ends move the line about 10 %, so their windows are planned longer
    slow = {code: 1.15 * value for code, value in guess.items()}
    tau_max = max(slow[code] for code in near)
    runs = {"centre": centre, "near": near, "ends": [], "samples": [], "supply": []}
    for temp in TEMPERATURE_ENDS:
        header = line.header_variant(env.header, folder, f"temp{temp:+.0f}", temp=temp)
        runs["ends"].append(pool.submit(line.run, env, folder, f"temp{temp:+.0f}", [centre], near, slow,
                                        tau_max=tau_max, header=header, bit=bit))
    for seed, temp in zip(MISMATCH_SEEDS, MISMATCH_TEMPERATURES):
        header = line.header_variant(env.header, folder, f"mismatch{seed}", temp=temp, mismatch_seed=seed)
        runs["samples"].append((temp, pool.submit(line.run, env, folder, f"mismatch{seed}", [centre], near, slow,
                                                  tau_max=tau_max, header=header, bit=bit)))
    for change in (-model.DRIFT_SUPPLY, model.DRIFT_SUPPLY):
        runs["supply"].append(pool.submit(line.run, env, folder, f"supply{change * 1e3:+.0f}mv", [centre],
                                          tau_max=tau_max, vdd=env.vdd + change, bit=bit))
    return runs


def draw_results(runs, nominal):
    near, centre = runs["near"], runs["centre"]

    def sample(result):
        return model.Sample(result["delays"], result["ring_half"])

    ends = {temp: sample(job.result()) for temp, job in zip(TEMPERATURE_ENDS, runs["ends"])}
    pairs = [(ends[temp], sample(job.result())) for temp, job in runs["samples"]]
    mismatch = model.mismatch_from_samples(pairs)

    def delays(table_delays):
        return {name: float(np.mean([table_delays[variant][0] for variant in line.VARIANTS
                                     if line.group(variant) == name])) for name in line.DELAYS}

    low, high = [delays(job.result()["delays"]) for job in runs["supply"]]
    centre_delays = {name: float(nominal.delay(name)[centre]) for name in line.DELAYS}
    drift = model.drift_from_runs(delays(ends[TEMPERATURE_ENDS[0]].delays), delays(ends[TEMPERATURE_ENDS[1]].delays),
                                  low, centre_delays, high, TEMPERATURE_ENDS, recal_interval())
    return mismatch, drift


def run_nominal(env, bit=model.BIT):
    """Front-end fit and the nominal line trained by the logic, all the lane deck needs."""
    blocks = block_runs(env, bit, draws=False, aperture=False)
    target = rate_target(bit)
    nominal, calibration, _ = calibrated(env, blocks, lambda table: [table] * model.LANES, bit, target)
    tables = [fill_codes(env, nominal, calibration["codes"][:1], bit)] * model.LANES
    figures = {"target": target, "front_fit_rms_ps": blocks.fit.residual_rms * 1e12}
    return figures, {"fit": blocks.fit, "tables": tables, "calibration": calibration, "bit": bit}


def rate_target(bit):
    """The target register at a bit period: its reset value at the lane's own rate."""
    if bit == model.BIT:
        return reset_target()
    return model.rate_target(bit)


def rtl_constant(name, root=ROOT):
    """A whole-number parameter of the logic's package."""
    path = root / "rtl" / "logic_pkg.sv"
    if not path.is_file():
        raise LaneError(f"{path} does not exist, so {name} is unknown")
    found = re.findall(rf"\b{name}\s*=\s*(\d+)\s*;", path.read_text())
    if len(found) != 1:
        raise LaneError(f"{path} sets {name} {len(found)} times, once expected")
    return int(found[0])


def reset_target(root=ROOT):
    """The target register's reset value."""
    return rtl_constant("TargetReset", root)


def recal_interval(root=ROOT):
    """Longest wclk between two good calibrations: the recal period and both time-outs."""
    return sum(rtl_constant(name, root) for name in ("PeriodReset", "GrantTimeoutReset", "CalTimeoutReset"))


def calibrate(tables, folder, bit=model.BIT, target=None):
    """The logic's first calibration of every lane; a target equal to the reset value is not written."""
    try:
        from tb.calibrate import calibrate as run_logic
    except ImportError as error:
        raise LaneError(f"the logic's calibration entry point is missing: {error}") from error
    if target == reset_target():
        target = None
    ring_half = [[float(value) for value in table.ring_half] for table in tables]
    return run_logic(ring_half, folder, bit=bit, target=target, seed=MODEL_SEED)


def calibration_figures(calibration):
    """Calibration time of all lanes, printed only when every lane reported done without fail."""
    failed = sum(1 for done, fail in zip(calibration["done"], calibration["fail"]) if fail or not done)
    figures = {"cal_failed_lanes": failed}
    if failed == 0:
        figures["cal_wordclocks"] = calibration["cal_wordclocks"]
    else:
        print(f"lane: {failed} lanes ended in cal_fail, so no calibration time is printed", file=sys.stderr)
    return figures


def model_bits():
    return setting("HAYLINE_MODEL_BITS", MODEL_BITS, 1000)


def run_model(env):
    """Block runs, line draws, the logic's calibration and the lanes; figures and a record."""
    # The drawn flops stop bench aperture's deck at every corner (pending model-aperture), so the
    # lanes are judged without it and no aperture figure is printed.
    blocks = block_runs(env, aperture=False)
    fit, nominal, mismatch, drift = blocks.fit, blocks.nominal, blocks.mismatch, blocks.drift
    aperture = margin.Aperture()
    items = [name for name in margin.ITEMS if name != "aperture"]
    nominal, calibration, _ = calibrated(env, blocks, lambda table: model.draw_lines(table, mismatch, seed=MODEL_SEED))
    # the draws take the ring from the nominal line alone, so the codes found stand once the data
    # delays are filled in
    nominal = fill_codes(env, nominal, calibration["codes"])
    tables = model.draw_lines(nominal, mismatch, seed=MODEL_SEED)
    target = reset_target()
    states = [model.lane_state(table, code, target, drift) for table, code in zip(tables, calibration["codes"])]

    bits = model_bits()
    started = time.process_time()
    lanes = model.run_lanes(fit.beta, states, bits, aperture, seed=MODEL_SEED)
    speed = bits * len(lanes) / max(time.process_time() - started, 1e-9)

    early = [result.early for result in lanes]
    late = [result.late for result in lanes]
    worst_early, worst_late = int(np.argmin(early)), int(np.argmin(late))
    offsets = [state.offset for state in states]
    figures = calibration_figures(calibration)
    figures.update({
        "margin_early_ps": early[worst_early] * 1e12,
        "margin_late_ps": late[worst_late] * 1e12,
        **{f"early_{name}_ps": lanes[worst_early].early_items[name] * 1e12 for name in items},
        **{f"late_{name}_ps": lanes[worst_late].late_items[name] * 1e12 for name in items},
        "worst_lane_early": worst_early,
        "worst_lane_late": worst_late,
        "target": target,
        "code_lane0": calibration["codes"][0],
        "code_min": min(calibration["codes"]),
        "code_max": max(calibration["codes"]),
        "tau_lane0_ps": states[0].tau * 1e12,
        "offset_lane0_ps": states[0].offset * 1e12,
        "offset_spread_ps": (max(offsets) - min(offsets)) * 1e12,
        "step_worst_ps": max(state.step for state in states) * 1e12,
        "residual_worst_ps": max(abs(state.residual) for state in states) * 1e12,
        "drift_interval_wclk": drift.interval,
        "drift_interval_us": drift.interval * model.WCLK_BITS * model.BIT * 1e6,
        "drift_temp_c": model.DRIFT_TEMP * drift.share,
        "drift_supply_mv": model.DRIFT_SUPPLY * drift.share * 1e3,
        **{f"slope_temp_{name}_ps_per_c": drift.temperature[name] * 1e12 for name in line.DELAYS},
        **{f"slope_supply_{name}_ps_per_30mv": drift.supply[name] * 1e12 for name in line.DELAYS},
        **{f"drift_{name}_ps": value * 1e12 for name, value in drift.delays.items()},
        "mismatch_draws": mismatch.samples,
        "mismatch_gain_pct": mismatch.gain * 100,
        "mismatch_step_ps": mismatch.step * 1e12,
        "mismatch_offset_ps": mismatch.offset * 1e12,
        "mismatch_distortion_ps": mismatch.distortion * 1e12,
        "model_bits_per_lane": bits,
        "model_errors": sum(result.errors for result in lanes),
        "model_bits_per_s_lane": speed,
        "front_fit_rms_ps": fit.residual_rms * 1e12,
        "front_fit_max_ps": fit.residual_max * 1e12,
        "front_fit_edges": fit.edges,
        "front_eye_run_ps": blocks.checks["eye_run"] * 1e12,
        "front_eye_fit_ps": blocks.checks["eye_fit"] * 1e12,
    })
    record = {
        "corner": env.corner,
        "beta_ps": dict(zip(frontend.TERMS, (fit.beta * 1e12).tolist())),
        "calibration": calibration,
        "lanes": [{"code": state.code, "tau_ps": state.tau * 1e12, "offset_ps": state.offset * 1e12,
                   "step_ps": state.step * 1e12, "residual_ps": state.residual * 1e12,
                   "allowance_ps": state.allowance * 1e12,
                   "early_ps": (result.early + result.early_items["jitter"]) * 1e12,
                   "late_ps": (result.late + result.late_items["jitter"]) * 1e12,
                   "margin_early_ps": result.early * 1e12, "margin_late_ps": result.late * 1e12,
                   "errors": result.errors, "bits": result.bits,
                   "items_ps": {"early": {name: result.early_items[name] * 1e12 for name in items},
                                "late": {name: result.late_items[name] * 1e12 for name in items}}}
                  for state, result in zip(states, lanes)],
        "drift_ps": max(drift.delays.values()) * 1e12,
        "drift_temperature_ps_per_c": max(drift.temperature.values(), key=abs) * 1e12,
        "drift_supply_ps": max(drift.supply.values(), key=abs) * 1e12,
        "drift": {"interval_wclk": drift.interval,
                  "temperature_ps_per_c": {name: value * 1e12 for name, value in drift.temperature.items()},
                  "supply_ps_per_30mv": {name: value * 1e12 for name, value in drift.supply.items()}},
        "random_jitter_ps": margin.RANDOM_JITTER * 1e12,
        "seeds": {"model": MODEL_SEED, "mismatch": list(MISMATCH_SEEDS),
                  "mismatch_temperatures": list(MISMATCH_TEMPERATURES)},
        "bits_per_lane": bits,
        "speed_bits_per_s_lane": speed,
        "figures": figures,
        "nominal": {**{name: (value * 1e12).tolist() for name, value in nominal.delays.items()},
                    "ring_half": (nominal.ring_half * 1e12).tolist()},
    }
    (env.folder / "model.json").write_text(json.dumps(record, indent=1))
    return figures, {"fit": fit, "tables": tables, "states": states, "calibration": calibration}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def received_stream(wave, timing, vdd):
    """d0..d3 at the RX flops, read at each rxclk rise (mid-way between captures)."""
    time = wave["time"]
    # The first two words after des4 leaves reset still hold bits shifted in during reset.
    times, sense = eye.crossings(time, wave["v(rxclk)"], vdd / 2,
                                 timing.reset_release + 16 * timing.bit, time[-1])
    edges = times[sense == 1]
    if len(edges) < 8:
        raise LaneError("rxclk has too few rising edges after reset")
    words = []
    for t in edges:
        levels = [np.interp(t, time, wave[f"v(rw{index})"]) for index in range(4)]
        words.append([1 if level > vdd / 2 else 0 for level in levels])
    return bitcheck.words_to_stream(np.array(words), order=(0, 1, 2, 3))


def far_eye(wave, timing, victim_bits):
    """Far-pad eye height at the best delay, against the symbols sent."""
    # txdrv inverts, so the far pad carries the complement of m
    symbols = 1 - prbs.manchester(victim_bits)
    delays = np.arange(0.0, 2 * timing.bit, 5e-12)
    height, _ = eye.eye_height(wave["time"], wave["v(padf)"], symbols, timing.bit / 2,
                               timing.first_symbol, delays, skip=2 * timing.lead_bits)
    return height


def measure(wave, env, timing, victim_bits):
    vdd = env.vdd
    start, stop = timing.window
    compared_bits = int(round((stop - start) / timing.bit))

    stream = received_stream(wave, timing, vdd)
    errors, compared, _ = bitcheck.compare(stream, prbs.prbs7(127))

    height = far_eye(wave, timing, victim_bits)
    width = eye.eye_width(wave["time"], wave["v(mr)"], vdd / 2, timing.bit / 2, start, stop)
    rclk = jitter.tie_pp(wave["time"], wave["v(rclk)"], vdd / 2, "rise", timing.bit, start, stop)
    joules = energy.energy_per_bit(wave["time"], [wave["i(vlane)"]], vdd, start, stop, compared_bits)
    return {
        "errors": errors,
        "bits": compared,
        "far_eye_mv": height * 1e3,
        "buf_eye_ps": width * 1e12,
        "rclk_jitter_ps": rclk * 1e12,
        "energy_pj": joules * 1e12,
    }


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def pair_arrivals(times, senses, md_times, md_senses, bit=1e-9):
    """md crossing of each m crossing: the same edge, complemented and delayed.

    The line keeps edges in order, so the md crossings are the m crossings shifted by a
    whole number of edges. Exactly one shift from 0 to 3 must give every edge the other
    sense and a delay between a fifth of a bit and two bits.
    """
    found = []
    for shift in range(4):
        later = md_times[shift:shift + times.size]
        if later.size != times.size:
            continue
        delay = later - times
        if np.all(md_senses[shift:shift + times.size] == -senses) and np.all((delay > 0.2 * bit) & (delay < 2 * bit)):
            found.append(later)
    if len(found) != 1:
        raise LaneError(f"{len(found)} ways to pair md edges with m edges, one needed")
    return found[0]


def transistor_margins(wave, timing, symbols, vdd):
    """Edges at the decoder's flop pins and their arrivals at md, with each edge's symbol index."""
    start, stop = timing.window
    times, senses = eye.crossings(wave["time"], wave["v(mr)"], vdd / 2, start, stop)
    index = frontend.assign(times, senses, symbols, timing.bit / 2, timing.first_symbol)
    md_times, md_senses = eye.crossings(wave["time"], wave["v(xdec.md)"], vdd / 2, start, wave["time"][-1])
    arrivals = pair_arrivals(times, senses, md_times, md_senses, timing.bit)
    keep = index >= 4
    return index[keep], times[keep], arrivals[keep]


def model_margins(beta, delays, index, symbols, neighbours, ui):
    """The model's noise-free margins on the same edges, at the lane's own delays."""
    times = frontend.edge_times(beta, symbols, *neighbours, index, ui)
    rising = frontend.transitions(symbols)[index] > 0
    arrivals = margin.arrivals(times, rising, delays, 2 * ui)
    return margin.worst(times, arrivals, index % 2 == 1)


def agreement(model_side, transistor_side):
    """The model's signed error on each side, s, and the larger of the two in percent of the
    transistors' margin on its side."""
    errors = [model - transistor for model, transistor in zip(model_side, transistor_side)]
    worst = 0.0
    for error, reference in zip(errors, transistor_side):
        if reference <= 0:
            raise LaneError(f"the transistor margin is {reference * 1e12:.1f} ps, so no relative error exists")
        worst = max(worst, 100.0 * abs(error) / reference)
    return errors, worst


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run_lane(env, model_state, timing=Timing()):
    if model_state["bit"] != timing.bit:
        raise LaneError("the lane deck and the model it is compared with run at different bit periods")
    code = model_state["calibration"]["codes"][0]
    stdcells = kit_cells(env.folder)
    total = 4 * timing.words
    victim = prbs.prbs7(total)
    neighbours = [prbs.manchester(prbs.prbs7(total, seed=seed)) for seed in frontend.NEIGHBOUR_SEEDS]
    deck = lane_deck(env, code, timing, stdcells, victim, neighbours)
    log = ngspice.run(deck, env.folder / "lane", "lane")
    wave = waveform.read_wrdata(env.folder / "lane" / "lane.txt", WAVES)
    figures = {"code": code}
    figures.update(measure(wave, env, timing, victim))
    figures["cpu_s_per_bit"] = cpu_seconds(log) / (timing.stop / timing.bit)
    start, stop = timing.window
    boundary, mid = intervals.deviations(wave["time"], wave["v(mr)"], env.vdd / 2, victim, timing.first_symbol,
                                         timing.bit, start, stop)
    figures["interval_boundary_ps"] = boundary * 1e12
    figures["interval_mid_ps"] = mid * 1e12

    symbols = prbs.manchester(victim)
    index, times, arrivals = transistor_margins(wave, timing, symbols, env.vdd)
    transistor_side = margin.worst(times, arrivals, index % 2 == 1)
    delays = model_state["tables"][0].at(code)
    model_side = model_margins(model_state["fit"].beta, delays, index, symbols, neighbours, timing.bit / 2)
    errors, worst = agreement(model_side, transistor_side)
    figures.update({
        "margin_error_pct": worst,
        "margin_error_early_ps": errors[0] * 1e12,
        "margin_error_late_ps": errors[1] * 1e12,
        "lane_margin_early_ps": transistor_side[0] * 1e12,
        "lane_margin_late_ps": transistor_side[1] * 1e12,
        "model_margin_early_ps": model_side[0] * 1e12,
        "model_margin_late_ps": model_side[1] * 1e12,
    })
    return figures


def cpu_seconds(log):
    """ngspice's own analysis time of the lane deck, operating point included."""
    for row in log.splitlines():
        if row.strip().lower().startswith("total analysis time"):
            return float(row.split("=")[1].split()[0])
    raise LaneError("ngspice printed no analysis time for the lane deck")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"lane: name one bench, {' or '.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        env = environment()
        if argv[0] in LANE_BITS:
            bit = LANE_BITS[argv[0]]
            figures, state = run_nominal(env, bit)
            figures.update(run_lane(env, state, Timing(bit=bit)))
        else:
            figures, state = run_model(env)
    except (LaneError, line.LineError, frontend.FrontEndError, model.ModelError, margin.MarginError,
            ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if argv[0] == "model":
        print("note: each margin is a quarter bit less its items, random jitter among them at 7.03 x sqrt(2) x 8 ps, "
              "so the 1e-12 rate behind it is an estimate with 8 ps rms random jitter a edge")
    return 0


if __name__ == "__main__":
    sys.exit(main())
