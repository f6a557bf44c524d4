#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startmismatch.py    reference start-up over mismatch samples
# ----------------------------------------------------------------------------
import argparse
import csv
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings import circuits_digest, circuits_note, format_table, read_figures, run_pool  # noqa: E402

ROOT      = Path(__file__).resolve().parents[2]
OUTPUT    = ROOT / "build" / "design" / "startmismatch"
EXTRACTED = ROOT / "build" / "extracted" / "tf_core.spice"
DECK      = "benches/refstart.sp"

PROCESS      = "ss"
VDD          = "1.08"
TEMPERATURES = ("-40", "125")
FIGURES      = ("ok", "iref_ua", "s_ramp_v")
TIMEOUT      = 1800

# The sign-off draws sample k of a row with seed k, and start_mismatch has 100
# samples, so these seeds start above them.
FIRST_SEED = 1001


class SampleError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    seed: int
    temp: str


def samples(count, first_seed=FIRST_SEED):
    return [Sample(first_seed + index, temp) for index in range(count) for temp in TEMPERATURES]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def read_sample(text):
    """ok, iref_ua and s_ramp_v of one refstart run; a missing or odd figure raises."""
    values, problems = read_figures(text, FIGURES)
    if problems:
        raise SampleError("; ".join(problems))
    if values["ok"] not in (0.0, 1.0):
        raise SampleError(f"ok = {values['ok']:g} is neither 0 nor 1")
    return values


def started(result):
    return result["values"]["ok"] == 1.0


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_sample(sample):
    environment = dict(os.environ, MISMATCH="1", CORE=str(EXTRACTED))
    environment.pop("RES", None)
    environment.pop("CAP", None)
    command = [str(ROOT / "scripts" / "spice-run"), DECK, PROCESS, VDD, sample.temp, str(sample.seed)]
    result = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        return {"failure": f"spice-run exited {result.returncode}: {lines[-1] if lines else 'no message'}"}
    try:
        return {"values": read_sample(result.stdout)}
    except SampleError as error:
        return {"failure": str(error)}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def sample_row(sample, result):
    values = result["values"]
    return [sample.seed, sample.temp, f"{values['ok']:g}", f"{values['iref_ua']:.4g}", f"{values['s_ramp_v']:.4g}"]


def report(runs):
    """Text of the failed starts, the runs without a result and one line per temperature."""
    header = ["seed", "temp_c", "ok", "iref_ua", "s_ramp_v"]
    failed = [sample_row(sample, result) for sample, result in runs
              if "values" in result and not started(result)]
    broken = [f"  seed {sample.seed}, {sample.temp} C: {result['failure']}\n"
              for sample, result in runs if "failure" in result]

    text = "Failed starts\n\n" + format_table(header, failed) if failed else "No failed start\n"
    if broken:
        text += "\nRuns without a result\n" + "".join(broken)
    text += "\n"
    for temp in TEMPERATURES:
        results = [result for sample, result in runs if sample.temp == temp]
        count = sum("values" in result and not started(result) for result in results)
        missing = sum("failure" in result for result in results)
        text += f"{temp} C: {count} of {len(results)} failed"
        text += f", {missing} gave no result\n" if missing else "\n"
    return text, bool(broken)


def write_samples(path, runs):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "temp_c", *FIGURES, "failure"])
        for sample, result in runs:
            values = result.get("values", {})
            writer.writerow([sample.seed, sample.temp, *[values.get(name, "") for name in FIGURES],
                             result.get("failure", "")])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference start-up over mismatch samples, ss 1.08 V")
    parser.add_argument("--samples", type=int, default=500, help="samples at each temperature")
    parser.add_argument("--jobs", type=int, default=6, help="spice-run calls at once")
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED,
                        help="seed of the first sample; a run in parts gives each part its own seeds")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be at least 1")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # The drawn core as extracted stands in for its schematic, as in the sign-off.
    if not EXTRACTED.is_file():
        print(f"startmismatch: {EXTRACTED} is missing; run make extract first", file=sys.stderr)
        return 1

    jobs = samples(args.samples, args.first_seed)
    before = circuits_digest()
    results = run_pool(run_sample, jobs, args.jobs)
    note, changed = circuits_note(before, circuits_digest())
    runs = list(zip(jobs, results))

    body, broken = report(runs)
    text = note + f"{PROCESS} {VDD} V, seeds {jobs[0].seed} to {jobs[-1].seed} at each temperature\n\n" + body
    folder = OUTPUT / f"seeds_{jobs[0].seed}_{jobs[-1].seed}"
    folder.mkdir(parents=True, exist_ok=True)
    write_samples(folder / "samples.csv", runs)
    (folder / "table.txt").write_text(text)
    print(text, end="")
    return 1 if broken or changed else 0


if __name__ == "__main__":
    sys.exit(main())
