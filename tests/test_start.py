# ----------------------------------------------------------------------------
# test_start.py    start bench on stand-ins that start late, with runts, or drift
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES
from tempfreq.measure import MeasureError
from tempfreq.spice import REPO_ROOT, SpiceError, pdk_root, run_deck

sys.path.insert(0, str(REPO_ROOT / "benches"))
import start                                                    # noqa: E402

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
LIMIT_US = 20
EVENTS = ("enable", "restart", "ramp")


def write_corner(folder):
    """Header at tt, 1.2 V, 27 C and an empty netlist of blocks."""
    models = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    header = folder / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n"
                      ".option seed=1 method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16\n"
                      ".temp 27\n.param vdd=1.2\n.param vref=0.6\n")
    netlist = folder / "blocks.spice"
    netlist.write_text("* no blocks\n")
    return header, netlist


def run_bench(folder, top):
    """benches/start.py with top in place of the macro."""
    header, netlist = write_corner(folder)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2", SIGNOFF_SEED="1", SIGNOFF_PROCESS="tt")
    command = [sys.executable, "benches/start.py", str(folder / "work"), "--top", str(top)]
    result = subprocess.run(command, cwd=REPO_ROOT, env=environment, capture_output=True, text=True,
                            timeout=300)
    log = folder / "work" / "start.log"
    return result, log.read_text() if log.is_file() else ""


def figures_of(result):
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE_LINE.match, result.stdout.splitlines()) if match}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    runs = {}

    def run(name):
        if name not in runs:
            result, log = run_bench(tmp_path_factory.mktemp(name), CASES / f"{name}.spice")
            assert result.returncode == 0, log[-3000:] + result.stderr
            runs[name] = figures_of(result), log
        return runs[name]
    return run


# ----------------------------------------------------------------------------
# Start only after a restart
# ----------------------------------------------------------------------------
def test_stand_in_starts_after_restart(bench):
    figures, log = bench("late_start_top")
    assert "t_restart_us" in figures, log
    assert 0 < figures["t_restart_us"] < LIMIT_US


def test_restart_does_not_pass_for_enable(bench):
    figures, _ = bench("late_start_top")
    assert figures.get("t_enable_us", float("inf")) > LIMIT_US
    assert "t_settle_us" not in figures


def test_latch_difference_at_end_of_ramp(bench):
    figures, log = bench("late_start_top")
    assert figures.get("arm_v") == pytest.approx(0.9 - 0.3, abs=1e-3), log


# ----------------------------------------------------------------------------
# Runts as the first periods
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("event", EVENTS)
def test_runts_are_not_the_first_period(bench, event):
    figures, log = bench("runt_start_top")
    assert LIMIT_US < figures[f"t_{event}_us"] < LIMIT_US + 1, log


# ----------------------------------------------------------------------------
# Period settling beyond the limit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("event", EVENTS)
def test_slow_settling_fails_settle_row(bench, event):
    figures, log = bench("slow_settle_top")
    assert figures[f"t_{event}_us"] < 1, log
    assert LIMIT_US < figures[f"t_settle_{event}_us"] < LIMIT_US + 1, log


def test_worst_settling_is_the_row_figure(bench):
    figures, _ = bench("slow_settle_top")
    assert figures["t_settle_us"] == max(figures[f"t_settle_{event}_us"] for event in EVENTS)


# ----------------------------------------------------------------------------
# Enable edges and latch probes
# ----------------------------------------------------------------------------
def enable_wave(corners):
    time = np.linspace(0, 30e-6, 300_001)
    return time, np.interp(time, [t for t, _ in corners], [v for _, v in corners])


def test_enable_edges_of_restart_run():
    time, enable = enable_wave([(0, 0), (1.0e-6, 0), (1.002e-6, 1.2), (7.0e-6, 1.2), (7.002e-6, 0),
                                (11.0e-6, 0), (11.002e-6, 1.2), (30e-6, 1.2)])
    assert start.enable_edges(time, enable, 1.2) == pytest.approx([1.001e-6, 7.001e-6, 11.001e-6], abs=1e-12)


@pytest.mark.parametrize("corners", [
    [(0, 0), (1.0e-6, 0), (1.002e-6, 1.2), (30e-6, 1.2)],
    [(0, 0), (1.0e-6, 0), (1.002e-6, 1.2), (7.0e-6, 1.2), (7.002e-6, 0), (12.0e-6, 0),
     (12.002e-6, 1.2), (30e-6, 1.2)],
    [(0, 1.2), (1.0e-6, 1.2), (1.002e-6, 0), (5.0e-6, 0), (5.002e-6, 1.2), (30e-6, 1.2)],
])
def test_enable_edges_need_a_four_microsecond_power_down(corners):
    time, enable = enable_wave(corners)
    with pytest.raises(MeasureError):
        start.enable_edges(time, enable, 1.2)


def test_latch_probes_follow_the_netlist(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt tf_core vdd vss en chg chgb vc ibias\nX10 xstart_s xstart_sb vdd vdd p\n.ends\n")
    assert start.latch_probes(flat) == ("v(xsensor.xcore.xstart_s)", "v(xsensor.xcore.xstart_sb)")

    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".include core.spice\n")
    (tmp_path / "core.spice").write_text(".subckt tf_core vdd vss en\nxstart vdd vss en tf_startup\n.ends\n")
    assert start.latch_probes(schematic) == ("v(xsensor.xcore.xstart.s)", "v(xsensor.xcore.xstart.sb)")

    with pytest.raises(MeasureError):
        start.latch_probes(CASES / "empty.txt")


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_top_without_latch_nets_fails(tmp_path):
    top = tmp_path / "no_latch_top.spice"
    top.write_text((CASES / "late_start_top.spice").read_text().replace("xstart_s", "other_s"))
    result, log = run_bench(tmp_path, top)
    assert result.returncode != 0
    assert "xstart" in log
    assert figures_of(result) == {}


def test_missing_top_fails(tmp_path):
    result, _ = run_bench(tmp_path, tmp_path / "missing_top.spice")
    assert result.returncode != 0
    assert figures_of(result) == {}


def test_watch_out_of_stops_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(start, "STOPS", 20)
    header, netlist = write_corner(tmp_path)
    top = CASES / "slow_settle_top.spice"
    probes = ["v(vdd)", "v(out)", *start.latch_probes(top)]
    deck = start.deck_text("ramp", header.read_text(), netlist, top, start.RAMP, probes)
    with pytest.raises(SpiceError, match="ran out of stops"):
        run_deck(deck, tmp_path / "ramp")
