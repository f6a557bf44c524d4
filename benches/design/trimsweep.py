#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trimsweep.py    trim error over supplies and mismatch samples
# ----------------------------------------------------------------------------
import argparse
import os
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings import (PASSIVES, circuits_digest, circuits_note, format_table,       # noqa: E402
                       limit_rows, limit_text, load_limits, read_figures, run_pool, status_text)
from tempfreq.spice import pdk_root                                                   # noqa: E402
from tempfreq.trim import TEMPERATURES                                                # noqa: E402

CONFIG    = ROOT / "signoff" / "tempfreq.toml"
BUILD     = ROOT / "build" / "design"
EXTRACTED = ROOT / "build" / "extracted" / "tf_core.spice"
CELLS     = ("tf_div", "tf_cap", "tf_comp")
PROCESSES = ("tt", "ss", "ff")
SUPPLIES  = ("1.08", "1.20", "1.32")
SEEDS     = range(1, 11)
VREF      = 0.6


@dataclass(frozen=True)
class Case:
    name:     str
    process:  str
    passives: str
    vdd:      str
    seed:     int  = 1
    mismatch: bool = False


def supply_cases():
    return [Case(f"{process}_{vdd}", process, PASSIVES[process], vdd)
            for process in PROCESSES for vdd in SUPPLIES]


def mismatch_cases():
    return [Case(f"seed_{seed}", "tt", "typ", "1.20", seed, True) for seed in SEEDS]


def figure_names():
    return ["error_c"] + [f"f_mhz_{'m' if temp < 0 else ''}{abs(temp)}" for temp in TEMPERATURES]


# ----------------------------------------------------------------------------
# Header and netlist
# ----------------------------------------------------------------------------
def spice_options(path=CONFIG):
    with Path(path).open("rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def header_text(case, options, models):
    """Corner header as scripts/spice-run writes it, with the trim bench's .temp line."""
    suffix = "_mismatch" if case.mismatch else ""
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{case.process}{suffix}",
        f".lib {models}/cornerRES.lib res_{case.passives}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{case.passives}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{case.process}",
        f".option seed={case.seed}",
        f".option {options}",
        ".temp 27",
        f".param vdd={case.vdd} vref={VREF}",
    ]) + "\n"


def netlist_text(root, cells_folder, extracted=EXTRACTED):
    """The drawn core as extracted, as in the sign-off, and the other blocks."""
    if not Path(extracted).is_file():
        raise FileNotFoundError(f"{extracted} is missing; run make extract first")
    lines = [f".include {extracted}"]
    lines += [f".include {root / 'circuits' / cell}.spice" for cell in CELLS]
    lines.append(f".include {cells_folder}/sg13g2_stdcell.spice")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_case(case, work, netlist, options, models):
    folder = work / case.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(case, options, models))

    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=case.vdd, SIGNOFF_TEMP="27",
                       SIGNOFF_SEED=str(case.seed), SIGNOFF_PROCESS=case.process)
    command = [sys.executable, str(ROOT / "benches" / "trim.py"), "--jobs", "1"]
    result = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    (folder / "trim.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return {"failure": f"trim.py exited {result.returncode}, see {folder / 'trim.log'}"}

    values, problems = read_figures(result.stdout, figure_names())
    if problems:
        return {"failure": "; ".join(problems)}
    return {"values": values}


def cell_text(result, rows):
    if result is None:
        return "not run"
    if "failure" in result:
        return "FAILED"
    error = result["values"]["error_c"]
    return f"{error:.3f} {status_text(error, rows)}".rstrip()


def failure_lines(cases, results):
    return [f"{case.name}: {result['failure']}" for case, result in zip(cases, results)
            if result is not None and "failure" in result]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def supplies_table(cases, results, rows):
    by_name = dict(zip([case.name for case in cases], results))
    lines = [[process, PASSIVES[process]] + [cell_text(by_name.get(f"{process}_{vdd}"), rows)
                                             for vdd in SUPPLIES]
             for process in PROCESSES]
    text = "Trim error error_c in C, each case trimmed at its own supply"
    text += f" ({limit_text(rows)})\n\n" if rows else "\n\n"
    text += format_table(["process", "passives"] + [f"{vdd} V" for vdd in SUPPLIES], lines)
    return text


def mismatch_summary(cases, results):
    """Worst sample and the spread of the 27 C frequency, or None while a sample is missing."""
    if any(result is None or "failure" in result for result in results):
        return None
    errors = [result["values"]["error_c"] for result in results]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    frequencies = [result["values"]["f_mhz_27"] for result in results]
    spread = statistics.stdev(frequencies) / statistics.mean(frequencies) if len(frequencies) > 1 else None
    return cases[worst].name, errors[worst], spread


def mismatch_table(cases, results, rows):
    lines = []
    for case, result in zip(cases, results):
        frequency = f"{result['values']['f_mhz_27']:.4f}" if result and "values" in result else "-"
        lines.append([case.seed, cell_text(result, rows), frequency])
    text = "Trim error under mismatch, tt, typical passives, 1.20 V\n\n"
    text += format_table(["seed", "error_c", "f_27_mhz"], lines)

    summary = mismatch_summary(cases, results)
    if summary is None:
        text += "\nWorst and spread not given, because not every sample ran.\n"
    else:
        name, error, spread = summary
        text += f"\nWorst error_c {error:.3f} C at {name}"
        text += f" ({status_text(error, rows)})\n" if rows else "\n"
        text += (f"Spread of f at 27 C (sigma/mean) {100 * spread:.2f} % over {len(cases)} samples\n"
                 if spread is not None else "Spread of f at 27 C needs two samples\n")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim error over supplies or mismatch samples")
    parser.add_argument("mode", choices=("supplies", "mismatch"))
    parser.add_argument("--jobs", type=int, default=4, help="trim cases at once")
    parser.add_argument("--only", action="append", metavar="CASE",
                        help="run only this case, such as tt_1.20 or seed_3 (repeatable)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    cases = supply_cases() if args.mode == "supplies" else mismatch_cases()
    names = [case.name for case in cases]
    for name in args.only or []:
        if name not in names:
            parser.error(f"no case {name} in {args.mode}; cases are {' '.join(names)}")
    selected = [case for case in cases if not args.only or case.name in args.only]

    # Shared inputs
    work = BUILD / f"trim-{args.mode}"
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "blocks.spice"
    pdk = pdk_root()
    netlist.write_text(netlist_text(ROOT, f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice", EXTRACTED))
    options = spice_options()
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    rows = limit_rows(load_limits(), "trim", "error_c")

    # Runs, None for a case left out by --only
    before = circuits_digest()
    ran = run_pool(lambda case: run_case(case, work, netlist, options, models), selected, args.jobs)
    note, changed = circuits_note(before, circuits_digest())
    by_name = dict(zip([case.name for case in selected], ran))
    results = [by_name.get(name) for name in names]

    text = note
    text += f"Selection: {' '.join(args.only)}\n" if args.only else ""
    table = supplies_table if args.mode == "supplies" else mismatch_table
    text += "\n" + table(cases, results, rows)
    failures = failure_lines(cases, results)
    if failures:
        text += "\nFailures\n" + "".join(f"  {line}\n" for line in failures)
    (work / "table.txt").write_text(text)
    print(text, end="")
    return 1 if failures or changed else 0


if __name__ == "__main__":
    sys.exit(main())
