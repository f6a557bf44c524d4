# ----------------------------------------------------------------------------
# test_kitrules.py    LU.b and wide-metal spacing on small layouts
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "scripts" / "kit-rules"
LAYOUTS = Path(__file__).parent / "cases" / "kit_rule_layouts.py"

# Run the script with $PYTHON_EXE, the interpreter that has klayout, when set
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")


def run(*args):
    return subprocess.run([PYTHON, *map(str, args)], capture_output=True, text=True, timeout=120)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value if value == "none" else float(value)
    return values


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    probe = run("-c", "import klayout.db")
    assert probe.returncode == 0, f"{PYTHON} cannot import klayout.db: {probe.stderr.strip()}"

    folder = tmp_path_factory.mktemp("kit_rules")
    written = run(LAYOUTS, folder)
    assert written.returncode == 0, written.stderr
    return folder


def kit_rules(cases, name, *options):
    result = run(SCRIPT, cases / f"{name}.gds", *options)
    return result.returncode, figures(result.stdout)


# ----------------------------------------------------------------------------
# Measured figures
# ----------------------------------------------------------------------------
def test_clean_layout_passes(cases):
    code, values = kit_rules(cases, "clean")
    assert code == 0
    assert values["lu_b_max_um"] == pytest.approx(10.0, abs=0.01)
    assert values["metal1_wide_space_um"] == pytest.approx(0.22)
    for metal in ("metal2", "metal3", "metal4", "metal5"):
        assert values[f"{metal}_wide_space_um"] == pytest.approx(0.24)
    assert values["topmetal2_wide_space_um"] == pytest.approx(5.0)
    assert all(values[f"{metal}_wide_violations"] == 0 for metal in METALS)
    assert values["wide_space_violations"] == 0


def test_lu_b_far_corner(cases):
    code, values = kit_rules(cases, "lu_b_far")
    assert code == 1
    assert values["lu_b_max_um"] == pytest.approx(25.0, abs=0.1)
    assert values["wide_space_violations"] == 0


def test_lu_b_farthest_point_inside_active(cases):
    code, values = kit_rules(cases, "lu_b_ring")
    assert code == 0
    assert values["lu_b_max_um"] == pytest.approx(18.0, abs=0.01)


def test_metal1_wide_space(cases):
    code, values = kit_rules(cases, "metal1_close")
    assert code == 1
    assert values["lu_b_max_um"] == pytest.approx(10.0, abs=0.01)
    assert values["metal1_wide_space_um"] == pytest.approx(0.20)
    assert values["metal1_wide_violations"] == 1
    assert values["wide_space_violations"] == 1


def test_two_wide_lines_over_ten_microns(cases):
    code, values = kit_rules(cases, "wide10_close")
    assert code == 1
    for metal in ("metal2", "metal3", "metal4", "metal5"):
        assert values[f"{metal}_wide_space_um"] == pytest.approx(0.5)
        assert values[f"{metal}_wide_violations"] == 1
    assert values["wide_space_violations"] == 4


def test_width_and_run_at_the_limit(cases):
    code, values = kit_rules(cases, "not_wide")
    assert code == 0
    assert values["metal2_wide_shapes"] == 0
    assert values["metal2_wide_space_um"] == "none"
    assert values["metal3_wide_space_um"] == pytest.approx(0.24)
    assert values["metal4_wide_shapes"] == 1
    assert values["metal4_wide_space_um"] == "none"
    assert values["wide_space_violations"] == 0


def test_wide_line_on_either_side(cases):
    code, values = kit_rules(cases, "both_orders")
    assert code == 1
    assert values["metal1_wide_space_um"] == pytest.approx(0.20)
    assert values["metal1_wide_violations"] == 2


def test_named_top_cell(cases):
    code, values = kit_rules(cases, "two_tops", "--cell", "TOP")
    assert code == 0
    assert values["lu_b_max_um"] == pytest.approx(10.0, abs=0.01)


# ----------------------------------------------------------------------------
# Checks that cannot run
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, options", [
    ("missing", ()),
    ("garbled", ()),
    ("truncated", ()),
    ("two_tops", ()),
    ("clean", ("--cell", "NOCELL")),
    ("no_n_active", ()),
    ("no_tie", ()),
])
def test_cannot_run(cases, name, options):
    result = run(SCRIPT, cases / f"{name}.gds", *options)
    assert result.returncode == 2
    assert result.stderr.startswith("kit-rules: ")
    assert result.stdout == ""
