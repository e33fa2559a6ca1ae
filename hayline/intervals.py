# ==============================================================================
# intervals.py        Manchester edge intervals against their nominal spacing
# ==============================================================================

import numpy as np

from hayline.eye import check_trace, check_window, crossings


def expected_edges(bits, bit):
    """Nominal edge times from bit 0's start, their polarity and kind.

    A 1 is low then high, so its mid-bit edge rises. A boundary edge exists
    only between equal bits and goes the other way from the mid-bit edges
    on either side of it. Kind is 'mid' or 'boundary'.
    """
    times, sense, kind, owner = [], [], [], []
    for k, value in enumerate(bits):
        if k > 0 and bits[k - 1] == value:
            times.append(k * bit)
            sense.append(-1 if value else 1)
            kind.append("boundary")
            owner.append(k)
        times.append((k + 0.5) * bit)
        sense.append(1 if value else -1)
        kind.append("mid")
        owner.append(k)
    return np.array(times), np.array(sense), np.array(kind), np.array(owner)


def match(times, sense, nominal, nominal_sense, latency, bit):
    """Index of the nominal edge that each crossing belongs to, or None.

    A crossing belongs to the nominal edge within half a symbol of it. It must
    have that edge's polarity, and no two crossings may share an edge.
    """
    found = np.searchsorted(nominal + latency, times)
    index = []
    for time, edge, k in zip(times, sense, found):
        near = [j for j in (k - 1, k) if 0 <= j < nominal.size]
        if not near:
            return None
        j = min(near, key=lambda j: abs(time - nominal[j] - latency))
        if abs(time - nominal[j] - latency) >= bit / 4 or nominal_sense[j] != edge:
            return None
        index.append(j)
    index = np.array(index, dtype=int)
    if np.any(np.diff(index) <= 0):
        return None
    return index


def deviations(time, voltage, threshold, bits, first_symbol, bit, start, stop):
    """Worst deviation from nominal of the two interval kinds, in seconds.

    The waveform is m upright at the decoder input. first_symbol is the time
    at which bit 0 starts at the sender, and the latency to the node is
    searched over 0 to 2 bits. The kinds are a mid-bit edge to the boundary
    edge after it (nominal bit/2) and a mid-bit edge to the next mid-bit edge
    where the two bits differ (nominal bit). Only intervals with both edges
    inside [start, stop] count. Returns (boundary, mid).
    """
    time, voltage = check_trace(time, voltage)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D sequence of at least two 0s and 1s")
    if not bit > 0 or not np.isfinite(first_symbol):
        raise ValueError(f"need bit > 0 and a finite first_symbol, got {bit} and {first_symbol}")
    check_window(time, start, stop)

    nominal, nominal_sense, kind, owner = expected_edges(bits.astype(int), bit)
    nominal = nominal + first_symbol
    times, sense = crossings(time, voltage, threshold, start, stop)
    if times.size < 3:
        raise ValueError(f"{times.size} crossings of {threshold:.4g} V in the window, at least 3 needed")

    # latency candidates from the first crossing, each refined by the median offset
    fits = []
    for j in np.flatnonzero(nominal_sense == sense[0]):
        latency = times[0] - nominal[j]
        if not 0 <= latency < 2 * bit:
            continue
        index = match(times, sense, nominal, nominal_sense, latency, bit)
        if index is None:
            continue
        latency = float(np.median(times - nominal[index]))
        index = match(times, sense, nominal, nominal_sense, latency, bit)
        if index is not None and not any(abs(latency - other) < bit / 4 for other, _ in fits):
            fits.append((latency, index))
    if not fits:
        raise ValueError("no latency within two bits matches every crossing to an edge of its polarity")
    if len(fits) > 1:
        raise ValueError(f"{len(fits)} latencies match the crossings; the window holds too little of the pattern")
    latency, index = fits[0]

    # every nominal edge well inside the window must be there
    inside = np.flatnonzero((nominal + latency > start + bit / 4) & (nominal + latency < stop - bit / 4))
    missing = np.setdiff1d(inside, index)
    if missing.size:
        raise ValueError(f"no crossing for the {kind[missing[0]]} edge of bit {owner[missing[0]]} "
                         f"near {nominal[missing[0]] + latency:.6g} s")

    edge_time = dict(zip(index.tolist(), times.tolist()))
    boundary, mid = [], []
    for j in range(nominal.size - 1):
        if kind[j] != "mid" or j not in edge_time:
            continue
        following = j + 1
        if following in edge_time:
            interval = edge_time[following] - edge_time[j]
            if kind[following] == "boundary":
                boundary.append(interval - bit / 2)
            else:
                mid.append(interval - bit)
    if not boundary:
        raise ValueError("no mid-bit to boundary interval in the window")
    if not mid:
        raise ValueError("no mid-bit to mid-bit interval of unequal bits in the window")
    return float(np.max(np.abs(boundary))), float(np.max(np.abs(mid)))
