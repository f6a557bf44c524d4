# ----------------------------------------------------------------------------
# test_spice.py    ngspice runner and corner header
# ----------------------------------------------------------------------------
import pytest

from tempfreq.spice import ERROR_LINE, REPO_ROOT, SpiceError, error_line, replace_temp, run_deck, spiceinit

HEADER = """\
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
"""

DIVIDER = """\
* divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 1k
.control
op
{write}
.endc
.end
"""


def test_spiceinit_lines(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    osdi = "/pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
    assert spiceinit().splitlines() == [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set numdgt=10",
        f"osdi {osdi}/psp103.osdi",
        f"osdi {osdi}/psp103_nqs.osdi",
        f"osdi {osdi}/r3_cmc.osdi",
        f"osdi {osdi}/mosvar.osdi",
        f"setcs sourcepath = ( $sourcepath '{REPO_ROOT}' /pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )",
    ]


def test_replace_temp():
    assert replace_temp(HEADER, -40) == HEADER.replace(".temp 27", ".temp -40")
    with pytest.raises(SpiceError):
        replace_temp(HEADER.replace(".temp 27\n", ""), 50)


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1 a b nosuch",
                                  "ERROR: fatal error in ngspice, exit(1)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-06"])
def test_error_lines(line):
    assert ERROR_LINE.search("Note: ok\n" + line + "\n")


def test_run_writes_output(tmp_path):
    output = run_deck(DIVIDER.format(write="wrdata out.txt v(b)"), tmp_path)
    assert float(output.read_text().split()[-1]) == pytest.approx(0.6)


def test_run_without_output_raises(tmp_path):
    with pytest.raises(SpiceError, match="no out.txt"):
        run_deck(DIVIDER.format(write="print v(b)"), tmp_path)


def test_run_with_bad_deck_raises(tmp_path):
    with pytest.raises(SpiceError):
        run_deck(DIVIDER.format(write="wrdata out.txt v(b)").replace("r2 b 0 1k", "x2 b 0 nosuch"), tmp_path)


def test_run_with_error_line_raises(tmp_path):
    with pytest.raises(SpiceError, match="no such vector"):
        run_deck(DIVIDER.format(write="wrdata out.txt v(b)\nwrdata out.txt v(nosuch)"), tmp_path)



def test_error_line_after_blank_line():
    assert error_line("Note: ok\n\n  \nError: measure tp5 failed\nmore\n") == "Error: measure tp5 failed"
    assert error_line("Note: ok\nall fine\n") is None
