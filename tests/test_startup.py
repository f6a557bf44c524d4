# ----------------------------------------------------------------------------
# test_startup.py    first full period and settling on synthetic waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tempfreq.measure import MeasureError
from tempfreq.startup import periods_after, start_after, worst

VDD   = 1.2
LEVEL = VDD / 2
NS    = 1e-9
US    = 1e-6


def pulse_wave(phases, first_rise, stop, high_at_start=False, rise=2 * NS, points=200_000, seed=3):
    """Whole periods of (high, low) phases from first_rise, 2 ns edges, uneven grid."""
    corners_time = [0.0]
    corners_value = [VDD if high_at_start else 0.0]
    if high_at_start:
        fall = first_rise / 2
        corners_time += [fall - rise / 2, fall + rise / 2]
        corners_value += [VDD, 0.0]
    edge = first_rise
    for high, low in phases:
        for after, length in ((VDD, high), (0.0, low)):
            corners_time += [edge - rise / 2, edge + rise / 2]
            corners_value += [VDD - after, after]
            edge += length
    corners_time += [edge - rise / 2, edge + rise / 2, stop]
    corners_value += [0.0, VDD, VDD]

    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate(([0.0, stop], rng.uniform(0, stop, points))))
    return time, np.interp(time, corners_time, corners_value)


def settled_phases(count, high=90 * NS, low=210 * NS):
    return [(high, low)] * count


# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------
def test_periods_split_into_high_and_low():
    time, value = pulse_wave([(100 * NS, 300 * NS), (150 * NS, 250 * NS), (90 * NS, 210 * NS)],
                             first_rise=1 * US, stop=3 * US)
    periods = periods_after(time, value, LEVEL, event=0.5 * US)
    assert periods.start == pytest.approx([1.0 * US, 1.4 * US, 1.8 * US], abs=1e-12)
    assert periods.high == pytest.approx([100 * NS, 150 * NS, 90 * NS], abs=1e-12)
    assert periods.low == pytest.approx([300 * NS, 250 * NS, 210 * NS], abs=1e-12)


def test_periods_end_at_window_end():
    time, value = pulse_wave(settled_phases(10), first_rise=1 * US, stop=5 * US)
    assert len(periods_after(time, value, LEVEL, event=0.5 * US, end=2.05 * US)) == 3
    assert len(periods_after(time, value, LEVEL, event=1.05 * US, end=2.05 * US)) == 2


# ----------------------------------------------------------------------------
# First full period
# ----------------------------------------------------------------------------
def test_regular_start_ends_with_first_period():
    time, value = pulse_wave(settled_phases(8), first_rise=3.1 * US, stop=6 * US)
    start = start_after(time, value, LEVEL, event=1 * US)
    assert start.first_us == pytest.approx(2.4, abs=1e-6)
    assert start.settle_us == pytest.approx(2.4, abs=1e-6)
    assert start.period == pytest.approx(300 * NS, rel=1e-6)
    assert start.high == pytest.approx(90 * NS, rel=1e-5)
    assert start.low == pytest.approx(210 * NS, rel=1e-5)
    assert start.runts == 0


def test_runt_is_not_a_full_period():
    time, value = pulse_wave([(28 * NS, 49 * NS)] + settled_phases(6), first_rise=2 * US, stop=5 * US)
    start = start_after(time, value, LEVEL, event=1 * US)
    assert start.runts == 1
    assert start.first_us == pytest.approx(1.077 + 0.3, abs=1e-6)


