"""Main bench figures from the written waveforms."""

import os
import sys

import numpy as np

import schedule as plan

SIGNAL = 5e-9
TARGETS = [140e-9, 180e-9, 220e-9, 260e-9]
TARGET_TOLERANCE = 0.5e-9
CODE_BITS = [f"v(c{bit})" for bit in range(9, -1, -1)]


def load_wave(path):
    """Read a wrdata file with one time column and named columns."""
    with open(path, encoding="ascii") as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if not names or rows.shape[1] != len(names) or rows.shape[0] < 2:
        raise ValueError(f"{path}: expected a header and rows of {len(names)} columns")
    return {name: rows[:, index] for index, name in enumerate(names)}


def load_scalar(path):
    """Read one number from a file."""
    with open(path, encoding="ascii") as handle:
        text = handle.read().split()
    if len(text) != 1:
        raise ValueError(f"{path}: expected one number, found {text!r}")
    return float(text[0])


def at(wave, name, time):
    """Sample a column at a time, which must lie inside the record."""
    times = wave["time"]
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{name} asked at {time} s, outside the record")
    return float(np.interp(time, times, wave[name]))


def code_at(wave, time):
    """Read the search code from its bridged bits."""
    code = 0
    for name in CODE_BITS:
        code = 2 * code + (1 if at(wave, name, time) > 0.5 else 0)
    return code


def bolometer_figures(wave, schedule, cint, bolometer):
    """Return residual and charge figures of one bolometer, with its printed record."""
    frames = {frame.lit: frame for frame in schedule.frames if frame.bolometer == bolometer}
    if set(frames) != {False, True}:
        raise ValueError(f"bolometer {bolometer} lacks a dark or a lit frame")
    search_end = [window[1] for number, window in schedule.searches if number == bolometer][0]

    # integration node and column line, each from its first to its last sample of the frame
    steps, column_steps = {}, {}
    for lit, frame in frames.items():
        steps[lit] = at(wave, "v(xchan.xunit.nint)", frame.last_sample) - at(
            wave, "v(xchan.xunit.nint)", frame.first_sample)
        column_steps[lit] = at(wave, "v(col)", frame.last_sample) - at(wave, "v(col)", frame.first_sample)
    dark = frames[False]
    bias = at(wave, f"i(vam{bolometer})", dark.first_sample)
    if bias <= 0:
        raise ValueError(f"bolometer {bolometer} carries no bias current ({bias} A)")
    target = TARGETS[bolometer - 1]
    if abs(bias - target) > TARGET_TOLERANCE:
        raise ValueError(f"bolometer {bolometer} carries {bias * 1e9:.2f} nA, not its {target * 1e9:.0f} nA")

    # The charge is the column line's step times C_INT; the node's is printed beside it.
    residual = cint * steps[False] / plan.FRAME
    node_charge = cint * (steps[True] - steps[False])
    charge = cint * (column_steps[True] - column_steps[False])
    if node_charge <= 0 or charge <= 0:
        raise ValueError(f"bolometer {bolometer} integrated no signal charge ({node_charge} C at the node, "
                         f"{charge} C at the column)")
    expected = SIGNAL * plan.FRAME
    return {
        "bolometer": bolometer,
        "v_bol": at(wave, f"v(bol{bolometer})", dark.first_sample),
        "bias_na": bias * 1e9,
        "code": code_at(wave, search_end),
        "residual_pct": 100 * residual / bias,
        "charge_pc": charge * 1e12,
        "charge_error_pct": 100 * (charge - expected) / expected,
        "node_charge_pc": node_charge * 1e12,
        "node_charge_error_pct": 100 * (node_charge - expected) / expected,
        "follower_gain": charge / node_charge,
        "follower_offset_v": at(wave, "v(col)", dark.first_sample) - at(wave, "v(xchan.xunit.nint)", dark.first_sample),
    }


def worst(values):
    """Return the value of largest magnitude."""
    if not values:
        raise ValueError("no values to judge")
    return max(values, key=abs)


def report(wave, schedule, cint):
    """Print the record of every bolometer and return the two figures."""
    records = [bolometer_figures(wave, schedule, cint, number)
               for number in range(1, plan.BOLOMETERS + 1)]
    for step in schedule.steps:
        print(f"bolometer {step.bolometer} step {step.index}: "
              f"col at cds {at(wave, 'v(col)', step.cds_sample):.4f} V, "
              f"at decision {at(wave, 'v(col)', step.decision_sample):.4f} V, "
              f"dec {at(wave, 'v(dec)', step.decide[0] + 1e-6):.2f} V, "
              f"code after {code_at(wave, step.decide[1] + 2e-6)}")
    for frame in schedule.frames:
        print(f"bolometer {frame.bolometer} {'lit' if frame.lit else 'dark'} frame: "
              f"col {at(wave, 'v(col)', frame.first_sample):.4f} V at reset, "
              f"{at(wave, 'v(col)', frame.last_sample):.4f} V at the end")
    for record in records:
        print(f"bolometer {record['bolometer']}: {record['v_bol']:.4f} V, {record['bias_na']:.2f} nA, "
              f"code {record['code']}, residual {record['residual_pct']:+.3f} %, "
              f"charge at the column {record['charge_pc']:.4f} pC ({record['charge_error_pct']:+.2f} %), "
              f"at the node {record['node_charge_pc']:.4f} pC ({record['node_charge_error_pct']:+.2f} %), "
              f"follower gain {record['follower_gain']:.4f}, "
              f"offset {record['follower_offset_v']:+.4f} V")
    return {
        "residual_pct": abs(worst([r["residual_pct"] for r in records])),
        "charge_error_pct": abs(worst([r["charge_error_pct"] for r in records])),
        "follower_gain": min(r["follower_gain"] for r in records),
    }


def main(folder):
    """Read the run folder and print the main bench's figures."""
    print(f"main: reading {folder}")
    wave = load_wave(os.path.join(folder, "main_wave.txt"))
    cint = load_scalar(os.path.join(folder, "main_cint.txt"))
    if not 1e-12 < cint < 10e-12:
        raise ValueError(f"C_INT of {cint} F is not a plausible integration capacitor")
    print(f"main: C_INT {cint * 1e12:.4f} pF")
    figures = report(wave, plan.build(), cint)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
