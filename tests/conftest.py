"""Test set-up."""

import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
CASES = os.path.join(ROOT, "tests", "cases")


def run_post(script, folder, cases=None, environment=None):
    """Copy cases (case file to run-folder name) into folder and run a post script there."""
    for case, name in (cases or {}).items():
        shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))
    settings = dict(os.environ if environment is None else environment)
    settings["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", script)],
                          capture_output=True, text=True, env=settings)
