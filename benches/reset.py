#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reset.py    counter outputs after reset from unknown inputs
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_ROOT))

from tempfreq.bench import BenchError, run_folder                                     # noqa: E402
from tempfreq.cosim import COUNTER_RTL, CosimError, compile_verilog, read_figure, run_tool  # noqa: E402

TESTBENCH  = REPO_ROOT / "benches/counter_reset_tb.sv"
MIN_VALIDS = 2


def run(args):
    try:
        work = run_folder("reset", args.folder)
        image = compile_verilog([COUNTER_RTL, Path(args.testbench).resolve(strict=True)],
                                work / "reset.vvp", top="counter_reset_tb")
        output = run_tool(["vvp", "-n", image], cwd=work, log=work / "reset.log")
        unknown = read_figure(output, "unknown_outputs")
        valids = read_figure(output, "valid_pulses")
        if valids < MIN_VALIDS:
            raise CosimError(f"{valids:g} valid pulses after release, need {MIN_VALIDS}")
    except (BenchError, CosimError, OSError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {unknown:g}")
    print(f"valid_pulses = {valids:g}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Counter outputs after reset from unknown inputs")
    parser.add_argument("folder", nargs="?", help="run folder when run by hand (default $SIGNOFF_DIR)")
    parser.add_argument("--testbench", default=TESTBENCH, help="Icarus testbench, top counter_reset_tb")
    return run(parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
