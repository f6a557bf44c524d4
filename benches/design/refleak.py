#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# refleak.py    hot current with and without leaking devices
# ----------------------------------------------------------------------------
"""Compares the charge current of tf_core with that of a copy whose
power-down clamps and start-up are removed, at 125 C. Their leakage into a, b,
c and d is multiplied by the loop, so the difference must stay under 1 %."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "design" / "refleak"
CORNERS = (("ff", "1.32"), ("ff", "1.08"), ("tt", "1.2"), ("ss", "1.08"))
CLAMPS = ("xpa1", "xpa2", "xpb1", "xpb2", "xnc1", "xnc2", "xnd1", "xnd2", "xne1", "xne2")


# ----------------------------------------------------------------------------
# Bare copy
# ----------------------------------------------------------------------------
def bare_reference():
    lines = []
    removed = set()
    for line in (ROOT / "circuits" / "tf_ref.spice").read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name in CLAMPS:
            removed.add(name)
            continue
        lines.append(line.replace(".subckt tf_ref ", ".subckt tf_ref_bare ")
                         .replace(".ends tf_ref", ".ends tf_ref_bare"))
    if removed != set(CLAMPS):
        sys.exit(f"refleak: not in tf_ref.spice: {' '.join(sorted(set(CLAMPS) - removed))}")
    return "\n".join(lines) + "\n"


DECK = """refleak: hot current with and without clamps and start-up
.include circuits/tf_core.spice
.include {bare}
vdd     vdd     0       {{vdd}}
ven     en      0       {{vdd}}
vhi     hi      0       {{vdd}}

* Full core, started by its own start-up
xfull   vdd 0 en hi 0 vcf ibf   tf_core
vvcf    vcf     0       0.225
xloadf  ibf ibf vdd vdd  sg13_lv_pmos w=4u l=1u ng=2

* Bare reference, no clamps and no start-up, started by a nodeset
xbare   vdd 0 en hi 0 vcb ibb ab bb cb db   tf_ref_bare
vvcb    vcb     0       0.225
xloadb  ibb ibb vdd vdd  sg13_lv_pmos w=4u l=1u ng=2
.nodeset v(ab)={{vdd-0.3}} v(bb)={{vdd-0.6}} v(cb)=0.6 v(db)=0.3

.control
op
let full = abs(i(vvcf))*1e6
let bare = abs(i(vvcb))*1e6
let diff_pct = 100*(full - bare)/bare
echo "i_full_ua = $&full"
echo "i_bare_ua = $&bare"
echo "diff_pct = $&diff_pct"
.endc
.end
"""


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    bare = BUILD / "tf_ref_bare.spice"
    bare.write_text(bare_reference())
    deck = BUILD / "refleak.sp"
    deck.write_text(DECK.format(bare=bare))

    print(f"{'corner':>14} {'full_ua':>9} {'bare_ua':>9} {'diff_pct':>9}")
    worst = 0.0
    for process, vdd in CORNERS:
        result = subprocess.run([str(ROOT / "scripts" / "spice-run"), str(deck), process, vdd, "125"],
                                capture_output=True, text=True)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
        if result.returncode != 0 or set(figures) != {"i_full_ua", "i_bare_ua", "diff_pct"}:
            sys.exit(f"refleak: run at {process} {vdd} V failed\n{result.stderr}")
        worst = max(worst, abs(float(figures["diff_pct"])))
        print(f"{process + ' ' + vdd + ' V':>14} {float(figures['i_full_ua']):9.4f} "
              f"{float(figures['i_bare_ua']):9.4f} {float(figures['diff_pct']):9.3f}")
    print(f"worst_diff_pct = {worst:.3f}")
    return 0 if worst < 1 else 1


if __name__ == "__main__":
    sys.exit(main())
