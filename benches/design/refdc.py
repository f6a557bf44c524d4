#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# refdc.py    reference margins and copy ratios over temperature
# ----------------------------------------------------------------------------
"""Writes a DC sweep deck of tf_core from -40 to 125 C, runs it at the three
corners and at the supply crossings, and prints each device's worst saturation
margin (VDS - Vdsat), the copy-to-branch current ratios and the cascode bias
current, then the margins at -40 C over mismatch samples at ss, 1.08 V."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "design" / "refdc"

CORNERS = (("tt", "1.2"), ("ss", "1.08"), ("ff", "1.32"),
           ("ss", "1.32"), ("ff", "1.08"), ("tt", "1.08"))
TEMPERATURES = range(-40, 126, 5)

# Devices that must stay saturated, with the block that holds them. The
# diodes are listed apart: their VDS is their VGS, and in weak inversion that
# falls below the model's saturation voltage while the current is still set
# by the gate.
SATURATED = {
    "xref": ("mp1", "mc1", "mp2", "mc2", "mp3", "mc3", "mp4", "mc4", "mpb", "mb",
             "m1", "m1b", "ns", "nb", "m2", "mr", "ne", "park"),
}
DIODES = ("m2", "mr", "ne", "park")
MARGIN = 0.030
INJECT = 10e-9

# Four cores: charging and discharging with vc held at each threshold
HOLDS = (("ch15", 1, 0.15), ("ch30", 1, 0.30), ("dis15", 0, 0.15), ("dis30", 0, 0.30))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def devices():
    """Name, type, drain and source of every MOS in the reference."""
    text = (ROOT / "circuits" / "tf_ref.spice").read_text()
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].startswith("x") and fields[5].startswith("sg13_lv_"):
            found[fields[0][1:]] = (fields[5][len("sg13_lv_"):], fields[1], fields[3])
    missing = [name for name in SATURATED["xref"] if name not in found]
    if missing:
        sys.exit(f"refdc: not in tf_ref.spice: {' '.join(missing)}")
    return found


def node(core, name):
    """Top-level name of a tf_ref node in core number core."""
    ports = {"vss": "0", "vdd": "vdd", "en": "en", "vc": f"vc{core}", "ibias": f"ib{core}"}
    if name in ports:
        return ports[name]
    if name in ("a", "b", "c", "d", "e"):
        return f"xcore{core}.{name}"
    return f"xcore{core}.xref.{name}"


def deck_text():
    table = devices()
    lines = ["refdc: reference operating point from -40 to 125 C",
             ".include circuits/tf_core.spice",
             "vdd     vdd     0       {vdd}",
             "ven     en      0       {vdd}",
             "vhi     hi      0       {vdd}"]
    for core, (label, charging, level) in enumerate(HOLDS):
        chg, chgb = ("hi", "0") if charging else ("0", "hi")
        lines += [f"xcore{core}  vdd 0 en {chg} {chgb} vc{core} ib{core}   tf_core",
                  f"vvc{core}    vc{core}  0  {level}",
                  f"vib{core}    vdd  vibd{core}  0",
                  f"xload{core}  ib{core} ib{core} vibd{core} vibd{core}  sg13_lv_pmos w=4u l=1u ng=2"]
    lines.append("iinj    0       xcore0.c  0")

    names = ["i_ua", "bias_ua", "vloop", "gain", "c_v"] + [label for label, _, _ in HOLDS] + \
            [f"ib_{label}" for label, _, _ in HOLDS] + list(SATURATED["xref"])
    control = [".control",
               f"echo \"columns temp {' '.join(names)}\"",
               "let t = -40",
               "while t < 126",
               "  option temp=$&t",
               "  op"]

    # Loop figures from the first core
    probe = "@n.xcore0.xref.x{0}.nsg13_lv_nmos[{1}]"
    control += [
        f"  let i_ua = {probe.format('m1b', 'ids')}*1e6",
        f"  let bias_ua = {probe.format('mb', 'ids')}*1e6",
        f"  let vloop = {probe.format('m2', 'vth')} + {probe.format('mr', 'vth')} - {probe.format('m1b', 'vth')}",
        "  let gain = 0",
        "  let c_v = v(xcore0.c)"]
    for core, (label, _, _) in enumerate(HOLDS):
        control += [f"  let {label} = abs(i(vvc{core}))*1e6",
                    f"  let ib_{label} = abs(i(vib{core}))*1e6"]

    # Margins, worst of the four cores
    for name in SATURATED["xref"]:
        kind, drain, source = table[name]
        terms = []
        for core in range(len(HOLDS)):
            d, s = node(core, drain), node(core, source)
            volts = {name: "0" if name == "0" else f"v({name})" for name in (d, s)}
            span = f"{volts[d]} - {volts[s]}" if kind == "nmos" else f"{volts[s]} - {volts[d]}"
            terms.append(f"{span} - @n.xcore{core}.xref.x{name}.nsg13_lv_{kind}[vdss]")
        control.append(f"  let {name} = {terms[0]}")
        for term in terms[1:]:
            control += [f"  let other = {term}", f"  if other < {name}", f"    let {name} = other", "  end"]

    # Loop gain: a small current into c returns as X times more output
    # current, and the return ratio is X / (1 + X), as in the refloop bench.
    control += [f"  echo \"row $&t {' '.join('$&' + name for name in names)}\"",
                f"  set before = \"$&{HOLDS[0][0]}\"",
                f"  alter iinj dc={INJECT}",
                "  op",
                f"  let x = (abs(i(vvc0))*1e6 - $before)/{INJECT * 1e6}",
                "  let gain = x/(1 + x)",
                "  echo \"gain $&t $&gain\"",
                "  alter iinj dc=0",
                "  let t = t + 5",
                "end",
                ".endc",
                ".end"]
    return "\n".join(lines + control) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(corner, deck, seed=1, mismatch=False):
    process, vdd = corner
    environment = dict(os.environ, MISMATCH="1" if mismatch else "0")
    result = subprocess.run([str(ROOT / "scripts" / "spice-run"), str(deck), process, vdd, "27", str(seed)],
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"refdc at {process} {vdd} V failed:\n{result.stderr}")
    folder = f"{process}_{vdd}_27_{seed}" + ("_mismatch" if mismatch else "")
    log = (ROOT / "build" / "design" / deck.stem / folder / "run.log").read_text()
    header = re.search(r"^columns (.*)$", log, re.MULTILINE)
    rows = re.findall(r"^row (.*)$", log, re.MULTILINE)
    if not header or len(rows) != len(TEMPERATURES):
        raise RuntimeError(f"refdc at {process} {vdd} V: {len(rows)} rows in {log}")
    gains = dict(re.findall(r"^gain (\S+) (\S+)$", log, re.MULTILINE))
    names = header.group(1).split()
    table = [dict(zip(names, map(float, row.split()))) for row in rows]
    for row in table:
        key = next((k for k in gains if float(k) == row["temp"]), None)
        if key is None:
            raise RuntimeError(f"refdc at {process} {vdd} V: no loop gain at {row['temp']:g} C in {log}")
        row["gain"] = float(gains[key])
    return table


def summary(corner, rows, out):
    process, vdd = corner
    worst = lambda key: min(rows, key=lambda row: row[key])
    out.write(f"\n{process} {vdd} V\n")
    out.write(f"  current  {rows[0]['i_ua']:.3f} uA at -40 C, {rows[-1]['i_ua']:.3f} uA at 125 C\n")
    out.write(f"  bias     {rows[0]['bias_ua']:.3f} uA at -40 C, {rows[-1]['bias_ua']:.3f} uA at 125 C\n")
    out.write(f"  gain     {max(row['gain'] for row in rows):.3f} max, "
              f"vloop {min(row['vloop'] for row in rows):.3f} V min, "
              f"c {max(row['c_v'] for row in rows):.3f} V max\n")

    ratios = {
        "charge/branch":     [row["ch30"] / row["i_ua"] for row in rows] + [row["ch15"] / row["i_ua"] for row in rows],
        "discharge/charge":  [row["dis15"] / row["ch15"] for row in rows] + [row["dis30"] / row["ch30"] for row in rows],
        "ibias/branch":      [row["ib_ch15"] / row["i_ua"] for row in rows],
        "bias/branch":       [row["bias_ua"] / row["i_ua"] for row in rows],
        "charge 0.30/0.15":  [row["ch30"] / row["ch15"] for row in rows],
    }
    for label, values in ratios.items():
        out.write(f"  {label:<18} {min(values):.4f} to {max(values):.4f}\n")

    for label, names in (("margins", [n for n in SATURATED["xref"] if n not in DIODES]), ("diodes ", DIODES)):
        text = "  ".join(f"{name} {worst(name)[name]:+.3f}@{worst(name)['temp']:g}" for name in names)
        out.write(f"  {label}  {text}\n")
    short = [name for name in SATURATED["xref"] if name not in DIODES and worst(name)[name] < MARGIN]
    out.write(f"  under {MARGIN * 1000:.0f} mV  {' '.join(short) if short else 'none'}\n")


def mismatch_summary(corner, samples, out):
    """Worst margin of each device at -40 C over the mismatch samples."""
    process, vdd = corner
    cold = [rows[0] for rows in samples]
    out.write(f"\n{process} {vdd} V, -40 C, {len(samples)} mismatch samples\n")
    out.write(f"  current  {min(row['i_ua'] for row in cold):.3f} to {max(row['i_ua'] for row in cold):.3f} uA\n")
    out.write(f"  bias/branch  {min(row['bias_ua'] / row['i_ua'] for row in cold):.4f} to "
              f"{max(row['bias_ua'] / row['i_ua'] for row in cold):.4f}\n")
    names = [name for name in SATURATED["xref"] if name not in DIODES]
    text = "  ".join(f"{name} {min(row[name] for row in cold):+.3f}" for name in names)
    out.write(f"  margins  {text}\n")
    short = [name for name in names if min(row[name] for row in cold) < MARGIN]
    out.write(f"  under {MARGIN * 1000:.0f} mV  {' '.join(short) if short else 'none'}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", default=None, help="e.g. ss:1.08,ff:1.32")
    parser.add_argument("--samples", type=int, default=10,
                        help="mismatch samples at ss, 1.08 V (seeds 1 to N), 0 for none")
    args = parser.parse_args()
    corners = CORNERS if not args.corners else tuple(tuple(c.split(":")) for c in args.corners.split(","))

    BUILD.mkdir(parents=True, exist_ok=True)
    deck = BUILD / "refdc.sp"
    deck.write_text(deck_text())
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: run(corner, deck), corners))
    for corner, rows in zip(corners, results):
        summary(corner, rows, sys.stdout)

    if args.samples:
        slow = ("ss", "1.08")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            samples = list(pool.map(lambda seed: run(slow, deck, seed, mismatch=True), range(1, args.samples + 1)))
        mismatch_summary(slow, samples, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
