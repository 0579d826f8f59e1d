"""Fit the channel model's parameters from block simulations of the transistors.

Runs, at the corner and mismatch sample of the signoff run (its $SIGNOFF_HEADER and
$SIGNOFF_NETLIST), the static deck (sink over every code, mirror output at each bias level,
node range, follower transfer) and one dark and one 5 nA frame at the middle level, and writes
the parameter file that model/penbolo_channel.sv reads.

    python3 model/fit.py OUT_FOLDER [PARAMS_FILE]
"""

import os
import subprocess
import sys

import numpy

import spice

CODES = 1024
CODE_VOLTS = 2.2 / 1023
VSUPP_ZERO = 1.8
LEVELS = (140e-9, 200e-9, 260e-9)
FRAME = 1e-3
SIGNAL = 5e-9
FIRST_SAMPLE_AFTER_RESET = 5e-6
# part of the column line's transfer that the fit takes, above and below the frames' span
FOLLOWER_MARGIN = 0.1

FRAME_FIELDS = ["offset_a", "code", "bias_a", "int_dark_first", "int_dark_last", "int_lit_first",
                "int_lit_last", "col_dark_first", "col_dark_last", "col_lit_first", "col_lit_last"]


def read_numbers(path, columns, what, rows=None):
    """Read a table of numbers, skipping one header line if it is not numeric."""
    if not os.path.exists(path):
        raise ValueError(f"{path}: missing ({what})")
    table = []
    with open(path, encoding="ascii") as handle:
        for number, line in enumerate(handle):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 0 and not table:
                    continue
                raise ValueError(f"{path}: unreadable line {number + 1} ({what}): {line.strip()!r}")
            if not all(numpy.isfinite(values)):
                raise ValueError(f"{path}: line {number + 1} is not finite ({what})")
            if len(values) != columns:
                raise ValueError(f"{path}: line {number + 1} has {len(values)} fields, expected {columns}")
            table.append(values)
    if not table or (rows is not None and len(table) != rows):
        raise ValueError(f"{path}: {len(table)} rows of {what}, expected {rows or 'some'}")
    return numpy.array(table)


def read_sink(path):
    """Sink current at every code from the ramp: wrdata gives time, VSupp, time, sink."""
    table = read_numbers(path, 4, "sink over the code", CODES)
    volts, amps = table[:, 1], table[:, 3]
    codes = (volts - VSUPP_ZERO) / CODE_VOLTS
    if numpy.any(numpy.abs(codes - numpy.arange(CODES)) > 0.01):
        raise ValueError(f"{path}: the VSupp levels are not one code apart from code 0")
    if numpy.any(amps <= 0) or numpy.any(numpy.diff(amps) <= 0):
        raise ValueError(f"{path}: the sink does not rise with the code")
    return amps


def read_levels(path):
    """Norton offset, bolometer bias and mirror output current at each bias level."""
    table = read_numbers(path, 3, "bias levels", len(LEVELS))
    for (offset, bias, mirror), target in zip(table, LEVELS):
        if abs(bias - target) > 1e-11:
            raise ValueError(f"{path}: bias {bias:.4e} A where {target:.4e} A was set")
        if not 0.9 < mirror / bias < 1.2:
            raise ValueError(f"{path}: a mirror gain of {mirror / bias:.3f} at {bias:.3e} A")
    return table


def read_frames(path):
    """One row per frame run: offset, code, bias, node and column line at four times."""
    table = read_numbers(path, len(FRAME_FIELDS), "frames")
    return [dict(zip(FRAME_FIELDS, row)) for row in table]


def floor_code(mirror, sink):
    """Largest code whose sink stays below the mirrored bias (0 if none)."""
    below = numpy.nonzero(sink < mirror)[0]
    return int(below[-1]) if below.size else 0


def fit_follower(table, low, high):
    """Gain and offset of the column line against the node over [low, high]."""
    node, column = table[:, 1], table[:, 3]
    span = (node >= low) & (node <= high)
    if numpy.count_nonzero(span) < 10:
        raise ValueError(f"the follower sweep has too few points between {low:.2f} and {high:.2f} V")
    gain, offset = numpy.polyfit(node[span], column[span], 1)
    return float(gain), float(offset)


def frame_parameters(frame, mirror, sink_at_code):
    """Effective capacitance, sink pedestal and reset level from one dark and one lit frame."""
    dark = frame["int_dark_last"] - frame["int_dark_first"]
    lit = frame["int_lit_last"] - frame["int_lit_first"]
    if not lit - dark > 0:
        raise ValueError("the 5 nA frame did not rise above the dark frame")
    c_eff = SIGNAL * FRAME / (lit - dark)
    dark_current = c_eff * dark / FRAME
    pedestal = (mirror - sink_at_code) - dark_current
    v_reset = frame["int_dark_first"] - dark_current * FIRST_SAMPLE_AFTER_RESET / c_eff
    return c_eff, pedestal, v_reset


