"""Suppression bench post script."""

import os
import shutil

import numpy as np
import pytest

import suppression
from conftest import CASES, run_post

STEP = 2.2 / 1023


def run_in(folder):
    return run_post("suppression.py", folder)


def figures_of(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().split("\n"))}


def test_steepest_at_code_zero(tmp_path):
    print("suppression post: 66 + 145 x - 20 x^2 nA, steepest at code 0")
    shutil.copy(os.path.join(CASES, "suppression_steep_low.txt"), tmp_path / "suppression_sweep.txt")
    result = run_in(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert found["slope_max_na_per_v"] == pytest.approx(145 - 20 * 8 * STEP, rel=1e-4)
    assert found["code_step_max_na"] == pytest.approx(145 * STEP - 20 * STEP ** 2, rel=1e-4)


def test_steepest_at_code_1023(tmp_path):
    print("suppression post: 66 + 101 x + 20 x^2 nA, steepest at code 1023")
    shutil.copy(os.path.join(CASES, "suppression_steep_high.txt"), tmp_path / "suppression_sweep.txt")
    result = run_in(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert found["slope_max_na_per_v"] == pytest.approx(101 + 20 * (2 * 1015 + 8) * STEP, rel=1e-4)
    assert found["code_step_max_na"] == pytest.approx(101 * STEP + 20 * STEP ** 2 * (1023 ** 2 - 1022 ** 2), rel=1e-4)


def test_falling_sink_gives_negative_slope():
    print("suppression post: a sink that falls with the code")
    volts, amps = suppression.read_sweep(os.path.join(CASES, "suppression_steep_low.txt"))
    found = suppression.figures(volts, -amps)
    assert found["slope_max_na_per_v"] < 0
    assert found["code_step_max_na"] == pytest.approx(145 * STEP - 20 * STEP ** 2, rel=1e-4)


def test_missing_codes_fail(tmp_path):
    print("suppression post: a sweep that stops at code 999")
    lines = open(os.path.join(CASES, "suppression_steep_low.txt")).readlines()
    (tmp_path / "suppression_sweep.txt").write_text("".join(lines[:1000]))
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "slope_max_na_per_v" not in result.stdout


def test_half_code_steps_fail(tmp_path):
    print("suppression post: a sweep in steps of half a code")
    volts, amps = suppression.read_sweep(os.path.join(CASES, "suppression_steep_low.txt"))
    rows = np.column_stack([1.8 + (volts - 1.8) / 2, amps])
    np.savetxt(tmp_path / "suppression_sweep.txt", rows)
    result = run_in(tmp_path)
    assert result.returncode != 0


def test_garbled_sweep_fails(tmp_path):
    print("suppression post: a word where a current should be")
    lines = open(os.path.join(CASES, "suppression_steep_low.txt")).readlines()
    lines[500] = lines[500].split()[0] + " overflow\n"
    (tmp_path / "suppression_sweep.txt").write_text("".join(lines))
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "code_step_max_na" not in result.stdout


def test_missing_file_fails(tmp_path):
    print("suppression post: an empty run folder")
    result = run_in(tmp_path)
    assert result.returncode != 0
