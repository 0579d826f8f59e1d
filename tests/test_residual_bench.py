"""Residual bench measurement: bias check, slope check, worst residual, apply table reader."""

import os

import pytest

import residual_bench
from conftest import CASES


def case(code, bias, residual):
    return {"code": code, "bias_a": bias, "residual_a": residual}


def test_bias_check_catches_norton_shift():
    print("residual bench: a model given 140.00 nA against transistors carrying 141.06 nA fails")
    with pytest.raises(ValueError):
        residual_bench.check_bias(140.00e-9, 141.06e-9)
    with pytest.raises(ValueError):
        residual_bench.check_bias(141.06e-9, 140.00e-9)
    residual_bench.check_bias(140.00e-9, 140.04e-9)


def test_known_error_and_sign():
    print("residual bench: -0.7 nA at 140 nA is -0.5 %, and the worst keeps its size in both orders")
    low = residual_bench.error_pct(case(10, 140e-9, -0.7e-9))
    high = residual_bench.error_pct(case(900, 260e-9, 0.26e-9))
    assert low == pytest.approx(-0.5, rel=1e-9)
    assert high == pytest.approx(0.1, rel=1e-9)
    assert residual_bench.worst_pct([low, high]) == pytest.approx(0.5, rel=1e-9)
    assert residual_bench.worst_pct([high, low]) == pytest.approx(0.5, rel=1e-9)


def test_no_bias_or_no_level_fails():
    print("residual bench: a zero bias or no level cannot be judged")
    with pytest.raises(ValueError):
        residual_bench.error_pct(case(0, 0.0, 1e-9))
    with pytest.raises(ValueError):
        residual_bench.worst_pct([])


def test_slope_check():
    print("residual bench: code plus 5 must follow the sink table; a reading compressed by half fails")
    sink = [100e-9 + 0.2e-9 * code for code in range(1024)]
    found = case(500, 200e-9, 0.05e-9)
    good = case(505, 200e-9, 0.05e-9 - 1.0e-9)
    assert residual_bench.check_slope(found, good, sink) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(ValueError):
        residual_bench.check_slope(found, case(505, 200e-9, 0.05e-9 - 0.5e-9), sink)
    with pytest.raises(ValueError):
        residual_bench.check_slope(found, case(505, 200e-9, 0.05e-9 + 1.0e-9), sink)
    top = case(1023, 260e-9, 20e-9)
    below = case(1018, 260e-9, 21e-9)
    assert residual_bench.check_slope(top, below, sink) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(ValueError):
        residual_bench.check_slope(found, case(510, 200e-9, -1.95e-9), sink)


def test_apply_table_known():
    print("residual bench: the apply table's three cases of two levels")
    rows = residual_bench.read_apply(os.path.join(CASES, "residual_apply_known.txt"), 2)
    assert rows[0]["found"] == case(180, 140e-9, 0.21e-9)
    assert rows[1]["drift"]["residual_a"] == pytest.approx(-0.6e-9)


def test_apply_table_bad():
    print("residual bench: a missing, short, garbled or reordered apply table fails")
    with pytest.raises(ValueError):
        residual_bench.read_apply(os.path.join(CASES, "no_such_file.txt"), 2)
    with pytest.raises(ValueError):
        residual_bench.read_apply(os.path.join(CASES, "residual_apply_known.txt"), 3)
    with pytest.raises(ValueError):
        residual_bench.read_apply(os.path.join(CASES, "residual_apply_garbled.txt"), 2)
    with pytest.raises(ValueError):
        residual_bench.read_apply(os.path.join(CASES, "residual_apply_reordered.txt"), 2)
