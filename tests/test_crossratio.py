# ----------------------------------------------------------------------------
# test_crossratio.py    corner headers of the passive crossings
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from crossratio import CROSSINGS, crossing_header, deck_text    # noqa: E402

HEADER = (CASES / "corner_header.spice").read_text()


def test_crossing_takes_its_models_supply_and_temperature():
    text = crossing_header(HEADER, "sf", 1.32, -40, "bcs")
    assert ".lib /kit/models/cornerMOSlv.lib mos_sf" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_sf" in text
    assert ".lib /kit/models/cornerRES.lib res_bcs" in text
    assert ".lib /kit/models/cornerCAP.lib cap_bcs" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in text
    assert ".lib /kit/models/cornerHBT.lib hbt_typ" in text
    assert ".temp -40\n" in text and ".param vdd=1.32\n" in text
    assert "mos_tt" not in text and "typ\n.lib /kit/models/cornerCAP" not in text
    assert ".param vref=0.6" in text and "seed=1" in text


def test_mismatch_libraries_keep_their_suffix():
    header = HEADER.replace("mos_tt", "mos_tt_mismatch").replace("cap_typ", "cap_typ_mismatch")
    text = crossing_header(header, "ss", 1.08, 125, "wcs")
    assert "cornerMOSlv.lib mos_ss_mismatch" in text and "cornerCAP.lib cap_wcs_mismatch" in text


@pytest.mark.parametrize("line", [".temp 27", ".param vdd=1.2", "cornerCAP.lib cap_typ"])
def test_header_without_a_line_to_replace_fails(line):
    header = "\n".join(row for row in HEADER.splitlines() if line not in row)
    with pytest.raises(RuntimeError):
        crossing_header(header, "tt", 1.32, -40, "bcs")


def test_crossings_are_the_four_of_the_row():
    assert set(CROSSINGS) == {("tt", 1.32, -40, "bcs"), ("sf", 1.32, -40, "bcs"),
                              ("ss", 1.08, 125, "wcs"), ("fs", 1.08, 125, "wcs")}


def test_deck_holds_the_ratio_body_without_a_second_top_level():
    deck = deck_text(HEADER, "/tmp/cells.spice", "ratio: title\n.include circuits/tempfreq.spice\nbody line\n")
    assert deck.count("tempfreq.spice") == 1 and "body line" in deck and "ratio: title" not in deck
