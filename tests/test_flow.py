import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from flow import bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLACKS = CASES / "flow_corner_slack.rpt"
FINAL_METRICS = CASES / "flow_final_metrics.json"
DRC_REPORT = CASES / "flow_route_drc.rpt"
ROUTE_METRICS = CASES / "flow_route_metrics.json"


def write(path, text):
    path.write_text(text)
    return path


def metrics(path, **values):
    return write(path, json.dumps(values))


# SLACK
def test_slacks_of_a_real_run():
    assert bench.worst_slacks(SLACKS, FINAL_METRICS) == (599.4792, 0.1152)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_picked_in_either_order(tmp_path, order):
    values = {"slow": {"setup": 12.5, "hold": 0.31}, "fast": {"setup": 14.25, "hold": 0.07}}
    lines = [f"{corner} {check} {values[corner][check]}" for corner in order for check in ("setup", "hold")]
    report = write(tmp_path / "slack.rpt", "\n".join(lines) + "\n")
    final = metrics(tmp_path / "final.json", finish__timing__setup__ws=12.5, finish__timing__hold__ws=0.07)
    assert bench.worst_slacks(report, final) == (12.5, 0.07)


def test_negative_slack_is_kept(tmp_path):
    report = write(tmp_path / "slack.rpt", "slow setup -0.4\nslow hold 0.2\nfast setup 3.0\nfast hold -0.03\n")
    final = metrics(tmp_path / "final.json", finish__timing__setup__ws=-0.4, finish__timing__hold__ws=-0.03)
    assert bench.worst_slacks(report, final) == (-0.4, -0.03)


@pytest.mark.parametrize("text, message", [
    ("slow setup 1.0\nslow hold 0.2\nfast setup 2.0\n", "no slack for fast hold"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold n/a\n", "not a number"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold 0.1 ns\n", "unexpected line"),
    ("slow setup 1.0\nslow hold 0.2\ntyp setup 2.0\nfast setup 2.0\nfast hold 0.1\n", "unexpected line"),
    ("slow setup 1.0\nslow hold 0.2\nslow hold 0.3\nfast setup 2.0\nfast hold 0.1\n", "given twice"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold 1e30\n", "no constrained path"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nfast hold nan\n", "not finite"),
    ("", "no slack for slow setup"),
])
def test_garbled_slack_report_fails(tmp_path, text, message):
    report = write(tmp_path / "slack.rpt", text)
    with pytest.raises(bench.ReportError, match=message):
        bench.corner_slacks(report)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(bench.ReportError, match="missing report"):
        bench.worst_slacks(tmp_path / "slack.rpt", FINAL_METRICS)


def test_slack_disagreeing_with_metrics_fails(tmp_path):
    final = metrics(tmp_path / "final.json", finish__timing__setup__ws=599.479, finish__timing__hold__ws=0.2738)
    with pytest.raises(bench.ReportError, match="disagrees"):
        bench.worst_slacks(SLACKS, final)


# ROUTING
def test_route_violations_of_a_report_excerpt():
    assert bench.route_violations(DRC_REPORT, ROUTE_METRICS) == 4


def test_clean_route(tmp_path):
    report = write(tmp_path / "drc.rpt", "")
    route = metrics(tmp_path / "route.json", detailedroute__route__drc_errors=0)
    assert bench.route_violations(report, route) == 0


def test_route_report_disagreeing_with_metric_fails(tmp_path):
    route = metrics(tmp_path / "route.json", detailedroute__route__drc_errors=0)
    with pytest.raises(bench.ReportError, match="lists 4 violations"):
        bench.route_violations(DRC_REPORT, route)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(bench.ReportError, match="missing report"):
        bench.route_violations(tmp_path / "drc.rpt", ROUTE_METRICS)


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__drc_errors__iter:3\": 4}",
    "{\"detailedroute__route__drc_errors\": \"4\"}",
    "{\"detailedroute__route__drc_errors\": null}",
    "{\"detailedroute__route__drc_errors\": 2.5}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "[4]",
])
def test_garbled_route_metric_fails(tmp_path, text):
    route = write(tmp_path / "route.json", text)
    with pytest.raises(bench.ReportError):
        bench.route_violations(DRC_REPORT, route)


# ANTENNAS
def test_antenna_violations_count_nets(tmp_path):
    report = write(tmp_path / "antennas.log", "")
    final = metrics(tmp_path / "final.json", finish__antenna__violating__nets=3,
                    finish__antenna__violating__pins=5)
    assert bench.antenna_violations(report, final) == 3


def test_missing_antenna_report_fails(tmp_path):
    with pytest.raises(bench.ReportError, match="missing report"):
        bench.antenna_violations(tmp_path / "antennas.log", FINAL_METRICS)


def test_missing_antenna_metric_fails(tmp_path):
    report = write(tmp_path / "antennas.log", "")
    final = metrics(tmp_path / "final.json", detailedroute__antenna__violating__nets=0)
    with pytest.raises(bench.ReportError, match="has no finish__antenna__violating__nets"):
        bench.antenna_violations(report, final)


# WHOLE RUN
def flow_tree(work):
    reports = work / "reports" / bench.RUN_PATH
    logs = work / "logs" / bench.RUN_PATH
    results = work / "results" / bench.RUN_PATH
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(SLACKS, reports / "6_corner_slack.rpt")
    shutil.copy(DRC_REPORT, reports / "5_route_drc.rpt")
    write(reports / "6_antennas.log", "")
    shutil.copy(FINAL_METRICS, logs / "6_report.json")
    shutil.copy(ROUTE_METRICS, logs / "5_2_route.json")
    write(results / "6_final.gds", "")
    return reports, logs, results


def test_figures_of_a_run(tmp_path):
    flow_tree(tmp_path)
    assert bench.figures(tmp_path) == {
        "setup_slack_ns": 599.4792, "hold_slack_ns": 0.1152, "route_violations": 4, "antenna_violations": 0,
    }


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_antennas.log",
                                  "6_report.json", "5_2_route.json", "6_final.gds"])
def test_run_missing_a_file_fails(tmp_path, name):
    folders = flow_tree(tmp_path)
    next(folder / name for folder in folders if (folder / name).exists()).unlink()
    with pytest.raises(bench.ReportError, match="missing"):
        bench.figures(tmp_path)


# INPUT HASH
