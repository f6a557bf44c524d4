#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# start.py    first full period and settling after enable, restart and ramp
# ----------------------------------------------------------------------------
import argparse
import logging
import os
import re
import sys
from pathlib import Path

import numpy as np

REPO_ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_ROOT))

from tempfreq.bench import child_cpu_seconds, corner, run_folder           # noqa: E402
from tempfreq.measure import MeasureError, falling_edges, read_wrdata, rising_edges  # noqa: E402
from tempfreq.spice import run_deck                                          # noqa: E402
from tempfreq.startup import BAND, start_after, worst                        # noqa: E402

BODIES = REPO_ROOT / "benches/start"
TOP    = REPO_ROOT / "circuits/tempfreq.spice"

# Events
ENABLE     = 1e-6
POWER_DOWN = 4e-6
RAMP       = 5e-6
LIMIT      = 20e-6
EVENTS     = ("enable", "restart", "ramp")

# Every edge of out is one stop, so this bounds a run that oscillates far
# above the counter's input range.
STOPS = 4000

INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
LATCH_HIERARCHY = re.compile(r"^\s*xstart\s", re.IGNORECASE | re.MULTILINE)
LATCH_FLAT = re.compile(r"\bxstart_s\b", re.IGNORECASE)

log = logging.getLogger("start")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def netlist_text(path, seen=None):
    """The netlist with its .include files, for finding the start-up latch."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    text = path.read_text()
    parts = [text]
    for name in INCLUDE_LINE.findall(text):
        for folder in (path.parent, REPO_ROOT):
            candidate = (folder / name.strip("'\"")).resolve()
            if candidate.is_file():
                parts.append(netlist_text(candidate, seen))
                break
    return "\n".join(parts)


def latch_probes(*paths):
    """s and sb of the ramp instance's start-up latch, named as in the extracted core or the schematic."""
    text = "\n".join(netlist_text(path) for path in paths)
    if LATCH_HIERARCHY.search(text):
        return "v(xsensor.xcore.xstart.s)", "v(xsensor.xcore.xstart.sb)"
    if LATCH_FLAT.search(text):
        return "v(xsensor.xcore.xstart_s)", "v(xsensor.xcore.xstart_sb)"
    raise MeasureError("the netlist holds neither an instance xstart nor a net xstart_s")


def deck_text(name, header, netlist, top, event, vectors):
    lines = [f"start: {name} run",
             header.rstrip("\n"),
             f".include {netlist}",
             f".include {top}",
             f".param tevent = {event:.6e}",
             f".csparam tevent = {event:.6e}",
             f".csparam tlimit = {LIMIT:.6e}",
             f".csparam toff = {POWER_DOWN:.6e}",
             f".csparam band = {BAND:g}",
             f".csparam stops = {STOPS}",
             (BODIES / f"{name}.sp").read_text().rstrip("\n"),
             ".save " + " ".join(vectors),
             (BODIES / "watch.sp").read_text().rstrip("\n"),
             "wrdata out.txt " + " ".join(vectors),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def enable_edges(time, enable, vdd):
    """Enable, power-down and restart times of the restart run."""
    rises = rising_edges(time, enable, vdd / 2)
    falls = falling_edges(time, enable, vdd / 2)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"en rises at {list(rises)} s and falls at {list(falls)} s, "
                           "expected an enable, one power-down and a restart")
    if abs(rises[1] - falls[0] - POWER_DOWN) > 10e-9:
        raise MeasureError(f"power-down of {(rises[1] - falls[0]) * 1e6:.4f} us, "
                           f"expected {POWER_DOWN * 1e6:g} us")
    return rises[0], falls[0], rises[1]


def event_start(name, time, out, vdd, event, end=np.inf):
    try:
        start = start_after(time, out, vdd / 2, event, end)
    except MeasureError as error:
        log.warning("%-7s no full period: %s", name, error)
        return None
    log.info("%-7s event %.4f us  first full period ends %.4f us after  settled %s  "
             "period %.4f us (high %.4f, low %.4f)  %d periods  %d runts", name, event * 1e6,
             start.first_us, "no" if start.settle_us is None else f"{start.settle_us:.4f} us after",
             start.period * 1e6, start.high * 1e6, start.low * 1e6, start.periods, start.runts)
    return start


def restart_starts(folder, vdd):
    time, enable = read_wrdata(folder / "out.txt", 0)
    _, out = read_wrdata(folder / "out.txt", 1)
    enabled, powered_down, restarted = enable_edges(time, enable, vdd)
    return {"enable": event_start("enable", time, out, vdd, enabled, powered_down),
            "restart": event_start("restart", time, out, vdd, restarted)}


def ramp_start(folder, vdd):
    time, _ = read_wrdata(folder / "out.txt", 0)
    _, out = read_wrdata(folder / "out.txt", 1)
    _, s = read_wrdata(folder / "out.txt", 2)
    _, sb = read_wrdata(folder / "out.txt", 3)
    if time[-1] < RAMP:
        raise MeasureError(f"the ramp run ends at {time[-1] * 1e6:.4f} us, before the ramp")
    arm = np.interp(RAMP, time, s) - np.interp(RAMP, time, sb)
    return event_start("ramp", time, out, vdd, RAMP), arm


def figures(starts, arm):
    """Figure lines, without those of an event that gave no value."""
    lines = []
    for name in EVENTS:
        if starts[name] is not None:
            lines.append(f"t_{name}_us = {starts[name].first_us:.6g}")
    settles = {name: None if starts[name] is None else starts[name].settle_us for name in EVENTS}
    for name in EVENTS:
        if settles[name] is not None:
            lines.append(f"t_settle_{name}_us = {settles[name]:.6g}")
    settle = worst(settles.values())
    if settle is not None:
        lines.append(f"t_settle_us = {settle:.6g}")
    lines.append(f"arm_v = {arm:.6g}")
    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def run(args):
    work = run_folder("start", args.folder)
    try:
        header, netlist, vdd = corner()
        top = Path(args.top).resolve(strict=True)
        log.info("corner %s  process %s  vdd %g  temp %s  netlist %s  top %s",
                 os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_PROCESS"), vdd,
                 os.environ.get("SIGNOFF_TEMP"), netlist, top)
        s, sb = latch_probes(netlist, top)

        # Runs, one macro each, one after the other
        restart = work / "restart"
        run_deck(deck_text("restart", header, netlist, top, ENABLE, ["v(en)", "v(out)"]), restart)
        starts = restart_starts(restart, vdd)
        ramp = work / "ramp"
        run_deck(deck_text("ramp", header, netlist, top, RAMP, ["v(vdd)", "v(out)", s, sb]), ramp)
        starts["ramp"], arm = ramp_start(ramp, vdd)
        lines = figures(starts, arm)
    except Exception:
        log.exception("start bench failed")
        print("start bench failed, see", work / "start.log", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="First full period and settling after enable, restart and ramp")
    parser.add_argument("folder", nargs="?", help="run folder when run by hand (default $SIGNOFF_DIR)")
    parser.add_argument("--top", default=TOP, help="top-level subcircuit")
    return run(parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
