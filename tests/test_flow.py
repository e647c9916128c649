# ---------------------------------------------------------------- test_flow.py
# Tests of the report readers in flow/run.py; the flow itself is not run
# ----------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def load_flow():
    spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load_flow()


def case(name):
    return flow.read(CASES / name)


# ---------------------------------------------------------------- slack

def test_slacks_are_known():
    log = case("flow_sta_met.log")
    assert flow.worst_slack(log, "max") == pytest.approx(4.671406)
    assert flow.worst_slack(log, "min") == pytest.approx(0.369849)


def test_negative_slacks_stay_negative():
    log = case("flow_sta_violated.log")
    assert flow.worst_slack(log, "max") == pytest.approx(-1.25)
    hold = flow.worst_slack(log, "min")
    assert hold < 0
    assert flow.show(hold).startswith("-")
    assert float(flow.show(hold)) < 0


def test_missing_slack_line_fails():
    log = case("flow_sta_truncated.log")
    assert flow.worst_slack(log, "max") == pytest.approx(4.671406)
    with pytest.raises(flow.FlowError):
        flow.worst_slack(log, "min")


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_sta_unconstrained.log"), "max")


# ---------------------------------------------------------------- derate

def test_derate_is_known():
    assert flow.derate_pct(case("flow_applied.sdc")) == pytest.approx(5.0)


def test_smaller_derate_counts():
    # cells derated early by 3 %; a late derate of data alone does not count
    assert flow.derate_pct(case("flow_applied_uneven.sdc")) == pytest.approx(3.0)


def test_derate_without_nets_early_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct(case("flow_applied_cells_only.sdc"))


def test_no_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct(case("flow_sta_met.log"))


# ---------------------------------------------------------------- power and area

def test_power_and_area_are_known():
    report = case("flow_power.rpt")
    assert flow.power_uw(report) == pytest.approx(34.58363)
    assert flow.core_area_um2(report) == pytest.approx(12522.989)


def test_power_without_total_fails():
    with pytest.raises(flow.FlowError):
        flow.power_uw(case("flow_power_truncated.rpt"))
    with pytest.raises(flow.FlowError):
        flow.core_area_um2(case("flow_power_truncated.rpt"))


def test_garbled_power_and_area_fail():
    with pytest.raises(flow.FlowError):
        flow.power_uw(case("flow_power_garbled.rpt"))
    with pytest.raises(flow.FlowError):
        flow.core_area_um2(case("flow_power_garbled.rpt"))


# ---------------------------------------------------------------- routing and synthesis

def test_clean_route_is_known():
    assert flow.route_violations(case("flow_route.log")) == 0


def test_last_route_iteration_counts():
    assert flow.route_violations(case("flow_route_violations.log")) == 3


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_unfinished.log"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_cell_count_is_known():
    assert flow.cell_count(case("flow_synth_stat.txt")) == 290


def test_cell_count_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.cell_count(case("flow_route.log"))


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read(CASES / "flow_no_such_report.log")


# ---------------------------------------------------------------- printing

def test_figures_print_as_plain_decimals():
    assert flow.show(4.671406) == "4.671406"
    assert flow.show(5.0) == "5"
    assert flow.show(0) == "0"
    assert float(flow.show(-1e-9)) < 0
