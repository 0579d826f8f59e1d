"""Model fit readers and the channel model itself, on parameters with known answers."""

import os

import numpy
import pytest

import channel
import fit

CODES = 1024


def synthetic_params(path, pedestal=0.0, cmp_offset=0.0):
    """Sink of 100 nA plus 0.19 nA a code, gain 1.03 to 1.032, 3.3 pF, follower 0.995."""
    params = {
        "sink": [100e-9 + code * 0.19e-9 for code in range(CODES)],
        "gain": [(140e-9, 1.03), (260e-9, 1.032)],
        "sink_pedestal": pedestal, "c_eff": 3.3e-12, "v_reset": 1.5, "v_ceiling": 3.6,
        "v_floor": 0.8, "follower_gain": 0.995, "follower_offset": -1.0, "cmp_offset": cmp_offset,
    }
    fit.write(params, path, "a test case with known answers")
    return params


def expected(bias, params):
    """Floor code and its net current from the same equations, by a plain scan."""
    gain = 1.03 + 0.002 * (bias - 140e-9) / 120e-9
    nets = [gain * bias - amps - params["sink_pedestal"] for amps in params["sink"]]
    code = max(code for code in range(CODES) if nets[code] > 0)
    return code, nets[code]


def test_model_search_and_frames(tmp_path):
    print("model: the search on the model ends on the floor code, and frames integrate on 3.3 pF")
    path = str(tmp_path / "params.txt")
    params = synthetic_params(path)
    rows = channel.search(str(tmp_path), path, [140e-9, 200e-9, 260e-9])
    for row, bias in zip(rows, (140e-9, 200e-9, 260e-9)):
        code, net = expected(bias, params)
        assert row["code"] == code
        assert row["net_a"] == pytest.approx(net, rel=1e-4)
        assert row["dark_int_v"] == pytest.approx(net * 1e-3 / 3.3e-12, rel=1e-3)
        assert row["lit_int_v"] == pytest.approx((net + 5e-9) * 1e-3 / 3.3e-12, rel=1e-3)
        assert row["lit_col_v"] == pytest.approx(0.995 * row["lit_int_v"], rel=1e-6)


def test_model_pedestal_moves_the_code(tmp_path):
    print("model: a sink pedestal of one code step lowers the code found by one")
    plain = str(tmp_path / "plain.txt")
    shifted = str(tmp_path / "shifted.txt")
    synthetic_params(plain)
    synthetic_params(shifted, pedestal=0.19e-9)
    first, = channel.search(str(tmp_path), plain, [200e-9])
    second, = channel.search(str(tmp_path), shifted, [200e-9])
    assert second["code"] == first["code"] - 1


