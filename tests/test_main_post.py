"""Main bench post script."""

import os

import numpy as np
import pytest

import main
import schedule as plan
from conftest import CASES, run_post

CINT = 3.3e-12
BIAS = [140e-9, 180e-9, 220e-9, 260e-9]


def synthetic_wave(residuals_pct, charge_errors_pct, codes, cint=CINT, gains=(1.0,) * 4, biases=BIAS):
    """Build a sparse record whose figures are known exactly, the column following nint with a gain."""
    schedule = plan.build()
    times = [0.0, schedule.end]
    for frame in schedule.frames:
        times += [frame.first_sample, frame.last_sample, frame.last_sample + 1e-6]
    for _, (start, end) in schedule.searches:
        times += [start, end - 1e-6, end]
    for step in schedule.steps:
        times += [step.decide[0] + 1e-6, step.decide[1] + 2e-6, step.cds_sample, step.decision_sample]
    times = np.array(sorted(set(times)))
    wave = {"time": times, "v(xchan.xunit.nint)": np.full(times.shape, 1.5), "v(col)": np.full(times.shape, 0.9),
            "v(dec)": np.zeros(times.shape)}
    for bit in range(10):
        wave[f"v(c{bit})"] = np.zeros(times.shape)
    for number in range(1, 5):
        wave[f"v(bol{number})"] = np.full(times.shape, 2.0)
        wave[f"i(vam{number})"] = np.full(times.shape, biases[number - 1])
    for frame in schedule.frames:
        index = frame.bolometer - 1
        dark = residuals_pct[index] / 100 * BIAS[index] * plan.FRAME / cint
        step = dark + (1 + charge_errors_pct[index] / 100) * main.SIGNAL * plan.FRAME / cint if frame.lit else dark
        inside = (times > frame.first_sample) & (times <= frame.last_sample)
        wave["v(xchan.xunit.nint)"][inside] = 1.5 + step
        wave["v(col)"][inside] = 0.9 + gains[index] * step
    for number, (_, end) in schedule.searches:
        for bit in range(10):
            if codes[number - 1] >> bit & 1:
                wave[f"v(c{bit})"][times == end] = 1.0
    return wave


