"""Noise bench post script."""

import os

import pytest

from conftest import run_post


def run_case(folder, spectrum, sampled, celsius="27"):
    cases = {case: name for case, name in ((spectrum, "noise_spectrum.txt"), (sampled, "noise_sampled.txt")) if case}
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    if celsius is not None:
        environment["SIGNOFF_TEMP"] = celsius
    return run_post("noise.py", folder, cases, environment)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_white_known_answer(tmp_path):
    print("noise post: white density through the window")
    values = figures_of(run_case(tmp_path, "noise_white_spectrum.txt", "noise_sampled_known.txt"))
    # The window passes 1/(2T) = 500 Hz, less about 1 Hz below the first point
    # and 0.05 Hz above the last: sqrt(4e-24 x 498.95) = 44.674 pA.
    assert values["continuous_pa"] == pytest.approx(44.674, rel=3e-3)
    # 100 nA/V x sqrt(kT/1 pF) at 300.15 K, and sqrt(kT x 3.3 pF) / 1 ms
    assert values["hold_ktc_pa"] == pytest.approx(6.4375, rel=1e-3)
    assert values["reset_ktc_pa"] == pytest.approx(0.11694, rel=1e-3)
    assert values["input_pa"] == pytest.approx(45.136, rel=3e-3)


def test_window_weights_high_band(tmp_path):
    print("noise post: density only above 10 kHz")
    values = figures_of(run_case(tmp_path, "noise_highband_spectrum.txt", "noise_sampled_known.txt"))
    # Above the first lobes the window averages 1/(2 pi^2 T^2 f^2), so the band
    # from 10 kHz to 1 MHz passes 5.015 Hz: sqrt(4e-24 x 5.015) = 4.479 pA.
    assert values["continuous_pa"] == pytest.approx(4.479, rel=2e-2)


def test_current_gain_divides(tmp_path):
    print("noise post: sampled terms referred through a gain of two")
    values = figures_of(run_case(tmp_path, "noise_white_spectrum.txt", "noise_sampled_gain_two.txt"))
    assert values["hold_ktc_pa"] == pytest.approx(6.4375 / 2, rel=1e-3)
    assert values["reset_ktc_pa"] == pytest.approx(0.11694 / 2, rel=1e-3)
    assert values["continuous_pa"] == pytest.approx(44.674, rel=3e-3)


def test_temperature_scales_ktc(tmp_path):
    print("noise post: kT/C at 70 C")
    values = figures_of(run_case(tmp_path, "noise_white_spectrum.txt", "noise_sampled_known.txt", "70"))
    assert values["hold_ktc_pa"] == pytest.approx(6.4375 * (343.15 / 300.15) ** 0.5, rel=1e-3)


@pytest.mark.parametrize("spectrum, sampled, celsius", [
    (None, "noise_sampled_known.txt", "27"),
    ("noise_white_spectrum.txt", None, "27"),
    ("noise_garbled_spectrum.txt", "noise_sampled_known.txt", "27"),
    ("noise_negative_spectrum.txt", "noise_sampled_known.txt", "27"),
    ("noise_short_spectrum.txt", "noise_sampled_known.txt", "27"),
    ("noise_white_spectrum.txt", "noise_sampled_missing.txt", "27"),
    ("noise_white_spectrum.txt", "noise_sampled_known.txt", None),
])
def test_bad_input_fails(tmp_path, spectrum, sampled, celsius):
    print(f"noise post: must fail on {spectrum}, {sampled}, temperature {celsius}")
    result = run_case(tmp_path, spectrum, sampled, celsius)
    assert result.returncode != 0
    assert "input_pa" not in result.stdout
