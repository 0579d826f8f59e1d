"""Trim slope and code step of the suppression sweep"""

import os
import sys

import numpy

from records import read_pairs

CODES = 1024
CODE_VOLTS = 2.2 / 1023
SLOPE_CODES = 8


def read_sweep(path):
    sweep = read_pairs(path, "VSupp and sink current")
    if len(sweep) != CODES:
        raise ValueError(f"{path}: {len(sweep)} rows, expected one for each of {CODES} codes")
    steps = numpy.diff(sweep[:, 0])
    if numpy.any(numpy.abs(steps - CODE_VOLTS) > 1e-3 * CODE_VOLTS):
        raise ValueError(f"{path}: the VSupp steps are not one code each")
    return sweep[:, 0], sweep[:, 1]


def figures(volts, amps):
    # Take the slope over a few codes so that solver noise does not set it
    span = volts[SLOPE_CODES:] - volts[:-SLOPE_CODES]
    slopes = (amps[SLOPE_CODES:] - amps[:-SLOPE_CODES]) / span
    steps = numpy.abs(numpy.diff(amps))
    return {
        "slope_max_na_per_v": float(numpy.max(slopes)) * 1e9,
        "code_step_max_na": float(numpy.max(steps)) * 1e9,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "suppression_sweep.txt")
    print(f"reading {path}", file=sys.stderr)
    try:
        volts, amps = read_sweep(path)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{len(volts)} codes from {volts[0]:.4f} V to {volts[-1]:.4f} V", file=sys.stderr)
    for name, value in figures(volts, amps).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
