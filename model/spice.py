"""Assemble and run the ngspice decks of the model fit and the model-based benches.

A deck here is the run's header (corner, mismatch sample, options) and cell netlist from signoff,
the shared strobes of benches/model/strobes.sp, a body of its own and a few settings. Every deck
keeps the same devices in the same order, so one mismatch sample draws the same values in each.
"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")

# simulator settings of the runs, as the kit's models need them
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def inline(path):
    """Return a file's text with every `.include $ROOT/...` replaced by that file, recursively."""
    lines = []
    with open(path, encoding="ascii") as handle:
        for line in handle:
            match = INCLUDE.match(line.strip())
            if match:
                lines.append(inline(os.path.join(ROOT, match.group(1))))
            else:
                lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def assemble(body, header, netlist, settings):
    """Return a whole deck: title, header, netlist, shared strobes, the body with its settings."""
    text = inline(os.path.join(DECKS, body))
    if "* @SETTINGS@" not in text:
        raise ValueError(f"{body} has no settings line")
    text = text.replace("* @SETTINGS@", "\n".join(settings))
    return "\n".join([
        f"penbolo model run: {body}",
        f".include {header}",
        f".include {netlist}",
        inline(os.path.join(DECKS, "strobes.sp")),
        text,
        ".end",
        "",
    ])


def run(name, text, folder):
    """Write and run one deck in folder; raise SimulationError on a failed run."""
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w", encoding="ascii") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w", encoding="ascii") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    bad = [line for line in text.splitlines()
           if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE)
           or "simulation(s) aborted" in line or "timestep too small" in line]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({detail}); see {log}")
    return log


def settings(vdd, **lists):
    """Control lines that give a deck the supply level and its lists of values."""
    lines = [f"set vdd_level = {vdd}"]
    for name, values in lists.items():
        if isinstance(values, (list, tuple)):
            lines.append(f"set {name} = ( {' '.join(repr(float(v)) for v in values)} )")
        else:
            lines.append(f"set {name} = {values}")
    return lines
