# ----------------------------------------------------------------------------
# test_ramps.py    ramp design run: decks and the list of misses
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "design"))
import ramps    # noqa: E402


def case(kind="core", ramp=1000):
    return ramps.Case(kind, "schematic", "ss", "1.08", "0", ramp)


def test_core_deck_takes_the_ramp_and_the_corner():
    deck = ramps.core_deck(case(ramp=5000))
    assert ".param    tramp = 5000u" in deck
    assert "mos_ss" in deck and "res_wcs" in deck and ".temp 0" in deck and "vdd=1.08" in deck
    assert deck.count("tempfreq.spice") == 1


def test_macro_deck_ends_the_event_at_the_ramp():
    deck = ramps.macro_deck(case("macro", 50))
    assert ".csparam tevent = 5.000000e-05" in deck and "wrdata out.txt v(vdd) v(out)" in deck


def test_misses_list_late_missing_and_broken_runs():
    runs = {case(ramp=1): {"value": 3.0}, case(ramp=5): {"value": 20.5},
            case(ramp=50): {"value": None}, case(ramp=500): {"failure": "no t10_us line"}}
    lost = "\n".join(ramps.misses(runs))
    assert "_1us" not in lost
    assert "_5us: 20.50" in lost and "_50us: none" in lost and "_500us: no t10_us line" in lost


def test_cycle_deck_returns_after_the_off_time():
    deck = ramps.core_deck(ramps.Case("cycle", "schematic", "ss", "1.08", "-40", 300))
    assert "cycle_core:" in deck and ".param    tramp = 300u" in deck and "toff = 1m" in deck
    assert "{tback + tramp} {vdd}" in deck


def test_cycle_cases_cover_the_cold_end_only():
    found = ramps.cases(["schematic"], ["cycle"])
    assert {case.temp for case in found} == {"-40", "-20"}
    assert len(found) == len(ramps.CYCLE_CORNERS) * len(ramps.CYCLE_TEMPS) * len(ramps.CYCLE_RAMPS)
