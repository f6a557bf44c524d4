# ----------------------------------------------------------------------------
# startup.py    first full period and settling after a start
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, falling_edges, rising_edges

BAND          = 0.01
SETTLED       = 3
RUNT_FRACTION = 0.5


@dataclass
class Periods:
    start: np.ndarray
    high: np.ndarray
    low: np.ndarray

    @property
    def length(self):
        return self.high + self.low

    @property
    def end(self):
        return self.start + self.length

    def __len__(self):
        return len(self.start)


@dataclass
class Start:
    event: float
    first_s: float
    settle_s: float | None
    period: float
    high: float
    low: float
    periods: int
    runts: int

    @property
    def first_us(self):
        return self.first_s * 1e6

    @property
    def settle_us(self):
        return None if self.settle_s is None else self.settle_s * 1e6


def periods_after(time, value, level, event, end=math.inf):
    """Whole periods, rising edge to rising edge, that start after event and end by end."""
    rises = rising_edges(time, value, level)
    falls = falling_edges(time, value, level)
    rises = rises[(rises > event) & (rises <= end)]

    high, low = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges between the rising edges at "
                               f"{first:g} and {second:g} s")
        high.append(inside[0] - first)
        low.append(second - inside[0])
    return Periods(rises[:-1], np.array(high), np.array(low))


def start_after(time, value, level, event, end=math.inf):
    """End of the first full period and of settling after event, both in seconds from it.

    The settled period and phases are the means of the last three periods in
    the window. Settling is given only when those three lie within the band.
    """
    periods = periods_after(time, value, level, event, end)
    if len(periods) < SETTLED:
        raise MeasureError(f"{len(periods)} whole periods after {event:g} s, need {SETTLED}")

    period = periods.length[-SETTLED:].mean()
    high = periods.high[-SETTLED:].mean()
    low = periods.low[-SETTLED:].mean()

    full = (periods.high >= RUNT_FRACTION * high) & (periods.low >= RUNT_FRACTION * low)
    if not full.any():
        raise MeasureError(f"no full period after {event:g} s")
    first = int(np.argmax(full))

    in_band = np.abs(periods.length - period) <= BAND * period
    settle = None
    if in_band[-SETTLED:].all():
        outside = np.nonzero(~in_band)[0]
        settled = outside[-1] + 1 if len(outside) else 0
        settle = periods.end[settled] - event

    return Start(event, periods.end[first] - event, settle, period, high, low, len(periods), first)


def worst(values):
    """Largest of the values, or None when any of them is None."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    if any(value is None for value in values):
        return None
    return max(values)
