# ----------------------------------------------------------------------------
# measure.py    edge timing and window codes
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

CLOCK_HZ     = 50e6
WINDOW_BITS  = (10, 13, 16, 19)
MIN_PERIODS  = 16


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------
def read_wrdata(path, pair=0):
    path = Path(path)
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                row = [float(word) for word in line.split()]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number line: {line.strip()!r}") from None
            if rows and len(row) != len(rows[0]):
                raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
            rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data")
    columns = len(rows[0])
    if columns % 2 or 2 * pair + 2 > columns:
        raise MeasureError(f"{path}: {columns} columns, no time and value pair {pair}")

    data = np.array(rows)
    time = data[:, 2 * pair]
    value = data[:, 2 * pair + 1]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return time, value


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = value[:-1]
    after = value[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before >= level) & (after < level))[0]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = before[index], after[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, value, level):
    return crossings(time, value, level, rising=True)


def falling_edges(time, value, level):
    return crossings(time, value, level, rising=False)


def frequency(time, value, vdd, settle):
    edges = rising_edges(time, value, vdd / 2)
    edges = edges[edges > settle]
    periods = len(edges) - 1
    if periods < MIN_PERIODS:
        raise MeasureError(f"{periods} whole periods after {settle:g} s, need {MIN_PERIODS}")
    return periods / (edges[-1] - edges[0])


# ----------------------------------------------------------------------------
# Counter window codes
# ----------------------------------------------------------------------------
def window_seconds(bits):
    if bits not in WINDOW_BITS:
        raise MeasureError(f"window of 2^{bits} clock cycles is not one of {WINDOW_BITS}")
    return 2**bits / CLOCK_HZ


def window_codes(f, bits=16):
    """Floor and ceiling codes, since the edge count over the window depends on phase."""
    cycles = f * window_seconds(bits)
    return math.floor(cycles), math.ceil(cycles)