@pytest.mark.parametrize("high, low, full", [
    (50 * NS, 110 * NS, True),     # both phases over half of 90 and 210 ns
    (40 * NS, 150 * NS, False),    # high under half
    (150 * NS, 100 * NS, False),   # low under half
    (0.55 * 90 * NS, 0.55 * 210 * NS, True),
    (0.45 * 90 * NS, 0.55 * 210 * NS, False),
    (0.55 * 90 * NS, 0.45 * 210 * NS, False),
])
def test_each_phase_against_half_of_its_own(high, low, full):
    time, value = pulse_wave([(high, low)] + settled_phases(5), first_rise=2 * US, stop=5 * US)
    start = start_after(time, value, LEVEL, event=1 * US)
    expected = 1 + (high + low) / US + (0 if full else 0.3)
    assert start.first_us == pytest.approx(expected, abs=1e-6)
    assert start.runts == (0 if full else 1)


def test_output_high_at_event_starts_at_next_rise():
    time, value = pulse_wave(settled_phases(6), first_rise=2 * US, stop=5 * US, high_at_start=True)
    start = start_after(time, value, LEVEL, event=0.5 * US)
    assert start.first_us == pytest.approx(1.8, abs=1e-6)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def test_settling_ends_with_first_period_in_band():
    lengths = [600, 550, 520, 510, 502, 500, 500, 500]
    time, value = pulse_wave([(length * NS / 2, length * NS / 2) for length in lengths],
                             first_rise=2 * US, stop=8 * US)
    start = start_after(time, value, LEVEL, event=1 * US)
    assert start.first_us == pytest.approx(1.6, abs=1e-6)
    assert start.settle_us == pytest.approx(1 + sum(lengths[:5]) / 1000, abs=1e-6)


def test_period_leaving_the_band_restarts_settling():
    lengths = [500, 500, 520, 500, 500, 500]
    time, value = pulse_wave([(length * NS / 2, length * NS / 2) for length in lengths],
                             first_rise=2 * US, stop=6 * US)
    start = start_after(time, value, LEVEL, event=1 * US)
    assert start.settle_us == pytest.approx(1 + sum(lengths[:4]) / 1000, abs=1e-6)


@pytest.mark.parametrize("step, in_band", [(504, True), (507.5, False)])
def test_band_is_one_percent(step, in_band):
    lengths = [500, 500, step, 500, 500, 500]
    time, value = pulse_wave([(length * NS / 2, length * NS / 2) for length in lengths],
                             first_rise=2 * US, stop=6 * US)
    start = start_after(time, value, LEVEL, event=1 * US)
    settled = 0 if in_band else 3
    assert start.settle_us == pytest.approx(1 + sum(lengths[:settled + 1]) / 1000, abs=1e-6)


def test_drifting_output_gives_no_settling():
    lengths = [500 * 0.98**number for number in range(8)]
    time, value = pulse_wave([(length * NS / 2, length * NS / 2) for length in lengths],
                             first_rise=2 * US, stop=8 * US)
    start = start_after(time, value, LEVEL, event=1 * US)
    assert start.settle_us is None
    assert start.first_us == pytest.approx(1.5, abs=1e-6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_no_periods_in_window_raise():
    time, value = pulse_wave(settled_phases(8), first_rise=3 * US, stop=6 * US)
    with pytest.raises(MeasureError):
        start_after(time, value, LEVEL, event=1 * US, end=2.9 * US)
    with pytest.raises(MeasureError):
        start_after(time, value, LEVEL, event=1 * US, end=3.61 * US)


def test_flat_output_raises():
    time = np.linspace(0, 5 * US, 1000)
    with pytest.raises(MeasureError):
        start_after(time, np.zeros_like(time), LEVEL, event=1 * US)
    with pytest.raises(MeasureError):
        start_after(time, np.full_like(time, np.nan), LEVEL, event=1 * US)


# ----------------------------------------------------------------------------
# Worst of the events
# ----------------------------------------------------------------------------
def test_worst_in_either_order():
    assert worst([1.0, 3.0, 2.0]) == 3.0
    assert worst([3.0, 1.0, 2.0]) == 3.0
    assert worst([2.0, 1.0, 3.0]) == 3.0


def test_worst_without_a_value_is_none():
    assert worst([1.0, None, 2.0]) is None
    with pytest.raises(MeasureError):
        worst([])
