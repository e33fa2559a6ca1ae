# ==============================================================================
# sparams.py          channel S-parameters and pulse response by ngspice
# ==============================================================================

import pathlib
import re
import subprocess
import tempfile

import numpy as np
import skrf

PORTS = ("v_near", "v_far", "a_near", "a_far", "b_near", "b_far")
SUBCKT_LINE = ".subckt channel " + " ".join(PORTS) + " gnd"
Z0 = 50.0


class ChannelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist check and ngspice runner
# ------------------------------------------------------------------------------

ELEMENT = re.compile(r"^([rlc]\w*)\s+(\S+)\s+(\S+)\s+([-+]?\d+(\.\d*)?(e[-+]?\d+)?(meg|[fpnumk])?)$")


def check_netlist(netlist):
    """Read the channel strictly, because ngspice takes a garbled value or line quietly."""
    path = pathlib.Path(netlist).resolve()
    if not path.is_file():
        raise ChannelError(f"no channel netlist at {path}")
    lines = [line.strip().lower() for line in path.read_text().splitlines()]
    body = [(number, line) for number, line in enumerate(lines, 1) if line and not line.startswith("*")]
    if not body or body[0][1].split() != SUBCKT_LINE.split() or body[-1][1] not in (".ends", ".ends channel"):
        raise ChannelError(f"{path} is not one '{SUBCKT_LINE}' ... '.ends'")

    names = set()
    uses = {}
    for number, line in body[1:-1]:
        match = ELEMENT.match(line)
        if not match:
            raise ChannelError(f"{path}:{number} is not an R, L or C element: {line}")
        name, a, b = match.group(1, 2, 3)
        if name in names or a == b:
            raise ChannelError(f"{path}:{number} repeats a name or shorts a node: {line}")
        names.add(name)
        for node in (a, b):
            uses[node] = uses.get(node, 0) + 1

    # every inner node needs two elements, every port one
    dangling = [node for node, count in uses.items() if count < 2 and node not in PORTS + ("gnd",)]
    missing = [port for port in PORTS + ("gnd",) if port not in uses]
    if dangling or missing:
        raise ChannelError(f"{path} has dangling nodes {dangling[:5]} or unused ports {missing}")
    return path


def run_ngspice(deck, output_name):
    """Run a batch deck in its own folder and return the rows of its wrdata file."""
    with tempfile.TemporaryDirectory(prefix="hl-channel-") as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr

        # ngspice goes on after many netlist errors, so its log is searched too
        problems = [line for line in log.splitlines()
                    if re.search(r"\berror\b|warning|unknown|not found|could not|singular|abort", line, re.I)]
        if result.returncode != 0 or problems:
            raise ChannelError("ngspice failed:\n" + "\n".join(problems or log.splitlines()[-20:]))
        output = folder / output_name
        if not output.is_file():
            raise ChannelError(f"ngspice wrote no {output_name}:\n{log[-2000:]}")
        rows = np.loadtxt(output, ndmin=2)
    if rows.size == 0 or not np.all(np.isfinite(rows)):
        raise ChannelError(f"{output_name} is empty or not finite")
    return rows


# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

def ac_deck(netlist, points, fstart, fstop, spacing):
    """One copy of the channel for each driven port, every port in 50 ohm."""
    lines = ["* channel s-parameters", f".include {netlist}", ""]
    probes = []
    for j, driven in enumerate(PORTS):
        nodes = [f"c{j}_{port}" for port in PORTS]
        lines.append(f"Xc{j} {' '.join(nodes)} 0 channel")
        for i, node in enumerate(nodes):
            if i == j:
                lines.append(f"Vs{j} c{j}_src 0 dc 0 ac 1")
                lines.append(f"Rs{j} c{j}_src {node} {Z0:g}")
            else:
                lines.append(f"Rt{j}_{i} {node} 0 {Z0:g}")
            probes.append(f"v({node})")
        lines.append("")
    lines += [".control", "set wr_singlescale",
              f"ac {spacing} {points} {fstart:.6g} {fstop:.6g}",
              "wrdata ac.txt " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def network(netlist, fstop, points, fstart=0.0, spacing="lin"):
    """Six-port S-parameters (port order PORTS) from an .ac sweep, lin or dec."""
    path = check_netlist(netlist)
    if spacing not in ("lin", "dec") or points < 2 or fstop <= fstart or fstart < 0 or \
            (spacing == "dec" and fstart == 0):
        raise ChannelError(f"bad {spacing} sweep {fstart} to {fstop} in {points} points")
    rows = run_ngspice(ac_deck(path, points, fstart, fstop, spacing), "ac.txt")
    count = len(PORTS)
    if rows.shape[1] != 1 + 2 * count * count or (spacing == "lin" and len(rows) != points):
        raise ChannelError(f"ac.txt has shape {rows.shape}")
    freqs = rows[:, 0]
    volts = rows[:, 1::2] + 1j * rows[:, 2::2]

    # port j drives copy j, whose port i voltage is column j * count + i
    s = np.empty((len(freqs), count, count), dtype=complex)
    for j in range(count):
        for i in range(count):
            s[:, i, j] = 2.0 * volts[:, j * count + i] - (1.0 if i == j else 0.0)
    return skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="Hz"), s=s, z0=Z0,
                        name="channel")


