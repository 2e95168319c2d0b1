# ---------------------------------------------------------------------------
# test_jitter.py   cell jitter and VBN term of the jitter bench
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from luatapline import jitter
from luatapline.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "jitter_cells.spice"
DEVICES = ["xmln1", "xmln2", "xmlp1", "xmlp2", "xmip", "xmin", "xmt"]

PERIOD = 4e-9
RISE_DELAY = 250e-12
FALL_DELAY = 262e-12
RAMP = 20e-12


# ---------------------------------------------------------------------------
# synthetic records
# ---------------------------------------------------------------------------
def ramps(time, edges, first_low=True):
    """A differential signal of +-0.4 V whose zero crossings are the given times, alternately rising."""
    vertex_time, vertex_value = [time[0]], [-0.4 if first_low else 0.4]
    level = vertex_value[0]
    for edge in edges:
        vertex_time += [edge - RAMP, edge + RAMP]
        vertex_value += [level, -level]
        level = -level
    vertex_time.append(time[-1])
    vertex_value.append(level)
    return np.interp(time, vertex_time, vertex_value)


def chain_record(folder, name, periods, jitter_rms, seed, source_sigma=0.0):
    """A chain transient whose output edges lag the input by fixed delays plus seeded gaussian noise."""
    random = np.random.default_rng(seed)
    inputs = np.arange(2 * periods) * PERIOD / 2 + 0.3e-9
    nominal = np.where(np.arange(2 * periods) % 2 == 0, RISE_DELAY, FALL_DELAY)
    noise = random.normal(0.0, jitter_rms, 2 * periods)
    outputs = inputs + nominal + noise
    time = np.arange(0, periods * PERIOD + 1e-9, 5e-12)
    held = random.normal(0.0, source_sigma, int(time[-1] / jitter.HOLD) + 1)
    source = held[np.minimum(np.floor(time / jitter.HOLD + 1e-6).astype(int), len(held) - 1)]
    lines = ["time din dout source begin"]
    lines += [f"{t:.12e} {a:.9e} {b:.9e} {c:.6e} {0.2e-9:.6e}"
              for t, a, b, c in zip(time, ramps(time, inputs), ramps(time, outputs), source)]
    (folder / name).write_text("\n".join(lines) + "\n")
    rise, fall = noise[0::2], noise[1::2]
    squares = np.sum((rise - rise.mean()) ** 2) + np.sum((fall - fall.mean()) ** 2)
    return float(np.sqrt(squares / (len(rise) + len(fall) - 2)))


def noise_table(folder, density, frequency=np.linspace(1e9, 10e9, 91)):
    """Per-device noise and an impedance whose quotient is the given current density."""
    impedance = 1e8 * (1e9 / frequency) ** 2
    own = density * impedance
    share = np.arange(1, len(DEVICES) + 1) / np.sum(np.arange(1, len(DEVICES) + 1))
    lines = ["frequency " + " ".join(DEVICES) + " chain impedance"]
    for index, f in enumerate(frequency):
        parts = [f"{own[index] * s:.10e}" for s in share]
        lines.append(f"{f:.10e} " + " ".join(parts) + f" {3 * own[index]:.10e} {impedance[index]:.10e}")
    (folder / "jitter_noise.dat").write_text("\n".join(lines) + "\n")


def vbn_table(folder, density, sensitivity, start):
    frequency = np.logspace(6, 11, 101)
    lines = ["frequency vbn_density sensitivity band_start"]
    lines += [f"{f:.10e} {density:.10e} {sensitivity:.10e} {start:.10e}" for f in frequency]
    (folder / "jitter_vbn.dat").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# delays and spread
# ---------------------------------------------------------------------------
def test_delays_and_spread_of_a_seeded_record(tmp_path):
    expected = chain_record(tmp_path, "run.dat", 60, 0.5e-12, seed=3)
    rise, fall = jitter.cell_delays(jitter.read_table(tmp_path / "run.dat"))
    assert len(rise) == len(fall) == 60
    assert np.mean(rise) == pytest.approx(RISE_DELAY, abs=0.3e-12)
    assert np.mean(fall) == pytest.approx(FALL_DELAY, abs=0.3e-12)
    assert jitter.spread(rise, fall) == pytest.approx(expected, rel=1e-3)
    assert jitter.spread(rise, fall) == pytest.approx(0.5e-12, rel=0.15)


