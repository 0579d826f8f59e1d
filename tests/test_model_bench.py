"""Model bench measurement: agreement in % of the transistors' full scale."""

import pytest

import model_bench


def level(code, dark, lit):
    return {"code": code, "dark_col_v": dark, "lit_col_v": lit}


def test_known_agreement():
    print("model bench: 30 mV off on a 1.5 V full scale is 2 %")
    transistors = [level(100, 0.010, 1.510)]
    model = [level(100, 0.010, 1.540)]
    assert model_bench.agreement_pct(model, transistors) == pytest.approx(2.0, rel=1e-9)


def test_worst_in_both_orders():
    print("model bench: the worst level wins whichever comes first, a dark frame included")
    transistors = [level(100, 0.0, 1.5), level(400, 0.0, 1.6)]
    model = [level(100, 0.015, 1.5), level(400, 0.0, 1.6 - 0.0075)]
    forward = model_bench.agreement_pct(model, transistors)
    backward = model_bench.agreement_pct(model[::-1], transistors[::-1])
    assert forward == pytest.approx(1.0, rel=1e-9)
    assert backward == pytest.approx(1.0, rel=1e-9)


def test_full_scale_is_the_smallest_step():
    print("model bench: full scale is the smallest lit-less-dark step on the transistors")
    rows = [level(1, 0.1, 1.8), level(2, 0.05, 1.45), level(3, -0.02, 1.6)]
    assert model_bench.full_scale(rows) == pytest.approx(1.4, rel=1e-9)
    assert model_bench.full_scale(rows[::-1]) == pytest.approx(1.4, rel=1e-9)


def test_missing_full_scale_fails():
    print("model bench: no transistor frames, or no rise for 5 nA, is no full scale")
    with pytest.raises(ValueError):
        model_bench.full_scale([])
    with pytest.raises(ValueError):
        model_bench.agreement_pct([level(1, 0.0, 0.0)], [level(1, 0.0, 0.0)])


def test_codes_must_match():
    print("model bench: the model's code must be the one run on the transistors")
    with pytest.raises(ValueError):
        model_bench.agreement_pct([level(100, 0.0, 1.5)], [level(101, 0.0, 1.5)])
