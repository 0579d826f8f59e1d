"""Coupling onto the hold and integration nodes from the extracted unit and array."""

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = os.path.join(ROOT, "layout", "coupling.py")


def run_case(case, array=False):
    options = ["--array"] if array else []
    return subprocess.run([sys.executable, SCRIPT, *options, os.path.join(CASES, case)], capture_output=True, text=True)


def table_of(text):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] != "net":
            rows[words[0]] = [float(word) for word in words[1:]]
    return rows


def integration_table_of(text):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "nint":
            rows[words[1]] = [float(word) for word in words[2:]]
    return rows


def total_of(text):
    for line in text.splitlines():
        if line.startswith("total_fc"):
            return float(line.split("=")[1])
    return None


def test_known_coupling():
    print("coupling: nint, vsupp, col, supp and a triode inner node, in both node orders")
    result = run_case("coupling_known.spice")
    assert result.returncode == 0, result.stderr
    rows = table_of(result.stdout)
    assert rows["nint"] == pytest.approx([0.05, 2.47, 0.1235], abs=1e-4)
    assert rows["vsupp"] == pytest.approx([0.05, 3.0, 0.15], abs=1e-4)
    assert rows["col"] == pytest.approx([0.02, 2.65, 0.053], abs=1e-4)
    assert rows["supp"] == pytest.approx([0.01, 5.5, 0.055], abs=1e-4)
    assert rows["net7"] == pytest.approx([0.2, 0.01, 0.002], abs=1e-4)
    assert rows["vss"][2] == 0.0
    assert total_of(result.stdout) == pytest.approx(0.3835, abs=1e-4)


def test_over_limit_fails():
    print("coupling: 0.21 fF from nint is 0.52 fC, over the limit")
    result = run_case("coupling_over.spice")
    assert result.returncode != 0
    assert total_of(result.stdout) == pytest.approx(0.5187, abs=1e-4)


def test_net_without_swing_fails():
    print("coupling: a net that the swing table does not know")
    result = run_case("coupling_unknown_net.spice")
    assert result.returncode != 0
    assert "net3" in result.stderr
    assert total_of(result.stdout) is None


def test_garbled_value_fails():
    print("coupling: a capacitor value that is not a number")
    result = run_case("coupling_garbled.spice")
    assert result.returncode != 0
    assert total_of(result.stdout) is None


def test_missing_hold_fails():
    print("coupling: a netlist with no hold node")
    result = run_case("coupling_no_hold.spice")
    assert result.returncode != 0
    assert total_of(result.stdout) is None


def test_truncated_netlist_fails():
    print("coupling: a netlist cut off before .ends")
    result = run_case("coupling_truncated.spice")
    assert result.returncode != 0
    assert total_of(result.stdout) is None


def test_missing_file_fails():
    print("coupling: no netlist")
    result = run_case("coupling_absent.spice")
    assert result.returncode != 0
    assert total_of(result.stdout) is None


def test_array_known_coupling():
    print("coupling in the array: lines, a neighbour's nint, a bolometer and a triode node onto the middle nhold")
    result = run_case("coupling_array_known.spice", array=True)
    assert result.returncode == 0, result.stderr
    rows = table_of(result.stdout)
    assert rows["supp_row1"] == pytest.approx([0.02, 5.5, 0.11], abs=1e-4)
    assert rows["vsupp_column1"] == pytest.approx([0.05, 3.0, 0.15], abs=1e-4)
    assert rows["unit_row1_column2.nint"] == pytest.approx([0.01, 2.47, 0.0247], abs=1e-4)
    assert rows["bol2_row0_column1"] == pytest.approx([0.02, 2.7, 0.054], abs=1e-4)
    assert rows["a_10_20#"] == pytest.approx([0.2, 0.01, 0.002], abs=1e-4)
    assert rows["suppb"] == pytest.approx([0.01, 5.5, 0.055], abs=1e-4)
    assert "col_column2" not in rows
    assert total_of(result.stdout) == pytest.approx(0.3957, abs=1e-4)


def test_array_integration_node():
    print("coupling in the array: moving nets onto the middle nint, in both node orders, levels left out")
    result = run_case("coupling_array_known.spice", array=True)
    assert result.returncode == 0, result.stderr
    rows = integration_table_of(result.stdout)
    assert rows["rst_row1"] == pytest.approx([0.1, 5.5, 0.55], abs=1e-4)
    assert rows["unit_row1_column0.nint"] == pytest.approx([0.02, 2.47, 0.0494], abs=1e-4)
    assert rows["col_column1"] == pytest.approx([0.01, 2.65, 0.0265], abs=1e-4)
    assert "vpc_row1" not in rows
    assert "vss" not in rows


def test_array_unknown_net_fails():
    print("coupling in the array: an unnamed net outside the triode stack")
    result = run_case("coupling_array_unknown.spice", array=True)
    assert result.returncode != 0
    assert "a_5_5#" in result.stderr
    assert total_of(result.stdout) is None


def test_array_unknown_line_fails():
    print("coupling in the array: a row line of no known name")
    result = run_case("coupling_array_bad_line.spice", array=True)
    assert result.returncode != 0
    assert "strobe_row1" in result.stderr
    assert total_of(result.stdout) is None


def test_array_without_integration_node_fails():
    print("coupling in the array: no capacitance onto the middle nint")
    result = run_case("coupling_array_no_nint.spice", array=True)
    assert result.returncode != 0
    assert total_of(result.stdout) is None


def test_array_over_limit_fails():
    print("coupling in the array: 0.2 fF from a neighbour's bolometer line is 0.54 fC")
    result = run_case("coupling_array_over.spice", array=True)
    assert result.returncode != 0
    assert total_of(result.stdout) == pytest.approx(0.54, abs=1e-4)


def test_unit_netlist_read_as_array_fails():
    print("coupling in the array: a netlist of the unit alone")
    result = run_case("coupling_known.spice", array=True)
    assert result.returncode != 0
    assert total_of(result.stdout) is None
