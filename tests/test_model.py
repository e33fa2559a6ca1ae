# ==============================================================================
# test_model.py       line draws, drift, target, calibration residual and lanes
# ==============================================================================

import numpy as np
import pytest

from hayline import frontend, margin, model
from hayline.line import DELAYS, VARIANTS, LineTable

CODES = np.arange(32)
JITTER = margin.jitter_allowance()


def linear_line(base=500e-12, step=16e-12, offset=10e-12, split=0.0, codes=CODES):
    tau = base + step * np.asarray(codes, dtype=float)
    delays = {name: tau - split if name.startswith("rise") else tau + split for name in VARIANTS}
    return LineTable(np.asarray(codes), delays, tau + offset)


def drift(temperature=0.0, supply=0.0, interval=model.DRIFT_INTERVAL):
    return model.Drift({name: temperature for name in DELAYS}, {name: supply for name in DELAYS}, interval)


NO_DRIFT = drift()


# ---- calibration residual ----

def test_trained_half_period_and_count():
    assert model.trained_half(169) == pytest.approx(757.4e-12, abs=0.1e-12)
    assert model.trained_half(171) == pytest.approx(748.5e-12, abs=0.1e-12)
    assert model.count_step(169) == pytest.approx(4.48e-12, abs=0.01e-12)


def test_step_near_picks_the_larger_side_either_way():
    table = linear_line()
    ring = table.ring_half.copy()
    ring[16:] += 20e-12      # a big step from 15 to 16
    wide_above = LineTable(CODES, table.delays, ring)
    assert model.step_near(wide_above, 15) == pytest.approx(36e-12)
    assert model.step_near(wide_above, 16) == pytest.approx(36e-12)
    assert model.step_near(wide_above, 17) == pytest.approx(16e-12)
    assert model.step_near(wide_above, 0) == pytest.approx(16e-12)
    assert model.step_near(wide_above, 31) == pytest.approx(16e-12)


def test_lane_state_brackets_the_trained_tau():
    target = 169
    state = model.lane_state(linear_line(), 15, target, drift(1e-12, 5e-12))
    allowance = 8e-12 + 2 * model.count_step(target)
    assert state.allowance == pytest.approx(allowance)
    centre = model.trained_half(target) - 10e-12
    assert state.trained.centre == pytest.approx(centre)
    assert state.trained.delays(-1)["rise500_1000"] == pytest.approx(centre - allowance - 10e-12)
    assert state.trained.delays(+1)["fall1000_500"] == pytest.approx(centre + allowance + 10e-12)


def test_lane_state_keeps_each_delays_distortion():
    state = model.lane_state(linear_line(split=20e-12), 15, 169, NO_DRIFT)
    long, short = state.trained.delays(+1), state.trained.delays(-1)
    assert long["fall500_500"] - long["rise500_500"] == pytest.approx(40e-12)
    assert short["fall1000_1000"] - short["rise1000_1000"] == pytest.approx(40e-12)


def test_a_far_code_takes_its_own_residual():
    table = linear_line()
    state = model.lane_state(table, 25, 169, NO_DRIFT)
    assert state.residual == pytest.approx(table.ring_half[25] - model.trained_half(169))
    assert state.allowance == pytest.approx(abs(state.residual))


def test_lane_state_refuses_a_lost_code():
    table = linear_line()
    table.delays["rise500_1000"][15] = np.nan
    with pytest.raises(model.ModelError):
        model.lane_state(table, 15, 169, NO_DRIFT)
    with pytest.raises(model.ModelError):
        model.lane_state(table, 32, 169, NO_DRIFT)


# ---- drift ----

def test_drift_adds_both_slopes_as_magnitudes():
    assert drift(-0.4e-12, 6e-12).delays["rise500"] == pytest.approx(8e-12)
    assert drift(0.4e-12, -6e-12).delays["fall1000"] == pytest.approx(8e-12)


