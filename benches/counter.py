#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# counter.py    self-checking counter bench around the sensor model
# ----------------------------------------------------------------------------
import argparse
import logging
import queue
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_ROOT))

from tempfreq.bench import child_cpu_seconds, run_folder                                # noqa: E402
from tempfreq.cosim import (CLOCK_PERIOD, CODE_BITS, CODE_MAX, COSIM_TOP, COUNTER_RTL,  # noqa: E402
                            GRID_TOLERANCE, CosimError, bus_value, clock_edge, clock_index,
                            compile_verilog, compile_veriloga, flagged_windows, match_valids,
                            quiet_cores, read_vcd, run_ngspice, window_edges)
from tempfreq.measure import WINDOW_BITS                                          # noqa: E402

DECK       = REPO_ROOT / "benches/counter.sp"
MODEL      = REPO_ROOT / "model/tf_sensor.va"
VDD        = 1.2
OUT_DELAY  = 10e-12
EDGE_TIME  = 1e-9

# Upper limits of freq_fast_typ and freq_slow_typ, for the model's time step
MAX_FREQUENCY = {0: 2.2e6, 1: 0.55e6}
SENS_RANGE    = {"model": (0.2e6, 12e6), "plain": (24.9e6, 25.1e6)}

ENABLE     = 0.1e-6
RELEASE    = 0.3e-6
W10, W13, W16, W19 = (2**bits * CLOCK_PERIOD for bits in WINDOW_BITS)

log = logging.getLogger("counter")


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
@dataclass
class Case:
    name: str
    speed: int
    stop: float
    run: list = field(default_factory=lambda: [(0, 1)])
    en: list = field(default_factory=lambda: [(0, 0), (ENABLE, 1)])
    win: list = field(default_factory=lambda: [(0, 0)])
    rst_n: list = field(default_factory=lambda: [(0, 0), (RELEASE, 1)])
    plain: list = field(default_factory=lambda: [(0, 0)])
    sensor_en: list = None

    def __post_init__(self):
        if self.sensor_en is None:
            self.sensor_en = self.en

    @property
    def source(self):
        return "plain" if any(level for _, level in self.plain) else "model"

    def schedule(self):
        return {"rst_n": self.rst_n, "run": self.run, "en": self.en, "win": self.win}


def cases():
    """Every case, the longest first. Changes fall mid-window, far from any window end."""
    wake = RELEASE + 2.7 * W10
    sleep_end = wake + 4.6 * W10
    run_back = RELEASE + 3.8 * W13
    win_change = RELEASE + 3.5 * W10
    reset_end = RELEASE + 2.5 * W10 + 1e-6
    ring_start = (round((RELEASE + W19) / CLOCK_PERIOD) - 50 + 0.75) * CLOCK_PERIOD
    return [
        # The plain ring of counter.sp drives sens here. It starts 50 cycles
        # before the flagged window, at 15 ns modulo the clock period, so its
        # edges come 5 ns after clock edges.
        Case("saturate", 1, RELEASE + 2.25 * W19, win=[(0, 3)], sensor_en=[(0, 0)],
             plain=[(0, 0), (ring_start, 1)]),
        Case("slow_w19", 1, RELEASE + 2.25 * W19, win=[(0, 3)]),
        Case("fast_w16", 0, RELEASE + 2.5 * W16, win=[(0, 2)]),
        Case("fast_w13", 0, RELEASE + 3.5 * W13, win=[(0, 1)]),
        Case("fast_w10", 0, RELEASE + 5.5 * W10),
        Case("slow_run", 1, run_back + 3.5 * W13, win=[(0, 1)],
             run=[(0, 1), (RELEASE + 2.5 * W13, 0), (run_back, 1)]),
        Case("fast_win", 0, win_change + 2.5 * W13, win=[(0, 0), (win_change, 1)]),
        Case("fast_reset", 0, reset_end + 3.5 * W10,
             rst_n=[(0, 0), (RELEASE, 1), (reset_end - 1e-6, 0), (reset_end, 1)]),
        # Sleep and wake in one window, then in two
        Case("fast_sleep", 0, sleep_end + 3.5 * W10,
             en=[(0, 0), (ENABLE, 1), (RELEASE + 2.5 * W10, 0), (wake, 1),
                 (wake + 3.4 * W10, 0), (sleep_end, 1)]),
    ]


def pwl(steps, high=VDD):
    points = []
    for time, level in steps:
        value = level * high
        if time == 0:
            points.append((0.0, value))
        else:
            points += [(time - EDGE_TIME / 2, points[-1][1]), (time + EDGE_TIME / 2, value)]
    return "pwl(" + " ".join(f"{t:.12g} {v:g}" for t, v in points) + ")"


