# ---------------------------------------------------------------------------
# waveform.py   ngspice wrdata tables and edge times
# ---------------------------------------------------------------------------
"""Read the tables that the benches write and find edge times in them."""

import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform that can't give the figure asked for."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, the header {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name} (have {', '.join(sorted(table))})")
    return table[name]


def crossings(time, value, level=0.0, edge="rise"):
    """Times where value crosses level, linearly interpolated; edge is rise, fall or both."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - level
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge {edge!r}")
    before, after = above[:-1], above[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before >= 0) & (after < 0)
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.nonzero(chosen)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def level_at(time, value, when):
    """Value at the given times, linearly interpolated."""
    return np.interp(when, time, value)


def report(bench, measure):
    """Print a bench's figures as name = value, or its MeasureError; return the exit status."""
    try:
        values = measure()
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
