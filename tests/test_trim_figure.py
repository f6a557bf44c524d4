# ----------------------------------------------------------------------------
# test_trim_figure.py    trim bench figure on known frequencies
# ----------------------------------------------------------------------------
import importlib.util

import pytest

from conftest import CASES
from tempfreq.spice import REPO_ROOT


def trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", REPO_ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def known_frequencies():
    rows = [line.split() for line in (CASES / "trim_known.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    return [float(frequency) for _, frequency in rows]


# Straight-line codes: the trim through 1000 and 2650 counts reads the 27 C
# code 1675 as 27.5 C, so the error is 0.5 C with no curvature.
def test_offset_code_without_curvature():
    figure = trim_bench().trim_figure(known_frequencies(), {"c0": 0.0, "c1": 0.0, "law": "span"})
    assert figure == pytest.approx(0.5, rel=1e-6)


# With span curvature c0 the estimate departs from the chord by
# -c0 u (1 - u), u = (code - 1000) / 1650: at 27 C, 0.5 + 4 (675/1650)(975/1650).
def test_curvature_adds_to_the_offset():
    figure = trim_bench().trim_figure(known_frequencies(), {"c0": -4.0, "c1": 0.0, "law": "span"})
    assert figure == pytest.approx(0.5 + 4 * (675 / 1650) * (975 / 1650), rel=1e-6)


# The opposite curvature takes the offset away at 27 C, and 50 C is worst.
def test_curvature_sign_changes_the_answer():
    figure = trim_bench().trim_figure(known_frequencies(), {"c0": 4.0, "c1": 0.0, "law": "span"})
    assert figure == pytest.approx(4 * (900 / 1650) * (750 / 1650), rel=1e-6)


def test_wrong_count_of_frequencies_fails():
    with pytest.raises(ValueError):
        trim_bench().trim_figure(known_frequencies()[:-1], {"c0": 0.0, "c1": 0.0, "law": "span"})