def test_model_rejects_a_short_table(tmp_path):
    print("model: a parameter file without every code fails")
    path = tmp_path / "params.txt"
    synthetic_params(str(path))
    lines = [line for line in path.read_text().splitlines() if not line.startswith("sink 1023 ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(channel.ModelError):
        channel.search(str(tmp_path), str(path), [200e-9])


def test_frame_parameters_known():
    print("fit: 1.5 V between dark and lit frames is 3.333 pF, and the dark step gives the pedestal")
    frame = {"int_dark_first": 1.5, "int_dark_last": 1.53, "int_lit_first": 1.51, "int_lit_last": 3.04}
    c_eff, pedestal, v_reset = fit.frame_parameters(frame, mirror=206e-9, sink_at_code=205.8e-9)
    assert c_eff == pytest.approx(5e-9 * 1e-3 / 1.5, rel=1e-9)
    assert pedestal == pytest.approx(0.2e-9 - c_eff * 0.03 / 1e-3, rel=1e-9)
    assert v_reset == pytest.approx(1.5 - 0.1e-9 * 5e-6 / c_eff, abs=1e-9)


def test_frame_parameters_without_rise_fail():
    print("fit: a lit frame no higher than the dark one fails")
    frame = {"int_dark_first": 1.5, "int_dark_last": 1.53, "int_lit_first": 1.51, "int_lit_last": 1.52}
    with pytest.raises(ValueError):
        fit.frame_parameters(frame, 206e-9, 205.8e-9)


def write_sink(path, amps):
    volts = 1.8 + 2.2 / 1023 * numpy.arange(len(amps))
    numpy.savetxt(path, numpy.column_stack([volts, volts, volts, amps]))


def test_sink_reader(tmp_path):
    print("fit: the sink table reads every code; a short, falling or garbled one fails")
    amps = 100e-9 + 0.19e-9 * numpy.arange(CODES)
    write_sink(tmp_path / "good.txt", amps)
    assert fit.read_sink(str(tmp_path / "good.txt"))[1023] == pytest.approx(amps[1023])
    write_sink(tmp_path / "short.txt", amps[:-1])
    falling = amps.copy()
    falling[500] = falling[499] - 1e-12
    write_sink(tmp_path / "falling.txt", falling)
    (tmp_path / "garbled.txt").write_text((tmp_path / "good.txt").read_text().replace("e-07", "e-0x", 1))
    for name in ("short.txt", "falling.txt", "garbled.txt", "missing.txt"):
        with pytest.raises(ValueError):
            fit.read_sink(str(tmp_path / name))


def test_floor_code():
    print("fit: the floor code is the last one whose sink stays below the mirror output")
    sink = numpy.array([100e-9 + 0.2e-9 * code for code in range(CODES)])
    assert fit.floor_code(200.1e-9, sink) == 500
    assert fit.floor_code(50e-9, sink) == 0


def test_follower_fit():
    print("fit: a follower of gain 0.995 and offset -0.85 V is read back")
    node = numpy.linspace(0.8, 3.8, 301)
    table = numpy.column_stack([node, node, node, 0.995 * node - 0.85])
    gain, offset = fit.fit_follower(table, 1.4, 3.1)
    assert gain == pytest.approx(0.995, rel=1e-9)
    assert offset == pytest.approx(-0.85, rel=1e-9)
    with pytest.raises(ValueError):
        fit.fit_follower(table, 4.0, 4.5)


def test_levels_reader(tmp_path):
    print("fit: levels must be the set biases, and a wild mirror gain fails")
    good = tmp_path / "levels.txt"
    good.write_text("offset_a bias_a mirror_a\n-7e-08 1.4e-07 1.44e-07\n-1e-08 2e-07 2.06e-07\n5e-08 2.6e-07 2.68e-07\n")
    assert fit.read_levels(str(good))[1][2] == pytest.approx(2.06e-7)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(good.read_text().replace("1.4e-07 1.44e-07", "1.41e-07 1.44e-07"))
    wild = tmp_path / "wild.txt"
    wild.write_text(good.read_text().replace("2.06e-07", "4.12e-07"))
    for path in (wrong, wild, tmp_path / "missing.txt"):
        with pytest.raises(ValueError):
            fit.read_levels(str(path))


def test_transfer_deviation():
    print("records: a 15 mV bump at mid span of a 1.5 V transfer reads about 1 % from the line")
    import search_records as records
    signals = numpy.linspace(0, 5e-9, 21)
    steps = 0.3e9 * signals
    assert numpy.max(numpy.abs(records.deviation_pct(signals, steps))) < 1e-9
    bumped = steps.copy()
    bumped[10] += 0.015
    deviation = records.deviation_pct(signals, bumped)
    assert deviation[10] == pytest.approx(100 * 0.015 * (1 - 1 / 21) / (bumped.max() - bumped.min()), rel=1e-6)
    with pytest.raises(ValueError):
        records.deviation_pct(signals[:2], steps[:2])
    with pytest.raises(ValueError):
        records.deviation_pct(signals, numpy.zeros_like(signals))


def test_model_transfer(tmp_path):
    print("model: frames at 0, 1 and 5 nA step by the signal over 3.3 pF")
    path = str(tmp_path / "params.txt")
    synthetic_params(path)
    row, = channel.search(str(tmp_path), path, [200e-9], signals=[0.0, 1e-9, 5e-9])
    steps = [step for _, step in row["signals"]]
    assert steps[2] - steps[0] == pytest.approx(0.995 * 5e-9 * 1e-3 / 3.3e-12, rel=1e-3)
    assert steps[1] - steps[0] == pytest.approx(0.995 * 1e-9 * 1e-3 / 3.3e-12, rel=1e-3)