def case_text(case):
    bits = {"win1_a": [(t, w >> 1) for t, w in case.win], "win0_a": [(t, w & 1) for t, w in case.win]}
    drives = {"rst_a": case.rst_n, "run_a": case.run, "en_a": case.en, **bits,
              "sensor_en": case.sensor_en, "plain_a": case.plain}
    lines = [f"* {case.name}"]
    lines += [f"v{node:<10} {node:<10} 0 {pwl(steps)}" for node, steps in drives.items()]
    lines += [f"vrange      range      0 {case.speed * VDD:g}",
              f".csparam tstop = {case.stop:.12g}",
              f".csparam tmax = {1 / (40 * MAX_FREQUENCY[case.speed]):.6g}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def check(case, traces):
    """Failures of one case: codes off by more than one, valids missing or unexpected."""
    failures = []
    edges = traces["sens"].rising_edges()
    if len(edges) < 2:
        raise CosimError(f"{case.name}: {len(edges)} sens edges")
    rate = (len(edges) - 1) / (edges[-1] - edges[0])
    low, high = SENS_RANGE[case.source]
    if not low <= rate <= high:
        raise CosimError(f"{case.name}: {len(edges)} sens edges, {rate / 1e6:.3f} MHz, "
                         f"outside {low / 1e6:g} to {high / 1e6:g} MHz")

    pulses = traces["valid"].pulses()
    valids = [start for start, _ in pulses]
    for start, width in pulses:
        if abs(width - CLOCK_PERIOD) > GRID_TOLERANCE:
            failures.append(f"valid at {start * 1e6:.4f} us lasts {width * 1e9:.3f} ns")

    expected = flagged_windows(case.schedule(), case.stop)
    if not expected:
        raise CosimError(f"{case.name}: the schedule flags no window")
    missing, unexpected = match_valids(expected, valids)
    failures += [f"no valid near {t * 1e6:.4f} us" for t in missing]
    failures += [f"unexpected valid at {t * 1e6:.4f} us" for t in unexpected]

    for start in valids:
        if start in unexpected:
            continue
        last = clock_edge(clock_index(start, OUT_DELAY))
        bits = WINDOW_BITS[[w for t, w in case.win if t <= start][-1]]
        counted = window_edges(edges, last, bits)
        try:
            code = bus_value(traces, CODE_BITS, start)
        except CosimError as error:
            failures.append(f"valid at {start * 1e6:.4f} us: {error}")
            continue
        log.info("%s  valid %.4f us  2^%d  code %d  edges %d", case.name, start * 1e6, bits, code, counted)
        if abs(code - min(counted, CODE_MAX)) > 1:
            failures.append(f"valid at {start * 1e6:.4f} us: code {code}, {counted} edges")
    return failures


def run_case(case, work, image, osdi, core):
    folder = work / case.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(image, folder / "counter.vvp")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / "case.sp").write_text(case_text(case))

    run_ngspice(DECK, folder, core=core)
    failures = check(case, read_vcd(folder / "counter.vcd"))
    for failure in failures:
        log.info("%s  FAIL  %s", case.name, failure)
    return failures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def run(args):
    work = run_folder("counter", args.folder)

    selected = [case for case in cases() if not args.case or case.name in args.case]
    try:
        if not selected:
            raise CosimError(f"no case named {args.case}")
        image = compile_verilog([COUNTER_RTL, COSIM_TOP], work / "counter.vvp", top="counter_cosim")
        osdi = compile_veriloga(Path(args.model).resolve(strict=True), work / "tf_sensor.osdi")

        # Each run is pinned to a core of its own. d_cosim hands over to the
        # Icarus thread at every time step, and across cores that took three
        # to four times the CPU.
        cores = queue.Queue()
        for core in quiet_cores(args.jobs):
            cores.put(core)

        def pinned(case):
            core = cores.get()
            try:
                return run_case(case, work, image, osdi, core)
            finally:
                cores.put(core)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(pinned, case) for case in selected]
            try:
                results = [future.result() for future in futures]
            except Exception:
                for future in futures:
                    future.cancel()
                raise
    except Exception:
        log.exception("counter bench failed")
        print("counter bench failed, see", work / "counter.log", file=sys.stderr)
        return 1

    print(f"failures = {sum(len(failures) for failures in results)}")
    for case, failures in zip(selected, results):
        print(f"failures_{case.name} = {len(failures)}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Self-checking counter bench around the sensor model")
    parser.add_argument("folder", nargs="?", help="run folder when run by hand (default $SIGNOFF_DIR)")
    parser.add_argument("--model", default=MODEL, help="Verilog-A sensor model")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at once")
    return run(parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
