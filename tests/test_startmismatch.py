# ----------------------------------------------------------------------------
# test_startmismatch.py    start-up mismatch run without ngspice
# ----------------------------------------------------------------------------
import subprocess
import sys

import pytest

from conftest import CASES
from tempfreq.spice import REPO_ROOT

sys.path.insert(0, str(REPO_ROOT / "benches" / "design"))

import startmismatch                                              # noqa: E402
from startmismatch import Sample, SampleError                     # noqa: E402


def finished(stdout="", returncode=0, stderr=""):
    return subprocess.CompletedProcess([], returncode, stdout=stdout, stderr=stderr)


def started(ok=1.0, t90_ramp_us=0.3, t90_restart_us=0.55, armed=1.0):
    return {"values": {"ok": ok, "t90_ramp_us": t90_ramp_us, "t90_restart_us": t90_restart_us,
                       "i_ramp_ua": 3.0, "i_restart_ua": 2.98, "flat_ramp_pct": 1e-7,
                       "flat_restart_pct": 2e-7, "armed": armed, "s_ramp_v": 0.003}}


@pytest.fixture
def core(monkeypatch, tmp_path):
    extracted = tmp_path / "tf_core.spice"
    extracted.write_text(".subckt tf_core vdd\n.ends\n")
    monkeypatch.setattr(startmismatch, "EXTRACTED", extracted)
    monkeypatch.setattr(startmismatch, "OUTPUT", tmp_path / "out")
    return extracted


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_started_sample():
    values = startmismatch.read_sample((CASES / "refstart_started.txt").read_text())
    assert values == {"ok": 1.0, "t90_ramp_us": 0.300716, "t90_restart_us": 0.548614, "i_ramp_ua": 3.00207,
                      "i_restart_ua": 2.98495, "flat_ramp_pct": 1.53916e-07, "flat_restart_pct": 1.97896e-07,
                      "armed": 1.0, "s_ramp_v": 0.00305054}


def test_crawling_sample_is_a_result():
    values = startmismatch.read_sample((CASES / "refstart_crawl.txt").read_text())
    assert values["ok"] == 0.0
    assert values["t90_restart_us"] > 10
    assert values["armed"] == 0.0


GOOD_LINES = (CASES / "refstart_started.txt").read_text()


@pytest.mark.parametrize("text", [(CASES / "refstart_garbled.txt").read_text(),
                                  GOOD_LINES.replace("ok = 1", "ok = 0.5"),
                                  GOOD_LINES.replace("armed = 1", "armed = 2"),
                                  GOOD_LINES.replace("t90_restart_us = 0.548614\n", ""), ""])
def test_garbled_sample_fails(text):
    with pytest.raises(SampleError):
        startmismatch.read_sample(text)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_seeds_miss_the_signoff_samples():
    jobs = startmismatch.samples(500)
    assert len(jobs) == 1000
    assert {job.temp for job in jobs} == {"-40", "125"}
    assert min(job.seed for job in jobs) > 100
    assert len({(job.seed, job.temp) for job in jobs}) == 1000


def test_spice_run_gets_mismatch_and_core(monkeypatch):
    calls = []

    def run(command, **kwargs):
        calls.append((command, kwargs["env"]))
        return finished((CASES / "refstart_started.txt").read_text())

    monkeypatch.setenv("RES", "bcs")
    monkeypatch.setattr(startmismatch.subprocess, "run", run)
    result = startmismatch.run_sample(Sample(1003, "125"))
    assert result["values"]["ok"] == 1.0
    command, environment = calls[0]
    assert command[1:] == ["benches/refstart.sp", "ss", "1.08", "125", "1003"]
    assert environment["MISMATCH"] == "1"
    assert environment["CORE"] == str(startmismatch.EXTRACTED)
    assert "RES" not in environment


@pytest.mark.parametrize("text, code", [((CASES / "refstart_started.txt").read_text(), 1),
                                        ((CASES / "refstart_garbled.txt").read_text(), 0)])
def test_failed_or_garbled_run_gives_no_result(monkeypatch, text, code):
    monkeypatch.setattr(startmismatch.subprocess, "run",
                        lambda *args, **kwargs: finished(text, code, "spice-run: errors in run.log\n"))
    assert "failure" in startmismatch.run_sample(Sample(1001, "-40"))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def test_failed_start_is_listed(monkeypatch, core, capsys):
    results = {1001: started(), 1002: started(0.0, t90_restart_us=11.2, armed=0.0)}
    monkeypatch.setattr(startmismatch, "run_sample",
                        lambda sample: results[sample.seed] if sample.temp == "125" else started())
    assert startmismatch.main(["--samples", "2", "--jobs", "1"]) == 0
    text = capsys.readouterr().out
    assert "-40 C: 0 of 2 failed, armed in 2," in text
    assert "125 C: 1 of 2 failed, armed in 1," in text
    assert [line.split() for line in text.splitlines() if line.startswith("1002")] == \
           [["1002", "125", "0", "0.3", "11.2", "3", "2.98", "1e-07", "2e-07", "0", "0.003"]]


@pytest.mark.parametrize("first, second", [((0.3, 0.55), (2.5, 0.4)), ((2.5, 0.4), (0.3, 0.55))])
def test_slowest_times_in_either_order(first, second):
    runs = [(Sample(1001, "-40"), started(t90_ramp_us=first[0], t90_restart_us=first[1])),
            (Sample(1002, "-40"), started(t90_ramp_us=second[0], t90_restart_us=second[1]))]
    text, broken = startmismatch.report(runs)
    assert not broken
    assert "-40 C: 0 of 2 failed, armed in 2, t90 at most 2.5 us after the ramp and 0.55 us after the restart\n" \
        in text


def test_run_without_result_fails(monkeypatch, core, capsys):
    monkeypatch.setattr(startmismatch, "run_sample",
                        lambda sample: {"failure": "no t90_ramp_us line"} if sample.seed == 1002 else started())
    assert startmismatch.main(["--samples", "2", "--jobs", "2"]) == 1
    text = capsys.readouterr().out
    assert "seed 1002, -40 C: no t90_ramp_us line" in text
    assert "-40 C: 0 of 2 failed, 1 gave no result, armed in 1," in text


def test_crash_fails(monkeypatch, core):
    def crash(sample):
        raise subprocess.TimeoutExpired("spice-run", 1800)

    monkeypatch.setattr(startmismatch, "run_sample", crash)
    assert startmismatch.main(["--samples", "1", "--jobs", "1"]) == 1


def test_missing_core_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(startmismatch, "EXTRACTED", tmp_path / "missing.spice")
    monkeypatch.setattr(startmismatch, "run_sample", lambda sample: pytest.fail("ran without a core"))
    assert startmismatch.main(["--samples", "1", "--jobs", "1"]) == 1