def test_known_answer(capsys):
    print("main post: known residuals and charges")
    wave = synthetic_wave([0.1, -0.3, 0.2, 0.05], [1.0, -2.5, 0.5, 0.0], [700, 600, 500, 400])
    figures = main.report(wave, plan.build(), CINT)
    assert figures["residual_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["charge_error_pct"] == pytest.approx(2.5, abs=1e-6)
    out = capsys.readouterr().out
    assert "code 700" in out and "code 400" in out
    assert "residual -0.300 %" in out


def test_column_charge_and_follower_gain(capsys):
    print("main post: charge at the column and the follower's gain")
    wave = synthetic_wave([0.2] * 4, [1.0] * 4, [0] * 4, gains=[0.98, 0.5, 1.0, 0.9])
    schedule = plan.build()
    charge = 1.01 * main.SIGNAL * plan.FRAME
    second = main.bolometer_figures(wave, schedule, CINT, 2)
    assert second["follower_gain"] == pytest.approx(0.5, abs=1e-9)
    assert second["charge_pc"] == pytest.approx(0.5 * charge * 1e12, abs=1e-9)
    assert second["node_charge_pc"] == pytest.approx(charge * 1e12, abs=1e-9)
    assert second["follower_offset_v"] == pytest.approx(0.9 - 1.5, abs=1e-9)
    assert main.report(wave, schedule, CINT)["follower_gain"] == pytest.approx(0.5, abs=1e-9)
    assert "follower gain 0.9800" in capsys.readouterr().out


def test_charge_is_judged_at_the_column():
    print("main post: a follower gain of 0.98 takes 2 % off the judged charge, not off the node's")
    wave = synthetic_wave([0.0] * 4, [1.0] * 4, [0] * 4, gains=[0.98] * 4)
    record = main.bolometer_figures(wave, plan.build(), CINT, 3)
    assert record["charge_error_pct"] == pytest.approx(100 * (1.01 * 0.98 - 1), abs=1e-6)
    assert record["node_charge_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert main.report(wave, plan.build(), CINT)["charge_error_pct"] == pytest.approx(1.02, abs=1e-6)


def test_lowest_gain_in_both_orders():
    print("main post: lowest follower gain picked whichever bolometer holds it")
    forward = main.report(synthetic_wave([0.0] * 4, [0.0] * 4, [0] * 4, gains=[0.9, 1, 1, 1]), plan.build(), CINT)
    backward = main.report(synthetic_wave([0.0] * 4, [0.0] * 4, [0] * 4, gains=[1, 1, 1, 0.9]), plan.build(), CINT)
    assert forward["follower_gain"] == pytest.approx(0.9, abs=1e-9)
    assert backward["follower_gain"] == pytest.approx(0.9, abs=1e-9)


def test_bias_off_its_target_fails():
    print("main post: a bolometer 1 nA off its target")
    for biases in ([141e-9, 180e-9, 220e-9, 260e-9], [140e-9, 180e-9, 220e-9, 259e-9]):
        with pytest.raises(ValueError, match="not its"):
            main.report(synthetic_wave([0.0] * 4, [0.0] * 4, [0] * 4, biases=biases), plan.build(), CINT)


def test_no_signal_fails():
    print("main post: a lit frame with no signal")
    wave = synthetic_wave([0.1] * 4, [-100.0] * 4, [0] * 4)
    with pytest.raises(ValueError, match="no signal"):
        main.report(wave, plan.build(), CINT)


def test_worst_in_both_orders():
    print("main post: worst picked whichever bolometer holds it")
    forward = main.report(synthetic_wave([0.4, 0.1, 0.1, 0.1], [0.1, 0.1, 0.1, -2.9], [1] * 4), plan.build(), CINT)
    backward = main.report(synthetic_wave([0.1, 0.1, 0.1, 0.4], [-2.9, 0.1, 0.1, 0.1], [1] * 4), plan.build(), CINT)
    assert forward == pytest.approx(backward)
    assert forward["residual_pct"] == pytest.approx(0.4, abs=1e-6)
    assert forward["charge_error_pct"] == pytest.approx(2.9, abs=1e-6)


def test_wrong_capacitance_shows():
    print("main post: a capacitance off by two moves the charge by half")
    wave = synthetic_wave([0.0] * 4, [0.0] * 4, [0] * 4)
    figures = main.report(wave, plan.build(), CINT / 2)
    assert figures["charge_error_pct"] == pytest.approx(50.0, abs=1e-6)


def test_falling_node_is_negative_residual():
    print("main post: the sign of a falling node")
    wave = synthetic_wave([-0.2] * 4, [0.0] * 4, [0] * 4)
    record = main.bolometer_figures(wave, plan.build(), CINT, 1)
    assert record["residual_pct"] == pytest.approx(-0.2, abs=1e-6)


def test_garbled_wave_fails():
    print("main post: a garbled record")
    with pytest.raises(ValueError):
        main.load_wave(os.path.join(CASES, "main_wave_garbled.txt"))


def test_garbled_capacitance_fails():
    print("main post: a garbled capacitance")
    with pytest.raises(ValueError):
        main.load_scalar(os.path.join(CASES, "main_cint_garbled.txt"))


def test_missing_run_folder_exits_non_zero(tmp_path):
    print("main post: a run folder with nothing in it")
    result = run_post("main.py", tmp_path)
    assert result.returncode != 0
    assert "residual_pct" not in result.stdout


def test_bias_setup_tracks_each_bolometer_alone():
    print("main schedule: each bias set-up holds while its bolometer is still selected, with no other selected")
    schedule = plan.build()
    assert [setup.bolometer for setup in schedule.setups] == [1, 2, 3, 4]
    for setup in schedule.setups:
        assert setup.select[0] <= setup.track[0] < setup.track[1] < setup.select[1]
        others = [other.select for other in schedule.setups if other is not setup]
        others += [window for _, window in schedule.searches] + [frame.select for frame in schedule.frames]
        assert all(end <= setup.select[0] or start >= setup.select[1] for start, end in others)
