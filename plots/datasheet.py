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
               "node_charge_pc", "follower_gain")
CHARGE_SAMPLES = 10
LIMITS = os.path.join(ROOT, "signoff", "penbolo.limits.toml")
LIMIT_ROWS = {"suppression_low": "max", "suppression_high": "min", "charge": "max"}
RESIDUAL_LIMIT_ROWS = {"residual": "max"}
MODEL_SEARCH = os.path.join(ROOT, "doc", "records", "model_search.csv")
SEARCH_HEADER = "corner,bias_na,code,residual_na,residual_pct"
SEARCH_BIASES = tuple(range(130, 271))
RESIDUAL_LEVELS = (140, 200, 260)
CODES = 1024

WIDTH_INCHES = 6.4
HEIGHT_INCHES = 4.2
DPI = 100
COLOURS_IN_FILE = 64
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LINES = {"extracted": "-", "schematic": "--"}

LEVEL_LINE = re.compile(r"^bias level (\S+): ")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SEARCH_RUN_LINE = re.compile(r"^# (\w+) parameters from .* project at commit (\w+)( with changes)?$")
RESIDUAL_LINE = re.compile(r"^bias (\S+) nA given to the model \(mirror output (\S+) nA\), (\S+) nA on the "
                           r"transistors; code (\S+), residual (\S+) nA \((\S+) %\), model (\S+) nA;")
RESIDUAL_WORST_LINE = re.compile(r"^error_pct = (\S+)$")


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


def read_limits(path, names=LIMIT_ROWS):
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
        bound = names.get(row.get("name"))
        if bound:
            if not isinstance(row.get(bound), (int, float)):
                raise ValueError(f"{path}: row {row['name']} has no {bound}")
            limits[row["name"]] = float(row[bound])
    missing = [name for name in names if name not in limits]
    if missing:
        raise ValueError(f"{path}: no row {', '.join(missing)}")
    return limits


def integer(text, path, line_number):
    value = number(text, path, line_number)
    if value != int(value):
        raise ValueError(f"{path}:{line_number}: {text} is not a whole number")
    return int(value)


def check_code(code, path, line_number):
    if not 0 <= code < CODES:
        raise ValueError(f"{path}:{line_number}: code {code} is outside 0 to {CODES - 1}")


def read_residual_against_bias(path):
    """The model's search at every bias from 130 to 270 nA, from doc/records/model_search.csv.

    Returns for each corner the biases, codes and residuals in order of bias, and the commit of
    the model's fit that the file's comment names.
    """
    if not os.path.isfile(path):
        raise MissingInput(f"{path}: the model's search records are not there, make model-records first")
    rows = {corner: {} for corner in CORNERS}
    commits = {}
    header = False
    with open(path) as stream:
        for line_number, line in enumerate(stream, 1):
            text = line.strip()
            if not text:
                continue

            # take the fit's commit from the comment lines above the header
            if text.startswith("#") and not header:
                match = SEARCH_RUN_LINE.match(text)
                if match and match.group(1) in commits:
                    raise ValueError(f"{path}:{line_number}: a second parameter line for {match.group(1)}")
                if match:
                    commits[match.group(1)] = match.group(2) + (" with changes" if match.group(3) else "")
                continue
            if not header:
                if text != SEARCH_HEADER:
                    raise ValueError(f"{path}:{line_number}: header {text!r}, expected {SEARCH_HEADER!r}")
                header = True
                continue

            # read one search
            fields = text.split(",")
            if len(fields) != 5:
                raise ValueError(f"{path}:{line_number}: {len(fields)} fields in {text!r}, expected 5")
            corner = fields[0]
            if corner not in rows:
                raise ValueError(f"{path}:{line_number}: unknown corner {corner!r}")
            bias = integer(fields[1], path, line_number)
            if bias not in SEARCH_BIASES or bias in rows[corner]:
                raise ValueError(f"{path}:{line_number}: unexpected bias {bias} nA at {corner}")
            code = integer(fields[2], path, line_number)
            check_code(code, path, line_number)
            residual_na, residual_pct = (number(field, path, line_number) for field in fields[3:])

            # the two residual columns are rounded to 0.0001, so they agree within that
            if not math.isclose(residual_pct, 100 * residual_na / bias, abs_tol=2e-4):
                raise ValueError(f"{path}:{line_number}: {residual_pct} % does not match {residual_na} nA "
                                 f"at {bias} nA")
            rows[corner][bias] = (code, residual_na, residual_pct)
    if not header:
        raise ValueError(f"{path}: no header line")

    searches = {}
    for corner in CORNERS:
        if not rows[corner]:
            raise ValueError(f"{path}: no search at {corner}")
        missing = [bias for bias in SEARCH_BIASES if bias not in rows[corner]]
        if missing:
            raise ValueError(f"{path}: {len(missing)} biases missing at {corner}, first {missing[0]} nA")
        if corner not in commits:
            raise ValueError(f"{path}: no comment line names the fit at {corner}")
        table = numpy.array([rows[corner][bias] for bias in SEARCH_BIASES])
        searches[corner] = {"bias_na": numpy.array(SEARCH_BIASES, dtype=float), "code": table[:, 0].astype(int),
                            "residual_na": table[:, 1], "residual_pct": table[:, 2], "commit": commits[corner]}
    return searches


