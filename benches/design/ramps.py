#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ramps.py    reference and macro start after supply ramps
# ----------------------------------------------------------------------------
import argparse
import itertools
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from crossings import circuits_digest, circuits_note, format_table, read_figures, run_pool  # noqa: E402
from tempfreq.measure import read_wrdata                                                    # noqa: E402
from tempfreq.spice import run_deck                                                         # noqa: E402
from tempfreq.startup import start_after                                                    # noqa: E402

ROOT      = Path(__file__).resolve().parents[2]
OUTPUT    = ROOT / "build" / "design" / "ramps"
EXTRACTED = ROOT / "build" / "extracted" / "tf_core.spice"
CORE_DECK = ROOT / "benches" / "design" / "ramp_core.sp"
CYCLE_DECK = ROOT / "benches" / "design" / "cycle_core.sp"
START     = ROOT / "benches" / "start"

CORNERS      = (("ss", "1.08"), ("tt", "1.2"), ("ff", "1.32"), ("sf", "1.08"), ("fs", "1.08"))
TEMPERATURES = ("-40", "-20", "0", "27", "85", "125")
RAMPS_US     = (1, 5, 50, 500, 5000, 10000)
MACRO_RAMPS  = (1, 5, 50)

# Power cycles: the supply off for 1 ms after a run, then back in each ramp,
# at the cold end, where the arming capacitor's charge has no way back
CYCLE_CORNERS = (("ss", "1.08"), ("sf", "1.08"))
CYCLE_TEMPS   = ("-40", "-20")
CYCLE_RAMPS   = (5, 30, 100, 300)
LIMIT_US     = 20
PASSIVES     = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
DIODES       = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}
OPTIONS      = "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16"
TIMEOUT      = 3600


@dataclass(frozen=True)
class Case:
    kind:    str
    core:    str
    process: str
    vdd:     str
    temp:    str
    ramp_us: int

    @property
    def name(self):
        return f"{self.kind}_{self.core}_{self.process}_{self.vdd}_{self.temp}_{self.ramp_us}us"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def header_text(case):
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{case.process}",
        f".lib {models}/cornerRES.lib res_{PASSIVES[case.process]}",
        f".lib {models}/cornerCAP.lib cap_{PASSIVES[case.process]}",
        f".lib {models}/cornerDIO.lib dio_{DIODES[case.process]}",
        f".option {OPTIONS}",
        f".temp {case.temp}",
        f".param vdd={case.vdd} vref=0.6",
        ".include sg13g2_stdcell.spice",
    ]) + "\n"


def netlist_lines(core):
    first = str(EXTRACTED) if core == "extracted" else str(ROOT / "circuits" / "tf_core.spice")
    return [f".include {first}"] + [f".include {ROOT / 'circuits' / cell}.spice"
                                     for cell in ("tf_div", "tf_cap", "tf_comp")]


def core_deck(case):
    deck = CYCLE_DECK if case.kind == "cycle" else CORE_DECK
    title, body = deck.read_text().split("\n", 1)
    body = body.replace(".include circuits/tempfreq.spice\n", "")
    body = body.replace(".param    tramp = 5u", f".param    tramp = {case.ramp_us}u", 1)
    lines = [title, header_text(case).rstrip("\n"), *netlist_lines(case.core),
             f".include {ROOT / 'circuits' / 'tempfreq.spice'}", body]
    return "\n".join(lines) + "\n"


