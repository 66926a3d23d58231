import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_route_violations_last_count():
    assert flow.route_violations(case("flow_route_clean.log")) == 0
    assert flow.route_violations(case("flow_route_dirty.log")) == 232


def test_route_violations_without_count():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_antenna.log").replace("DRT-0199", "DRT-0198"))


def test_drc_report_entries():
    assert flow.drc_report_violations(case("flow_route_drc.rpt")) == 3
    assert flow.drc_report_violations("") == 0


def test_drc_report_unreadable():
    with pytest.raises(flow.FlowError):
        flow.drc_report_violations("Short at met1\n")


def test_antenna_last_check():
    assert flow.antenna_violations(case("flow_route_clean.log")) == (0, 0)
    assert flow.antenna_violations(case("flow_route_antenna.log")) == (1, 1)


def test_antenna_check_missing():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(case("flow_route_dirty.log"))


def test_klayout_markers():
    assert flow.klayout_violations(case("flow_drc_clean.lyrdb")) == 0
    assert flow.klayout_violations(case("flow_drc_marker.lyrdb")) == 1


@pytest.mark.parametrize("text", [case("flow_drc_no_rules.lyrdb"), case("flow_drc_clean.lyrdb")[:400], ""])
def test_klayout_unread(text):
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(text)


def test_derate_read_back():
    assert flow.derate_percent(case("flow_applied.sdc")) == 5


def test_derate_partial_counts_zero():
    assert flow.derate_percent(case("flow_applied_partial.sdc")) == 0


def test_derate_on_instances_only():
    assert flow.derate_percent(case("flow_applied_instance_only.sdc")) == 0


def test_derate_garbled():
    with pytest.raises(flow.FlowError):
        flow.derate_percent("set_timing_derate 0.95\n")


def test_timing_figures():
    figures = flow.timing_figures(case("flow_timing_slow.log"))
    assert figures["setup_slack_ns"] == pytest.approx(0.2164, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.2683, abs=1e-4)
    assert figures["cells"] == 1584


@pytest.mark.parametrize("name", ["flow_timing_no_paths.log", "flow_timing_truncated.log"])
def test_timing_figures_bad(name):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(case(name))


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")
