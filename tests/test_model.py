# ==============================================================================
# test_model.py       line draws, calibration residual and lanes
# ==============================================================================

import numpy as np
import pytest

from hayline import frontend, margin, model
from hayline.line import LineTable

CODES = np.arange(32)


def linear_line(base=500e-12, step=16e-12, offset=10e-12, split=0.0):
    tau = base + step * CODES
    return LineTable(CODES, tau - split, tau - split, tau + split, tau + split, tau + offset)


NO_DRIFT = model.Drift(0.0, 0.0)


# ---- calibration residual ----

def test_trained_half_period_and_count():
    assert model.trained_half(169) == pytest.approx(757.4e-12, abs=0.1e-12)
    assert model.trained_half(171) == pytest.approx(748.5e-12, abs=0.1e-12)
    assert model.count_step(169) == pytest.approx(4.48e-12, abs=0.01e-12)


def test_step_near_picks_the_larger_side_either_way():
    table = linear_line()
    ring = table.ring_half.copy()
    ring[16:] += 20e-12      # a big step from 15 to 16
    wide_above = LineTable(CODES, table.rise500, table.rise1000, table.fall500, table.fall1000, ring)
    assert model.step_near(wide_above, 15) == pytest.approx(36e-12)
    assert model.step_near(wide_above, 16) == pytest.approx(36e-12)
    assert model.step_near(wide_above, 17) == pytest.approx(16e-12)
    assert model.step_near(wide_above, 0) == pytest.approx(16e-12)
    assert model.step_near(wide_above, 31) == pytest.approx(16e-12)


def test_lane_state_brackets_the_trained_tau():
    table = linear_line()
    target = 169
    state = model.lane_state(table, 15, target, model.Drift(1e-12, 5e-12))
    allowance = 8e-12 + 2 * model.count_step(target)
    assert state.allowance == pytest.approx(allowance)
    centre = model.trained_half(target) - 10e-12
    assert state.short["rise500"] == pytest.approx(centre - allowance - 10e-12)
    assert state.long["fall1000"] == pytest.approx(centre + allowance + 10e-12)
    assert state.drift == pytest.approx(10e-12)


def test_lane_state_keeps_each_delays_distortion():
    table = linear_line(split=20e-12)
    state = model.lane_state(table, 15, 169, NO_DRIFT)
    assert state.long["fall500"] - state.long["rise500"] == pytest.approx(40e-12)
    assert state.short["fall1000"] - state.short["rise1000"] == pytest.approx(40e-12)


def test_a_far_code_takes_its_own_residual():
    table = linear_line()
    state = model.lane_state(table, 25, 169, NO_DRIFT)
    assert state.residual == pytest.approx(table.ring_half[25] - model.trained_half(169))
    assert state.allowance == pytest.approx(abs(state.residual))


def test_lane_state_refuses_a_lost_code():
    table = linear_line()
    table.rise500[15] = np.nan
    with pytest.raises(model.ModelError):
        model.lane_state(table, 15, 169, NO_DRIFT)
    with pytest.raises(model.ModelError):
        model.lane_state(table, 32, 169, NO_DRIFT)


def test_drift_adds_both_slopes_as_magnitudes():
    assert model.Drift(-0.4e-12, 6e-12).tau == pytest.approx(8e-12)
    assert model.Drift(0.4e-12, -6e-12).tau == pytest.approx(8e-12)


# ---- line draws ----

def test_lane_zero_is_nominal_and_the_others_differ():
    nominal = linear_line()
    tables = model.draw_lines(nominal, model.Mismatch(0.02, 1e-12, 2e-12, 3e-12, 3), seed=4)
    assert len(tables) == model.LANES
    assert tables[0] is nominal
    assert np.max(np.abs(tables[1].tau - nominal.tau)) > 1e-12
    again = model.draw_lines(nominal, model.Mismatch(0.02, 1e-12, 2e-12, 3e-12, 3), seed=4)
    assert np.array_equal(again[5].ring_half, tables[5].ring_half)


def test_mismatch_sizes_from_known_samples():
    nominal = linear_line()
    near = [14, 15, 16]

    def sample(gain, offset):
        tau = nominal.tau[near] * (1 + gain)
        return LineTable(np.array(near), tau, tau, tau, tau, tau + 10e-12 + offset)

    size = model.mismatch_from_samples(nominal, [sample(0.01, 2e-12), sample(-0.01, -2e-12)], near)
    assert size.gain == pytest.approx(0.01)
    assert size.offset == pytest.approx(2e-12)
    assert size.step == pytest.approx(0.01 * 16e-12)
    assert size.distortion == pytest.approx(0.0, abs=1e-18)


def test_mismatch_needs_two_samples():
    with pytest.raises(model.ModelError):
        model.mismatch_from_samples(linear_line(), [linear_line()], [14, 15, 16])


