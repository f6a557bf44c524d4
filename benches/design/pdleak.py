#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pdleak.py    power-down supply current device by device
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "design" / "pdleak"
CORNERS = (("ff", "1.32"), ("tt", "1.2"), ("ss", "1.08"))
HIERARCHY = {"tempfreq": [("xcore", "tf_core"), ("xdiv", "tf_div"), ("xcap", "tf_cap"), ("xcomp", "tf_comp")],
             "tf_core": [("xref", "tf_ref"), ("xstart", "tf_startup")]}
FILES = {"tf_ref": "tf_ref", "tf_startup": "tf_startup", "tf_div": "tf_div", "tf_cap": "tf_cap",
         "tf_comp": "tf_comp"}
DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.IGNORECASE)


def devices(cell="tempfreq", path="xsensor"):
    """Every MOS device under cell: its path, block, drain, source and type."""
    found = []
    for instance, child in HIERARCHY.get(cell, []):
        found += devices(child, f"{path}.{instance}")
    if cell in FILES:
        for line in (ROOT / "circuits" / f"{FILES[cell]}.spice").read_text().splitlines():
            match = DEVICE.match(line)
            if match:
                name, drain, _, source, _, model = match.groups()
                found.append((f"{path}.{name}", cell, drain, source, model))
    return found


DECK = """pdleak: power-down current device by device
.include circuits/tf_core.spice
.include circuits/tf_div.spice
.include circuits/tf_cap.spice
.include circuits/tf_comp.spice
.include circuits/tempfreq.spice
.include sg13g2_stdcell.spice
vbench  vbench  0       {{vdd}}
vsup    vdd     0       {{vdd}}
vrefs   vrefss  0       {{vref}}
rref    vrefss  vref    100
xen     en      vbench  vbench 0  sg13g2_inv_1
xrg     rg      vbench  vbench 0  sg13g2_inv_1
xsensor vdd 0 vref en rg out  tempfreq
xld     outb    out     vbench 0  sg13g2_inv_1
.param vref=0.6
.save i(vsup) i(vrefs)

* Taken from a transient, not an op: a failed op silently turns into a
* transient and can leave a latch in either state.
.control
tran 10n 4u
meas tran supply avg i(vsup) from=3u to=4u
meas tran reference avg i(vrefs) from=3u to=4u
let supply_na = -supply*1e9
let reference_na = -reference*1e9
echo "supply_na = $&supply_na"
echo "reference_na = $&reference_na"
{probes}
.endc
.end
"""


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    table = devices()
    probes = []
    for index, (path, _, _, _, model) in enumerate(table):
        probes.append(f"let d{index} = @n.{path}.n{model}[ids]*1e9")
        probes.append(f'echo "d{index} = $&d{index}"')
    deck = BUILD / "pdleak.sp"
    deck.write_text(DECK.format(probes="\n".join(probes)))

    for process, vdd in CORNERS:
        result = subprocess.run([str(ROOT / "scripts" / "spice-run"), str(deck), process, vdd, "125"],
                                capture_output=True, text=True)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
        expected = {"supply_na", "reference_na"} | {f"d{index}" for index in range(len(table))}
        if result.returncode != 0 or set(figures) != expected:
            sys.exit(f"pdleak: run at {process} {vdd} V failed\n{result.stderr}")

        # Devices with a terminal on vdd carry the supply current
        rows = []
        for index, (path, cell, drain, source, _) in enumerate(table):
            if "vdd" in (drain, source):
                rows.append((abs(float(figures[f"d{index}"])), path.removeprefix("xsensor."), cell))
        rows.sort(reverse=True)
        total = float(figures["supply_na"])
        print(f"\n{process} {vdd} V 125 C: supply {total:.2f} nA, vref {float(figures['reference_na']):.3f} nA")
        print(f"{'device':<28} {'block':<11} {'nA':>8}")
        for current, path, cell in rows:
            if current >= 0.5:
                print(f"{path:<28} {cell:<11} {current:8.2f}")
        listed = sum(current for current, _, _ in rows)
        small = sum(current for current, _, _ in rows if current < 0.5)
        print(f"{'others at vdd, each < 0.5 nA':<40} {small:8.2f}")
        print(f"{'channels at vdd, sum':<40} {listed:8.2f}")
        print(f"{'junctions and gates (supply - sum)':<40} {total - listed:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
