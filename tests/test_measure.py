# ----------------------------------------------------------------------------
# test_measure.py    edge timing, frequency and window codes
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES, square_wave
from tempfreq.measure import (MeasureError, falling_edges, frequency, read_wrdata, rising_edges,
                              window_codes)


def test_crossing_is_interpolated():
    assert rising_edges([0.0, 1.0, 2.0], [0.0, 1.2, 0.0], 0.3) == pytest.approx([0.25])
    assert falling_edges([0.0, 1.0, 2.0], [0.0, 1.2, 0.0], 0.3) == pytest.approx([1.75])


def test_frequency_of_square_wave():
    time, value = square_wave(period=1 / 1.234567e6, duty=0.3, delay=1.1e-6, stop=40e-6)
    assert frequency(time, value, 1.2, settle=5e-6) == pytest.approx(1.234567e6, rel=1e-7)


def test_frequency_needs_16_periods():
    time, value = square_wave(period=1e-6, duty=0.5, delay=0.5e-6, stop=20e-6)
    assert frequency(time, value, 1.2, settle=2e-6) == pytest.approx(1e6)
    with pytest.raises(MeasureError):
        frequency(time, value, 1.2, settle=4e-6)


def test_falling_edges_of_square_wave():
    time, value = square_wave(period=0.5e-6, duty=0.3, delay=3.1e-6, stop=5e-6)
    assert falling_edges(time, value, 0.6) == pytest.approx([3.25e-6, 3.75e-6, 4.25e-6], abs=1e-12)
    assert rising_edges(time, value, 0.6) == pytest.approx([3.1e-6, 3.6e-6, 4.1e-6], abs=1e-12)


def test_window_codes():
    assert window_codes(2e6, 16) == (2621, 2622)
    assert window_codes(50e6 / 1024 * 1000, 10) == (1000, 1000)
    with pytest.raises(MeasureError):
        window_codes(2e6, 12)


def test_second_column_pair():
    time, value = read_wrdata(CASES / "two_pairs.txt", pair=1)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(value) == [1.2, 0.0, 1.2]


@pytest.mark.parametrize("name, error", [("missing.txt", FileNotFoundError),
                                         ("empty.txt", MeasureError),
                                         ("garbled.txt", MeasureError)])
def test_bad_files_raise(name, error):
    with pytest.raises(error):
        read_wrdata(CASES / name)