# ---- lanes ----

def flat_beta(delay=300e-12):
    beta = np.zeros(len(frontend.TERMS))
    beta[0] = delay
    return beta


def test_ideal_edges_give_the_textbook_margins():
    state = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    results = model.run_lanes(flat_beta(), [state], 4000, 169, jitter=0.0)
    short = state.short["rise500"]
    long = state.long["rise500"]
    assert results[0].early == pytest.approx(short - 500e-12)
    assert results[0].late == pytest.approx(1000e-12 - long)
    assert results[0].errors == 0


def test_polarity_term_costs_the_early_side():
    state = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    beta = flat_beta()
    beta[1] = 20e-12        # rising edges 20 ps late, falling 20 ps early
    skewed = model.run_lanes(beta, [state], 4000, 169, jitter=0.0)[0]
    plain = model.run_lanes(flat_beta(), [state], 4000, 169, jitter=0.0)[0]
    assert plain.early - skewed.early == pytest.approx(40e-12, abs=0.5e-12)


def test_worst_lane_is_found_in_either_order():
    good = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    bad = model.lane_state(linear_line(), 15, 169, model.Drift(0.0, 30e-12))
    first = model.run_lanes(flat_beta(), [bad, good], 2000, 169, jitter=0.0)
    second = model.run_lanes(flat_beta(), [good, bad], 2000, 169, jitter=0.0)
    assert min(r.early for r in first) == pytest.approx(min(r.early for r in second))
    assert first[0].early < first[1].early and second[1].early < second[0].early


def test_jitter_makes_errors_only_without_margin():
    tight = model.lane_state(linear_line(), 0, 169, NO_DRIFT)     # tau near 500 ps
    results = model.run_lanes(flat_beta(), [tight], 4000, 169, jitter=margin.RANDOM_JITTER)
    assert results[0].errors > 0
    safe = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    assert model.run_lanes(flat_beta(), [safe], 4000, 169, jitter=margin.RANDOM_JITTER)[0].errors == 0


def test_model_speed_reaches_1e5_bits_a_second_a_lane():
    import time
    state = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    started = time.process_time()
    model.run_lanes(flat_beta(), [state] * 2, 200000, 169)
    rate = 2 * 200000 / (time.process_time() - started)
    assert rate > 1e5


def test_budget_items_add_up_to_each_margin():
    state = model.lane_state(linear_line(split=15e-12), 15, 169, model.Drift(0.2e-12, 6e-12))
    beta = flat_beta()
    beta[1], beta[2], beta[6] = 12e-12, -5e-12, 3e-12
    bits = model.lane_bits(3000, 1, seed=2)
    edges = model.lane_edges(beta, bits[1], bits[0], bits[2])
    early, late = model.lane_margins(edges, state)
    items = model.budget(edges, state, 169)
    assert sum(items["early"].values()) == pytest.approx(early, abs=1e-15)
    assert sum(items["late"].values()) == pytest.approx(late, abs=1e-15)
    assert items["early"]["window"] == pytest.approx(250e-12)
    assert items["early"]["drift"] == pytest.approx(-7e-12)
    # rising edges come 12 ps late, so a rise then a fall is the worst late pair, and the
    # rising edge's shorter delay gives back its 15 ps
    assert items["late"]["distortion"] == pytest.approx(15e-12)
    assert items["late"]["interval"] < -20e-12


def test_mismatch_leaves_out_a_lost_code():
    nominal = linear_line()
    near = [14, 15, 16]
    tau = nominal.tau[near] * 1.01
    lost = tau.copy()
    lost[2] = np.nan
    samples = [LineTable(np.array(near), lost, lost, lost, lost, tau + 10e-12),
               LineTable(np.array(near), tau, tau, tau, tau, tau + 10e-12)]
    size = model.mismatch_from_samples(nominal, samples, near)
    assert size.gain == pytest.approx(0.01)
    assert size.step == pytest.approx(0.01 * 16e-12)
    everything = np.full(3, np.nan)
    with pytest.raises(model.ModelError):
        model.mismatch_from_samples(nominal, [LineTable(np.array(near), everything, everything, everything,
                                                        everything, everything)] * 2, near)


def test_mismatch_steps_from_the_ring_when_both_neighbours_lost_their_pulse():
    # a line with swapped code bits: the codes either side of the centre are far slower
    nominal = linear_line()
    near = [14, 15, 16]
    tau = nominal.tau[near] * 1.01
    lost = tau.copy()
    lost[[0, 2]] = np.nan
    ring = nominal.ring_half[near] * 1.01
    samples = [LineTable(np.array(near), lost, lost, lost, lost, ring)] * 2
    size = model.mismatch_from_samples(nominal, samples, near)
    assert size.step == pytest.approx(0.01 * 16e-12)
    assert size.gain == pytest.approx(0.01)