def simulate(folder, header, netlist, vdd):
    """Run the static deck, then the frames at the middle level's floor code."""
    spice.run("static", spice.assemble("static.sp", header, netlist,
                                       spice.settings(vdd, levels=list(LEVELS))), folder)
    sink = read_sink(os.path.join(folder, "fit_sink.txt"))
    levels = read_levels(os.path.join(folder, "fit_levels.txt"))
    offset, _, mirror = levels[1]
    code = floor_code(mirror, sink)
    frames_path = os.path.join(folder, "frames.txt")
    if os.path.exists(frames_path):
        os.remove(frames_path)
    spice.run("fit_frames", spice.assemble("frames.sp", header, netlist,
                                           spice.settings(vdd, offset=offset, code=code)), folder)
    os.replace(frames_path, os.path.join(folder, "fit_frames.txt"))


def parameters(folder):
    """Fit every model parameter from the files the fit's runs wrote in folder."""
    sink = read_sink(os.path.join(folder, "fit_sink.txt"))
    levels = read_levels(os.path.join(folder, "fit_levels.txt"))
    frames = read_frames(os.path.join(folder, "fit_frames.txt"))
    if len(frames) != 1:
        raise ValueError(f"{len(frames)} fit frames, expected 1")
    frame = frames[0]
    ceiling, floor = read_numbers(os.path.join(folder, "fit_range.txt"), 2, "node range", 1)[0]
    follower = read_numbers(os.path.join(folder, "fit_follower.txt"), 4, "follower transfer")

    mirror = levels[1][2]
    code = int(frame["code"])
    c_eff, pedestal, v_reset = frame_parameters(frame, mirror, sink[code])
    gain, offset = fit_follower(follower, v_reset - FOLLOWER_MARGIN,
                                frame["int_lit_last"] + FOLLOWER_MARGIN)
    if not floor < v_reset < ceiling:
        raise ValueError(f"reset level {v_reset:.3f} V outside the node's range {floor:.3f} to {ceiling:.3f} V")
    return {
        "sink": sink,
        "gain": [(bias, mirror_out / bias) for _, bias, mirror_out in levels],
        "sink_pedestal": pedestal,
        "c_eff": c_eff,
        "v_reset": v_reset,
        "v_ceiling": ceiling,
        "v_floor": floor,
        "follower_gain": gain,
        "follower_offset": offset,
        # The comparator is not fitted: the search on the model runs without it, and its offset
        # (5 mV at 3 sigma, 0.08 nA through C_INT over 250 us) is a case of the logic bench.
        "cmp_offset": 0.0,
    }


def provenance():
    """The project's commit, marked when the tree has changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with changes" if dirty else "")


def write(params, path, source):
    """Write the parameter file, its first lines naming the run that made it."""
    with open(path, "w", encoding="ascii") as handle:
        handle.write("# penbolo channel model parameters, written by model/fit.py\n")
        handle.write(f"# from {source}\n")
        handle.write(f"# project at {provenance()}\n")
        handle.write("# sink at each code (sample switch closed), A\n")
        for code, amps in enumerate(params["sink"]):
            handle.write(f"sink {code} {amps:.6e}\n")
        handle.write("# mirror gain at each bias level: bias in A, gain\n")
        for bias, gain in params["gain"]:
            handle.write(f"gain {bias:.6e} {gain:.7f}\n")
        for name in ("sink_pedestal", "c_eff", "v_reset", "v_ceiling", "v_floor", "follower_gain",
                     "follower_offset", "cmp_offset"):
            handle.write(f"{name} {params[name]:.7e}\n")


def describe_run():
    """Corner and sample of this signoff run, from its environment."""
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED")
    sample = f"mismatch seed {seed}" if seed else "nominal"
    return f"signoff run at corner {corner}, {sample}"


class Run:
    """The signoff command run this process is part of: its folder, header, netlist and supply."""

    def __init__(self):
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])


def fit(folder, params_path=None):
    """Run the fit's simulations in folder and write the parameter file; return its path."""
    run = Run()
    simulate(folder, run.header, run.netlist, run.vdd)
    params = parameters(folder)
    path = params_path or os.path.join(folder, "model_params.txt")
    write(params, path, f"{describe_run()}, folder {os.path.relpath(folder, spice.ROOT)}")
    return path


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    print(fit(os.path.abspath(sys.argv[1]), sys.argv[2] if len(sys.argv) == 3 else None))
