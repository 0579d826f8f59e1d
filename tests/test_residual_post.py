"""Residual bench post script."""

import os
import shutil

import pytest

import residual
from conftest import CASES, run_post


def run_in(folder):
    return run_post("residual.py", folder)


def test_known_answer(tmp_path):
    print("residual post: known levels")
    shutil.copy(os.path.join(CASES, "residual_levels_known.txt"), tmp_path / "residual_levels.txt")
    shutil.copy(os.path.join(CASES, "residual_cint_known.txt"), tmp_path / "residual_cint.txt")
    shutil.copy(os.path.join(CASES, "residual_drift_known.txt"), tmp_path / "residual_drift.txt")
    result = run_in(tmp_path)
    assert result.returncode == 0, result.stderr
    # 3.3 pF x 3 mV / 1 ms = 9.9 pA of 262 nA
    assert "error_pct = 0.0038" in result.stdout
    # 3.3 pF x 31 mV / 1 ms = 102.3 pA of 205.1 nA
    assert "drift_pct = 0.0499" in result.stdout


def test_worst_in_both_orders():
    print("residual post: worst whichever level holds it")
    low = {"bias_na": 140.0, "code": 1, "step_v": 0.02}
    high = {"bias_na": 260.0, "code": 2, "step_v": -0.01}
    forward = max(map(abs, residual.errors_pct([low, high], 3.3e-12)))
    backward = max(map(abs, residual.errors_pct([high, low], 3.3e-12)))
    assert forward == backward == pytest.approx(100 * 3.3e-12 * 0.02 / 1e-3 * 1e9 / 140)


def test_sign_and_scale():
    print("residual post: a falling node is a negative residual of the right size")
    value, = residual.errors_pct([{"bias_na": 200.0, "code": 0, "step_v": -0.0606}], 3.3e-12)
    assert value == pytest.approx(-0.1, rel=1e-3)


def test_garbled_levels_fail():
    print("residual post: a garbled levels file")
    with pytest.raises(ValueError):
        residual.load_levels(os.path.join(CASES, "residual_levels_garbled.txt"))


def test_garbled_drift_fails():
    print("residual post: a garbled drift file")
    with pytest.raises(ValueError):
        residual.load_drift(os.path.join(CASES, "residual_drift_garbled.txt"))


def test_missing_drift_fails(tmp_path):
    print("residual post: levels without the drift row")
    shutil.copy(os.path.join(CASES, "residual_levels_known.txt"), tmp_path / "residual_levels.txt")
    shutil.copy(os.path.join(CASES, "residual_cint_known.txt"), tmp_path / "residual_cint.txt")
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "drift_pct" not in result.stdout


def test_missing_files_fail(tmp_path):
    print("residual post: an empty run folder")
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout
