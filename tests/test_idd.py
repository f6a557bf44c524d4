# ----------------------------------------------------------------------------
# test_idd.py    idd deck on a behavioural top level
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES, bench_deck, kit_header, run_spice
from tempfreq.spice import error_line
PARAMETERS = {"period": 0.5e-6, "i_on": 20e-6, "i_pd": 100e-9, "i_tail": 50e-9, "tau_tail": 2e-6}


def idd_deck(parameters):
    values = " ".join(f"{name}={value:g}" for name, value in {**PARAMETERS, **parameters}.items())
    return bench_deck("idd", kit_header(lines=[f".param {values}", f".include {CASES / 'idd_top.spice'}"]))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cache = {}

    def run(name, **parameters):
        if name not in cache:
            cache[name] = run_spice(tmp_path_factory.mktemp(name), idd_deck(parameters))
        return cache[name]

    return run


def test_known_currents(runs):
    figures, log = runs("good")
    assert error_line(log) is None, log[-2000:]
    assert figures["on_ua"] == pytest.approx(20, rel=0.005)
    assert figures["pd_na"] == pytest.approx(100, rel=0.001)
    assert figures["pd_dc_na"] == pytest.approx(100, rel=0.001)
    assert abs(figures["pd_drift_pct"]) < 0.01


def test_slow_tail_leaves_out_the_power_down_current(runs):
    # A 30 us tail still falls by about 1.3 % across the window.
    figures, log = runs("slow_tail", tau_tail=30e-6)
    assert figures["on_ua"] == pytest.approx(20, rel=0.005)
    assert figures["pd_drift_pct"] < -0.5
    assert "pd_na" not in figures
    assert "not settled" in log


def test_late_edges_fail(runs):
    # With 5 us periods rise 10 comes at 45.5 us, after the bound of four
    # first-run lengths from the enable (36.3 us at 27 C).
    figures, log = runs("late", period=5e-6)
    assert error_line(log) is not None
    assert "on_ua" not in figures
    assert "pd_na" not in figures


def test_slower_edges_are_read(runs):
    # With 2 us periods rise 10 comes at 18.5 us, past one first-run length.
    figures, log = runs("slower", period=2e-6)
    assert error_line(log) is None, log[-2000:]
    assert figures["on_ua"] == pytest.approx(20, rel=0.005)
    assert figures["pd_na"] == pytest.approx(100, rel=0.001)
