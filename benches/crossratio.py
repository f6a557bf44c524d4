#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossratio.py    speed ratio at the passive crossings
# ----------------------------------------------------------------------------
import argparse
import logging
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_ROOT))

from tempfreq.bench import corner, run_folder        # noqa: E402
from tempfreq.spice import run_deck                  # noqa: E402

TOP  = REPO_ROOT / "circuits/tempfreq.spice"
BODY = REPO_ROOT / "benches/ratio.sp"

# Process, supply, temperature and passive corner of each crossing. A bcs
# capacitor shortens the fast period but not the comparator's delay, so the
# cold crossings take the best case, and the hot ones the worst case.
CROSSINGS = (
    ("tt", 1.32, -40, "bcs"),
    ("sf", 1.32, -40, "bcs"),
    ("ss", 1.08, 125, "wcs"),
    ("fs", 1.08, 125, "wcs"),
)
DIODES = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}

LIB_LINE   = re.compile(r"^(\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP|DIO)\.lib\s+)([a-z]+)_([a-z]+)(\S*)\s*$",
                        re.IGNORECASE)
TEMP_LINE  = re.compile(r"^\.temp\b", re.IGNORECASE)
VDD_LINE   = re.compile(r"^\.param\s+vdd\s*=", re.IGNORECASE)
TOP_LINE   = re.compile(r"^\s*\.include\s+circuits/tempfreq\.spice\s*$", re.IGNORECASE)
RATIO_LINE = re.compile(r"^ratio\s*=\s*(\S+)", re.MULTILINE)

log = logging.getLogger("crossratio")


def label(process, vdd, temp, passives):
    sign = "m" if temp < 0 else ""
    return f"{process}_{vdd:g}_{sign}{abs(temp)}_{passives}".replace(".", "p")


def crossing_header(header, process, vdd, temp, passives):
    """The sign-off corner header with the crossing's models, supply and temperature."""
    picks = {"MOSlv": process, "MOShv": process, "RES": passives, "CAP": passives, "DIO": DIODES[process]}
    lines, seen = [], set()
    for line in header.splitlines():
        match = LIB_LINE.match(line.strip())
        if match:
            kind = match.group(2)
            seen.add(kind)
            line = f"{match.group(1)}{match.group(3)}_{picks[kind]}{match.group(5)}"
        elif TEMP_LINE.match(line.strip()):
            seen.add("temp")
            line = f".temp {temp:g}"
        elif VDD_LINE.match(line.strip()):
            seen.add("vdd")
            line = f".param vdd={vdd:g}"
        lines.append(line)
    missing = {"MOSlv", "RES", "CAP", "temp", "vdd"} - seen
    if missing:
        raise RuntimeError(f"corner header holds no {', '.join(sorted(missing))} line")
    return "\n".join(lines) + "\n"


def deck_text(header, netlist, body):
    lines = ["* tempfreq ratio at a passive crossing", header.rstrip("\n"),
             ".include sg13g2_stdcell.spice", f".include {netlist}", f".include {TOP}"]
    lines += [line for line in body.splitlines()[1:] if not TOP_LINE.match(line)]
    return "\n".join(lines) + "\n"


def measure(name, deck, folder):
    output = run_deck(deck, folder, output="run.log")
    match = RATIO_LINE.search(output.read_text())
    if not match:
        raise RuntimeError(f"{folder}: no ratio line")
    ratio = float(match.group(1))
    log.info("%s  ratio %.5f", name, ratio)
    return ratio


def run(args):
    work = run_folder("crossratio")
    try:
        header, netlist, _ = corner()
        body = BODY.read_text()
        jobs = []
        for process, vdd, temp, passives in CROSSINGS:
            name = label(process, vdd, temp, passives)
            deck = deck_text(crossing_header(header, process, vdd, temp, passives), netlist, body)
            jobs.append((name, deck, work / name))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            ratios = list(pool.map(lambda job: measure(*job), jobs))
    except Exception:
        log.exception("crossratio bench failed")
        return 1

    print(f"ratio_min = {min(ratios):.5f}")
    print(f"ratio_max = {max(ratios):.5f}")
    for (name, _, _), ratio in zip(jobs, ratios):
        print(f"ratio_{name} = {ratio:.5f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Speed ratio at the passive crossings")
    parser.add_argument("--jobs", type=int, choices=(1, 2, 4), default=4,
                        help="ngspice runs at once")
    return run(parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
