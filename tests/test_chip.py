# ----------------------------------------------------------------------------
# test_chip.py    chip bench windows on a measured clock
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from traces import write_trace
from tempfreq.cosim import (CLOCK_PERIOD, CosimError, Trace, flagged_windows, measured_clock_index,
                            measured_window_edges, read_vcd)
from tempfreq.spice import REPO_ROOT

sys.path.insert(0, str(REPO_ROOT / "benches"))
import chip                                                     # noqa: E402

CODE_BITS = ["code2", "code1", "code0"]
NS = 1e-9

# Output edges around the trace's windows (53, 133] and (133, 213] ns. The
# clock of the trace rises at 13 ns modulo 20 ns, 3 ns off the ideal grid.
OUT_EDGES = np.array([53.001, 60, 80, 132.999, 133.001, 140, 141, 170, 212.999, 213.001]) * NS


@pytest.fixture
def trace(tmp_path):
    traces = read_vcd(write_trace(tmp_path, "chip_trace"))
    return traces, traces["clk"].rising_edges()


def uniform_clock(stop, first=10 * NS):
    edges = np.arange(first, stop, CLOCK_PERIOD)
    times = np.sort(np.concatenate([[0.0], edges, edges + CLOCK_PERIOD / 2]))
    return Trace(times, ["0"] + ["1", "0"] * len(edges))


# ----------------------------------------------------------------------------
# Windows on a measured clock
# ----------------------------------------------------------------------------
def test_windows_count_edges_between_measured_clock_edges(trace):
    traces, clock = trace
    found = chip.windows(traces, OUT_EDGES, clock, bits=2, code_bits=CODE_BITS)
    assert [(window.code, window.edges) for window in found] == [(4, 4), (7, 5)]
    assert [window.valid for window in found] == pytest.approx([173.01 * NS, 253.01 * NS], abs=1e-15)
    assert chip.code_error(found, min_edges=1) == 2


def test_window_index_follows_the_valid_by_the_cosim_delay(trace):
    _, clock = trace
    assert measured_clock_index(clock, 173.01 * NS, 10e-12) == 8
    with pytest.raises(CosimError):
        measured_clock_index(clock, 180 * NS, 10e-12)
    with pytest.raises(CosimError):
        measured_clock_index(clock, 5 * NS)


def test_window_before_the_first_clock_edge_is_refused(trace):
    _, clock = trace
    assert measured_window_edges(OUT_EDGES, clock, 6, 2) == 3
    with pytest.raises(CosimError):
        measured_window_edges(OUT_EDGES, clock, 5, 2)
    with pytest.raises(CosimError):
        measured_window_edges(OUT_EDGES, clock, 16, 2)


# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pairs, worst", [([(40, 40), (38, 41)], 3),
                                          ([(38, 41), (40, 40)], 3),
                                          ([(41, 38), (40, 40)], 3),
                                          ([(40, 40), (41, 38)], 3),
                                          ([(6, 6)], 0)])
def test_code_error_is_the_worst_difference(pairs, worst):
    found = [chip.Window(index * 20e-6, code, edges) for index, (code, edges) in enumerate(pairs)]
    assert chip.code_error(found) == worst


def test_code_error_refuses_no_window_and_a_silent_sensor():
    with pytest.raises(CosimError):
        chip.code_error([])
    with pytest.raises(CosimError):
        chip.code_error([chip.Window(40e-6, 0, 0)])
    with pytest.raises(CosimError):
        chip.code_error([chip.Window(40e-6, 40, 40), chip.Window(60e-6, 3, 3)])


# ----------------------------------------------------------------------------
# Clock and traces
# ----------------------------------------------------------------------------
def test_clock_edges_of_a_whole_clock():
    clock = chip.clock_edges({"clk": uniform_clock(2e-6)}, 2e-6)
    assert len(clock) == 100
    assert clock[0] == pytest.approx(10 * NS)


def test_clock_edges_refuse_a_missing_or_broken_clock(tmp_path):
    with pytest.raises(CosimError):
        chip.clock_edges(read_vcd(write_trace(tmp_path, "chip_trace_no_clock")), 330 * NS)
    with pytest.raises(CosimError):
        chip.clock_edges({"clk": uniform_clock(1e-6)}, 2e-6)
    gap = uniform_clock(2e-6)
    gap = Trace(np.delete(gap.times, [41, 42]), gap.values[:41] + gap.values[43:])
    with pytest.raises(CosimError):
        chip.clock_edges({"clk": gap}, 2e-6)


def test_windows_refuse_a_trace_without_valid(trace):
    traces, clock = trace
    del traces["valid"]
    with pytest.raises(CosimError):
        chip.windows(traces, OUT_EDGES, clock, bits=2, code_bits=CODE_BITS)


def test_measure_refuses_a_missing_waveform(tmp_path):
    with pytest.raises(OSError):
        chip.measure(tmp_path, 1.2)


# ----------------------------------------------------------------------------
# Deck and schedule
# ----------------------------------------------------------------------------
def test_schedule_flags_every_window_after_the_first():
    expected = flagged_windows(chip.schedule(), chip.STOP)
    assert chip.FLAGGED >= 1
    assert [bits for _, bits in expected] == [10] * chip.FLAGGED
    assert [t for t, _ in expected] == pytest.approx([chip.RUN + (number + 2) * chip.WINDOW
                                                      for number in range(chip.FLAGGED)])


def test_deck_keeps_the_header_and_drives_at_the_corner_supply():
    header = ".lib models.lib mos_ff\n.temp 125\n.param vdd=1.32\n"
    text = chip.deck_text(header, Path("/cells.spice"), 1.32)
    lines = text.splitlines()
    assert lines[0].startswith("chip:")
    assert lines[1:4] == header.splitlines()
    assert ".include /cells.spice" in lines
    assert "pwl(0 0 4.995e-07 0 5.005e-07 1.32)" in text
    assert lines[-1] == ".end"


def test_bench_without_header_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/chip.py", str(tmp_path)], cwd=REPO_ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "code_error" not in result.stdout
