"""Flow figures of the trim search register."""

import json

import pytest

from mahlo import ctrl_netlist, flow

SLACK = "untimed_ports = 0\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


def write_flow(folder, drc_report="", changes=None, dropped=None):
    """Reports and metrics of a clean run, with some values changed or dropped."""
    reports = folder / "reports" / "sky130hd" / ctrl_netlist.DESIGN / "base"
    logs = folder / "logs" / "sky130hd" / ctrl_netlist.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if drc_report is not None:
        (reports / "5_route_drc.rpt").write_text(drc_report)
    stages = {}
    for stage, key in flow.METRICS + [("5_2_route.json", "detailedroute__route__drc_errors")]:
        stages.setdefault(stage, {})[key] = 0
    for (stage, key), value in (changes or {}).items():
        stages[stage][key] = value
    for stage, key in dropped or []:
        del stages[stage][key]
    for stage, values in stages.items():
        (logs / stage).write_text(json.dumps(values))
    return folder


# Pick the worse of setup and hold in both orders

def test_slack_takes_setup_when_worse():
    assert flow.slack_figures(SLACK.format(setup="0.250", hold="1.500"), "slow") == pytest.approx(0.25)


def test_slack_takes_hold_when_worse():
    assert flow.slack_figures(SLACK.format(setup="1.500", hold="0.250"), "slow") == pytest.approx(0.25)


def test_negative_slack_reads_negative():
    assert flow.slack_figures(SLACK.format(setup="-0.125", hold="2.0"), "fast") == pytest.approx(-0.125)


# Refuse garbled or partial timing

def test_missing_hold_slack_fails():
    with pytest.raises(SystemExit):
        flow.slack_figures("untimed_ports = 0\nsetup_slack_ns = 1.0\n", "slow")


def test_garbled_slack_fails():
    with pytest.raises(SystemExit):
        flow.slack_figures(SLACK.format(setup="nan", hold="1.0"), "slow")


def test_untimed_port_fails():
    text = SLACK.format(setup="1.0", hold="1.0").replace("untimed_ports = 0", "untimed_ports = 2")
    with pytest.raises(SystemExit):
        flow.slack_figures(text, "slow")


# Sum the violations

def test_clean_run_has_no_violations(tmp_path):
    assert flow.violations(write_flow(tmp_path)) == 0


def test_violations_are_summed(tmp_path):
    report = "violation type: Short\n  srcs: a b\nviolation type: Metal Spacing\n  srcs: c\n"
    changes = {("5_2_route.json", "detailedroute__route__drc_errors"): 2,
               ("5_2_route.json", "detailedroute__antenna__violating__nets"): 1,
               ("6_report.json", "finish__timing__drv__max_slew"): 3}
    assert flow.violations(write_flow(tmp_path, report, changes)) == 6


# Refuse missing reports and values

def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        flow.violations(write_flow(tmp_path, drc_report=None))


def test_missing_metric_fails(tmp_path):
    with pytest.raises(SystemExit):
        flow.violations(write_flow(tmp_path, dropped=[("5_2_route.json", "detailedroute__antenna__violating__nets")]))


def test_drc_report_against_metric_fails(tmp_path):
    changes = {("5_2_route.json", "detailedroute__route__drc_errors"): 4}
    with pytest.raises(SystemExit):
        flow.violations(write_flow(tmp_path, "", changes))


def test_text_metric_fails(tmp_path):
    changes = {("6_report.json", "finish__timing__drv__max_cap"): "N/A"}
    with pytest.raises(SystemExit):
        flow.violations(write_flow(tmp_path, "", changes))
