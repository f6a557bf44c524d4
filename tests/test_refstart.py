# ----------------------------------------------------------------------------
# test_refstart.py    refstart deck on behavioural stand-in cores
# ----------------------------------------------------------------------------
import math

import pytest

from conftest import CASES, bench_deck, kit_header, run_spice
from tempfreq.spice import error_line
GOOD = CASES / "refstart_good_core.spice"
FAULTY = CASES / "refstart_faulty_core.spice"

TAU_FIRST   = 1e-6
TAU_RESTART = 0.5e-6
EPS         = 1e-3
TAU_CRAWL   = 1.5e-6
PARAMETERS = {"tau_first": TAU_FIRST, "tau_restart": TAU_RESTART, "i_first": 1.7e-6, "i_restart": 1.2e-6,
              "arms": 1, "crawl_first": 0, "crawl_restart": 0, "eps": EPS, "tau_crawl": TAU_CRAWL,
              "drift": 0, "t_drift": 33e-6, "stuck": 0}

# The stand-in starts once the 5 us ramp is within 0.1 % of vdd, at 4.995 us.
RAMP_LEAD_US = 0.005
GOOD_RAMP_US    = TAU_FIRST*math.log(10)*1e6 - RAMP_LEAD_US
GOOD_RESTART_US = TAU_RESTART*math.log(10)*1e6
CRAWL_RAMP_US   = TAU_CRAWL/(1 + EPS)*math.log((0.9 + EPS)/(0.1*EPS))*1e6 - RAMP_LEAD_US


def run_refstart(folder, core, **parameters):
    values = " ".join(f"{name}={value:g}" for name, value in {**PARAMETERS, **parameters}.items())
    header = kit_header(vdd=1.08, lines=[f".param {values}", f".include {core}"])
    return run_spice(folder, bench_deck("refstart", header))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cache = {}

    def run(name, core, **parameters):
        if name not in cache:
            cache[name] = run_refstart(tmp_path_factory.mktemp(name), core, **parameters)
        return cache[name]

    return run


# ----------------------------------------------------------------------------
# Starts
# ----------------------------------------------------------------------------
def test_good_core_passes_with_known_times(runs):
    figures, log = runs("good", GOOD)
    assert figures.get("ok") == 1, log[-2000:]
    assert figures["t90_ramp_us"] == pytest.approx(GOOD_RAMP_US, rel=0.02)
    assert figures["t90_restart_us"] == pytest.approx(GOOD_RESTART_US, rel=0.02)
    assert figures["i_ramp_ua"] == pytest.approx(1.7, rel=0.005)
    assert figures["i_restart_ua"] == pytest.approx(1.2, rel=0.005)
    assert figures["flat_ramp_pct"] < 0.01 and figures["flat_restart_pct"] < 0.01
    assert figures["armed"] == 1
    assert figures["s_ramp_v"] == pytest.approx(1.08, abs=0.01)


def test_core_that_never_arms_passes(runs):
    figures, log = runs("unarmed", GOOD, arms=0)
    assert figures.get("ok") == 1, log[-2000:]
    assert figures["armed"] == 0
    assert figures["s_ramp_v"] == pytest.approx(0, abs=0.01)


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------
def test_crawling_core_fails(runs):
    figures, log = runs("crawl", FAULTY, crawl_first=1, crawl_restart=1)
    assert figures.get("ok") == 0, log[-2000:]
    assert figures["t90_ramp_us"] == pytest.approx(CRAWL_RAMP_US, rel=0.02)
    assert figures["t90_restart_us"] > 10


def test_crawl_after_restart_alone_fails(runs):
    figures, log = runs("crawl_restart", FAULTY, crawl_restart=1)
    assert figures.get("ok") == 0, log[-2000:]
    assert figures["t90_ramp_us"] == pytest.approx(GOOD_RAMP_US, rel=0.02)
    assert figures["t90_restart_us"] > 10
    assert figures["flat_restart_pct"] > 1


def test_crawl_after_ramp_alone_fails(runs):
    figures, log = runs("crawl_first", FAULTY, crawl_first=1)
    assert figures.get("ok") == 0, log[-2000:]
    assert figures["t90_ramp_us"] == pytest.approx(CRAWL_RAMP_US, rel=0.02)
    assert figures["t90_restart_us"] == pytest.approx(GOOD_RESTART_US, rel=0.02)


def test_drift_in_the_last_microseconds_fails(runs):
    # 1 % a microsecond from 33 us gives a 2 / 1.03 % spread over 35 to 37 us.
    figures, log = runs("drift", FAULTY, drift=0.01)
    assert figures.get("ok") == 0, log[-2000:]
    assert figures["flat_ramp_pct"] == pytest.approx(2/1.03, rel=0.02)
    assert figures["flat_restart_pct"] == pytest.approx(2/1.03, rel=0.02)
    assert figures["t90_ramp_us"] < 3 and figures["t90_restart_us"] < 2


def test_latch_left_armed_fails(runs):
    figures, log = runs("stuck", FAULTY, stuck=1)
    assert figures.get("ok") == 0, log[-2000:]
    assert figures["t90_ramp_us"] == pytest.approx(GOOD_RAMP_US, rel=0.02)


def test_restart_core_that_never_ran_fails(runs):
    # Core b runs at 0.5 uA before its power-down and settles at 1.2 uA after
    # the restart, so it was not running as it will after the restart.
    figures, log = runs("no_first_run", FAULTY, i_first=0.5e-6)
    assert figures.get("ok") == 0, log[-2000:]
    assert figures["t90_restart_us"] == pytest.approx(GOOD_RESTART_US, rel=0.02)


def test_core_without_latch_nodes_fails(runs, tmp_path):
    core = tmp_path / "no_latch.spice"
    core.write_text(GOOD.read_text().replace("xstart  vdd vss run", "xlatch  vdd vss run"))
    figures, log = runs("no_latch", core)
    assert error_line(log) is not None
    assert figures.get("ok") == 0
