"""Datasheet plots"""

import io
import math
import os
import re
import sys
import tomllib

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import suppression  # noqa: E402
import swing  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
NETLISTS = ("extracted", "schematic")
RECORD_KEYS = ("command", "commit", "netlist", "seconds", "status")
VSUPP_LOW = 1.8
SIGNAL_AMPS = 5e-9
TARGET_PC = 5.0
CHARGE_LEVELS = {"0": "own bias", "140e-9": "140 nA", "260e-9": "260 nA"}
CHARGE_KEYS = ("bias_na", "cal_code", "cint_pf", "dark_step", "signal_step", "charge_pc", "error_pct",
               "column_charge_pc", "follower_gain")
CHARGE_SAMPLES = 10
LIMITS = os.path.join(ROOT, "signoff", "penbolo.limits.toml")
LIMIT_ROWS = {"suppression_low": "max", "suppression_high": "min", "charge": "max"}

WIDTH_INCHES = 6.4
HEIGHT_INCHES = 4.2
DPI = 100
COLOURS_IN_FILE = 64
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LINES = {"extracted": "-", "schematic": "--"}

LEVEL_LINE = re.compile(r"^bias level (\S+): ")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class MissingInput(ValueError):
    """A run, file or record that a plot needs is not there."""


def read_record(path):
    """Read record.txt, which datasheet.mk writes beside each run: the command, the tree and the netlist."""
    if not os.path.isfile(path):
        raise MissingInput(f"{path}: no run record")
    record = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if not line.strip():
                continue
            key, _, value = line.rstrip("\n").partition(" ")
            if key not in RECORD_KEYS + ("changed",) or key in record:
                raise ValueError(f"{path}:{number}: unexpected line {line.strip()!r}")
            record[key] = value.strip()
    for key in RECORD_KEYS:
        if not record.get(key):
            raise ValueError(f"{path}: {key} is missing")
    if record["netlist"] not in NETLISTS:
        raise ValueError(f"{path}: netlist {record['netlist']!r} is neither extracted nor schematic")
    if ("--schematic" in record["command"].split()) != (record["netlist"] == "schematic"):
        raise ValueError(f"{path}: the command does not match netlist {record['netlist']}")
    for key in ("seconds", "status"):
        if not record[key].isdigit():
            raise ValueError(f"{path}: {key} {record[key]!r} is not a count")
        record[key] = int(record[key])
    record.setdefault("changed", "")
    return record


def check_unit_netlist(run, netlist):
    """Check from the run's netlist folder that the readout unit ran as its record says."""
    extracted = os.path.isfile(os.path.join(run, "netlists", "readout_unit.spice"))
    schematic = os.path.isfile(os.path.join(run, "netlists", "readout_unit.schematic.spice"))
    if extracted == schematic:
        raise ValueError(f"{run}: cannot tell from netlists/ whether the readout unit was extracted")
    found = "extracted" if extracted else "schematic"
    if found != netlist:
        raise ValueError(f"{run}: the record says {netlist}, but the unit ran {found}")


def read_run(runs, name):
    """Return the record of one run folder under runs, checked against what the run simulated."""
    run = os.path.join(runs, name)
    if not os.path.isdir(run):
        raise MissingInput(f"{run}: no such run, make datasheet-runs first")
    record = read_record(os.path.join(run, "record.txt"))
    check_unit_netlist(run, record["netlist"])
    record["folder"] = run
    return record


def bench_file(record, bench, where, name):
    """Path of a file that the bench wrote at one corner or sample of a run."""
    path = os.path.join(record["folder"], "spec", bench, where, name)
    if not os.path.isfile(path):
        raise MissingInput(f"{path}: not written")
    return path


def read_sweep(path):
    """Sink current in nA at each VSupp code, from suppression_sweep.txt."""
    volts, amps = suppression.read_sweep(path)
    codes = numpy.rint((volts - VSUPP_LOW) / suppression.CODE_VOLTS).astype(int)
    if not numpy.array_equal(codes, numpy.arange(suppression.CODES)):
        raise ValueError(f"{path}: VSupp does not start at {VSUPP_LOW} V with code 0")
    return codes, amps * 1e9, suppression.figures(volts, amps)


