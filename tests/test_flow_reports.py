# ------------------------------------------------------------------------------
# test_flow_reports.py
# Slack and routing figures of the sequencer flow
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from biaxel import flow_reports

CASES = Path(__file__).parent / "cases"


def slacks(name):
    return flow_reports.parse_slacks((CASES / name).read_text())


def test_least_slack_slow_listed_first():
    table = slacks("flow_slack_good.txt")
    assert flow_reports.least_slack(table, "setup") == (41.2034, "slow")
    assert flow_reports.least_slack(table, "hold") == (0.1402, "fast")


def test_least_slack_fast_listed_first():
    table = slacks("flow_slack_reversed.txt")
    assert flow_reports.least_slack(table, "setup") == (37.9950, "slow")
    assert flow_reports.least_slack(table, "hold") == (-0.0125, "fast")


@pytest.mark.parametrize("name", [
    "flow_slack_missing.txt",
    "flow_slack_garbled.txt",
    "flow_slack_unconstrained.txt",
])
def test_bad_slack_report_fails(name):
    with pytest.raises(ValueError):
        slacks(name)


def test_slack_given_twice_fails():
    text = (CASES / "flow_slack_good.txt").read_text() + "slack fast hold 0.5000\n"
    with pytest.raises(ValueError):
        flow_reports.parse_slacks(text)


def test_empty_slack_report_fails():
    with pytest.raises(ValueError):
        flow_reports.parse_slacks("")


def test_route_violations_known_answer():
    metrics = json.loads((CASES / "flow_route_good.json").read_text())
    assert flow_reports.route_violations(metrics) == 3


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_route_garbled.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(ValueError):
        flow_reports.route_violations(json.loads((CASES / name).read_text()))


def test_design_rule_violators_known_answer():
    text = (CASES / "flow_rules_good.txt").read_text()
    assert flow_reports.design_rule_violators(text) == {
        "max_slew": 0, "max_capacitance": 2, "max_fanout": 1}


@pytest.mark.parametrize("name", ["flow_rules_missing.txt", "flow_rules_garbled.txt"])
def test_bad_design_rule_report_fails(name):
    with pytest.raises(ValueError):
        flow_reports.design_rule_violators((CASES / name).read_text())


def test_design_rule_given_twice_fails():
    text = (CASES / "flow_rules_good.txt").read_text() + "violators max_fanout 0\n"
    with pytest.raises(ValueError):
        flow_reports.design_rule_violators(text)


def test_main_prints_figures(capsys):
    code = flow_reports.main([str(CASES / "flow_slack_reversed.txt"),
                              str(CASES / "flow_route_good.json"),
                              str(CASES / "flow_rules_good.txt")])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 37.9950",
        "hold_slack_ns = -0.0125",
        "route_violations = 3",
        "design_rule_violators = 3",
    ]


@pytest.mark.parametrize("slack, route, rules", [
    ("flow_slack_missing.txt", "flow_route_good.json", "flow_rules_good.txt"),
    ("flow_slack_good.txt", "flow_route_missing.json", "flow_rules_good.txt"),
    ("flow_slack_good.txt", "flow_route_good.json", "flow_rules_missing.txt"),
    ("absent.txt", "flow_route_good.json", "flow_rules_good.txt"),
    ("flow_slack_good.txt", "flow_route_good.json", "absent.txt"),
])
def test_main_fails_without_figures(slack, route, rules, capsys):
    assert flow_reports.main([str(CASES / slack), str(CASES / route), str(CASES / rules)]) != 0
    assert capsys.readouterr().out == ""