def test_drift_follows_the_interval():
    assert drift(0.4e-12, 6e-12, 2 * model.DRIFT_INTERVAL).delays["rise1000"] == pytest.approx(16e-12)
    assert drift(0.4e-12, 6e-12, model.DRIFT_INTERVAL // 2).delays["rise1000"] == pytest.approx(4e-12)


def test_each_delay_keeps_its_own_slopes():
    def delays(**values):
        return {name: 700e-12 + values.get(name, 0.0) for name in DELAYS}

    cold, hot = delays(), delays(rise500=29e-12, fall1000=-14.5e-12)
    low, centre, high = delays(fall500=6e-12), delays(), delays(rise1000=-9e-12)
    found = model.drift_from_runs(cold, hot, low, centre, high, (-40.0, 105.0), model.DRIFT_INTERVAL)
    assert found.temperature["rise500"] == pytest.approx(0.2e-12)
    assert found.temperature["fall1000"] == pytest.approx(-0.1e-12)
    assert found.temperature["rise1000"] == pytest.approx(0.0)
    assert found.supply["fall500"] == pytest.approx(-6e-12)
    assert found.supply["rise1000"] == pytest.approx(-9e-12)
    assert found.delays["rise500"] == pytest.approx(1e-12)
    assert found.delays["rise1000"] == pytest.approx(9e-12)


def test_supply_takes_the_larger_direction_in_either_order():
    base = {name: 700e-12 for name in DELAYS}
    low = {name: 704e-12 for name in DELAYS}
    high = {name: 690e-12 for name in DELAYS}
    first = model.drift_from_runs(base, base, low, base, high, (-40.0, 105.0), model.DRIFT_INTERVAL)
    second = model.drift_from_runs(base, base, high, base, low, (-40.0, 105.0), model.DRIFT_INTERVAL)
    assert first.supply["rise500"] == pytest.approx(-10e-12)
    assert second.supply["rise500"] == pytest.approx(10e-12)


def test_a_drift_run_without_a_delay_fails():
    base = {name: 700e-12 for name in DELAYS}
    lost = dict(base, fall500=np.nan)
    with pytest.raises(model.ModelError):
        model.drift_from_runs(base, lost, base, base, base, (-40.0, 105.0), model.DRIFT_INTERVAL)


# ---- target ----

def test_target_centres_the_mean_decision_point():
    assert model.rate_target(1e-9, offset=0.0) == 171
    assert model.rate_target(1e-9, offset=5.5e-12) == 169
    assert model.target_offset(5.5e-12, 12e-12) == pytest.approx(-6.5e-12)
    # the ring trains 6.5 ps under 750 ps, so tau runs 12 ps short and the decision points centre
    assert model.rate_target(1e-9, offset=model.target_offset(5.5e-12, 12e-12)) == 172
    assert model.rate_target(0.8e-9, offset=5.5e-12) == 169


# ---- line draws ----

def test_lane_zero_is_nominal_and_the_others_differ():
    nominal = linear_line()
    tables = model.draw_lines(nominal, model.Mismatch(0.02, 1e-12, 2e-12, 3e-12, 10), seed=4)
    assert len(tables) == model.LANES
    assert tables[0] is nominal
    assert np.max(np.abs(tables[1].tau - nominal.tau)) > 1e-12
    again = model.draw_lines(nominal, model.Mismatch(0.02, 1e-12, 2e-12, 3e-12, 10), seed=4)
    assert np.array_equal(again[5].ring_half, tables[5].ring_half)


def run(tau, ring_step=16e-12, offset=10e-12, split=0.0):
    """A sample near the trained code: every delay at the code, the ring there and either side."""
    delays = {name: np.array([tau - split if name.startswith("rise") else tau + split]) for name in VARIANTS}
    ring = tau + offset + ring_step * np.array([-1.0, 0.0, 1.0])
    return model.Sample(delays, ring)


def test_mismatch_sizes_from_known_samples():
    nominal = run(740e-12)
    size = model.mismatch_from_samples([(nominal, run(740e-12 * 1.01, 16.2e-12, 12e-12)),
                                        (nominal, run(740e-12 * 0.99, 15.8e-12, 8e-12))])
    assert size.gain == pytest.approx(0.01)
    assert size.offset == pytest.approx(2e-12)
    assert size.step == pytest.approx(0.2e-12)
    assert size.distortion == pytest.approx(0.0, abs=1e-18)
    assert size.samples == 2


def test_distortion_is_each_delay_about_the_mean():
    nominal = run(740e-12)
    size = model.mismatch_from_samples([(nominal, run(740e-12, split=3e-12)), (nominal, run(740e-12, split=-3e-12))])
    assert size.distortion == pytest.approx(3e-12)
    assert size.gain == pytest.approx(0.0, abs=1e-15)


def test_each_sample_is_judged_against_its_own_temperature():
    cold, hot = run(700e-12), run(780e-12, ring_step=18e-12)
    size = model.mismatch_from_samples([(cold, run(707e-12)), (hot, run(772.2e-12, ring_step=18e-12))])
    assert size.gain == pytest.approx(0.01)
    assert size.step == pytest.approx(0.0, abs=1e-18)
    assert size.offset == pytest.approx(0.0, abs=1e-18)


def test_mismatch_needs_two_samples():
    nominal = run(740e-12)
    with pytest.raises(model.ModelError):
        model.mismatch_from_samples([(nominal, run(745e-12))])


def test_a_sample_that_lost_a_pulse_or_a_ring_code_fails():
    nominal = run(740e-12)
    lost = run(745e-12)
    lost.delays["fall500_1000"][0] = np.nan
    with pytest.raises(model.ModelError):
        model.mismatch_from_samples([(nominal, lost), (nominal, run(735e-12))])
    short = model.Sample(run(745e-12).delays, np.array([750e-12, 766e-12]))
    with pytest.raises(model.ModelError):
        model.mismatch_from_samples([(nominal, short), (nominal, run(735e-12))])


# ---- lanes ----

def flat_beta(delay=300e-12):
    beta = np.zeros(len(frontend.TERMS))
    beta[0] = delay
    return beta


NONE = margin.Aperture()


def test_ideal_edges_give_the_textbook_margins():
    state = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    results = model.run_lanes(flat_beta(), [state], 4000, NONE, jitter=0.0)
    short = state.trained.delays(-1)["rise500_500"]
    long = state.trained.delays(+1)["rise500_500"]
    assert results[0].early == pytest.approx(short - 500e-12)
    assert results[0].late == pytest.approx(1000e-12 - long)
    assert results[0].errors == 0


def test_jitter_item_comes_off_both_sides():
    state = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    quiet = model.run_lanes(flat_beta(), [state], 4000, NONE, jitter=0.0)[0]
    noisy = model.run_lanes(flat_beta(), [state], 4000, NONE)[0]
    assert quiet.early - noisy.early == pytest.approx(JITTER)
    assert noisy.late_items["jitter"] == pytest.approx(79.5e-12, abs=0.1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_each_flop_costs_its_own_polarity(swap):
    state = model.lane_state(linear_line(split=10e-12), 15, 169, NO_DRIFT)
    figures = (40e-12, 12e-12, 24e-12, 4e-12)
    aperture = margin.Aperture(*(figures[2:] + figures[:2] if swap else figures))
    plain = model.run_lanes(flat_beta(), [state], 4000, NONE, jitter=0.0)[0]
    found = model.run_lanes(flat_beta(), [state], 4000, aperture, jitter=0.0)[0]
    # falling edges run 10 ps long and rising ones 10 ps short, so the early side is set by a rising
    # launch (the clear flop's hold) and the late side by a falling one (the set flop's setup)
    hold = aperture.hold_clear
    setup = aperture.setup_set
    assert plain.early - found.early == pytest.approx(hold)
    assert plain.late - found.late == pytest.approx(setup)
    assert found.early_items["aperture"] == pytest.approx((aperture.setup_clear + aperture.hold_clear) / 2)
    assert found.late_items["aperture"] == pytest.approx((aperture.setup_set + aperture.hold_set) / 2)


def test_polarity_term_costs_the_early_side():
    state = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    beta = flat_beta()
    beta[1] = 20e-12        # rising edges 20 ps late, falling 20 ps early
    skewed = model.run_lanes(beta, [state], 4000, NONE, jitter=0.0)[0]
    plain = model.run_lanes(flat_beta(), [state], 4000, NONE, jitter=0.0)[0]
    assert plain.early - skewed.early == pytest.approx(40e-12, abs=0.5e-12)


def test_worst_lane_is_found_in_either_order():
    good = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    bad = model.lane_state(linear_line(), 15, 169, drift(0.0, 30e-12))
    first = model.run_lanes(flat_beta(), [bad, good], 2000, NONE, jitter=0.0)
    second = model.run_lanes(flat_beta(), [good, bad], 2000, NONE, jitter=0.0)
    assert min(r.early for r in first) == pytest.approx(min(r.early for r in second))
    assert first[0].early < first[1].early and second[1].early < second[0].early


def test_jitter_makes_errors_only_without_margin():
    tight = model.lane_state(linear_line(), 0, 169, NO_DRIFT)     # tau near 500 ps
    results = model.run_lanes(flat_beta(), [tight], 4000, NONE, jitter=margin.RANDOM_JITTER)
    assert results[0].errors > 0
    safe = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    assert model.run_lanes(flat_beta(), [safe], 4000, NONE, jitter=margin.RANDOM_JITTER)[0].errors == 0


def test_a_wide_hold_makes_errors():
    safe = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    wide = margin.Aperture(0.0, 300e-12, 0.0, 300e-12)
    assert model.run_lanes(flat_beta(), [safe], 2000, wide, jitter=0.0)[0].errors > 0


def test_model_speed_reaches_1e5_bits_a_second_a_lane():
    import time
    state = model.lane_state(linear_line(), 15, 169, NO_DRIFT)
    aperture = margin.Aperture(30e-12, 5e-12, 20e-12, 6e-12)
    started = time.process_time()
    model.run_lanes(flat_beta(), [state] * 2, 200000, aperture)
    rate = 2 * 200000 / (time.process_time() - started)
    assert rate > 1e5
