import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def test_route_violations_last_count():
    assert flow.route_violations(text("flow_route_clean.log"), text("flow_drc_clean.rpt")) == 0
    assert flow.route_violations(text("flow_route_two.log"), text("flow_drc_two.rpt")) == 2


def test_route_log_and_report_must_agree():
    with pytest.raises(flow.FlowError, match="log counts 2 violations, DRC report lists 0"):
        flow.route_violations(text("flow_route_two.log"), text("flow_drc_clean.rpt"))
    with pytest.raises(flow.FlowError, match="log counts 0 violations, DRC report lists 2"):
        flow.route_violations(text("flow_route_clean.log"), text("flow_drc_two.rpt"))


def test_route_log_garbled_unfinished_or_empty_fails():
    with pytest.raises(flow.FlowError, match="'many' is not a number"):
        flow.route_violations(text("flow_route_garbled.log"), "")
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(text("flow_route_unfinished.log"), "")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("", "")


def test_sta_report_known_values():
    values = flow.sta_report(text("flow_sta_typical.txt"), power=True)
    assert values["setup_slack_ns"] == pytest.approx(0.421)
    assert values["hold_slack_ns"] == pytest.approx(0.3125)
    assert values["power_w"] == pytest.approx(62.5e-6)
    assert values["cell_area_um2"] == pytest.approx(10512.33)
    assert values["cells"] == 1105


def test_sta_report_garbled_or_short_fails():
    with pytest.raises(flow.FlowError, match="'-INF-' is not a number"):
        flow.sta_report(text("flow_sta_garbled.txt"))
    with pytest.raises(flow.FlowError, match="missing hold_slack_ns"):
        flow.sta_report(text("flow_sta_no_hold.txt"))
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.sta_report("setup_slack_ns = 0.4\n")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.sta_report("")
    with pytest.raises(flow.FlowError, match="missing power_w"):
        flow.sta_report(text("flow_sta_slow.txt"), power=True)
    assert "power_w" not in flow.sta_report(text("flow_sta_slow.txt"))


def test_sta_report_nan_fails():
    with pytest.raises(flow.FlowError, match="'nan' is not a number"):
        flow.sta_report(text("flow_sta_slow.txt").replace("0.4210", "nan"))


def test_sta_log_faults():
    assert flow.sta_log_faults(text("flow_sta_log_clean.log"), power=True) == []
    faults = flow.sta_log_faults(text("flow_sta_log_faults.log"), power=True)
    assert len(faults) == 2
    assert "not a valid endpoint" in faults[0]
    assert faults[1] == "68 pins without activity from the VCD"
    assert len(flow.sta_log_faults(text("flow_sta_log_faults.log"))) == 1
    assert flow.sta_log_faults("", power=True) == ["no activity annotation count"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="DRC report missing"):
        flow.read_file(tmp_path / "5_route_drc.rpt", "DRC report")


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.5), (0.5, -0.25)])
def test_worst_corner_in_either_order(slow, fast):
    reports = {"slow": {"hold_slack_ns": slow}, "fast": {"hold_slack_ns": fast},
               "typical": {"hold_slack_ns": -9.0}}
    value, corner = flow.worst(reports, "hold_slack_ns")
    assert value == -0.25
    assert corner == ("slow" if slow < fast else "fast")
