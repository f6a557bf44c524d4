# ----------------------------------------------------------------------------
# test_slowramp.py    slowramp deck on a behavioural stand-in core
# ----------------------------------------------------------------------------
import math

import pytest

from conftest import CASES, bench_deck, kit_header, run_spice

CORE = CASES / "refstart_good_core.spice"
PARAMETERS = {"tau_first": 1e-6, "tau_restart": 1e-6, "i_first": 1.7e-6, "i_restart": 1.7e-6,
              "arms": 1, "crawl_first": 0, "crawl_restart": 0, "eps": 1e-3, "tau_crawl": 1e-6,
              "drift": 0, "t_drift": 1, "stuck": 0}

# The stand-in starts once the supply is within 0.1 % of vdd, 1 us before the
# end of the 1 ms ramp, so the read 20 us later falls 21 us after its start.
READ_AFTER_START = 21e-6


def run_slowramp(folder, **parameters):
    values = " ".join(f"{name}={value:g}" for name, value in {**PARAMETERS, **parameters}.items())
    header = kit_header(vdd=1.08, lines=[f".param {values}", f".include {CORE}"])
    return run_spice(folder, bench_deck("slowramp", header))


@pytest.mark.parametrize("tau", [8e-6, 10e-6])
def test_error_is_the_unsettled_part_at_the_read(tmp_path, tau):
    figures, log = run_slowramp(tmp_path, tau_first=tau)
    expected = 100*math.exp(-READ_AFTER_START/tau)
    assert figures["err_pct"] == pytest.approx(expected, rel=0.02), log[-2000:]
    assert figures["i_steady_ua"] == pytest.approx(1.7, rel=0.005)


def test_core_that_starts_late_fails(tmp_path):
    figures, log = run_slowramp(tmp_path, tau_first=200e-6)
    assert figures["err_pct"] > 80, log[-2000:]


def test_steady_core_that_never_runs_gives_full_error(tmp_path):
    figures, log = run_slowramp(tmp_path, i_first=50e-9)
    assert figures["err_pct"] == 100, log[-2000:]
