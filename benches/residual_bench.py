"""Residual bench: the code that the search finds on the model, applied on the transistors.

Fits the model at this corner and mismatch sample, gives it the mirror output current that the
transistors carry at 140, 200 and 260 nA (one operating point each, with this sample and its
Norton source), runs the search logic on it in Icarus, applies each code found on the
transistors and reads the residual as the reset level's current with the integration node held.
Also reads the code plus 5 (minus 5 near the top; the reading must follow the trim slope) and the residual after the
blind and pixel bolometers fall 2.5 % together.

    python3 benches/residual_bench.py     (in a signoff command run: $SIGNOFF_DIR and the rest)
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import channel  # noqa: E402
import fit  # noqa: E402
import spice  # noqa: E402

# the bias the transistors carry may differ from the one the model searched by this much
BIAS_TOLERANCE = 0.05e-9
# the code plus 5 must move the residual by the sink table's 5 codes within this share
SLOPE_TOLERANCE = 0.05
STEP_CODES = 5
CASES = {0: "found", 1: "step", 2: "drift"}


def read_apply(path, levels):
    """Rows the apply deck wrote: case, code, bias and residual in A; three per level."""
    table = fit.read_numbers(path, 4, "applied codes", 3 * levels)
    rows = []
    for index in range(levels):
        group = table[3 * index:3 * index + 3]
        if [int(case) for case in group[:, 0]] != list(CASES):
            raise ValueError(f"{path}: cases of level {index + 1} are {group[:, 0]}, expected 0, 1, 2")
        rows.append({CASES[int(case)]: {"code": int(code), "bias_a": bias, "residual_a": residual}
                     for case, code, bias, residual in group})
    return rows


def check_bias(given, carried):
    """The bias the model searched and the one the transistors carry must agree within 0.05 nA."""
    if abs(given - carried) > BIAS_TOLERANCE:
        raise ValueError(f"the model searched {given * 1e9:.2f} nA but the transistors carry "
                         f"{carried * 1e9:.2f} nA")


def check_slope(found, step, sink):
    """Five codes away the residual must move by the sink table's change over them, within 5%."""
    if abs(step["code"] - found["code"]) != STEP_CODES:
        raise ValueError(f"the slope check ran code {step['code']} against {found['code']}")
    expected = -(sink[step["code"]] - sink[found["code"]])
    moved = step["residual_a"] - found["residual_a"]
    if expected == 0 or abs(moved - expected) > SLOPE_TOLERANCE * abs(expected):
        raise ValueError(f"code {step['code']} against {found['code']} moved the residual by "
                         f"{moved * 1e9:+.3f} nA where the trim slope gives {expected * 1e9:+.3f} nA")
    return moved / expected


def error_pct(case):
    """Residual current as a share of the bias it was read at, in percent."""
    if case["bias_a"] <= 0:
        raise ValueError(f"a bias of {case['bias_a']} A cannot be judged")
    return 100 * case["residual_a"] / case["bias_a"]


def worst_pct(values):
    """Largest magnitude among signed percentages."""
    if not values:
        raise ValueError("no residual to judge")
    return max(abs(value) for value in values)


def main():
    run, levels, model_rows = channel.fit_and_search("residual")
    sink = fit.read_sink(os.path.join(run.folder, "fit_sink.txt"))

    apply_path = os.path.join(run.folder, "apply.txt")
    if os.path.exists(apply_path):
        os.remove(apply_path)
    for index, ((offset, _, _), model) in enumerate(zip(levels, model_rows)):
        spice.run(f"apply_{index}", spice.assemble("apply.sp", run.header, run.netlist,
                                                   spice.settings(run.vdd, offset=offset, code=model["code"])),
                  run.folder)
    applied = read_apply(apply_path, len(levels))

    errors, drifts = [], []
    for (_, bias, mirror), model, cases in zip(levels, model_rows, applied):
        found = cases["found"]
        check_bias(bias, found["bias_a"])
        ratio = check_slope(found, cases["step"], sink)
        errors.append(error_pct(found))
        drifts.append(error_pct(cases["drift"]))
        print(f"bias {bias * 1e9:.2f} nA given to the model (mirror output {mirror * 1e9:.2f} nA), "
              f"{found['bias_a'] * 1e9:.2f} nA on the transistors; code {found['code']}, "
              f"residual {found['residual_a'] * 1e9:+.3f} nA ({errors[-1]:+.3f} %), model "
              f"{model['net_a'] * 1e9:+.3f} nA; code {cases['step']['code']} moves it {ratio:.3f} of the trim slope; "
              f"after the drift {cases['drift']['bias_a'] * 1e9:.2f} nA, residual {drifts[-1]:+.3f} %")
    print(f"error_pct = {worst_pct(errors):.4f}")
    print(f"drift_pct = {worst_pct(drifts):.4f}")


if __name__ == "__main__":
    main()
