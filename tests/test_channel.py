# ==============================================================================
# test_channel.py     interposer channel loss, pulse and crosstalk checks
# ==============================================================================

import pathlib
import re
import sys

import numpy as np
import pytest
import skrf

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
import sparams  # noqa: E402

NETLIST = ROOT / "channel" / "channel.spice"
KNOWN = ROOT / "tests" / "cases" / "channel_known.spice"

# channel as required
LENGTH_MM = 3.0
LOSS_DB = -2.5
COUPLING = 0.10
C_BUMP = 120e-15
MIN_SECTIONS = 30

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def elements(path):
    """Name, nodes and value of every element in the subcircuit."""
    out = []
    for line in path.read_text().lower().splitlines():
        match = sparams.ELEMENT.match(line.strip())
        if match:
            value = re.match(r"([-+0-9.e]+?)(meg|[fpnumk])?$", match.group(4))
            out.append((match.group(1), match.group(2), match.group(3),
                        float(value.group(1)) * SUFFIX[value.group(2) or ""]))
    return out


def s(net, to_port, from_port):
    return net.s[:, sparams.PORTS.index(to_port), sparams.PORTS.index(from_port)]


@pytest.fixture(scope="module")
def sweep():
    return sparams.network(NETLIST, fstop=50e9, points=1001)


@pytest.fixture(scope="module")
def spot():
    freqs = [10e6, 0.5e9, 1e9, 2e9]
    nets = [sparams.network(NETLIST, fstart=f, fstop=2 * f, points=3) for f in freqs]
    return {f: net for f, net in zip(freqs, nets)}


# ------------------------------------------------------------------------------
# Measurement on known answers
# ------------------------------------------------------------------------------

def test_sparameters_of_known_case():
    net = sparams.network(KNOWN, fstart=1e9, fstop=2e9, points=3)

    # 50 ohm series, 100 ohm shunt at the far end
    assert s(net, "v_far", "v_near")[0] == pytest.approx(0.5, abs=1e-4)
    assert s(net, "v_near", "v_far")[0] == pytest.approx(0.5, abs=1e-4)
    assert s(net, "v_near", "v_near")[0] == pytest.approx(0.25, abs=1e-4)
    assert s(net, "v_far", "v_far")[0] == pytest.approx(0.0, abs=1e-4)

    # 25 ohm series on a, 1 pF series on b
    assert s(net, "a_far", "a_near")[0] == pytest.approx(0.8, abs=1e-4)
    expected = 100 / (100 + 1 / (2j * np.pi * 1e9 * 1e-12))
    assert s(net, "b_far", "b_near")[0] == pytest.approx(expected, abs=1e-4)
    assert abs(s(net, "v_near", "a_near")[0]) < 1e-9


def test_fft_pulse_of_flat_delayed_channel():
    freqs = np.arange(1001) * 50e6
    delay = 200e-12
    data = np.zeros((len(freqs), 6, 6), dtype=complex)
    data[:, 1, 0] = 0.5 * np.exp(-2j * np.pi * freqs * delay)
    net = skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="Hz"), s=data, z0=50)
    time, volts = sparams.pulse_response_fft(net, width=500e-12, edge=60e-12, start=100e-12)

    # 1 V behind 50 ohm gives 0.5 V incident, so 0.25 V after S21 = 0.5
    assert volts.max() == pytest.approx(0.25, rel=0.01)
    above = time[volts > 0.125] * 1e12
    assert above[0] == pytest.approx(100 + 30 + delay * 1e12, abs=4)
    assert above[-1] - above[0] == pytest.approx(500, abs=6)


def test_rise_of_known_edges():
    time = np.linspace(0, 1e-9, 10001)
    ramp = np.clip((time - 100e-12) / 100e-12, 0, 1)
    assert sparams.rise_20_80(time, ramp) * 1e12 == pytest.approx(60, rel=1e-3)
    tau = 50e-12
    exponential = np.where(time > 0, 1 - np.exp(-time / tau), 0)
    exponential[0] = 0
    assert sparams.rise_20_80(time, exponential) * 1e12 == pytest.approx(tau * 1e12 * np.log(4), rel=1e-2)
    with pytest.raises(sparams.ChannelError):
        sparams.rise_20_80(time, -ramp)

# ------------------------------------------------------------------------------
# Channel as written
# ------------------------------------------------------------------------------


def test_loss_at_1ghz(spot):
    net = spot[1e9]
    assert sparams.s_db(net, "v_far", "v_near", 1e9) == pytest.approx(LOSS_DB, abs=0.1)
    assert s(net, "v_near", "v_far")[0] == pytest.approx(s(net, "v_far", "v_near")[0], abs=1e-6)

    # branches alternate along the line, so the two ends match only closely
    assert s(net, "v_far", "v_far")[0] == pytest.approx(s(net, "v_near", "v_near")[0], abs=1e-3)


