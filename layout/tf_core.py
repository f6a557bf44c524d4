#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tf_core.py    drawn reference core with its start-up
# ----------------------------------------------------------------------------
# usage: tf_core.py GDS
import os
import sys
from pathlib import Path

PYCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]

import pya               # noqa: E402,F401  the kit's PCell code imports pya
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib # noqa: E402,F401  registers SG13_dev


# ----------------------------------------------------------------------------
# Devices, row by row from the bottom, left to right
# ----------------------------------------------------------------------------
# Entry: name, model, w um, l um, ng, drain, gate, source.
# Units that share a name are parallel parts of one schematic device.
def nmos(name, w, l, ng, drain, gate, source):
    return (name, "nmos", w, l, ng, drain, gate, source)


def pmos(name, w, l, ng, drain, gate, source):
    return (name, "pmos", w, l, ng, drain, gate, source)


def ptap():
    return ("tap", "ptap1", 1, 1, 0, "vss", None, "vss")


# An ntap1 under 1 um wide fails NBL.a in the kit's deck
def ntap(net="vdd"):
    return ("tap", "ntap1", 1, 1, 0, net, None, net)


# Shorted dummies, dropped by LVS
def ndummy(w, l):
    return nmos("dummy", w, l, 1, "vss", "vss", "vss")


def pdummy(w, l):
    return pmos("dummy", w, l, 1, "vdd", "vdd", "vdd")


# NMOS pair: M2 halves outside, M1 halves inside, the narrow xm1b on the axis
PAIR = [
    ptap(), ndummy(6, 10),
    nmos("xm2",  6.66, 10,   1, "c",   "c", "d"),
    nmos("xm1",  6,    10,   1, "a",   "c", "m1s"),
    nmos("xm1b", 0.385, 10,   1, "m1s", "c", "f1"),
    nmos("xm1",  6,    10,   1, "a",   "c", "m1s"),
    nmos("xm2",  6.66, 10,   1, "c",   "c", "d"),
    ndummy(6, 10), ptap(),
    nmos("xmr",  0.73, 0.13, 1, "d",   "d", "vss"),
    ptap(),
]

# Sinks: the diode between its two copies
SINKS = [
    ptap(), ndummy(2, 4),
    nmos("xns", 2, 4, 1, "o4", "e", "vss"),
    nmos("xne", 2, 4, 1, "e",  "e", "vss"),
    nmos("xnb", 2, 4, 1, "ob", "e", "vss"),
    ndummy(2, 4), ptap(),
    nmos("xpark", 20, 1, 4, "park", "park", "vss"),
    ptap(),
]

SWITCHES = [
    ptap(),
    nmos("xsn",           1,    0.13, 1, "vc",     "chgb", "o4"),
    nmos("xspd",          0.5,  0.13, 1, "o3",     "chgb", "park"),
    ptap(),
    nmos("xref.xinvn2",   0.3,  0.13, 1, "enb",    "en",   "ninvn"),
    nmos("xref.xinvn1",   0.3,  0.13, 1, "ninvn",  "en",   "vss"),
    nmos("xnc2",          0.15, 0.13, 1, "c",      "enb",  "nc"),
    nmos("xnc1",          0.15, 0.13, 1, "nc",     "enb",  "vss"),
    nmos("xnd2",          0.15, 0.13, 1, "d",      "enb",  "nd"),
    nmos("xnd1",          0.15, 0.13, 1, "nd",     "enb",  "vss"),
    nmos("xne2",          0.15, 0.13, 1, "e",      "enb",  "ne"),
    nmos("xne1",          0.15, 0.13, 1, "ne",     "enb",  "vss"),
    ptap(),
    nmos("xvc",           1,    0.13, 1, "vc",     "enb",  "vss"),
    nmos("xnbs",          1,    0.13, 1, "ibias",  "en",   "ob"),
    nmos("xfb",           2,    0.13, 1, "fb",     "en",   "vss"),
    nmos("xmrb",          2.19, 0.13, 1, "b",      "d",    "fb"),
    nmos("xf1",           2,    0.13, 1, "f1",     "en",   "vss"),
    ptap(),
    nmos("xstart.xinvn2", 0.3,  0.13, 1, "senb",   "en",   "sninvn"),
    nmos("xstart.xinvn1", 0.3,  0.13, 1, "sninvn", "en",   "vss"),
    nmos("xsense",        1,    0.5,  1, "s",      "c",    "vss"),
    nmos("xsbn",          0.3,  0.13, 1, "sb",     "s",    "vss"),
    nmos("xhold",         2,    1,    1, "vss",    "sb",   "vss"),
    ptap(),
    nmos("xaa1",          0.15, 2,    1, "a",      "s",    "aa1"),
    nmos("xaa3",          0.15, 0.13, 1, "aa1",    "s",    "aa"),
    nmos("xaa2",          0.3,  0.13, 1, "aa",     "en",   "vss"),
    nmos("xab1",          0.15, 2,    1, "b",      "s",    "ab1"),
    nmos("xab3",          0.15, 0.13, 1, "ab1",    "s",    "ab"),
    nmos("xab2",          0.3,  0.13, 1, "ab",     "en",   "vss"),
    ptap(),
]

