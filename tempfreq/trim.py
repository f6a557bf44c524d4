# ----------------------------------------------------------------------------
# trim.py    two-point trim and curvature calibration
# ----------------------------------------------------------------------------
import itertools
import math

import numpy as np
from scipy.optimize import minimize

from .measure import window_seconds

TEMPERATURES = (-40, -20, 0, 27, 50, 85, 125)
TRIM_LOW     = 0
TRIM_HIGH    = 6

# Trim laws: "log" takes x = ln(code) with a constant curvature c; "span"
# takes x = code, and c0 is the curvature over the span between the two trim
# codes, so c = c0 / (x_low - x_high)^2 and the law does not depend on the
# part's frequency scale.
LAWS = ("log", "span")


class TrimError(ValueError):
    pass


def log_code(code):
    if code < 1:
        raise TrimError(f"code {code} is below 1")
    return math.log(code)


def law_x(code, law):
    if law == "log":
        return log_code(code)
    if law == "span":
        if code < 1:
            raise TrimError(f"code {code} is below 1")
        return float(code)
    raise TrimError(f"unknown trim law {law!r}")


# ----------------------------------------------------------------------------
# Two-point trim
# ----------------------------------------------------------------------------
def solve_trim(code_low, code_high, c0, c1=0.0, t_low=-40.0, t_high=125.0, law="log"):
    """Offset, slope and curvature of T = a + b x + c x^2 with c = c0 + c1 b."""
    x1, x2 = law_x(code_low, law), law_x(code_high, law)
    if x1 == x2:
        raise TrimError(f"equal codes {code_low} at both trim points")
    if law == "span":
        if c1:
            raise TrimError("the span law has a constant curvature, c1 must be 0")
        c0 = c0 / (x1 - x2) ** 2

    # b = D - c (x1 + x2), solved together with c = c0 + c1 b
    slope = (t_high - t_low) / (x2 - x1)
    total = x1 + x2
    denominator = 1 + c1 * total
    if abs(denominator) < 1e-12:
        raise TrimError("curvature law makes the slope singular")
    b = (slope - c0 * total) / denominator
    c = c0 + c1 * b
    a = t_low - b * x1 - c * x1**2
    return a, b, c


def estimate(code, a, b, c, law="log"):
    x = law_x(code, law)
    return a + b * x + c * x**2


def worst(errors):
    return max(abs(error) for error in errors)


def trim_error(floor_codes, ceiling_codes, c0, c1=0.0, temperatures=TEMPERATURES, law="log"):
    """Worst |T_estimated - T_true| over every floor and ceiling pick of the codes."""
    if not len(floor_codes) == len(ceiling_codes) == len(temperatures):
        raise TrimError("need one floor and one ceiling code per temperature")

    errors = []
    for codes in itertools.product(*zip(floor_codes, ceiling_codes)):
        a, b, c = solve_trim(codes[TRIM_LOW], codes[TRIM_HIGH], c0, c1,
                             temperatures[TRIM_LOW], temperatures[TRIM_HIGH], law)
        errors.append(worst(estimate(code, a, b, c, law) - t for code, t in zip(codes, temperatures)))
    return worst(errors)


# ----------------------------------------------------------------------------
# Curvature calibration
# ----------------------------------------------------------------------------
def fit_corner(points, bits=16):
    """Least-squares slope and curvature of one corner from unquantised (T, f) points."""
    temps = np.array([t for t, _ in points], dtype=float)
    x = np.log(np.array([f for _, f in points], dtype=float) * window_seconds(bits))
    if len(temps) < 3:
        raise TrimError(f"{len(temps)} points, need 3 for a quadratic")
    c, b, _ = np.polyfit(x, temps, 2)
    return b, c


def fit_curvature(corners, bits=16):
    """c0 and c1 of the line c = c0 + c1 b through the fitted corners."""
    pairs = [fit_corner(points, bits) for points in corners]
    if not pairs:
        raise TrimError("no calibration corners")
    if len(pairs) == 1:
        return pairs[0][1], 0.0

    slopes = np.array([b for b, _ in pairs])
    curvatures = np.array([c for _, c in pairs])
    if np.ptp(slopes) == 0:
        raise TrimError("calibration corners share one slope, so c1 is undefined")
    c1, c0 = np.polyfit(slopes, curvatures, 1)
    return c0, c1


def calibration_error(corners, c0, c1, bits=16, law="log"):
    """Worst two-point trim error over calibration corners, on unquantised codes."""
    errors = []
    for points in corners:
        codes = [f * window_seconds(bits) for _, f in points]
        temps = [t for t, _ in points]
        errors.append(trim_error(codes, codes, c0, c1, temps, law))
    return worst(errors)


def fit_curvature_minimax(corners, bits=16, slope_term=True, law="log"):
    """c0 and c1 that minimise the worst trim error over the calibration corners.

    The least-squares line through each corner's own curvature is the start
    point. The trim row is judged on its worst error, so the line is then moved
    to minimise that worst error directly. Without the slope term c1 stays 0.
    """
    corners = [list(points) for points in corners]
    if law == "span" and slope_term:
        raise TrimError("the span law is fitted with a constant curvature")
    start = fit_curvature(corners, bits)

    def cost(parameters):
        c0, c1 = (parameters[0], parameters[1]) if slope_term else (parameters[0], 0.0)
        try:
            return calibration_error(corners, c0, c1, bits, law)
        except TrimError:
            return math.inf

    # Coarse grid around the start point, then a simplex from the best node
    if slope_term:
        grid = [(start[0] + d0, start[1] + d1)
                for d0 in np.linspace(-20, 20, 41) for d1 in np.linspace(-0.2, 0.2, 41)]
    else:
        grid = [(c0,) for c0 in np.linspace(-40, 40, 801)]
    best = min(grid, key=cost)
    result = minimize(cost, best, method="Nelder-Mead",
                      options={"xatol": 1e-4, "fatol": 1e-4, "maxiter": 4000})
    return (float(result.x[0]), float(result.x[1])) if slope_term else (float(result.x[0]), 0.0)
