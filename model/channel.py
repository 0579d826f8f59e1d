"""Run the search logic on the channel model in Icarus, with a fitted parameter file."""

import os
import subprocess

import fit
import spice

SOURCES = ["rtl/penbolo_search.sv", "model/penbolo_channel.sv", "model/penbolo_trim_tb.sv"]
LEVEL_FIELDS = ["bias_a", "code", "net_a", "dark_col_v", "lit_col_v", "dark_int_v", "lit_int_v"]
SIGNAL_FIELDS = ["bias_a", "code", "signal_a", "col_v", "int_v"]


class ModelError(RuntimeError):
    """A model run that failed or printed nothing to read."""


def compile_bench(folder):
    """Compile the search logic, the model and its search bench into folder."""
    vvp = os.path.join(folder, "trim.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp]
                            + [os.path.join(spice.ROOT, source) for source in SOURCES],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0 or result.stderr.strip():
        raise ModelError(f"iverilog: {result.stderr.strip() or result.returncode}")
    return vvp


def parse_levels(text):
    """The `level` lines of the search bench, one dict per bias level, with its `signal` lines."""
    levels = []
    for line in text.splitlines():
        kind, _, rest = line.partition(" ")
        if kind not in ("level", "signal"):
            continue
        names = LEVEL_FIELDS if kind == "level" else SIGNAL_FIELDS
        fields = rest.split()
        if len(fields) != len(names):
            raise ModelError(f"unreadable model line: {line!r}")
        row = dict(zip(names, (float(field) for field in fields)))
        row["code"] = int(row["code"])
        if kind == "level":
            row["signals"] = []
            levels.append(row)
        elif not levels or levels[-1]["bias_a"] != row["bias_a"]:
            raise ModelError(f"a signal line outside its level: {line!r}")
        else:
            levels[-1]["signals"].append((row["signal_a"], row["col_v"]))
    return levels


def search(folder, params, biases, cmp_offset=None, signals=None):
    """Search the code at each bias on the model; return the bench's rows, one per bias."""
    folder = os.path.abspath(folder)
    params = os.path.abspath(params)
    vvp = compile_bench(folder)
    levels_path = os.path.join(folder, "model_levels.txt")
    with open(levels_path, "w", encoding="ascii") as handle:
        handle.write("# bias levels given to the model, A\n")
        for bias in biases:
            handle.write(f"{bias:.9e}\n")
    command = ["vvp", "-n", vvp, f"+params={params}", f"+levels={levels_path}"]
    if cmp_offset is not None:
        command.append(f"+cmp_offset={cmp_offset}")
    if signals:
        signals_path = os.path.join(folder, "model_signals.txt")
        with open(signals_path, "w", encoding="ascii") as handle:
            handle.write("# signal currents of the transfer, A\n")
            for signal in signals:
                handle.write(f"{signal:.9e}\n")
        command.append(f"+signals={signals_path}")
    result = subprocess.run(command, capture_output=True, text=True, check=False, cwd=folder)
    with open(os.path.join(folder, "model_search.log"), "w", encoding="ascii") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model's search failed; see {folder}/model_search.log")
    rows = parse_levels(result.stdout)
    if len(rows) != len(biases):
        raise ModelError(f"the model's search gave {len(rows)} levels for {len(biases)} biases")
    if signals and any(len(row["signals"]) != len(signals) for row in rows):
        raise ModelError("the model's transfer is missing signal levels")
    return rows


def fit_and_search(bench):
    """Fit the model in this signoff run's folder and search each of the fit's bias levels on it.

    Returns the run, the fit's levels (Norton offset, bias, mirror output) and the model's rows.
    """
    run = fit.Run()
    print(f"{bench}: fitting the model at {fit.describe_run()}")
    params = fit.fit(run.folder)
    levels = fit.read_levels(os.path.join(run.folder, "fit_levels.txt"))
    return run, levels, search(run.folder, params, [bias for _, bias, _ in levels])
