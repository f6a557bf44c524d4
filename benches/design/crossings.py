#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    block benches at the corner crossings
# ----------------------------------------------------------------------------
import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tempfreq.spice import pdk_root, replace_temp                       # noqa: E402

LIMITS = ROOT / "signoff" / "tempfreq.limits.toml"
OUTPUT = ROOT / "build" / "design" / "crossings"
EXTRACTED = ROOT / "build" / "extracted" / "tf_core.spice"

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
ECHO_LINE   = re.compile(r"^\s*echo\s+\"([A-Za-z_]\w*)\s*=\s*\$&", re.IGNORECASE | re.MULTILINE)


# ----------------------------------------------------------------------------
# Crossings and benches
# ----------------------------------------------------------------------------
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


@dataclass(frozen=True)
class Crossing:
    process:  str
    vdd:      str
    temp:     str
    passives: str = ""

    @property
    def name(self):
        return "_".join(filter(None, (self.process, self.vdd, self.temp, self.passives)))

    @property
    def label(self):
        return f"{self.process} {self.vdd} V {self.temp} C"

    @property
    def passive_corner(self):
        return self.passives or PASSIVES[self.process]


CROSSINGS = (
    Crossing("ss", "1.08", "-40"),
    Crossing("ss", "1.32", "-40"),
    Crossing("ff", "1.08", "125"),
    Crossing("ss", "1.08", "-40", "bcs"),
    Crossing("ff", "1.32", "125", "wcs"),
)

# freq.sp runs the slow speed only at 27 C, so ratio.sp, which runs both
# speeds everywhere, stands in for it, and its fast frequency is judged on
# the rows of freq.f_fast_mhz as well.
BENCHES = (
    "benches/refloop.sp",
    "benches/refstart.sp",
    "benches/design/comp.sp",
    "benches/design/div.sp",
    "benches/design/cap.sp",
    "benches/ratio.sp",
    "benches/start.py",
    "benches/idd.sp",
)

# Command benches print these figures; the decks' own come from their echo lines.
COMMAND_FIGURES = {
    "benches/start.py": ("t_enable_us", "t_restart_us", "t_ramp_us", "t_settle_us", "arm_v"),
}

# idd prints the power-down current only once it has settled, which it does
# at 125 C (the temperature of idd_pd) and not in the cold crossings.
PRINTED_AT = {"benches/idd.sp": {"pd_na": ("125",)}}


def bench_name(deck):
    return Path(deck).stem


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def deck_figures(text):
    """Names the deck echoes as name = value, in deck order."""
    return list(dict.fromkeys(ECHO_LINE.findall(text)))


