import shutil
from pathlib import Path

import pytest

from cocshaper import flow
from cocshaper.flow import (FlowError, read_corner_slack, read_finish, read_route_violations,
                            worst_slack)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def work_home(tmp_path, report="flow_corner_slack.rpt", route="flow_route.json",
              finish="flow_finish.json", drc="flow_drc_clean.lyrdb"):
    """A finished WORK_HOME holding the given case files."""
    reports = tmp_path / "reports" / flow.RESULT_FOLDER
    logs = tmp_path / "logs" / flow.RESULT_FOLDER
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (tmp_path / flow.DRC_FOLDER).mkdir()
    for source, target in ((report, reports / "6_corner_slack.rpt"),
                           (route, logs / "5_2_route.json"),
                           (finish, logs / "6_report.json"),
                           (drc, tmp_path / flow.DRC_FOLDER / flow.DRC_REPORT)):
        if source:
            shutil.copy(CASES / source, target)
    return tmp_path


# Corner slack report

def test_routed_report_known_answer():
    # The routed register's report: two path groups for each corner and type
    slacks = read_corner_slack(case("flow_corner_slack.rpt"))
    assert slacks == {
        ("max", "slow"): 7.2034, ("min", "slow"): 0.4345,
        ("max", "fast"): 7.6900, ("min", "fast"): 0.1795,
    }
    assert worst_slack(slacks, "max") == (7.2034, "slow")
    assert worst_slack(slacks, "min") == (0.1795, "fast")


def test_corner_order_does_not_matter():
    slow_first = read_corner_slack(case("flow_corner_slack.rpt"))
    fast_first = read_corner_slack(case("flow_corner_slack_fast_first.rpt"))
    assert fast_first == slow_first
    assert worst_slack(fast_first, "max") == (7.2034, "slow")
    assert worst_slack(fast_first, "min") == (0.1795, "fast")


def test_violated_setup_is_negative():
    # The slow corner's worse setup path comes ahead of its better one
    slacks = read_corner_slack(case("flow_corner_slack_violated.rpt"))
    assert slacks[("max", "slow")] == 6.81
    assert worst_slack(slacks, "max") == (-0.25, "fast")
    assert worst_slack(slacks, "min") == (0.05, "fast")


@pytest.mark.parametrize("name, message", [
    ("flow_corner_slack_no_fast.rpt", "no path for max at fast, min at fast"),
    ("flow_corner_slack_garbled.rpt", "line 26 is garbled"),
    ("flow_corner_slack_truncated.rpt", "ends inside a path"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        read_corner_slack(case(name))


def test_report_needs_its_unit():
    text = case("flow_corner_slack.rpt").replace("Time unit: ns", "Time unit: ps", 1)
    with pytest.raises(FlowError, match="Time unit"):
        read_corner_slack(text)


def test_empty_report_fails():
    with pytest.raises(FlowError):
        read_corner_slack("")


# Route and finish metrics

def test_route_count_is_the_last_iteration():
    assert read_route_violations(case("flow_route.json")) == 0
    assert read_route_violations(case("flow_route_three.json")) == 3


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(FlowError):
        read_route_violations(case(name))


def test_finish_metrics():
    finish = read_finish(case("flow_finish.json"))
    assert finish["setup_ws_ns"] == pytest.approx(7.20342)
    assert finish["hold_ws_ns"] == pytest.approx(0.179503)
    assert finish["cells"] == 38
    assert finish["die_area_um2"] == 9025


# Whole reading of a WORK_HOME

def test_main_prints_figures_once(tmp_path, capsys):
    assert flow.main(["--no-run", "--work", str(work_home(tmp_path))], environ={}) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines.count("setup_slack_ns = 7.2034") == 1
    assert lines.count("hold_slack_ns = 0.1795") == 1
    assert lines.count("route_violations = 0") == 1
    assert lines.count("drc_violations = 0") == 1
    assert sum(line.startswith("setup_slack_ns") for line in lines) == 1


@pytest.mark.parametrize("files", [
    {"report": None},
    {"route": None},
    {"finish": None},
    {"report": "flow_corner_slack_garbled.rpt"},
    {"finish": "flow_finish_disagrees.json"},
    {"drc": None},
    {"drc": "flow_drc_truncated.lyrdb"},
    {"drc": "flow_drc_no_rules.lyrdb"},
    {"drc": "flow_drc_other_cell.lyrdb"},
    {"drc": "flow_drc_unknown_rule.lyrdb"},
])
def test_main_fails_on_a_bad_work_home(tmp_path, capsys, files):
    assert flow.main(["--no-run", "--work", str(work_home(tmp_path, **files))], environ={}) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_main_fails_without_flow_home(tmp_path):
    assert flow.main(["--work", str(tmp_path / "flow")], environ={}) == 1


# Kit's DRC on the routed layout

def test_drc_report_known_answer():
    assert flow.read_drc_report(case("flow_drc_clean.lyrdb")) == {}
    assert flow.read_drc_report(case("flow_drc_violations.lyrdb")) == {"M1.b": 2, "Cnt.a": 1}


@pytest.mark.parametrize("name, message", [
    ("flow_drc_truncated.lyrdb", "not a report database"),
    ("flow_drc_no_rules.lyrdb", "names no rules"),
    ("flow_drc_other_cell.lyrdb", "cdta_third"),
    ("flow_drc_unknown_rule.lyrdb", "Cnt.zz"),
])
def test_bad_drc_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow.read_drc_report(case(name))


def test_drc_violations_are_counted_and_listed(tmp_path, capsys):
    home = work_home(tmp_path, drc="flow_drc_violations.lyrdb")
    assert flow.main(["--no-run", "--work", str(home)], environ={}) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines.count("drc_violations = 3") == 1
    assert "drc rule M1.b: 2" in lines


def test_drc_without_the_kit_fails(tmp_path):
    with pytest.raises(FlowError, match="DRC deck"):
        flow.run_drc(tmp_path, tmp_path / "no_pdk")


def test_drc_without_a_routed_layout_fails(tmp_path, monkeypatch):
    deck = tmp_path / "pdk" / flow.DRC_DECK
    deck.parent.mkdir(parents=True)
    deck.write_text("")
    with pytest.raises(FlowError, match="6_final.gds"):
        flow.run_drc(tmp_path / "work", tmp_path / "pdk")


def test_drc_that_stops_fails(tmp_path, monkeypatch):
    deck = tmp_path / "pdk" / flow.DRC_DECK
    deck.parent.mkdir(parents=True)
    deck.write_text("")
    gds = tmp_path / "work" / "results" / flow.RESULT_FOLDER / "6_final.gds"
    gds.parent.mkdir(parents=True)
    gds.write_text("")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "klayout").write_text("#!/bin/sh\nexit 3\n")
    (bin_dir / "klayout").chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_dir))
    with pytest.raises(FlowError, match="exit code 3"):
        flow.run_drc(tmp_path / "work", tmp_path / "pdk")


def test_main_fails_without_pdk_root(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", lambda work, home: 1.0)
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("")
    status = flow.main(["--work", str(work_home(tmp_path / "work"))],
                       environ={"FLOW_HOME": str(flow_home)})
    assert status == 1
    assert "PDK_ROOT" in capsys.readouterr().err
