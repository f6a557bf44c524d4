# ----------------------------------------------------------------------------
# conftest.py    shared synthetic waveforms
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tempfreq.spice import REPO_ROOT, pdk_root, spiceinit    # noqa: E402

CASES = Path(__file__).parent / "cases"


def square_wave(period, duty, delay, stop, vdd=1.2, rise=2e-9, points=200_000, seed=1):
    """Trapezoid wave, low until its first rising edge at delay, on an uneven grid."""
    corners_time = [0.0]
    corners_value = [0.0]
    for start in np.arange(delay, stop - period, period):
        for edge, before, after in ((start, 0.0, vdd), (start + duty * period, vdd, 0.0)):
            corners_time += [edge - rise / 2, edge + rise / 2]
            corners_value += [before, after]
    corners_time.append(stop)
    corners_value.append(0.0)

    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate(([0.0, stop], rng.uniform(0, stop, points))))
    return time, np.interp(time, corners_time, corners_value)


# ----------------------------------------------------------------------------
# Bench decks on stand-ins
# ----------------------------------------------------------------------------
TOP_INCLUDE = ".include circuits/tempfreq.spice\n"
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


def kit_header(library="mos_tt", temp=27, vdd=1.2, lines=()):
    """Corner header of a stand-in run: the kit's MOS library, options and parameters."""
    models = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    return "".join([f".lib {models}/cornerMOSlv.lib {library}\n",
                    ".option seed=3 method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16\n",
                    f".temp {temp}\n",
                    f".param vdd={vdd} vref=0.6\n",
                    *[line + "\n" for line in lines],
                    ".include sg13g2_stdcell.spice\n"])


def bench_deck(bench, header):
    """benches/BENCH.sp with header in place of the macro's include."""
    title, body = (REPO_ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    if TOP_INCLUDE not in body:
        raise AssertionError(f"benches/{bench}.sp no longer holds {TOP_INCLUDE.strip()}")
    return title + "\n" + header + body.replace(TOP_INCLUDE, "")


def run_spice(folder, deck, timeout=300):
    """ngspice -b on deck in folder: the figures it printed and its log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with (folder / "run.log").open("w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                       stdout=log, stderr=subprocess.STDOUT, timeout=timeout, check=False)
    log = (folder / "run.log").read_text(errors="replace")
    return {name: float(value) for name, value in FIGURE_LINE.findall(log)}, log
