#!/usr/bin/env python3
# coupling onto the hold and integration nodes

import re
import sys

HOLD = "nhold"
INTEGRATION = "nint"
LIMIT_FC = 0.5
STROBE_V = 5.5
UNIT_CELL = "readout_unit"
ARRAY_CELL = "readout_array_flat"
MIDDLE = "unit_row1_column1"
ROW_LINES = ("sel1", "sel2", "sel3", "sel4", "vinj", "vpc", "vnc", "vcl", "supp", "vrst", "rst", "rsel")
COLUMN_LINES = ("vbn", "vsupp", "col")

# Swing of each net in V while the unit holds: the largest step a net makes
# during a frame or while other rows of the column are read.
SWINGS = {
    # signal nets
    "nint": 2.47,    # -2 to +5 nA and one code of residual on the low-corner C_INT of 2.94 pF
    "nfol": 2.47,    # follower output, follows nint
    "col": 2.65,     # column line, 0.35 to 3.0 V over the bipolar range
    "vsupp": 3.0,    # VSupp line, 1.0 V park level to 4.0 V at code 1023
    "nhold": 3.0,    # sampled from vsupp, a neighbour's or onto nint
    # bolometer terminals, 0 V deselected to 2.7 V at 270 nA on 10 MOhm
    "bol1": 2.7, "bol2": 2.7, "bol3": 2.7, "bol4": 2.7,
    # injection drains and mirror nodes, bounded by the rail
    "nd1": STROBE_V, "nd2": STROBE_V, "nd3": STROBE_V, "nd4": STROBE_V,
    "ndiode": STROBE_V, "npci": STROBE_V, "npco": STROBE_V,
    # strobes and the unit's own logic, rail to rail at the highest supply
    "sel1": STROBE_V, "sel2": STROBE_V, "sel3": STROBE_V, "sel4": STROBE_V,
    "selb1": STROBE_V, "selb2": STROBE_V, "selb3": STROBE_V, "selb4": STROBE_V,
    "supp": STROBE_V, "suppb": STROBE_V,
    "rst": STROBE_V, "idle": STROBE_V,
    "rsel": STROBE_V, "rselb": STROBE_V,
    # bench levels and supplies
    "vdd": 0.0, "vss": 0.0, "vinj": 0.0, "vpc": 0.0, "vnc": 0.0, "vcl": 0.0, "vbn": 0.0, "vrst": 0.0,
    # Sink nodes under the cascode: an operating point of the extracted unit
    # moved them by under 2.4 mV for 1.71 V on nint, so 10 mV bounds them.
    "nsd": 0.01,
    "nsrc": 0.01,
}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class NetlistError(Exception):
    pass


def value_of(text):
    """Read a SPICE number with an optional scale suffix."""
    word = text.lower()
    for suffix, scale in SUFFIXES.items():
        if word.endswith(suffix):
            return float(word[:-1]) * scale
    return float(word)


def cell_lines(text, cell):
    """Return the joined element lines of one subcircuit."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    inside = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = index
            break
    if inside is None:
        raise NetlistError(f"no subcircuit {cell}")
    body = []
    for line in lines[inside + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise NetlistError(f"subcircuit {cell} has no .ends")


def read_netlist(text, cell=UNIT_CELL, node=HOLD):
    """Return the coupling onto a node by net, in F, and the MOS devices."""
    coupling = {}
    devices = []
    for line in cell_lines(text, cell):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise NetlistError(f"capacitor line too short: {line}")
            try:
                farads = value_of(words[3])
            except ValueError:
                raise NetlistError(f"capacitor value not a number: {line}") from None
            if farads < 0:
                raise NetlistError(f"negative capacitance: {line}")
            first, second = words[1], words[2]
            if node in (first, second) and first != second:
                other = second if first == node else first
                coupling[other] = coupling.get(other, 0.0) + farads
        elif kind == "x" and len(words) >= 6 and "fet" in words[5]:
            devices.append(words[1:6])
    return coupling, devices


def triode_inner_nodes(devices, hold=HOLD, named=("nsrc", "vss")):
    """Nets between two series devices gated by the hold node, the triode stack's inner nodes."""
    count = {}
    for drain, gate, source, _, _ in devices:
        if gate == hold:
            for net in (drain, source):
                count[net] = count.get(net, 0) + 1
    return {net for net, uses in count.items() if uses == 2 and net not in named}


