# ---------------------------------------------------------------------------
# post.py   bench figures from the tables a run wrote
# ---------------------------------------------------------------------------
"""python3 -m luatapline.post BENCH [FOLDER]: print a bench's figures as name = value."""

import os
import sys
from pathlib import Path

import numpy as np

from . import figures
from .waveform import MeasureError, report, column, crossings, read_table

INTERVAL_BITS = 12
SETTLED = 2e-12      # span spread allowed over the five cycles before the supply step


def tdc(folder):
    table = read_table(folder / "tdc.dat")
    time = column(table, "time")
    vdd = column(table, "vdd")
    half = float(np.median(vdd)) / 2

    # reset, events and taps
    release = crossings(time, column(table, "rst"), half, "fall")
    if len(release) != 1:
        raise MeasureError(f"reset falls {len(release)} times")
    release = float(release[0])
    starts = crossings(time, column(table, "start"), half, "rise")
    stops = crossings(time, column(table, "stop"), half, "rise")
    if len(starts) == 0:
        raise MeasureError("no start event")
    tap0, span = figures.spans(crossings(time, column(table, "tap0")), crossings(time, column(table, "tap16")),
                               anchor=release)

    # loop
    first_event = float(starts[0])
    park = figures.park_span(tap0, span, release)
    lock = figures.lock_time(tap0, span, release, first_event)
    begin, end = figures.locked_window(tap0, first_event)
    locked = (tap0 >= begin) & (tap0 < end)
    chosen = (time >= begin) & (time <= end)
    power = -np.trapezoid(column(table, "idd")[chosen] * vdd[chosen], time[chosen]) / (end - begin)

    # intervals
    bits = [column(table, f"interval{bit}") for bit in range(INTERVAL_BITS)]
    results = figures.decode_results(time, column(table, "valid"), bits, half)
    errors = figures.coding_errors(list(starts), list(stops), results)

    # converters at the PFD inputs, the delays the loop balances
    tap16 = tap0 + span
    ref_pfd = crossings(time, column(table, "ref_pfd"), half, "rise")
    fb_pfd = crossings(time, column(table, "fb_pfd"), half, "rise")
    converter_match = (figures.follow_delay(tap0, ref_pfd, begin, end)
                       - figures.follow_delay(tap16, fb_pfd, begin, end))

    # counter lag and both ends of the CAPTURE delay
    ref_out = crossings(time, column(table, "ref_out"), half, "rise")
    fb_out = crossings(time, column(table, "fb_out"), half, "rise")
    ref_delay = figures.follow_delay(tap0, ref_out, begin, end)
    fb_delay = figures.follow_delay(tap16, fb_out, begin, end)
    capture = []
    for side in ("start", "stop"):
        clock = crossings(time, column(table, f"{side}_clock"), half, "rise")
        captured = crossings(time, column(table, f"capture_{side}"), half, "rise")
        capture.extend(figures.nearest_delays(clock, captured))
    vctrl = column(table, "vctrl")

    # placement of each event, for the record
    start_phase = figures.phases(crossings(time, column(table, "start_clock"), half, "rise"), tap0)
    stop_phase = figures.phases(crossings(time, column(table, "stop_clock"), half, "rise"), tap0)
    for index, error in enumerate(errors):
        print(f"# interval {index + 1}: start {start_phase[index] * 1e12:.0f} ps and stop "
              f"{stop_phase[index] * 1e12:.0f} ps after tap 0, error {error:.2f} LSB")

    # The events are placed open loop for the typical corner, so there they must land where the
    # deck meant them, on the meant side of each tap-0 edge.
    deck = folder / "run.sp"
    if deck.exists() and deck.read_text().startswith("* run at tt,"):
        start_meant, stop_meant = figures.intended_phases(deck.read_text())
        wrong = [f"start {k + 1}" for k in figures.misplaced(start_phase, start_meant)]
        wrong += [f"stop {k + 1}" for k in figures.misplaced(stop_phase, stop_meant)]
        if wrong:
            raise MeasureError(f"events off their placement: {', '.join(wrong)}")

    return {
        "vctrl_park_v": float(np.interp(release, time, vctrl)),
        "vctrl_lock_v": float(np.interp(end, time, vctrl)),
        "ref_converter_ps": ref_delay * 1e12,
        "fb_converter_ps": fb_delay * 1e12,
        "converter_match_ps": converter_match * 1e12,
        "counter_lag_ns": ref_delay * 1e9,
        "capture_delay_min_ns": min(capture) * 1e9,
        "capture_delay_max_ns": max(capture) * 1e9,
        "lag_minus_capture_ns": (ref_delay - max(capture)) * 1e9,
        "lag_minus_early_capture_ns": (ref_delay - min(capture)) * 1e9,
        "park_ns": park * 1e9,
        "lock_ns": lock * 1e9,
        "lock_periods": float(np.mean(span[locked])) / figures.PERIOD,
        "span_ns": float(np.mean(span[locked])) * 1e9,
        "power_mw": power * 1e3,
        "conversions": int(np.sum(errors <= 1.5)),
        "code_error_lsb": float(np.max(errors)),
    }


