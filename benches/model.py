#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    sensor model from block runs against the transistors
# ----------------------------------------------------------------------------
import argparse
import logging
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_ROOT))

from tempfreq.bench import corner, run_folder                           # noqa: E402
from tempfreq.measure import frequency, read_wrdata, rising_edges      # noqa: E402
from tempfreq.model import (block_terms, label, model_card, read_figures,  # noqa: E402
                            wire_capacitance, worst_error)
from tempfreq.model import frequency as equation_frequency              # noqa: E402
from tempfreq.sensor import deck_text                                   # noqa: E402
from tempfreq.spice import replace_temp, run_deck                       # noqa: E402
from tempfreq.trim import TEMPERATURES                                  # noqa: E402

BLOCKS = REPO_ROOT / "benches/model"
TOP    = REPO_ROOT / "circuits/tempfreq.spice"
SOURCE = REPO_ROOT / "model/tf_sensor.va"

CORE_FIGURES = ("charge_low_a", "charge_high_a", "discharge_high_a", "discharge_low_a", "bias_a",
                "top_switch_c", "bottom_switch_c")
CAP_FIGURES  = ("cfast_f", "cslow_f")
DIV_FIGURES  = ("high_v", "low_v")
COMP_FIGURES = ("fast_up_s", "fast_down_s", "slow_up_s", "slow_down_s")
MODEL_PERIODS = 20

log = logging.getLogger("model")


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
class Blocks:
    def __init__(self, header, netlist, work):
        self.header = header
        self.netlist = netlist
        self.work = work

    def run(self, name, temp, names, params=None):
        lines = [f"* {name} at {temp} C", replace_temp(self.header, temp).rstrip("\n"),
                 f".include {self.netlist}"]
        if params:
            lines.append(".param " + " ".join(f"{key}={value:.6e}" for key, value in params.items()))
        lines.append((BLOCKS / f"{name}.sp").read_text())
        folder = self.work / f"t_{label(temp)}" / name
        run_deck("\n".join(lines), folder, output="run.log")
        return read_figures((folder / "run.log").read_text(), names)

    def terms(self, temp, wire):
        core = self.run("core_currents", temp, CORE_FIGURES)
        div = self.run("div_taps", temp, DIV_FIGURES)
        drive = {"charge_a": core["charge_low_a"], "discharge_a": core["discharge_high_a"],
                 "cwire": wire}
        cap = self.run("cap_charge", temp, CAP_FIGURES, drive)
        ramps = {"charge_a": core["charge_high_a"], "discharge_a": core["discharge_low_a"],
                 "bias_a": core["bias_a"], **cap, **div}
        comp = self.run("comp_delays", temp, COMP_FIGURES, ramps)
        terms = block_terms(core, cap, div, comp)
        log.info("%4d C  %s", temp, "  ".join(f"{key} {value:.4e}" for key, value in terms.items()))
        return terms


# ----------------------------------------------------------------------------
# Model and transistor runs
# ----------------------------------------------------------------------------
def compile_model(work):
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not on PATH")
    target = work / "tf_sensor.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if not target.is_file():
        raise RuntimeError(f"openvaf wrote no {target}")
    return target


def transistor_frequency(header, netlist, temp, folder):
    body = (BLOCKS / "sensor_transistors.sp").read_text()
    run_deck(deck_text(temp, header, netlist, TOP, body), folder, output="run.log")
    return read_figures((folder / "run.log").read_text(), ("frequency_hz",))["frequency_hz"]


def model_frequency(header, card, osdi, temp, expected, vdd, folder):
    """Fast-speed frequency of the model's own waveform, 20 periods after enable."""
    step = 1 / (expected * 200)
    lines = [f"* tf_sensor model at {temp} C", replace_temp(header, temp).rstrip("\n"), card,
             f".csparam tstep={step:.6e}", f".csparam tstop={0.5e-6 + MODEL_PERIODS / expected:.6e}",
             (BLOCKS / "sensor_model.sp").read_text()]
    output = run_deck("\n".join(lines), folder, osdi_files=[osdi])
    time, value = read_wrdata(output)
    edges = rising_edges(time, value, vdd / 2)
    if len(edges) < MODEL_PERIODS - 2:
        raise RuntimeError(f"{folder}: {len(edges)} rising edges from the model")
    return frequency(time, value, vdd, 0.5e-6)


def run(args):
    work = run_folder("model")
    try:
        header, netlist, vdd = corner()
        log.info("process %s  vdd %g  corner temp %s (not used, the bench sweeps its own)",
                 os.environ.get("SIGNOFF_PROCESS"), vdd, os.environ.get("SIGNOFF_TEMP"))
        osdi = compile_model(work)
        wire = wire_capacitance(TOP)
        blocks = Blocks(header, netlist, work)

        # Transistors first, they take longest
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            sensors = {temp: pool.submit(transistor_frequency, header, netlist, temp,
                                         work / f"t_{label(temp)}" / "sensor")
                       for temp in TEMPERATURES}
            terms = {temp: pool.submit(blocks.terms, temp, wire) for temp in TEMPERATURES}
            try:
                transistors = {temp: future.result() for temp, future in sensors.items()}
                terms = {temp: future.result() for temp, future in terms.items()}
            except Exception:
                for future in list(sensors.values()) + list(terms.values()):
                    if hasattr(future, "cancel"):
                        future.cancel()
                raise

        # Model
        card = model_card(terms)
        (work / "parameters.spice").write_text(card)
        model = {}
        for temp in TEMPERATURES:
            expected = equation_frequency(terms[temp])
            model[temp] = model_frequency(header, card, osdi, temp, expected, vdd,
                                          work / f"t_{label(temp)}" / "model")
            log.info("%4d C  model %.6f MHz  equation %.6f MHz  transistors %.6f MHz", temp,
                     model[temp] / 1e6, expected / 1e6, transistors[temp] / 1e6)
        error, at = worst_error(model, transistors)
    except Exception:
        log.exception("model bench failed")
        return 1

    print(f"error_pct = {error:.4f}")
    print(f"error_temp_c = {at}")
    print(f"f_fast_mhz_27 = {model[27] / 1e6:.6f}")
    for temp in TEMPERATURES:
        print(f"f_model_mhz_{label(temp)} = {model[temp] / 1e6:.6f}")
        print(f"f_transistors_mhz_{label(temp)} = {transistors[temp] / 1e6:.6f}")
    for temp in (TEMPERATURES[0], TEMPERATURES[-1]):
        values = terms[temp]
        print(f"ic_ua_{label(temp)} = {values['ic'] * 1e6:.5f}")
        print(f"id_ua_{label(temp)} = {values['id'] * 1e6:.5f}")
        print(f"dv_mv_{label(temp)} = {values['dv'] * 1e3:.4f}")
        print(f"cf_pf_{label(temp)} = {values['cf'] * 1e12:.5f}")
        print(f"cs_pf_{label(temp)} = {values['cs'] * 1e12:.5f}")
        for term in ("tuf", "tdf", "tus", "tds"):
            print(f"{term}_ns_{label(temp)} = {values[term] * 1e9:.4f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Sensor model against the transistors")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at once")
    return run(parser.parse_args())


if __name__ == "__main__":
    sys.exit(main())