def read_figures(text, names):
    """Values of the named figures and a problem for each one missing or not a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)

    values, problems = {}, []
    if not names:
        problems.append("no figures expected from the deck")
    for name in names:
        if name not in found:
            problems.append(f"no {name} line")
            continue
        try:
            value = float(found[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            problems.append(f"{name} = {found[name]} is not a number")
            continue
        values[name] = value
    return values, problems


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
def load_limits(path=LIMITS):
    with Path(path).open("rb") as handle:
        return tomllib.load(handle).get("spec", [])


FIGURE_ALIASES = {"ratio.f_fast_mhz": ("freq.f_fast_mhz",)}


def limit_rows(rows, bench, figure, temp=None):
    """Rows that judge bench.figure on a single run at temp.

    Rows stated at the typical corner only and sample statistics are left out,
    because a crossing is neither.
    """
    figures = (f"{bench}.{figure}", *FIGURE_ALIASES.get(f"{bench}.{figure}", ()))
    selected = []
    for row in rows:
        if row.get("figure") not in figures or "statistic" in row:
            continue
        if "min" not in row and "max" not in row:
            continue
        if row.get("corners") == ["typical"]:
            continue
        temps = row.get("at", {}).get("temp")
        if temp is not None and temps is not None:
            temps = temps if isinstance(temps, list) else [temps]
            if float(temp) not in [float(t) for t in temps]:
                continue
        selected.append(row)
    return selected


def missed_rows(value, rows):
    return [row["name"] for row in rows
            if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])]


def limit_text(rows):
    parts = []
    for row in rows:
        if "min" in row and "max" in row:
            parts.append(f"{row['name']} {row['min']:g} to {row['max']:g}")
        elif "min" in row:
            parts.append(f"{row['name']} >= {row['min']:g}")
        elif "max" in row:
            parts.append(f"{row['name']} <= {row['max']:g}")
    return ", ".join(parts)


def status_text(value, rows):
    if not rows:
        return ""
    missed = missed_rows(value, rows)
    return "missed " + ", ".join(missed) if missed else "met"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def format_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = []
    for cells in [header, *rows]:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip())
    return "\n".join(lines) + "\n"


def circuits_digest(folder=ROOT / "circuits"):
    digest = hashlib.sha256()
    for path in sorted(Path(folder).glob("*.spice")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:12]


def circuits_note(before, after):
    """Line naming the netlist, and whether it changed while the runs went on."""
    if before == after:
        return f"Netlist digest {before} (circuits/*.spice)\n", False
    return f"FAILED circuits/ changed during the runs ({before} to {after}), so the runs mix netlists\n", True


def run_pool(function, jobs, workers):
    """function(job) for every job, with any exception turned into a failure result."""
    def guarded(job):
        try:
            return function(job)
        except Exception as error:
            return {"failure": f"{type(error).__name__}: {error}"}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(guarded, jobs))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_command(script, crossing):
    """A command bench at the crossing, with the header and netlist of the trim sweep."""
    import trimsweep

    folder = OUTPUT / "runs" / f"{bench_name(script)}_{crossing.name}"
    folder.mkdir(parents=True, exist_ok=True)
    pdk = pdk_root()
    case = trimsweep.Case(crossing.name, crossing.process, crossing.passive_corner, crossing.vdd)
    header = folder / "header.spice"
    header.write_text(replace_temp(trimsweep.header_text(case, trimsweep.spice_options(),
                                                         f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"),
                                   float(crossing.temp)))
    netlist = folder / "blocks.spice"
    netlist.write_text(trimsweep.netlist_text(ROOT, f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice",
                                              EXTRACTED))

    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=crossing.vdd, SIGNOFF_TEMP=crossing.temp,
                       SIGNOFF_SEED="1", SIGNOFF_PROCESS=crossing.process, SIGNOFF_CORNER=crossing.name)
    result = subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        return {"failure": f"{script} exited {result.returncode}, see {folder}"}
    names = list(COMMAND_FIGURES[script])
    values, problems = read_figures(result.stdout, names)
    return {"names": names, "values": values, "problems": problems}


def run_bench(deck, crossing):
    if deck in COMMAND_FIGURES:
        return run_command(deck, crossing)
    names = [name for name in deck_figures((ROOT / deck).read_text())
             if crossing.temp in PRINTED_AT.get(deck, {}).get(name, (crossing.temp,))]
    environment = dict(os.environ)
    environment["CORE"] = str(EXTRACTED)
    for variable in ("RES", "CAP"):
        environment.pop(variable, None)
        if crossing.passives:
            environment[variable] = crossing.passives

    command = [str(ROOT / "scripts" / "spice-run"), deck, crossing.process, crossing.vdd, crossing.temp]
    result = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    if result.returncode != 0:
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        return {"failure": f"spice-run exited {result.returncode}: {lines[-1] if lines else 'no message'}"}

    values, problems = read_figures(result.stdout, names)
    return {"names": names, "values": values, "problems": problems}


def table_rows(deck, crossing, result, limits):
    bench = bench_name(deck)
    lead = [bench, crossing.label, crossing.passive_corner]
    if "failure" in result:
        return [lead + ["-", "-", "", "FAILED " + result["failure"]]], 1

    rows, failures = [], 0
    for name in result["names"]:
        judged = limit_rows(limits, bench, name, crossing.temp)
        if name in result["values"]:
            value = result["values"][name]
            rows.append(lead + [name, f"{value:.4g}", limit_text(judged), status_text(value, judged)])
    for problem in result["problems"]:
        rows.append(lead + ["-", "-", "", "FAILED " + problem])
        failures += 1
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches at the corner crossings")
    parser.add_argument("--jobs", type=int, default=4, help="spice-run calls at once")
    parser.add_argument("--bench", action="append", choices=[bench_name(deck) for deck in BENCHES],
                        help="run only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS],
                        help="run only at this crossing (repeatable)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # The drawn core as extracted stands in for its schematic, as in the sign-off.
    if not EXTRACTED.is_file():
        print(f"crossings: {EXTRACTED} is missing; run make extract first", file=sys.stderr)
        return 1

    limits = load_limits()
    decks = [deck for deck in BENCHES if not args.bench or bench_name(deck) in args.bench]
    crossings = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]
    jobs = [(deck, crossing) for deck in decks for crossing in crossings]
    before = circuits_digest()
    results = run_pool(lambda job: run_bench(*job), jobs, args.jobs)
    note, changed = circuits_note(before, circuits_digest())

    # Table
    rows, failures = [], 0
    for (deck, crossing), result in zip(jobs, results):
        bench_rows, bench_failures = table_rows(deck, crossing, result, limits)
        rows += bench_rows
        failures += bench_failures

    failures += int(changed)
    text = note
    if args.bench or args.crossing:
        text += f"Selection: {len(jobs)} of {len(BENCHES) * len(CROSSINGS)} runs\n"
    text += "\n" + format_table(["bench", "corner", "passives", "figure", "value", "limit", "status"], rows)
    missed = sum(row[-1].startswith("missed") for row in rows)
    text += f"\n{len(jobs)} runs, {failures} failures, {missed} limits missed\n"
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "table.txt").write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
