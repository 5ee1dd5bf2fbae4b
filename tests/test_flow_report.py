"""The reader of the generator's flow reports (flow/report.py)."""

import pathlib

import pytest

from flow import report

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def run(capsys, slack="flow_slack_slow_setup.rpt", drc="flow_empty.rpt",
        route_log="flow_route_clean.log", antenna="flow_empty.rpt", sdc="flow_final.sdc"):
    code = report.main(["--slack", str(CASES / slack), "--drc", str(CASES / drc),
                        "--route-log", str(CASES / route_log), "--antenna", str(CASES / antenna),
                        "--sdc", str(CASES / sdc)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, figures, out


def test_slack_report_read_exactly():
    slacks = report.parse_slack(text("flow_slack_slow_setup.rpt"))
    assert slacks == {("slow", "setup"): 12.5, ("slow", "hold"): 0.8,
                      ("fast", "setup"): 25.0, ("fast", "hold"): 0.2}


@pytest.mark.parametrize("name", ["flow_slack_slow_setup.rpt", "flow_slack_fast_setup.rpt"])
def test_worst_of_both_corners_in_either_order(name):
    slacks = report.parse_slack(text(name))
    assert report.worst(slacks, "setup") == 12.5
    assert report.worst(slacks, "hold") == 0.2


def test_negative_slack_kept_with_its_sign():
    slacks = report.parse_slack(text("flow_slack_negative.rpt"))
    assert report.worst(slacks, "setup") == -1.25
    assert report.worst(slacks, "hold") == -0.04


@pytest.mark.parametrize("name", ["flow_slack_no_fast.rpt", "flow_slack_garbled.rpt",
                                  "flow_slack_ps.rpt", "flow_empty.rpt"])
def test_incomplete_garbled_or_wrong_unit_slack_report_fails(name):
    with pytest.raises(report.ReportError):
        report.parse_slack(text(name))


@pytest.mark.parametrize("name", ["flow_final.sdc", "flow_final_split.sdc"])
def test_derate_found(name):
    report.check_derate(text(name))


@pytest.mark.parametrize("name", ["flow_final_cells_only.sdc", "flow_final_late_only.sdc",
                                  "flow_final_two_percent.sdc", "flow_empty.rpt"])
def test_missing_or_small_derate_fails(name):
    with pytest.raises(report.ReportError):
        report.check_derate(text(name))


def test_routing_counts():
    assert report.count_drc(text("flow_empty.rpt"), text("flow_route_clean.log")) == 0
    assert report.count_drc(text("flow_drc_two.rpt"), text("flow_route_dirty.log")) == 2
    assert report.count_antenna(text("flow_empty.rpt"), text("flow_route_clean.log")) == 0
    assert report.count_antenna(text("flow_antenna_one.rpt"), text("flow_route_dirty.log")) == 1


@pytest.mark.parametrize("drc, log", [
    ("flow_empty.rpt", "flow_route_cut.log"),        # the router never finished
    ("flow_drc_two.rpt", "flow_route_clean.log"),    # report and count disagree
    ("flow_empty.rpt", "flow_route_dirty.log"),
    ("flow_drc_garbled.rpt", "flow_route_clean.log"),
])
def test_unfinished_or_inconsistent_drc_fails(drc, log):
    with pytest.raises(report.ReportError):
        report.count_drc(text(drc), text(log))


@pytest.mark.parametrize("antenna, log", [
    ("flow_empty.rpt", "flow_route_cut.log"),
    ("flow_antenna_one.rpt", "flow_route_clean.log"),
    ("flow_empty.rpt", "flow_route_dirty.log"),
])
def test_missing_or_inconsistent_antenna_check_fails(antenna, log):
    with pytest.raises(report.ReportError):
        report.count_antenna(text(antenna), text(log))


def test_main_prints_the_worst_figures(capsys):
    code, figures, _ = run(capsys, slack="flow_slack_fast_setup.rpt")
    assert code == 0
    assert figures == {"setup_slack_ns": "12.5000", "hold_slack_ns": "0.2000", "violations": "0"}


def test_main_adds_drc_and_antenna_violations(capsys):
    code, figures, _ = run(capsys, drc="flow_drc_two.rpt", route_log="flow_route_dirty.log",
                           antenna="flow_antenna_one.rpt")
    assert code == 0
    assert figures["violations"] == "3"


@pytest.mark.parametrize("change", [
    {"slack": "missing.rpt"},
    {"drc": "missing.rpt"},
    {"antenna": "missing.rpt"},
    {"route_log": "missing.log"},
    {"sdc": "missing.sdc"},
    {"slack": "flow_slack_garbled.rpt"},
    {"sdc": "flow_final_late_only.sdc"},
    {"route_log": "flow_route_cut.log"},
])
def test_main_prints_no_figure_on_a_missing_or_bad_report(capsys, change):
    code, figures, out = run(capsys, **change)
    assert code == 1
    assert figures == {}
    assert out.startswith("flow: ")