def read_residual_log(path):
    """The residual bench's three bias levels at one corner, from its command.log.

    Each level has the bias given to the model, the code found on the model and the residual
    that code leaves on the transistors, in nA and in % of the bias they carry.
    """
    if not os.path.isfile(path):
        raise MissingInput(f"{path}: not written")
    levels = {}
    worst = None
    with open(path) as stream:
        for line_number, line in enumerate(stream, 1):
            text = line.strip()
            match = RESIDUAL_WORST_LINE.match(text)
            if match:
                if worst is not None:
                    raise ValueError(f"{path}:{line_number}: error_pct printed twice")
                worst = number(match.group(1), path, line_number)
                continue
            if not text.startswith("bias "):
                continue
            match = RESIDUAL_LINE.match(text)
            if not match:
                raise ValueError(f"{path}:{line_number}: unreadable level line {text[:80]!r}")
            given, mirror, carried = (number(field, path, line_number) for field in match.group(1, 2, 3))
            code = integer(match.group(4), path, line_number)
            check_code(code, path, line_number)
            residual_na, residual_pct, model_na = (number(field, path, line_number)
                                                   for field in match.group(5, 6, 7))
            level = round(given)
            if level not in RESIDUAL_LEVELS or abs(given - level) > 0.005 or level in levels:
                raise ValueError(f"{path}:{line_number}: unexpected bias level {given} nA")
            if carried <= 0:
                raise ValueError(f"{path}:{line_number}: the transistors carry {carried} nA")

            # both are printed to 0.001, so they agree within that
            if not math.isclose(residual_pct, 100 * residual_na / carried, abs_tol=2e-3):
                raise ValueError(f"{path}:{line_number}: {residual_pct} % does not match {residual_na} nA "
                                 f"at {carried} nA")
            levels[level] = {"given_na": given, "mirror_na": mirror, "bias_na": carried, "code": code,
                             "residual_na": residual_na, "residual_pct": residual_pct, "model_na": model_na}
    missing = [level for level in RESIDUAL_LEVELS if level not in levels]
    if missing:
        raise ValueError(f"{path}: bias levels {sorted(levels)}, {', '.join(map(str, missing))} nA missing")
    if worst is None:
        raise ValueError(f"{path}: no error_pct line, the bench did not finish")
    found = abs(worst_signed([level["residual_pct"] for level in levels.values()]))
    if not math.isclose(worst, found, abs_tol=1e-3):
        raise ValueError(f"{path}: error_pct {worst} does not match the worst level, {found} %")
    return levels


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no value to judge")
    return max(values, key=abs)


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


def footnote(figure, records, notes=()):
    """Name the runs that made the plot at its foot, each with its command and tree."""
    lines = list(notes)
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


