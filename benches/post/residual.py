"""Residual bench figure from the searched bias levels."""

import os
import sys

from main import load_scalar, worst

FRAME = 1e-3


def load_levels(path):
    """Read the bias level rows the deck wrote: offset, bias in nA, code, frame step in V."""
    with open(path, encoding="ascii") as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header != ["offset_na", "bias_na", "code", "step_v"] or not rows:
        raise ValueError(f"{path}: no bias levels under the expected header")
    levels = []
    for row in rows:
        if len(row) != 4:
            raise ValueError(f"{path}: bad row {row!r}")
        levels.append({"bias_na": float(row[1]), "code": int(row[2]), "step_v": float(row[3])})
    return levels


def errors_pct(levels, cint):
    """Return each level's residual current as a share of its bias, in percent."""
    values = []
    for level in levels:
        if level["bias_na"] <= 0:
            raise ValueError(f"a bias of {level['bias_na']} nA cannot be judged")
        residual_na = cint * level["step_v"] / FRAME * 1e9
        values.append(100 * residual_na / level["bias_na"])
    return values


def load_drift(path):
    """Read the drift row: bias in nA, code, frame step in V."""
    with open(path, encoding="ascii") as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 3:
        raise ValueError(f"{path}: expected one row of bias, code and step")
    bias, code, step = rows[0]
    return {"bias_na": float(bias), "code": int(code), "step_v": float(step)}


def main(folder):
    """Print each level, the worst residual of the run and the residual after a common drift."""
    print(f"residual: reading {folder}")
    levels = load_levels(os.path.join(folder, "residual_levels.txt"))
    cint = load_scalar(os.path.join(folder, "residual_cint.txt"))
    values = errors_pct(levels, cint)
    for level, value in zip(levels, values):
        print(f"bias {level['bias_na']:.2f} nA, code {level['code']}, residual {value:+.3f} %")
    print(f"error_pct = {abs(worst(values)):.4f}")

    drift = load_drift(os.path.join(folder, "residual_drift.txt"))
    drift_value, = errors_pct([drift], cint)
    print(f"after a common 2.5 % drift: bias {drift['bias_na']:.2f} nA, residual {drift_value:+.3f} %")
    print(f"drift_pct = {abs(drift_value):.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
