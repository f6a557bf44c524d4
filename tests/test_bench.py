# ----------------------------------------------------------------------------
# test_bench.py    trim bench on the stand-in ring
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

from conftest import CASES
from tempfreq.spice import REPO_ROOT, pdk_root

RESULT_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def run_bench(tmp_path, body):
    models = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n"
                      f".lib {models}/cornerRES.lib res_typ\n"
                      f".lib {models}/cornerCAP.lib cap_typ\n"
                      ".option seed=1\n.temp 27\n.param vdd=1.2\n.param vref=0.6\n")
    netlist = tmp_path / "blocks.spice"
    netlist.write_text("* no blocks\n")

    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "work"), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2",
                       SIGNOFF_SEED="1", SIGNOFF_PROCESS="tt")
    command = [sys.executable, "benches/trim.py", "--body", str(body),
               "--top", str(CASES / "ring_top.spice")]
    return subprocess.run(command, cwd=REPO_ROOT, env=environment, capture_output=True, text=True)


def test_bench_prints_results(tmp_path):
    result = run_bench(tmp_path, CASES / "ring_tb.sp")
    assert result.returncode == 0, (tmp_path / "work/trim.log").read_text()

    values = dict(RESULT_LINE.match(line).groups() for line in result.stdout.splitlines())
    assert sorted(values) == sorted(["error_c", "f_mhz_m40", "f_mhz_m20", "f_mhz_0", "f_mhz_27",
                                     "f_mhz_50", "f_mhz_85", "f_mhz_125"])
    assert float(values["f_mhz_m40"]) > float(values["f_mhz_125"]) > 1


def test_bench_fails_on_bad_body(tmp_path):
    body = tmp_path / "bad_tb.sp"
    body.write_text((CASES / "ring_tb.sp").read_text().replace("v(out)", "v(nosuch)"))
    result = run_bench(tmp_path, body)
    assert result.returncode != 0
    assert result.stdout == ""
