"""Flow figures reader."""

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "flow"))
import report  # noqa: E402

SCRIPT = os.path.join(ROOT, "flow", "report.py")
FIGURE_NAMES = ("violations", "setup_slack_ns", "hold_slack_ns")


def run_report(route, final):
    return subprocess.run([sys.executable, SCRIPT, route, final], capture_output=True, text=True)


def case(name):
    return os.path.join(CASES, name)


def assert_failed(result):
    assert result.returncode != 0
    assert not any(line.startswith(FIGURE_NAMES) for line in result.stdout.splitlines())
    assert not any(line.startswith(("Error", "ERROR", "Fatal", "error:")) for line in result.stdout.splitlines())


def test_known_answer():
    print("flow report: 3 routing errors and 2 antenna nets, negative hold slack")
    result = run_report(case("flow_route_known.json"), case("flow_report_known.json"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 5", "setup_slack_ns = 77.8521", "hold_slack_ns = -0.0412"]


def test_clean_route():
    print("flow report: clean route")
    result = run_report(case("flow_route_clean.json"), case("flow_report_known.json"))
    assert result.returncode == 0, result.stderr
    assert "violations = 0" in result.stdout.splitlines()


def test_figures_keep_setup_and_hold_apart():
    print("flow report: setup and hold are not swapped")
    violations, setup, hold = report.figures(case("flow_route_known.json"), case("flow_report_known.json"))
    assert (violations, setup, hold) == (5, pytest.approx(77.8521), pytest.approx(-0.0412))


def test_missing_file(tmp_path):
    print("flow report: missing report fails")
    assert_failed(run_report(case("flow_route_known.json"), str(tmp_path / "6_report.json")))
    assert_failed(run_report(str(tmp_path / "5_2_route.json"), case("flow_report_known.json")))


def test_garbled_file():
    print("flow report: truncated report fails")
    assert_failed(run_report(case("flow_route_known.json"), case("flow_report_truncated.json")))


def test_missing_key():
    print("flow report: report without hold slack fails")
    assert_failed(run_report(case("flow_route_known.json"), case("flow_report_no_hold.json")))


def test_text_value():
    print("flow report: slack given as text fails")
    assert_failed(run_report(case("flow_route_known.json"), case("flow_report_text_slack.json")))


def test_fractional_count():
    print("flow report: a count of 1.5 violations fails")
    assert_failed(run_report(case("flow_route_fraction.json"), case("flow_report_known.json")))


def test_not_a_number(tmp_path):
    print("flow report: NaN slack fails")
    final = tmp_path / "6_report.json"
    final.write_text('{"finish__timing__setup__ws": NaN, "finish__timing__hold__ws": 0.3}\n')
    assert_failed(run_report(case("flow_route_clean.json"), str(final)))


def test_wrong_arguments():
    print("flow report: one file only fails")
    result = subprocess.run([sys.executable, SCRIPT, case("flow_route_clean.json")], capture_output=True, text=True)
    assert_failed(result)
