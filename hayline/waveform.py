# ==============================================================================
# waveform.py         ngspice wrdata files as numpy arrays
# ==============================================================================

import warnings
from pathlib import Path

import numpy as np


def raise_at_bad_line(path, columns):
    """Raise on the first line that is short, long or not numeric."""
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if fields and len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns where {columns} are needed")
        try:
            [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in '{line.strip()}'") from None


def read_wrdata(path, names, min_rows=2):
    """Read a file written by ngspice `wrdata` with one real vector per name.

    Each row holds a time and a value column per vector (t v1 t v2 ...). The
    result maps 'time' and each name to a float array.
    """
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"vector names must be unique, non-empty and not 'time': {names}")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")

    columns = 2 * len(names)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, comments=None, ndmin=2)
    except ValueError:
        raise_at_bad_line(path, columns)
        raise
    if len(data) < min_rows:
        raise ValueError(f"{path}: {len(data)} rows, at least {min_rows} needed")
    if data.shape[1] != columns:
        raise ValueError(f"{path}: {data.shape[1]} columns where {len(names)} vectors need {columns}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a NaN or infinite value")

    # every vector carries its own copy of the time scale
    time = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], time):
            raise ValueError(f"{path}: time column of '{names[k]}' differs from the first")
    step = np.diff(time)
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 2
        raise ValueError(f"{path}: time does not increase at data row {row}")

    result = {"time": time}
    for k, name in enumerate(names):
        result[name] = data[:, 2 * k + 1]
    return result
