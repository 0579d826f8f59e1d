"""Model bench: the real-number model against the transistors on integrated output.

Fits the model at this corner and sample, finds the code at 140, 200 and 260 nA by the search
on the model, applies that same code on the model and on the transistors, and compares the
column line's step over a dark and over a 5 nA frame of 1 ms. Full scale is this corner's
transistor step for 5 nA over 1 ms (lit less dark), the smallest of the three levels.

    python3 benches/model_bench.py        (in a signoff command run: $SIGNOFF_DIR and the rest)
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import channel  # noqa: E402
import fit  # noqa: E402
import spice  # noqa: E402


def full_scale(transistor_rows):
    """Smallest transistor output step for 5 nA over 1 ms, lit less dark, in V."""
    if not transistor_rows:
        raise ValueError("no transistor frames to take full scale from")
    steps = [row["lit_col_v"] - row["dark_col_v"] for row in transistor_rows]
    if min(steps) <= 0:
        raise ValueError(f"a transistor output step for 5 nA of {min(steps):.4f} V cannot be full scale")
    return min(steps)


def agreement_pct(model_rows, transistor_rows):
    """Worst model-to-transistor difference of the dark and lit column steps, in % of full scale."""
    if len(model_rows) != len(transistor_rows):
        raise ValueError(f"{len(model_rows)} model levels against {len(transistor_rows)} transistor levels")
    scale = full_scale(transistor_rows)
    worst = 0.0
    for model, transistor in zip(model_rows, transistor_rows):
        if model["code"] != transistor["code"]:
            raise ValueError(f"the model ran code {model['code']} and the transistors {transistor['code']}")
        for key in ("dark_col_v", "lit_col_v"):
            worst = max(worst, abs(model[key] - transistor[key]) / scale * 100)
    return worst


def transistor_frames(folder, header, netlist, vdd, offsets, codes):
    """Dark and 5 nA frames on the transistors at each Norton offset and code."""
    frames_path = os.path.join(folder, "frames.txt")
    if os.path.exists(frames_path):
        os.remove(frames_path)
    for index, (offset, code) in enumerate(zip(offsets, codes)):
        spice.run(f"frames_{index}", spice.assemble("frames.sp", header, netlist,
                                                    spice.settings(vdd, offset=offset, code=code)), folder)
    rows = []
    for frame in fit.read_frames(frames_path):
        rows.append({
            "bias_a": frame["bias_a"],
            "code": int(frame["code"]),
            "dark_col_v": frame["col_dark_last"] - frame["col_dark_first"],
            "lit_col_v": frame["col_lit_last"] - frame["col_lit_first"],
        })
    if len(rows) != len(offsets):
        raise ValueError(f"{len(rows)} transistor frame rows for {len(offsets)} levels")
    return rows


def main():
    run, levels, model_rows = channel.fit_and_search("model")
    codes = [row["code"] for row in model_rows]
    transistor_rows = transistor_frames(run.folder, run.header, run.netlist, run.vdd,
                                        [offset for offset, _, _ in levels], codes)
    scale = full_scale(transistor_rows)
    for model, transistor in zip(model_rows, transistor_rows):
        print(f"bias {model['bias_a'] * 1e9:.2f} nA, code {model['code']}: "
              f"dark step {model['dark_col_v'] * 1e3:.2f} mV on the model, "
              f"{transistor['dark_col_v'] * 1e3:.2f} mV on the transistors; "
              f"5 nA step {model['lit_col_v']:.4f} V on the model, {transistor['lit_col_v']:.4f} V on the transistors")
    print(f"full_scale_v = {scale:.4f}")
    print(f"agreement_pct = {agreement_pct(model_rows, transistor_rows):.4f}")


if __name__ == "__main__":
    main()
