# ----------------------------------------------------------------------------
# test_start.py    start bench on a stand-in that starts late
# ----------------------------------------------------------------------------
import os
import re
import subprocess

import pytest

from conftest import CASES
from tempfreq.spice import REPO_ROOT, pdk_root, spiceinit

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)
TOP_INCLUDE = ".include circuits/tempfreq.spice\n"
ENABLE_LIMIT_US = 20


def start_deck(top):
    """benches/start.sp at tt, 1.2 V, 27 C, with top in place of the macro."""
    title, body = (REPO_ROOT / "benches" / "start.sp").read_text().split("\n", 1)
    if TOP_INCLUDE not in body:
        raise AssertionError(f"benches/start.sp no longer holds {TOP_INCLUDE.strip()}")

    models = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    header = (f".lib {models}/cornerMOSlv.lib mos_tt\n"
              ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16\n"
              ".temp 27\n"
              ".param vdd=1.2 vref=0.6\n"
              f".include {top}\n"
              ".include sg13g2_stdcell.spice\n")
    return title + "\n" + header + body.replace(TOP_INCLUDE, "")


def run_log(deck, folder):
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with (folder / "run.log").open("w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                       stdout=log, stderr=subprocess.STDOUT, timeout=600, check=False)
    return (folder / "run.log").read_text(errors="replace")


@pytest.fixture(scope="module")
def late_start(tmp_path_factory):
    folder = tmp_path_factory.mktemp("start")
    log = run_log(start_deck(CASES / "late_start_top.spice"), folder)
    return {name: float(value) for name, value in FIGURE_LINE.findall(log)}, log


def test_stand_in_starts_after_restart(late_start):
    figures, log = late_start
    assert "t_restart_us" in figures, log[-2000:]
    assert 0 < figures["t_restart_us"] < ENABLE_LIMIT_US


def test_restart_does_not_pass_for_enable(late_start):
    figures, _ = late_start
    assert figures.get("t_enable_us", float("inf")) > ENABLE_LIMIT_US


def test_latch_difference_at_end_of_ramp(late_start):
    figures, log = late_start
    assert figures.get("arm_v") == pytest.approx(0.9 - 0.3, abs=1e-3), log[-2000:]