def test_spread_keeps_the_polarities_apart():
    rise = np.full(10, RISE_DELAY) + np.tile([-1e-12, 1e-12], 5)
    fall = np.full(10, FALL_DELAY) + np.tile([1e-12, -1e-12], 5)
    assert jitter.spread(rise, fall) == pytest.approx(1e-12 * np.sqrt(20 / 18))
    assert jitter.spread(fall, rise) == pytest.approx(jitter.spread(rise, fall))


def test_output_without_its_input_fails():
    with pytest.raises(MeasureError):
        jitter.paired_delays([1e-9, 5e-9], [1.25e-9, 7.5e-9], begin=0)
    with pytest.raises(MeasureError):
        jitter.paired_delays([1e-9], [0.5e-9, 1.25e-9], begin=0)


def test_two_outputs_for_one_input_fail():
    with pytest.raises(MeasureError):
        jitter.paired_delays([1e-9, 5e-9], [1.2e-9, 1.3e-9, 5.2e-9], begin=0)


def test_quadrature_removal_of_the_control():
    assert jitter.cell_jitter(0.5e-12, 0.3e-12) == pytest.approx(0.4e-12)
    with pytest.raises(MeasureError):
        jitter.cell_jitter(0.3e-12, 0.3e-12)


# ---------------------------------------------------------------------------
# noise density, source and VBN term
# ---------------------------------------------------------------------------
def test_band_average_of_a_sloped_density():
    frequency = np.linspace(0.5e9, 12e9, 116)
    density = 1e-24 * (1 + frequency / 1e9)
    assert jitter.band_average(frequency, density) == pytest.approx(6.5e-24, rel=1e-9)


def test_band_not_covered_fails():
    frequency = np.linspace(2e9, 10e9, 81)
    with pytest.raises(MeasureError):
        jitter.band_average(frequency, np.ones_like(frequency))


def test_negative_density_fails():
    frequency = np.linspace(1e9, 10e9, 91)
    density = np.ones_like(frequency)
    density[40] = -1
    with pytest.raises(MeasureError):
        jitter.band_average(frequency, density)


def test_held_source_reproduces_its_density():
    frequency = np.linspace(1e9, 10e9, 91)
    impedance = 1e8 * (1e9 / frequency) ** 2
    own = 4e-24 * impedance
    sigma = np.sqrt(4e-24 / (2 * jitter.HOLD))
    droop = -10 * np.log10(np.sinc(10e9 * jitter.HOLD) ** 2)
    assert jitter.reproduction_error_db(frequency, own, impedance, sigma, jitter.HOLD) == pytest.approx(droop)
    assert droop == pytest.approx(0.579, abs=0.001)
    doubled = jitter.reproduction_error_db(frequency, own, impedance, 2 * sigma, jitter.HOLD)
    assert doubled == pytest.approx(6.02, abs=0.01)


def test_worst_reproduction_in_both_orders():
    frequency = np.linspace(1e9, 10e9, 4)
    impedance = np.ones(4)
    sigma = np.sqrt(1 / (2 * 1e-15))
    held = jitter.held_density(frequency, sigma, 1e-15)
    for low, high in ((1, 2), (2, 1)):
        own = held * 10 ** (np.array([0.0, low, -high, 0.0]) / 10)
        assert jitter.reproduction_error_db(frequency, own, impedance, sigma, 1e-15) == pytest.approx(2.0)


def test_source_sigma_of_held_draws():
    random = np.random.default_rng(5)
    draws = random.normal(0, 0.3e-6, 2000)
    time = np.arange(0, 2000 * jitter.HOLD, 4e-12)
    current = draws[np.floor(time / jitter.HOLD + 1e-6).astype(int)]
    assert jitter.source_sigma(time, current, jitter.HOLD) == pytest.approx(np.std(draws, ddof=1), rel=1e-6)


def test_integrated_white_noise():
    frequency = np.logspace(6, 11, 51)
    rms = jitter.integrated_rms(frequency, np.full(51, 1e-16), start=5.57e6)
    assert rms == pytest.approx(np.sqrt(1e-16 * (100e9 - 5.57e6)), rel=1e-9)


