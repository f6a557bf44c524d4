# ----------------------------------------------------------------------------
# test_trim.py    two-point trim and curvature fit
# ----------------------------------------------------------------------------
import math

import pytest

from tempfreq.measure import window_seconds
from tempfreq.trim import (TEMPERATURES, calibration_error, fit_curvature, fit_curvature_minimax,
                           solve_trim, trim_error, worst)

# Known law T = a + b x + c x^2, x = ln(code)
A, B, C = 589.3, -80.0, 1.0


def law_code(t, a=A, b=B, c=C):
    """Unquantised code of the law at t, from the root on the falling branch."""
    return math.exp((-b - math.sqrt(b * b - 4 * c * (a - t))) / (2 * c))


def law_codes(a=A, b=B, c=C):
    return [law_code(t, a, b, c) for t in TEMPERATURES]


def test_trim_recovers_law():
    codes = law_codes()
    assert solve_trim(codes[0], codes[-1], C) == pytest.approx((A, B, C))
    assert trim_error(codes, codes, C) < 1e-9


def test_trim_error_grows_with_wrong_curvature():
    # A curvature off by e leaves e (x - x1)(x - x2), here largest at 50 C
    codes = law_codes()
    assert trim_error(codes, codes, C + 0.5) == pytest.approx(0.7992, rel=1e-3)
    assert trim_error(codes, codes, C - 0.5) == pytest.approx(0.7992, rel=1e-3)


@pytest.mark.parametrize("end, expected", [(0, 1.7713), (6, 1.5116)])
def test_trim_takes_the_end_codes(end, expected):
    # One end's code is the law's code 2 C higher. The trim passes through it
    # and tilts the line, so the error is largest at the neighbouring point. A
    # trim at -20 or 85 C in place of an end gives 1.44 to 2 C.
    codes = law_codes()
    codes[end] = law_code(TEMPERATURES[end] + 2)
    assert trim_error(codes, codes, C) == pytest.approx(expected, rel=1e-3)


def test_curvature_follows_slope():
    codes = law_codes()
    c1 = 0.01
    assert solve_trim(codes[0], codes[-1], C - c1 * B, c1) == pytest.approx((A, B, C))


def test_worst_pick_in_both_orders():
    assert worst([0.2, -1.5]) == 1.5
    assert worst([-1.5, 0.2]) == 1.5


def test_floor_and_ceiling_codes_are_both_tried():
    exact = law_codes()
    floors = [math.floor(code) for code in exact]
    ceilings = [math.ceil(code) for code in exact]
    both = trim_error(floors, ceilings, C)
    assert both == trim_error(ceilings, floors, C)
    assert both > max(trim_error(floors, floors, C), trim_error(ceilings, ceilings, C))


def test_fit_curvature_line():
    bits = 16
    pairs = [(-80.0, 1.0), (-60.0, 1.4)]
    corners = []
    for b, c in pairs:
        a = 125 - b * 6.3 - c * 6.3**2
        codes = law_codes(a, b, c)
        corners.append([(t, code / window_seconds(bits)) for t, code in zip(TEMPERATURES, codes)])

    assert fit_curvature(corners, bits) == pytest.approx((2.6, 0.02))
    assert fit_curvature(corners[:1], bits) == pytest.approx((1.0, 0.0))


def law_corner(b, c, bits=16):
    a = 125 - b * 6.3 - c * 6.3**2
    return [(t, code / window_seconds(bits)) for t, code in zip(TEMPERATURES, law_codes(a, b, c))]


def test_minimax_fit_recovers_line():
    corners = [law_corner(-80.0, 1.0), law_corner(-60.0, 1.4)]
    c0, c1 = fit_curvature_minimax(corners)
    assert calibration_error(corners, c0, c1) < 0.01
    assert (c0, c1) == pytest.approx((2.6, 0.02), abs=0.05)


def test_minimax_fit_beats_least_squares_on_worst_error():
    corners = [law_corner(-80.0, 1.0), law_corner(-70.0, 1.1), law_corner(-60.0, 1.6)]
    least = calibration_error(corners, *fit_curvature(corners))
    minimax = calibration_error(corners, *fit_curvature_minimax(corners))
    assert minimax < least


def test_calibration_error_picks_the_worst_corner_in_both_orders():
    good, bad = law_corner(-80.0, 1.0), law_corner(-80.0, 1.5)
    assert calibration_error([good, bad], 1.0, 0.0) == calibration_error([bad, good], 1.0, 0.0) > 0.5


def test_constant_fit_keeps_slope_term_at_zero():
    corners = [law_corner(-80.0, 1.2), law_corner(-60.0, 1.2)]
    c0, c1 = fit_curvature_minimax(corners, slope_term=False)
    assert c1 == 0.0
    assert c0 == pytest.approx(1.2, abs=0.01)
