# ----------------------------------------------------------------------------
# test_cosim.py    VCD traces, counter windows, reset and counter benches
# ----------------------------------------------------------------------------
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES
from traces import write_trace
from tempfreq.cosim import (CLOCK_PERIOD, CODE_BITS, COSIM_TROUBLE, CosimError, Trace, bus_value,
                            clock_edge, clock_index, flagged_windows, match_valids, read_figure,
                            read_vcd, window_edges)
from tempfreq.spice import REPO_ROOT

sys.path.insert(0, str(REPO_ROOT / "benches"))
import counter                                                  # noqa: E402

W10 = 1024 * CLOCK_PERIOD
RESULT_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def default_schedule():
    return {"rst_n": [(0, 0), (0.3e-6, 1)], "run": [(0, 1)], "en": [(0, 0), (0.1e-6, 1)],
            "win": [(0, 0)]}


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------
def test_figure_is_read():
    assert read_figure("valid_pulses = 3\nunknown_outputs = 12\n", "unknown_outputs") == 12


@pytest.mark.parametrize("text", ["valid_pulses = 3\n",
                                  "unknown_outputs = x\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_missing_or_garbled_figure_raises(text):
    with pytest.raises(CosimError):
        read_figure(text, "unknown_outputs")


def test_cosim_warning_is_trouble():
    assert COSIM_TROUBLE.search("Instance: adut   Message: Warning: mismatched XSPICE/co-simulator "
                                "input counts: 7/0.")


# ----------------------------------------------------------------------------
# VCD traces
# ----------------------------------------------------------------------------
def test_vcd_traces(tmp_path):
    traces = read_vcd(write_trace(tmp_path, "counter_trace"))
    assert sorted(traces) == ["code0", "code1", "sens", "valid"]
    assert list(traces["sens"].rising_edges()) == pytest.approx([1e-9, 5e-9, 9e-9], abs=1e-15)
    assert traces["valid"].pulses() == [(pytest.approx(20.01e-9), pytest.approx(20e-9))]


def test_bus_is_msb_first_and_refuses_unknown(tmp_path):
    traces = read_vcd(write_trace(tmp_path, "counter_trace"))
    assert bus_value(traces, ["code1", "code0"], 20.01e-9) == 2
    assert bus_value(traces, ["code1", "code0"], 8e-9) == 0
    with pytest.raises(CosimError):
        bus_value(traces, ["code1", "code0"], 10e-9)


@pytest.mark.parametrize("name, error", [("missing.vcd", FileNotFoundError),
                                         ("empty.txt", CosimError)])
def test_bad_vcd_raises(name, error):
    with pytest.raises(error):
        read_vcd(CASES / name)


def test_garbled_vcd_raises(tmp_path):
    with pytest.raises(CosimError):
        read_vcd(write_trace(tmp_path, "counter_trace_garbled"))


# ----------------------------------------------------------------------------
# Counter windows
# ----------------------------------------------------------------------------
def test_clock_grid():
    assert clock_edge(0) == pytest.approx(10e-9)
    assert clock_index(clock_edge(2066) + 10e-12, delay=10e-12) == 2066
    with pytest.raises(CosimError):
        clock_index(clock_edge(2066) + 5e-9)


def test_window_counts_rising_edges_two_cycles_back():
    # Window (19.49 us, 39.97 us] of the edge at 40.01 us, with an edge 1 ps
    # either side of each end
    last = clock_edge(2000)
    edges = np.sort(np.concatenate([np.arange(0.5e-6, 60e-6, 1e-6),
                                    [19.49e-6 - 1e-12, 19.49e-6 + 1e-12,
                                     39.97e-6 - 1e-12, 39.97e-6 + 1e-12]]))
    assert window_edges(edges, last, 10) == 23
    assert window_edges(edges, last, 13) == 43


def test_flagged_windows_after_the_first():
    expected = flagged_windows(default_schedule(), 0.3e-6 + 3.5 * W10)
    assert [bits for _, bits in expected] == [10, 10]
    assert [t for t, _ in expected] == pytest.approx([0.3e-6 + 2 * W10, 0.3e-6 + 3 * W10])


def test_sleep_and_wake_in_one_window_restart_the_count():
    schedule = default_schedule()
    schedule["en"] += [(0.3e-6 + 2.5 * W10, 0), (0.3e-6 + 2.7 * W10, 1)]
    expected = flagged_windows(schedule, 0.3e-6 + 5.5 * W10)
    assert [t for t, _ in expected] == pytest.approx([0.3e-6 + 2 * W10, 0.3e-6 + 4.7 * W10])


def test_window_ending_at_a_change_is_refused():
    with pytest.raises(CosimError):
        flagged_windows(default_schedule(), 0.3e-6 + 3 * W10 + 5 * CLOCK_PERIOD)
    with pytest.raises(CosimError):
        flagged_windows({"run": [(0, 1)], "en": [(0, 1)], "win": [(0, 0)]}, 100e-6)


def test_valids_are_matched_late_not_early():
    expected = [(10e-6, 10), (30e-6, 10)]
    missing, unexpected = match_valids(expected, [10e-6 + 3 * CLOCK_PERIOD, 30e-6 - 5 * CLOCK_PERIOD])
    assert missing == [30e-6]
    assert unexpected == [30e-6 - 5 * CLOCK_PERIOD]


# ----------------------------------------------------------------------------
# Counter bench checks on synthetic traces
# ----------------------------------------------------------------------------
def synthetic_traces(codes, valids, edges):
    changes = [(0.0, 0)] + list(zip(valids, codes))
    traces = {}
    for position, name in enumerate(CODE_BITS):
        shift = 17 - position
        traces[name] = Trace(np.array([t for t, _ in changes]),
                             [str((code >> shift) & 1) for _, code in changes])
    pulse_times = [0.0] + [t for start in valids for t in (start, start + CLOCK_PERIOD)]
    traces["valid"] = Trace(np.array(pulse_times), ["0"] + ["1", "0"] * len(valids))
    sens_times = np.sort(np.concatenate([[0.0], edges, edges + 0.25e-6]))
    traces["sens"] = Trace(sens_times, ["0"] + ["1", "0"] * len(edges))
    return traces


@pytest.fixture
def two_windows():
    case = counter.Case("synthetic", 0, 0.3e-6 + 3.5 * W10)
    edges = np.arange(0.25e-6, case.stop, 0.5e-6)
    valids = [clock_edge(2066) + counter.OUT_DELAY, clock_edge(3090) + counter.OUT_DELAY]
    codes = [window_edges(edges, clock_edge(2066), 10), window_edges(edges, clock_edge(3090), 10)]
    return case, edges, valids, codes


def test_check_passes_right_codes(two_windows):
    case, edges, valids, codes = two_windows
    assert codes == [41, 41]
    assert counter.check(case, synthetic_traces(codes, valids, edges)) == []


def test_check_counts_doubled_codes(two_windows):
    case, edges, valids, codes = two_windows
    failures = counter.check(case, synthetic_traces([2 * code for code in codes], valids, edges))
    assert len(failures) == 2


def test_check_counts_missing_and_unexpected_valids(two_windows):
    case, edges, valids, codes = two_windows
    first = clock_edge(1042) + counter.OUT_DELAY
    failures = counter.check(case, synthetic_traces([41, 41], [first, valids[1]], edges))
    assert len(failures) == 2
    assert any("unexpected valid" in failure for failure in failures)
    assert any("no valid" in failure for failure in failures)


def test_check_refuses_a_silent_sensor(two_windows):
    case, _, valids, codes = two_windows
    with pytest.raises(CosimError):
        counter.check(case, synthetic_traces(codes, valids, np.array([1e-6])))


def test_pwl_drive():
    assert counter.pwl([(0, 0), (1e-6, 1)]) == "pwl(0 0 9.995e-07 0 1.0005e-06 1.2)"


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def run_bench(*arguments):
    return subprocess.run([sys.executable, *map(str, arguments)], cwd=REPO_ROOT,
                          capture_output=True, text=True)


def test_reset_bench(tmp_path):
    result = run_bench("benches/reset.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(RESULT_LINE.match(line).groups() for line in result.stdout.splitlines())
    assert values == {"unknown_outputs": "0", "valid_pulses": "3"}


def test_reset_bench_without_count_fails(tmp_path):
    result = run_bench("benches/reset.py", tmp_path, "--testbench", CASES / "reset_silent_tb.sv")
    assert result.returncode != 0
    assert "unknown_outputs" in result.stderr


def test_counter_bench_one_case(tmp_path):
    result = run_bench("benches/counter.py", tmp_path, "--case", "fast_w10", "--jobs", "1")
    assert result.returncode == 0, (tmp_path / "counter.log").read_text()
    values = dict(RESULT_LINE.match(line).groups() for line in result.stdout.splitlines())
    assert values["failures"] == "0"
    assert values["failures_fast_w10"] == "0"


def test_counter_bench_without_model_fails(tmp_path):
    result = run_bench("benches/counter.py", tmp_path, "--case", "fast_w10",
                       "--model", tmp_path / "missing.va")
    assert result.returncode != 0
