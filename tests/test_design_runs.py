# ----------------------------------------------------------------------------
# test_design_runs.py    corner crossings and trim sweeps without ngspice
# ----------------------------------------------------------------------------
import subprocess
import sys

import pytest

from conftest import CASES
from tempfreq.spice import REPO_ROOT, replace_temp

sys.path.insert(0, str(REPO_ROOT / "benches" / "design"))

import crossings                                                  # noqa: E402
import trimsweep                                                  # noqa: E402
from crossings import Crossing                                    # noqa: E402
from trimsweep import Case                                        # noqa: E402

MODELS  = "/pdk/models"
OPTIONS = "method=gear reltol=3e-4"


@pytest.fixture
def limits():
    return crossings.load_limits(CASES / "limits.toml")


@pytest.fixture
def core(monkeypatch, tmp_path):
    """A stand-in for the extracted core, which the crossings need to exist."""
    extracted = tmp_path / "extracted_tf_core.spice"
    extracted.write_text(".subckt tf_core vdd\n.ends\n")
    monkeypatch.setattr(crossings, "EXTRACTED", extracted)
    return extracted


def finished(stdout="", returncode=0, stderr=""):
    return subprocess.CompletedProcess([], returncode, stdout=stdout, stderr=stderr)


# ----------------------------------------------------------------------------
# Corner header and netlist
# ----------------------------------------------------------------------------
def test_header_slow_transistors_fast_passives():
    header = trimsweep.header_text(Case("x", "ss", "bcs", "1.08"), OPTIONS, MODELS)
    assert header.splitlines() == [
        f".lib {MODELS}/cornerMOSlv.lib mos_ss",
        f".lib {MODELS}/cornerRES.lib res_bcs",
        f".lib {MODELS}/cornerCAP.lib cap_bcs",
        f".lib {MODELS}/cornerDIO.lib dio_ss",
        ".option seed=1",
        f".option {OPTIONS}",
        ".temp 27",
        ".param vdd=1.08 vref=0.6",
    ]


def test_header_mismatch_sample():
    case = trimsweep.mismatch_cases()[6]
    lines = trimsweep.header_text(case, OPTIONS, MODELS).splitlines()
    assert f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert f".lib {MODELS}/cornerRES.lib res_typ_mismatch" in lines
    assert f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch" in lines
    assert ".option seed=7" in lines
    assert ".param vdd=1.20 vref=0.6" in lines


def test_header_takes_the_trim_temperature():
    header = trimsweep.header_text(Case("x", "ff", "bcs", "1.32"), OPTIONS, MODELS)
    assert ".temp -40" in replace_temp(header, -40)


def test_supply_cases_cover_the_grid():
    cases = trimsweep.supply_cases()
    assert len(cases) == 9
    assert {(case.process, case.passives) for case in cases} == {("tt", "typ"), ("ss", "wcs"), ("ff", "bcs")}
    assert not any(case.mismatch for case in cases)
    assert [case.seed for case in trimsweep.mismatch_cases()] == list(range(1, 11))


def test_netlist_includes_blocks_and_cells(tmp_path):
    core = tmp_path / "tf_core.spice"
    core.write_text("* extracted core\n")
    lines = trimsweep.netlist_text(tmp_path, "/pdk/cells", core).splitlines()
    assert lines == [f".include {core}"] + \
                    [f".include {tmp_path}/circuits/{cell}.spice" for cell in ("tf_div", "tf_cap", "tf_comp")] + \
                    [".include /pdk/cells/sg13g2_stdcell.spice"]


def test_netlist_without_extracted_core_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trimsweep.netlist_text(tmp_path, "/pdk/cells", tmp_path / "missing.spice")


def test_crossing_names_are_distinct():
    names = [crossing.name for crossing in crossings.CROSSINGS]
    assert len(set(names)) == len(names) == 5
    assert Crossing("ss", "1.08", "-40", "bcs").passive_corner == "bcs"
    assert Crossing("ff", "1.08", "125").passive_corner == "bcs"


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
def test_limit_rows_leave_out_typical_and_statistics(limits):
    assert [row["name"] for row in crossings.limit_rows(limits, "bench", "level", "-40")] == ["band"]


def test_limit_rows_follow_temperature(limits):
    assert crossings.limit_rows(limits, "bench", "leak", "-40") == []
    assert [row["name"] for row in crossings.limit_rows(limits, "bench", "leak", "125")] == ["hot_only"]
    assert [row["name"] for row in crossings.limit_rows(limits, "bench", "time", "-40")] == ["some_temps"]


@pytest.mark.parametrize("value, status", [(0.5, "missed band"), (2.5, "missed band"),
                                           (1.0, "met"), (1.5, "met"), (2.0, "met")])
