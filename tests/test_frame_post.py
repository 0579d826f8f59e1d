"""Frame bench post script."""

import os

import pytest

import frame
from conftest import CASES, run_post


def figures_of(case):
    """Read a case record and return its figures."""
    return frame.report(*frame.read_record(os.path.join(CASES, case)))


def test_known_answer():
    print("frame post: known residuals and charges on 4 pF at 200 nA")
    figures = figures_of("frame_record_known.txt")
    assert figures["residual_pct"] == pytest.approx(0.2, abs=1e-9)
    assert figures["charge_error_pct"] == pytest.approx(1.0, abs=1e-9)
    assert figures["still_residual_pct"] == pytest.approx(0.1, abs=1e-9)
    assert figures["still_charge_error_pct"] == pytest.approx(2.0, abs=1e-9)
    assert figures["lines_residual_shift_pct"] == pytest.approx(0.1, abs=1e-9)
    assert figures["lines_charge_shift_pct"] == pytest.approx(-3.0, abs=1e-9)


def test_charge_is_judged_at_the_column():
    print("frame post: the column's charge is judged, the node's printed beside it")
    scalars, cases = frame.read_record(os.path.join(CASES, "frame_record_known.txt"))
    still = frame.case_figures(cases["still"], scalars["cint_f"])
    moving = frame.case_figures(cases["moving"], scalars["cint_f"])
    assert still["charge_error_pct"] == pytest.approx(2.0, abs=1e-9)
    assert still["node_charge_error_pct"] == pytest.approx(2.4, abs=1e-9)
    assert moving["charge_error_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert moving["node_charge_error_pct"] == pytest.approx(-0.6, abs=1e-9)


def test_runs_not_swapped():
    print("frame post: the moving run's figures come from the moving run")
    figures = figures_of("frame_record_swapped.txt")
    assert figures["residual_pct"] == pytest.approx(0.1, abs=1e-9)
    assert figures["charge_error_pct"] == pytest.approx(2.0, abs=1e-9)
    assert figures["lines_charge_shift_pct"] == pytest.approx(3.0, abs=1e-9)


def test_capacitance_scales_charge():
    print("frame post: half the capacitance halves the charge")
    scalars, cases = frame.read_record(os.path.join(CASES, "frame_record_known.txt"))
    scalars["cint_f"] /= 2
    figures = frame.report(scalars, cases)
    assert figures["charge_error_pct"] == pytest.approx(50.5, abs=1e-9)


def test_falling_dark_frame_reads_negative():
    print("frame post: the sign of a falling node")
    scalars, cases = frame.read_record(os.path.join(CASES, "frame_record_known.txt"))
    cases["moving"]["dark_step_v"] = -0.1
    record = frame.case_figures(cases["moving"], scalars["cint_f"])
    assert record["residual_pct"] == pytest.approx(-0.2, abs=1e-9)


def test_lines_that_did_not_move_fail():
    print("frame post: a moving run whose lines stood still")
    with pytest.raises(ValueError, match="moved only"):
        figures_of("frame_record_lines_still.txt")


def test_bias_far_from_200_fails():
    print("frame post: a bolometer at 180 nA")
    scalars, cases = frame.read_record(os.path.join(CASES, "frame_record_known.txt"))
    cases["still"]["bias_a"] = 180e-9
    with pytest.raises(ValueError, match="about 200 nA"):
        frame.report(scalars, cases)


def test_missing_line_fails():
    print("frame post: a record without the moving lit frame")
    with pytest.raises(ValueError, match="moving lit_step_v"):
        frame.read_record(os.path.join(CASES, "frame_record_missing.txt"))


def test_garbled_record_fails():
    print("frame post: a garbled record")
    with pytest.raises(ValueError):
        frame.read_record(os.path.join(CASES, "frame_record_garbled.txt"))


def test_missing_run_folder_exits_non_zero(tmp_path):
    print("frame post: a run folder with nothing in it")
    result = run_post("frame.py", tmp_path)
    assert result.returncode != 0
    assert "residual_pct" not in result.stdout


def test_whole_script_prints_figures(tmp_path):
    print("frame post: the script on a known record")
    result = run_post("frame.py", tmp_path, {"frame_record_known.txt": "frame_record.txt"})
    assert result.returncode == 0, result.stderr
    assert "residual_pct = 0.2000" in result.stdout
    assert "charge_error_pct = 1.0000" in result.stdout
