# ==============================================================================
# test_measure_jitter.py     TIE on clocks with injected edge errors
# ==============================================================================

import numpy as np
import pytest

from hayline.jitter import tie, tie_pp

PERIOD = 1e-9
EDGE = 40e-12


def clock(rises, falls, stop):
    """0 to 1.8 V clock with linear edges centred on the given times."""
    edges = sorted([(r, 1.8) for r in rises] + [(f, 0.0) for f in falls])
    t, v = [0.0], [0.0]
    for time, level in edges:
        t += [time - EDGE / 2, time + EDGE / 2]
        v += [v[-1], level]
    t.append(stop)
    v.append(v[-1])
    return np.array(t), np.array(v)


# zero sum and zero index moment, so the fitted grid is the nominal one
RISE_ERROR = {10: 10e-12, 11: -10e-12, 29: -10e-12, 30: 10e-12}
FALL_ERROR = {5: 5e-12, 6: -5e-12, 33: -5e-12, 34: 5e-12}


def jittered(period=PERIOD, cycles=40):
    k = np.arange(cycles)
    rises = 1e-9 + k * period + np.array([RISE_ERROR.get(i, 0.0) for i in k])
    falls = 1.5e-9 + k * period + np.array([FALL_ERROR.get(i, 0.0) for i in k])
    return clock(rises, falls, 1e-9 + (cycles + 1) * period)


def test_rising_tie_is_the_injected_error():
    t, v = jittered()
    errors, period = tie(t, v, 0.9, "rise", PERIOD, 0.5e-9, 41e-9)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    expected = [RISE_ERROR.get(i, 0.0) for i in range(40)]
    assert np.allclose(errors, expected, atol=1e-16)
    assert tie_pp(t, v, 0.9, "rise", PERIOD, 0.5e-9, 41e-9) == pytest.approx(20e-12, abs=1e-16)


def test_falling_edge_is_measured_on_its_own():
    t, v = jittered()
    assert tie_pp(t, v, 0.9, "fall", PERIOD, 0.5e-9, 41e-9) == pytest.approx(10e-12, abs=1e-16)


def test_frequency_offset_and_missing_edge():
    k = np.delete(np.arange(200), 120)
    rises = 1e-9 + k * 1.01e-9
    t, v = clock(rises, rises + 0.5e-9, 205e-9)
    errors, period = tie(t, v, 0.9, "rise", PERIOD, 0.5e-9, 204e-9)
    assert period == pytest.approx(1.01e-9, rel=1e-9)
    assert np.ptp(errors) < 1e-15


def test_runt_is_refused():
    k = np.arange(20)
    rises = np.sort(np.append(1e-9 + k * PERIOD, 5.3e-9))
    falls = np.sort(np.append(1.5e-9 + k * PERIOD, 5.2e-9))
    t, v = clock(rises, falls, 22e-9)
    with pytest.raises(ValueError, match="glitch"):
        tie(t, v, 0.9, "rise", PERIOD, 0.5e-9, 21e-9)


def test_bad_input():
    t, v = jittered()
    with pytest.raises(ValueError, match="edge"):
        tie(t, v, 0.9, "both", PERIOD, 0.5e-9, 41e-9)
    with pytest.raises(ValueError, match="crossings"):
        tie(t, v, 0.9, "rise", PERIOD, 0.5e-9, 3.5e-9)
    with pytest.raises(ValueError, match="window"):
        tie(t, v, 0.9, "rise", PERIOD, 0.5e-9, 99e-9)
    with pytest.raises(ValueError, match="period"):
        tie(t, v, 0.9, "rise", -PERIOD, 0.5e-9, 41e-9)
