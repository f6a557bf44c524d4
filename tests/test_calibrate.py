# ----------------------------------------------------------------------------
# test_calibrate.py    curvature calibration command
# ----------------------------------------------------------------------------
import json

import pytest

from conftest import CASES
from tempfreq import calibrate

DATA = CASES / "synthetic_calibration.csv"


def test_constant_fit_on_chosen_corners(tmp_path):
    output = tmp_path / "curvature.json"
    names = sorted(calibrate.read_corners(DATA))
    assert calibrate.main([str(DATA), str(output), "--note", "test", "--constant", "--only", names[0]]) == 0
    record = json.loads(output.read_text())
    assert record["c1"] == 0.0
    assert record["fitted"] == [names[0]]
    assert 0 < record["worst_c"] < 1


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="no corner nokit"):
        calibrate.main([str(DATA), str(tmp_path / "c.json"), "--note", "test", "--only", "nokit"])


def test_garbled_data_fails(tmp_path):
    with pytest.raises(ValueError):
        calibrate.main([str(CASES / "garbled.txt"), str(tmp_path / "c.json"), "--note", "test"])
