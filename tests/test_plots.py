"""Readers of the datasheet plot script."""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "plots"))
import datasheet  # noqa: E402

POINTS = 101


def case(name):
    return os.path.join(CASES, name)


def make_run(folder, record_case, unit_netlists):
    """Lay out a run folder with its record and the unit's netlist files."""
    os.makedirs(folder / "netlists")
    shutil.copy(case(record_case), folder / "record.txt")
    for name in unit_netlists:
        (folder / "netlists" / name).write_text("* unit\n")


def test_record_known():
    print("plots: record of an extracted run")
    record = datasheet.read_record(case("plots_record_extracted.txt"))
    assert record["netlist"] == "extracted"
    assert record["commit"] == "1234567"
    assert record["seconds"] == 4
    assert record["status"] == 0
    assert record["command"].startswith("signoff sim signoff/penbolo.toml suppression ")


def test_record_with_schematic_command_but_extracted_fails():
    print("plots: record whose command says --schematic and whose netlist says extracted")
    with pytest.raises(ValueError, match="does not match"):
        datasheet.read_record(case("plots_record_mismatch.txt"))


def test_record_garbled_fails():
    print("plots: record with a time that is not a count")
    with pytest.raises(ValueError, match="seconds"):
        datasheet.read_record(case("plots_record_garbled.txt"))


def test_record_missing_fails(tmp_path):
    print("plots: no record")
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_record(str(tmp_path / "record.txt"))


def test_run_extracted(tmp_path):
    print("plots: run folder with the extracted unit's netlist")
    make_run(tmp_path / "suppression-extracted", "plots_record_extracted.txt", ["readout_unit.spice"])
    record = datasheet.read_run(str(tmp_path), "suppression-extracted")
    assert record["folder"] == str(tmp_path / "suppression-extracted")


def test_run_that_simulated_the_schematic_fails(tmp_path):
    print("plots: record says extracted, the run simulated the unit's schematic")
    make_run(tmp_path / "suppression-extracted", "plots_record_extracted.txt", ["readout_unit.schematic.spice"])
    with pytest.raises(ValueError, match="ran schematic"):
        datasheet.read_run(str(tmp_path), "suppression-extracted")


def test_run_without_netlists_fails(tmp_path):
    print("plots: run folder that holds no netlist of the unit")
    make_run(tmp_path / "suppression-extracted", "plots_record_extracted.txt", [])
    with pytest.raises(ValueError, match="cannot tell"):
        datasheet.read_run(str(tmp_path), "suppression-extracted")


def test_run_missing_fails(tmp_path):
    print("plots: no run folder")
    with pytest.raises(datasheet.MissingInput, match="make datasheet-runs"):
        datasheet.read_run(str(tmp_path), "suppression-extracted")


def test_sweep_known():
    print("plots: sink of 100 nA at code 0 rising evenly to 300 nA at code 1023")
    codes, sink_na, found = datasheet.read_sweep(case("plots_sweep_known.txt"))
    assert list(codes[:3]) == [0, 1, 2]
    assert codes[-1] == 1023
    assert sink_na[0] == pytest.approx(100, rel=1e-6)
    assert sink_na[512] == pytest.approx(100 + 200 * 512 / 1023, rel=1e-6)
    assert sink_na[-1] == pytest.approx(300, rel=1e-6)
    assert found["slope_max_na_per_v"] == pytest.approx(200 / 2.2, rel=1e-4)
    assert found["code_step_max_na"] == pytest.approx(200 / 1023, rel=1e-4)


def test_sweep_off_by_one_code_fails(tmp_path):
    print("plots: sweep that starts one code above 1.8 V")
    lines = open(case("plots_sweep_known.txt")).readlines()
    step = 2.2 / 1023
    last = 1.8 + 1024 * step
    shifted = tmp_path / "suppression_sweep.txt"
    shifted.write_text("".join(lines[1:]) + f" {last:.10e}  3.0e-07 \n")
    with pytest.raises(ValueError, match="code 0"):
        datasheet.read_sweep(str(shifted))


def test_sweep_garbled_fails():
    print("plots: sweep with a word in place of a current")
    with pytest.raises(ValueError):
        datasheet.read_sweep(case("plots_sweep_garbled.txt"))


def test_sweep_missing_fails(tmp_path):
    print("plots: no sweep")
    with pytest.raises(OSError):
        datasheet.read_sweep(str(tmp_path / "suppression_sweep.txt"))


