# ---------------------------------------------------------------------------
# jitter.py   cell jitter and the VBN term of the jitter bench
# ---------------------------------------------------------------------------
"""python3 -m luatapline.jitter [--figures] [FOLDER]: run the jitter decks and print their figures.

With --figures the tables already in FOLDER are read again and nothing is simulated.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, report, column, crossings, read_table

ROOT = Path(__file__).resolve().parents[1]

# band where the cell's output is capacitive and its noise white
BAND = (1e9, 10e9)

# hold of the transient source and the half-step it is checked against
HOLD = 20e-12
HALF_HOLD = 10e-12

CELLS = 16
MIN_CROSSINGS = 400
MIN_CONTROL_CROSSINGS = 50

# an output crossing belongs to the last input crossing of its direction within this time
MAX_DELAY = 1e-9

# upper end of the VBN noise integral
VBN_TOP = 100e9

FIRST_DECK_FIGURES = ("vctrl_lock_v", "vbn_lock_v", "cell_delay_ps", "dspan_dvbn_ns_per_v",
                      "dll_bandwidth_mhz", "vbn_cap_pf")

# failed measures that the lock search expects from a cell too slow for its window
MAY_FAIL = ("tb1", "tb2")


# ---------------------------------------------------------------------------
# cell noise current
# ---------------------------------------------------------------------------
def cell_devices(netlist, cell="delay_cell"):
    """Lower-case names of the noisy devices in one subcircuit of a SPICE netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    devices, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if keyword.startswith(".ends"):
            if inside:
                return devices
            continue
        if not inside:
            continue
        noiseless = keyword.startswith("c") or any("cap_" in word.lower() for word in words)
        if not noiseless:
            devices.append(keyword)
    raise MeasureError(f"{path} holds no complete subcircuit {cell}")


def own_density(table, devices):
    """Sum of the per-device output noise densities of the cell; every device must have its column."""
    missing = [device for device in devices if device not in table]
    if missing:
        raise MeasureError(f"the noise table has no column for {', '.join(missing)} of the cell")
    if not devices:
        raise MeasureError("the cell has no noisy device")
    return sum(np.asarray(table[device], dtype=float) for device in devices)


def band_average(frequency, value, band=BAND):
    """Mean of value over the band, by the trapezoid rule on its own frequency grid."""
    frequency, value = np.asarray(frequency, dtype=float), np.asarray(value, dtype=float)
    low, high = band
    chosen = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if chosen.sum() < 3 or frequency[chosen][0] > low * (1 + 1e-6) or frequency[chosen][-1] < high * (1 - 1e-6):
        raise MeasureError(f"the spectrum does not cover {low:.3g} to {high:.3g} Hz")
    inside = value[chosen]
    if not np.all(np.isfinite(inside)) or np.any(inside <= 0):
        raise MeasureError("the spectrum has a value that is not finite and positive in the band")
    span = frequency[chosen][-1] - frequency[chosen][0]
    return float(np.trapezoid(inside, frequency[chosen]) / span)


def held_density(frequency, sigma, hold):
    """One-sided density of white gaussian draws of sigma held for hold each."""
    return 2 * sigma**2 * hold * np.sinc(np.asarray(frequency, dtype=float) * hold) ** 2


def reproduction_error_db(frequency, own, impedance, sigma, hold, band=BAND):
    """Worst distance in dB, over the band, of the held source through the impedance from the cell's own noise."""
    frequency = np.asarray(frequency, dtype=float)
    chosen = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    reproduced = held_density(frequency[chosen], sigma, hold) * np.asarray(impedance, dtype=float)[chosen]
    ratio = reproduced / np.asarray(own, dtype=float)[chosen]
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise MeasureError("the source and the cell's noise can't be compared in the band")
    return float(np.max(np.abs(10 * np.log10(ratio))))


