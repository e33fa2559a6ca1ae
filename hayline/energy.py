# ==============================================================================
# energy.py           supply energy per bit over a window
# ==============================================================================

import numpy as np

from hayline.eye import check_trace, check_window


def energy_per_bit(t, currents, vdd, t_start, t_stop, bits):
    """Energy the supplies deliver in the window, divided by the bits sent.

    Currents are the branch currents of the supply sources as ngspice gives
    them, negative while a source delivers power. A window in which the
    supplies take energy back in total means a sign slip, and is refused.
    """
    if isinstance(currents, np.ndarray) and currents.ndim == 1:
        raise ValueError("currents must be a list of arrays, one per supply source")
    if len(currents) == 0:
        raise ValueError("no supply currents given")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    if not isinstance(bits, (int, np.integer)) or bits < 1:
        raise ValueError(f"bit count must be a positive integer, got {bits!r}")
    total = np.zeros(np.shape(t))
    for current in currents:
        t, current = check_trace(t, current)
        total = total - current
    check_window(t, t_start, t_stop)

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    delivered = np.interp(times, t, total)
    energy = vdd * np.trapezoid(delivered, times)
    if energy <= 0:
        raise ValueError(f"supplies absorb {-energy:.4g} J in the window, which points to a swapped current sign")
    return float(energy / bits)