def test_swing_known():
    print("plots: column line rising 1.45 V over 1 ms with +10 mV at point 10")
    charge_pc, volts, deviation_pct, found = datasheet.read_swing(case("plots_swing_known.txt"))
    assert charge_pc[0] == pytest.approx(0, abs=1e-9)
    assert charge_pc[50] == pytest.approx(2.5, rel=1e-6)
    assert charge_pc[-1] == pytest.approx(5.0, rel=1e-6)
    assert volts[-1] - volts[0] == pytest.approx(1.45, rel=1e-6)
    fractions = [k / (POINTS - 1) for k in range(POINTS)]
    mean = sum(fractions) / POINTS
    spread = sum((value - mean) ** 2 for value in fractions)
    leverage = 1 / POINTS + (10 / (POINTS - 1) - mean) ** 2 / spread
    expected = 0.010 * (1 - leverage) / 1.45 * 100
    assert deviation_pct[10] == pytest.approx(expected, rel=1e-3)
    assert max(abs(deviation_pct)) == pytest.approx(found["inl_pct"], rel=1e-9)


def test_swing_garbled_fails():
    print("plots: column line with a value that is not a number")
    with pytest.raises(ValueError):
        datasheet.read_swing(case("plots_swing_garbled.txt"))


def test_swing_missing_fails(tmp_path):
    print("plots: no column line waveform")
    with pytest.raises(OSError):
        datasheet.read_swing(str(tmp_path / "swing_col.txt"))


def test_charge_known():
    print("plots: charge of 5.05, 4.95 and 5.10 pC at own bias, 140 nA and 260 nA")
    levels = datasheet.read_charge_log(case("plots_charge_known.log"))
    assert levels["own bias"]["signed_pct"] == pytest.approx(1.0, rel=1e-6)
    assert levels["140 nA"]["signed_pct"] == pytest.approx(-1.0, rel=1e-6)
    assert levels["260 nA"]["signed_pct"] == pytest.approx(2.0, rel=1e-6)
    assert levels["140 nA"]["cal_code"] == 184
    assert levels["260 nA"]["bias_na"] == pytest.approx(260.012)
    assert levels["own bias"]["follower_gain"] == pytest.approx(0.9961)


def test_charge_garbled_fails():
    print("plots: charge log with a garbled charge")
    with pytest.raises(ValueError, match="not a number"):
        datasheet.read_charge_log(case("plots_charge_garbled.log"))


def test_charge_with_a_level_missing_fails():
    print("plots: charge log that stops after two bias levels")
    with pytest.raises(ValueError, match="bias levels"):
        datasheet.read_charge_log(case("plots_charge_two_levels.log"))


def test_charge_error_that_disagrees_with_charge_fails(tmp_path):
    print("plots: printed error of 3 % beside a charge of 5.05 pC")
    text = open(case("plots_charge_known.log")).read()
    changed = text.replace("error_pct = 1.0000000000e+00", "error_pct = 3.0000000000e+00", 1)
    assert changed != text
    path = tmp_path / "run.log"
    path.write_text(changed)
    with pytest.raises(ValueError, match="does not match"):
        datasheet.read_charge_log(str(path))


def test_charge_missing_fails(tmp_path):
    print("plots: no charge log")
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_charge_log(str(tmp_path / "run.log"))


def test_spread_in_both_orders():
    print("plots: least and greatest over the corners, in both orders")
    assert datasheet.spread({"tt": 2.0, "ss_cold": 1.0, "ff_hot": 3.0}) == (1.0, 2.0, 3.0)
    assert datasheet.spread({"tt": 2.0, "ss_cold": 3.0, "ff_hot": 1.0}) == (1.0, 2.0, 3.0)


def test_spread_missing_corner_fails():
    print("plots: a figure without its ff_hot value")
    with pytest.raises(datasheet.MissingInput, match="ff_hot"):
        datasheet.spread({"tt": 2.0, "ss_cold": 1.0})


def search_text(corners=datasheet.CORNERS, skip=()):
    """Model search records with residual 0.01 nA x ((bias - 130) mod 20) x (corner index + 1),
    negative at ff_hot, and code 100 + 5 x (bias - 130) + corner index."""
    lines = ["# generated by model/search_records.py from the model bench's runs in build/records/model-fit"]
    for corner in corners:
        changes = "" if corner == "ff_hot" else " with changes"
        lines.append(f"# {corner} parameters from signoff run at corner {corner}, nominal, folder "
                     f"build/records/model-fit/spec/model/{corner}, project at commit 1234567{changes}")
    lines.append("corner,bias_na,code,residual_na,residual_pct")
    for index, corner in enumerate(corners):
        sign = -1 if corner == "ff_hot" else 1
        for bias in range(130, 271):
            if (corner, bias) in skip:
                continue
            residual_na = sign * 0.01 * ((bias - 130) % 20) * (index + 1)
            lines.append(f"{corner},{bias},{100 + 5 * (bias - 130) + index},{residual_na:.4f},"
                         f"{100 * residual_na / bias:.4f}")
    return "\n".join(lines) + "\n"


def write_search(tmp_path, text):
    path = tmp_path / "model_search.csv"
    path.write_text(text)
    return str(path)