def read_swing(path):
    """Signal charge in pC, column line in V and its deviation from the best line in % of the swing."""
    times, volts = swing.read_waveform(path)
    found = swing.figures(times, volts)
    slope, offset = numpy.polyfit(times, volts, 1)
    deviation_pct = (volts - (slope * times + offset)) / abs(found["swing_v"]) * 100
    charge_pc = (times - times[0]) * SIGNAL_AMPS * 1e12
    return charge_pc, volts, deviation_pct, found


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}:{line_number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{line_number}: {text} is not finite")
    return value


def read_charge_log(path):
    """The charge bench's three bias levels from its ngspice log, each with its signed error in %."""
    if not os.path.isfile(path):
        raise MissingInput(f"{path}: not written")
    levels = {}
    current = None
    with open(path) as stream:
        for line_number, line in enumerate(stream, 1):
            text = line.strip()
            if text.startswith("Error"):
                raise ValueError(f"{path}:{line_number}: {text}")
            match = LEVEL_LINE.match(text)
            if match:
                if match.group(1) not in CHARGE_LEVELS or CHARGE_LEVELS[match.group(1)] in levels:
                    raise ValueError(f"{path}:{line_number}: unexpected bias level {match.group(1)}")
                current = {}
                levels[CHARGE_LEVELS[match.group(1)]] = current
                continue
            match = FIGURE_LINE.match(text)
            if current is not None and match and match.group(1) in CHARGE_KEYS:
                if match.group(1) in current:
                    raise ValueError(f"{path}:{line_number}: {match.group(1)} printed twice")
                current[match.group(1)] = number(match.group(2), path, line_number)
    if set(levels) != set(CHARGE_LEVELS.values()):
        raise ValueError(f"{path}: bias levels {sorted(levels)}, expected {sorted(CHARGE_LEVELS.values())}")
    for name, level in levels.items():
        missing = [key for key in CHARGE_KEYS if key not in level]
        if missing:
            raise ValueError(f"{path}: {', '.join(missing)} missing at {name}")
        level["signed_pct"] = (level["charge_pc"] / TARGET_PC - 1) * 100
        if not math.isclose(abs(level["signed_pct"]), level["error_pct"], rel_tol=1e-4, abs_tol=1e-6):
            raise ValueError(f"{path}: error_pct {level['error_pct']} does not match charge_pc "
                             f"{level['charge_pc']} at {name}")
    return levels


def read_limits(path):
    """The specification's limits that the plots draw, from the locked limits file."""
    if not os.path.isfile(path):
        raise MissingInput(f"{path}: no limits file")
    with open(path, "rb") as stream:
        try:
            rows = tomllib.load(stream).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    limits = {}
    for row in rows:
        bound = LIMIT_ROWS.get(row.get("name"))
        if bound:
            if not isinstance(row.get(bound), (int, float)):
                raise ValueError(f"{path}: row {row['name']} has no {bound}")
            limits[row["name"]] = float(row[bound])
    missing = [name for name in LIMIT_ROWS if name not in limits]
    if missing:
        raise ValueError(f"{path}: no row {', '.join(missing)}")
    return limits


def read_residual_against_bias(path):
    """Residual against the bias from the model's records, for the fourth plot.

    The model's record format is not fixed yet, so this fails on any input until it is.
    """
    if not os.path.exists(path):
        raise MissingInput(f"{path}: the model's residual records are not there")
    raise ValueError(f"{path}: the model's residual record format has no reader yet")


def spread(values):
    """Least, typical (tt) and greatest of a figure over the corners."""
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise MissingInput(f"no value at {', '.join(missing)}")
    numbers = [values[corner] for corner in CORNERS]
    return min(numbers), values["tt"], max(numbers)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return matplotlib.pyplot


def footnote(figure, records):
    """Name the runs that made the plot at its foot, each with its command and tree."""
    lines = []
    for record in records:
        commit = record["commit"].removesuffix("-dirty")
        changed = len(record["changed"].split())
        files = "file" if changed == 1 else "files"
        tree = f"commit {commit}" + (f" with {changed} tracked {files} changed" if changed else "")
        lines.append(f"{record['netlist']} readout unit, {tree}:")
        lines.append(f"  {record['command']}")
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=5, family="monospace", va="bottom")