LOGIC = [
    ntap(),
    pmos("xsnd",          1,    0.13, 1, "o4",    "chgb", "vdd"),
    pmos("xsp",           1,    0.13, 1, "vc",    "chgb", "o3"),
    pmos("xref.xinvp1",   0.3,  0.13, 1, "ninv",  "en",   "vdd"),
    pmos("xref.xinvp2",   0.3,  0.13, 1, "enb",   "en",   "ninv"),
    pmos("xpa1",          0.15, 0.13, 1, "pa",    "en",   "vdd"),
    pmos("xpa2",          0.15, 0.13, 1, "a",     "en",   "pa"),
    pmos("xpb1",          0.15, 0.13, 1, "pb",    "en",   "vdd"),
    pmos("xpb2",          0.15, 0.13, 1, "b",     "en",   "pb"),
    ntap(),
    pmos("xstart.xinvp1", 0.3,  0.13, 1, "sninv", "en",   "vdd"),
    pmos("xstart.xinvp2", 0.3,  0.13, 1, "senb",  "en",   "sninv"),
    pmos("xkeep",         0.15, 4,    1, "s",     "sb",   "vdd"),
    pmos("xsbp",          0.15, 4,    1, "sb",    "s",    "vdd"),
    pmos("xra1",          0.3,  0.13, 1, "ra",    "en",   "vdd"),
    pmos("xra2",          0.3,  0.13, 1, "s",     "en",   "ra"),
    ntap(),
]

# xarm is a capacitor on node s, in an n-well of its own tied to s
ARM = [
    ntap("s"),
    pmos("xarm", 4, 2, 1, "s", "vdd", "s"),
]

# Cascodes: ABCD DCBA with a well tie at the centre, two fingers a unit, drain in the middle.
# The charge-source cascode sits at the centre, which keeps its drain o3 short.
CASCODES = [
    ntap(), pdummy(6, 2),
    pmos("xmc1", 12, 2, 2, "a",  "b", "s1"),
    pmos("xmc2", 12, 2, 2, "c",  "b", "s2"),
    pmos("xmc4", 12, 2, 2, "e",  "b", "s4"),
    pmos("xmc3", 12, 2, 2, "o3", "b", "s3"),
    ntap(),
    pmos("xmc3", 12, 2, 2, "o3", "b", "s3"),
    pmos("xmc4", 12, 2, 2, "e",  "b", "s4"),
    pmos("xmc2", 12, 2, 2, "c",  "b", "s2"),
    pmos("xmc1", 12, 2, 2, "a",  "b", "s1"),
    pdummy(6, 2), ntap(),
]

# Mirror: ABCD E DCBA, with the bias device mpb at the centre
MIRROR = [
    ntap(), pdummy(6, 2),
    pmos("xmp1", 12, 2, 2, "s1", "a", "vdd"),
    pmos("xmp2", 12, 2, 2, "s2", "a", "vdd"),
    pmos("xmp3", 12, 2, 2, "s3", "a", "vdd"),
    pmos("xmp4", 12, 2, 2, "s4", "a", "vdd"),
    ntap(),
    pmos("xmpb", 6,  2, 1, "b",  "b", "vdd"),
    ntap(),
    pmos("xmp4", 12, 2, 2, "s4", "a", "vdd"),
    pmos("xmp3", 12, 2, 2, "s3", "a", "vdd"),
    pmos("xmp2", 12, 2, 2, "s2", "a", "vdd"),
    pmos("xmp1", 12, 2, 2, "s1", "a", "vdd"),
    pdummy(6, 2), ntap(),
]

# A row holds groups of entries, each with its n-well (None for NMOS).
# Groups that name the same well share one NWell shape.
ROWS = [
    [(PAIR,     None)],
    [(SINKS,    None)],
    [(SWITCHES, None)],
    [(LOGIC,    "logic"), (ARM, "arm")],
    [(CASCODES, "mirror")],
    [(MIRROR,   "mirror")],
]

