#!/usr/bin/env python3
# Flow figures from the stock flow's reports

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}

# The per-corner slack must match the flow's own worst slack over both corners
WORST_TOLERANCE_NS = 0.001

SECTION = re.compile(r"^finish report_checks -path_delay (max|min) -corner (\S+)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"^violation type: \S")


class ReportError(Exception):
    pass


def progress(text):
    print(f"flow_figures.py: {text}", file=sys.stderr, flush=True)


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    progress(f"reading {path}")
    return path.read_text()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics table")
    return metrics


def metric(metrics, key, path, kind=float):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    if kind is int and value != int(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    if not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}")
    return kind(value)


def path_slack(lines, delay, corner, where):
    """Slack of one path block, checked against its section."""
    types = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Path Type:")]
    corners = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Corner:")]
    slack_lines = [line for line in lines if "slack (" in line]
    if types != [delay]:
        raise ReportError(f"{where}: path type {types}, expected [{delay!r}]")
    if corners != [corner]:
        raise ReportError(f"{where}: corner {corners}, expected [{corner!r}]")
    if len(slack_lines) != 1:
        raise ReportError(f"{where}: {len(slack_lines)} slack lines in one path")
    match = SLACK.match(slack_lines[0])
    if not match:
        raise ReportError(f"{where}: cannot read {slack_lines[0].strip()!r}")
    text, verdict = match.groups()
    if (verdict == "MET") == text.startswith("-"):
        raise ReportError(f"{where}: slack {text} marked {verdict}")
    return float(text)


def corner_slacks(path):
    """Worst slack for each (delay, corner) section of the per-corner report."""
    sections = {}
    current = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = SECTION.match(line)
        if match:
            key = match.groups()
            if key in sections:
                raise ReportError(f"{path}:{number}: section {key} appears twice")
            sections[key] = current = []
        elif line.startswith("=" * 20):
            current = None
        elif current is not None:
            current.append((number, line))

    worst = {}
    for (delay, corner), lines in sections.items():
        if corner not in CORNERS:
            raise ReportError(f"{path}: unknown corner {corner}")
        blocks = []
        for number, line in lines:
            if line.startswith("Startpoint:"):
                blocks.append((number, []))
            elif not blocks:
                if line.strip() and not line.startswith("-" * 20):
                    raise ReportError(f"{path}:{number}: unexpected {line.strip()!r} before the first path")
                continue
            blocks[-1][1].append(line)
        if not blocks:
            raise ReportError(f"{path}: no paths for {CHECKS[delay]} at {corner}")
        slacks = [path_slack(block, delay, corner, f"{path}:{number}") for number, block in blocks]
        worst[(delay, corner)] = min(slacks)

    for corner in CORNERS:
        for delay in CHECKS:
            if (delay, corner) not in worst:
                raise ReportError(f"{path}: no {CHECKS[delay]} section for corner {corner}")
    return worst


def check_worst(worst, metrics, path):
    """The least per-corner slack must be the flow's own worst slack."""
    for delay, check in CHECKS.items():
        overall = metric(metrics, f"finish__timing__{check}__ws", path)
        least = min(worst[(delay, corner)] for corner in CORNERS)
        if abs(least - overall) > WORST_TOLERANCE_NS:
            raise ReportError(
                f"{check} slack {least} ns at the corners, but {overall} ns in {path}")


def route_violations(metrics_path, drc_path):
    """Detailed-route violations, with the DRC report as a second count."""
    metrics = read_metrics(metrics_path)
    if metric(metrics, "detailedroute__flow__errors__count", metrics_path, int) != 0:
        raise ReportError(f"{metrics_path}: detailed route reported errors")
    count = metric(metrics, "detailedroute__route__drc_errors", metrics_path, int)
    if count < 0:
        raise ReportError(f"{metrics_path}: violation count {count}")

    listed = 0
    for number, line in enumerate(read_text(drc_path).splitlines(), 1):
        if VIOLATION.match(line):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{drc_path}:{number}: cannot read {line.strip()!r}")
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations, {metrics_path} counts {count}")
    return count


def figures(reports, logs):
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    if metric(final, "finish__flow__errors__count", final_path, int) != 0:
        raise ReportError(f"{final_path}: the final report step had errors")

    worst = corner_slacks(reports / "6_finish_corners.rpt")
    check_worst(worst, final, final_path)
    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")

    values = [("route_violations", str(violations))]
    for delay, check in CHECKS.items():
        for corner in CORNERS:
            values.append((f"{check}_slack_{corner}_ns", f"{worst[(delay, corner)]:.4f}"))
    return values


def main():
    parser = argparse.ArgumentParser(description="Print the flow's route and slack figures.")
    parser.add_argument("--reports", type=Path, required=True, help="the flow's reports folder")
    parser.add_argument("--logs", type=Path, required=True, help="the flow's logs folder")
    arguments = parser.parse_args()
    try:
        values = figures(arguments.reports, arguments.logs)
    except ReportError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
