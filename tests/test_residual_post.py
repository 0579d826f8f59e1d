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
    # worst drift row: 3.3 pF x 25 mV / 1 ms = 82.5 pA of 143.6 nA
    assert "drift_pct = 0.0575" in result.stdout


def test_worst_in_both_orders():
    print("residual post: worst whichever level holds it")
    low = {"bias_na": 140.0, "code": 1, "step_v": 0.02}
    high = {"bias_na": 260.0, "code": 2, "step_v": -0.01}
    forward = max(map(abs, residual.errors_pct([low, high], 3.3e-12)))
    backward = max(map(abs, residual.errors_pct([high, low], 3.3e-12)))
    assert forward == backward == pytest.approx(100 * 3.3e-12 * 0.02 / 1e-3 * 1e9 / 140)


def test_drift_worst_in_both_orders(tmp_path):
    print("residual post: worst drift row whichever level holds it, a negative one included")
    rows = ["bias_na code step_v", "140.0 300 -0.0300", "200.0 482 0.0100", "260.0 700 0.0200"]
    for order, lines in (("forward", rows[1:]), ("backward", rows[:0:-1])):
        case = tmp_path / order
        case.mkdir()
        shutil.copy(os.path.join(CASES, "residual_levels_known.txt"), case / "residual_levels.txt")
        shutil.copy(os.path.join(CASES, "residual_cint_known.txt"), case / "residual_cint.txt")
        (case / "residual_drift.txt").write_text("\n".join([rows[0]] + lines) + "\n")
        result = run_in(case)
        assert result.returncode == 0, result.stderr
        # 3.3 pF x 30 mV / 1 ms = 99 pA of 140 nA
        assert "drift_pct = 0.0707" in result.stdout


def test_drift_rows_must_match_levels(tmp_path):
    print("residual post: a drift row missing for one level")
    shutil.copy(os.path.join(CASES, "residual_levels_known.txt"), tmp_path / "residual_levels.txt")
    shutil.copy(os.path.join(CASES, "residual_cint_known.txt"), tmp_path / "residual_cint.txt")
    (tmp_path / "residual_drift.txt").write_text("bias_na code step_v\n205.1 482 0.0310\n")
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "drift_pct" not in result.stdout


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
