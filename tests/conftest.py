# ----------------------------------------------------------------------------
# conftest.py    shared synthetic waveforms
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).parent / "cases"


def square_wave(period, duty, delay, stop, vdd=1.2, rise=2e-9, points=200_000, seed=1):
    """Trapezoid wave, low until its first rising edge at delay, on an uneven grid."""
    corners_time = [0.0]
    corners_value = [0.0]
    for start in np.arange(delay, stop - period, period):
        for edge, before, after in ((start, 0.0, vdd), (start + duty * period, vdd, 0.0)):
            corners_time += [edge - rise / 2, edge + rise / 2]
            corners_value += [before, after]
    corners_time.append(stop)
    corners_value.append(0.0)

    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate(([0.0, stop], rng.uniform(0, stop, points))))
    return time, np.interp(time, corners_time, corners_value)
