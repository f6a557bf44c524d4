#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py    two-point trim error over temperature
# ----------------------------------------------------------------------------
import argparse
import json
import logging
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_ROOT))

from tempfreq.bench import corner, run_folder                     # noqa: E402
from tempfreq.measure import window_codes                       # noqa: E402
from tempfreq.sensor import deck_text, sensor_frequency          # noqa: E402
from tempfreq.trim import TEMPERATURES, trim_error                # noqa: E402

WINDOW_BITS = 16
log = logging.getLogger("trim")


def label(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


def measure(temp, deck, folder, vdd):
    f = sensor_frequency(deck, folder, vdd)
    log.info("%4d C  %.6f MHz  %s", temp, f / 1e6, folder)
    return f


def trim_figure(frequencies, calibration):
    """Worst error after the two-point trim of the seven frequencies' window codes."""
    if len(frequencies) != len(TEMPERATURES):
        raise ValueError(f"{len(frequencies)} frequencies, need one at each of {TEMPERATURES}")
    codes = [window_codes(f, WINDOW_BITS) for f in frequencies]
    log.info("codes %s", codes)
    return trim_error([low for low, _ in codes], [high for _, high in codes],
                      float(calibration["c0"]), float(calibration["c1"]),
                      law=calibration.get("law", "log"))


def run(args):
    work = run_folder("trim")
    try:
        header, netlist, vdd = corner()
        log.info("process %s  vdd %g  seed %s  corner temp %s (not used, the bench sweeps its own)",
                 os.environ.get("SIGNOFF_PROCESS"), vdd, os.environ.get("SIGNOFF_SEED"),
                 os.environ.get("SIGNOFF_TEMP"))

        top = Path(args.top).resolve(strict=True)
        body = Path(args.body).resolve(strict=True).read_text()
        calibration = json.loads(Path(args.calibration).read_text())
        if calibration.get("window_bits") != WINDOW_BITS:
            raise RuntimeError(f"{args.calibration} is fitted for another window than 2^{WINDOW_BITS}")
        c0, c1 = float(calibration["c0"]), float(calibration["c1"])
        law = calibration.get("law", "log")
        log.info("law %s  curvature c0 %g  c1 %g from %s", law, c0, c1, args.calibration)

        # Simulations
        jobs = []
        for temp in TEMPERATURES:
            deck = deck_text(temp, header, netlist, top, body)
            jobs.append((temp, deck, work / f"t_{label(temp)}", vdd))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(measure, *job) for job in jobs]
            try:
                frequencies = [future.result() for future in futures]
            except Exception:
                for future in futures:
                    future.cancel()
                raise

        error = trim_figure(frequencies, calibration)
    except Exception:
        log.exception("trim bench failed")
        return 1

    print(f"error_c = {error:.4f}")
    for temp, f in zip(TEMPERATURES, frequencies):
        print(f"f_mhz_{label(temp)} = {f / 1e6:.6f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Two-point trim error over temperature")
    parser.add_argument("--body", default=REPO_ROOT / "benches/include/sensor_tb.sp",
                        help="bench body placed after the includes")
    parser.add_argument("--top", default=REPO_ROOT / "circuits/tempfreq.spice",
                        help="top-level subcircuit")
    parser.add_argument("--calibration", default=REPO_ROOT / "calibration/curvature.json",
                        help="curvature c0 and c1")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2,
                        help="ngspice runs at once")
    return run(parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
