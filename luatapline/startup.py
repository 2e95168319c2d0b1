# ---------------------------------------------------------------------------
# startup.py   start-up figures of the bias and park benches
# ---------------------------------------------------------------------------
"""python3 -m luatapline.startup BENCH [FOLDER]: print a start-up bench's figures as name = value."""

import os
import sys
from pathlib import Path

import numpy as np

from . import figures
from .waveform import MeasureError, report, column, read_table

# Window at the end of the live run that gives the settled value
SETTLED_WINDOW = 100e-9

# REF period, over which the switched-capacitor ripple is averaged out
REF_PERIOD = 4e-9


def settled_value(time, value, window=SETTLED_WINDOW):
    """Mean of value over the last window of a run."""
    time, value = np.asarray(time), np.asarray(value)
    if time[-1] - time[0] < 2 * window:
        raise MeasureError(f"run of {(time[-1] - time[0]) * 1e9:.4g} ns is too short to settle")
    chosen = time >= time[-1] - window
    return float(np.trapezoid(value[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


def period_mean(time, value, period=REF_PERIOD):
    """Mean of value over the period before each sample, from one period after the start."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) < 2 or len(value) != len(time):
        raise MeasureError("need matching time and value columns of at least two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    chosen = time >= time[0] + period
    if not chosen.any():
        raise MeasureError(f"run of {(time[-1] - time[0]) * 1e9:.4g} ns is shorter than one period")
    start = time[chosen] - period
    index = np.clip(np.searchsorted(time, start, side="right") - 1, 0, len(time) - 1)
    earlier = area[index] + (start - time[index]) * (value[index] + np.interp(start, time, value)) / 2
    return time[chosen], (area[chosen] - earlier) / period


def start_of_run(path, signal, live):
    """Start time of one run, from its own ramp_end column, on the REF-period mean."""
    table = read_table(path)
    time, value = period_mean(column(table, "time"), column(table, signal))
    ramp_end = column(table, "ramp_end")
    return figures.start_time(time, value, live, float(ramp_end[-1]))


def worst_start(folder, prefix, signal, runs):
    """Live value and the start time of each run; the worst is the longest."""
    live_table = read_table(folder / f"{prefix}_live.dat")
    live = settled_value(column(live_table, "time"), column(live_table, signal))
    starts = {run: start_of_run(folder / f"{prefix}_{run}.dat", signal, live) for run in runs}
    return live, starts


def bias_startup(folder):
    live, starts = worst_start(folder, "bias_startup", "vbn", ("slow", "fast"))
    return {
        "vbn_live_v": live,
        "start_slow_ns": starts["slow"] * 1e9,
        "start_fast_ns": starts["fast"] * 1e9,
        "start_ns": max(starts.values()) * 1e9,
    }


def park_start(folder):
    live, starts = worst_start(folder, "park_start", "vpark", ("release",))
    return {"vpark_live_v": live, "park_start_ns": starts["release"] * 1e9}


BENCHES = {"bias_startup": bias_startup, "park_start": park_start}


def main(argv):
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m luatapline.startup {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    return report(argv[0], lambda: BENCHES[argv[0]](folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