def source_sigma(time, current, hold):
    """Standard deviation of a held source, read at the middle of each hold."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    middles = (np.arange(np.floor(time[-1] / hold - 0.5) + 1) + 0.5) * hold
    middles = middles[middles >= time[0]]
    if len(middles) < 100:
        raise MeasureError(f"the source record holds only {len(middles)} holds")
    draws = np.interp(middles, time, current)
    return float(np.std(draws, ddof=1))


# ---------------------------------------------------------------------------
# delays and their spread
# ---------------------------------------------------------------------------
def paired_delays(inputs, outputs, begin, limit=MAX_DELAY):
    """Delay of each output crossing after begin from the last input crossing before it."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    outputs = outputs[outputs >= begin]
    index = np.searchsorted(inputs, outputs) - 1
    if np.any(index < 0):
        raise MeasureError(f"an output crossing at {outputs[index < 0][0] * 1e9:.4g} ns has no input crossing before it")
    delays = outputs - inputs[index]
    if np.any(delays > limit):
        late = outputs[delays > limit][0]
        raise MeasureError(f"the output crossing at {late * 1e9:.4g} ns follows no input crossing within "
                           f"{limit * 1e12:.0f} ps")
    if len(np.unique(index)) != len(index):
        raise MeasureError("an input crossing is followed by two output crossings of its direction")
    return delays


def cell_delays(table):
    """Rising and falling delays of a non-inverting cell from a transient table."""
    time = column(table, "time")
    begin = float(column(table, "begin")[0])
    din, dout = column(table, "din"), column(table, "dout")
    rise = paired_delays(crossings(time, din, 0.0, "rise"), crossings(time, dout, 0.0, "rise"), begin)
    fall = paired_delays(crossings(time, din, 0.0, "fall"), crossings(time, dout, 0.0, "fall"), begin)
    return rise, fall


def spread(rise, fall):
    """Rms of the delays about each polarity's own mean."""
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if len(rise) < 2 or len(fall) < 2:
        raise MeasureError(f"{len(rise)} rising and {len(fall)} falling delays are too few for a spread")
    squares = np.sum((rise - rise.mean()) ** 2) + np.sum((fall - fall.mean()) ** 2)
    return float(np.sqrt(squares / (len(rise) + len(fall) - 2)))


def cell_jitter(noise_spread, control_spread):
    """Spread of the noise run with the control's removed in quadrature."""
    if not noise_spread > control_spread:
        raise MeasureError(f"the noise run's spread ({noise_spread * 1e12:.3g} ps) is not above the "
                           f"control's ({control_spread * 1e12:.3g} ps)")
    return float(np.sqrt(noise_spread**2 - control_spread**2))


# ---------------------------------------------------------------------------
# VBN term
# ---------------------------------------------------------------------------
def integrated_rms(frequency, density, start, stop=VBN_TOP):
    """Rms of a noise density integrated from start to stop, log-log interpolated at start."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if not (frequency[0] <= start < stop <= frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"the spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                           f"{start:.3g} to {stop:.3g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("the VBN spectrum has a value that is not finite and positive")
    first = np.exp(np.interp(np.log(start), np.log(frequency), np.log(density)))
    inside = (frequency > start) & (frequency <= stop * (1 + 1e-9))
    grid = np.concatenate(([start], frequency[inside]))
    values = np.concatenate(([first], density[inside]))
    return float(np.sqrt(np.trapezoid(values, grid)))


# ---------------------------------------------------------------------------
# figures from the tables
# ---------------------------------------------------------------------------
def noise_current(folder, netlist):
    """Band average of the cell's own noise current density, with its table."""
    table = read_table(Path(folder) / "jitter_noise.dat")
    frequency = column(table, "frequency")
    own = own_density(table, cell_devices(netlist))
    impedance = column(table, "impedance")
    return band_average(frequency, own / impedance), frequency, own, impedance


