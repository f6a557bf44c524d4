# ----------------------------------------------------------------------------
# test_layout_centroid.py    common centroids of the drawn core
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tempfreq import placement

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "tf_core.py"

# Run the layout script with $PYTHON_EXE, the interpreter that has klayout, when set
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

TOLERANCE_UM = 0.05

GROUPS = {
    "mirror":   ("xmp1", "xmp2", "xmp3", "xmp4"),
    "cascodes": ("xmc1", "xmc2", "xmc3", "xmc4"),
    "pair":     ("xm1", "xm1b", "xm2"),
    "loop":     ("xmr",),
    "sinks":    ("xne", "xns", "xnb", "xmb"),
}

MIRROR_ROW     = ["xmp1", "xmp2", "xmp3", "xmp4", "xmpb", "xmp4", "xmp3", "xmp2", "xmp1"]
MIRROR_SHIFTED = ["xmp3", "xmp3", "xmp4", "xmp4", "xmpb", "xmp1", "xmp1", "xmp2", "xmp2"]
SINKS_ROW      = ["xmb", "xns", "xmb", "xnb", "xne", "xne", "xnb", "xmb", "xns", "xmb"]
SINKS_SHIFTED  = ["xmb", "xmb", "xmb", "xmb", "xns", "xnb", "xne", "xne", "xnb", "xns"]


@pytest.fixture(scope="session")
def core(tmp_path_factory):
    gds = tmp_path_factory.mktemp("tf_core") / "tf_core.gds"
    result = subprocess.run([PYTHON, str(SCRIPT), str(gds)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return gds


def relabelled(source, target, names, row=MIRROR_ROW):
    """Copy of source with the units of one row renamed, left to right."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    units = sorted((instance for instance in top.each_inst()
                    if instance.property(placement.NAME_KEY) in set(row)),
                   key=lambda instance: instance.dcplx_trans.disp.x)
    assert [unit.property(placement.NAME_KEY) for unit in units] == row
    for unit, name in zip(units, names):
        unit.set_property(placement.NAME_KEY, name)
    layout.write(str(target))
    return target


# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("group", sorted(GROUPS))
def test_group_shares_centroid(core, group):
    spread_x, spread_y = placement.spread(placement.gates(core), GROUPS[group])
    assert spread_x <= TOLERANCE_UM
    assert spread_y <= TOLERANCE_UM


def test_relabelled_copy_passes(core, tmp_path):
    copy = relabelled(core, tmp_path / "same.gds", MIRROR_ROW)
    spread_x, spread_y = placement.spread(placement.gates(copy), GROUPS["mirror"])
    assert spread_x <= TOLERANCE_UM and spread_y <= TOLERANCE_UM


# ----------------------------------------------------------------------------
# Cases that must fail
# ----------------------------------------------------------------------------
def test_shifted_mirror_fails(core, tmp_path):
    shifted = relabelled(core, tmp_path / "shifted.gds", MIRROR_SHIFTED)
    spread_x, _ = placement.spread(placement.gates(shifted), GROUPS["mirror"])
    assert spread_x > TOLERANCE_UM


def test_shifted_sinks_fail(core, tmp_path):
    shifted = relabelled(core, tmp_path / "sinks.gds", SINKS_SHIFTED, SINKS_ROW)
    spread_x, _ = placement.spread(placement.gates(shifted), GROUPS["sinks"])
    assert spread_x > TOLERANCE_UM


def test_missing_gds(tmp_path):
    with pytest.raises(placement.PlacementError, match="no such file"):
        placement.gates(tmp_path / "tf_core.gds")


def test_truncated_gds(core, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(core.read_bytes()[: core.stat().st_size // 2])
    with pytest.raises(placement.PlacementError, match="unreadable GDS"):
        placement.gates(truncated)


def test_text_instead_of_gds():
    with pytest.raises(placement.PlacementError, match="not a GDSII stream"):
        placement.gates(ROOT / "tests" / "cases" / "garbled.txt")


def test_group_device_missing(core, tmp_path):
    renamed = relabelled(core, tmp_path / "renamed.gds", [name.replace("xmp1", "xmpx") for name in MIRROR_ROW])
    with pytest.raises(placement.PlacementError, match="xmp1"):
        placement.spread(placement.gates(renamed), GROUPS["mirror"])
