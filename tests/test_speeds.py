# ----------------------------------------------------------------------------
# test_speeds.py    which runs of the speed benches take the slow speed
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES, bench_deck, kit_header, run_spice
from tempfreq.spice import error_line


def bench_figures(tmp_path, bench, library, temp):
    """benches/BENCH.sp on the stand-in ring at tt, 1.2 V and temp, with the kit's library."""
    header = kit_header(library, temp, lines=[f".include {CASES / 'speeds_top.spice'}"])
    figures, log = run_spice(tmp_path, bench_deck(bench, header))
    assert error_line(log) is None, log[-2000:]
    return figures


def test_corner_run_at_27_takes_both_speeds(tmp_path):
    figures = bench_figures(tmp_path, "freq", "mos_tt", 27)
    assert figures["f_slow_mhz"] == pytest.approx(figures["f_fast_mhz"], rel=1e-3)


def test_mismatch_sample_takes_the_fast_speed_alone(tmp_path):
    figures = bench_figures(tmp_path, "freq", "mos_tt_mismatch", 27)
    assert figures["f_fast_mhz"] > 0
    assert "f_slow_mhz" not in figures


def test_corner_run_away_from_27_takes_the_fast_speed_alone(tmp_path):
    figures = bench_figures(tmp_path, "freq", "mos_tt", -40)
    assert figures["f_fast_mhz"] > 0
    assert "f_slow_mhz" not in figures


def test_ratio_takes_both_speeds_in_a_sample(tmp_path):
    figures = bench_figures(tmp_path, "ratio", "mos_tt_mismatch", -40)
    assert figures["ratio"] == pytest.approx(1, rel=1e-2)
    assert figures["f_fast_mhz"] / figures["f_slow_mhz"] == pytest.approx(figures["ratio"], rel=1e-4)

