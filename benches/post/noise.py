"""Input-referred noise over one integration"""

import math
import os
import sys

import numpy

from records import read_pairs

WINDOW = 1e-3
BOLTZMANN = 1.380649e-23
LOWEST_HZ = 1.0
HIGHEST_HZ = 1e5
GRID_POINTS = 200000
SAMPLED_KEYS = ("hold_cap_f", "cint_f", "trim_slope_a_per_v", "current_gain")


def read_spectrum(path):
    spectrum = read_pairs(path, "frequency and density")
    if len(spectrum) < 2:
        raise ValueError(f"{path}: {len(spectrum)} rows, a spectrum needs more")
    frequencies, density = spectrum[:, 0], spectrum[:, 1]
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    if frequencies[0] > LOWEST_HZ or frequencies[-1] < HIGHEST_HZ:
        raise ValueError(f"{path}: spectrum spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                         f"it must cover {LOWEST_HZ:g} to {HIGHEST_HZ:g} Hz")
    # A switch left on in the .noise circuit shows up as a negative density
    if numpy.any(density <= 0):
        raise ValueError(f"{path}: density is zero or negative at "
                         f"{frequencies[numpy.argmax(density <= 0)]:g} Hz")
    return frequencies, density


def read_sampled(path):
    values = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[0] not in SAMPLED_KEYS:
                raise ValueError(f"{path}:{number}: expected one of {', '.join(SAMPLED_KEYS)} "
                                 f"and a value, got {line.strip()!r}")
            values[words[0]] = float(words[1])
    for key in SAMPLED_KEYS:
        if key not in values:
            raise ValueError(f"{path}: {key} is missing")
        if not math.isfinite(values[key]) or values[key] <= 0:
            raise ValueError(f"{path}: {key} is {values[key]}, it must be positive")
    return values


def window_rms(frequencies, density):
    """rms current of the spectrum as seen through the integration window"""
    # Interpolate on a fine grid, because the window's lobes are 1 kHz apart
    grid = numpy.geomspace(frequencies[0], frequencies[-1], GRID_POINTS)
    fine = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequencies), numpy.log(density)))
    weighted = fine * numpy.sinc(grid * WINDOW) ** 2
    return math.sqrt(numpy.sum(0.5 * (weighted[1:] + weighted[:-1]) * numpy.diff(grid)))


def sampled_rms(values, kelvin):
    """rms input currents of the hold and reset kT/C samples"""
    thermal = BOLTZMANN * kelvin
    hold = values["trim_slope_a_per_v"] * math.sqrt(thermal / values["hold_cap_f"])
    reset = math.sqrt(thermal * values["cint_f"]) / WINDOW
    gain = values["current_gain"]
    return hold / gain, reset / gain


def figures(frequencies, density, values, kelvin):
    continuous = window_rms(frequencies, density)
    hold, reset = sampled_rms(values, kelvin)
    total = math.sqrt(continuous ** 2 + hold ** 2 + reset ** 2)
    return {
        "continuous_pa": continuous * 1e12,
        "hold_ktc_pa": hold * 1e12,
        "reset_ktc_pa": reset * 1e12,
        "input_pa": total * 1e12,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        celsius = os.environ.get("SIGNOFF_TEMP")
        if celsius is None:
            raise ValueError("SIGNOFF_TEMP is not set")
        kelvin = float(celsius) + 273.15
        spectrum_path = os.path.join(folder, "noise_spectrum.txt")
        sampled_path = os.path.join(folder, "noise_sampled.txt")
        print(f"reading {spectrum_path} and {sampled_path}", file=sys.stderr)
        frequencies, density = read_spectrum(spectrum_path)
        values = read_sampled(sampled_path)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{len(frequencies)} points from {frequencies[0]:g} to {frequencies[-1]:g} Hz at {kelvin:.2f} K, "
          "an estimate from .noise with the sampled kT/C terms added", file=sys.stderr)
    for name, value in figures(frequencies, density, values, kelvin).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
