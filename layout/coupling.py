#!/usr/bin/env python3
# coupling onto the hold node

import sys

HOLD = "nhold"
LIMIT_FC = 0.5
STROBE_V = 5.5

# Swing of each net in V while the unit holds: the largest step a net makes
# during a frame or while other rows of the column are read.
SWINGS = {
    # signal nets
    "nint": 1.71,    # 5 pC on the low-corner C_INT of 2.92 pF
    "nfol": 1.71,    # follower output, follows nint
    "col": 2.3,      # column line, 0.6 to 2.9 V
    "vsupp": 2.2,    # VSupp line, 1.8 to 4.0 V
    # strobes and the unit's own logic, rail to rail at the highest supply
    "sel1": STROBE_V, "sel2": STROBE_V, "sel3": STROBE_V, "sel4": STROBE_V,
    "selb1": STROBE_V, "selb2": STROBE_V, "selb3": STROBE_V, "selb4": STROBE_V,
    "supp": STROBE_V, "suppb": STROBE_V,
    "rst": STROBE_V, "idle": STROBE_V,
    "rsel": STROBE_V, "rselb": STROBE_V,
    # bench levels and supplies
    "vdd": 0.0, "vss": 0.0, "vinj": 0.0, "vpc": 0.0, "vnc": 0.0, "vbn": 0.0, "vrst": 0.0,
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


def read_netlist(text, cell="readout_unit"):
    """Return the coupling onto the hold node by net, in F, and the MOS devices."""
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
            if HOLD in (first, second) and first != second:
                other = second if first == HOLD else first
                coupling[other] = coupling.get(other, 0.0) + farads
        elif kind == "x" and len(words) >= 6 and "fet" in words[5]:
            devices.append(words[1:6])
    return coupling, devices


def triode_inner_nodes(devices):
    """Nets between two series devices gated by the hold node, the triode stack's inner nodes."""
    count = {}
    for drain, gate, source, _, _ in devices:
        if gate == HOLD:
            for net in (drain, source):
                count[net] = count.get(net, 0) + 1
    return {net for net, uses in count.items() if uses == 2 and net not in ("nsrc", "vss")}


def swing_of(net, inner):
    if net in SWINGS:
        return SWINGS[net]
    if net in inner:
        return SWINGS["nsrc"]
    raise NetlistError(f"net {net} couples onto {HOLD} but has no swing")


def main(arguments):
    if len(arguments) != 1:
        print("usage: coupling.py EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    path = arguments[0]
    print(f"coupling onto {HOLD}: reading {path}")
    try:
        with open(path) as handle:
            coupling, devices = read_netlist(handle.read())
        if not coupling:
            raise NetlistError(f"no capacitance onto {HOLD}")
        inner = triode_inner_nodes(devices)
        rows = []
        for net, farads in coupling.items():
            swing = swing_of(net, inner)
            rows.append((farads * swing * 1e15, net, farads * 1e15, swing))
    except (OSError, NetlistError) as problem:
        print(f"Error: {problem}", file=sys.stderr)
        return 1

    rows.sort(reverse=True)
    print(f"{'net':>10} {'fF':>9} {'V':>6} {'fC':>8}")
    for charge, net, femtofarads, swing in rows:
        print(f"{net:>10} {femtofarads:9.4f} {swing:6.2f} {charge:8.4f}")
    total = sum(row[0] for row in rows)
    print(f"total_fc = {total:.4f}")
    if total >= LIMIT_FC:
        print(f"Error: coupling onto {HOLD} of {total:.3f} fC is over {LIMIT_FC} fC", file=sys.stderr)
        return 1
    print(f"coupling onto {HOLD} is under {LIMIT_FC} fC")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
