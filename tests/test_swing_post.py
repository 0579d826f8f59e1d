"""Swing bench post script."""

import os

import pytest

import swing
from conftest import CASES, run_post

POINTS = 101


def run_case(tmp_path, case):
    return run_post("swing.py", tmp_path, {case: "swing_col.txt"})


def figures_of(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().split("\n"))}


def bump_inl_pct(position, bump=0.010, swing_v=1.45):
    """A lone bump on a straight line keeps (1 - leverage) of itself against the fitted line."""
    fractions = [k / (POINTS - 1) for k in range(POINTS)]
    mean = sum(fractions) / POINTS
    spread = sum((value - mean) ** 2 for value in fractions)
    leverage = 1 / POINTS + (position / (POINTS - 1) - mean) ** 2 / spread
    return abs(bump) * (1 - leverage) / swing_v * 100


def test_bump_early(tmp_path):
    print("swing post: 1.45 V ramp with +10 mV at point 10")
    result = run_case(tmp_path, "swing_bump_early.txt")
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert found["swing_v"] == pytest.approx(1.45, rel=1e-6)
    assert found["inl_pct"] == pytest.approx(bump_inl_pct(10), rel=1e-3)


def test_bump_late(tmp_path):
    print("swing post: 1.45 V ramp with -10 mV at point 90")
    result = run_case(tmp_path, "swing_bump_late.txt")
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert found["inl_pct"] == pytest.approx(bump_inl_pct(90), rel=1e-3)


def test_falling_output_is_negative_swing():
    print("swing post: a falling output")
    times, volts = swing.read_waveform(os.path.join(CASES, "swing_falling.txt"))
    found = swing.figures(times, volts)
    assert found["swing_v"] == pytest.approx(-1.45, rel=1e-6)
    assert found["inl_pct"] == pytest.approx(bump_inl_pct(10), rel=1e-3)


def test_uneven_time_fails(tmp_path):
    print("swing post: a sample out of step")
    result = run_case(tmp_path, "swing_uneven.txt")
    assert result.returncode != 0
    assert "swing_v" not in result.stdout


def test_half_window_fails(tmp_path):
    print("swing post: 0.5 ms in place of one integration")
    result = run_case(tmp_path, "swing_half_window.txt")
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    print("swing post: an empty run folder")
    result = run_post("swing.py", tmp_path)
    assert result.returncode != 0
