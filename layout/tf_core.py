#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tf_core.py    drawn reference core with its start-up
# ----------------------------------------------------------------------------
# usage: tf_core.py GDS
import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

PYCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]

# The kit's PyCell library writes its preprocessed modules under fixed names
# in the temp folder and removes them, so two builds at once (the sign-off's
# fault builds) removed each other's files. Each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="tf_core_pycells_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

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


# NMOS pair: M2 halves outside, M1 halves inside, the long xm1b on the axis
PAIR = [
    ptap(), ndummy(8, 2),
    nmos("xm2",  8,  2,  1, "c",   "c", "d"),
    nmos("xm1",  70, 2,  7, "a",   "c", "m1s"),
    nmos("xm1b", 14, 10, 2, "m1s", "c", "r1"),
    nmos("xm1",  70, 2,  7, "a",   "c", "m1s"),
    nmos("xm2",  8,  2,  1, "c",   "c", "d"),
    ndummy(8, 2), ptap(),
]

# MR between its dummies, every unit one 5.5 um finger
LOOP = [
    ptap(), ndummy(5.5, 0.13),
    nmos("xmr", 16.5, 0.13, 3, "d", "d", "vss"),
    ndummy(5.5, 0.13), ptap(),
]

# Sinks: mb ns mb nb ne ne nb mb ns mb about the sink diode ne, one 4 um
# finger a unit. The four xmb units make up the cascode bias copy.
SINKS = [
    ptap(), ndummy(4, 8),
    nmos("xmb", 4, 8, 1, "b",  "e", "fb"),
    nmos("xns", 4, 8, 1, "o4", "e", "vss"),
    nmos("xmb", 4, 8, 1, "b",  "e", "fb"),
    nmos("xnb", 4, 8, 1, "ob", "e", "vss"),
    nmos("xne", 4, 8, 1, "e",  "e", "vss"),
    nmos("xne", 4, 8, 1, "e",  "e", "vss"),
    nmos("xnb", 4, 8, 1, "ob", "e", "vss"),
    nmos("xmb", 4, 8, 1, "b",  "e", "fb"),
    nmos("xns", 4, 8, 1, "o4", "e", "vss"),
    nmos("xmb", 4, 8, 1, "b",  "e", "fb"),
    ndummy(4, 8), ptap(),
]

# Start-up sense stack, s down to vss
SENSE = [
    nmos("xsense", 8,   8,    2, "s",  "e",   "sn"),
    nmos("xsensc", 32,  2,    8, "sn", "c",   "vss"),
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
    nmos("xf1",           2,    0.13, 1, "f1",     "en",   "vss"),
    ptap(),
]

# Start-up latch and actuator
START = [
    ptap(),
    nmos("xstart.xinvn2", 0.3,  0.13, 1, "senb",   "en",   "sninvn"),
    nmos("xstart.xinvn1", 0.3,  0.13, 1, "sninvn", "en",   "vss"),
    nmos("xsbn",          0.3,  0.13, 1, "sb",     "s",    "vss"),
    nmos("xhold",         2,    1,    1, "vss",    "sb",   "vss"),
    ptap(),
    nmos("xaa1",          0.15, 80,   1, "a",      "s",    "aa1"),
    nmos("xaa3",          0.15, 0.13, 1, "aa1",    "s",    "aa"),
    nmos("xaa2",          0.3,  0.13, 1, "aa",     "en",   "vss"),
    nmos("xab1",          0.15, 2,    1, "b",      "s",    "ab1"),
    nmos("xab3",          0.15, 0.13, 1, "ab1",    "s",    "ab"),
    nmos("xab2",          0.3,  0.13, 1, "ab",     "en",   "vss"),
    ptap(),
]

PARK = [
    nmos("xpark", 20, 1, 4, "park", "park", "vss"),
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
    pmos("xkeep",         0.15, 12,   1, "s",     "sb",   "vdd"),
    # The 36 um xsbp needs a well tie on each side to meet LU.a
    ntap(),
    pmos("xsbp",          0.15, 36,   1, "sb",    "s",    "vdd"),
    ntap(),
    pmos("xra1",          0.3,  0.13, 1, "ra",    "en",   "vdd"),
    pmos("xra2",          0.3,  0.13, 1, "s",     "en",   "ra"),
    ntap(),
]

