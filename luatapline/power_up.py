# ---------------------------------------------------------------------------
# power_up.py   span at reset release and locked delay after power-up
# ---------------------------------------------------------------------------
"""python3 -m luatapline.power_up [FOLDER]: print the power_up bench's figures as name = value."""

import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, report, column, crossings, read_table

PERIOD = 4e-9
TAPS = ("tap0", "tap4", "tap8", "tap12", "tap16")
HYSTERESIS = 0.1      # V of differential tap swing either side of zero
LOCKED_EDGES = 10


# ---------------------------------------------------------------------------
# tap edges
# ---------------------------------------------------------------------------
def rising_edges(time, value, hysteresis=HYSTERESIS):
    """Zero crossings of a differential tap that swings from below -hysteresis to above +hysteresis.

    A line waking up makes small swings about zero; those are not edges.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("need matching time and value columns of at least two samples")
    edges = []
    low = None
    for index in range(len(value)):
        if value[index] < -hysteresis:
            low = index
        elif low is not None and value[index] > hysteresis:
            window = slice(low, index + 1)
            found = crossings(time[window], value[window])
            if len(found):
                edges.append(found[-1])
            low = None
    return np.array(edges)


def traced_spans(edges, period=PERIOD):
    """Tap-0 time and tap-16 less tap-0 delay of each edge that reaches tap 16.

    edges holds the rising edges of taps 0, 4, 8, 12 and 16. Each tap-16 edge is traced back a
    quarter line at a time to the latest edge less than one period earlier. That holds for any span
    under four periods, where pairing the k-th edges would be thrown by an edge lost while the line
    wakes up. An edge whose trace breaks is left out.
    """
    if len(edges) != len(TAPS):
        raise MeasureError(f"need edges of {len(TAPS)} taps, have {len(edges)}")
    edges = [np.asarray(tap, dtype=float) for tap in edges]
    starts, spans = [], []
    for end in edges[-1]:
        when = end
        for earlier in reversed(edges[:-1]):
            chosen = earlier[(earlier <= when) & (earlier > when - period)]
            if len(chosen) == 0:
                when = None
                break
            when = chosen[-1]
        if when is not None:
            starts.append(when)
            spans.append(end - when)
    if not starts:
        raise MeasureError("no edge traced from tap 0 to tap 16")
    return np.array(starts), np.array(spans)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def release_span(tap0, span, release, period=PERIOD):
    """Worst span of the edges entering tap 0 within one period either side of the release."""
    tap0, span = np.asarray(tap0), np.asarray(span)
    chosen = np.abs(tap0 - release) <= period
    if not np.any(chosen):
        raise MeasureError("no traced edge within one period of the release")
    return float(np.max(span[chosen]))


def locked_span(tap0, span, release, edges=LOCKED_EDGES):
    """Mean span of the last edges of the run, all after the release."""
    tap0, span = np.asarray(tap0), np.asarray(span)
    after = span[tap0 > release]
    if len(after) < edges:
        raise MeasureError(f"{len(after)} traced edges after the release, need {edges}")
    return float(np.mean(after[-edges:]))


def release_time(time, rsti, vdd):
    """The one fall of RSTI through half the supply."""
    half = float(np.max(vdd)) / 2
    falls = crossings(time, rsti, half, "fall")
    if len(falls) != 1:
        raise MeasureError(f"RSTI falls {len(falls)} times")
    return float(falls[0])


def power_up(folder):
    table = read_table(Path(folder) / "power_up.dat")
    time = column(table, "time")
    vdd = column(table, "vdd")
    release = release_time(time, column(table, "rsti_v"), vdd)
    rises = crossings(time, column(table, "parked"), float(np.max(vdd)) / 2, "rise")
    rises = rises[rises < release]
    if len(rises) == 0:
        raise MeasureError("PARKED never rises before the release")

    tap0, span = traced_spans([rising_edges(time, column(table, name)) for name in TAPS])
    locked = locked_span(tap0, span, release)
    return {
        "parked_ns": float(rises[-1]) * 1e9,
        "release_ns": release * 1e9,
        "span_release_ns": release_span(tap0, span, release) * 1e9,
        "locked_span_ns": locked * 1e9,
        "lock_periods": locked / PERIOD,
    }


def main(argv):
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    return report("power_up", lambda: power_up(folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
