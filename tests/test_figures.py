# ---------------------------------------------------------------------------
# test_figures.py   known answers for the bench measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from luatapline import figures
from luatapline.waveform import MeasureError, crossings, read_table

PERIOD = 4e-9


def square(time, delay, period=PERIOD):
    """A differential tap: +1 for the first half of each period after delay, -1 otherwise."""
    phase = np.mod(time - delay, period)
    return np.where((time >= delay) & (phase < period / 2), 1.0, -1.0)


# crossings
def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, -1.0, 3.0, 3.0])
    assert crossings(time, value) == pytest.approx([1.25])
    assert len(crossings(time, value, edge="fall")) == 0


def test_crossing_tells_rise_from_fall():
    time = np.linspace(0, 10e-9, 10001)
    value = square(time, 1e-9)
    rises, falls = crossings(time, value), crossings(time, value, edge="fall")
    assert rises[:2] == pytest.approx([1e-9, 5e-9], abs=2e-12)
    assert falls[0] == pytest.approx(3e-9, abs=2e-12)


# span and lock
def test_span_pairs_edges_by_count():
    tap0 = np.arange(10) * PERIOD
    tap0_out, span = figures.spans(tap0, tap0 + 2 * PERIOD)
    assert span == pytest.approx(np.full(10, 2 * PERIOD))


def test_span_refuses_tap16_before_tap0():
    with pytest.raises(MeasureError):
        figures.spans(np.array([1e-9, 5e-9]), np.array([0.5e-9, 4.5e-9]))


def test_lock_time_is_the_edge_after_the_last_miss():
    tap0 = np.arange(0, 100) * PERIOD
    span = np.where(tap0 < 40e-9, 3e-9, PERIOD + 10e-12)
    lock = figures.lock_time(tap0, span, release=8e-9, first_event=300e-9)
    assert lock == pytest.approx(40e-9 - 8e-9)


def test_lock_time_never_reached_is_infinite():
    tap0 = np.arange(0, 100) * PERIOD
    span = np.full(100, 3e-9)
    assert figures.lock_time(tap0, span, 8e-9, 300e-9) == float("inf")


def test_park_takes_the_last_three_periods():
    tap0 = np.arange(0, 20) * PERIOD
    span = np.where(tap0 < 28e-9, 1e-9, 3e-9)
    assert figures.park_span(tap0, span, release=40e-9) == pytest.approx(3e-9)


# intervals
def test_coding_error_known_answer():
    starts, stops = [100e-9, 140e-9], [112e-9, 150e-9]
    results = [(113e-9, 48), (152e-9, 41)]
    errors = figures.coding_errors(starts, stops, results)
    assert errors == pytest.approx([0.0, 1.0])


def test_missing_result_counts_as_code_zero():
    errors = figures.coding_errors([100e-9], [110e-9], [])
    assert errors == pytest.approx([40.0])


def test_decode_reads_bits_after_valid():
    time = np.linspace(0, 20e-9, 2001)
    valid = np.where((time > 10e-9) & (time < 14e-9), 1.8, 0.0)
    bits = [np.full_like(time, 1.8 if (5 >> bit) & 1 else 0.0) for bit in range(12)]
    assert [word for _, word in figures.decode_results(time, valid, bits, 0.9)] == [5]


# linearity
def test_linearity_of_an_ideal_line_is_zero():
    inl, dnl = figures.endpoint_linearity(np.arange(17) * 250e-12)
    assert inl == pytest.approx(0, abs=1e-9) and dnl == pytest.approx(0, abs=1e-9)


def test_linearity_known_answer():
    taps = np.arange(17) * 250e-12
    taps[8] += 100e-12
    inl, dnl = figures.endpoint_linearity(taps)
    assert inl == pytest.approx(0.4)
    assert dnl == pytest.approx(0.4)


def test_worst_linearity_in_both_orders():
    good = np.arange(17) * 250e-12
    bad = good.copy()
    bad[4] += 50e-12
    for edges in ([good, bad], [bad, good]):
        inl, _ = figures.worst_linearity(edges)
        assert inl == pytest.approx(0.2)