# xarm is a capacitor on node s, in an n-well of its own tied to s
ARM = [
    ntap("s"),
    pmos("xarm", 8, 2, 1, "s", "vdd", "s"),
]

# Cascodes: ABCD DCBA with a well tie at the centre, two fingers a unit, drain in the middle.
# The charge-source cascode sits at the centre, which keeps its drain o3 short.
CASCODES = [
    ntap(), pdummy(4.5, 2),
    pmos("xmc1", 9, 2, 2, "a",  "b", "s1"),
    pmos("xmc2", 9, 2, 2, "c",  "b", "s2"),
    pmos("xmc4", 9, 2, 2, "e",  "b", "s4"),
    pmos("xmc3", 9, 2, 2, "o3", "b", "s3"),
    ntap(),
    pmos("xmc3", 9, 2, 2, "o3", "b", "s3"),
    pmos("xmc4", 9, 2, 2, "e",  "b", "s4"),
    pmos("xmc2", 9, 2, 2, "c",  "b", "s2"),
    pmos("xmc1", 9, 2, 2, "a",  "b", "s1"),
    pdummy(4.5, 2), ntap(),
]

# Mirror: ABCD E DCBA, with the bias device mpb at the centre
MIRROR = [
    ntap(), pdummy(4.5, 2),
    pmos("xmp1", 9,   2, 2, "s1", "a", "vdd"),
    pmos("xmp2", 9,   2, 2, "s2", "a", "vdd"),
    pmos("xmp3", 9,   2, 2, "s3", "a", "vdd"),
    pmos("xmp4", 9,   2, 2, "s4", "a", "vdd"),
    ntap(),
    pmos("xmpb", 4.5, 2, 1, "b",  "b", "vdd"),
    ntap(),
    pmos("xmp4", 9,   2, 2, "s4", "a", "vdd"),
    pmos("xmp3", 9,   2, 2, "s3", "a", "vdd"),
    pmos("xmp2", 9,   2, 2, "s2", "a", "vdd"),
    pmos("xmp1", 9,   2, 2, "s1", "a", "vdd"),
    pdummy(4.5, 2), ntap(),
]

# A row holds groups of entries, each with its n-well (None for NMOS).
# Groups that name the same well share one NWell shape.
ROWS = [
    [(PAIR,     None), (LOOP, None)],
    [(SINKS,    None)],
    [(SWITCHES, None), (PARK, None), (SENSE, None)],
    [(START,    None)],
    [(LOGIC,    "logic"), (ARM, "arm")],
    [(CASCODES, "mirror")],
    [(MIRROR,   "mirror")],
]

# Degeneration string under M1, drawn as the bottom row: unbent rppd strips
# lying side by side, a dummy at each end.
# Entry: name, net at the left head, net at the right head.
STRING = [
    ("dummy", "vss", "vss"),
    ("xr1",   "r1",  "r2"),
    ("xr2",   "r3",  "r2"),
    ("xr3",   "r3",  "r4"),
    ("xr4",   "f1",  "r4"),
    ("dummy", "vss", "vss"),
]

PORTS = ["vdd", "vss", "en", "chg", "chgb", "vc", "ibias"]

# The two sides of the start-up latch get a supply track between them
# wherever they share a channel, so that little capacitance couples them.
LATCH = (("s",), ("sb",))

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
STRIP_PITCH  = 1.36   # pSD and EXTBlock of neighbouring strips abut
STRIP_CLEAR  = 1.0    # from a tie strip to the rppd bodies
SPINE_PITCH  = 0.7
SPINE_WIDTH  = 0.3
SPINE_START  = -3.0
STUB_WIDTH   = 0.16
VIA_SIZE     = 0.19
VIA_PAD      = 0.29
WELL_MARGIN  = 0.4

