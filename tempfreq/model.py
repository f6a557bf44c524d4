# ----------------------------------------------------------------------------
# model.py    sensor model parameters from block runs
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

from .trim import TEMPERATURES

TERMS = ("ic", "id", "dv", "cf", "cs", "tuf", "tdf", "tus", "tds")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ModelError(ValueError):
    pass


def label(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
def read_figures(text, names):
    """The named 'name = number' lines of a bench log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise ModelError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{name}: not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name}: {word}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"missing {', '.join(missing)}")
    return found


def wire_capacitance(top):
    """Estimated wiring on vc in a top-level netlist, farads."""
    total = 0.0
    for line in Path(top).read_text().splitlines():
        words = line.split()
        if len(words) != 4 or not words[0].lower().startswith("c") or words[1] != "vc":
            continue
        value = words[3].lower()
        scale = {"f": 1e-15, "p": 1e-12}.get(value[-1:])
        try:
            total += float(value[:-1]) * scale
        except (TypeError, ValueError):
            raise ModelError(f"{top}: unreadable capacitor '{line.strip()}'") from None
    if total <= 0:
        raise ModelError(f"{top}: no wiring capacitor on vc")
    return total


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------
def harmonic(first, second):
    """Mean current over a linear ramp between two held levels, 1/I averaged."""
    if first <= 0 or second <= 0:
        raise ModelError(f"currents {first:g} and {second:g} A must both be positive")
    return 2 / (1 / first + 1 / second)


def loop_delay(comparator, switch_charge, approach, leave):
    """A threshold's share of the period, as the circuit counts it.

    While the comparator decides, vc runs on past the threshold at the
    approaching current, and the leaving current has to bring it back, so
    the comparator delay counts (1 + approach/leave) times. The core's
    switching charge, delivered in the old direction after the switch, is
    taken back by the leaving current as well.
    """
    return comparator * (1 + approach / leave) + switch_charge / leave


def block_terms(core, cap, div, comp):
    """The model's terms at one temperature from the four block runs."""
    for name in ("charge_low_a", "charge_high_a", "discharge_high_a", "discharge_low_a"):
        if core[name] <= 0:
            raise ModelError(f"{name} {core[name]:g} A is not positive")
    charge = harmonic(core["charge_low_a"], core["charge_high_a"])
    discharge = harmonic(core["discharge_high_a"], core["discharge_low_a"])
    swing = div["high_v"] - div["low_v"]
    if swing <= 0:
        raise ModelError(f"threshold difference {swing:g} V is not positive")
    for name in ("cfast_f", "cslow_f"):
        if cap[name] <= 0:
            raise ModelError(f"{name} {cap[name]:g} F is not positive")

    # Top threshold: charge approaches, discharge leaves; bottom the other way
    top = (core["top_switch_c"], core["charge_high_a"], core["discharge_high_a"])
    bottom = (core["bottom_switch_c"], core["discharge_low_a"], core["charge_low_a"])
    return {"ic": charge, "id": discharge, "dv": swing, "cf": cap["cfast_f"], "cs": cap["cslow_f"],
            "tuf": loop_delay(comp["fast_up_s"], *top), "tdf": loop_delay(comp["fast_down_s"], *bottom),
            "tus": loop_delay(comp["slow_up_s"], *top), "tds": loop_delay(comp["slow_down_s"], *bottom)}


def frequency(terms, slow=False):
    """The period equation, f = 1 / (C dV/Ic + C dV/Id + td_up + td_dn)."""
    c = terms["cs"] if slow else terms["cf"]
    up = terms["tus"] if slow else terms["tuf"]
    down = terms["tds"] if slow else terms["tdf"]
    period = c * terms["dv"] / terms["ic"] + c * terms["dv"] / terms["id"] + up + down
    if period <= 0:
        raise ModelError(f"period {period:g} s is not positive")
    return 1 / period


def model_card(terms_by_temp, name="tfs"):
    """A .model line for tf_sensor holding every term at every temperature."""
    missing = [temp for temp in TEMPERATURES if temp not in terms_by_temp]
    if missing:
        raise ModelError(f"no terms at {missing} C")
    words = []
    for term in TERMS:
        for temp in TEMPERATURES:
            words.append(f"{term}_{label(temp)}={terms_by_temp[temp][term]:.6e}")
    lines = [f".model {name} tf_sensor"]
    for start in range(0, len(words), 4):
        lines.append("+ " + " ".join(words[start:start + 4]))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------
def worst_error(model, transistors):
    """Worst |f_model / f_transistors - 1| in percent, and its temperature."""
    if set(model) != set(transistors) or not model:
        raise ModelError(f"model at {sorted(model)} C, transistors at {sorted(transistors)} C")
    worst = None
    for temp in model:
        if transistors[temp] <= 0:
            raise ModelError(f"transistor frequency {transistors[temp]:g} Hz at {temp} C")
        error = abs(model[temp] / transistors[temp] - 1) * 100
        if worst is None or error > worst[0]:
            worst = (error, temp)
    return worst