def macro_deck(case):
    """The start bench's ramp run with this ramp: the whole macro until its output settles."""
    tevent = case.ramp_us * 1e-6
    lines = [f"start: ramp run of {case.ramp_us} us", header_text(case).rstrip("\n"), *netlist_lines(case.core),
             f".include {ROOT / 'circuits' / 'tempfreq.spice'}",
             f".param tevent = {tevent:.6e}",
             f".csparam tevent = {tevent:.6e}",
             f".csparam tlimit = {LIMIT_US * 1e-6:.6e}",
             ".csparam toff = 4e-06",
             ".csparam band = 0.01",
             ".csparam stops = 4000",
             (START / "ramp.sp").read_text().rstrip("\n"),
             ".save v(vdd) v(out)",
             (START / "watch.sp").read_text().rstrip("\n"),
             "wrdata out.txt v(vdd) v(out)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_case(case):
    folder = OUTPUT / "runs" / case.name
    if case.kind in ("core", "cycle"):
        output = run_deck(core_deck(case), folder, output="run.log", timeout=TIMEOUT)
        values, problems = read_figures(output.read_text(), ("t10_us", "i_steady_ua"))
        if problems:
            return {"failure": "; ".join(problems)}
        return {"value": values["t10_us"], "steady_ua": values["i_steady_ua"]}

    run_deck(macro_deck(case), folder, timeout=TIMEOUT)
    time, _ = read_wrdata(folder / "out.txt", 0)
    _, out = read_wrdata(folder / "out.txt", 1)
    tevent = case.ramp_us * 1e-6
    try:
        start = start_after(time, out, float(case.vdd) / 2, tevent, np.inf)
    except Exception as error:
        return {"value": None, "note": str(error)}
    return {"value": start.first_us}


def cases(cores, kinds):
    found = []
    for core, (process, vdd), temp in itertools.product(cores, CORNERS, TEMPERATURES):
        if "core" in kinds:
            found += [Case("core", core, process, vdd, temp, ramp) for ramp in RAMPS_US]
        if "macro" in kinds:
            found += [Case("macro", core, process, vdd, temp, ramp) for ramp in MACRO_RAMPS]
    if "cycle" in kinds:
        for core, (process, vdd), temp in itertools.product(cores, CYCLE_CORNERS, CYCLE_TEMPS):
            found += [Case("cycle", core, process, vdd, temp, ramp) for ramp in CYCLE_RAMPS]
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def cell(result):
    if "failure" in result:
        return "error"
    if result["value"] is None:
        return "none"
    return f"{result['value']:.2f}"


def tables(runs, cores, kinds):
    text = ""
    whats = {"core": "time from the end of the ramp until the reference current is within 10 % of a steady core's",
             "macro": "end of the first full output period after the end of the ramp",
             "cycle": "as the core runs, after 1 ms at 0 V that followed a run"}
    for core, kind in itertools.product(cores, ("core", "macro", "cycle")):
        if kind not in kinds:
            continue
        ramps = {"core": RAMPS_US, "macro": MACRO_RAMPS, "cycle": CYCLE_RAMPS}[kind]
        points = (itertools.product(CYCLE_CORNERS, CYCLE_TEMPS) if kind == "cycle"
                  else itertools.product(CORNERS, TEMPERATURES))
        text += f"\n{core} core, {kind} runs: {whats[kind]}, us\n\n"
        header = ["corner", "temp_c"] + [f"{ramp} us" for ramp in ramps]
        rows = []
        for (process, vdd), temp in points:
            row = [f"{process} {vdd} V", temp]
            for ramp in ramps:
                row.append(cell(runs[Case(kind, core, process, vdd, temp, ramp)]))
            rows.append(row)
        text += format_table(header, rows)
    return text


def misses(runs):
    lines = []
    for case, result in runs.items():
        if "failure" in result:
            lines.append(f"  {case.name}: {result['failure']}")
        elif result["value"] is None or result["value"] > LIMIT_US:
            lines.append(f"  {case.name}: {cell(result)} us")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference and macro start after supply ramps")
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once")
    parser.add_argument("--cores", default="schematic,extracted", help="schematic, extracted or both")
    parser.add_argument("--kinds", default="core,macro,cycle", help="any of core, macro and cycle")
    args = parser.parse_args(argv)
    cores = [core for core in args.cores.split(",") if core]
    kinds = [kind for kind in args.kinds.split(",") if kind]
    if "extracted" in cores and not EXTRACTED.is_file():
        print(f"ramps: {EXTRACTED} is missing; run make extract first", file=sys.stderr)
        return 1

    jobs = cases(cores, kinds)
    before = circuits_digest()
    results = run_pool(run_case, jobs, args.jobs)
    note, changed = circuits_note(before, circuits_digest())
    runs = dict(zip(jobs, results))

    lost = misses(runs)
    text = note + f"{len(jobs)} runs, goal at most {LIMIT_US} us\n"
    text += ("\nOver the goal or without a result\n" + "\n".join(lost) + "\n") if lost else "\nNone over the goal\n"
    text += tables(runs, cores, kinds)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "table.txt").write_text(text)
    print(text, end="")
    return 1 if changed or any("failure" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