def test_integral_below_the_spectrum_fails():
    frequency = np.logspace(7, 11, 41)
    with pytest.raises(MeasureError):
        jitter.integrated_rms(frequency, np.full(41, 1e-16), start=5.57e6)


# ---------------------------------------------------------------------------
# cell devices
# ---------------------------------------------------------------------------
def test_devices_of_the_cell_only():
    assert jitter.cell_devices(CELLS) == DEVICES


def test_missing_device_column_fails(tmp_path):
    noise_table(tmp_path, 4e-24)
    table = jitter.read_table(tmp_path / "jitter_noise.dat")
    del table["xmt"]
    with pytest.raises(MeasureError):
        jitter.own_density(table, jitter.cell_devices(CELLS))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        jitter.cell_devices(tmp_path / "cells.spice")


# ---------------------------------------------------------------------------
# whole bench from its tables
# ---------------------------------------------------------------------------
def bench_folder(folder, noise_rms=0.5e-12, control_rms=0.1e-12):
    density = 4e-24
    noise_table(folder, density)
    sigma = np.sqrt(density / (2 * jitter.HOLD))
    noise = chain_record(folder, "jitter_noise_run.dat", jitter.MIN_CROSSINGS + 2, noise_rms, 11, sigma)
    control = chain_record(folder, "jitter_control_run.dat", 60, control_rms, 12)
    vbn_table(folder, 1e-16, 30e-9, 5.57e6)
    shutil.copy(CELLS, folder / "cells.spice")
    return density, sigma, noise, control


def test_figures_of_a_known_bench(tmp_path):
    density, sigma, noise, control = bench_folder(tmp_path)
    values = jitter.figures(tmp_path, tmp_path / "cells.spice")
    assert values["noise_current_pa_rthz"] == pytest.approx(np.sqrt(density) * 1e12, rel=1e-6)
    assert values["source_density_ratio"] == pytest.approx(1.0, rel=0.05)
    assert values["source_check_db"] < 1.0
    assert values["cell_jitter_ps"] == pytest.approx(np.sqrt(noise**2 - control**2) * 1e12, rel=1e-3)
    assert values["jitter_ps"] == pytest.approx(4 * values["cell_jitter_ps"])
    assert values["delay_rise_ps"] == pytest.approx(250, abs=0.1)
    assert values["delay_fall_ps"] == pytest.approx(262, abs=0.1)
    vbn = 30e-9 * np.sqrt(1e-16 * (100e9 - 5.57e6))
    assert values["vbn_jitter_ps"] == pytest.approx(vbn * 1e12, rel=1e-6)
    assert values["jitter_sum_ps"] == pytest.approx(values["jitter_ps"] + values["vbn_jitter_ps"])


def test_too_few_crossings_fail(tmp_path):
    bench_folder(tmp_path)
    chain_record(tmp_path, "jitter_noise_run.dat", jitter.MIN_CROSSINGS - 10, 0.5e-12, 11)
    with pytest.raises(MeasureError):
        jitter.figures(tmp_path, tmp_path / "cells.spice")


def test_garbled_run_fails(tmp_path):
    bench_folder(tmp_path)
    shutil.copy(CASES / "jitter_garbled_run.dat", tmp_path / "jitter_noise_run.dat")
    with pytest.raises(MeasureError):
        jitter.figures(tmp_path, tmp_path / "cells.spice")


def test_missing_control_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "jitter_control_run.dat").unlink()
    with pytest.raises(MeasureError):
        jitter.figures(tmp_path, tmp_path / "cells.spice")


# ---------------------------------------------------------------------------
# simulator logs
# ---------------------------------------------------------------------------
def test_expected_measure_failure_is_not_an_error():
    log = "Error: measure  tb2  when(WHEN) : out of interval\nNo. of Data Rows : 65\n"
    assert jitter.simulation_errors(log) == []


def test_other_errors_are_kept():
    log = ("Error: measure  ta1  when(WHEN) : out of interval\n"
           "Warning from checkvalid: vector dspan_dvbn is not available or has zero length.\n"
           "foo: no such command available in ngspice\n")
    assert len(jitter.simulation_errors(log)) == 3
