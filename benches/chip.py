#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chip.py    counter code against output edges, macro on transistors
# ----------------------------------------------------------------------------
import argparse
import logging
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REPO_ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_ROOT))
sys.path.insert(0, str(REPO_ROOT / "benches"))

from counter import pwl                                                        # noqa: E402
from tempfreq.bench import child_cpu_seconds, corner, run_folder                  # noqa: E402
from tempfreq.cosim import (CLOCK_PERIOD, CODE_BITS, COUNTER_RTL, SYNC_CYCLES,  # noqa: E402
                            CosimError, bus_value, compile_verilog, flagged_windows, match_valids,
                            measured_clock_index, measured_window_edges, quiet_cores, read_vcd,
                            run_ngspice)
from tempfreq.measure import WINDOW_BITS, read_wrdata, rising_edges             # noqa: E402
from tempfreq.spice import spiceinit                                            # noqa: E402

DECK = REPO_ROOT / "benches/chip.sp"
TOP  = REPO_ROOT / "circuits/tempfreq.spice"

COSIM_DELAY = 10e-12
WIN         = 0
BITS        = WINDOW_BITS[WIN]
WINDOW      = 2**BITS * CLOCK_PERIOD

# Control edges, whole multiples of the clock period
ENABLE  = 0.5e-6
RELEASE = 0.6e-6
RUN     = 0.7e-6

# The first window after run is never flagged, and the sensor starts within
# it. One flagged window follows: a second one took the slow corner to about
# 265 s of CPU. The run ends 20 clock cycles after the last window, clear of
# the 16-cycle margin of flagged_windows.
FLAGGED = 1
STOP    = RUN + (FLAGGED + 1) * WINDOW + 0.4e-6
TMAX    = 10e-9

# Lower end of freq_range over the shortest window
MIN_EDGES   = int(0.2e6 * WINDOW)
CLOCK_SLACK = 2e-9

log = logging.getLogger("chip")


@dataclass
class Window:
    valid: float
    code: int
    edges: int


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def schedule():
    return {"en": [(0, 0), (ENABLE, 1)], "rst_n": [(0, 0), (RELEASE, 1)],
            "run": [(0, 0), (RUN, 1)], "win": [(0, WIN)]}


def deck_text(header, netlist, vdd):
    steps = schedule()
    lines = ["chip: tempfreq macro on transistors with tf_counter in d_cosim",
             header.rstrip("\n"),
             f".include {netlist}",
             f".include {TOP}",
             f"ven     en_in   0  {pwl(steps['en'], vdd)}",
             f"vrst    rst_in  0  {pwl(steps['rst_n'], vdd)}",
             f"vrun    run_in  0  {pwl(steps['run'], vdd)}",
             f".csparam tstop = {STOP:.12g}",
             f".csparam tmax = {TMAX:.12g}",
             DECK.read_text().rstrip("\n")]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def clock_edges(traces, stop):
    """Rising clock edges as the counter saw them. A missing or uneven clock raises."""
    # adc_bridge reports a crossing at the first time point past vdd/2, so
    # these edges trail the analog ones by up to a time step (1 ns here).
    if "clk" not in traces:
        raise CosimError("the trace holds no clk")
    clock = traces["clk"].rising_edges()
    expected = int((stop - CLOCK_PERIOD / 2) / CLOCK_PERIOD) + 1
    if abs(len(clock) - expected) > 1:
        raise CosimError(f"{len(clock)} clock edges up to {stop * 1e6:.3f} us, expected {expected}")
    spacing = np.diff(clock)
    if np.any(np.abs(spacing - CLOCK_PERIOD) > CLOCK_SLACK):
        raise CosimError(f"clock periods from {spacing.min() * 1e9:.3f} to {spacing.max() * 1e9:.3f} ns")
    return clock


