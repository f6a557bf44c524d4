# ----------------------------------------------------------------------------
# calibrate.py    curvature fit from calibration corners
# ----------------------------------------------------------------------------
import argparse
import csv
import json
import sys
from pathlib import Path

from .trim import LAWS, calibration_error, fit_curvature_minimax


def read_corners(path):
    """Rows of corner, temp_c, f_hz, grouped by corner in file order."""
    corners = {}
    with Path(path).open() as handle:
        lines = (line for line in handle if line.strip() and not line.lstrip().startswith("#"))
        for row in csv.DictReader(lines):
            try:
                point = float(row["temp_c"]), float(row["f_hz"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: bad row {row}") from None
            corners.setdefault(row["corner"], []).append(point)
    if not corners:
        raise ValueError(f"{path}: no calibration rows")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tempfreq.calibrate")
    parser.add_argument("data", help="CSV with columns corner, temp_c, f_hz")
    parser.add_argument("output", help="curvature JSON to write")
    parser.add_argument("--bits", type=int, default=16, help="counter window, 2^bits clock cycles")
    parser.add_argument("--note", required=True, help="origin of the data, kept in the file")
    parser.add_argument("--only", default="", help="comma-separated corners that the fit uses (default: all)")
    parser.add_argument("--constant", action="store_true", help="fit c0 alone, with c1 = 0")
    parser.add_argument("--law", choices=LAWS, default="log", help="x = ln(code), or x = code over the trim span")
    args = parser.parse_args(argv)

    corners = read_corners(args.data)
    chosen = [name for name in args.only.split(",") if name] or sorted(corners)
    missing = [name for name in chosen if name not in corners]
    if missing:
        raise ValueError(f"{args.data}: no corner {', '.join(missing)}")
    used = [corners[name] for name in chosen]
    c0, c1 = fit_curvature_minimax(used, args.bits, slope_term=not args.constant, law=args.law)
    record = {
        "law":         args.law,
        "c0":          float(c0),
        "c1":          float(c1),
        "fit":         ("minimax of the two-point trim error over the fitted corners"
                        + (", constant curvature" if args.constant else "")),
        "fitted":      chosen,
        "worst_c":     round(calibration_error(used, c0, c1, args.bits, args.law), 3),
        "window_bits": args.bits,
        "corners":     sorted(corners),
        "note":        args.note,
    }
    Path(args.output).write_text(json.dumps(record, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
