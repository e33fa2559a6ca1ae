# ==============================================================================
# test_margin.py      blanking-window margins on known edges
# ==============================================================================

import numpy as np
import pytest

from hayline import frontend, margin, prbs
from hayline.line import DELAYS, VARIANTS

BIT = 1e-9
UI = BIT / 2
FOUR = {"rise500": 740e-12, "rise1000": 760e-12, "fall500": 700e-12, "fall1000": 780e-12}
# each variant 6 ps longer after a whole-bit pulse before the last
TABLE = {name: FOUR[name.split("_")[0]] + (6e-12 if name.endswith("_1000") else 0.0) for name in VARIANTS}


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


def test_each_edge_takes_its_own_polarity_and_two_pulses():
    # 1, 1, 0: edges rise (mid of bit 0), fall (boundary), rise (mid of bit 1), fall (mid of bit 2)
    times = np.array([0.5e-9, 1.0e-9, 1.5e-9, 2.5e-9])
    rising = np.array([True, False, True, False])
    tau = margin.tau_of_edges(times, rising, TABLE)
    assert tau[0] == pytest.approx(TABLE["rise1000_1000"])
    assert tau[1] == pytest.approx(TABLE["fall500_1000"])
    assert tau[2] == pytest.approx(TABLE["rise500_500"])
    assert tau[3] == pytest.approx(TABLE["fall1000_500"])


def test_pulse_between_the_ends_interpolates():
    times = np.array([0.0, 1000e-12, 1750e-12])
    tau = margin.tau_of_edges(times, np.array([True, True, True]), TABLE)
    assert tau[2] == pytest.approx((TABLE["rise500_1000"] + TABLE["rise1000_1000"]) / 2)


def test_swapped_polarity_changes_the_delay():
    times = np.array([0.0, 500e-12, 1000e-12])
    upright = margin.tau_of_edges(times, np.array([True, False, True]), TABLE)
    swapped = margin.tau_of_edges(times, np.array([False, True, False]), TABLE)
    assert upright[1] == pytest.approx(TABLE["fall500_1000"])
    assert swapped[1] == pytest.approx(TABLE["rise500_1000"])


def test_a_table_without_a_variant_fails():
    partial = dict(TABLE)
    del partial["fall1000_500"]
    with pytest.raises(margin.MarginError):
        margin.tau_of_edges(np.array([0.0, 500e-12, 1000e-12]), np.array([True, False, True]), partial)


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


# ---- the flops' aperture ----

APERTURE = margin.Aperture(setup_set=40e-12, hold_set=12e-12, setup_clear=24e-12, hold_clear=4e-12)


@pytest.mark.parametrize("first", [True, False])
def test_each_launch_takes_its_own_flops_hold_and_setup(first):
    # equal bits start with a mid-bit edge of the first polarity, so every early pair is launched
    # by that polarity and every two-back late pair too
    times, rising, mid = ideal_edges([1] * 6 if first else [0] * 6)
    arrivals = times + 750e-12
    early, late = margin.worst(times, arrivals, mid, rising, APERTURE)
    launch = np.flatnonzero(mid)[0]
    assert rising[launch] == first
    assert early == pytest.approx(250e-12 - (4e-12 if first else 12e-12))
    assert late == pytest.approx(250e-12 - 40e-12)


def test_decision_point_and_half_aperture():
    assert APERTURE.centre(True) == pytest.approx(10e-12)
    assert APERTURE.centre(False) == pytest.approx(14e-12)
    assert APERTURE.mean_centre == pytest.approx(12e-12)
    assert APERTURE.half(True) == pytest.approx(14e-12)
    assert APERTURE.half(False) == pytest.approx(26e-12)


def test_a_hold_past_the_arrival_is_an_error():
    times, rising, mid = ideal_edges([1, 1, 1, 1])
    arrivals = times + 750e-12
    assert margin.errors(times, arrivals, mid, rising, APERTURE) == 0
    wide = margin.Aperture(0.0, 0.0, 0.0, 260e-12)
    assert margin.errors(times, arrivals, mid, rising, wide) > 0


# ---- the budget ----

def trained(split=0.0, drift=None):
    shape = {name: (-split if name.startswith("rise") else split) for name in VARIANTS}
    return margin.Trained(centre=752e-12, residual=9e-12, drift=drift or {name: 3e-12 for name in DELAYS},
                          shape=shape)


def edges(seed=3, bits=400, skew=7e-12):
    symbols = prbs.manchester(np.random.default_rng(seed).integers(0, 2, bits))
    boundaries = frontend.edge_boundaries(symbols, 4, symbols.size)
    rising = frontend.transitions(symbols)[boundaries] > 0
    times = boundaries * UI + np.where(rising, skew, 0.0) + 3e-12 * np.sin(boundaries)
    return times, rising, boundaries % 2 == 1


@pytest.mark.parametrize("aperture", [APERTURE, margin.Aperture(24e-12, 4e-12, 40e-12, 12e-12)])
def test_items_add_up_to_the_worst_pair(aperture):
    times, rising, mid = edges()
    lane = trained(split=8e-12, drift={"rise500": 2e-12, "rise1000": 3e-12, "fall500": 5e-12, "fall1000": 4e-12})
    jitter = margin.jitter_allowance()
    early, _ = margin.early_items(times, rising, mid, lane, aperture)
    late, _ = margin.late_items(times, rising, mid, lane, aperture)
    short = margin.arrivals(times, rising, lane.delays(-1))
    long = margin.arrivals(times, rising, lane.delays(+1))
    worst_early = np.min(margin.early(times, short, mid, aperture.hold(rising)))
    worst_late = np.min(margin.late(times, long, mid, aperture.setup(rising)))
    assert margin.side(early) == pytest.approx(worst_early - jitter, abs=1e-16)
    assert margin.side(late) == pytest.approx(worst_late - jitter, abs=1e-16)
    assert set(early) == set(margin.ITEMS) == set(late)
    assert early["residual"] == late["residual"] == pytest.approx(9e-12)
    assert early["centring"] == pytest.approx(-late["centring"])
    assert early["centring"] == pytest.approx(750e-12 - 752e-12 - aperture.mean_centre)


def test_items_name_the_edge_that_sets_the_side():
    # rising edges 8 ps short in the line: the early side is a rising launch, whose clear flop
    # holds 4 ps against the set flop's 12
    times, rising, mid = edges(skew=0.0)
    early, edge = margin.early_items(times, rising, mid, trained(split=8e-12), APERTURE)
    assert rising[edge - 1]
    assert early["aperture"] == pytest.approx(APERTURE.half(True))
    assert early["distortion"] == pytest.approx(8e-12 - (APERTURE.centre(True) - APERTURE.mean_centre))
    assert early["drift"] == pytest.approx(3e-12)


def test_quarter_bit_less_nothing_is_the_ideal_window():
    items = dict.fromkeys(margin.ITEMS, 0.0)
    assert margin.side(items) == pytest.approx(250e-12)
    assert margin.side(items, 0.8e-9) == pytest.approx(200e-12)
    items["aperture"] = 30e-12
    assert margin.side(items) == pytest.approx(220e-12)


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
