# ==============================================================================
# test_measure_bits.py       bit comparison and word unpacking
# ==============================================================================

import numpy as np
import pytest

from hayline.bits import compare, words_to_stream
from hayline.prbs import prbs7

SENT = prbs7(127)


def received(offset, length, flips=()):
    stream = np.tile(SENT, 4)[offset:offset + length].copy()
    stream[list(flips)] ^= 1
    return stream


@pytest.mark.parametrize("offset", [0, 5, 100, 126])
def test_clean_stream_at_any_offset(offset):
    assert compare(received(offset, 300), SENT) == (0, 300, offset)


def test_errors_are_counted():
    assert compare(received(40, 300, flips=(3, 150, 299)), SENT) == (3, 300, 40)


def test_exactly_one_period():
    assert compare(received(77, 127, flips=(0,)), SENT) == (1, 127, 77)


@pytest.mark.parametrize(
    "stream",
    [
        received(0, 126),
        np.where(received(0, 200) == 1, 2, 0),
        received(0, 200).reshape(2, 100),
    ],
)
def test_bad_stream(stream):
    with pytest.raises(ValueError):
        compare(stream, SENT)


def test_words_d0_first():
    assert words_to_stream([0b0001, 0b1000]).tolist() == [1, 0, 0, 0, 0, 0, 0, 1]
    assert words_to_stream([0b0001, 0b1000], order=(3, 2, 1, 0)).tolist() == [0, 0, 0, 1, 1, 0, 0, 0]
    assert words_to_stream([[1, 0, 0, 0], [0, 0, 0, 1]]).tolist() == [1, 0, 0, 0, 0, 0, 0, 1]


def test_words_round_trip():
    stream = prbs7(4 * 50)
    words = (stream.reshape(-1, 4) << np.arange(4)).sum(axis=1)
    assert np.array_equal(words_to_stream(words), stream)


@pytest.mark.parametrize(
    "words, order",
    [
        ([3, 16], (0, 1, 2, 3)),
        ([3, -1], (0, 1, 2, 3)),
        ([3, 4], (0, 1, 1, 3)),
        ([[1, 0, 2, 0]], (0, 1, 2, 3)),
        ([[1, 0, 1]], (0, 1, 2, 3)),
        ([0.5, 3], (0, 1, 2, 3)),
    ],
)
def test_bad_words(words, order):
    with pytest.raises(ValueError):
        words_to_stream(words, order)