def windows(traces, out_edges, clock, bits=BITS, code_bits=CODE_BITS):
    """Code and counted output edges of every window the counter flagged."""
    if "valid" not in traces:
        raise CosimError("the trace holds no valid")
    result = []
    for start, _ in traces["valid"].pulses():
        last = measured_clock_index(clock, start, COSIM_DELAY)
        code = bus_value(traces, code_bits, start)
        result.append(Window(start, code, measured_window_edges(out_edges, clock, last, bits)))
    return result


def code_error(flagged, min_edges=MIN_EDGES):
    """Worst |code - edges| over the flagged windows. No window, or a window with too few edges, raises."""
    if not flagged:
        raise CosimError("the counter flagged no window")
    for window in flagged:
        if window.edges < min_edges:
            raise CosimError(f"{window.edges} output edges in the window flagged at "
                             f"{window.valid * 1e6:.4f} us, fewer than {min_edges}")
    return max(abs(window.code - window.edges) for window in flagged)


def boundary_margin(out_edges, clock, last, bits=BITS):
    """Distance of the nearest output edge to either end of a window, for the log."""
    ends = [clock[last - SYNC_CYCLES - 2**bits], clock[last - SYNC_CYCLES]]
    return min(np.min(np.abs(np.asarray(out_edges) - end)) for end in ends)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def measure(folder, vdd):
    time, value = read_wrdata(folder / "out.txt")
    if time[-1] < STOP * (1 - 1e-6):
        raise CosimError(f"out.txt ends at {time[-1] * 1e6:.3f} us, before {STOP * 1e6:.3f} us")
    out_edges = rising_edges(time, value, vdd / 2)
    traces = read_vcd(folder / "chip.vcd")
    clock = clock_edges(traces, STOP)
    flagged = windows(traces, out_edges, clock)

    missing, unexpected = match_valids(flagged_windows(schedule(), STOP), [w.valid for w in flagged])
    if missing or unexpected:
        raise CosimError(f"valids missing near {[round(t * 1e6, 4) for t in missing]} us, "
                         f"unexpected at {[round(t * 1e6, 4) for t in unexpected]} us")

    for window in flagged:
        last = measured_clock_index(clock, window.valid, COSIM_DELAY)
        log.info("valid %.4f us  code %d  edges %d  nearest edge %.3f ns from a window end",
                 window.valid * 1e6, window.code, window.edges,
                 boundary_margin(out_edges, clock, last) * 1e9)
    log.info("%d output edges in %.3f us", len(out_edges), time[-1] * 1e6)
    return flagged


def run(args):
    work = run_folder("chip", args.folder)

    try:
        header, netlist, vdd = corner()
        log.info("corner %s  process %s  vdd %g  temp %s", os.environ.get("SIGNOFF_CORNER"),
                 os.environ.get("SIGNOFF_PROCESS"), vdd, os.environ.get("SIGNOFF_TEMP"))

        compile_verilog([COUNTER_RTL], work / "chip.vvp", top="tf_counter")
        (work / ".spiceinit").write_text(spiceinit())
        (work / "deck.sp").write_text(deck_text(header, netlist, vdd))
        for stale in ("out.txt", "chip.vcd"):
            (work / stale).unlink(missing_ok=True)

        # Pinned to one core: d_cosim hands over to the Icarus thread at
        # every clock edge, which costs far more across cores.
        run_ngspice(work / "deck.sp", work, core=quiet_cores(1)[0])
        flagged = measure(work, vdd)
        error = code_error(flagged)
    except Exception:
        log.exception("chip bench failed")
        print("chip bench failed, see", work / "chip.log", file=sys.stderr)
        return 1

    print(f"code_error = {error}")
    print(f"windows = {len(flagged)}")
    for number, window in enumerate(flagged, 1):
        print(f"code_{number} = {window.code}")
        print(f"edges_{number} = {window.edges}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Counter code against output edges, macro on transistors")
    parser.add_argument("folder", nargs="?", help="run folder when run by hand (default $SIGNOFF_DIR)")
    return run(parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
