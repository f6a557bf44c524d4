# ----------------------------------------------------------------------------
# test_model.py    model terms from block runs
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES
from tempfreq.model import (TERMS, ModelError, block_terms, frequency, harmonic, loop_delay,
                            model_card, read_figures, wire_capacitance, worst_error)
from tempfreq.trim import TEMPERATURES

CORE = {"charge_low_a": 2e-6, "charge_high_a": 1.8e-6, "discharge_high_a": 1.2e-6,
        "discharge_low_a": 1e-6, "bias_a": 2.3e-6, "top_switch_c": 30e-15, "bottom_switch_c": 12e-15}
CAP  = {"cfast_f": 3.3e-12, "cslow_f": 13.2e-12}
DIV  = {"high_v": 0.30, "low_v": 0.15}
COMP = {"fast_up_s": 9e-9, "fast_down_s": 5e-9, "slow_up_s": 16e-9, "slow_down_s": 1e-9}


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
def test_figures_read_from_log():
    names = ("charge_low_a", "top_switch_c")
    figures = read_figures((CASES / "model_core.log").read_text(), names)
    assert figures == {"charge_low_a": pytest.approx(2.20474e-6), "top_switch_c": pytest.approx(3.0865e-14)}


def test_missing_figure_fails():
    with pytest.raises(ModelError, match="bias_b"):
        read_figures((CASES / "model_core.log").read_text(), ("bias_a", "bias_b"))


def test_garbled_or_doubled_figure_fails():
    with pytest.raises(ModelError):
        read_figures("bias_a = 2.3E-06x\n", ("bias_a",))
    with pytest.raises(ModelError):
        read_figures("bias_a = nan\n", ("bias_a",))
    with pytest.raises(ModelError):
        read_figures("bias_a = 1\nbias_a = 2\n", ("bias_a",))
    with pytest.raises(ModelError):
        read_figures("", ("bias_a",))


def test_wire_capacitance_on_vc_only():
    assert wire_capacitance(CASES / "model_top.spice") == pytest.approx(520e-15)
    with pytest.raises(ModelError):
        wire_capacitance(CASES / "model_top_garbled.spice")
    with pytest.raises(ModelError):
        wire_capacitance(CASES / "empty.txt")
    with pytest.raises(FileNotFoundError):
        wire_capacitance(CASES / "no_such_top.spice")


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------
def test_harmonic_mean():
    assert harmonic(1e-6, 3e-6) == pytest.approx(1.5e-6)
    assert harmonic(3e-6, 1e-6) == pytest.approx(1.5e-6)
    with pytest.raises(ModelError):
        harmonic(-1e-6, 1e-6)


def test_loop_delay_known_answer():
    # 10 ns counted 1 + 2/1 times, plus 10 fC taken back at 1 uA
    assert loop_delay(10e-9, 10e-15, 2e-6, 1e-6) == pytest.approx(40e-9)
    assert loop_delay(10e-9, 10e-15, 1e-6, 2e-6) == pytest.approx(20e-9)


def test_block_terms_pick_each_threshold_currents():
    terms = block_terms(CORE, CAP, DIV, COMP)
    assert set(terms) == set(TERMS)
    assert terms["ic"] == pytest.approx(2 / (1 / 2e-6 + 1 / 1.8e-6))
    assert terms["id"] == pytest.approx(2 / (1 / 1.2e-6 + 1 / 1e-6))
    assert terms["dv"] == pytest.approx(0.15)
    # Top: 9 ns x (1 + 1.8/1.2) + 30 fC / 1.2 uA; bottom: 5 ns x (1 + 1/2) + 12 fC / 2 uA
    assert terms["tuf"] == pytest.approx(9e-9 * 2.5 + 25e-9)
    assert terms["tdf"] == pytest.approx(5e-9 * 1.5 + 6e-9)
    assert terms["tus"] == pytest.approx(16e-9 * 2.5 + 25e-9)
    assert terms["tds"] == pytest.approx(1e-9 * 1.5 + 6e-9)


def test_block_terms_refuse_reversed_thresholds_and_currents():
    with pytest.raises(ModelError):
        block_terms(CORE, CAP, {"high_v": 0.15, "low_v": 0.30}, COMP)
    with pytest.raises(ModelError):
        block_terms({**CORE, "discharge_low_a": -1e-6}, CAP, DIV, COMP)
    with pytest.raises(ModelError):
        block_terms(CORE, {**CAP, "cslow_f": 0.0}, DIV, COMP)


def test_period_equation():
    terms = {"ic": 2e-6, "id": 1e-6, "dv": 0.15, "cf": 3.3e-12, "cs": 13.2e-12,
             "tuf": 10e-9, "tdf": 5e-9, "tus": 20e-9, "tds": 7e-9}
    assert frequency(terms) == pytest.approx(1 / (247.5e-9 + 495e-9 + 15e-9))
    assert frequency(terms, slow=True) == pytest.approx(1 / (990e-9 + 1980e-9 + 27e-9))


def test_model_card_holds_every_term():
    terms = {temp: {term: (index + 1) * 1e-6 for index, term in enumerate(TERMS)}
             for temp in TEMPERATURES}
    terms[-40]["ic"] = 4.5e-6
    card = model_card(terms)
    assert card.startswith(".model tfs tf_sensor")
    assert card.count("=") == len(TERMS) * len(TEMPERATURES)
    assert "ic_m40=4.500000e-06" in card
    assert "tds_125=9.000000e-06" in card
    del terms[85]
    with pytest.raises(ModelError, match="85"):
        model_card(terms)


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------
def test_worst_error_in_both_orders():
    model = {-40: 1.00e6, 125: 0.95e6}
    transistors = {-40: 1.02e6, 125: 1.00e6}
    assert worst_error(model, transistors) == (pytest.approx(5.0), 125)
    model = {-40: 0.95e6, 125: 1.00e6}
    transistors = {-40: 1.00e6, 125: 1.02e6}
    assert worst_error(model, transistors) == (pytest.approx(5.0), -40)


def test_worst_error_needs_the_same_temperatures():
    with pytest.raises(ModelError):
        worst_error({27: 1e6}, {27: 1e6, 85: 1e6})
    with pytest.raises(ModelError):
        worst_error({}, {})
    with pytest.raises(ModelError):
        worst_error({27: 1e6}, {27: 0.0})