# Device names go into the GDS as an instance property under this key
NAME_KEY = 1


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
    if model in ("ptap1", "ntap1", "rppd"):
        params = {"w": f"{w:g}u", "l": f"{l:g}u"}
    else:
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
    return layout.create_cell(model, "SG13_dev", params)


def instance(cell, trans, name):
    placed = top.insert(db.DCellInstArray(cell.cell_index(), trans))
    placed.set_property(NAME_KEY, name)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# A pin: net, "sd" or "gate", x, y where its stub starts (row coordinates).
# Every device is centred on its row's axis, so units of unequal W
# still share a centroid in y.
# Each PCell is made before the next, because the kit's PyCells are not
# safe to run in parallel.
def place(entry, well, x, pins, parts):
    name, model, w, l, ng, drain, gate, source = entry
    cell = pcell(model, w, l, ng)
    activ = db.DBox()
    for shape in shapes_of(cell, ACTIV):
        activ += shape
    origin = db.DVector(x - activ.left, -activ.center().y)
    parts.append((cell, origin, well, name))

    columns = [column for column in shapes_of(cell, METAL1) if column.width() < 0.5]
    if model in ("ptap1", "ntap1"):
        columns = [max(shapes_of(cell, METAL1), key=lambda shape: shape.height())]
    for index, column in enumerate(sorted(columns, key=lambda shape: shape.left)):
        net = drain if index % 2 else source
        pins.append((net, "sd", origin.x + column.center().x, origin.y + column.top))

    fingers = [finger.moved(origin) for finger in shapes_of(cell, GATPOLY)]
    if fingers:
        pins.append((gate, "gate", 0.0, fingers))
    return origin.x + activ.right + DEVICE_GAP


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


def gate_bar(base, fingers):
    first, last = fingers[0], fingers[-1]
    bottom = base + first.bottom
    cx = first.center().x
    box(GATPOLY, min(first.left, cx - 0.15), bottom - BAR_HEIGHT,
        max(last.right, cx + 0.15), bottom)
    square(CONT, cx, bottom - 0.20, 0.16)
    square(METAL1, cx, bottom - 0.20, 0.26)
    return cx, bottom - 0.20 - base


# ----------------------------------------------------------------------------
# Tracks and rows
# ----------------------------------------------------------------------------
# Each row has Metal2 tracks below it for gates and above it for sources and
# drains, one per net, in order of first use. In a channel that holds both
# latch sides, the s side comes first, the row's supply next and the sb side
# last, and the supply track runs the full row as a shield.
def both_sides(nets):
    return all(any(net in nets for net in side) for side in LATCH)


def ordered(nets, supply):
    nets = list(dict.fromkeys(nets))
    if both_sides(nets):
        near, far = ([net for net in nets if net in side] for side in LATCH)
        rest = [net for net in nets if net not in near + far and net != supply]
        nets = near + [supply] + rest + far
    return nets


rows = []
for parts, pins, nmos_row in placed:
    supply = "vss" if nmos_row else "vdd"
    gate_nets = ordered((net for net, kind, _, _ in pins if kind == "gate"), supply)
    sd_nets = ordered((net for net, kind, _, _ in pins if kind == "sd"), supply)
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
    shields = [(supply, tracks[supply]) for tracks in (gate_tracks, sd_tracks) if both_sides(tracks)]
    rows.append(dict(parts=parts, pins=pins, gate=gate_tracks, sd=sd_tracks, shields=shields,
                     bottom=bottom, height=height, guard=guard, width=width))

# ----------------------------------------------------------------------------
# Degeneration string
# ----------------------------------------------------------------------------
# The strips lie between two substrate tie strips, which also tie the rppd
# bodies to vss. Heads of neighbouring strips on one net are joined on
# Metal1. A left head whose net is used elsewhere gets a Metal2 track, so
# the spine reaches it, and the left heads count as one channel.
def string_row():
    cell = pcell("rppd", 1, 120, 0)
    turned = cell.dbbox().transformed(db.DTrans.R90)
    heads = sorted((shape.transformed(db.DTrans.R90) for shape in shapes_of(cell, METAL1)),
                   key=lambda head: head.left)
    strips, y = [], GUARD_HEIGHT + STRIP_CLEAR
    for name, left_net, right_net in STRING:
        origin = db.DVector(-turned.left, y - turned.bottom)
        strips.append((name, origin, left_net, right_net))
        y += STRIP_PITCH
    length = turned.width()
    top_tie = y - STRIP_PITCH + turned.height() + STRIP_CLEAR
    return dict(cell=cell, heads=heads, strips=strips, length=length, top_tie=top_tie,
                bottom=0.0, height=top_tie + GUARD_HEIGHT, gate={},
                sd=dict.fromkeys(net for _, net, _ in STRING))


