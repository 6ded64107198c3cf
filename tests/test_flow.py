import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# SLACK
@pytest.mark.parametrize("name", ["setup_worst_first.rpt", "setup_worst_last.rpt"])
def test_setup_picks_the_negative_worst_in_either_order(name):
    assert flow.worst_slack(case(name), "setup") == pytest.approx(-0.4321)


def test_hold_picks_the_smallest_positive():
    assert flow.worst_slack(case("hold_known.rpt"), "hold") == pytest.approx(0.0712)


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow.FlowBenchError, match="setup report"):
        flow.worst_slack(case("hold_known.rpt"), "setup")


def test_garbled_slack_report_fails():
    with pytest.raises(flow.FlowBenchError, match="garbled"):
        flow.worst_slack(case("setup_garbled.rpt"), "setup")


def test_report_without_rows_fails():
    with pytest.raises(flow.FlowBenchError, match="no endpoint rows"):
        flow.worst_slack("max_delay/setup group clk200\n\n", "setup")


def test_opensta_report_with_both_clocks():
    assert flow.worst_slack(case("setup_opensta.rpt"), "setup", clocks=("clk200", "clk100")) == pytest.approx(0.5463)


@pytest.mark.parametrize("name", ["setup_status_missing.rpt", "setup_sign_lost.rpt"])
def test_row_without_status_fails(name):
    with pytest.raises(flow.FlowBenchError, match="no MET or VIOLATED status"):
        flow.worst_slack(case(name), "setup")


@pytest.mark.parametrize("name, check", [("setup_no_clk200.rpt", "setup"), ("hold_no_clk200.rpt", "hold")])
def test_report_without_clk200_fails(name, check):
    with pytest.raises(flow.FlowBenchError, match="no clk200 path group"):
        flow.worst_slack(case(name), check)


def test_report_without_clk100_fails_when_required():
    with pytest.raises(flow.FlowBenchError, match="no clk100 path group"):
        flow.worst_slack(case("hold_known.rpt"), "hold", clocks=("clk200", "clk100"))


def test_report_cut_after_a_row_fails():
    with pytest.raises(flow.FlowBenchError, match="cut off"):
        flow.worst_slack(case("setup_cut_after_row.rpt"), "setup", clocks=("clk200", "clk100"))


def test_group_running_into_the_next_fails():
    with pytest.raises(flow.FlowBenchError, match="runs into"):
        flow.worst_slack(case("setup_spliced.rpt"), "setup", clocks=("clk200", "clk100"))


def test_missing_report_fails():
    with pytest.raises(flow.FlowBenchError, match="missing"):
        flow.read_report(CASES / "no_such.rpt")


# DERATE
def test_derate_of_five_percent():
    assert flow.applied_derate_pct(case("applied.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("name", ["applied_early_weaker.sdc", "applied_late_weaker.sdc"])
def test_derate_takes_the_weaker_side(name):
    assert flow.applied_derate_pct(case(name)) == pytest.approx(3.0)


def test_weaker_derate_on_one_cell_counts():
    assert flow.applied_derate_pct(case("applied_cell_weaker.sdc")) == pytest.approx(2.0)


def test_derate_on_cells_alone_fails():
    with pytest.raises(flow.FlowBenchError, match="net delays"):
        flow.applied_derate_pct(case("applied_cells_only.sdc"))


def test_garbled_derate_fails():
    with pytest.raises(flow.FlowBenchError, match="garbled"):
        flow.applied_derate_pct(case("applied_garbled.sdc"))


# ROUTE
def test_two_route_violations():
    assert flow.route_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


def test_clean_route():
    assert flow.route_violations(case("route_drc_empty.rpt"), case("route_clean.log")) == 0


def test_report_and_log_disagreeing_fail():
    with pytest.raises(flow.FlowBenchError, match="log 0"):
        flow.route_violations(case("route_drc_two.rpt"), case("route_clean.log"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowBenchError, match="no violation count"):
        flow.route_violations(case("route_drc_empty.rpt"), case("route_no_count.log"))


def test_garbled_violation_report_fails():
    with pytest.raises(flow.FlowBenchError, match="garbled"):
        flow.route_violations(case("route_drc_garbled.rpt"), case("route_two.log"))


# SIZE
def test_design_size():
    assert flow.design_size(case("design.rpt")) == (8123, pytest.approx(101234.5))


def test_garbled_design_size_fails():
    with pytest.raises(flow.FlowBenchError, match="garbled"):
        flow.design_size(case("design_garbled.rpt"))
