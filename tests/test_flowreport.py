# ----------------------------------------------------------------------------
# test_flowreport.py    counter flow reports and their figures
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES
from tempfreq.flowreport import (FlowReportError, main, read_metric, read_timing,
                                 route_violations, worst)

SLOW = {"setup": 8.7505, "hold": 0.3338}
FAST = {"setup": 10.5142, "hold": 0.1100}


def test_corner_report():
    assert read_timing(CASES / "flow_timing_slow.rpt", "slow") == pytest.approx(SLOW)
    assert read_timing(CASES / "flow_timing_fast.rpt", "fast") == pytest.approx(FAST)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_wins(order):
    corners = {name: {"slow": SLOW, "fast": FAST}[name] for name in order}
    assert worst(corners) == {"setup": 8.7505, "hold": 0.1100}


def test_route_and_size():
    assert route_violations(CASES / "flow_route.json") == 0
    assert read_metric(CASES / "flow_finish.json", "finish__design__instance__count__stdcell") == 345


def test_wrong_corner_raises():
    with pytest.raises(FlowReportError):
        read_timing(CASES / "flow_timing_slow.rpt", "fast")


@pytest.mark.parametrize("name, error", [("missing.rpt", FileNotFoundError),
                                         ("empty.txt", FlowReportError),
                                         ("flow_timing_truncated.rpt", FlowReportError),
                                         ("flow_timing_no_hold.rpt", FlowReportError),
                                         ("flow_timing_garbled.rpt", FlowReportError),
                                         ("flow_timing_untimed.rpt", FlowReportError),
                                         ("flow_timing_unannotated.rpt", FlowReportError)])
def test_bad_reports_raise(name, error):
    with pytest.raises(error):
        read_timing(CASES / name, "slow")


def test_route_metric_missing_raises():
    with pytest.raises(FlowReportError):
        route_violations(CASES / "flow_finish.json")


def test_command_prints_worst(capsys):
    assert main(["--route", str(CASES / "flow_route.json"),
                 "--finish", str(CASES / "flow_finish.json"),
                 "--timing", f"fast={CASES / 'flow_timing_fast.rpt'}",
                 "--timing", f"slow={CASES / 'flow_timing_slow.rpt'}"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in lines
    assert "setup_slack_ns = 8.7505" in lines
    assert "hold_slack_ns = 0.1100" in lines


def test_command_fails_without_figures(capsys):
    assert main(["--route", str(CASES / "flow_route.json"),
                 "--finish", str(CASES / "flow_finish.json"),
                 "--timing", f"slow={CASES / 'flow_timing_slow.rpt'}",
                 "--timing", f"fast={CASES / 'flow_timing_truncated.rpt'}"]) == 1
    assert " = " not in capsys.readouterr().out
