import pathlib

import pytest

import logic_flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# judge log

def test_met_corner_gives_slack_in_ns():
    setup, hold, antenna = logic_flow.judged((CASES / "flow_judge_met.log").read_text())
    assert setup == pytest.approx(0.019336, abs=1e-6)
    assert hold == pytest.approx(0.020605, abs=1e-6)
    assert antenna == 0


def test_negative_slack_and_antenna_are_read_as_misses():
    setup, hold, antenna = logic_flow.judged((CASES / "flow_judge_negative.log").read_text())
    assert setup == pytest.approx(-0.1354)
    assert hold == pytest.approx(-0.0052)
    assert antenna == 1


def test_nanosecond_unit_is_kept():
    text = (CASES / "flow_judge_met.log").read_text().replace(" time 1ps", " time 1ns")
    assert logic_flow.judged(text)[0] == pytest.approx(19.3357, abs=1e-4)


def test_missing_slack_line_is_an_error():
    text = (CASES / "flow_judge_met.log").read_text().replace("judge hold", "judge")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.judged(text)


def test_missing_unit_is_an_error():
    text = (CASES / "flow_judge_met.log").read_text().replace(" time 1ps\n", "")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.judged(text)


def test_unconstrained_design_is_an_error():
    text = (CASES / "flow_judge_met.log").read_text().replace("judge setup 19.335727540860326",
                                                                "judge setup 1e+30")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.judged(text)


def test_unreadable_count_is_an_error():
    text = (CASES / "flow_judge_met.log").read_text().replace("judge antenna 0", "judge antenna none")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.judged(text)


# router report

def test_router_violations_are_counted():
    assert logic_flow.route_violations(CASES / "flow_route_drc.rpt") == 2


def test_empty_router_report_is_clean(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert logic_flow.route_violations(report) == 0


def test_missing_router_report_is_an_error(tmp_path):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(tmp_path / "5_route_drc.rpt")


# power report

def test_power_is_read_at_each_corner():
    power = logic_flow.flow_power(CASES / "flow_finish_power.rpt")
    assert power == pytest.approx({"slow": 0.370, "fast": 0.543})


def test_report_without_power_is_an_error(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text("finish report_tns\ntns max 0.00\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.flow_power(report)
