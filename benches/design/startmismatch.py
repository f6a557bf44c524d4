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
FIGURES      = ("ok", "t90_ramp_us", "t90_restart_us", "i_ramp_ua", "i_restart_ua",
                "flat_ramp_pct", "flat_restart_pct", "armed", "s_ramp_v")
FLAGS        = ("ok", "armed")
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
    """Figures of one refstart run; a missing or odd figure raises."""
    values, problems = read_figures(text, FIGURES)
    if problems:
        raise SampleError("; ".join(problems))
    for flag in FLAGS:
        if values[flag] not in (0.0, 1.0):
            raise SampleError(f"{flag} = {values[flag]:g} is neither 0 nor 1")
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
HEADER = ["seed", "temp_c", "ok", "t90_ramp_us", "t90_restart_us", "i_ramp_ua", "i_restart_ua",
          "flat_ramp_pct", "flat_restart_pct", "armed", "s_ramp_v"]


def sample_row(sample, result):
    values = result["values"]
    return [sample.seed, sample.temp, f"{values['ok']:g}",
            f"{values['t90_ramp_us']:.3g}", f"{values['t90_restart_us']:.3g}",
            f"{values['i_ramp_ua']:.4g}", f"{values['i_restart_ua']:.4g}",
            f"{values['flat_ramp_pct']:.2g}", f"{values['flat_restart_pct']:.2g}",
            f"{values['armed']:g}", f"{values['s_ramp_v']:.3g}"]


def temperature_line(temp, results):
    """Failures, arming and the slowest times to 90 % at one temperature."""
    values = [result["values"] for result in results if "values" in result]
    failed = sum(value["ok"] != 1.0 for value in values)
    missing = len(results) - len(values)
    text = f"{temp} C: {failed} of {len(results)} failed"
    if missing:
        text += f", {missing} gave no result"
    if values:
        armed = sum(value["armed"] == 1.0 for value in values)
        slowest_ramp = max(value["t90_ramp_us"] for value in values)
        slowest_restart = max(value["t90_restart_us"] for value in values)
        text += (f", armed in {armed}, t90 at most {slowest_ramp:.3g} us after the ramp"
                 f" and {slowest_restart:.3g} us after the restart")
    return text + "\n"


def report(runs):
    """Text of the failed starts, the runs without a result and one line per temperature."""
    failed = [sample_row(sample, result) for sample, result in runs
              if "values" in result and not started(result)]
    broken = [f"  seed {sample.seed}, {sample.temp} C: {result['failure']}\n"
              for sample, result in runs if "failure" in result]

    text = "Failed starts\n\n" + format_table(HEADER, failed) if failed else "No failed start\n"
    if broken:
        text += "\nRuns without a result\n" + "".join(broken)
    text += "\n"
    for temp in TEMPERATURES:
        text += temperature_line(temp, [result for sample, result in runs if sample.temp == temp])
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
