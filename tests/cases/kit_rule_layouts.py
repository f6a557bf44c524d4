#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kit_rule_layouts.py    small GDS cases for scripts/kit-rules
# ----------------------------------------------------------------------------
# usage: kit_rule_layouts.py FOLDER   (writes every case into FOLDER)
import random
import sys
from pathlib import Path

import klayout.db as db

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
NSD       = (7, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self, top="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def region(self, layer, region):
        self.top.shapes(self.layout.layer(*layer)).insert(region)

    def write(self, path):
        self.layout.write(str(path))
        return path


# ----------------------------------------------------------------------------
# Shared pieces
# ----------------------------------------------------------------------------
def substrate(drawing):
    """Tie placed from a subcell, N+ active reaching 10 um from it, an NWell aside."""
    tap = drawing.layout.create_cell("tap")
    drawing.box(ACTIV, -1, -1, 1, 1, cell=tap)
    drawing.box(PSD, -1.2, -1.2, 1.2, 1.2, cell=tap)
    drawing.top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(1, 1))))

    drawing.box(ACTIV, 3, 0, 12, 2)
    drawing.box(NSD, 2.8, -0.2, 12.2, 2.2)
    drawing.box(GATPOLY, 6, -0.5, 6.5, 2.5)

    # PMOS and N tap inside NWell, neither counted by LU.b
    drawing.box(NWELL, 40, -5, 60, 10)
    drawing.box(ACTIV, 45, 0, 50, 2)
    drawing.box(PSD, 44.8, -0.2, 50.2, 2.2)
    drawing.box(ACTIV, 52, 0, 54, 2)


def wide_pair(drawing, layer, space, width=1.0, x=0.0):
    drawing.box(layer, x, 20, x + width, 25)
    drawing.box(layer, x + width + space, 21, x + width + space + 0.2, 24)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def clean(folder):
    drawing = Drawing()
    substrate(drawing)
    wide_pair(drawing, METAL1, 0.22)
    for layer in (METAL2, METAL3, METAL4, METAL5):
        wide_pair(drawing, layer, 0.24)
    drawing.box(TOPMETAL2, 0, 40, 6, 100)
    drawing.box(TOPMETAL2, 11, 45, 13, 100)
    return drawing.write(Path(folder) / "clean.gds")


def lu_b_far(folder):
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 2, 2)
    drawing.box(PSD, -0.2, -0.2, 2.2, 2.2)

    # Far corner (22, 17) lies 25 um from the tie corner (2, 2)
    drawing.box(ACTIV, 10, 0, 22, 17)

    # P+ in NWell next to that corner is no substrate tie
    drawing.box(NWELL, 24, 15, 30, 20)
    drawing.box(ACTIV, 25, 16, 27, 18)
    drawing.box(PSD, 24.8, 15.8, 27.2, 18.2)
    return drawing.write(Path(folder) / "lu_b_far.gds")


def lu_b_ring(folder):
    # Farthest point is the middle of the N+ square, 18 um from the ring
    drawing = Drawing()
    ring = db.Region(db.Box(0, 0, 40000, 40000)) - db.Region(db.Box(2000, 2000, 38000, 38000))
    drawing.region(ACTIV, ring)
    drawing.region(PSD, ring)
    drawing.box(ACTIV, 15, 15, 25, 25)
    return drawing.write(Path(folder) / "lu_b_ring.gds")


def metal1_close(folder):
    drawing = Drawing()
    substrate(drawing)
    wide_pair(drawing, METAL1, 0.20)
    return drawing.write(Path(folder) / "metal1_close.gds")


def wide10_close(folder):
    drawing = Drawing()
    substrate(drawing)
    for layer in (METAL2, METAL3, METAL4, METAL5):
        drawing.box(layer, 0, 20, 11, 32)
        drawing.box(layer, 11.5, 20, 22.5, 32)
    return drawing.write(Path(folder) / "wide10_close.gds")


def not_wide(folder):
    drawing = Drawing()
    substrate(drawing)

    # 0.39 um is not wide, 0.40 um is, and a run of exactly 1 um does not count
    drawing.box(METAL2, 0, 20, 0.39, 25)
    drawing.box(METAL2, 0.60, 21, 0.80, 24)
    drawing.box(METAL3, 0, 20, 0.40, 25)
    drawing.box(METAL3, 0.64, 21, 0.84, 24)
    drawing.box(METAL4, 0, 20, 1, 25)
    drawing.box(METAL4, 1.2, 24, 1.4, 27)
    return drawing.write(Path(folder) / "not_wide.gds")


def both_orders(folder):
    drawing = Drawing()
    substrate(drawing)
    wide_pair(drawing, METAL1, 0.20)
    drawing.box(METAL1, 10, 21, 10.2, 24)
    drawing.box(METAL1, 10.4, 20, 11.4, 25)
    return drawing.write(Path(folder) / "both_orders.gds")


def no_tie(folder):
    drawing = Drawing()
    drawing.box(ACTIV, 3, 0, 12, 2)
    wide_pair(drawing, METAL1, 0.22)
    return drawing.write(Path(folder) / "no_tie.gds")


def no_n_active(folder):
    drawing = Drawing()
    wide_pair(drawing, METAL1, 0.22)
    return drawing.write(Path(folder) / "no_n_active.gds")


def two_tops(folder):
    drawing = Drawing()
    substrate(drawing)
    spare = drawing.layout.create_cell("SPARE")
    drawing.box(METAL1, 0, 0, 1, 1, cell=spare)
    return drawing.write(Path(folder) / "two_tops.gds")


def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(2048))
    return path


def truncated(folder):
    # A real GDS header followed by a cut-off stream
    whole = clean(folder).read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    return path


CASES = (clean, lu_b_far, lu_b_ring, metal1_close, wide10_close, not_wide, both_orders,
         no_tie, no_n_active, two_tops, garbled, truncated)


def write_all(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {case.__name__: case(folder) for case in CASES}


if __name__ == "__main__":
    for name, path in write_all(sys.argv[1]).items():
        print(name, path)
