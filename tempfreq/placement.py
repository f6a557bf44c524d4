# ----------------------------------------------------------------------------
# placement.py    device centroids of the drawn core
# ----------------------------------------------------------------------------

import klayout.db as db

from .kitrules import KitRuleError, load as read_gds

ACTIV   = (1, 0)
GATPOLY = (5, 0)

# layout/tf_core.py names every placed unit in this instance property
NAME_KEY = 1


class PlacementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------------
def load(path, cell_name=None):
    try:
        return read_gds(path, cell_name)
    except KitRuleError as error:
        raise PlacementError(str(error)) from None


# ----------------------------------------------------------------------------
# Gate areas
# ----------------------------------------------------------------------------
def region_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def moments(region):
    """Area and first moments of a region, in square and cubic database units."""
    area = sum_x = sum_y = 0.0
    for piece in region.decompose_convex_to_region().each():
        points = [(point.x, point.y) for point in piece.each_point_hull()]
        piece_area = piece_x = piece_y = 0.0
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            piece_area += cross / 2
            piece_x += (x0 + x1) * cross / 6
            piece_y += (y0 + y1) * cross / 6

        # KLayout hulls run clockwise, which gives a negative area
        sign = -1.0 if piece_area < 0 else 1.0
        area += sign * piece_area
        sum_x += sign * piece_x
        sum_y += sign * piece_y
    return area, sum_x, sum_y


def gates(path, cell_name=None):
    """Gate area in um2 and its centroid in um for every named unit, by name."""
    layout, top = load(path, cell_name)
    units = {}
    for instance in top.each_inst():
        name = instance.property(NAME_KEY)
        if name is None:
            continue
        cell = layout.cell(instance.cell_index)
        gate = region_of(layout, cell, ACTIV) & region_of(layout, cell, GATPOLY)
        area, sum_x, sum_y = moments(gate.transformed(instance.cplx_trans))
        if area <= 0:
            continue
        dbu = layout.dbu
        units.setdefault(str(name), []).append((area * dbu * dbu, sum_x / area * dbu, sum_y / area * dbu))
    if not units:
        raise PlacementError(f"{path}: no named devices (instance property {NAME_KEY})")
    return units


# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------
def centroid(units):
    area = sum(unit[0] for unit in units)
    return (sum(a * x for a, x, _ in units) / area, sum(a * y for a, _, y in units) / area)


def spread(units, names):
    """Largest difference in x and in y between the centroids of the named devices."""
    missing = [name for name in names if name not in units]
    if missing:
        raise PlacementError(f"no device named {', '.join(missing)}")
    points = [centroid(units[name]) for name in names]
    xs, ys = [x for x, _ in points], [y for _, y in points]
    return max(xs) - min(xs), max(ys) - min(ys)