def s_db(net, to_port, from_port, freq):
    """|S| in dB between two named ports at one frequency of the sweep."""
    index = int(np.argmin(np.abs(net.f - freq)))
    if not np.isclose(net.f[index], freq, rtol=1e-6):
        raise ChannelError(f"{freq:g} Hz is not on the sweep")
    value = net.s[index, PORTS.index(to_port), PORTS.index(from_port)]
    return 20.0 * np.log10(abs(value))


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def trapezoid_spectrum(freqs, width, edge, start):
    """Fourier transform of a unit pulse with linear edges, width taken at 50 %."""
    centre = start + edge / 2 + width / 2
    return width * np.sinc(freqs * width) * np.sinc(freqs * edge) * np.exp(-2j * np.pi * freqs * centre)


def pulse_response_fft(net, width, edge, start, oversample=4):
    """Far-end voltage for a 1 V pulse behind 50 ohm, from S21 of the victim."""
    freqs = net.f
    step = freqs[1] - freqs[0]
    if freqs[0] != 0 or not np.allclose(np.diff(freqs), step, rtol=1e-6):
        raise ChannelError("pulse response needs a uniform sweep from DC")

    # the incident wave is half the source voltage
    spectrum = net.s[:, PORTS.index("v_far"), PORTS.index("v_near")] * \
        trapezoid_spectrum(freqs, width, edge, start) / 2
    samples = 2 * (len(freqs) - 1) * oversample
    dt = 1.0 / (step * samples)
    return np.arange(samples) * dt, np.fft.irfft(spectrum, n=samples) / dt


def tran_deck(netlist, width, edge, start, stop):
    fall_start = width - edge
    lines = ["* channel pulse response", f".include {netlist}", "",
             f"Vs src 0 pulse(0 1 {start:.6g} {edge:.6g} {edge:.6g} {fall_start:.6g} 1)",
             f"Rs src n_vn {Z0:g}",
             f"Xc n_vn n_vf n_an n_af n_bn n_bf 0 channel",
             f"Rvf n_vf 0 {Z0:g}"]
    lines += [f"R{node} {node} 0 {Z0:g}" for node in ("n_an", "n_af", "n_bn", "n_bf")]
    lines += ["", ".control", "set wr_singlescale",
              f"tran 1p {stop:.6g} 0 1p",
              "wrdata tran.txt v(n_vf) v(src)", ".endc", ".end", ""]
    return "\n".join(lines)


def pulse_response_tran(netlist, width, edge, start, stop):
    """Far-end voltage for the same pulse from an ngspice transient."""
    path = check_netlist(netlist)
    rows = run_ngspice(tran_deck(path, width, edge, start, stop), "tran.txt")
    if rows.shape[1] != 3 or rows[-1, 0] < stop * 0.999:
        raise ChannelError("transient ended early")
    return rows[:, 0], rows[:, 1]


def rise_20_80(time, volts):
    """20-80 % rise of the first edge toward the final value."""
    final = volts[-1]
    if not final > 0:
        raise ChannelError("step response does not rise")
    low = np.flatnonzero(volts >= 0.2 * final)
    high = np.flatnonzero(volts >= 0.8 * final)
    if len(low) == 0 or len(high) == 0 or low[0] == 0:
        raise ChannelError("no 20 % or 80 % crossing")

    def crossing(index, level):
        t0, t1, v0, v1 = time[index - 1], time[index], volts[index - 1], volts[index]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    return crossing(high[0], 0.8 * final) - crossing(low[0], 0.2 * final)
