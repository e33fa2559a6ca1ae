# ==============================================================================
# test_measure_eye.py        eye height and width on built eyes
# ==============================================================================

import numpy as np
import pytest

from hayline.eye import eye_height, eye_width
from hayline.prbs import manchester, prbs7

UI = 500e-12
LOW, HIGH = 0.3, 1.5
LAG = 130e-12


def centre_eye(symbols, lag=LAG):
    """Straight lines between symbol centres, so the height at offset x is 1.2 (1 - 2|x|/ui)."""
    level = np.where(symbols == 1, HIGH, LOW)
    t = np.concatenate(([0.0], (np.arange(symbols.size) + 0.5) * UI + lag))
    v = np.concatenate(([level[0]], level))
    return t, v


def edge_trace(boundaries, first, edge=60e-12, stop=None):
    """Two-level trace toggling at each boundary with a linear edge centred on it."""
    t, v, level = [0.0], [first], first
    for b in boundaries:
        t += [b - edge / 2, b + edge / 2]
        v += [level, 1.8 - level]
        level = 1.8 - level
    t.append(stop if stop is not None else boundaries[-1] + 1e-9)
    v.append(level)
    return np.array(t), np.array(v)


SYMBOLS = manchester(prbs7(64))


# ---- height ----

def test_height_at_centre_and_off_centre():
    t, v = centre_eye(SYMBOLS)
    assert eye_height(t, v, SYMBOLS, UI, 0.0, [LAG]) == pytest.approx((1.2, LAG))
    height, _ = eye_height(t, v, SYMBOLS, UI, 0.0, [LAG + 0.25 * UI])
    assert height == pytest.approx(0.6)
    height, _ = eye_height(t, v, SYMBOLS, UI, 0.0, [LAG - 0.25 * UI])
    assert height == pytest.approx(0.6)


def test_height_negative_when_closed():
    t, v = centre_eye(SYMBOLS)
    height, _ = eye_height(t, v, SYMBOLS, UI, 0.0, [LAG + 0.75 * UI])
    assert height == pytest.approx(-0.6)
    height, _ = eye_height(t, v, 1 - SYMBOLS, UI, 0.0, [LAG])
    assert height == pytest.approx(-1.2)


def test_best_delay_first_or_last():
    t, v = centre_eye(SYMBOLS)
    assert eye_height(t, v, SYMBOLS, UI, 0.0, [LAG, LAG + 0.25 * UI]) == pytest.approx((1.2, LAG))
    assert eye_height(t, v, SYMBOLS, UI, 0.0, [LAG + 0.25 * UI, LAG]) == pytest.approx((1.2, LAG))


def test_phase_sweep_finds_the_lag():
    t, v = centre_eye(SYMBOLS)
    height, delay = eye_height(t, v, SYMBOLS, UI, 0.0, np.arange(0, 500e-12, 10e-12))
    assert delay == pytest.approx(LAG)
    assert height == pytest.approx(1.2)


def test_skip_and_trailing_symbols():
    t, v = centre_eye(SYMBOLS)
    v = v.copy()
    v[1] = HIGH - 0.4 if SYMBOLS[0] == 1 else LOW + 0.4
    assert eye_height(t, v, SYMBOLS, UI, 0.0, [LAG])[0] == pytest.approx(0.8)
    assert eye_height(t, v, SYMBOLS, UI, 0.0, [LAG], skip=1)[0] == pytest.approx(1.2)
    longer = np.concatenate((SYMBOLS, 1 - SYMBOLS))
    assert eye_height(t, v, longer, UI, 0.0, [LAG], skip=1)[0] == pytest.approx(1.2)


@pytest.mark.parametrize(
    "symbols, delays",
    [
        (np.where(SYMBOLS == 1, 2, 0), [LAG]),
        (np.ones(20, dtype=int), [LAG]),
        (SYMBOLS, []),
        (SYMBOLS, [-400e-12]),
    ],
)
def test_height_bad_input(symbols, delays):
    t, v = centre_eye(SYMBOLS)
    with pytest.raises(ValueError):
        eye_height(t, v, symbols, UI, 0.0, delays)


def test_height_bad_trace():
    t, v = centre_eye(SYMBOLS)
    with pytest.raises(ValueError):
        eye_height(t[::-1], v, SYMBOLS, UI, 0.0, [LAG])
    with pytest.raises(ValueError):
        eye_height(t, v[:-1], SYMBOLS, UI, 0.0, [LAG])


# ---- width ----

BOUNDARIES = 1e-9 + UI * np.arange(40)


def test_width_of_clean_trace():
    t, v = edge_trace(BOUNDARIES, 0.0)
    assert eye_width(t, v, 0.9, UI, 0.5e-9, 21e-9) == pytest.approx(UI, abs=1e-15)


def test_width_with_injected_offsets():
    moved = BOUNDARIES.copy()
    moved[7] += 20e-12
    moved[23] -= 15e-12
    t, v = edge_trace(moved, 0.0)
    assert eye_width(t, v, 0.9, UI, 0.5e-9, 21e-9) == pytest.approx(465e-12, abs=1e-15)


def test_width_counts_both_edges():
    # at 1.2 V a 60 ps edge crosses 10 ps late rising and 10 ps early falling
    t, v = edge_trace(BOUNDARIES, 0.0)
    assert eye_width(t, v, 1.2, UI, 0.5e-9, 21e-9) == pytest.approx(480e-12, abs=1e-15)


def test_width_grid_phase_across_the_wrap():
    moved = BOUNDARIES + 0.5 * UI - 5e-12
    moved[3] += 12e-12
    moved[30] -= 12e-12
    t, v = edge_trace(moved, 0.0)
    assert eye_width(t, v, 0.9, UI, 0.5e-9, 21.5e-9) == pytest.approx(476e-12, abs=1e-15)


def test_width_ignores_crossings_outside_window():
    moved = BOUNDARIES.copy()
    moved[1] += 100e-12
    t, v = edge_trace(moved, 0.0)
    assert eye_width(t, v, 0.9, UI, 2e-9, 21e-9) == pytest.approx(UI, abs=1e-15)
    assert eye_width(t, v, 0.9, UI, 0.5e-9, 21e-9) == pytest.approx(400e-12, abs=1e-15)


def test_width_too_few_crossings():
    t, v = edge_trace(BOUNDARIES, 0.0)
    with pytest.raises(ValueError, match="crossings"):
        eye_width(t, v, 0.9, UI, 0.5e-9, 4.2e-9)
    with pytest.raises(ValueError, match="crossings"):
        eye_width(t, v, 2.0, UI, 0.5e-9, 21e-9)


def test_width_window_outside_trace():
    t, v = edge_trace(BOUNDARIES, 0.0)
    with pytest.raises(ValueError, match="window"):
        eye_width(t, v, 0.9, UI, 0.5e-9, 30e-9)
