# ---------------------------------------------------------------------------
# figures.py   bench figures from edge times
# ---------------------------------------------------------------------------
"""Figures of the tdc, line_inl, supply_step and bias_startup benches."""

import re

import numpy as np

from .waveform import MeasureError

PERIOD = 4e-9
LSB = PERIOD / 16
LOCK_WINDOW = 40e-12
LOCK_PERIODS = (0.95, 1.05)      # locked line delay in periods, the specification's lock_periods row


# ---------------------------------------------------------------------------
# line span, cycle by cycle
# ---------------------------------------------------------------------------
def spans(tap0, tap16, anchor=None):
    """Span of each reference edge: the k-th rise of tap 16 less the k-th rise of tap 0.

    Pairing by count keeps a line locked to two periods at 8 ns, where pairing by nearness would read 4 ns.
    With an anchor (the reset release), the count starts from the last tap-0 edge before it and the first
    tap-16 edge after that, since a parked line spans less than one period; edges lost while the line
    started up before then are skipped, and so are the pairs before a tap-16 crossing that comes
    ahead of its tap-0 edge before the anchor.
    """
    tap0, tap16 = np.asarray(tap0), np.asarray(tap16)
    if anchor is not None:
        before = np.nonzero(tap0 < anchor)[0]
        if len(before) == 0:
            raise MeasureError("no tap-0 edge before the anchor")
        first = before[-1]
        later = np.nonzero(tap16 > tap0[first])[0]
        if len(later) == 0:
            raise MeasureError("no tap-16 edge after the last tap-0 edge before the anchor")
        shift = later[0] - first
        if shift >= 0:
            tap16 = tap16[shift:]
        else:
            tap0 = tap0[-shift:]
    count = min(len(tap0), len(tap16))
    if count == 0:
        raise MeasureError("no tap edges")
    tap0, tap16 = tap0[:count], tap16[:count]
    if anchor is not None:
        # A line that wakes up during reset can make a tap-16 crossing of no REF edge; the pairs
        # before the last one that such a crossing breaks are skipped, as they precede the anchor.
        broken = np.nonzero((tap16 <= tap0) & (tap0 < anchor))[0]
        if len(broken):
            tap0, tap16 = tap0[broken[-1] + 1:], tap16[broken[-1] + 1:]
    if np.any(tap16 <= tap0):
        raise MeasureError("a tap-16 edge comes before its tap-0 edge; the taps did not start together")
    return tap0, tap16 - tap0


def park_span(tap0, span, release):
    """Mean span of the edges in the last three periods of reset."""
    chosen = (tap0 < release) & (tap0 >= release - 3 * PERIOD)
    if not np.any(chosen):
        raise MeasureError("no tap-0 edge in the last three periods of reset")
    return float(np.mean(span[chosen]))


def lock_time(tap0, span, release, first_event, target=PERIOD):
    """Time from reset release to the edge after which every span stays within 40 ps of the target,
    one period unless a settled span of the line's own is given."""
    window = (tap0 >= release) & (tap0 < first_event)
    if not np.any(window):
        raise MeasureError("no tap-0 edge between reset release and the first interval")
    times, values = tap0[window], span[window]
    outside = np.nonzero(np.abs(values - target) > LOCK_WINDOW)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times):
        return float("inf")
    return float(times[last + 1] - release)


def locked_window(tap0, first_event, cycles=10):
    """The last ten tap-0 edges before the first interval, as (start, end) times."""
    before = tap0[tap0 < first_event]
    if len(before) < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} tap-0 edges before the first interval")
    chosen = before[-(cycles + 1):]
    return float(chosen[0]), float(chosen[-1])


# ---------------------------------------------------------------------------
# intervals
# ---------------------------------------------------------------------------
def decode_results(time, valid, bits, threshold):
    """Words on the bits at each rising valid edge, sampled a quarter period after it."""
    edges = np.nonzero((valid[:-1] < threshold) & (valid[1:] >= threshold))[0]
    results = []
    for index in edges:
        when = time[index + 1] + PERIOD / 8
        word = 0
        for weight, bit in enumerate(bits):
            if np.interp(when, time, bit) >= threshold:
                word |= 1 << weight
        results.append((float(time[index + 1]), word))
    return results


def coding_errors(starts, stops, results):
    """Error in LSB of each interval, its result taken as the first valid after its stop.

    The result may come after the next start, since the logic takes several cycles, but never after the
    next stop. An interval with no result is taken as coded 0.
    """
    if len(starts) != len(stops) or len(starts) == 0:
        raise MeasureError(f"{len(starts)} starts and {len(stops)} stops")
    errors = []
    for index, (start, stop) in enumerate(zip(starts, stops)):
        if stop <= start:
            raise MeasureError(f"interval {index}: stop before start")
        until = stops[index + 1] if index + 1 < len(stops) else float("inf")
        coded = [word for when, word in results if stop < when < until]
        true = (stop - start) / LSB
        errors.append(abs((coded[0] if coded else 0) - true))
    return np.array(errors)


# ---------------------------------------------------------------------------
# tap linearity
# ---------------------------------------------------------------------------
def endpoint_linearity(taps):
    """INL and DNL in LSB of one edge's tap times 0..16, with LSB = (t16 - t0) / 16."""
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or len(taps) != 17:
        raise MeasureError(f"need 17 tap times, have {taps.shape}")
    if np.any(np.diff(taps) <= 0):
        raise MeasureError("tap times are not increasing")
    lsb = (taps[-1] - taps[0]) / 16
    ideal = taps[0] + lsb * np.arange(17)
    inl = (taps - ideal) / lsb
    dnl = np.diff(taps) / lsb - 1
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def worst_linearity(edges):
    """Worst INL and DNL over several edges, each a row of 17 tap times."""
    if len(edges) == 0:
        raise MeasureError("no edges")
    pairs = [endpoint_linearity(row) for row in edges]
    return max(inl for inl, _ in pairs), max(dnl for _, dnl in pairs)


