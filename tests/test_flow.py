# ---------------------------------------------------------------------------
# test_flow.py    known answers for the routed controller's figures
# ---------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "flow_report.py")
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)


def case(name):
    return (CASES / name).read_text()


def figures(capsys, **files):
    arguments = []
    for option, name in files.items():
        arguments += [f"--{option.replace('_', '-')}", str(CASES / name)]
    status = flow_report.main(arguments)
    out, err = capsys.readouterr()
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}
    return status, values, err


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["flow_setup_met.rpt", "flow_setup_met_swapped.rpt"])
def test_worst_setup_slack_in_either_order(name):
    assert flow_report.worst_slack(case(name)) == pytest.approx(1.394, abs=1e-9)


def test_violated_hold_slack_is_negative():
    assert flow_report.worst_slack(case("flow_hold_violated.rpt")) == pytest.approx(-0.042, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_hold_garbled.rpt", "flow_hold_mislabelled.rpt", "flow_no_paths.rpt"])
def test_unread_slack_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(case(name))


# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------

def test_router_violations_from_last_iteration():
    assert flow_report.router_violations(case("flow_route.log")) == 3


def test_router_without_count_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.router_violations(case("flow_route_stopped.log"))


def test_antenna_nets_counted():
    assert flow_report.antenna_violations(case("flow_power_typ.rpt")) == 2


def test_missing_antenna_check_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.antenna_violations(case("flow_power_no_antenna.rpt"))


def test_rule_markers_without_density():
    assert flow_report.rule_violations(case("flow_drc.lyrdb")) == (3, 2)


def test_cut_drc_database_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.rule_violations(case("flow_drc_cut.lyrdb"))


# ---------------------------------------------------------------------------
# Power and the whole report
# ---------------------------------------------------------------------------

def test_total_power_in_microwatts():
    assert flow_report.total_power_uw(case("flow_power_typ.rpt")) == pytest.approx(250.0, rel=1e-9)


def test_figures_known_answer(capsys):
    status, values, err = figures(capsys, setup="flow_setup_met_swapped.rpt", hold="flow_hold_violated.rpt",
                                  power="flow_power_typ.rpt", route_log="flow_route.log", drc="flow_drc.lyrdb")
    assert status == 0, err
    assert values["setup_slack_ns"] == pytest.approx(1.394)
    assert values["hold_slack_ns"] == pytest.approx(-0.042)
    assert values["route_violations"] == 3 + 2 + 3
    assert values["power_uw"] == pytest.approx(250.0)
    assert values["cells"] == 125


def test_missing_report_fails(capsys):
    status, values, err = figures(capsys, setup="flow_setup_met.rpt", hold="flow_hold_absent.rpt",
                                  power="flow_power_typ.rpt", route_log="flow_route.log", drc="flow_drc.lyrdb")
    assert status != 0 and not values
    assert "missing" in err