def figures(folder, netlist):
    """Every figure the script computes from the tables both decks wrote."""
    folder = Path(folder)
    density, frequency, own, impedance = noise_current(folder, netlist)
    inside = (own / impedance)[(frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))]
    values = {
        "noise_current_pa_rthz": np.sqrt(density) * 1e12,
        "noise_flatness_db": float(10 * np.log10(np.max(inside) / np.min(inside))),
    }

    # the source as it ran, against the density it stands for
    noise_run = read_table(folder / "jitter_noise_run.dat")
    sigma = source_sigma(column(noise_run, "time"), column(noise_run, "source"), HOLD)
    values["source_sigma_ua"] = sigma * 1e6
    values["source_density_ratio"] = 2 * sigma**2 * HOLD / density
    values["source_check_db"] = reproduction_error_db(frequency, own, impedance, sigma, HOLD)
    values["source_check_half_db"] = reproduction_error_db(frequency, own, impedance,
                                                           np.sqrt(density / (2 * HALF_HOLD)), HALF_HOLD)

    # delays of the noise run and the control
    rise, fall = cell_delays(noise_run)
    if min(len(rise), len(fall)) < MIN_CROSSINGS:
        raise MeasureError(f"the noise run has {len(rise)} rising and {len(fall)} falling crossings, "
                           f"fewer than {MIN_CROSSINGS}")
    control_rise, control_fall = cell_delays(read_table(folder / "jitter_control_run.dat"))
    if min(len(control_rise), len(control_fall)) < MIN_CONTROL_CROSSINGS:
        raise MeasureError(f"the control run has {len(control_rise)} rising and {len(control_fall)} falling "
                           f"crossings, fewer than {MIN_CONTROL_CROSSINGS}")
    noise_spread, control_spread = spread(rise, fall), spread(control_rise, control_fall)
    jitter = cell_jitter(noise_spread, control_spread)
    values.update({
        "crossings_rise": len(rise),
        "crossings_fall": len(fall),
        "delay_rise_ps": float(np.mean(rise)) * 1e12,
        "delay_fall_ps": float(np.mean(fall)) * 1e12,
        "noise_spread_ps": noise_spread * 1e12,
        "control_spread_ps": control_spread * 1e12,
        "cell_jitter_ps": jitter * 1e12,
        "jitter_ps": np.sqrt(CELLS) * jitter * 1e12,
    })

    # VBN noise from the DLL bandwidth up, common to the span
    vbn = read_table(folder / "jitter_vbn.dat")
    vbn_noise = integrated_rms(column(vbn, "frequency"), column(vbn, "vbn_density"),
                               float(column(vbn, "band_start")[0]))
    vbn_jitter = abs(float(column(vbn, "sensitivity")[0])) * vbn_noise
    values["vbn_noise_uv"] = vbn_noise * 1e6
    values["vbn_jitter_ps"] = vbn_jitter * 1e12
    values["jitter_sum_ps"] = values["jitter_ps"] + values["vbn_jitter_ps"]
    return values


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
def deck_text(deck, header, netlist):
    """A bench deck with the corner's header and the cells' netlist behind its title line."""
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def simulation_errors(text):
    """Error lines of an ngspice log, less the failed measures that the lock search expects."""
    errors = []
    for line in text.splitlines():
        if not re.search(r"error|fatal|no such command|not available", line, re.IGNORECASE):
            continue
        expected = re.match(r"\s*Error: measure\s+(\w+)\s", line)
        if expected and expected.group(1) in MAY_FAIL:
            continue
        errors.append(line.strip())
    return errors


def run_deck(folder, name, deck, header, netlist):
    """Write one deck into the run folder and simulate it; its echoed figures come back."""
    path = folder / f"{name}.sp"
    path.write_text(deck_text(deck, header, netlist))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = simulation_errors(log)
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasureError(f"{name}.sp failed: {detail} (see {name}.log)")
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))


def first_deck_figures(echoed):
    values = {}
    for name in FIRST_DECK_FIGURES:
        try:
            values[name] = float(echoed[name])
        except (KeyError, ValueError):
            raise MeasureError(f"the noise deck printed no number for {name}") from None
    return values


def simulate(folder, header, netlist):
    """Both decks: the noise deck, then the switching chain with the source sized from its density."""
    echoed = run_deck(folder, "jitter_noise", ROOT / "benches" / "jitter.sp", header, netlist)
    values = first_deck_figures(echoed)
    density = noise_current(folder, netlist)[0]
    (folder / "jitter_bias.spice").write_text(
        f".param vctrl_set = {values['vctrl_lock_v']:.9g}\n"
        f".param sigma_set = {np.sqrt(density / (2 * HOLD)):.9g}\n"
        f".param hold_set  = {HOLD:.9g}\n")
    run_deck(folder, "jitter_tran", ROOT / "benches" / "jitter_tran.sp", header, netlist)
    return values


def main(argv):
    again = "--figures" in argv
    argv = [word for word in argv if word != "--figures"]
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")).resolve()
    netlist = os.environ.get("SIGNOFF_NETLIST", str(folder / "cells.spice"))

    def measure():
        if again:
            log = folder / "jitter_noise.log"
            if not log.is_file():
                raise MeasureError(f"{log} is missing")
            values = first_deck_figures(dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE)))
        else:
            header = os.environ.get("SIGNOFF_HEADER")
            if not header:
                raise MeasureError("SIGNOFF_HEADER is not set, so there is no corner to simulate")
            values = simulate(folder, header, netlist)
        values.update(figures(folder, netlist))
        return values

    return report("jitter", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
