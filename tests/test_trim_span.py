# ----------------------------------------------------------------------------
# test_trim_span.py    two-point trim with the span law
# ----------------------------------------------------------------------------
import json

import pytest

from tempfreq import calibrate
from tempfreq.trim import TEMPERATURES, TrimError, calibration_error, fit_curvature_minimax, trim_error

CURVATURE = -26.0
SPAN = (1.0, 0.85, 0.7, 0.5, 0.33, 0.15, 0.0)


def temperature(u, curvature=CURVATURE):
    return 125.0 - 165.0 * u + curvature * (u * u - u)


def codes_for(curvature=CURVATURE, low=2000.0, high=900.0):
    # c u^2 - (165 + c) u + 125 - T = 0, the root between 0 and 1
    found = []
    for target in TEMPERATURES:
        b, c = -(165.0 + curvature), 125.0 - target
        u = (-b - (b * b - 4 * curvature * c) ** 0.5) / (2 * curvature)
        found.append(high + u * (low - high))
    return found


def test_exact_law_trims_to_zero():
    codes = [900 + u * 1100 for u in SPAN]
    temps = [temperature(u) for u in SPAN]
    assert trim_error(codes, codes, CURVATURE, temperatures=temps, law="span") < 1e-9


def test_wrong_curvature_gives_its_bow_at_mid_span():
    codes = [900 + u * 1100 for u in SPAN]
    temps = [temperature(u) for u in SPAN]
    assert trim_error(codes, codes, CURVATURE + 1.0, temperatures=temps, law="span") == pytest.approx(0.25, rel=1e-9)
    assert trim_error(codes, codes, CURVATURE - 2.0, temperatures=temps, law="span") == pytest.approx(0.5, rel=1e-9)


def test_span_law_ignores_the_frequency_scale():
    codes = [900 + u * 1100 for u in SPAN]
    temps = [temperature(u) for u in SPAN]
    scaled = [3.0 * code for code in codes]
    assert trim_error(scaled, scaled, CURVATURE + 1.0, temperatures=temps, law="span") == pytest.approx(0.25, rel=1e-9)


def test_log_law_reads_the_same_codes_differently():
    codes = [900 + u * 1100 for u in SPAN]
    temps = [temperature(u) for u in SPAN]
    assert trim_error(codes, codes, CURVATURE, temperatures=temps, law="log") > 1.0


def test_span_law_refuses_a_slope_term_and_unknown_laws():
    codes = [900 + u * 1100 for u in SPAN]
    with pytest.raises(TrimError):
        trim_error(codes, codes, CURVATURE, 0.1, law="span")
    with pytest.raises(TrimError):
        trim_error(codes, codes, CURVATURE, law="cubic")


def test_minimax_fit_finds_the_curvature():
    corners = [[(t, code / (2**16 / 50e6)) for t, code in zip(TEMPERATURES, codes_for(low=low, high=high))]
               for low, high in ((2000.0, 900.0), (2600.0, 1300.0))]
    c0, c1 = fit_curvature_minimax(corners, slope_term=False, law="span")
    assert c1 == 0.0
    assert c0 == pytest.approx(CURVATURE, abs=0.05)
    assert calibration_error(corners, c0, c1, law="span") < 0.01


def test_calibration_records_the_law(tmp_path):
    data = tmp_path / "runs.csv"
    rows = ["corner,temp_c,f_hz"]
    for name, (low, high) in (("sf_1.20", (2000.0, 900.0)), ("fs_1.20", (2600.0, 1300.0))):
        rows += [f"{name},{t},{code / (2**16 / 50e6):.6e}" for t, code in zip(TEMPERATURES, codes_for(low=low, high=high))]
    data.write_text("\n".join(rows) + "\n")
    output = tmp_path / "curvature.json"
    assert calibrate.main([str(data), str(output), "--note", "test", "--constant", "--law", "span"]) == 0
    record = json.loads(output.read_text())
    assert record["law"] == "span"
    assert record["c0"] == pytest.approx(CURVATURE, abs=0.05)