def test_search_known(tmp_path):
    print("plots: model search records with a known residual at every bias")
    searches = datasheet.read_residual_against_bias(write_search(tmp_path, search_text()))
    tt, ss_cold, ff_hot = (searches[corner] for corner in datasheet.CORNERS)
    assert list(tt["bias_na"][[0, 10, -1]]) == [130, 140, 270]
    assert tt["residual_pct"][10] == pytest.approx(100 * 0.1 / 140, abs=1e-4)
    assert ss_cold["residual_na"][19] == pytest.approx(0.38)
    assert ss_cold["residual_pct"][19] == pytest.approx(100 * 0.38 / 149, abs=1e-4)
    assert ff_hot["residual_pct"][19] == pytest.approx(-100 * 0.57 / 149, abs=1e-4)
    assert datasheet.worst_signed(ff_hot["residual_pct"]) == pytest.approx(-0.3826, abs=1e-4)
    assert tt["code"][0] == 100
    assert ff_hot["code"][-1] == 802
    assert tt["commit"] == "1234567 with changes"
    assert ff_hot["commit"] == "1234567"


def test_search_of_the_project():
    print("plots: the project's model search records read whole")
    searches = datasheet.read_residual_against_bias(datasheet.MODEL_SEARCH)
    assert set(searches) == set(datasheet.CORNERS)


def test_search_garbled_fails():
    print("plots: model search records with a letter in a code")
    with pytest.raises(ValueError, match="not a number"):
        datasheet.read_residual_against_bias(case("plots_residual_search_garbled.csv"))


def test_search_missing_fails(tmp_path):
    print("plots: no model search records")
    with pytest.raises(datasheet.MissingInput, match="model-records"):
        datasheet.read_residual_against_bias(str(tmp_path / "model_search.csv"))


def test_search_without_a_corner_fails(tmp_path):
    print("plots: model search records without ff_hot")
    with pytest.raises(ValueError, match="no search at ff_hot"):
        datasheet.read_residual_against_bias(write_search(tmp_path, search_text(corners=("tt", "ss_cold"))))


def test_search_without_a_bias_fails(tmp_path):
    print("plots: model search records without 200 nA at ss_cold")
    with pytest.raises(ValueError, match="1 biases missing at ss_cold, first 200"):
        datasheet.read_residual_against_bias(write_search(tmp_path, search_text(skip={("ss_cold", 200)})))


def test_search_with_a_bias_twice_fails(tmp_path):
    print("plots: model search records with 140 nA twice at tt")
    text = search_text()
    row = next(line for line in text.splitlines() if line.startswith("tt,140,"))
    with pytest.raises(ValueError, match="unexpected bias 140"):
        datasheet.read_residual_against_bias(write_search(tmp_path, text + row + "\n"))


def test_search_percent_twice_the_current_fails(tmp_path):
    print("plots: model search row whose % is twice its current over the bias")
    text = search_text()
    changed = text.replace("tt,140,150,0.1000,0.0714", "tt,140,150,0.1000,0.1429")
    assert changed != text
    with pytest.raises(ValueError, match="does not match"):
        datasheet.read_residual_against_bias(write_search(tmp_path, changed))


def test_search_with_columns_swapped_fails(tmp_path):
    print("plots: model search records whose header swaps the residual columns")
    text = search_text().replace("residual_na,residual_pct", "residual_pct,residual_na")
    with pytest.raises(ValueError, match="header"):
        datasheet.read_residual_against_bias(write_search(tmp_path, text))


def test_search_without_its_fit_named_fails(tmp_path):
    print("plots: model search records with no comment line for ss_cold")
    text = "".join(line + "\n" for line in search_text().splitlines() if not line.startswith("# ss_cold"))
    with pytest.raises(ValueError, match="names the fit at ss_cold"):
        datasheet.read_residual_against_bias(write_search(tmp_path, text))


def test_residual_log_known():
    print("plots: residual +0.150, -0.050 and +0.010 % at 140, 200 and 260 nA")
    levels = datasheet.read_residual_log(case("plots_residual_known.log"))
    assert sorted(levels) == [140, 200, 260]
    assert levels[140]["residual_pct"] == pytest.approx(0.150)
    assert levels[200]["residual_pct"] == pytest.approx(-0.050)
    assert levels[260]["residual_pct"] == pytest.approx(0.010)
    assert levels[140]["residual_na"] == pytest.approx(0.210)
    assert levels[200]["bias_na"] == pytest.approx(199.98)
    assert levels[140]["code"] == 180
    assert levels[260]["code"] == 834
    assert levels[140]["model_na"] == pytest.approx(0.179)


