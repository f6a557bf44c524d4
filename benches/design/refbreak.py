#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# refbreak.py    broken-loop transfer of the reference
# ----------------------------------------------------------------------------
"""Opens the reference loop at the drain of the M2-side cascode and sweeps
the current forced into c. The ratio of the returned current to the forced
one must cross 1 twice: near zero and at the operating point."""
import pathlib
import subprocess
import sys

import numpy as np

root = pathlib.Path(__file__).resolve().parents[2]
build = root / "build" / "design" / "refbreak"

# Open the loop
netlist = (root / "circuits" / "tf_ref.spice").read_text()
opened = netlist.replace("xmc2    c     b     s2", "xmc2    ret   b     s2")
if opened == netlist:
    sys.exit("refbreak: the M2-side cascode line was not found in tf_ref.spice")
header = ".subckt tf_ref vdd vss en chg chgb vc ibias a b c d e"
if header not in opened:
    sys.exit("refbreak: the subcircuit line of tf_ref.spice has other ports")
opened = opened.replace(header, ".subckt tf_ref_open vdd vss en chg chgb vc ibias a b c d e ret")
build.mkdir(parents=True, exist_ok=True)
(build / "tf_ref_open.spice").write_text(opened)

deck = f"""refbreak: broken-loop transfer of the reference
.include {build / 'tf_ref_open.spice'}
vdd     vdd     0       {{vdd}}
ven     en      0       {{vdd}}
vchg    chg     0       {{vdd}}
vchgb   chgb    0       0
vvc     vc      0       0.225
xload   ibias ibias vdd vdd  sg13_lv_pmos w=4u l=1u ng=2
xref    vdd 0 en chg chgb vc ibias a b c d e ret   tf_ref_open
* The returned current flows into a follower of c, so the cascode sees the
* drain voltage it has in the closed loop.
eret    ret     0       c       0       1
iforce  vdd     c       1u
.control
dc iforce 0.05n 10n 0.05n
wrdata {build / 'low.txt'} i(eret)
dc iforce 10n 20u 10n
wrdata {build / 'high.txt'} i(eret)
.endc
.end
"""
deck_path = build / "refbreak.sp"
deck_path.write_text(deck)

corners = [("ff", "1.32", "125"), ("ss", "1.08", "125"), ("tt", "1.2", "27"), ("ss", "1.08", "-40")]
print(f"{'corner':>12} {'peak':>6} {'at_ua':>7} {'crossings_ua':>24}")
for process, vdd, temp in corners:
    subprocess.run([str(root / "scripts" / "spice-run"), str(deck_path), process, vdd, temp],
                   check=True, stdout=subprocess.DEVNULL)
    data = np.vstack([np.loadtxt(build / "low.txt"), np.loadtxt(build / "high.txt")])
    forced, returned = data[:, 0], data[:, 1]
    ratio = returned / forced
    above = ratio >= 1
    crossings = forced[1:][above[1:] != above[:-1]] * 1e6
    peak = ratio.argmax()
    print(f"{process + '/' + temp + 'C':>12} {ratio[peak]:6.2f} {forced[peak] * 1e6:7.3f} "
          f"{' '.join(f'{c:.3f}' for c in crossings):>24}")
