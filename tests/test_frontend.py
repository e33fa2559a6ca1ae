# ==============================================================================
# test_frontend.py    edge-term fit at the decoder input
# ==============================================================================

import numpy as np
import pytest

from hayline import frontend, prbs

UI = 0.5e-9
FIRST = 2e-9
BETA = np.array([300e-12, 12e-12, -6e-12, 3e-12, -1e-12, 4e-12, -5e-12, 2e-12])


def streams(bits=96):
    victim = prbs.manchester(prbs.prbs7(bits))
    neighbours = [prbs.manchester(prbs.prbs7(bits, seed=seed)) for seed in frontend.NEIGHBOUR_SEEDS]
    return victim, neighbours


def crossings(victim, neighbours, beta=BETA, noise=0.0):
    boundaries = np.flatnonzero(frontend.transitions(victim))
    boundaries = boundaries[boundaries >= 4]
    times = FIRST + frontend.edge_times(beta, victim, *neighbours, boundaries, UI)
    times = times + np.random.default_rng(3).normal(0.0, noise, times.size)
    senses = frontend.transitions(victim)[boundaries]
    return times, senses, boundaries


# ---- known answers ----

def test_fit_recovers_every_term():
    victim, neighbours = streams()
    times, senses, _ = crossings(victim, neighbours)
    fit = frontend.fit(times, senses, victim, *neighbours, UI, FIRST)
    assert np.allclose(fit.beta, BETA, atol=1e-15)
    assert fit.residual_rms < 1e-15


def test_fit_residual_reads_the_noise():
    victim, neighbours = streams()
    times, senses, _ = crossings(victim, neighbours, noise=2e-12)
    fit = frontend.fit(times, senses, victim, *neighbours, UI, FIRST)
    assert fit.residual_rms == pytest.approx(2e-12, rel=0.25)
    assert np.allclose(fit.beta[1:], BETA[1:], atol=1e-12)


def test_polarity_term_is_half_the_rise_fall_difference():
    victim, neighbours = streams()
    beta = np.zeros(len(frontend.TERMS))
    beta[0], beta[1] = 200e-12, 10e-12
    times, senses, _ = crossings(victim, neighbours, beta)
    rising = times[senses > 0] - FIRST
    falling = times[senses < 0] - FIRST
    assert np.min(np.mod(rising, UI)) == pytest.approx(210e-12)
    assert np.min(np.mod(falling, UI)) == pytest.approx(190e-12)


def test_history_is_taken_against_the_level_left():
    # rising edge after a long low and falling edge after a long high read alike
    symbols = np.array([1, 1, 0, 0, 1, 1, 0, 0, 1], dtype=np.int8)
    quiet = np.zeros_like(symbols)
    matrix = frontend.terms(symbols, quiet, quiet, np.array([4, 6, 8]))
    assert list(matrix[:, 1]) == [1, -1, 1]
    assert list(matrix[:, 2]) == [1, 1, 1]
    assert list(matrix[:, 3]) == [-1, -1, -1]


def test_neighbour_term_follows_the_victim_polarity():
    symbols = np.array([0, 1, 0, 1, 0, 1], dtype=np.int8)
    same = symbols.copy()
    opposite = 1 - symbols
    matrix = frontend.terms(symbols, same, opposite, np.array([4, 5]))
    assert list(matrix[:, 6]) == [1, 1]
    assert list(matrix[:, 7]) == [-1, -1]


def test_assign_finds_a_whole_symbol_of_delay():
    victim, neighbours = streams()
    times, senses, boundaries = crossings(victim, neighbours)
    assert np.array_equal(frontend.assign(times, senses, victim, UI, FIRST), boundaries)
    later = frontend.assign(times + 2 * UI, senses, victim, UI, FIRST)
    assert np.array_equal(later, boundaries)


def test_eye_opening_of_a_clean_grid_is_the_symbol():
    assert frontend.eye_opening(np.arange(20) * UI + 100e-12, UI) == pytest.approx(UI)
    spread = np.arange(20) * UI + np.where(np.arange(20) % 2, 30e-12, 0.0)
    assert frontend.eye_opening(spread, UI) == pytest.approx(UI - 30e-12)


# ---- garbled input fails ----

def test_inverted_trace_is_refused():
    victim, neighbours = streams()
    times, senses, _ = crossings(victim, neighbours)
    with pytest.raises(frontend.FrontEndError):
        frontend.assign(times, -senses, victim, UI, FIRST)


def test_missing_edge_is_refused():
    victim, neighbours = streams()
    times, senses, _ = crossings(victim, neighbours)
    with pytest.raises(frontend.FrontEndError):
        frontend.fit(np.delete(times, 20), np.delete(senses, 20), victim, *neighbours, UI, FIRST)


def test_too_few_edges_fail():
    victim, neighbours = streams()
    times, senses, _ = crossings(victim, neighbours)
    with pytest.raises(frontend.FrontEndError):
        frontend.fit(times[:5], senses[:5], victim, *neighbours, UI, FIRST)


def test_boundary_without_a_transition_fails():
    symbols = np.array([0, 1, 1, 0, 1, 0], dtype=np.int8)
    with pytest.raises(frontend.FrontEndError):
        frontend.terms(symbols, symbols, symbols, np.array([5, 2]))


def test_the_fit_never_sees_the_lanes_pattern():
    run = frontend.Run()
    victim, neighbours = frontend.patterns(run)
    again, _ = frontend.patterns(run)
    assert np.array_equal(victim, again)
    lane = prbs.manchester(prbs.prbs7(2 * 127))
    # no stretch of 16 bits of the fit's victim appears anywhere in the lane's PRBS7
    text = "".join(map(str, lane[::2]))
    bits = "".join(map(str, victim[::2]))
    assert not any(bits[start:start + 16] in text for start in range(len(bits) - 16))
    assert len(neighbours) == 2 and not np.array_equal(neighbours[0], victim)
