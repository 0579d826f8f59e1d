"""Main bench strobes as PWL sources."""

import sys

import schedule as plan


def pwl(intervals, high, low="0"):
    """Return PWL points for pulses over (start, end) intervals, with the bench's edge."""
    points = [(0.0, low)]
    for start, end in sorted(intervals):
        points += [(start, low), (start + plan.EDGE, high), (end, high), (end + plan.EDGE, low)]
    return " ".join(f"{time:.9g} {level}" for time, level in points)


def source(name, node, intervals, high, kind="v", low="0", ohms="500"):
    """Write one bench source, behind its output impedance for a voltage."""
    text = f"{kind}{name} {node}_src 0 pwl({pwl(intervals, high, low)})"
    if kind == "v":
        return f"{text}\nr{name} {node}_src {node} {ohms}\n"
    return f"{kind}{name} {node} 0 pwl({pwl(intervals, high, low)})\n"


def main(path):
    """Write the strobes of the whole main bench into path."""
    schedule = plan.build()
    steps, frames = schedule.steps, schedule.frames
    lines = ["* main bench strobes, written by benches/post/main_sources.py\n"]

    # unit and comparator strobes at 5 V
    for bolometer in range(1, plan.BOLOMETERS + 1):
        windows = [setup.select for setup in schedule.setups if setup.bolometer == bolometer]
        windows += [window for number, window in schedule.searches if number == bolometer]
        windows += [frame.select for frame in frames if frame.bolometer == bolometer]
        lines.append(source(f"sel{bolometer}", f"sel{bolometer}", windows, "{vdd}"))
    resets = [setup.select for setup in schedule.setups] + [s.reset for s in steps] + [f.reset for f in frames]
    lines.append(source("rst", "rst", resets, "{vdd}"))
    lines.append(source("supp", "supp", [s.supp for s in steps] + [f.supp for f in frames], "{vdd}"))
    lines.append(source("az", "az", [s.az for s in steps], "{vdd}"))
    lines.append(source("clk", "clk", [s.clk for s in steps], "{vdd}"))
    searches = [window for _, window in schedule.searches]
    reads = [f.reset_read for f in frames] + [f.read for f in frames]
    lines.append(source("rsel", "rsel", searches + reads, "{vdd}"))

    # logic clock and strobes at vdig
    lines.append(source("lclk", "lclk", schedule.clock, "{vdig}"))
    lines.append(source("start", "start", schedule.starts, "{vdig}"))
    lines.append(source("decide", "decide", [s.decide for s in steps], "{vdig}"))

    # bias set-up: each bolometer's track-and-hold follows it while it is selected alone
    for setup in schedule.setups:
        lines.append(source(f"track{setup.bolometer}", f"track{setup.bolometer}", [setup.track], "{vdd}"))

    # 5 nA signal across each bolometer in its lit frame
    for bolometer in range(1, plan.BOLOMETERS + 1):
        lit = [f.select for f in frames if f.bolometer == bolometer and f.lit]
        ramped = [(start - 10e-6, end) for start, end in lit]
        lines.append(source(f"sig{bolometer}", f"bol{bolometer}", ramped, "5n", kind="i"))

    # logic reset, then the run's length
    lines.append(source("rstn", "rstn", [(plan.SETTLE / 2, schedule.end)], "{vdig}"))
    lines.append(f".tran 5u {schedule.end:.9g}\n")
    with open(path, "w", encoding="ascii") as out:
        out.writelines(lines)
    print(f"main_sources: {len(steps)} steps, {len(frames)} frames, {schedule.end * 1e3:.2f} ms into {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: main_sources.py OUTPUT")
    main(sys.argv[1])
