# ==============================================================================
# test_rate.py        bench timing, target and delays at another bit period
# ==============================================================================

import numpy as np
import pytest

from hayline import lane, line, margin, model, prbs

FOUR = {"rise500": 740e-12, "rise1000": 760e-12, "fall500": 700e-12, "fall1000": 780e-12}
TABLE = {name: FOUR[line.group(name)] for name in line.VARIANTS}


# ---- target count ----

def test_target_at_the_lane_rate_is_the_reset_value():
    assert model.rate_target(1e-9) == lane.reset_target()
    assert model.rate_target(1e-9, offset=5.5e-12) == 169
    assert model.rate_target(0.8e-9, offset=5.5e-12) == 169


def test_target_without_offset_is_128_over_three_quarters():
    assert model.rate_target(1e-9, offset=0.0) == 171
    assert model.rate_target(0.8e-9, offset=0.0) == 171


def test_target_follows_the_offset_against_the_bit():
    # 128 T / (0.75 T + 250 ps): 128 at 1 ns, 102.4 at half of it
    assert model.rate_target(1e-9, offset=250e-12) == 128
    assert model.rate_target(0.5e-9, offset=250e-12) == 102


def test_lane_benches_take_the_reset_value_at_their_own_rate():
    assert lane.rate_target(lane.LANE_BITS["lane"]) == lane.reset_target()
    assert lane.rate_target(lane.LANE_BITS["lane_fast"]) == model.rate_target(0.8e-9)


# ---- bench timing ----

def test_timing_at_1_gbps_is_the_lane_deck_as_it_was():
    timing = lane.Timing()
    assert timing.ck1g_delay == pytest.approx(1.0e-9)
    assert timing.ck500_delay == pytest.approx(2.1e-9)
    assert timing.ck250_delay == pytest.approx(1.5e-9)
    assert timing.word_delay == pytest.approx(-0.5e-9)
    assert timing.first_symbol == pytest.approx(7.24e-9)
    assert timing.reset_release == pytest.approx(22e-9)


def test_timing_follows_the_bit_with_cell_delays_fixed():
    timing = lane.Timing(bit=0.8e-9)
    assert timing.ck1g_delay == pytest.approx(0.8e-9)
    assert timing.ck250_delay == pytest.approx(1.2e-9)
    assert timing.ck500_delay == pytest.approx(1.7e-9)
    assert timing.word_delay == pytest.approx(-0.4e-9)
    assert timing.first_symbol == pytest.approx(5.84e-9)
    assert timing.reset_release == pytest.approx(17.6e-9)
    start, stop = timing.window
    assert start == pytest.approx(5.84e-9 + 24 * 0.8e-9)
    assert timing.stop - stop == pytest.approx(1.6e-9)


def test_deck_clocks_follow_the_bit(tmp_path):
    env = lane.Environment(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "tt", 1.8, 27.0)
    timing = lane.Timing(bit=0.8e-9)
    total = 4 * timing.words
    neighbours = [prbs.manchester(prbs.prbs7(total, seed=seed)) for seed in (0x15, 0x6A)]
    deck = lane.lane_deck(env, 9, timing, tmp_path / "s.spice", prbs.prbs7(total), neighbours)
    sources = {row.split()[0]: row.split("pulse(")[1].split() for row in deck.splitlines() if "pulse(" in row}
    assert sources["Vck1g"][-1] == "800.000p)"
    assert sources["Vck500"][-1] == "1600.000p)"
    assert sources["Vck250"][-1] == "3200.000p)"
    assert sources["Vck1g"][2] == "800.000p"


def test_far_eye_searches_two_bits():
    timing = lane.Timing(bit=0.8e-9)
    bits = prbs.prbs7(4 * timing.words)
    symbols = 1 - prbs.manchester(bits)
    time = np.arange(0.0, timing.stop, 5e-12)
    delay = 1.5e-9
    index = np.clip(np.floor((time - timing.first_symbol - delay) / (timing.bit / 2)).astype(int),
                    0, symbols.size - 1)
    wave = {"time": time, "v(padf)": 0.6 + 0.6 * symbols[index]}
    assert lane.far_eye(wave, timing, bits) == pytest.approx(0.6, abs=1e-6)


def test_model_and_lane_at_other_rates_fail():
    state = {"bit": 0.8e-9, "calibration": {"codes": [9] * 16}}
    env = lane.Environment(None, None, None, "tt", 1.8, 27.0)
    with pytest.raises(lane.LaneError):
        lane.run_lane(env, state, lane.Timing())


# ---- line pulses and delays ----

def test_line_pulses_are_half_and_whole_bits():
    assert line.pulses(1e-9) == pytest.approx([0.5e-9, 1e-9, 0.5e-9, 0.5e-9, 1e-9, 1e-9, 1e-9, 0.5e-9, 0.5e-9])
    assert line.pulses(0.8e-9) == pytest.approx([0.4e-9, 0.8e-9, 0.4e-9, 0.4e-9, 0.8e-9, 0.8e-9, 0.8e-9,
                                                 0.4e-9, 0.4e-9])
    assert line.data_window(1.8e-9, 0.5e-9) == pytest.approx(line.data_window(1.8e-9) - 3.25e-9)


def test_source_pulses_follow_the_bit():
    text = line.m_source([0.0], 1.8, 0.8e-9).split("pwl(")[1].rstrip(")").split()
    points = np.array(text, dtype=float).reshape(-1, 2)
    starts = points[1::2, 0]            # each change is a ramp's start and end
    assert np.diff(starts)[:5] == pytest.approx([0.4e-9, 0.8e-9, 0.4e-9, 0.4e-9, 0.8e-9], abs=1e-15)


def test_pulses_between_half_and_whole_bit_interpolate():
    # at 800 ps a bit, a 600 ps pulse lies halfway between 400 and 800 ps
    times = np.array([0.0, 800e-12, 1400e-12])
    rising = np.array([True, False, True])
    tau = margin.tau_of_edges(times, rising, TABLE, bit=0.8e-9)
    assert tau[1] == pytest.approx(FOUR["fall1000"])
    assert tau[2] == pytest.approx((FOUR["rise500"] + FOUR["rise1000"]) / 2)
    # the same edges read against 1 ns pulses are short ones
    tau = margin.tau_of_edges(times, rising, TABLE, bit=1.6e-9)
    assert tau[1] == pytest.approx(FOUR["fall500"])
    assert tau[2] == pytest.approx(FOUR["rise500"])


def test_budget_window_is_a_quarter_bit():
    codes = np.arange(32)
    tau = 400e-12 + 12e-12 * codes
    table = line.LineTable(codes, {name: tau for name in line.VARIANTS}, tau + 5e-12)
    drift = model.Drift(dict.fromkeys(line.DELAYS, 0.0), dict.fromkeys(line.DELAYS, 0.0), model.DRIFT_INTERVAL)
    state = model.lane_state(table, 17, 169, drift, bit=0.8e-9)
    result = model.run_lanes(np.zeros(8), [state], 2000, margin.Aperture(), seed=3, jitter=0.0, bit=0.8e-9)[0]
    # ideal edges: the early side is tau less 400 ps, and the items say the same
    assert result.early == pytest.approx(state.trained.delays(-1)["rise500_500"] - 400e-12)
    assert result.early == pytest.approx(margin.side(result.early_items, 0.8e-9))
    assert result.early_items["interval"] == pytest.approx(0.0, abs=1e-15)
    assert result.late_items["centring"] == pytest.approx(state.trained.centre - 600e-12)