def test_residual_log_of_the_wrong_sign_fails(tmp_path):
    print("plots: residual log with +0.210 nA printed as -0.150 %")
    text = open(case("plots_residual_known.log")).read()
    changed = text.replace("(+0.150 %)", "(-0.150 %)")
    assert changed != text
    path = tmp_path / "command.log"
    path.write_text(changed)
    with pytest.raises(ValueError, match="does not match"):
        datasheet.read_residual_log(str(path))


def test_residual_log_twice_the_percent_fails(tmp_path):
    print("plots: residual log with +0.210 nA at 140 nA printed as +0.300 %")
    text = open(case("plots_residual_known.log")).read()
    changed = text.replace("(+0.150 %)", "(+0.300 %)")
    path = tmp_path / "command.log"
    path.write_text(changed)
    with pytest.raises(ValueError, match="does not match"):
        datasheet.read_residual_log(str(path))


def test_residual_log_worst_that_disagrees_fails(tmp_path):
    print("plots: residual log whose error_pct is not its worst level")
    text = open(case("plots_residual_known.log")).read()
    changed = text.replace("error_pct = 0.1500", "error_pct = 0.0500")
    assert changed != text
    path = tmp_path / "command.log"
    path.write_text(changed)
    with pytest.raises(ValueError, match="error_pct"):
        datasheet.read_residual_log(str(path))


def test_residual_log_unfinished_fails(tmp_path):
    print("plots: residual log that stops before error_pct")
    lines = open(case("plots_residual_known.log")).readlines()
    path = tmp_path / "command.log"
    path.write_text("".join(lines[:4]))
    with pytest.raises(ValueError, match="did not finish"):
        datasheet.read_residual_log(str(path))


def test_residual_log_garbled_fails():
    print("plots: residual log with a garbled residual")
    with pytest.raises(ValueError, match="not a number"):
        datasheet.read_residual_log(case("plots_residual_garbled.log"))


def test_residual_log_truncated_line_fails(tmp_path):
    print("plots: residual log whose 200 nA line is cut short")
    text = open(case("plots_residual_known.log")).read()
    changed = text.replace("199.98 nA on the transistors; code 473", "199.98 nA on the")
    path = tmp_path / "command.log"
    path.write_text(changed)
    with pytest.raises(ValueError, match="unreadable"):
        datasheet.read_residual_log(str(path))


def test_residual_log_with_a_level_missing_fails():
    print("plots: residual log without its 260 nA level")
    with pytest.raises(ValueError, match="260 nA missing"):
        datasheet.read_residual_log(case("plots_residual_two_levels.log"))


def test_residual_log_missing_fails(tmp_path):
    print("plots: no residual log")
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_residual_log(str(tmp_path / "command.log"))


def test_worst_signed_in_both_orders():
    print("plots: worst residual with its sign, in both orders")
    assert datasheet.worst_signed([0.2, -0.3, 0.1]) == -0.3
    assert datasheet.worst_signed([0.1, -0.3, 0.2]) == -0.3
    assert datasheet.worst_signed([0.3, -0.2]) == 0.3
    assert datasheet.worst_signed([-0.2, 0.3]) == 0.3


def test_worst_signed_of_nothing_fails():
    print("plots: worst of no residual")
    with pytest.raises(ValueError):
        datasheet.worst_signed([])


def test_script_without_runs_fails(tmp_path):
    print("plots: the script on an empty runs folder")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "plots", "datasheet.py"), str(tmp_path),
                             str(tmp_path / "plots")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "make datasheet-runs" in result.stderr
    assert not (tmp_path / "plots").exists()


def test_limits_known():
    print("plots: limits of the sink range and the charge")
    limits = datasheet.read_limits(case("plots_limits_known.toml"))
    assert limits == {"suppression_low": 140.0, "suppression_high": 260.0, "charge": 3.0}


def test_limits_of_the_project():
    print("plots: the project's limits file holds every limit the plots draw")
    limits = datasheet.read_limits(datasheet.LIMITS, datasheet.LIMIT_ROWS | datasheet.RESIDUAL_LIMIT_ROWS)
    assert limits["suppression_low"] < limits["suppression_high"]
    assert limits["residual"] > 0


def test_limits_without_the_residual_row_fail():
    print("plots: limits file without the residual row")
    with pytest.raises(ValueError, match="no row residual"):
        datasheet.read_limits(case("plots_limits_known.toml"), datasheet.RESIDUAL_LIMIT_ROWS)


def test_limits_with_the_wrong_bound_fail():
    print("plots: a sink row with a max where its min belongs")
    with pytest.raises(ValueError, match="suppression_high has no min"):
        datasheet.read_limits(case("plots_limits_no_bound.toml"))


def test_limits_garbled_fail():
    print("plots: limits file that is not TOML")
    with pytest.raises(ValueError):
        datasheet.read_limits(case("plots_limits_garbled.toml"))


def test_limits_missing_fail(tmp_path):
    print("plots: no limits file")
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_limits(str(tmp_path / "penbolo.limits.toml"))