def test_judging_against_min_and_max(limits, value, status):
    rows = crossings.limit_rows(limits, "bench", "level", "125")
    assert crossings.status_text(value, rows) == status


def test_no_limit_is_no_status(limits):
    assert crossings.status_text(1e9, crossings.limit_rows(limits, "bench", "other", "27")) == ""


def test_missing_figure_with_limit_fails(limits):
    crossing = Crossing("ff", "1.32", "125", "wcs")
    result = {"names": ["on_ua", "pd_na"], "values": {"on_ua": 12.4}, "problems": ["no pd_na line"]}
    rows, failures = crossings.table_rows("benches/idd.sp", crossing, result, limits)
    assert failures == 1
    assert rows[-1][-1] == "FAILED no pd_na line"


def test_run_failure_is_never_a_pass(limits):
    rows, failures = crossings.table_rows("benches/idd.sp", crossings.CROSSINGS[0],
                                          {"failure": "spice-run exited 1: ngspice failed"}, limits)
    assert failures == 1
    assert rows[0][-1].startswith("FAILED")


def test_worst_sample_in_both_orders():
    cases = trimsweep.mismatch_cases()[:2]
    low = {"values": {"error_c": 0.5, "f_mhz_27": 2.0}}
    high = {"values": {"error_c": -2.25, "f_mhz_27": 2.1}}
    assert trimsweep.mismatch_summary(cases, [low, high])[:2] == ("seed_2", -2.25)
    assert trimsweep.mismatch_summary(cases, [high, low])[:2] == ("seed_1", -2.25)


def test_spread_is_sigma_over_mean():
    cases = trimsweep.mismatch_cases()[:3]
    results = [{"values": {"error_c": 1.0, "f_mhz_27": f}} for f in (1.9, 2.0, 2.1)]
    assert trimsweep.mismatch_summary(cases, results)[2] == pytest.approx(0.05)


def test_failed_sample_gives_no_worst():
    cases = trimsweep.mismatch_cases()[:2]
    results = [{"values": {"error_c": 0.5, "f_mhz_27": 2.0}}, {"failure": "trim.py exited 1"}]
    assert trimsweep.mismatch_summary(cases, results) is None
    text = trimsweep.mismatch_table(cases, results, [])
    assert "FAILED" in text and "not every sample ran" in text


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
def test_deck_figures():
    assert crossings.deck_figures((CASES / "echo_tb.sp").read_text()) == ["i_ma", "first", "second_v"]


def test_figures_read_past_measure_lines():
    values, problems = crossings.read_figures((CASES / "idd_output.txt").read_text(), ["on_ua", "pd_na"])
    assert problems == []
    assert values == {"on_ua": 19.9124, "pd_na": 18.9579}


def test_unsettled_power_down_is_a_missing_figure():
    names = crossings.deck_figures((REPO_ROOT / "benches" / "idd.sp").read_text())
    assert names == ["on_ua", "pd_drift_pct", "pd_dc_na", "pd_na"]
    values, problems = crossings.read_figures((CASES / "idd_unsettled.txt").read_text(), names)
    assert values["on_ua"] == 27.6278
    assert problems == ["no pd_na line"]


def test_garbled_figures_fail():
    values, problems = crossings.read_figures((CASES / "idd_garbled.txt").read_text(), ["on_ua", "pd_na"])
    assert values == {}
    assert len(problems) == 2


@pytest.mark.parametrize("text", ["", (CASES / "trim_truncated.txt").read_text()])
def test_missing_trim_output_fails(monkeypatch, tmp_path, text):
    monkeypatch.setattr(trimsweep.subprocess, "run", lambda *args, **kwargs: finished(text))
    result = trimsweep.run_case(Case("tt_1.20", "tt", "typ", "1.20"), tmp_path, tmp_path / "n.spice",
                                OPTIONS, MODELS)
    assert "failure" in result
    assert trimsweep.cell_text(result, []) == "FAILED"


def test_trim_output_read(monkeypatch, tmp_path):
    text = (CASES / "trim_output.txt").read_text()
    monkeypatch.setattr(trimsweep.subprocess, "run", lambda *args, **kwargs: finished(text))
    result = trimsweep.run_case(Case("tt_1.20", "tt", "typ", "1.20"), tmp_path, tmp_path / "n.spice",
                                OPTIONS, MODELS)
    assert result["values"]["error_c"] == 1.4321
    assert (tmp_path / "tt_1.20" / "header.spice").is_file()