def save(figure, output):
    """Write the figure as a PNG of few colours, which keeps line plots small."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=COLOURS_IN_FILE)
    image.save(output, optimize=True)
    print(f"wrote {output}, {os.path.getsize(output)} bytes")


def draw_sink(sweeps, records, limits, output):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES, HEIGHT_INCHES))
    figure.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.2)
    for netlist in NETLISTS:
        for corner in CORNERS:
            codes, sink_na, _ = sweeps[netlist][corner]
            axes.plot(codes, sink_na, LINES[netlist], color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, {netlist}")
    low, high = limits["suppression_low"], limits["suppression_high"]
    axes.axhline(low, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(high, color="grey", linestyle=":", linewidth=0.8)
    axes.text(1010, low + 3, f"code 0 at most {low:g} nA", ha="right", fontsize=7, color="grey")
    axes.text(10, high + 3, f"code 1023 at least {high:g} nA", fontsize=7, color="grey")
    axes.set_xlim(0, 1023)
    axes.set_xlabel("VSupp code (1.8 V to 4.0 V)")
    axes.set_ylabel("sink current (nA)")
    axes.set_title("Sink current against the VSupp code, nominal, suppression bench")
    axes.grid(linewidth=0.3)
    axes.legend(ncol=2, loc="lower right")
    footnote(figure, records)
    save(figure, output)
    plt.close(figure)


def draw_swing(swings, records, output):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_INCHES, HEIGHT_INCHES))
    figure.subplots_adjust(left=0.1, right=0.97, top=0.93, bottom=0.2, hspace=0.08)
    for netlist in NETLISTS:
        for corner in CORNERS:
            charge_pc, volts, deviation_pct, _ = swings[netlist][corner]
            upper.plot(charge_pc, volts, LINES[netlist], color=COLOURS[corner], linewidth=1,
                       label=f"{corner}, {netlist}")
            lower.plot(charge_pc, deviation_pct, LINES[netlist], color=COLOURS[corner], linewidth=1)
    upper.set_ylabel("column line (V)")
    upper.set_title("Follower output against the integrated signal, 5 nA from reset, swing bench")
    upper.legend(ncol=2, loc="upper left")
    upper.grid(linewidth=0.3)
    lower.set_xlabel("signal charge (pC)")
    lower.set_ylabel("INL (% of swing)")
    lower.set_xlim(0, TARGET_PC)
    lower.grid(linewidth=0.3)
    footnote(figure, records)
    save(figure, output)
    plt.close(figure)


def draw_charge(charges, records, limits, output):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES, HEIGHT_INCHES))
    figure.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.2)
    markers = {"140 nA": "v", "own bias": "o", "260 nA": "^"}
    shifts = {"extracted": -0.12, "schematic": 0.12}
    for level, marker in markers.items():
        for netlist in NETLISTS:
            samples = sorted(charges[netlist])
            errors = [charges[netlist][sample][level]["signed_pct"] for sample in samples]
            axes.plot([sample + shifts[netlist] for sample in samples], errors, marker, markersize=4,
                      color="black" if netlist == "extracted" else "tab:orange",
                      fillstyle="full" if netlist == "extracted" else "none", linestyle="none",
                      label=f"{level}, {netlist}")
    limit = limits["charge"]
    for bound in (-limit, limit):
        axes.axhline(bound, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xticks(range(0, CHARGE_SAMPLES + 1))
    axes.set_xticklabels(["nominal"] + [str(sample) for sample in range(1, CHARGE_SAMPLES + 1)])
    axes.set_xlim(-0.6, CHARGE_SAMPLES + 0.6)
    axes.set_ylim(-limit - 0.5, limit + 0.5)
    axes.set_xlabel("mismatch sample at tt")
    axes.set_ylabel("charge error (% of 5 pC)")
    axes.set_title(f"Charge from 5 nA over 1 ms, after calibration, charge bench (limit {limit:g} %)")
    axes.grid(linewidth=0.3, axis="y")
    axes.legend(ncol=3, loc="lower center")
    footnote(figure, records)
    save(figure, output)
    plt.close(figure)


def draw_residual_against_bias(path, output):
    """Residual against the bias, from the model's records; fails until they and their reader exist."""
    read_residual_against_bias(path)
    raise ValueError("the residual plot is drawn once its records can be read")