def draw_residual_against_bias(searches, residuals, records, limits, output):
    plt = pyplot()
    figure, panels = plt.subplots(len(CORNERS), 1, sharex=True, sharey=True,
                                  figsize=(WIDTH_INCHES, HEIGHT_INCHES))
    figure.subplots_adjust(left=0.1, right=0.97, top=0.93, bottom=0.23, hspace=0.08)
    limit = limits["residual"]
    markers = {"extracted": {"marker": "o", "markersize": 4, "fillstyle": "full"},
               "schematic": {"marker": "s", "markersize": 7, "fillstyle": "none"}}
    for axes, corner in zip(panels, CORNERS):
        search = searches[corner]
        axes.plot(search["bias_na"], search["residual_pct"], "-", color=COLOURS[corner], linewidth=0.7,
                  label="model, its own search")
        for netlist in NETLISTS:
            levels = residuals[netlist][corner]
            axes.plot(RESIDUAL_LEVELS, [levels[level]["residual_pct"] for level in RESIDUAL_LEVELS],
                      linestyle="none", color=COLOURS[corner], label=f"transistors, {netlist}, model's code",
                      **markers[netlist])
        for bound in (-limit, limit):
            axes.axhline(bound, color="grey", linestyle=":", linewidth=0.8)
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.text(0.01, 0.9, corner, transform=axes.transAxes, va="top", fontsize=7, color=COLOURS[corner])
        axes.grid(linewidth=0.3)
    panels[0].set_ylim(-limit - 0.15, limit + 0.15)
    panels[0].set_yticks([-limit, 0, limit])
    panels[0].set_xlim(SEARCH_BIASES[0], SEARCH_BIASES[-1])
    panels[0].set_title(f"Residual after the search on the model, residual bench (limit {limit:g} % of bias)")
    panels[0].legend(ncol=3, loc="lower right", fontsize=6)
    panels[1].set_ylabel("residual (% of bias)")
    panels[-1].set_xlabel("bias (nA)")
    commits = sorted({searches[corner]["commit"] for corner in CORNERS})
    notes = [f"model lines, commit {' and '.join(commits)}: doc/records/model_search.csv, make model-records"]
    footnote(figure, records, notes)
    save(figure, output)
    plt.close(figure)


def print_spread(name, unit, values):
    least, typical, greatest = spread(values)
    print(f"  {name}: min {least:.4g}, typ {typical:.4g}, max {greatest:.4g} {unit}")


def report_residual(searches, residuals):
    """Print the model's worst residual and the transistors' at each level, with the codes."""
    for corner in CORNERS:
        search = searches[corner]
        worst = worst_signed(search["residual_pct"])
        at = search["bias_na"][list(search["residual_pct"]).index(worst)]
        print(f"{corner}, model records: worst {worst:+.3f} % of bias at {at:.0f} nA")
        for netlist in NETLISTS:
            levels = residuals[netlist][corner]
            found = ", ".join(
                f"{level} nA code {levels[level]['code']} (records {search['code'][SEARCH_BIASES.index(level)]}) "
                f"{levels[level]['residual_pct']:+.3f} %" for level in RESIDUAL_LEVELS)
            worst = worst_signed(levels[level]["residual_pct"] for level in RESIDUAL_LEVELS)
            print(f"  transistors, {netlist}: {found}; worst {worst:+.3f} %")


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
        limits = read_limits(LIMITS, LIMIT_ROWS | RESIDUAL_LIMIT_ROWS)
        sweeps, swings, charges, residuals = {}, {}, {}, {}
        sink_records, swing_records, charge_records, residual_records = [], [], [], []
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

            # read the residual bench's levels
            record = read_run(runs, f"residual-{netlist}")
            residual_records.append(record)
            residuals[netlist] = {corner: read_residual_log(bench_file(record, "residual", corner, "command.log"))
                                  for corner in CORNERS}
            print(f"read {record['folder']}: residual at {', '.join(map(str, RESIDUAL_LEVELS))} nA at "
                  f"{', '.join(CORNERS)}")

        # read the model's search at every bias
        searches = read_residual_against_bias(MODEL_SEARCH)
        print(f"read {MODEL_SEARCH}: model's search at {SEARCH_BIASES[0]} to {SEARCH_BIASES[-1]} nA")

        # draw the plots
        os.makedirs(output, exist_ok=True)
        draw_sink(sweeps, sink_records, limits, os.path.join(output, "sink_against_code.png"))
        draw_swing(swings, swing_records, os.path.join(output, "follower_output.png"))
        draw_charge(charges, charge_records, limits, os.path.join(output, "charge_error.png"))
        draw_residual_against_bias(searches, residuals, residual_records, limits,
                                   os.path.join(output, "residual_against_bias.png"))
        report(sweeps, swings, charges)
        report_residual(searches, residuals)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
