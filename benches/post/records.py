"""Readers for the files that benches write."""

import numpy


def read_pairs(path, what):
    """Read rows of two numbers each, skipping blank lines; what names the two columns."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: expected {what}, got {line.strip()!r}")
            rows.append([float(word) for word in words])
    table = numpy.array(rows).reshape(-1, 2)
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: a value is not a number")
    return table
