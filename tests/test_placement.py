# ----------------------------------------------------------------------------
# test_placement.py    gate centroids read from small layouts
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from tempfreq import placement

ACTIV   = (1, 0)
GATPOLY = (5, 0)


def unit_cell(layout, name, width):
    """One finger 0.2 um long, centred on x = 1, active from y = 0 to width."""
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, width))
    cell.shapes(layout.layer(*GATPOLY)).insert(db.DBox(0.9, -0.2, 1.1, width + 0.2))
    return cell


def write(path, units, tops=1):
    """Units: name, cell width um, x, y, rotation in quarter turns."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for extra in range(tops - 1):
        layout.create_cell(f"OTHER{extra}")
    for name, width, x, y, turns in units:
        cell = unit_cell(layout, f"{name}_{width:g}_{x:g}_{y:g}", width)
        placed = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turns, False, x, y)))
        if name is not None:
            placed.set_property(placement.NAME_KEY, name)
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------
def test_centroid_of_two_units(tmp_path):
    gds = write(tmp_path / "pair.gds", [("a", 1, 0, 0, 0), ("a", 1, 10, 0, 0), ("b", 1, 5, 0, 0)])
    units = placement.gates(gds)
    assert placement.centroid(units["a"]) == pytest.approx((6.0, 0.5))
    assert placement.centroid(units["b"]) == pytest.approx((6.0, 0.5))
    assert placement.spread(units, ("a", "b")) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_centroid_weighted_by_gate_area(tmp_path):
    gds = write(tmp_path / "weighted.gds", [("a", 3, 0, 0, 0), ("a", 1, 8, 0, 0)])
    units = placement.gates(gds)
    assert sorted(area for area, _, _ in units["a"]) == pytest.approx([0.2, 0.6])
    assert placement.centroid(units["a"]) == pytest.approx((3.0, 1.25))


def test_rotated_unit(tmp_path):
    gds = write(tmp_path / "rotated.gds", [("a", 1, 0, 0, 1)])
    assert placement.centroid(placement.gates(gds)["a"]) == pytest.approx((-0.5, 1.0))


def test_spread_in_both_axes(tmp_path):
    gds = write(tmp_path / "apart.gds", [("a", 1, 0, 0, 0), ("b", 1, 0.3, 2, 0)])
    assert placement.spread(placement.gates(gds), ("a", "b")) == pytest.approx((0.3, 2.0))


def test_unnamed_instances_left_out(tmp_path):
    gds = write(tmp_path / "unnamed.gds", [("a", 1, 0, 0, 0), (None, 1, 40, 0, 0)])
    assert list(placement.gates(gds)) == ["a"]


# ----------------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------------
def test_no_named_devices(tmp_path):
    gds = write(tmp_path / "anonymous.gds", [(None, 1, 0, 0, 0)])
    with pytest.raises(placement.PlacementError, match="no named devices"):
        placement.gates(gds)


def test_two_top_cells(tmp_path):
    gds = write(tmp_path / "two_tops.gds", [("a", 1, 0, 0, 0)], tops=2)
    with pytest.raises(placement.PlacementError, match="one top cell"):
        placement.gates(gds)
    assert list(placement.gates(gds, "TOP")) == ["a"]


def test_unknown_cell(tmp_path):
    gds = write(tmp_path / "one.gds", [("a", 1, 0, 0, 0)])
    with pytest.raises(placement.PlacementError, match="no cell named NOCELL"):
        placement.gates(gds, "NOCELL")


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(placement.PlacementError, match="not a GDSII stream"):
        placement.gates(empty)


def test_device_not_drawn(tmp_path):
    gds = write(tmp_path / "one.gds", [("a", 1, 0, 0, 0)])
    with pytest.raises(placement.PlacementError, match="no device named b"):
        placement.spread(placement.gates(gds), ("a", "b"))