def test_linearity_refuses_short_row():
    with pytest.raises(MeasureError):
        figures.endpoint_linearity(np.arange(16) * 250e-12)


def test_tap_rows_skip_edges_before_window():
    edges = [np.array([k * 0.25e-9, 4e-9 + k * 0.25e-9]) for k in range(17)]
    rows = figures.tap_rows(edges, 1e-9)
    assert rows.shape == (1, 17) and rows[0][0] == pytest.approx(4e-9)


# supply step
def test_supply_shift_known_answer_both_signs():
    reference = np.arange(40) * PERIOD
    for move in (+30e-12, -45e-12):
        delay = np.where(reference < 80e-9, 4.3e-9, 4.3e-9 + move)
        shift = figures.supply_shift(reference, reference + delay, 80e-9)
        assert shift == pytest.approx(abs(move), abs=1e-15)


# start-up
def test_start_time_is_last_entry_after_ramp():
    time = np.linspace(0, 2e-6, 2001)
    value = np.where(time < 1.3e-6, 0.5, 0.8)
    assert figures.start_time(time, value, live=0.8, ramp_end=1e-6) == pytest.approx(0.3e-6, abs=2e-9)


def test_start_time_is_zero_when_settled_before_ramp_ends():
    time = np.linspace(0, 2e-6, 2001)
    value = np.where(time < 0.5e-6, 0.0, 0.8)
    assert figures.start_time(time, value, live=0.8, ramp_end=1e-6) == 0.0


def test_dead_bias_fails_against_live_value():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError):
        figures.start_time(time, np.zeros_like(time), live=0.8, ramp_end=1e-6)


# tables
def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9 2\n")
    table = read_table(path)
    assert list(table["v(a)"]) == [1.0, 2.0]


