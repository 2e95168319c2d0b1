# ---------------------------------------------------------------------------
# test_power_up.py   power-up bench figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from luatapline import power_up
from luatapline.waveform import MeasureError

PERIOD = power_up.PERIOD
STEP = 10e-12
EDGE = 50e-12


def square(time, rises, high=2e-9, swing=0.5):
    """Differential tap with linear edges centred on each rise and on each rise + high."""
    value = np.full_like(time, -swing)
    for rise in rises:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - high) / EDGE + 0.5, 0, 1)
        value += 2 * swing * (up - down)
    return value


def line(spans, first=10e-9):
    """Rise times at taps 0, 4, 8, 12 and 16 for REF edges one period apart, each with its own span."""
    starts = first + PERIOD * np.arange(len(spans))
    return starts, [starts + np.asarray(spans) * k / 16 for k in (0, 4, 8, 12, 16)]


def write_table(folder, spans, release, parked, first=10e-9):
    starts, taps = line(spans, first)
    time = np.arange(0, starts[-1] + 3 * PERIOD, STEP)
    vdd = np.full_like(time, 1.8)
    rsti = np.where(time < release, 1.8, 0.0)
    flag = np.where(time < parked, 0.0, 1.8)
    columns = {"vdd": vdd, "rsti_v": rsti, "parked": flag}
    for name, rises in zip(power_up.TAPS, taps):
        columns[name] = square(time, rises)
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names[1:]])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows)
    (folder / "power_up.dat").write_text(text + "\n")
    return starts


# ---------------------------------------------------------------------------
# edges
# ---------------------------------------------------------------------------
def test_edges_known_times():
    time = np.arange(0, 20e-9, STEP)
    rises = [3e-9, 7.25e-9, 11.5e-9]
    found = power_up.rising_edges(time, square(time, rises))
    assert found == pytest.approx(rises, abs=1e-12)


def test_small_swings_are_not_edges():
    time = np.arange(0, 20e-9, STEP)
    wobble = 0.05 * np.sin(2 * np.pi * time / 1e-9)
    assert len(power_up.rising_edges(time, wobble)) == 0
    found = power_up.rising_edges(time, square(time, [12e-9]) + np.where(time < 8e-9, wobble + 0.5, 0))
    assert found == pytest.approx([12e-9], abs=1e-12)


def test_edges_need_matching_columns():
    with pytest.raises(MeasureError):
        power_up.rising_edges([0.0, 1e-9], [0.0])


# ---------------------------------------------------------------------------
# tracing
# ---------------------------------------------------------------------------
def test_trace_reads_spans_past_one_period():
    # a slow line at 4.5 ns would pair with the next edge's 0.5 ns if paired by nearness
    spans = [4.5e-9, 4.2e-9, 3.3e-9, 4.0e-9]
    starts, taps = line(spans)
    tap0, span = power_up.traced_spans(taps)
    assert tap0 == pytest.approx(starts)
    assert span == pytest.approx(spans)


def test_trace_skips_an_edge_lost_in_the_line():
    spans = [3.5e-9, 3.4e-9, 3.3e-9]
    starts, taps = line(spans)
    taps[2] = taps[2][1:]       # first edge dies between taps 4 and 8
    taps[3] = taps[3][1:]
    taps[4] = taps[4][1:]
    tap0, span = power_up.traced_spans(taps)
    assert tap0 == pytest.approx(starts[1:])
    assert span == pytest.approx(spans[1:])


def test_trace_without_edges_fails():
    with pytest.raises(MeasureError):
        power_up.traced_spans([np.array([1e-9]), np.array([]), np.array([]), np.array([]), np.array([])])
    with pytest.raises(MeasureError):
        power_up.traced_spans([np.array([1e-9])] * 4)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(3.1e-9, 3.3e-9), (3.3e-9, 3.1e-9)])
def test_release_span_is_the_worst_near_release(order):
    tap0 = np.array([90e-9, 100e-9, 103e-9, 110e-9])
    span = np.array([3.9e-9, order[0], order[1], 3.95e-9])
    assert power_up.release_span(tap0, span, 101e-9) == pytest.approx(3.3e-9)


def test_release_span_needs_an_edge_near_release():
    with pytest.raises(MeasureError):
        power_up.release_span(np.array([10e-9]), np.array([3e-9]), 100e-9)


def test_locked_span_takes_the_last_edges():
    tap0 = np.arange(20) * PERIOD
    span = np.where(np.arange(20) < 10, 3.0e-9, 4.02e-9)
    assert power_up.locked_span(tap0, span, 1e-9) == pytest.approx(4.02e-9)
    with pytest.raises(MeasureError):
        power_up.locked_span(tap0, span, 15 * PERIOD)


def test_release_must_fall_once():
    time = np.linspace(0, 10e-9, 101)
    vdd = np.full_like(time, 1.8)
    assert power_up.release_time(time, np.where(time < 4e-9, 1.8, 0), vdd) == pytest.approx(4e-9, abs=0.1e-9)
    with pytest.raises(MeasureError):
        power_up.release_time(time, np.full_like(time, 1.8), vdd)
    twice = np.where((time < 3e-9) | ((time > 5e-9) & (time < 7e-9)), 1.8, 0)
    with pytest.raises(MeasureError):
        power_up.release_time(time, twice, vdd)


def test_bench_known_answers(tmp_path):
    spans = [4.6e-9, 4.3e-9, 3.6e-9, 3.35e-9, 3.3e-9] + [3.9e-9] * 3 + [4.01e-9] * 12
    starts = write_table(tmp_path, spans, release=27.5e-9, parked=8e-9)
    values = power_up.power_up(tmp_path)
    assert starts[4] == pytest.approx(26e-9)
    assert values["release_ns"] == pytest.approx(27.5, abs=0.02)
    assert values["parked_ns"] == pytest.approx(8, abs=0.02)
    assert values["span_release_ns"] == pytest.approx(3.9, abs=1e-3)
    assert values["locked_span_ns"] == pytest.approx(4.01, abs=1e-3)
    assert values["lock_periods"] == pytest.approx(4.01 / 4, abs=1e-4)


def test_bench_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        power_up.power_up(tmp_path)
    write_table(tmp_path, [3.3e-9] * 14, release=27.5e-9, parked=8e-9)
    path = tmp_path / "power_up.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + ["1e-9 garbled"] + lines[50:]) + "\n")
    with pytest.raises(MeasureError):
        power_up.power_up(tmp_path)
    path.write_text("\n".join([lines[0].replace("tap8", "tapx")] + lines[1:]) + "\n")
    with pytest.raises(MeasureError):
        power_up.power_up(tmp_path)


def test_bench_never_parked_fails(tmp_path):
    write_table(tmp_path, [3.3e-9] * 14, release=27.5e-9, parked=40e-9)
    with pytest.raises(MeasureError):
        power_up.power_up(tmp_path)


def test_main_prints_figures(tmp_path, capsys):
    write_table(tmp_path, [3.3e-9] * 16, release=27.5e-9, parked=8e-9)
    assert power_up.main([str(tmp_path)]) == 0
    assert "lock_periods = " in capsys.readouterr().out
    assert power_up.main([str(tmp_path / "missing")]) == 1
