# ==============================================================================
# test_line.py        delay-line tables from synthetic m and md
# ==============================================================================

import numpy as np
import pytest

from hayline import line

VDD = 1.8
STEP = 2e-12


def square(times, senses, stop, start_level):
    """A trace with 10 ps ramps at the given crossings."""
    time = np.arange(0.0, stop, STEP)
    level = np.full(time.size, float(start_level))
    for t, sense in zip(times, senses):
        ramp = np.clip((time - t) / 10e-12 + 0.5, 0.0, 1.0)
        level = np.where(time >= t - 5e-12, (1 - ramp) * level + ramp * (sense > 0), level)
    return time, VDD * level


def window_edges(start, delays):
    """m edges of one data window and md edges delayed by the edge's own delay."""
    t = start + line.SETTLE
    widths = line.pulses(line.BIT)
    times, senses = [], []
    for k, level in enumerate(line.PATTERN):
        times.append(t)
        senses.append(1 if level else -1)
        if k < len(widths):
            t += widths[k]
    times = np.array(times)
    return times, np.array(senses), times + np.array(delays)


DELAYS = [800e-12, 780e-12, 760e-12, 700e-12, 720e-12, 790e-12]


def traces(delays=DELAYS, complement=True):
    width = line.data_window(1.0e-9)
    times, senses, later = window_edges(0.5e-9, delays)
    stop = 0.5e-9 + width
    time, m = square(times, senses, stop, 0)
    md_senses = -senses if complement else senses
    _, md = square(later, md_senses, stop, 1 if complement else 0)
    return time, m, md, [(0.5e-9, stop)]


# ---- known answers ----

def test_each_variant_reads_its_own_edge():
    time, m, md, windows = traces()
    delays = line.data_delays(time, m, md, VDD, windows)
    assert delays["fall1000"][0] == pytest.approx((780e-12 + 790e-12) / 2, abs=0.5e-12)
    assert delays["rise1000"][0] == pytest.approx(760e-12, abs=0.5e-12)
    assert delays["fall500"][0] == pytest.approx(700e-12, abs=0.5e-12)
    assert delays["rise500"][0] == pytest.approx(720e-12, abs=0.5e-12)


def test_ring_half_period_is_the_mean_md_spacing():
    half = 760e-12
    edges = 0.3e-9 + np.arange(12) * half
    senses = np.where(np.arange(12) % 2, -1, 1)
    time, md = square(edges, senses, 10e-9, 0)
    assert line.ring_halves(time, md, VDD, [(0.0, 10e-9)])[0] == pytest.approx(half, abs=0.2e-12)


def test_table_mean_and_offset():
    table = line.LineTable(np.arange(2), np.array([700e-12, 710e-12]), np.array([740e-12, 750e-12]),
                           np.array([720e-12, 730e-12]), np.array([760e-12, 770e-12]),
                           np.array([745e-12, 765e-12]))
    assert table.tau[1] == pytest.approx(740e-12)
    assert table.offset[0] == pytest.approx(15e-12)
    assert table.at(1)["ring_half"] == pytest.approx(765e-12)


def test_expected_half_fills_a_lost_code_above_the_rest():
    values = np.array([500e-12, 600e-12, np.nan])
    table = line.LineTable(np.arange(3), values, values, values, values)
    guess = line.expected_half(table)
    assert guess[2] > guess[1] > guess[0]


def test_expected_half_plans_a_lost_code_between_fast_ones_as_the_slowest():
    # code 1 lost its pulse between two fast codes, as in a line with two code bits swapped
    values = np.array([600e-12, np.nan, 620e-12, 1100e-12])
    table = line.LineTable(np.arange(4), values, values, values, values)
    guess = line.expected_half(table)
    assert guess[1] == pytest.approx(1.05 * 1100e-12 + 20e-12)
    assert guess[0] == pytest.approx(1.05 * 600e-12 + 20e-12)


def test_header_variant_sets_temperature_and_mismatch(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n")
    hot = line.header_variant(header, tmp_path, "hot", temp=105).read_text()
    assert ".temp 105" in hot and ".temp 27" not in hot
    mixed = line.header_variant(header, tmp_path, "mm", mismatch_seed=12).read_text()
    assert "MC_MM_SWITCH=1" in mixed and "seed=12" in mixed


def test_code_sources_step_each_bit():
    rows = [row for row in line.code_sources([(0.0, 0), (1e-9, 5)], VDD) if row.startswith("V")]
    risen = f"{1e-9 + line.EDGE:.6e} 1.8"
    # code 5 is bits 0 and 2
    assert [risen in row for row in rows] == [True, False, True, False, False]


# ---- garbled input ----

def test_lost_pulse_gives_no_delays():
    time, m, md, windows = traces()
    md = md.copy()
    # flatten md over the 500 ps pulse's copies
    hold = (time > 0.5e-9 + line.SETTLE + 2.6e-9) & (time < 0.5e-9 + line.SETTLE + 3.9e-9)
    md[hold] = md[np.flatnonzero(hold)[0] - 1]
    delays = line.data_delays(time, m, md, VDD, windows)
    assert all(np.isnan(values[0]) for values in delays.values())


def test_md_not_complemented_fails():
    time, m, md, windows = traces(complement=False)
    with pytest.raises(line.LineError):
        line.data_delays(time, m, md, VDD, windows)


def test_missing_m_edges_fail():
    time, m, md, windows = traces()
    with pytest.raises(line.LineError):
        line.data_delays(time, np.zeros_like(m), md, VDD, windows)


def test_short_ring_window_fails():
    edges = 0.3e-9 + np.arange(4) * 760e-12
    time, md = square(edges, [1, -1, 1, -1], 4e-9, 0)
    with pytest.raises(line.LineError):
        line.ring_halves(time, md, VDD, [(0.0, 4e-9)])


def test_header_without_mismatch_switch_fails(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(line.LineError):
        line.header_variant(header, tmp_path, "mm", mismatch_seed=12)


def test_parts_keep_the_codes_in_order(monkeypatch):
    import time

    calls = []

    def fake(env, folder, name, data, ring=(), guess=None, tau_max=None, header=None, vdd=None, bit=None):
        calls.append((name, list(data), list(ring)))
        time.sleep(0.05 if name.endswith("0") else 0.0)      # the first piece ends last
        delays = {variant: np.array(data, dtype=float) * 1e-12 + offset
                  for offset, variant in enumerate(line.VARIANTS)}
        return {"delays": delays, "ring_half": np.array(ring, dtype=float) * 2e-12 if ring else None}

    monkeypatch.setattr(line, "run", fake)
    result = line.run_parts(None, None, "data", list(range(5)), list(range(5)), None, None, None, None, None, 2)
    assert [call[:2] for call in sorted(calls)] == [("data0", [0, 1, 2]), ("data1", [3, 4])]
    assert list(result["delays"]["fall1000"] * 1e12) == pytest.approx([0, 1, 2, 3, 4])
    assert list(result["ring_half"] * 1e12) == pytest.approx([0, 2, 4, 6, 8])

    calls.clear()
    result = line.run_parts(None, None, "ring", [], list(range(32)), None, None, None, None, None, 2)
    assert [len(call[2]) for call in sorted(calls)] == [16, 16]
    assert result["delays"]["rise500"].size == 0
    assert list(result["ring_half"] * 1e12) == pytest.approx([2 * code for code in range(32)])
