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


DELAYS = [800e-12, 780e-12, 760e-12, 700e-12, 720e-12, 790e-12, 745e-12, 735e-12, 710e-12, 770e-12]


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
    assert delays["rise1000_500"][0] == pytest.approx(760e-12, abs=0.5e-12)
    assert delays["fall500_1000"][0] == pytest.approx(700e-12, abs=0.5e-12)
    assert delays["rise500_500"][0] == pytest.approx(720e-12, abs=0.5e-12)
    assert delays["fall1000_500"][0] == pytest.approx(790e-12, abs=0.5e-12)
    assert delays["rise1000_1000"][0] == pytest.approx(745e-12, abs=0.5e-12)
    assert delays["fall1000_1000"][0] == pytest.approx(735e-12, abs=0.5e-12)
    assert delays["rise500_1000"][0] == pytest.approx(710e-12, abs=0.5e-12)
    assert delays["fall500_500"][0] == pytest.approx(770e-12, abs=0.5e-12)


def test_every_variant_has_one_edge_after_two_pulses():
    assert sorted(line.VARIANTS) == sorted(f"{delay}_{before}" for delay in line.DELAYS for before in (500, 1000))
    assert all(len(edges) == 1 and edges[0] >= 2 for edges in line.VARIANTS.values())
    assert line.PATTERN[0] == 1 and len(line.PATTERN) == len(line.PULSE_BITS) + 1


def test_whole_bit_pulses_start_on_mid_bit_edges():
    starts = np.cumsum((0.0,) + line.PULSE_BITS)[:-1] * 2
    whole = np.array(line.PULSE_BITS) == 1.0
    assert np.all(starts[whole] % 2 == 1)


def test_ring_half_period_is_the_mean_md_spacing():
    half = 760e-12
    edges = 0.3e-9 + np.arange(12) * half
    senses = np.where(np.arange(12) % 2, -1, 1)
    time, md = square(edges, senses, 10e-9, 0)
    assert line.ring_halves(time, md, VDD, [(0.0, 10e-9)])[0] == pytest.approx(half, abs=0.2e-12)


def uniform(values, ring=None):
    return line.LineTable(np.arange(len(values)), {name: np.array(values) for name in line.VARIANTS}, ring)


def test_table_mean_offset_and_delays():
    delays = {name: np.array([700e-12, 710e-12]) + (40e-12 if name.startswith("fall") else 0.0)
              + (10e-12 if name.endswith("_1000") else 0.0) for name in line.VARIANTS}
    table = line.LineTable(np.arange(2), delays, np.array([745e-12, 765e-12]))
    assert table.tau[1] == pytest.approx(735e-12)
    assert table.offset[0] == pytest.approx(20e-12)
    assert table.delay("fall500")[0] == pytest.approx(745e-12)
    assert table.delay("rise1000")[1] == pytest.approx(715e-12)
    assert table.at(1)["ring_half"] == pytest.approx(765e-12)
    assert line.group("fall1000_500") == "fall1000"


def test_expected_half_fills_a_lost_code_above_the_rest():
    guess = line.expected_half(uniform([500e-12, 600e-12, np.nan]))
    assert guess[2] > guess[1] > guess[0]


def test_expected_half_plans_a_lost_code_between_fast_ones_as_the_slowest():
    # code 1 lost its pulse between two fast codes, as in a line with two code bits swapped
    guess = line.expected_half(uniform([600e-12, np.nan, 620e-12, 1100e-12]))
    assert guess[1] == pytest.approx(1.05 * 1100e-12 + 20e-12)
    assert guess[0] == pytest.approx(1.05 * 600e-12 + 20e-12)


def test_planned_half_follows_the_measured_codes():
    values = np.full(32, np.nan)
    values[[0, 31, 14, 15, 16]] = [500e-12, 1120e-12, 780e-12, 800e-12, 820e-12]
    guess = line.planned_half(uniform(values), [0, 14, 15, 16, 31])
    assert guess[15] == pytest.approx(1.05 * 800e-12 + 20e-12)
    # code 7 lies halfway between code 0 and code 14 as planned, with a tenth to spare
    assert guess[7] == pytest.approx(1.1 * (guess[0] + guess[14]) / 2)
    assert guess[20] > guess[16]


def test_planned_half_extends_lost_top_codes_by_code_not_by_place():
    # a fast rate loses the half-bit pulses at codes 16 and 31; the line's 25 ps a code below
    # them must carry on to code 31, fifteen codes past code 16, not two places past code 8
    values = np.full(32, np.nan)
    measured = [0, 2, 3, 4, 5, 6, 7, 8, 16, 31]
    values[measured[:8]] = 500e-12 + 25e-12 * np.array(measured[:8])
    guess = line.planned_half(uniform(values), measured)
    assert guess[31] == pytest.approx(1.05 * (500e-12 + 25e-12 * 31) + 20e-12)
    assert guess[16] == pytest.approx(1.05 * (500e-12 + 25e-12 * 16) + 20e-12)


def test_rxbuf_output_stage_drives_m(tmp_path):
    text = line.deck("header.spice", "cells.spice", 1.8, [(0.5e-9, 12)], [], 0.0, 10e-9, "t")
    assert "Xrx drv m VDD 0 bench_rxout" in text
    assert "bench_inv" not in text
    source = next(row for row in text.splitlines() if row.startswith("Vsrc"))
    first = 0.5e-9 + line.SETTLE
    assert f"{first:.6e} 0 {first + line.M_EDGE:.6e} 1.8" in source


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
    # flatten md over the copies of the half-bit pulses in the middle of the window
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
