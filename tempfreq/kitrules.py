# ----------------------------------------------------------------------------
# kitrules.py    latch-up and wide-metal spacing on a GDS
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# SG13G2 layers and rule values
# ----------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
IND         = (27, 0)

LU_B_UM      = 20.0
LU_B_STEP_UM = 0.002
DISK_SIDES   = 256


@dataclass(frozen=True)
class WideRule:
    width_um: float
    run_um:   float
    space_um: float


@dataclass(frozen=True)
class MetalLayer:
    name:      str
    layer:     tuple
    search_um: float
    rules:     tuple
    exempt:    tuple = None


M1_RULES = (WideRule(0.30, 1.0, 0.22), WideRule(10.0, 10.0, 0.60))
MN_RULES = (WideRule(0.39, 1.0, 0.24), WideRule(10.0, 10.0, 0.60))

# The smallest space is looked for out to search_um beside a wide line.
# TM2.bR does not apply to TopMetal2 inside an inductor (IND).
METALS = (
    MetalLayer("metal1",    (8, 0),    2.0,  M1_RULES),
    MetalLayer("metal2",    (10, 0),   2.0,  MN_RULES),
    MetalLayer("metal3",    (30, 0),   2.0,  MN_RULES),
    MetalLayer("metal4",    (50, 0),   2.0,  MN_RULES),
    MetalLayer("metal5",    (67, 0),   2.0,  MN_RULES),
    MetalLayer("topmetal2", (134, 0),  10.0, (WideRule(5.0, 50.0, 5.0),), exempt=IND),
)


class KitRuleError(Exception):
    pass


@dataclass
class WideResult:
    name:       str
    wide_count: int
    space_um:   float
    violations: int


@dataclass
class Report:
    lu_b_max_um: float
    lu_b_ok:     bool
    wide:        list

    @property
    def wide_violations(self):
        return sum(result.violations for result in self.wide)

    @property
    def ok(self):
        return self.lu_b_ok and self.wide_violations == 0

    def lines(self):
        rows = [("lu_b_max_um", f"{self.lu_b_max_um:.2f}")]
        for result in self.wide:
            space = "none" if result.space_um is None else f"{result.space_um:.3f}"
            rows += [
                (f"{result.name}_wide_shapes", str(result.wide_count)),
                (f"{result.name}_wide_space_um", space),
                (f"{result.name}_wide_violations", str(result.violations)),
            ]
        rows.append(("wide_space_violations", str(self.wide_violations)))
        return [f"{name} = {value}" for name, value in rows]


