# ----------------------------------------------------------------------------
# cosim.py    Icarus and d_cosim runs, VCD traces, counter windows
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import WINDOW_BITS
from .spice import error_line

REPO_ROOT      = Path(__file__).resolve().parents[1]
COUNTER_RTL    = REPO_ROOT / "rtl/tf_counter.sv"
COSIM_TOP      = REPO_ROOT / "benches/counter_cosim.sv"

CLOCK_PERIOD   = 20e-9
FIRST_EDGE     = 10e-9
SYNC_CYCLES    = 2
GRID_TOLERANCE = 0.1e-9
CODE_MAX       = 2**18 - 1
CODE_BITS      = [f"code{bit}" for bit in range(17, -1, -1)]

TIME_UNITS     = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
COSIM_TROUBLE  = re.compile(r"mismatched|impossible delay|in the past|time reversal|behind vtime"
                            r"|queue overflow|cannot open|failed to load|no entry function",
                            re.IGNORECASE)


class CosimError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
def run_tool(command, cwd=None, log=None, core=None, env=None):
    """Run a tool to its end and return its output. A missing tool or a non-zero exit raises."""
    command = [str(word) for word in command]
    tool = Path(command[0]).name
    if core is not None:
        command = ["taskset", "-c", str(core)] + command
    try:
        result = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace", env=env)
    except FileNotFoundError:
        raise CosimError(f"{command[0]} is not on PATH") from None
    if log is not None:
        Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise CosimError(f"{tool} exited with {result.returncode}:\n{tail}")
    return result.stdout


def compile_verilog(sources, image, top=None):
    command = ["iverilog", "-g2012", "-o", image]
    if top:
        command += ["-s", top]
    run_tool(command + list(sources))
    return Path(image)


def compile_veriloga(source, osdi):
    run_tool(["openvaf", source, "-o", osdi])
    if not Path(osdi).is_file():
        raise CosimError(f"openvaf wrote no {osdi}")
    return Path(osdi)


