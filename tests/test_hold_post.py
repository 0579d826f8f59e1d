"""Hold bench post script."""


import pytest

from conftest import run_post


def run_case(tmp_path, case):
    return run_post("hold.py", tmp_path, {case: "hold_changes.txt"})


def figures_of(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().split("\n"))}


def test_worst_second(tmp_path):
    print("hold post: the worst change is the second of each pair")
    result = run_case(tmp_path, "hold_changes_known.txt")
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert found["change_pct"] == pytest.approx(0.05)
    assert found["step_change_pct"] == pytest.approx(0.02)


def test_worst_first(tmp_path):
    print("hold post: the worst change is the first of one pair")
    result = run_case(tmp_path, "hold_changes_reversed.txt")
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert found["change_pct"] == pytest.approx(0.07)
    assert found["step_change_pct"] == pytest.approx(0.09)


def test_missing_runs_fail(tmp_path):
    print("hold post: the step runs are absent")
    result = run_case(tmp_path, "hold_changes_missing.txt")
    assert result.returncode != 0
    assert "change_pct" not in result.stdout


def test_garbled_change_fails(tmp_path):
    print("hold post: a word where a change should be")
    result = run_case(tmp_path, "hold_changes_garbled.txt")
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    print("hold post: an empty run folder")
    result = run_post("hold.py", tmp_path)
    assert result.returncode != 0