# ----------------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------------
def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"{path}: no such file")

    # GDSII opens with a HEADER record (length 6, type 0x00, data type 0x02)
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":
        raise KitRuleError(f"{path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRuleError(f"{path}: unreadable GDS ({error})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise KitRuleError(f"{path}: no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise KitRuleError(f"{path}: expected one top cell, found {names}; pick one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


# ----------------------------------------------------------------------------
# LU.b latch-up tie distance
# ----------------------------------------------------------------------------
def substrate_regions(layout, cell):
    """N+ active in PWell and pSD ties in PWell, as the kit deck derives them."""
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    digisub = flat_region(layout, cell, DIGISUB)

    # Not PWell: NWell, PWell block and the 1 nm DigiSub outline
    outside = flat_region(layout, cell, NWELL) + flat_region(layout, cell, PWELL_BLOCK)
    outside += digisub - digisub.sized(-1)

    n_active = activ - (psd + flat_region(layout, cell, NSD_BLOCK))
    p_active = activ & psd
    return n_active - outside, p_active - outside


def disk_points(radius):
    # Vertices sit on the circumscribed circle, so the polygon contains the
    # true disk and a covered test errs by under 2 nm at 20 um.
    reach = radius / math.cos(math.pi / DISK_SIDES)
    return [(round(reach * math.cos(2 * math.pi * k / DISK_SIDES)),
             round(reach * math.sin(2 * math.pi * k / DISK_SIDES))) for k in range(DISK_SIDES)]


def counterclockwise(points):
    twice_area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if twice_area < 0:
        points = points[::-1]
    start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[start:] + points[:start]


def convex_sum(first, second):
    """Minkowski sum of two convex polygons by merging their edges by angle."""
    first, second = counterclockwise(first), counterclockwise(second)
    count_first, count_second = len(first), len(second)
    first, second = first + first[:2], second + second[:2]

    points = []
    i = j = 0
    while i < count_first or j < count_second:
        points.append(db.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        ax, ay = first[i + 1][0] - first[i][0], first[i + 1][1] - first[i][1]
        bx, by = second[j + 1][0] - second[j][0], second[j + 1][1] - second[j][1]
        cross = ax * by - ay * bx
        if cross >= 0 and i < count_first:
            i += 1
        if cross <= 0 and j < count_second:
            j += 1
    return db.Polygon(points)


def cover_test(targets, sources):
    """Test of whether sources grown by a radius cover every point of targets.

    The growth is an exact Minkowski sum with a 256-sided disk, worked out per
    convex piece of sources, because Region.minkowski_sum is far slower and
    Region.sized cuts the corners instead of rounding them.
    """
    pieces = [[(point.x, point.y) for point in polygon.each_point_hull()]
              for polygon in sources.decompose_convex_to_region().each()]

    def covered(radius):
        disk = disk_points(radius)
        grown = db.Region()
        for piece in pieces:
            grown.insert(convex_sum(piece, disk))
        return (targets - grown).is_empty()

    return covered


def farthest_distance(covered, high, step):
    # Bisection on the radius, returning an upper bound within step
    low = 0
    while high - low > step:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def measure_lu_b(layout, cell):
    n_active, ties = substrate_regions(layout, cell)
    if n_active.is_empty():
        raise KitRuleError(f"cell {cell.name}: no N+ active outside NWell, LU.b cannot be measured")
    if ties.is_empty():
        raise KitRuleError(f"cell {cell.name}: N+ active but no substrate tie (pSD active outside NWell)")

    covered = cover_test(n_active, ties)
    box = n_active.bbox() + ties.bbox()
    reach = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    farthest = farthest_distance(covered, reach, max(1, to_dbu(layout, LU_B_STEP_UM)))
    return farthest * layout.dbu, covered(to_dbu(layout, LU_B_UM))


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def wide_part(metal, layout, width_um):
    half = to_dbu(layout, width_um / 2)
    return metal.sized(-half).sized(half)


def beside(metal, wide, layout, distance_um, run_um):
    # Shielding is off: with it on, the wide line's own edge on the metal layer
    # hides a second wide line, so two wide lines closer than the rule pass.
    # The run must exceed run_um, and min_projection counts from its own value.
    return metal.separation_check(
        wide, to_dbu(layout, distance_um), metrics=db.Region.Projection,
        min_projection=to_dbu(layout, run_um) + 1, shielded=False)


def measure_wide(layout, cell, metal_layer):
    metal = flat_region(layout, cell, metal_layer.layer)
    candidates = metal
    if metal_layer.exempt is not None:
        candidates = metal - flat_region(layout, cell, metal_layer.exempt)

    # Smallest space beside a wide line
    first = metal_layer.rules[0]
    wide = wide_part(candidates, layout, first.width_um)
    pairs = beside(metal, wide, layout, metal_layer.search_um, first.run_um)
    distances = [pair.distance() for pair in pairs.each()]
    space = min(distances) * layout.dbu if distances else None

    # Violations, one per merged marker
    markers = db.Region()
    for rule in metal_layer.rules:
        ruled = wide if rule is first else wide_part(candidates, layout, rule.width_um)
        markers += beside(metal, ruled, layout, rule.space_um, rule.run_um).polygons()
    markers.merge()

    return WideResult(metal_layer.name, wide.count(), space, markers.count())


# ----------------------------------------------------------------------------
# Both rules
# ----------------------------------------------------------------------------
def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    lu_b_max, lu_b_ok = measure_lu_b(layout, cell)
    wide = [measure_wide(layout, cell, metal_layer) for metal_layer in METALS]
    return Report(lu_b_max, lu_b_ok, wide)
