import re
from pathlib import Path

import pytest

from missca import flow, logic

CASES = Path(__file__).parent / "cases"


def case(name):
    return flow.read(CASES / name)


def test_slack_of_known_report():
    assert flow.worst_slack(case("flow_slow.slack.rpt")) == (1.4315, 0.4530)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slack(case("flow_fast.slack.rpt"))[1] == -0.0123


def test_worse_corner_in_both_orders():
    slow, fast = case("flow_slow.slack.rpt"), case("flow_fast.slack.rpt")
    for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst_over_corners(reports) == ((1.4315, "slow"), (-0.0123, "fast"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read(tmp_path / "slow.slack.rpt")
    with pytest.raises(flow.ReportError):
        flow.worst_over_corners({})


def test_garbled_slack_report_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(case("flow_truncated.slack.rpt"))
    with pytest.raises(flow.ReportError):
        flow.worst_slack(case("flow_slow.slack.rpt") * 2)


def test_route_violations_are_the_last_count():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_route_count_without_its_report_entries_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations(case("flow_route.log"), "")


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_antenna_count():
    assert flow.antenna_violations("antenna net violations 3\n") == 3
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("antenna net violations\n")


def test_total_power_of_known_report():
    assert flow.total_power(case("flow_power.rpt")) == pytest.approx(1.629199e-4, rel=1e-6)


def test_capture_power_sums_its_instances():
    text = case("flow_capture_power.rpt")
    assert flow.instances_power(text, 3) == pytest.approx(5.749035e-8 + 3.954070e-8 + 3.488232e-8, rel=1e-6)
    with pytest.raises(flow.ReportError):
        flow.instances_power(text, 24)


def test_power_report_without_total_fails():
    text = "\n".join(line for line in case("flow_power.rpt").splitlines() if not line.startswith("Total"))
    with pytest.raises(flow.ReportError):
        flow.total_power(text)


def test_cells_without_fill_and_area():
    assert flow.cell_count(case("flow_cells.rpt")) == 3032 - 2640
    assert flow.design_area(case("flow_area.rpt")) == 5810


def test_unclean_timing_setup_fails():
    flow.timing_setup_clean("\n", "slow")
    with pytest.raises(flow.ReportError):
        flow.timing_setup_clean("Warning: There are 2 unconstrained endpoints.\n", "slow")


def test_capture_size():
    assert flow.capture_size(case("flow_capture.rpt")) == (24, 74, 1696.464)
    with pytest.raises(flow.ReportError):
        flow.capture_size("capture registers 24\n")


def test_flow_without_reports_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.figures(work=tmp_path)


def test_power_activity_follows_the_sequencer_row():
    row, counting = logic.row_counts((flow.ROOT / "rtl/sequencer.sv").read_text())
    text = (flow.ROOT / "flow/reports.tcl").read_text()
    assert re.findall(r"(?m)^set row_counts (\d+)$", text) == [str(row)]
    assert re.findall(r"(?m)^set counting \[expr ([\d.]+) / \$row_counts\]$", text) == [f"{counting:.1f}"]
