# ==============================================================================
# test_measure_prbs.py       PRBS7, Manchester symbols and PWL text
# ==============================================================================

import numpy as np
import pytest

from hayline.prbs import manchester, prbs7, pwl

# b[k] = b[k-7] XOR b[k-6] with the seven bits before b[0] all ones
FIRST_16 = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


# ---- PRBS7 ----

def test_prbs7_first_bits():
    assert prbs7(16).tolist() == FIRST_16


def test_prbs7_recurrence_and_period():
    bits = prbs7(3 * 127)
    k = np.arange(7, bits.size)
    assert np.array_equal(bits[k], bits[k - 7] ^ bits[k - 6])
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:126], bits[1:127])


def test_prbs7_seed_shifts_the_sequence():
    period = prbs7(127)
    other = prbs7(127, seed=0x01)
    assert not np.array_equal(other, period)
    assert any(np.array_equal(other, np.roll(period, -s)) for s in range(127))


@pytest.mark.parametrize("n, seed", [(-1, 0x7F), (10, 0), (10, 0x80), (2.5, 0x7F)])
def test_prbs7_bad_arguments(n, seed):
    with pytest.raises(ValueError):
        prbs7(n, seed)


# ---- Manchester ----

def test_manchester_order():
    assert manchester([1, 0, 0, 1]).tolist() == [0, 1, 1, 0, 1, 0, 0, 1]


@pytest.mark.parametrize("bits", [[0, 2, 1], [], [[0, 1]]])
def test_manchester_bad_bits(bits):
    with pytest.raises(ValueError):
        manchester(bits)


# ---- PWL ----

def parse(text):
    lines = text.split("\n")
    assert all(line.startswith("+ ") for line in lines[1:])
    values = [float(x) for line in lines for x in line.lstrip("+ ").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_pwl_edges_centred_on_boundaries():
    t, v = parse(pwl([0, 1, 1, 0], ui=500e-12, t0=1e-9, edge=60e-12, vlow=0.2, vhigh=1.6))
    assert np.allclose(t, [0, 1.47e-9, 1.53e-9, 2.47e-9, 2.53e-9], rtol=0, atol=1e-18)
    assert np.allclose(v, [0.2, 0.2, 1.6, 1.6, 0.2])
    assert np.interp(1.5e-9, t, v) == pytest.approx(0.9)
    assert np.interp(2.0e-9, t, v) == pytest.approx(1.6)


def test_pwl_long_text_is_continued():
    text = pwl(manchester(prbs7(20)), 500e-12, 1e-9, 60e-12, 0, 1.8)
    t, _ = parse(text)
    assert text.count("\n") >= 5
    assert np.all(np.diff(t) > 0)


@pytest.mark.parametrize("ui, t0, edge", [(500e-12, 1e-9, 500e-12), (500e-12, 1e-9, 0), (0, 1e-9, 60e-12), (500e-12, -1e-9, 60e-12)])
def test_pwl_bad_timing(ui, t0, edge):
    with pytest.raises(ValueError):
        pwl([0, 1, 0], ui, t0, edge, 0, 1.8)
