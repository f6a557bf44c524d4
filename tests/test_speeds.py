# ----------------------------------------------------------------------------
# test_speeds.py    which runs of the speed benches take the slow speed
# ----------------------------------------------------------------------------
import os
import re
import subprocess

import pytest

from conftest import CASES
from tempfreq.spice import REPO_ROOT, pdk_root, spiceinit

FIGURE_LINE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", re.MULTILINE)
TOP_INCLUDE = ".include circuits/tempfreq.spice\n"


def bench_figures(tmp_path, bench, library, temp):
    """benches/BENCH.sp on the stand-in ring at tt, 1.2 V and temp, with the kit's library."""
    title, body = (REPO_ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    assert TOP_INCLUDE in body
    models = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    header = (f".lib {models}/cornerMOSlv.lib {library}\n"
              ".option seed=3 method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16\n"
              f".temp {temp}\n"
              ".param vdd=1.2 vref=0.6\n"
              ".include sg13g2_stdcell.spice\n"
              f".include {CASES / 'speeds_top.spice'}\n")
    (tmp_path / ".spiceinit").write_text(spiceinit())
    (tmp_path / "run.sp").write_text(title + "\n" + header + body.replace(TOP_INCLUDE, ""))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in FIGURE_LINE.findall(result.stdout)}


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