def test_trim_exit_code_fails_despite_output(monkeypatch, tmp_path):
    text = (CASES / "trim_output.txt").read_text()
    monkeypatch.setattr(trimsweep.subprocess, "run", lambda *args, **kwargs: finished(text, 1))
    result = trimsweep.run_case(Case("ss_1.08", "ss", "wcs", "1.08"), tmp_path, tmp_path / "n.spice",
                                OPTIONS, MODELS)
    assert "failure" in result


def test_spice_run_exit_code_fails(monkeypatch):
    text = (CASES / "idd_output.txt").read_text()
    monkeypatch.setattr(crossings.subprocess, "run",
                        lambda *args, **kwargs: finished(text, 1, "spice-run: errors in run.log\n"))
    result = crossings.run_bench("benches/idd.sp", crossings.CROSSINGS[0])
    assert result == {"failure": "spice-run exited 1: spice-run: errors in run.log"}


def test_spice_run_gets_passives(monkeypatch):
    calls = []

    def run(command, **kwargs):
        calls.append((command, kwargs["env"]))
        return finished((CASES / "idd_output.txt").read_text())

    monkeypatch.setenv("RES", "typ")
    monkeypatch.setattr(crossings.subprocess, "run", run)
    crossings.run_bench("benches/idd.sp", Crossing("ss", "1.08", "-40", "bcs"))
    crossings.run_bench("benches/idd.sp", Crossing("ss", "1.08", "-40"))
    assert calls[0][0][1:] == ["benches/idd.sp", "ss", "1.08", "-40"]
    assert (calls[0][1]["RES"], calls[0][1]["CAP"]) == ("bcs", "bcs")
    assert "RES" not in calls[1][1] and "CAP" not in calls[1][1]
    assert calls[0][1]["CORE"] == str(crossings.EXTRACTED)


def test_crossings_without_extracted_core_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    monkeypatch.setattr(crossings, "EXTRACTED", tmp_path / "missing.spice")
    monkeypatch.setattr(crossings, "run_bench", lambda deck, crossing: pytest.fail("ran without a core"))
    assert crossings.main(["--bench", "idd", "--crossing", "ss_1.08_-40", "--jobs", "1"]) == 1


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def test_crossings_exit_on_failure(monkeypatch, tmp_path, core):
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    monkeypatch.setattr(crossings, "run_bench", lambda deck, crossing: {"failure": "ngspice is not on PATH"})
    assert crossings.main(["--bench", "idd", "--crossing", "ss_1.08_-40", "--jobs", "1"]) == 1
    assert "FAILED ngspice is not on PATH" in (tmp_path / "table.txt").read_text()


def test_crossings_exit_zero_on_miss(monkeypatch, tmp_path, core):
    result = {"names": ["pd_na"], "values": {"pd_na": 900.0}, "problems": []}
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    monkeypatch.setattr(crossings, "run_bench", lambda deck, crossing: result)
    assert crossings.main(["--bench", "idd", "--crossing", "ff_1.08_125", "--jobs", "1"]) == 0
    assert "missed idd_pd" in (tmp_path / "table.txt").read_text()


def test_trimsweep_exit_on_failure(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(trimsweep, "BUILD", tmp_path)
    extracted = tmp_path / "tf_core.spice"
    extracted.write_text(".subckt tf_core vdd\n.ends\n")
    monkeypatch.setattr(trimsweep, "EXTRACTED", extracted)
    monkeypatch.setattr(trimsweep, "run_case", lambda case, *args: {"failure": "trim.py exited 1"})
    assert trimsweep.main(["supplies", "--only", "ff_1.32", "--jobs", "1"]) == 1
    table = (tmp_path / "trim-supplies" / "table.txt").read_text()
    assert "FAILED" in table and "not run" in table


def test_changed_circuits_fail(monkeypatch, tmp_path, core):
    result = {"names": ["pd_na"], "values": {"pd_na": 100.0}, "problems": []}
    digests = iter(["aaaaaaaaaaaa", "bbbbbbbbbbbb"])
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    monkeypatch.setattr(crossings, "run_bench", lambda deck, crossing: result)
    monkeypatch.setattr(crossings, "circuits_digest", lambda: next(digests))
    assert crossings.main(["--bench", "idd", "--crossing", "ff_1.08_125", "--jobs", "1"]) == 1
    assert "changed during the runs" in (tmp_path / "table.txt").read_text()


def test_digest_follows_netlist(tmp_path):
    (tmp_path / "tf_a.spice").write_text(".subckt tf_a a\n.ends\n")
    before = crossings.circuits_digest(tmp_path)
    (tmp_path / "tf_a.spice").write_text(".subckt tf_a a b\n.ends\n")
    assert crossings.circuits_digest(tmp_path) != before
