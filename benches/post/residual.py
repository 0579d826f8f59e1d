"""Residual bench figure from the searched bias levels."""

import os
import sys

from main import load_scalar, worst

FRAME = 1e-3


def load_table(path, header, what):
    """Read rows of numbers under a named header; keep bias in nA, code and frame step in V."""
    with open(path, encoding="ascii") as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if names != header or not rows:
        raise ValueError(f"{path}: no {what} under the expected header")
    table = []
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"{path}: bad row {row!r}")
        fields = dict(zip(header, row))
        table.append({"bias_na": float(fields["bias_na"]), "code": int(fields["code"]),
                      "step_v": float(fields["step_v"])})
    return table


def load_levels(path):
    """Read the bias level rows the deck wrote: offset, bias in nA, code, frame step in V."""
    return load_table(path, ["offset_na", "bias_na", "code", "step_v"], "bias levels")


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
    """Read the drift rows the deck wrote: bias in nA, code, frame step in V, one per level."""
    return load_table(path, ["bias_na", "code", "step_v"], "drift rows")


def main(folder):
    """Print each level, the worst residual of the run and the residual after a common drift."""
    print(f"residual: reading {folder}")
    levels = load_levels(os.path.join(folder, "residual_levels.txt"))
    cint = load_scalar(os.path.join(folder, "residual_cint.txt"))
    values = errors_pct(levels, cint)
    for level, value in zip(levels, values):
        print(f"bias {level['bias_na']:.2f} nA, code {level['code']}, residual {value:+.3f} %")
    print(f"error_pct = {abs(worst(values)):.4f}")

    drifts = load_drift(os.path.join(folder, "residual_drift.txt"))
    if len(drifts) != len(levels):
        raise ValueError(f"{len(levels)} levels but {len(drifts)} drift rows")
    drift_values = errors_pct(drifts, cint)
    for drift, value in zip(drifts, drift_values):
        print(f"after a common 2.5 % drift: bias {drift['bias_na']:.2f} nA, code {drift['code']}, "
              f"residual {value:+.3f} %")
    print(f"drift_pct = {abs(worst(drift_values)):.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