@pytest.mark.parametrize("text", ["", "time a\n0 1\n", "time a\n0 1\n1 x\n", "time a\n0 1 2\n1 2 3\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat")


# converter and capture timing
def test_follow_delay_known_answer():
    inputs = np.arange(5) * PERIOD
    assert figures.follow_delay(inputs, inputs + 300e-12) == pytest.approx(300e-12)
    assert figures.follow_delay(inputs, inputs + 600e-12, begin=PERIOD) == pytest.approx(600e-12)


def test_follow_delay_takes_the_next_edge_not_the_previous():
    inputs = np.arange(1, 5) * PERIOD
    outputs = inputs - 1e-9
    assert figures.follow_delay(inputs[:-1], outputs) == pytest.approx(PERIOD - 1e-9)


def test_follow_delay_fails_without_edges():
    with pytest.raises(MeasureError):
        figures.follow_delay([], [1e-9])
    with pytest.raises(MeasureError):
        figures.follow_delay([5e-9], [1e-9])


def test_phases_after_the_last_tap0_edge():
    tap0 = np.arange(10) * PERIOD + 0.4e-9
    events = [2 * PERIOD + 1.4e-9, 7 * PERIOD + 0.39e-9]
    assert figures.phases(events, tap0) == pytest.approx([1.0e-9, PERIOD - 0.01e-9])
    with pytest.raises(MeasureError):
        figures.phases([0.1e-9], tap0)


def test_span_anchor_skips_edges_lost_at_start_up():
    tap0 = np.arange(20) * PERIOD
    tap16 = tap0[5:] + 2.5e-9
    _, span = figures.spans(tap0, tap16, anchor=12 * PERIOD + 1e-9)
    assert span == pytest.approx(np.full(15, 2.5e-9))
    _, unanchored = figures.spans(tap0, tap16)
    assert unanchored[0] == pytest.approx(5 * PERIOD + 2.5e-9)


def test_span_anchor_skips_a_crossing_made_as_the_line_wakes():
    # the line wakes at 22 ns with one crossing of no REF edge, then runs 5.3 ns and parks at 3.6 ns
    tap0 = np.arange(30) * PERIOD
    late = np.concatenate([tap0[7:12] + 5.3e-9, tap0[12:] + 3.6e-9])
    tap16 = np.concatenate([[22e-9], late])
    start, span = figures.spans(tap0, tap16, anchor=20 * PERIOD + 1e-9)
    assert span[-1] == pytest.approx(3.6e-9)
    assert span[0] == pytest.approx(5.3e-9)
    assert start[0] == pytest.approx(7 * PERIOD)
    assert len(span) == 23


def test_span_anchor_still_fails_a_crossing_ahead_after_release():
    tap0 = np.arange(30) * PERIOD
    tap16 = tap0 + 3.6e-9
    tap16[25] = tap0[25] - 0.1e-9
    with pytest.raises(MeasureError, match="did not start together"):
        figures.spans(tap0, tap16, anchor=20 * PERIOD + 1e-9)


def test_span_anchor_still_reads_two_periods_after_release():
    tap0 = np.arange(30) * PERIOD
    tap16 = np.concatenate([tap0[:10] + 3e-9, tap0[12:] + 0.1e-9])
    _, span = figures.spans(tap0, tap16, anchor=10 * PERIOD)
    assert span[:10] == pytest.approx(np.full(10, 3e-9))
    assert span[12] == pytest.approx(2 * PERIOD + 0.1e-9)


def test_nearest_delay_keeps_its_sign():
    clock = np.array([10e-9, 50e-9, 90e-9])
    assert figures.nearest_delay(clock, clock - 10e-12) == pytest.approx(-10e-12)
    assert figures.nearest_delay(clock, clock + 25e-12) == pytest.approx(25e-12)


def test_nearest_delay_fails_without_edges():
    with pytest.raises(MeasureError):
        figures.nearest_delay([1e-9], [])


def test_result_after_the_next_start_still_counts():
    starts, stops = [100e-9, 140e-9], [125e-9, 152e-9]
    results = [(143e-9, 100), (170e-9, 48)]
    assert figures.coding_errors(starts, stops, results) == pytest.approx([0.0, 0.0])
    late = [(143e-9, 48), (170e-9, 100)]
    assert figures.coding_errors(starts, stops, late) == pytest.approx([52.0, 52.0])


def test_nearest_delays_keep_each_edge():
    clock = np.array([1e-9, 5e-9, 9e-9])
    captured = clock + np.array([-12e-12, 30e-12, 7e-12])
    assert figures.nearest_delays(clock, captured) == pytest.approx([-12e-12, 30e-12, 7e-12])
    assert figures.nearest_delays(clock, captured[::-1]) == pytest.approx([-12e-12, 30e-12, 7e-12])


DECK = """* run at tt, 1.8 V, 27 C
.param s1 = {edge(113) + lead +   20p}  p1 = {edge(115) + lead + 3980p}    $ 0 15
.param s2 = {edge(123) + lead + 2000p}  p2 = {edge(127) + lead +  625p}    $ 8 2
"""


def test_intended_phases_read_from_the_deck():
    starts, stops = figures.intended_phases(DECK)
    assert starts == pytest.approx([20e-12, 2000e-12])
    assert stops == pytest.approx([3980e-12, 625e-12])


def test_intended_phases_fail_on_a_deck_without_pairs():
    with pytest.raises(MeasureError):
        figures.intended_phases("* run at tt\n.param s1 = {edge(113) + lead + 20p}\n")
    with pytest.raises(MeasureError):
        figures.intended_phases("")


def test_misplaced_catches_an_event_across_tap0():
    meant = np.array([20e-12, 3980e-12, 2000e-12])
    assert figures.misplaced([25e-12, 3970e-12, 1990e-12], meant) == []
    # meant just after tap 0, landed just before the next tap-0 edge, and the reverse
    assert figures.misplaced([3995e-12, 3970e-12, 1990e-12], meant) == [0]
    assert figures.misplaced([25e-12, 5e-12, 1990e-12], meant) == [1]
    # a factor of 2 in the phase is caught too
    assert figures.misplaced([25e-12, 3970e-12, 4000e-12 / 2 * 2 - 1e-12 - 1000e-12], meant) == [2]


def test_misplaced_needs_one_measure_per_event():
    with pytest.raises(MeasureError):
        figures.misplaced([1e-12], [1e-12, 2e-12])