# ---------------------------------------------------------------------------
# supply step
# ---------------------------------------------------------------------------
def supply_shift(reference, tap16, step_start):
    """Worst move of tap 16 against its reference edge after step_start, from the mean before it."""
    reference, tap16 = np.asarray(reference), np.asarray(tap16)
    delays = []
    for edge in reference:
        later = tap16[tap16 > edge]
        if len(later) == 0:
            break
        delays.append((edge, later[0] - edge))
    if not delays:
        raise MeasureError("no tap-16 edge follows a reference edge")
    when = np.array([edge for edge, _ in delays])
    delay = np.array([value for _, value in delays])
    before, after = delay[when < step_start], delay[when >= step_start]
    if len(before) < 3 or len(after) < 3:
        raise MeasureError("too few edges on one side of the step")
    return float(np.max(np.abs(after - np.mean(before[-5:]))))


# ---------------------------------------------------------------------------
# start-up
# ---------------------------------------------------------------------------
def start_time(time, value, live, ramp_end, band=0.01):
    """Time from ramp_end to the last entry into the band around the live value (0 if it never leaves).

    The live value comes from a separate run known to be biased, so a block that stays dead never settles.
    """
    time, value = np.asarray(time), np.asarray(value)
    if not np.isfinite(live) or live == 0:
        raise MeasureError(f"live value {live}")
    inside = np.abs(value - live) <= band * abs(live)
    if not inside[-1]:
        raise MeasureError(f"ends at {value[-1]:.4g}, outside 1 % of the live value {live:.4g}")
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return 0.0
    entry = time[outside[-1] + 1]
    return float(max(0.0, entry - ramp_end))


def tap_rows(edges, measure_from):
    """Rows of 17 tap times, one row for each reference edge whose tap-0 rise is at or after measure_from.

    The k-th rise of every tap belongs to the k-th reference edge, since every tap starts low.
    """
    if len(edges) != 17:
        raise MeasureError(f"need 17 taps, have {len(edges)}")
    count = min(len(edge) for edge in edges)
    rows = [[edge[index] for edge in edges] for index in range(count) if edges[0][index] >= measure_from]
    if not rows:
        raise MeasureError("no complete edge after the measuring window opens")
    return np.array(rows)


# ---------------------------------------------------------------------------
# converter and capture timing
# ---------------------------------------------------------------------------
def follow_delay(inputs, outputs, begin=-np.inf, end=np.inf):
    """Mean delay from each input edge in [begin, end) to the first output edge after it."""
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    chosen = inputs[(inputs >= begin) & (inputs < end)]
    delays = []
    for edge in chosen:
        later = outputs[outputs > edge]
        if len(later) == 0:
            raise MeasureError(f"no output edge after the input edge at {edge:.4g} s")
        delays.append(later[0] - edge)
    if not delays:
        raise MeasureError("no input edge in the window")
    return float(np.mean(delays))


def phases(events, tap0):
    """Time of each event after the last tap-0 rise before it."""
    tap0 = np.asarray(tap0)
    result = []
    for event in events:
        before = tap0[tap0 <= event]
        if len(before) == 0:
            raise MeasureError(f"event at {event:.4g} s comes before any tap-0 edge")
        result.append(event - before[-1])
    return np.array(result)


def nearest_delays(inputs, outputs):
    """Signed delay from each input edge to the output edge nearest it, for outputs that may lead."""
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    if len(inputs) == 0 or len(outputs) == 0:
        raise MeasureError("no edges to pair")
    return np.array([outputs[np.argmin(np.abs(outputs - edge))] - edge for edge in inputs])


def nearest_delay(inputs, outputs):
    """Mean signed delay from each input edge to the output edge nearest it."""
    return float(np.mean(nearest_delays(inputs, outputs)))


PLACEMENT = re.compile(r"^\.param\s+(.*)$", re.M)
OFFSET = re.compile(r"(\w+)\s*=\s*\{edge\(\d+\)\s*\+\s*lead\s*\+\s*([\d.]+)p\}")


def intended_phases(deck_text):
    """Phase after tap 0 that the deck means for each start (s1, s2, ...) and stop (p1, p2, ...)."""
    offsets = {}
    for line in PLACEMENT.findall(deck_text):
        for name, picoseconds in OFFSET.findall(line):
            offsets[name] = float(picoseconds) * 1e-12
    starts = [offsets[f"s{k}"] for k in range(1, 100) if f"s{k}" in offsets]
    stops = [offsets[f"p{k}"] for k in range(1, 100) if f"p{k}" in offsets]
    if not starts or len(starts) != len(stops):
        raise MeasureError(f"the deck places {len(starts)} starts and {len(stops)} stops")
    return np.array(starts), np.array(stops)


def misplaced(measured, intended, window=60e-12):
    """Indices of events whose measured phase leaves its window. The window never wraps past a
    tap-0 edge, so an event meant just after tap 0 that lands just before it is caught."""
    measured, intended = np.asarray(measured), np.asarray(intended)
    if len(measured) != len(intended):
        raise MeasureError(f"{len(measured)} events measured against {len(intended)} placed")
    low = np.maximum(intended - window, 0.0)
    high = np.minimum(intended + window, PERIOD)
    return [int(k) for k in np.nonzero((measured < low) | (measured >= high))[0]]
