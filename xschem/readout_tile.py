#!/usr/bin/env python3
# writer of the 2 x 2 tile's schematic and symbol

import os
import sys

ROWS = 2
COLUMNS = 2
UNIT_PINS_LEFT = ["vdd", "vss", "bol1", "bol2", "bol3", "bol4", "sel1", "sel2", "sel3", "sel4"]
UNIT_PINS_RIGHT = ["vinj", "vpc", "vnc", "vcl", "vbn", "vsupp", "supp", "vrst", "rst", "rsel", "col"]
ROW_LINES = ["sel1", "sel2", "sel3", "sel4", "vinj", "vpc", "vnc", "vcl", "supp", "vrst", "rst", "rsel"]
COLUMN_LINES = ["vbn", "vsupp", "col"]
BOLOMETERS = ["bol1", "bol2", "bol3", "bol4"]
HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"
NOTE = "written by xschem/readout_tile.py, edit that script instead"


def ports():
    """Tile ports in order: supplies, bolometers by unit, row lines by row, column lines by column."""
    names = ["vdd", "vss"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            names += [f"{name}_row{row}_column{column}" for name in BOLOMETERS]
    for row in range(ROWS):
        names += [f"{name}_row{row}" for name in ROW_LINES]
    for column in range(COLUMNS):
        names += [f"{name}_column{column}" for name in COLUMN_LINES]
    return names


def net_of(pin, row, column):
    """Tile net of a unit pin."""
    if pin in ("vdd", "vss"):
        return pin
    if pin in BOLOMETERS:
        return f"{pin}_row{row}_column{column}"
    if pin in ROW_LINES:
        return f"{pin}_row{row}"
    if pin in COLUMN_LINES:
        return f"{pin}_column{column}"
    raise ValueError(f"unit pin {pin} has no tile net")


def schematic():
    lines = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n", f"T {{{NOTE}}} -600 -700 0 0 0.3 0.3 {{}}\n"]
    for index, name in enumerate(ports()):
        lines.append(f"C {{devices/iopin.sym}} -600 {-640 + 20 * index} 0 0 {{name=p{index + 1} lab={name}}}\n")
    label = 0
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = 400 * column
            y = -400 * row
            unit = f"x{row}{column}"
            lines.append(f"C {{readout_unit.sym}} {x} {y} 0 0 {{name={unit}}}\n")
            for side, pins in ((-1, UNIT_PINS_LEFT), (1, UNIT_PINS_RIGHT)):
                for place, pin in enumerate(pins):
                    label += 1
                    px = x + 120 * side
                    py = y + 10 + 20 * place
                    flip = 0 if side < 0 else 1
                    lines.append(f"C {{devices/lab_pin.sym}} {px} {py} 0 {flip} "
                                 f"{{name=l{label} sig_type=std_logic lab={net_of(pin, row, column)}}}\n")
    return "".join(lines)


def symbol():
    names = ports()
    half = (len(names) + 1) // 2
    height = 20 * half + 10
    lines = [HEADER, "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n",
             "G {}\nV {}\nS {}\nE {}\n",
             f"L 4 -140 -10 140 -10 {{}}\nL 4 -140 {height} 140 {height} {{}}\n",
             f"L 4 -140 -10 -140 {height} {{}}\nL 4 140 -10 140 {height} {{}}\n",
             f"T {{readout_tile}} -40 -30 0 0 0.3 0.3 {{}}\n",
             f"T {{{NOTE}}} -140 {height + 10} 0 0 0.15 0.15 {{}}\n"]
    for index, name in enumerate(names):
        side = -1 if index < half else 1
        y = 10 + 20 * (index if index < half else index - half)
        x = 160 * side
        edge = 140 * side
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir=inout}}\n")
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}\n")
        if side < 0:
            lines.append(f"T {{{name}}} -135 {y - 6} 0 0 0.2 0.2 {{}}\n")
        else:
            lines.append(f"T {{{name}}} 135 {y - 6} 0 1 0.2 0.2 {{}}\n")
    return "".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: readout_tile.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    for name, text in (("readout_tile.sch", schematic()), ("readout_tile.sym", symbol())):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    print(f"readout_tile: {len(ports())} ports, {ROWS * COLUMNS} units")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