PORTS = ["vdd", "vss", "en", "chg", "chgb", "vc", "ibias"]

# ----------------------------------------------------------------------------
# Layers and pitches
# ----------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
METAL2, VIA1, METAL3, VIA2   = (10, 0), (19, 0), (30, 0), (29, 0)
NWELL, METAL3_LABEL          = (31, 0), (30, 25)

DEVICE_GAP   = 1.2    # between entries of a group
GROUP_GAP    = 4.0    # between groups, so wells on other nets keep clear
TRACK_PITCH  = 0.6
TRACK_WIDTH  = 0.3
TRACK_CLEAR  = 0.8    # from the devices to the first track
ROW_GAP      = 1.0
GUARD_SPACE  = 1.8    # under an NMOS row, for its substrate guard strip
GUARD_HEIGHT = 0.6
SPINE_PITCH  = 0.7
SPINE_WIDTH  = 0.3
SPINE_START  = -3.0
STUB_WIDTH   = 0.16
VIA_SIZE     = 0.19
VIA_PAD      = 0.29
WELL_MARGIN  = 0.4


def grid(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tf_core")


def box(layer, left, bottom, right, top_edge):
    left, right = sorted((grid(left), grid(right)))
    bottom, top_edge = sorted((grid(bottom), grid(top_edge)))
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square(METAL1, x, y, VIA_PAD)
    square(VIA1, x, y, VIA_SIZE)


def via2(x, y):
    square(VIA2, x, y, VIA_SIZE)


def shapes_of(cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = {(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top) for s in cell.each_shape(index) if s.is_box()}
    return sorted(db.DBox(*edges) for edges in found)


def pcell(model, w, l, ng):
    if model in ("ptap1", "ntap1"):
        params = {"w": f"{w:g}u", "l": f"{l:g}u"}
    else:
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
    return layout.create_cell(model, "SG13_dev", params)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# A pin: net, "sd" or "gate", x, y where its stub starts (row coordinates).
# Each PCell is made before the next, because the kit's PyCells are not
# safe to run in parallel.
def place(entry, well, x, pins, parts):
    _, model, w, l, ng, drain, gate, source = entry
    cell = pcell(model, w, l, ng)
    activ = db.DBox()
    for shape in shapes_of(cell, ACTIV):
        activ += shape
    origin = x - activ.left
    parts.append((cell, origin, well))

    columns = [column for column in shapes_of(cell, METAL1) if column.width() < 0.5]
    if model in ("ptap1", "ntap1"):
        columns = [max(shapes_of(cell, METAL1), key=lambda shape: shape.height())]
    for index, column in enumerate(sorted(columns, key=lambda shape: shape.left)):
        net = drain if index % 2 else source
        pins.append((net, "sd", origin + column.center().x, column.top))

    fingers = shapes_of(cell, GATPOLY)
    if fingers:
        pins.append((gate, "gate", origin, fingers))
    return origin + activ.right + DEVICE_GAP


placed = []
for groups in ROWS:
    x, pins, parts = 0.0, [], []
    for entries, well in groups:
        for entry in entries:
            x = place(entry, well, x, pins, parts)
        x += GROUP_GAP - DEVICE_GAP
    nmos_row = all(well is None for _, well in groups)
    placed.append((parts, pins, nmos_row))

# ----------------------------------------------------------------------------
# Gate bars
# ----------------------------------------------------------------------------
# Every finger is strapped below the active by a poly bar with one contact
# under the first finger. The gate stub then runs down on Metal1.
BAR_HEIGHT = 0.36


def gate_bar(origin, base, fingers):
    first, last = fingers[0], fingers[-1]
    bottom = base + first.bottom
    cx = origin + first.center().x
    box(GATPOLY, min(origin + first.left, cx - 0.15), bottom - BAR_HEIGHT,
        max(origin + last.right, cx + 0.15), bottom)
    square(CONT, cx, bottom - 0.20, 0.16)
    square(METAL1, cx, bottom - 0.20, 0.26)
    return cx, bottom - 0.20 - base


# ----------------------------------------------------------------------------
# Tracks and rows
# ----------------------------------------------------------------------------
# Each row has Metal2 tracks below it for gates and above it for sources and
# drains, one per net, in order of first use.
def ordered(nets):
    return list(dict.fromkeys(nets))


rows = []
for parts, pins, nmos_row in placed:
    gate_nets = ordered(net for net, kind, _, _ in pins if kind == "gate")
    sd_nets = ordered(net for net, kind, _, _ in pins if kind == "sd")
    device_top = max(y for _, kind, _, y in pins if kind == "sd")
    bar_bottom = min(fingers[0].bottom for _, kind, _, fingers in pins if kind == "gate") - BAR_HEIGHT
    gate_tracks = {net: bar_bottom - TRACK_CLEAR - k * TRACK_PITCH for k, net in enumerate(gate_nets)}
    sd_tracks = {net: device_top + TRACK_CLEAR + k * TRACK_PITCH for k, net in enumerate(sd_nets)}
    bottom = min(gate_tracks.values()) - TRACK_PITCH
    guard = None
    if nmos_row:
        bottom -= GUARD_SPACE
        guard = bottom + (GUARD_SPACE - GUARD_HEIGHT) / 2
    height = max(sd_tracks.values()) + TRACK_PITCH
    width = max(x for _, kind, x, _ in pins if kind == "sd") + 1.0
    rows.append(dict(parts=parts, pins=pins, gate=gate_tracks, sd=sd_tracks,
                     bottom=bottom, height=height, guard=guard, width=width))

y = 0.0
for row in rows:
    row["y"] = grid(y - row["bottom"])
    y = row["y"] + row["height"] + ROW_GAP

# ----------------------------------------------------------------------------
# Spine
# ----------------------------------------------------------------------------
# A net with tracks in more than one channel, and every port, gets a Metal3
# line on the left that joins its tracks.
track_count = {}
for row in rows:
    for net in list(row["gate"]) + list(row["sd"]):
        track_count[net] = track_count.get(net, 0) + 1
spine_nets = PORTS + sorted(net for net, count in track_count.items() if count > 1 and net not in PORTS)
spine_x = {net: SPINE_START - k * SPINE_PITCH for k, net in enumerate(spine_nets)}

# ----------------------------------------------------------------------------
# Instances, n-wells and wiring
# ----------------------------------------------------------------------------
wells = {}
track_ends = {}
for row in rows:
    base = row["y"]
    for cell, origin, well in row["parts"]:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin, base)))
        if well is not None:
            wells[well] = wells.get(well, db.DBox()) + cell.dbbox().moved(origin, base)

    for net, kind, x, start in row["pins"]:
        if kind == "gate":
            x, pad = gate_bar(x, base, start)
            track = base + row["gate"][net]
            box(METAL1, x - STUB_WIDTH / 2, base + pad, x + STUB_WIDTH / 2, track)
        else:
            track = base + row["sd"][net]
            box(METAL1, x - STUB_WIDTH / 2, base + start - 0.1, x + STUB_WIDTH / 2, track)
        via1(x, track)
        key = (net, track)
        track_ends[key] = track_ends.get(key, ()) + (x,)

    # Substrate guard strip under every NMOS row, tied to vss at its left end
    if row["guard"] is not None:
        strip = pcell("ptap1", grid(row["width"]), GUARD_HEIGHT, 0)
        top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(0, base + row["guard"])))
        track = base + row["guard"] + GUARD_HEIGHT / 2
        via1(0.5, track)
        track_ends[("vss", track)] = (0.5,)

for name, extent in wells.items():
    box(NWELL, extent.left - WELL_MARGIN, extent.bottom - WELL_MARGIN,
        extent.right + WELL_MARGIN, extent.top + WELL_MARGIN)

# Metal2 tracks, out to the spine where the net has one
for (net, track), xs in track_ends.items():
    xs = xs + ((spine_x[net],) if net in spine_x else ())
    box(METAL2, min(xs) - 0.25, track - TRACK_WIDTH / 2, max(xs) + 0.25, track + TRACK_WIDTH / 2)
    if net in spine_x:
        via2(spine_x[net], track)

# Metal3 spine lines
for net, x in spine_x.items():
    ys = [track for (name, track) in track_ends if name == net] or [0.0, 2.0]
    box(METAL3, x - SPINE_WIDTH / 2, min(ys) - 0.25, x + SPINE_WIDTH / 2, max(ys) + 0.25)

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
for net in PORTS:
    ys = [track for (name, track) in track_ends if name == net] or [0.0, 2.0]
    top.shapes(layout.layer(*METAL3_LABEL)).insert(db.DText(net, db.DTrans(spine_x[net], max(ys))))

output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tf_core.gds")
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
