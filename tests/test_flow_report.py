import pathlib

import pytest

import flow_report
from flow_report import ReportError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def figures(capsys, *names):
    capsys.readouterr()
    status = flow_report.main([str(CASES / name) for name in names])
    lines = capsys.readouterr().out.splitlines()
    return status, dict(line.split(" = ") for line in lines)


def test_known_answer(capsys):
    print("flow_report: the flow's own corner report gives its worst setup and hold")
    status, values = figures(capsys, "flow_corners.rpt", "flow_route_clean.json", "flow_route_clean_drc.rpt")
    assert status == 0
    assert values == {"route_violations": "0", "setup_slack_ns": "37.720", "hold_slack_ns": "0.100"}


def test_worst_corner_in_both_orders():
    print("flow_report: the worst corner is picked whichever corner it is")
    forward = flow_report.corner_slacks(case("flow_corners.rpt"))
    reverse = flow_report.corner_slacks(case("flow_corners_reversed.rpt"))
    assert forward["slow", "setup"] < forward["fast", "setup"]
    assert forward["fast", "hold"] < forward["slow", "hold"]
    assert reverse["fast", "setup"] < reverse["slow", "setup"]
    assert reverse["slow", "hold"] < reverse["fast", "hold"]
    assert forward["slow", "setup"] == pytest.approx(37.72)
    assert forward["fast", "hold"] == pytest.approx(0.10)
    assert reverse["fast", "setup"] == pytest.approx(9.85)
    assert reverse["slow", "hold"] == pytest.approx(-0.05)


def test_violations_are_printed(capsys):
    print("flow_report: a violated hold and two route violations reach the figures")
    status, values = figures(capsys, "flow_corners_reversed.rpt", "flow_route.json", "flow_route_drc.rpt")
    assert status == 0
    assert values == {"route_violations": "2", "setup_slack_ns": "9.850", "hold_slack_ns": "-0.050"}


def test_missing_report_fails(capsys):
    print("flow_report: a missing report prints no figure")
    status, values = figures(capsys, "flow_corners_absent.rpt", "flow_route_clean.json", "flow_route_clean_drc.rpt")
    assert status == 1
    assert values == {}


def test_truncated_report_fails():
    print("flow_report: a report cut off inside a path fails")
    with pytest.raises(ReportError):
        flow_report.corner_slacks(case("flow_corners_truncated.rpt"))


def test_missing_corner_fails():
    print("flow_report: a report without the fast hold section fails")
    text = case("flow_corners.rpt")
    with pytest.raises(ReportError, match="fast hold"):
        flow_report.corner_slacks(text[: text.index("finish fast hold")])


def test_path_of_another_corner_fails():
    print("flow_report: a path reported under the wrong corner fails")
    text = case("flow_corners.rpt").replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(ReportError):
        flow_report.corner_slacks(text)


def test_empty_section_fails():
    print("flow_report: a section with no path fails")
    text = case("flow_corners.rpt")
    start = text.index("finish slow hold")
    end = text.index("finish fast setup")
    text = text[:start] + "finish slow hold\nNo paths found.\n\n" + text[end:]
    with pytest.raises(ReportError, match="no path"):
        flow_report.corner_slacks(text)


def test_garbled_route_metrics_fail():
    print("flow_report: route metrics without their count, or not JSON, fail")
    drc = case("flow_route_clean_drc.rpt")
    with pytest.raises(ReportError):
        flow_report.route_violations('{"detailedroute__route__wirelength": 9614}', drc)
    with pytest.raises(ReportError):
        flow_report.route_violations(case("flow_route_clean.json")[:40], drc)


def test_route_count_must_match_drc_report():
    print("flow_report: a DRC report that disagrees with the metrics fails")
    with pytest.raises(ReportError, match="lists 2"):
        flow_report.route_violations(case("flow_route_clean.json"), case("flow_route_drc.rpt"))
