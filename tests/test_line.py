# ---------------------------------------------------------------------------
# test_line.py   line_inl and supply_step figures from written tables
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from luatapline import post
from luatapline.waveform import MeasureError

PERIOD = 4e-9
LSB = PERIOD / 16
STEP = 5e-12


def tap(time, delay):
    """A differential tap, low until it first rises at delay, then rising again every PERIOD."""
    wave = np.sin(2 * np.pi * (time - delay) / PERIOD)
    return np.where(time < delay - PERIOD / 4, -1.0, wave)


def write(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# line_inl
# ---------------------------------------------------------------------------
def write_line(folder, delays, late=None, span=PERIOD, measure_from=20e-9, end=40e-9, switch_at=24.5e-9):
    """Taps at the given delays; from switch_at on, late replaces them if given."""
    time = np.arange(0, end, STEP)
    columns = {"time": time}
    for k in range(17):
        early = tap(time, delays[k] * span / PERIOD)
        if late is None:
            columns[f"tap{k}"] = early
        else:
            columns[f"tap{k}"] = np.where(time < switch_at, early, tap(time, late[k]))
    columns["measure_from"] = np.full_like(time, measure_from)
    write(folder / "line_inl.dat", columns)


def ideal():
    return 0.3e-9 + LSB * np.arange(17)


def test_line_known_answer(tmp_path):
    delays = ideal()
    delays[5] += 0.3 * LSB
    delays[16] += 0.12 * LSB
    write_line(tmp_path, delays)
    values = post.line_inl(tmp_path)
    lsb = 16.12 / 16
    assert values["span_ns"] == pytest.approx(4.03, abs=1e-4)
    assert values["inl_lsb"] == pytest.approx((5.3 - 5 * lsb) / lsb, abs=1e-3)
    assert values["dnl_lsb"] == pytest.approx(1 - 0.7 / lsb, abs=1e-3)
    assert values["step16_lsb"] == pytest.approx(1.12 / lsb, abs=1e-3)
    assert values["lock_ns"] == 0.0


def test_line_worst_edge_in_both_orders(tmp_path):
    good, bad = ideal(), ideal()
    bad[8] += 0.4 * LSB
    write_line(tmp_path, good, late=bad, measure_from=12e-9)
    assert post.line_inl(tmp_path)["inl_lsb"] == pytest.approx(0.4, abs=1e-3)
    write_line(tmp_path, bad, late=good, measure_from=12e-9)
    assert post.line_inl(tmp_path)["inl_lsb"] == pytest.approx(0.4, abs=1e-3)
    write_line(tmp_path, bad, late=good, measure_from=28e-9)
    assert post.line_inl(tmp_path)["inl_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_line_settled_off_one_period_is_measured(tmp_path):
    # a sample's static phase offset: the line holds 3.95 ns
    write_line(tmp_path, ideal(), span=3.95e-9)
    values = post.line_inl(tmp_path)
    assert values["span_ns"] == pytest.approx(3.95, abs=1e-4)
    assert values["inl_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_line_locked_off_one_period_fails(tmp_path):
    write_line(tmp_path, ideal(), span=4.3e-9)
    with pytest.raises(MeasureError, match="not locked to one period"):
        post.line_inl(tmp_path)
    write_line(tmp_path, ideal(), span=3.7e-9)
    with pytest.raises(MeasureError, match="not locked to one period"):
        post.line_inl(tmp_path)


def test_line_still_moving_fails(tmp_path):
    # the span moves by 100 ps inside the measuring window
    late = ideal() * 4.1e-9 / PERIOD
    write_line(tmp_path, ideal(), late=late, measure_from=12e-9)
    with pytest.raises(MeasureError, match="not settled"):
        post.line_inl(tmp_path)


def test_line_missing_tap_fails(tmp_path):
    write_line(tmp_path, ideal())
    text = (tmp_path / "line_inl.dat").read_text().replace("tap7 ", "tapx ", 1)
    (tmp_path / "line_inl.dat").write_text(text)
    with pytest.raises(MeasureError, match="no column tap7"):
        post.line_inl(tmp_path)


def test_line_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        post.line_inl(tmp_path)
    assert post.main(["line_inl", str(tmp_path)]) == 1


# ---------------------------------------------------------------------------
# supply_step
# ---------------------------------------------------------------------------
def write_step(folder, move, tap16_span=PERIOD, step_at=60e-9, end=120e-9, creep=0.0):
    """REF from 1 ns; tap 0 follows it by 0.4 ns and tap 16 by the span, moved by move after the step.

    With creep, tap 16's delay still grows by that many seconds per second up to the step.
    """
    time = np.arange(0, end, STEP)
    ref_delay, tap0_delay = 1e-9, 1.4e-9
    # the move starts mid-cycle, away from every crossing
    moved = np.where(time < step_at + PERIOD / 8, creep * np.minimum(time - step_at, 0.0), move)
    columns = {
        "time": time,
        "vdd": np.where(time < step_at, 1.8, 1.85),
        "ref": 0.9 + 0.9 * np.sin(2 * np.pi * (time - ref_delay) / PERIOD),
        "tap0": tap(time, tap0_delay),
        "tap16": tap(time, tap0_delay + tap16_span + moved),
        "step_at": np.full_like(time, step_at),
    }
    write(folder / "supply_step.dat", columns)


@pytest.mark.parametrize("move", [+12e-12, -30e-12])
def test_step_known_answer_both_signs(tmp_path, move):
    write_step(tmp_path, move)
    values = post.supply_step(tmp_path)
    assert values["shift_ps"] == pytest.approx(abs(move) * 1e12, abs=0.01)
    assert values["span_ns"] == pytest.approx(4.0, abs=1e-4)
    assert values["lock_ns"] == 0.0
    assert values["drift_ps"] == pytest.approx(0.0, abs=0.01)


def test_step_lock_ignores_the_edge_across_the_step(tmp_path):
    write_step(tmp_path, -60e-12, step_at=60.8e-9)
    values = post.supply_step(tmp_path)
    assert values["shift_ps"] == pytest.approx(60, abs=0.01)
    assert values["span_ns"] == pytest.approx(4.0, abs=1e-4)


def test_step_not_locked_fails(tmp_path):
    write_step(tmp_path, 10e-12, tap16_span=4.05e-9)
    with pytest.raises(MeasureError, match="not locked"):
        post.supply_step(tmp_path)


def test_step_still_settling_fails(tmp_path):
    # 4 ps over the five cycles before the step, well inside the 40 ps lock window
    write_step(tmp_path, 10e-12, creep=0.25e-3)
    with pytest.raises(MeasureError, match="still moves by 4"):
        post.supply_step(tmp_path)


def test_step_slight_creep_is_measured(tmp_path):
    write_step(tmp_path, 30e-12, creep=0.0625e-3)
    values = post.supply_step(tmp_path)
    assert values["drift_ps"] == pytest.approx(1.0, abs=0.05)


def test_step_garbled_table_fails(tmp_path):
    write_step(tmp_path, 10e-12)
    lines = (tmp_path / "supply_step.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "supply_step.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not numeric"):
        post.supply_step(tmp_path)


def test_step_missing_step_time_fails(tmp_path):
    write_step(tmp_path, 10e-12)
    text = (tmp_path / "supply_step.dat").read_text().replace("step_at", "stepat", 1)
    (tmp_path / "supply_step.dat").write_text(text)
    with pytest.raises(MeasureError, match="no column step_at"):
        post.supply_step(tmp_path)
