#!/usr/bin/env python3
import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RUN_PATH = Path("ihp-sg13g2") / "yerzo_sequencer" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_TOLERANCE = 0.005  # ns, the metrics round to six digits
UNCONSTRAINED = 1e9  # ns, beyond it a corner has no constrained path


class ReportError(ValueError):
    pass


# REPORTS
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def corner_slacks(path):
    """Worst slack for each (corner, check) from the lines 'CORNER setup|hold SLACK'."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        key = (words[0], words[1])
        if key in slacks:
            raise ReportError(f"{path}:{number}: {words[0]} {words[1]} given twice")
        try:
            value = float(words[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: slack {words[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: slack {words[2]!r} is not finite")
        if abs(value) >= UNCONSTRAINED:
            raise ReportError(f"{path}:{number}: {words[0]} {words[1]} has no constrained path")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    return value


def count(path, key):
    value = metric(path, key)
    if value != int(value) or value < 0:
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def worst_slacks(slack_report, final_metrics):
    """Worst setup and hold slack over both corners, checked against the flow's own metrics."""
    slacks = corner_slacks(slack_report)
    worst = {}
    for check in CHECKS:
        worst[check] = min(slacks[(corner, check)] for corner in CORNERS)
        recorded = metric(final_metrics, f"finish__timing__{check}__ws")
        if abs(recorded - worst[check]) > SLACK_TOLERANCE:
            raise ReportError(f"worst {check} slack {worst[check]} ns in {slack_report} "
                              f"disagrees with {recorded} ns in {final_metrics}")
    return worst["setup"], worst["hold"]


def route_violations(drc_report, route_metrics):
    """Violations left by the final detailed route; the report and the metric must agree."""
    listed = sum(line.startswith("violation type:") for line in read_text(drc_report).splitlines())
    recorded = count(route_metrics, "detailedroute__route__drc_errors")
    if listed != recorded:
        raise ReportError(f"{drc_report} lists {listed} violations, {route_metrics} records {recorded}")
    return recorded


def antenna_violations(antenna_report, final_metrics):
    read_text(antenna_report)
    return count(final_metrics, "finish__antenna__violating__nets")


def figures(work=WORK):
    reports = work / "reports" / RUN_PATH
    logs = work / "logs" / RUN_PATH
    layout = work / "results" / RUN_PATH / "6_final.gds"
    if not layout.is_file():
        raise ReportError(f"missing layout {layout}")
    final_metrics = logs / "6_report.json"
    setup, hold = worst_slacks(reports / "6_corner_slack.rpt", final_metrics)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json"),
        "antenna_violations": antenna_violations(reports / "6_antennas.log", final_metrics),
    }


# FLOW
def run_flow(work=WORK):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as handle:
        result = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow failed with status {result.returncode}; log in {log}", file=sys.stderr)
        return False
    return True


def main():
    if not run_flow():
        return 1

    try:
        values = figures()
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