def line_inl(folder):
    table = read_table(folder / "line_inl.dat")
    time = column(table, "time")
    edges = [crossings(time, column(table, f"tap{k}")) for k in range(17)]
    measure_from = float(column(table, "measure_from")[0])
    rows = figures.tap_rows(edges, measure_from)
    inl, dnl = figures.worst_linearity(rows)

    # lock from the preset V_CTRL. A sample's mismatch leaves the loop a static phase offset of its
    # own, so the line must hold within 40 ps of its own settled span through the window, and that
    # span must lie within the specification's lock_periods range of one period.
    tap0, span = figures.spans(edges[0], edges[16])
    settled = float(np.mean(span[tap0 >= measure_from])) if np.any(tap0 >= measure_from) else np.nan
    if not figures.LOCK_PERIODS[0] * figures.PERIOD <= settled <= figures.LOCK_PERIODS[1] * figures.PERIOD:
        raise MeasureError(f"the line is not locked to one period: its span from {measure_from * 1e9:.4g} ns "
                           f"on is {settled * 1e9:.4g} ns")
    lock = figures.lock_time(tap0, span, 0.0, np.inf, target=settled)
    if lock > measure_from:
        raise MeasureError(f"the line has not settled within 40 ps of its span from {measure_from * 1e9:.4g} ns on")

    # span and last step of the measured edges
    width = rows[:, 16] - rows[:, 0]
    last = (rows[:, 16] - rows[:, 15]) / (width / 16)
    return {
        "inl_lsb": inl,
        "dnl_lsb": dnl,
        "lock_ns": lock * 1e9,
        "span_ns": float(np.mean(width)) * 1e9,
        "step16_lsb": float(np.mean(last)),
    }


def supply_step(folder):
    table = read_table(folder / "supply_step.dat")
    time = column(table, "time")
    vdd = column(table, "vdd")
    reference = crossings(time, column(table, "ref"), float(np.median(vdd)) / 2, "rise")
    tap16 = crossings(time, column(table, "tap16"))
    step = float(column(table, "step_at")[0])

    # the line must be locked when the supply steps, judged on edges that leave tap 16 before it
    tap0, span = figures.spans(crossings(time, column(table, "tap0")), tap16)
    done = tap0 + span < step
    lock = figures.lock_time(tap0[done], span[done], 0.0, np.inf)
    if not np.isfinite(lock):
        raise MeasureError(f"the line is not locked within 40 ps when the supply steps at {step * 1e9:.4g} ns")
    before = span[done][-5:]

    # The shift is taken against the delay just before the step, so the pull-in must be over by then.
    if len(before) < 5:
        raise MeasureError("fewer than five cycles before the supply step")
    drift = float(np.ptp(before))
    if drift > SETTLED:
        raise MeasureError(f"the span still moves by {drift * 1e12:.3g} ps over the five cycles before the step")

    return {
        "shift_ps": figures.supply_shift(reference, tap16, step) * 1e12,
        "lock_ns": lock * 1e9,
        "span_ns": float(np.mean(before)) * 1e9,
        "drift_ps": drift * 1e12,
    }


BENCHES = {"tdc": tdc, "line_inl": line_inl, "supply_step": supply_step}


def main(argv):
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m luatapline.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    return report(argv[0], lambda: BENCHES[argv[0]](folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
