"""Logic bench and reset test of the search logic."""

import glob
import os
import re
import shutil
import subprocess

from conftest import ROOT

SEARCH = os.path.join("rtl", "penbolo_search.sv")
FALLING_CLEARS = "code  <= (dec ? code : code & ~trial) | (trial >> 1);"


def linear_parameters():
    """Model parameters with a sink of 100 nA + 0.2 nA per code and unit gains."""
    lines = ["sink_pedestal 0.0", "c_eff 3.3e-12", "v_reset 1.5", "v_ceiling 4.9", "v_floor 0.3",
             "follower_gain 1.0", "follower_offset 0.0", "cmp_offset 0.0", "gain 2.0e-07 1.0"]
    lines += [f"sink {code} {(100 + 0.2 * code) * 1e-9:.6e}" for code in range(1024)]
    return "\n".join(lines) + "\n"


def tree(folder, edits=()):
    """Copy the logic, the model, the benches and the logic cases into folder, editing the search."""
    for name in ("rtl", "tb", "model"):
        shutil.copytree(os.path.join(ROOT, name), folder / name)
    cases = folder / "tests" / "cases"
    cases.mkdir(parents=True)
    for path in glob.glob(os.path.join(ROOT, "tests", "cases", "logic_*")):
        shutil.copy(path, cases)
    (cases / "logic_params_linear.txt").write_text(linear_parameters())
    text = (folder / SEARCH).read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    (folder / SEARCH).write_text(text)
    return folder


def run(folder, script, *arguments):
    return subprocess.run(["bash", os.path.join("tb", script), *arguments], cwd=folder,
                          capture_output=True, text=True)


def figure(result, name):
    values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
    return [int(value) for value in values]


def case_lines(result):
    return [line for line in result.stdout.splitlines() if line.startswith("logic_known_linear.txt:")]


def test_known_codes(tmp_path):
    print("logic bench: linear sink, codes 250, 249 and 251 with offsets, 0 and 1023 beyond the range")
    result = run(tree(tmp_path), "run_logic.sh", "tests/cases/logic_known_linear.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = case_lines(result)
    assert len(lines) == 5
    for line, code, offset in zip(lines, (250, 249, 251, 0, 1023), ("0.0", "10.0", "-10.0", "0.0", "0.0")):
        assert f"offset {offset} mV: code {code}, expected {code}" in line and line.endswith(": pass"), line
    assert "below the code-0 sink" in lines[3]
    assert "above the code-1023 sink" in lines[4]
    assert figure(result, "failures") == [0]


def test_wrong_code_counted(tmp_path):
    print("logic bench: a search that keeps every bit fails each case with a falling decision, and still exits 0")
    keeps = FALLING_CLEARS.replace("code & ~trial", "code")
    result = run(tree(tmp_path, [(FALLING_CLEARS, keeps)]), "run_logic.sh", "tests/cases/logic_known_linear.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = case_lines(result)
    assert [line.endswith(": pass") for line in lines] == [False, False, False, False, True]
    assert "code 1023, expected 250" in lines[0]
    assert figure(result, "failures") == [4]


def test_done_early_counted(tmp_path):
    print("logic bench: done one decision early fails every search")
    early = ("done  <= trial[0];", "done  <= trial[1];")
    result = run(tree(tmp_path, [early]), "run_logic.sh", "tests/cases/logic_known_linear.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "done 1 after decision 9" in case_lines(result)[0]
    assert figure(result, "failures") == [5]


def test_missing_case_file(tmp_path):
    print("logic bench: a missing case file stops the bench")
    result = run(tree(tmp_path), "run_logic.sh", "tests/cases/logic_absent.txt")
    assert result.returncode != 0
    assert figure(result, "failures") == []


def test_bad_case_files(tmp_path):
    folder = tree(tmp_path)
    for name in ("logic_garbled.txt", "logic_no_params.txt", "logic_absent_params.txt", "logic_reset_range.txt"):
        print(f"logic bench: {name} stops the bench")
        result = run(folder, "run_logic.sh", "tests/cases/logic_known_linear.txt", f"tests/cases/{name}")
        assert result.returncode != 0, name
        assert figure(result, "failures") == [], name


def test_default_case_files_listed(tmp_path):
    print("logic bench: every default case file is present")
    text = open(os.path.join(ROOT, "tb", "run_logic.sh")).read()
    listed = re.findall(r"^\s+(tests/cases/logic_\S+\.txt)$", text, re.MULTILINE)
    assert len(listed) == 5
    for path in listed:
        assert os.path.isfile(os.path.join(ROOT, path)), path


def test_reset_clean(tmp_path):
    print("reset test: the search logic leaves no output unknown")
    result = run(tree(tmp_path), "run_reset.sh")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result, "reset_unknown_outputs") == [0]


def test_reset_done_unknown(tmp_path):
    print("reset test: done left out of the reset is one unknown output")
    edit = ("      done  <= 1'b0;\n    end else if (start)", "    end else if (start)")
    result = run(tree(tmp_path, [edit]), "run_reset.sh")
    assert result.returncode != 0
    assert figure(result, "reset_unknown_outputs") == [1]
    assert "done unknown" in result.stdout


def test_reset_synchronous(tmp_path):
    print("reset test: a reset that waits for the clock leaves all 11 outputs unknown when it falls")
    edit = ("posedge clk or negedge rst_n", "posedge clk")
    result = run(tree(tmp_path, [edit]), "run_reset.sh")
    assert result.returncode != 0
    assert figure(result, "reset_unknown_outputs") == [11]


def test_reset_missing_logic(tmp_path):
    print("reset test: missing logic stops the test")
    folder = tree(tmp_path)
    os.remove(folder / SEARCH)
    result = run(folder, "run_reset.sh")
    assert result.returncode != 0
    assert figure(result, "reset_unknown_outputs") == []