string = string_row()
rows.insert(0, string)

y = 0.0
for row in rows:
    row["y"] = grid(y - row["bottom"])
    y = row["y"] + row["height"] + ROW_GAP

# ----------------------------------------------------------------------------
# Spine
# ----------------------------------------------------------------------------
# A net with tracks in more than one channel, and every port, gets a Metal3
# line on the left that joins its tracks. The s side takes the innermost
# lines, with vdd beside them and sb further out.
track_count = {}
for row in rows:
    for net in list(row["gate"]) + list(row["sd"]):
        track_count[net] = track_count.get(net, 0) + 1
spine_nets = PORTS + sorted(net for net, count in track_count.items() if count > 1 and net not in PORTS)
spine_nets = [net for net in spine_nets if net in LATCH[0]] + [net for net in spine_nets if net not in LATCH[0]]
spine_x = {net: SPINE_START - k * SPINE_PITCH for k, net in enumerate(spine_nets)}

# ----------------------------------------------------------------------------
# Instances, n-wells and wiring
# ----------------------------------------------------------------------------
wells = {}
track_ends = {}


# Substrate tie strip from x = 0, joined to vss at its left end
def tie_strip(y, width):
    strip = pcell("ptap1", grid(width), GUARD_HEIGHT, 0)
    top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(0, y)))
    track = y + GUARD_HEIGHT / 2
    via1(0.5, track)
    track_ends[("vss", track)] = (0.5,)
    return track


# Device rows
for row in rows[1:]:
    base = row["y"]
    for cell, origin, well, name in row["parts"]:
        instance(cell, db.DTrans(origin + db.DVector(0, base)), name)
        if well is not None:
            wells[well] = wells.get(well, db.DBox()) + cell.dbbox().moved(origin + db.DVector(0, base))

    for net, kind, x, start in row["pins"]:
        if kind == "gate":
            x, pad = gate_bar(base, start)
            track = base + row["gate"][net]
            box(METAL1, x - STUB_WIDTH / 2, base + pad, x + STUB_WIDTH / 2, track)
        else:
            track = base + row["sd"][net]
            box(METAL1, x - STUB_WIDTH / 2, base + start - 0.1, x + STUB_WIDTH / 2, track)
        via1(x, track)
        key = (net, track)
        track_ends[key] = track_ends.get(key, ()) + (x,)

    for net, track in row["shields"]:
        key = (net, base + track)
        track_ends[key] = track_ends.get(key, ()) + (row["width"],)

    # Substrate guard strip under every NMOS row
    if row["guard"] is not None:
        tie_strip(base + row["guard"], row["width"])

# Degeneration string, strips and ties
base = string["y"]
ties = [tie_strip(base, string["length"]), tie_strip(base + string["top_tie"], string["length"])]
reach = {}
for name, origin, left_net, right_net in string["strips"]:
    shift = origin + db.DVector(0, base)
    instance(string["cell"], db.DTrans(db.DTrans.R90, shift), name)
    for side, head, net in zip(("left", "right"), string["heads"], (left_net, right_net)):
        head = head.moved(shift)
        x, y = head.center().x, head.center().y
        if net == "vss":
            tie = min(ties, key=lambda track: abs(track - y))
            box(METAL1, x - 0.13, y, x + 0.13, tie)
        elif (side, net) in reach:
            box(METAL1, head.left, reach[(side, net)], head.right, head.bottom)
        elif side == "left" and track_count[net] > 1:
            via1(x, y)
            track_ends[(net, y)] = (x,)
        reach[(side, net)] = head.top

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