def print_spread(name, unit, values):
    least, typical, greatest = spread(values)
    print(f"  {name}: min {least:.4g}, typ {typical:.4g}, max {greatest:.4g} {unit}")


def report(sweeps, swings, charges):
    """Print the figures that the datasheet quotes, min, typical (tt) and max over the corners."""
    for netlist in NETLISTS:
        print(f"{netlist}, over tt, ss_cold and ff_hot:")
        sink = sweeps[netlist]
        print_spread("sink at code 0", "nA", {corner: sink[corner][1][0] for corner in CORNERS})
        print_spread("sink at code 1023", "nA", {corner: sink[corner][1][-1] for corner in CORNERS})
        print_spread("steepest trim slope", "nA/V",
                     {corner: sink[corner][2]["slope_max_na_per_v"] for corner in CORNERS})
        print_spread("largest code step", "nA", {corner: sink[corner][2]["code_step_max_na"] for corner in CORNERS})
        print_spread("swing", "V", {corner: swings[netlist][corner][3]["swing_v"] for corner in CORNERS})
        print_spread("INL", "% of swing", {corner: swings[netlist][corner][3]["inl_pct"] for corner in CORNERS})
        print(f"{netlist}, charge at tt:")
        for level in CHARGE_LEVELS.values():
            samples = [charges[netlist][sample][level] for sample in range(1, CHARGE_SAMPLES + 1)]
            nominal = charges[netlist][0][level]
            errors = [entry["signed_pct"] for entry in samples]
            gains = [entry["follower_gain"] for entry in samples + [nominal]]
            print(f"  {level}: nominal {nominal['signed_pct']:+.2f} %, samples {min(errors):+.2f} to "
                  f"{max(errors):+.2f} %, code {nominal['cal_code']:.0f}, bias {nominal['bias_na']:.1f} nA, "
                  f"follower gain {min(gains):.4f} to {max(gains):.4f}, C_INT {nominal['cint_pf']:.3f} pF")


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet.py RUNS OUTPUT", file=sys.stderr)
        return 2
    runs, output = argv[1], argv[2]
    try:
        # read the limits and the suppression sweeps
        limits = read_limits(LIMITS)
        sweeps, swings, charges = {}, {}, {}
        sink_records, swing_records, charge_records = [], [], []
        for netlist in NETLISTS:
            record = read_run(runs, f"suppression-{netlist}")
            sink_records.append(record)
            sweeps[netlist] = {corner: read_sweep(bench_file(record, "suppression", corner, "suppression_sweep.txt"))
                               for corner in CORNERS}
            print(f"read {record['folder']}: sink sweeps at {', '.join(CORNERS)}")

            # read the swing waveforms
            record = read_run(runs, f"swing-{netlist}")
            swing_records.append(record)
            swings[netlist] = {corner: read_swing(bench_file(record, "swing", corner, "swing_col.txt"))
                               for corner in CORNERS}
            print(f"read {record['folder']}: column line at {', '.join(CORNERS)}")

            # read the charge logs, the nominal run as sample 0
            record = read_run(runs, f"charge-{netlist}")
            charge_records.append(record)
            charges[netlist] = {0: read_charge_log(bench_file(record, "charge", "tt", "run.log"))}
            for sample in range(1, CHARGE_SAMPLES + 1):
                charges[netlist][sample] = read_charge_log(
                    bench_file(record, "charge", f"tt_sample_{sample}", "run.log"))
            print(f"read {record['folder']}: charge, nominal and {CHARGE_SAMPLES} samples at tt")

        # draw the plots
        os.makedirs(output, exist_ok=True)
        draw_sink(sweeps, sink_records, limits, os.path.join(output, "sink_against_code.png"))
        draw_swing(swings, swing_records, os.path.join(output, "follower_output.png"))
        draw_charge(charges, charge_records, limits, os.path.join(output, "charge_error.png"))
        print("residual against bias: not drawn, it needs the model's residual records")
        report(sweeps, swings, charges)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
