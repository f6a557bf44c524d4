# ----------------------------------------------------------------------------
# test_idd.py    idd deck on a behavioural top level
# ----------------------------------------------------------------------------
import os
import re
import subprocess

import pytest

from conftest import CASES
from tempfreq.spice import REPO_ROOT, error_line, pdk_root, spiceinit

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)
TOP_INCLUDE = ".include circuits/tempfreq.spice\n"
PARAMETERS = {"period": 0.5e-6, "i_on": 20e-6, "i_pd": 100e-9, "i_tail": 50e-9, "tau_tail": 2e-6}


def idd_deck(parameters):
    title, body = (REPO_ROOT / "benches" / "idd.sp").read_text().split("\n", 1)
    if TOP_INCLUDE not in body:
        raise AssertionError(f"benches/idd.sp no longer holds {TOP_INCLUDE.strip()}")

    models = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    values = " ".join(f"{name}={value:g}" for name, value in {**PARAMETERS, **parameters}.items())
    header = (f".lib {models}/cornerMOSlv.lib mos_tt\n"
              ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16\n"
              ".temp 27\n"
              ".param vdd=1.2 vref=0.6\n"
              f".param {values}\n"
              f".include {CASES / 'idd_top.spice'}\n"
              ".include sg13g2_stdcell.spice\n")
    return title + "\n" + header + body.replace(TOP_INCLUDE, "")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cache = {}

    def run(name, **parameters):
        if name not in cache:
            folder = tmp_path_factory.mktemp(name)
            (folder / ".spiceinit").write_text(spiceinit())
            (folder / "run.sp").write_text(idd_deck(parameters))
            environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
            with (folder / "run.log").open("w") as log:
                subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                               stdout=log, stderr=subprocess.STDOUT, timeout=300, check=False)
            log = (folder / "run.log").read_text(errors="replace")
            cache[name] = {name: float(value) for name, value in FIGURE_LINE.findall(log)}, log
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
    # With 1.2 us periods rise 10 comes at 11.3 us, after the power-down at
    # 9.45 us (first-run length at 27 C).
    figures, log = runs("late", period=1.2e-6)
    assert error_line(log) is not None
    assert "on_ua" not in figures
