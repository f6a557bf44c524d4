# ----------------------------------------------------------------------------
# flowreport.py    counter flow reports to sign-off figures
# ----------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path


class FlowReportError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------------
# The summary block of flow/timing.tcl, ahead of the first path. Any other
# line there (a check_setup warning, for one) is an error.
CORNER_LINE      = re.compile(r"corner (\S+)$")
LIBERTY_LINE     = re.compile(r"liberty (\S+)$")
UNANNOTATED_LINE = re.compile(r"Found (\d+) unannotated drivers\.$")
PARTIAL_LINE     = re.compile(r"Found (\d+) partially unannotated drivers\.$")
OPEN_LINE        = re.compile(r"open output (\S+)$")
SLACK_LINE       = re.compile(r"worst slack (max|min) (\S+)$")
LISTED_PIN       = re.compile(r"\s+(\S+)$")
END_LINE         = "end of report"


def parse_timing(text, corner, source="report"):
    lines = text.splitlines()
    if not lines or lines[-1].strip() != END_LINE:
        raise FlowReportError(f"{source}: no '{END_LINE}' line, the run stopped early")

    found_corner = None
    unannotated = None
    partial = None
    listed = []
    open_outputs = set()
    slack = {}

    for number, line in enumerate(lines, 1):
        if line.startswith("Startpoint:") or line.strip() == END_LINE:
            break
        if not line.strip():
            continue
        where = f"{source}:{number}"

        if match := CORNER_LINE.match(line):
            found_corner = match.group(1)
        elif LIBERTY_LINE.match(line):
            pass
        elif match := UNANNOTATED_LINE.match(line):
            unannotated = int(match.group(1))
        elif match := PARTIAL_LINE.match(line):
            partial = int(match.group(1))
        elif match := OPEN_LINE.match(line):
            open_outputs.add(match.group(1))
        elif match := SLACK_LINE.match(line):
            side, value = match.groups()
            if side in slack:
                raise FlowReportError(f"{where}: second worst {side} slack")
            try:
                slack[side] = float(value)
            except ValueError:
                raise FlowReportError(f"{where}: slack is not a number: {value!r}") from None
            if not math.isfinite(slack[side]):
                raise FlowReportError(f"{where}: {side} slack is {value}, no path is timed")
        elif (match := LISTED_PIN.match(line)) and unannotated is not None and partial is None:
            listed.append(match.group(1))
        else:
            raise FlowReportError(f"{where}: unexpected line: {line.strip()!r}")

    if found_corner != corner:
        raise FlowReportError(f"{source}: corner {found_corner!r}, expected {corner!r}")
    if unannotated is None or partial is None:
        raise FlowReportError(f"{source}: no parasitic annotation summary")
    if len(listed) != unannotated:
        raise FlowReportError(f"{source}: {unannotated} unannotated drivers, {len(listed)} listed")

    # CTS dummy loads drive no net, so they have nothing to annotate.
    loaded = sorted(set(listed) - open_outputs)
    if loaded or partial:
        raise FlowReportError(f"{source}: drivers without parasitics: {', '.join(loaded) or partial}")

    for side in ("max", "min"):
        if side not in slack:
            raise FlowReportError(f"{source}: no worst {side} slack")
    return {"setup": slack["max"], "hold": slack["min"]}


def read_timing(path, corner):
    path = Path(path)
    return parse_timing(path.read_text(), corner, str(path))


def worst(corners):
    if not corners:
        raise FlowReportError("no corner was timed")
    return {side: min(slack[side] for slack in corners.values()) for side in ("setup", "hold")}


# ----------------------------------------------------------------------------
# Flow metrics
# ----------------------------------------------------------------------------
def read_metric(path, key):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON: {error}") from None
    if key not in metrics:
        raise FlowReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is not a number: {value!r}")
    return value


def route_violations(path):
    value = read_metric(path, "detailedroute__route__drc_errors")
    if value != int(value) or value < 0:
        raise FlowReportError(f"{path}: violation count {value!r}")
    return int(value)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def corner_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=REPORT, not {text!r}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flowreport")
    parser.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    parser.add_argument("--finish", required=True, help="metrics JSON of the final report")
    parser.add_argument("--timing", required=True, action="append", type=corner_argument,
                        help="CORNER=REPORT from flow/timing.tcl, once for each corner")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.route)
        cells = read_metric(args.finish, "finish__design__instance__count__stdcell")
        area = read_metric(args.finish, "finish__design__instance__area__stdcell")
        corners = {corner: read_timing(path, corner) for corner, path in args.timing}
        total = worst(corners)
    except (OSError, FlowReportError) as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1

    for corner, slack in corners.items():
        print(f"{corner}: setup {slack['setup']:.4f} ns, hold {slack['hold']:.4f} ns")
    print(f"cells: {int(cells)}, area {area:.1f} um2")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {total['setup']:.4f}")
    print(f"hold_slack_ns = {total['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
