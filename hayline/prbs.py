# ==============================================================================
# prbs.py             PRBS7, Manchester symbols and PWL sources
# ==============================================================================

import numpy as np

PERIOD = 127


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1) from a Fibonacci register.

    The register holds the last seven bits sent, the newest in bit 0, and each
    new bit is bit 6 XOR bit 5. The default seed of all ones starts the
    sequence at its run of six zeros.
    """
    if not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")
    if not isinstance(seed, (int, np.integer)) or not 1 <= seed <= 0x7F:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed!r}")

    state = int(seed)
    bits = np.zeros(n, dtype=np.int8)
    for k in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[k] = bit
    return bits


def _check_bits(bits, what):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{what} must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{what} may hold only 0 and 1")
    return bits.astype(np.int8)


def manchester(bits):
    """Two symbols a bit: 1 is sent low then high, 0 high then low."""
    bits = _check_bits(bits, "bits")
    symbols = np.empty(2 * bits.size, dtype=np.int8)
    symbols[0::2] = 1 - bits
    symbols[1::2] = bits
    return symbols


def pwl(symbols, ui, t0, edge, vlow, vhigh, pairs_per_line=4):
    """PWL time-value pairs for an ngspice source sending `symbols`.

    Symbol i is held from t0 + i ui to t0 + (i + 1) ui, and each change is a
    linear ramp of `edge` seconds centred on the boundary. Lines after the
    first begin with '+', so the text can go straight inside pwl( ).
    """
    symbols = _check_bits(symbols, "symbols")
    if not ui > 0 or not 0 < edge < ui:
        raise ValueError(f"need ui > 0 and 0 < edge < ui, got ui={ui} edge={edge}")
    if t0 + ui - edge / 2 <= 0:
        raise ValueError(f"first edge would start at or before time 0 (t0={t0})")
    level = (vlow, vhigh)

    points = [(0.0, level[symbols[0]])]
    for i in range(1, symbols.size):
        if symbols[i] != symbols[i - 1]:
            boundary = t0 + i * ui
            points.append((boundary - edge / 2, level[symbols[i - 1]]))
            points.append((boundary + edge / 2, level[symbols[i]]))

    text = [f"{t:.9e} {v:.6g}" for t, v in points]
    lines = [" ".join(text[k:k + pairs_per_line]) for k in range(0, len(text), pairs_per_line)]
    return "\n+ ".join(lines)
