# ----------------------------------------------------------------------------
# sensor.py    one sensor run at one temperature
# ----------------------------------------------------------------------------
import re
from pathlib import Path

from .measure import frequency, read_wrdata, rising_edges
from .spice import REPO_ROOT, replace_temp, run_deck

BODY = REPO_ROOT / "benches/include/sensor_tb.sp"
TOP = REPO_ROOT / "circuits/tempfreq.spice"


def deck_text(temp, header, netlist, top=TOP, body=None):
    """A sensor deck at temp: the corner header, the blocks, the top level and the bench body."""
    body = Path(BODY).read_text() if body is None else body
    lines = [
        f"* tempfreq sensor at {temp} C",
        replace_temp(header, temp).rstrip("\n"),
        f".include {netlist}",
        f".include {top}",
        body.rstrip("\n"),
    ]
    if not re.search(r"^\s*\.end\s*$", body, re.IGNORECASE | re.MULTILINE):
        lines.append(".end")
    return "\n".join(lines) + "\n"


def sensor_frequency(deck, folder, vdd):
    """Output frequency over whole periods after the first two, which start from 0 V."""
    output = run_deck(deck, folder)
    time, value = read_wrdata(output)
    edges = rising_edges(time, value, vdd / 2)
    if len(edges) < 3:
        raise RuntimeError(f"{folder}: {len(edges)} rising edges, the sensor did not start")
    return frequency(time, value, vdd, edges[2])
