# ==============================================================================
# test_margin.py      blanking-window margins on known edges
# ==============================================================================

import numpy as np
import pytest

from hayline import frontend, margin, prbs

BIT = 1e-9
UI = BIT / 2
TABLE = {"rise500": 740e-12, "rise1000": 760e-12, "fall500": 700e-12, "fall1000": 780e-12}


def ideal_edges(bits):
    symbols = prbs.manchester(np.array(bits))
    boundaries = np.flatnonzero(frontend.transitions(symbols))
    times = boundaries * UI
    rising = frontend.transitions(symbols)[boundaries] > 0
    return times, rising, boundaries % 2 == 1


# ---- known answers ----

def test_equal_bits_give_tau_less_half_a_bit_early():
    times, rising, mid = ideal_edges([1, 1, 1, 1, 1, 1])
    arrivals = times + 750e-12
    assert np.allclose(margin.early(times, arrivals, mid), 250e-12)
    # two back: 1000 ps less 750 ps
    assert margin.worst(times, arrivals, mid)[1] == pytest.approx(250e-12)


def test_alternating_bits_give_a_bit_less_tau_late():
    times, rising, mid = ideal_edges([0, 1, 0, 1, 0, 1, 0, 1])
    arrivals = times + 800e-12
    assert margin.early(times, arrivals, mid).size == 0
    assert np.min(margin.late(times, arrivals, mid)) == pytest.approx(200e-12)


def test_each_edge_takes_its_own_polarity_and_pulse():
    # 1, 1, 0: edges rise (mid of bit 0), fall (boundary), rise (mid of bit 1), fall (mid of bit 2)
    times = np.array([0.5e-9, 1.0e-9, 1.5e-9, 2.5e-9])
    rising = np.array([True, False, True, False])
    tau = margin.tau_of_edges(times, rising, TABLE)
    assert tau[1] == pytest.approx(TABLE["fall500"])
    assert tau[2] == pytest.approx(TABLE["rise500"])
    assert tau[3] == pytest.approx(TABLE["fall1000"])


def test_pulse_between_the_ends_interpolates():
    times = np.array([0.0, 750e-12])
    tau = margin.tau_of_edges(times, np.array([True, True]), TABLE)
    assert tau[1] == pytest.approx(750e-12)


def test_swapped_polarity_changes_the_delay():
    times = np.array([0.0, 500e-12, 1000e-12])
    upright = margin.tau_of_edges(times, np.array([True, False, True]), TABLE)
    swapped = margin.tau_of_edges(times, np.array([False, True, False]), TABLE)
    assert upright[1] == pytest.approx(TABLE["fall500"])
    assert swapped[1] == pytest.approx(TABLE["rise500"])


def test_a_short_delay_fails_the_early_side_only():
    times, _, mid = ideal_edges([1, 1, 0, 1, 1, 0, 0, 1])
    arrivals = times + 450e-12
    early, late = margin.worst(times, arrivals, mid)
    assert early == pytest.approx(-50e-12)
    assert late > 0
    assert margin.errors(times, arrivals, mid) > 0


def test_a_long_delay_fails_the_late_side_only():
    times, _, mid = ideal_edges([1, 1, 0, 1, 1, 0, 0, 1])
    arrivals = times + 1050e-12
    early, late = margin.worst(times, arrivals, mid)
    assert early > 0
    assert late == pytest.approx(-50e-12)


def test_worst_picks_the_smallest_in_either_order():
    times, _, mid = ideal_edges([1, 1, 1, 0, 0, 0])
    arrivals = times + 750e-12
    first = arrivals.copy()
    first[0] -= 30e-12      # the first mid-bit edge comes through early
    last = arrivals.copy()
    last[-3] -= 40e-12
    assert margin.worst(times, first, mid)[0] == pytest.approx(220e-12)
    assert margin.worst(times, last, mid)[0] == pytest.approx(210e-12)


def test_jitter_allowance_is_two_edges_at_1e12():
    assert margin.jitter_allowance() == pytest.approx(7.03 * np.sqrt(2) * 8e-12)
    assert margin.jitter_allowance() == pytest.approx(79.5e-12, abs=0.1e-12)


def test_clean_edges_have_no_errors():
    times, _, mid = ideal_edges(prbs.prbs7(127).tolist())
    assert margin.errors(times, times + 750e-12, mid) == 0


# ---- garbled input fails ----

def test_edges_out_of_order_fail():
    times, _, mid = ideal_edges([1, 1, 0, 1])
    times = times.copy()
    times[[1, 2]] = times[[2, 1]]
    with pytest.raises(margin.MarginError):
        margin.worst(times, times + 750e-12, mid)


def test_two_boundaries_in_a_row_fail():
    times, _, mid = ideal_edges([1, 1, 0, 1, 1])
    mid = mid.copy()
    mid[2] = False
    mid[1] = False
    with pytest.raises(margin.MarginError):
        margin.early(times, times + 750e-12, mid)


def test_missing_arrival_fails():
    times, _, mid = ideal_edges([1, 1, 0, 1])
    arrivals = times + 750e-12
    arrivals[2] = np.nan
    with pytest.raises(margin.MarginError):
        margin.late(times, arrivals, mid)


def test_unequal_lengths_fail():
    times, _, mid = ideal_edges([1, 1, 0, 1])
    with pytest.raises(margin.MarginError):
        margin.worst(times, times[:-1] + 750e-12, mid)
