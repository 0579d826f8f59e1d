"""Swing and integral nonlinearity of the follower output"""

import os
import sys

import numpy

from records import read_pairs

WINDOW_SECONDS = 1e-3
MINIMUM_POINTS = 101


def read_waveform(path):
    wave = read_pairs(path, "time and column voltage")
    if len(wave) < MINIMUM_POINTS:
        raise ValueError(f"{path}: {len(wave)} points, expected at least {MINIMUM_POINTS}")
    steps = numpy.diff(wave[:, 0])
    if numpy.any(steps <= 0) or numpy.ptp(steps) > 1e-3 * numpy.mean(steps):
        raise ValueError(f"{path}: time is not evenly spaced and rising")
    length = wave[-1, 0] - wave[0, 0]
    if abs(length - WINDOW_SECONDS) > 1e-3 * WINDOW_SECONDS:
        raise ValueError(f"{path}: the waveform spans {length * 1e6:.3f} us, not one integration of 1 ms")
    return wave[:, 0], wave[:, 1]


def figures(times, volts):
    swing = volts[-1] - volts[0]
    if swing == 0:
        raise ValueError("the output did not move")
    slope, offset = numpy.polyfit(times, volts, 1)
    deviation = numpy.max(numpy.abs(volts - (slope * times + offset)))
    return {"swing_v": float(swing), "inl_pct": float(deviation / abs(swing) * 100)}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "swing_col.txt")
    print(f"reading {path}", file=sys.stderr)
    try:
        times, volts = read_waveform(path)
        found = figures(times, volts)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{len(times)} points, column line from {volts[0]:.4f} V to {volts[-1]:.4f} V", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
