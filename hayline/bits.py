# ==============================================================================
# bits.py             received bits against the PRBS sent
# ==============================================================================

import numpy as np


def _bit_array(bits, what):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError(f"{what} must be a 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{what} may hold only 0 and 1")
    return bits.astype(np.int8)


def compare(received, sent_period):
    """Errors, bits compared and offset at the best alignment to the sent period.

    Received bit k is set against sent_period[(offset + k) % period]. On a tie
    the smallest offset wins.
    """
    sent = _bit_array(sent_period, "sent period")
    received = _bit_array(received, "received stream")
    if sent.size == 0:
        raise ValueError("sent period is empty")
    if received.size < sent.size:
        raise ValueError(f"received stream holds {received.size} bits, at least one period ({sent.size}) needed")

    index = np.arange(received.size)
    errors = [int(np.count_nonzero(received != sent[(offset + index) % sent.size])) for offset in range(sent.size)]
    offset = int(np.argmin(errors))
    return errors[offset], int(received.size), offset


def words_to_stream(words, order=(0, 1, 2, 3)):
    """Serial bits from 4-bit words, word by word.

    Words are integers 0 to 15, or rows of four bits with column j holding d[j].
    `order` lists the bit indices in the order they were sent, d0 first by default.
    """
    order = [int(j) for j in order]
    if sorted(order) != [0, 1, 2, 3]:
        raise ValueError(f"order must list bits 0 to 3 once each, got {order}")
    words = np.asarray(words)
    if words.ndim == 1:
        if words.size and (not np.issubdtype(words.dtype, np.integer) or words.min() < 0 or words.max() > 15):
            raise ValueError("integer words must lie between 0 and 15")
        table = (words[:, None] >> np.arange(4)) & 1
    elif words.ndim == 2 and words.shape[1] == 4:
        table = _bit_array(words.ravel(), "word bits").reshape(-1, 4)
    else:
        raise ValueError(f"words must be integers or rows of 4 bits, got shape {words.shape}")
    return table[:, order].ravel().astype(np.int8)
