# ----------------------------------------------------------------------------
# test_run_folder.py    run folder and corner of a command bench
# ----------------------------------------------------------------------------
import pytest

from tempfreq.bench import BenchError, corner, environment, run_folder


def test_run_folder_from_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert run_folder("probe") == (tmp_path / "run").resolve()
    assert (tmp_path / "run").is_dir()
    assert run_folder("probe", tmp_path / "other") == (tmp_path / "other").resolve()


def test_run_folder_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError):
        run_folder("probe")


def test_corner_reads_header_netlist_and_supply(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    header, netlist, vdd = corner()
    assert header == ".temp 27\n"
    assert netlist == (tmp_path / "cells.spice").resolve()
    assert vdd == pytest.approx(1.08)


def test_missing_or_empty_setting_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "")
    with pytest.raises(BenchError):
        environment("SIGNOFF_HEADER")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "header.spice").write_text("")
    with pytest.raises(FileNotFoundError):
        corner()