def test_line_totals():
    parts = elements(NETLIST)
    series = [value for name, _, _, value in parts if re.fullmatch(r"rv\d+", name)]
    assert len(series) >= MIN_SECTIONS

    victim = {"v_near", "v_far"} | {f"v{k}" for k in range(1, len(series))}
    to_ground = sum(value for name, a, b, value in parts if name.startswith("c") and not name.startswith("cbump")
                    and a in victim and b == "gnd")
    dielectric = sum(value for name, a, b, value in parts if re.fullmatch(r"cv\d+d", name))
    couple_a = sum(value for name, _, _, value in parts if name.startswith("cva"))
    couple_b = sum(value for name, _, _, value in parts if name.startswith("cvb"))
    c_line = to_ground + dielectric + couple_a + couple_b
    assert 0.15e-12 * LENGTH_MM <= c_line <= 0.2e-12 * LENGTH_MM

    # compare in fF, because pytest.approx allows 1e-12 absolute by default
    assert couple_a * 1e15 == pytest.approx(COUPLING * c_line * 1e15, rel=1e-3)
    assert couple_b * 1e15 == pytest.approx(COUPLING * c_line * 1e15, rel=1e-3)
    bumps = {a: value * 1e15 for name, a, _, value in parts if name.startswith("cbump")}
    assert bumps == {port: pytest.approx(C_BUMP * 1e15, rel=1e-3) for port in sparams.PORTS}

    # DC resistance seen by ngspice equals the series resistors written
    dc = sparams.network(NETLIST, fstart=0, fstop=2e3, points=3)
    r_dc = 2 * sparams.Z0 * (1 / dc.s[0, 1, 0].real - 1)
    assert r_dc == pytest.approx(sum(series), rel=2e-3)
    assert 10 < r_dc < 100


def test_pulse_matches_fft(sweep):
    width, edge, start = 500e-12, 60e-12, 100e-12
    time_fft, volts_fft = sparams.pulse_response_fft(sweep, width, edge, start)
    time_tran, volts_tran = sparams.pulse_response_tran(NETLIST, width, edge, start, stop=3e-9)
    window = time_fft <= 3e-9
    difference = np.interp(time_fft[window], time_tran, volts_tran) - volts_fft[window]
    peak = volts_tran.max()
    assert 0.3 < peak < 0.4
    assert np.abs(difference).max() < 0.03 * peak


def test_crosstalk(spot):
    # near DC both ends sit at 25 ohm and see the whole coupling capacitance
    c_couple = sum(value for name, _, _, value in elements(NETLIST) if name.startswith("cva"))
    lumped = 20 * np.log10(2 * np.pi * 10e6 * c_couple * sparams.Z0 / 2)
    for victim_end in ("v_near", "v_far"):
        assert sparams.s_db(spot[10e6], victim_end, "a_near", 10e6) == pytest.approx(lumped, abs=1.0)
        at_1g = sparams.s_db(spot[1e9], victim_end, "a_near", 1e9)
        assert -50 < at_1g < -30
        assert at_1g == pytest.approx(sparams.s_db(spot[1e9], victim_end, "b_near", 1e9), abs=0.05)

        # capacitive coupling rises with frequency, at most 20 dB a decade
        rise = sparams.s_db(spot[2e9], victim_end, "a_near", 2e9) - \
            sparams.s_db(spot[0.5e9], victim_end, "a_near", 0.5e9)
        assert 5 < rise / np.log10(4) < 20.5

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(sparams.ChannelError):
        sparams.network(tmp_path / "channel.spice", fstart=1e9, fstop=2e9, points=3)


@pytest.mark.parametrize("garble", ["truncated", "junk line", "no value", "bad value", "ports swapped",
                                    "empty"])
def test_garbled_netlist_raises(tmp_path, garble):
    text = NETLIST.read_text()
    first = next(line for line in text.splitlines() if re.match(r"Rv5\s", line))
    garbled = {
        "truncated": text[: len(text) // 2],
        "junk line": text.replace(first, first + "\n&&& ~~"),
        "no value": text.replace(first, first.rsplit(maxsplit=1)[0]),
        "bad value": text.replace(first, first + "x9q"),
        "ports swapped": text.replace("v_near v_far a_near", "v_near a_near v_far"),
        "empty": "",
    }[garble]
    assert garbled != text
    path = tmp_path / "channel.spice"
    path.write_text(garbled)
    with pytest.raises(sparams.ChannelError):
        sparams.network(path, fstart=1e9, fstop=2e9, points=3)
    with pytest.raises(sparams.ChannelError):
        sparams.pulse_response_tran(path, 500e-12, 60e-12, 100e-12, stop=1e-9)
