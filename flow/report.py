"""Flow figures of the search logic."""

import json
import math
import sys

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"


class ReportError(Exception):
    """A flow report that is missing, unreadable or lacks a figure."""


def load(path):
    """Return the metrics of one flow JSON report."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as problem:
        raise ReportError(f"cannot read {path}: {problem.strerror}") from problem
    except ValueError as problem:
        raise ReportError(f"{path} is not JSON: {problem}") from problem
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no table of metrics")
    return metrics


def number(metrics, key, path):
    """Return one finite number of a report."""
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path} gives {key} as {value!r}, not a number")
    return value


def count(metrics, key, path):
    """Return one count of a report."""
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path} gives {key} as {value!r}, not a count")
    return int(value)


def figures(route_path, report_path):
    """Return violations, worst setup slack and worst hold slack."""
    route = load(route_path)
    report = load(report_path)
    violations = sum(count(route, key, route_path) for key in ROUTE_KEYS)
    return violations, number(report, SETUP_KEY, report_path), number(report, HOLD_KEY, report_path)


def main(arguments):
    if len(arguments) != 2:
        print("usage: report.py 5_2_route.json 6_report.json", file=sys.stderr)
        return 2
    try:
        violations, setup, hold = figures(*arguments)
    except ReportError as problem:
        print(f"flow report: {problem}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
