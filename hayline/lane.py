# ==============================================================================
# lane.py             whole-lane transistor deck and its figures
# ==============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hayline import bits as bitcheck
from hayline import energy, eye, jitter, ngspice, prbs, waveform

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
STDCELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__clkinv_1")
STDCELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TAU_TARGET = 750e-12
WAVES = ("v(padf)", "v(mr)", "v(rclk)", "v(rxclk)", "v(rw0)", "v(rw1)", "v(rw2)", "v(rw3)",
         "i(vlane)", "v(m)", "v(q)")


class LaneError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    bit: float = 1e-9               # bit period
    edge: float = 60e-12            # bench source edges, 0-100 %
    source_ohm: float = 50.0
    ck1g_delay: float = 1.0e-9      # ck1g source: a serial bit starts on every rising edge
    ck500_delay: float = 2.1e-9     # a quarter period after ck250, mid-bit on the ck250 muxes
    ck250_delay: float = 1.5e-9     # launch edge of the TX flops; ser4 captures on the fall
    word_delay: float = -0.5e-9     # words change on the ck250 fall before their launch edge
    first_symbol: float = 7.24e-9   # bit 0 (d0 of word 0) at m: ck1g source edge at 7 ns plus clkbuf and menc
    lead_bits: int = 24             # settling of rxbuf bias, decoder and des4 before compare
    compare_bits: int = 132         # bits compared once the settling bits are past
    reset_release: float = 22e-9    # des4 rst falls here
    step: float = 20e-12            # transient print step (also the largest step ngspice takes)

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
        lines += [
            pwl(f"{name}m", f"{name}m_in", symbols, timing, timing.first_symbol, 0.0, vdd, timing.bit / 2),
            f"X{name}drv {name}m_in {name}n vddn 0 txdrv",
            f"X{name}padn {name}n vddn 0 pad",
            f"X{name}padf {name}f vddn 0 pad",
            f"X{name}term {name}f vddn 0 term",
        ]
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
# Code choice from the decoder's own tau sweep
# ------------------------------------------------------------------------------

def choose_code(env):
    deck = "\n".join([
        "hayline delay-line sweep for the lane",
        f".include {env.header}",
        f".include {env.netlist}",
        body_of(ROOT / "bench" / "delayline.sp"),
    ])
    log = ngspice.run(deck, env.folder / "delayline", "delayline")
    found = ngspice.figures(log)
    taus = {}
    for code in range(32):
        name = f"tau_c{code:02d}"
        if name not in found:
            raise LaneError(f"delay-line sweep printed no {name}")
        taus[code] = found[name] * 1e-12
    code = min(taus, key=lambda c: (abs(taus[c] - TAU_TARGET), c))
    return code, taus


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
    delays = np.arange(0.0, 2e-9, 5e-12)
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
# Main
# ------------------------------------------------------------------------------

def run_lane(env, timing=Timing()):
    code, taus = choose_code(env)
    stdcells = kit_cells(env.folder)
    total = 4 * timing.words
    victim = prbs.prbs7(total)
    neighbours = [prbs.manchester(prbs.prbs7(total, seed=seed)) for seed in (0x15, 0x6A)]
    deck = lane_deck(env, code, timing, stdcells, victim, neighbours)
    log = ngspice.run(deck, env.folder / "lane", "lane")
    wave = waveform.read_wrdata(env.folder / "lane" / "lane.txt", WAVES)
    figures = {"code": code, "tau_ps": taus[code] * 1e12}
    figures.update(measure(wave, env, timing, victim))
    figures["cpu_s_per_bit"] = cpu_seconds(log) / (timing.stop / timing.bit)
    return figures


def cpu_seconds(log):
    """ngspice's own analysis time of the lane deck, operating point included."""
    for line in log.splitlines():
        if line.strip().lower().startswith("total analysis time"):
            return float(line.split("=")[1].split()[0])
    raise LaneError("ngspice printed no analysis time for the lane deck")


def main():
    try:
        env = environment()
        figures = run_lane(env)
    except (LaneError, ngspice.SimulationError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