def run_ngspice(deck, folder, core=None):
    """ngspice -b on a deck in folder. Any error or d_cosim complaint in the log raises.

    signoff points SPICE_USERINIT_DIR at its own .spiceinit, which would hide
    the one in folder, so the run gets folder in its place.
    """
    folder = Path(folder).resolve()
    log = folder / (Path(deck).stem + ".log")
    if not (folder / ".spiceinit").is_file():
        raise CosimError(f"no .spiceinit in {folder}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        run_tool(["ngspice", "-b", deck], cwd=folder, log=log, core=core, env=environment)
    except CosimError as error:
        raise CosimError(f"{error}\nsee {log}") from None
    text = log.read_text(errors="replace")
    line = error_line(text)
    match = COSIM_TROUBLE.search(text)
    if line is None and match:
        start = text.rfind("\n", 0, match.start()) + 1
        line = text[start:].splitlines()[0].strip()
    if line is not None:
        raise CosimError(f"ngspice reported '{line}' in {log}")
    return log


def quiet_cores(count, sample=0.2):
    """The count cores of this process's set that were idlest over a short sample."""
    allowed = sorted(os.sched_getaffinity(0))

    def idle():
        ticks = {}
        for line in Path("/proc/stat").read_text().splitlines():
            match = re.match(r"cpu(\d+)\s+(.*)", line)
            if match:
                fields = [int(word) for word in match.group(2).split()]
                ticks[int(match.group(1))] = fields[3] + fields[4]
        return ticks

    before = idle()
    time.sleep(sample)
    after = idle()
    ranked = sorted(allowed, key=lambda core: before.get(core, 0) - after.get(core, 0))
    return ranked[:count]


def read_figure(text, name):
    """The number printed once as 'name = number'."""
    pattern = re.compile(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise CosimError(f"'{name} = ...' printed {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise CosimError(f"'{name} = {found[0]}' is not a number") from None


# ----------------------------------------------------------------------------
# VCD traces
# ----------------------------------------------------------------------------
@dataclass
class Trace:
    times: np.ndarray
    values: list

    def level(self, at):
        """Value after every change up to and including time at."""
        index = np.searchsorted(self.times, at, side="right") - 1
        return self.values[index] if index >= 0 else "x"

    def rising_edges(self):
        edges = [t for t, before, after in zip(self.times[1:], self.values, self.values[1:])
                 if before == "0" and after == "1"]
        return np.array(edges)

    def pulses(self):
        """Start and width of every high pulse that ends in the trace."""
        result = []
        start = None
        for t, value in zip(self.times, self.values):
            if value == "1" and start is None:
                start = t
            elif value != "1" and start is not None:
                result.append((start, t - start))
                start = None
        return result


def read_vcd(path):
    """Scalar traces of a VCD (ngspice eprvcd) by name, times in seconds."""
    path = Path(path)
    text = path.read_text()
    header, found, body = text.partition("$enddefinitions")
    if not found:
        raise CosimError(f"{path}: no $enddefinitions")

    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not match:
        raise CosimError(f"{path}: no readable $timescale")
    scale = int(match.group(1)) * TIME_UNITS[match.group(2)]

    names = {}
    for width, code, name in re.findall(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)[^$]*\$end", header):
        if width != "1":
            raise CosimError(f"{path}: {name} is {width} bits wide, only scalars are read")
        names[code] = name
    if not names:
        raise CosimError(f"{path}: no $var")

    words = body.split()
    if not words or words[0] != "$end":
        raise CosimError(f"{path}: $enddefinitions is not closed")
    changes = {code: ([], []) for code in names}
    now = 0
    for word in words[1:]:
        if word.startswith("#"):
            try:
                stamp = int(word[1:])
            except ValueError:
                raise CosimError(f"{path}: bad time '{word}'") from None
            if stamp < now:
                raise CosimError(f"{path}: time goes back to {word}")
            now = stamp
        elif word.startswith("$"):
            continue
        elif word[0] in "01xzXZ" and word[1:] in changes:
            times, values = changes[word[1:]]
            times.append(now * scale)
            values.append(word[0].lower())
        else:
            raise CosimError(f"{path}: unreadable '{word}' at #{now}")

    return {names[code]: Trace(np.array(times), values) for code, (times, values) in changes.items()}


def bus_value(traces, names, at):
    """Unsigned value of the bits named MSB first, at time at."""
    value = 0
    for name in names:
        level = traces[name].level(at)
        if level not in "01":
            raise CosimError(f"{name} is {level} at {at:.9g} s")
        value = 2 * value + int(level)
    return value


# ----------------------------------------------------------------------------
# Counter windows
# ----------------------------------------------------------------------------
def clock_index(at, delay=0.0):
    """Index of the clock rising edge that an output event at time at follows by delay."""
    index = round((at - delay - FIRST_EDGE) / CLOCK_PERIOD)
    if abs(at - delay - FIRST_EDGE - index * CLOCK_PERIOD) > GRID_TOLERANCE:
        raise CosimError(f"output event at {at:.12g} s is off the clock grid")
    return index


def clock_edge(index):
    return FIRST_EDGE + index * CLOCK_PERIOD


def window_edges(edges, last_clock, bits):
    """Rising sens edges that the window closed at clock edge last_clock counts.

    The synchroniser delays an edge by two clock cycles, so the window counts
    the edges in (last_clock - (2^bits + 2) T, last_clock - 2 T].
    """
    stop = last_clock - SYNC_CYCLES * CLOCK_PERIOD
    start = stop - 2**bits * CLOCK_PERIOD
    edges = np.asarray(edges)
    return int(np.searchsorted(edges, stop, side="right") - np.searchsorted(edges, start, side="right"))


def active_spans(schedule, stop):
    """Spans (start, end, win) in which rst_n, run and en are high and win holds.

    schedule maps rst_n, run, en and win to lists of (time, value), the first
    at time 0.
    """
    names = ("rst_n", "run", "en", "win")
    for name in names:
        steps = schedule.get(name)
        if not steps or steps[0][0] != 0:
            raise CosimError(f"schedule has no value of {name} at time 0")
    times = sorted({t for name in names for t, _ in schedule[name] if t < stop})

    def value(name, at):
        return [v for t, v in schedule[name] if t <= at][-1]

    spans = []
    for start, end in zip(times, times[1:] + [stop]):
        state = [value(name, start) for name in names]
        active = all(state[:3])
        if spans and spans[-1][1] == start and active and spans[-1][2] == state[3]:
            spans[-1] = (spans[-1][0], end, state[3])
        elif active:
            spans.append((start, end, state[3]))
    return spans


def flagged_windows(schedule, stop, margin=16):
    """Approximate end times and window bits of every window the counter must flag.

    A span's k-th whole window ends near start + k 2^bits T, a few cycles
    late from the synchronisers, and every window after the first is flagged.
    A window that ends within margin cycles of a span's end could go either
    way, so the schedule is refused.
    """
    expected = []
    for start, end, win in active_spans(schedule, stop):
        bits = WINDOW_BITS[win]
        length = 2**bits * CLOCK_PERIOD
        count = 1
        while start + count * length < end + margin * CLOCK_PERIOD:
            close = start + count * length
            if abs(close - end) < margin * CLOCK_PERIOD:
                raise CosimError(f"a 2^{bits} window ends within {margin} cycles of a change at {end:.9g} s")
            if count >= 2:
                expected.append((close, bits))
            count += 1
    return expected


def match_valids(expected, valids, early=2, late=8):
    """Pair each expected window end with a valid at most early cycles before or late after it.

    Returns the expected ends without a valid and the valids without an expected end.
    """
    missing = []
    unexpected = sorted(valids)
    for close, _ in expected:
        hits = [t for t in unexpected
                if close - early * CLOCK_PERIOD <= t <= close + late * CLOCK_PERIOD]
        if hits:
            unexpected.remove(hits[0])
        else:
            missing.append(close)
    return missing, unexpected


# ----------------------------------------------------------------------------
# Windows on a measured clock
# ----------------------------------------------------------------------------
def measured_clock_index(clock, at, delay=0.0):
    """Index in clock, the measured rising edges, of the edge that an output event at time at follows by delay."""
    clock = np.asarray(clock)
    index = int(np.searchsorted(clock, at - delay + GRID_TOLERANCE, side="right")) - 1
    if index < 0 or abs(at - delay - clock[index]) > GRID_TOLERANCE:
        raise CosimError(f"output event at {at:.12g} s follows no clock edge by {delay:g} s")
    return index


def measured_window_edges(edges, clock, last, bits):
    """Rising sens edges that the window closed at clock[last] counts, as window_edges on a measured clock."""
    stop = last - SYNC_CYCLES
    start = stop - 2**bits
    if start < 0 or last >= len(clock):
        raise CosimError(f"a 2^{bits} window closed at clock edge {last} runs outside the "
                         f"{len(clock)} clock edges recorded")
    edges = np.asarray(edges)
    return int(np.searchsorted(edges, clock[stop], side="right")
               - np.searchsorted(edges, clock[start], side="right"))