def unit_swing(net, inner, node):
    if net in SWINGS:
        return SWINGS[net]
    if net in inner:
        return SWINGS["nsrc"]
    raise NetlistError(f"net {net} couples onto {node} but has no swing")


def array_swing(net, inner, node):
    """Swing of a net of the flattened array, named by unit, row or column."""
    if net in ("vdd", "vss") or net in inner:
        return unit_swing(net, inner, node)
    found = re.fullmatch(r"(unit_row\d+_column\d+)[./](\w+)", net)
    if found:
        return unit_swing(found.group(2), (), node)
    found = re.fullmatch(r"(bol[1-4])_row\d+_column\d+", net)
    if found:
        return SWINGS[found.group(1)]
    found = re.fullmatch(r"(\w+)_row\d+", net)
    if found and found.group(1) in ROW_LINES:
        return SWINGS[found.group(1)]
    found = re.fullmatch(r"(\w+)_column\d+", net)
    if found and found.group(1) in COLUMN_LINES:
        return SWINGS[found.group(1)]
    raise NetlistError(f"net {net} couples onto {node} but has no swing")


def own(net, prefix):
    """Name a net of the middle unit as in the unit alone."""
    for separator in ".", "/":
        if prefix and net.startswith(prefix + separator):
            return net[len(prefix) + 1:]
    return net


def charges(text, array):
    """Rows of charge in fC, net, fF and V onto the hold and the integration node."""
    cell = ARRAY_CELL if array else UNIT_CELL
    prefix = MIDDLE if array else ""
    swing_of = array_swing if array else unit_swing
    hold = f"{prefix}.{HOLD}" if array else HOLD
    integration = f"{prefix}.{INTEGRATION}" if array else INTEGRATION
    tables = []
    for node in hold, integration:
        coupling, devices = read_netlist(text, cell, node)
        if not coupling:
            raise NetlistError(f"no capacitance onto {node}")
        named = ("vss", f"{prefix}.nsrc") if array else ("nsrc", "vss")
        inner = triode_inner_nodes(devices, hold, named)
        rows = []
        for net, farads in coupling.items():
            swing = swing_of(net, inner, node)
            rows.append((farads * swing * 1e15, own(net, prefix), farads * 1e15, swing))
        rows.sort(reverse=True)
        tables.append(rows)
    return tables


def main(arguments):
    array = arguments[:1] == ["--array"]
    if array:
        arguments = arguments[1:]
    if len(arguments) != 1:
        print("usage: coupling.py [--array] EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    path = arguments[0]
    where = f" of {MIDDLE} in the 3 x 3 array" if array else ""
    print(f"coupling onto {HOLD}{where}: reading {path}")
    try:
        with open(path) as handle:
            hold_rows, integration_rows = charges(handle.read(), array)
    except (OSError, NetlistError) as problem:
        print(f"Error: {problem}", file=sys.stderr)
        return 1

    print(f"{'net':>24} {'fF':>9} {'V':>6} {'fC':>8}")
    for charge, net, femtofarads, swing in hold_rows:
        print(f"{net:>24} {femtofarads:9.4f} {swing:6.2f} {charge:8.4f}")
    total = sum(row[0] for row in hold_rows)
    print(f"total_fc = {total:.4f}")

    # print the moving nets onto the integration node, which has no limit of its own
    print(f"coupling onto {INTEGRATION}{where} from every moving net")
    print(f"{'onto':>5} {'net':>24} {'fF':>9} {'V':>6} {'fC':>8}")
    for charge, net, femtofarads, swing in integration_rows:
        if swing > 0:
            print(f"{INTEGRATION:>5} {net:>24} {femtofarads:9.4f} {swing:6.2f} {charge:8.4f}")

    if total >= LIMIT_FC:
        print(f"Error: coupling onto {HOLD} of {total:.3f} fC is over {LIMIT_FC} fC", file=sys.stderr)
        return 1
    print(f"coupling onto {HOLD} is under {LIMIT_FC} fC")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
