"""Frame bench figures from its record."""

import math
import os
import sys

SIGNAL = 5e-9
FRAME = 1e-3
BIAS_RANGE = (195e-9, 205e-9)
MOVING_SPAN_MIN = 1.5
STILL_SPAN_MAX = 0.02
CASES = ("still", "moving")
FIELDS = ("bias_a", "dark_step_v", "lit_step_v", "dark_col_step_v", "lit_col_step_v")
LINES = [f"{frame}_{line}" for frame in ("dark", "lit") for line in ("col", "vsupp")]
SPANS = [f"{line}_{end}_v" for line in LINES for end in ("low", "high")]
SCALARS = ("code", "cint_f")


def read_record(path):
    """Read the bench's record: 'name value' lines and 'case name value' lines, each exactly once."""
    scalars, cases = {}, {case: {} for case in CASES}
    with open(path, encoding="ascii") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) == 2 and words[0] in SCALARS:
                table, name = scalars, words[0]
            elif len(words) == 3 and words[0] in CASES and words[1] in FIELDS + tuple(SPANS):
                table, name = cases[words[0]], words[1]
            else:
                raise ValueError(f"{path}:{number}: unexpected line {line.strip()!r}")
            if name in table:
                raise ValueError(f"{path}:{number}: {name} given twice")
            value = float(words[-1])
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not a number")
            table[name] = value
    missing = [name for name in SCALARS if name not in scalars]
    missing += [f"{case} {name}" for case in CASES for name in FIELDS + tuple(SPANS) if name not in cases[case]]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return scalars, cases


def check_lines(cases):
    """Fail unless the lines moved over most of their range in the moving run and stood in the still one."""
    for line in LINES:
        moving = cases["moving"][f"{line}_high_v"] - cases["moving"][f"{line}_low_v"]
        still = cases["still"][f"{line}_high_v"] - cases["still"][f"{line}_low_v"]
        if moving < MOVING_SPAN_MIN:
            raise ValueError(f"{line} moved only {moving:.3f} V in the moving run")
        if still > STILL_SPAN_MAX:
            raise ValueError(f"{line} moved {still:.3f} V in the still run")


def case_figures(values, cint):
    """Return the residual of the dark frame in % of bias and the charge errors in % of 5 pC.

    The charge is the column line's step times C_INT; the node's is returned beside it.
    """
    bias = values["bias_a"]
    if not BIAS_RANGE[0] <= bias <= BIAS_RANGE[1]:
        raise ValueError(f"the bolometer carries {bias * 1e9:.2f} nA, not about 200 nA")
    charge = cint * (values["lit_col_step_v"] - values["dark_col_step_v"])
    node_charge = cint * (values["lit_step_v"] - values["dark_step_v"])
    expected = SIGNAL * FRAME
    return {
        "residual_pct": 100 * cint * values["dark_step_v"] / FRAME / bias,
        "charge_error_pct": 100 * (charge - expected) / expected,
        "node_charge_error_pct": 100 * (node_charge - expected) / expected,
    }


def report(scalars, cases):
    """Print both runs and return the figures."""
    cint = scalars["cint_f"]
    if not 1e-12 < cint < 10e-12:
        raise ValueError(f"C_INT of {cint} F is not a plausible integration capacitor")
    check_lines(cases)
    print(f"frame: code {scalars['code']:.0f}, C_INT {cint * 1e12:.4f} pF")
    results = {}
    for case in CASES:
        values = cases[case]
        results[case] = case_figures(values, cint)
        print(f"frame: {case} lines, bias {values['bias_a'] * 1e9:.2f} nA, "
              f"column {values['dark_col_low_v']:.3f} to {values['dark_col_high_v']:.3f} V, "
              f"VSupp {values['dark_vsupp_low_v']:.3f} to {values['dark_vsupp_high_v']:.3f} V in the dark frame, "
              f"residual {results[case]['residual_pct']:+.4f} %, charge {results[case]['charge_error_pct']:+.3f} % "
              f"at the column, {results[case]['node_charge_error_pct']:+.3f} % at the node")
    moving, still = results["moving"], results["still"]
    return {
        "residual_pct": abs(moving["residual_pct"]),
        "charge_error_pct": abs(moving["charge_error_pct"]),
        "still_residual_pct": abs(still["residual_pct"]),
        "still_charge_error_pct": abs(still["charge_error_pct"]),
        "lines_residual_shift_pct": moving["residual_pct"] - still["residual_pct"],
        "lines_charge_shift_pct": moving["charge_error_pct"] - still["charge_error_pct"],
    }


def main(folder):
    """Read the run folder and print the frame bench's figures."""
    print(f"frame: reading {folder}")
    scalars, cases = read_record(os.path.join(folder, "frame_record.txt"))
    for name, value in report(scalars, cases).items():
        print(f"{name} = {round(value, 4) + 0.0:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
