"""Worst hold change of the two directions"""

import os
import sys

# Runs of the deck, and the figure that takes the worst of each pair
FIGURES = {"change_pct": ("up", "down"), "step_change_pct": ("step_up", "step_down")}
RUNS = [run for pair in FIGURES.values() for run in pair]


def read_changes(path):
    changes = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[0] not in RUNS:
                raise ValueError(f"{path}:{number}: expected a run and a change, got {line.strip()!r}")
            if words[0] in changes:
                raise ValueError(f"{path}:{number}: run {words[0]} given twice")
            changes[words[0]] = float(words[1])
    missing = [run for run in RUNS if run not in changes]
    if missing:
        raise ValueError(f"{path}: no change for {', '.join(missing)}")
    if any(value != value or abs(value) == float("inf") for value in changes.values()):
        raise ValueError(f"{path}: a change is not a number")
    return changes


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "hold_changes.txt")
    print(f"reading {path}", file=sys.stderr)
    try:
        changes = read_changes(path)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for run, value in changes.items():
        print(f"run {run}: {value:+.6g} % of 200 nA", file=sys.stderr)
    for name, pair in FIGURES.items():
        worst = max(abs(changes[run]) for run in pair)
        print(f"{name} = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
