import math
from typing import NamedTuple

import numpy as np

from .waveform import MeasurementError, increasing, read_table, samples

INJECTION_TOLERANCE = 1e-6  # relative, on the readings of the injection sources
DC_PHASE_LIMIT = 5.0  # degrees of lag allowed at the lowest frequency
SETTLE_BAND = 0.01  # of the step


class BreakRun(NamedTuple):
    frequency: np.ndarray
    driver_voltage: np.ndarray  # driver side of the break
    load_voltage: np.ndarray  # load side of the break
    break_current: np.ndarray  # through the break, driver side to load side
    injected_current: np.ndarray  # into the driver side


class Margins(NamedTuple):
    dc_gain_db: float
    unity_gain_hz: float
    phase_margin_deg: float
    gain_margin_db: float
    gain_margin_hz: float  # phase crossover, else where the phase lags most above unity gain
    phase_crossover: bool  # False where the phase never reaches -180 degrees in the sweep
    unity_crossings: int


class CodeStep(NamedTuple):
    initial: float
    final: float
    overshoot_pct: float
    settle_time: float  # from the start of the edge into the settle band


# READING

def read_ac_wrdata(path):
    # wrdata writes one frequency column and then a real and an imaginary
    # column for each vector, both under the vector's name.
    header, table, numbers = read_table(path)
    if header[0] != "frequency":
        raise MeasurementError(f"{path}: frequency must be the first column "
                               f"(set wr_singlescale and wr_vecnames before wrdata)")
    pairs = header[1:]
    names = pairs[0::2]
    if not names or len(pairs) % 2 or pairs[0::2] != pairs[1::2]:
        raise MeasurementError(f"{path}: header does not hold a real and an imaginary "
                               f"column for each vector")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector name in header")

    frequency = table[:, 0]
    if not frequency[0] > 0:
        raise MeasurementError(f"{path}: frequency must be positive")
    increasing(path, frequency, numbers, "frequency")

    vectors = {"frequency": frequency}
    for index, name in enumerate(names):
        vectors[name] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    return vectors


def read_break_run(path, driver_voltage, load_voltage, break_current, injected_current):
    vectors = read_ac_wrdata(path)
    columns = (driver_voltage, load_voltage, break_current, injected_current)
    missing = [name for name in columns if name not in vectors]
    if missing:
        raise MeasurementError(f"{path}: no vector {missing[0]}")
    return BreakRun(vectors["frequency"], *(vectors[name] for name in columns))


# LOOP GAIN

def _checked_run(run, label):
    try:
        run = BreakRun(*run)
        frequency = np.asarray(run.frequency, dtype=float)
        readings = [np.asarray(values, dtype=complex) for values in run[1:]]
    except (TypeError, ValueError):
        raise MeasurementError(f"{label} run is not numeric") from None
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasurementError(f"{label} run needs at least 2 frequencies")
    if any(values.shape != frequency.shape for values in readings):
        raise MeasurementError(f"{label} run: every reading must have one value a frequency")
    if not (np.all(np.isfinite(frequency)) and all(np.all(np.isfinite(values)) for values in readings)):
        raise MeasurementError(f"{label} run holds a non-finite value")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise MeasurementError(f"{label} run: frequency must be positive and increasing")
    return BreakRun(frequency, *readings)


def _injection(values, label):
    # Every injection is driven at phase 0 and one amplitude, so a source
    # placed the wrong way round reads negative.
    reference = values[0]
    if not (reference.real > 0 and np.all(np.abs(values.imag) <= INJECTION_TOLERANCE * np.abs(values))):
        raise MeasurementError(f"{label} does not read as a positive real amplitude "
                               f"(got {reference:.4g}), check the orientation of its source")
    if np.max(np.abs(values - reference)) > INJECTION_TOLERANCE * abs(reference):
        raise MeasurementError(f"{label} changes over the sweep")


def loop_gain(voltage_run, current_run):
    voltage_run = _checked_run(voltage_run, "voltage injection")
    current_run = _checked_run(current_run, "current injection")
    frequency = voltage_run.frequency
    if (current_run.frequency.shape != frequency.shape
            or np.max(np.abs(current_run.frequency / frequency - 1)) > 1e-9):
        raise MeasurementError("the two injection runs do not share their frequencies")

    # each run carries its own injection alone
    stray = np.max(np.abs(voltage_run.injected_current))
    if stray > INJECTION_TOLERANCE * np.max(np.abs(voltage_run.break_current)):
        raise MeasurementError("voltage injection run carries an injected current, "
                               "the two runs may be swapped")
    across = np.max(np.abs(current_run.driver_voltage - current_run.load_voltage))
    if across > INJECTION_TOLERANCE * np.max(np.abs(current_run.driver_voltage)):
        raise MeasurementError("current injection run has a voltage across the break, "
                               "the two runs may be swapped")
    injected_voltage = voltage_run.driver_voltage - voltage_run.load_voltage
    _injection(injected_voltage, "voltage injection, driver side less load side")
    _injection(current_run.injected_current, "current injection")
    if np.any(voltage_run.load_voltage == 0):
        raise MeasurementError("voltage injection run: no voltage on the load side")
    if np.any(current_run.break_current == 0):
        raise MeasurementError("current injection run: no current into the load side")

    # Double injection after Middlebrook, "Measurement of loop gain in feedback
    # systems", Int. J. Electronics 38 (1975): 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).
    # It holds for any driver and load impedance at the break.
    voltage_ratio = -voltage_run.driver_voltage / voltage_run.load_voltage
    driver_output = current_run.break_current - current_run.injected_current
    current_ratio = -driver_output / current_run.break_current
    with np.errstate(all="ignore"):
        gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain is not finite at every frequency")
    return gain


# MARGINS

def _crossings(levels):
    # index k and fraction of the way from k to k + 1 where levels change sign
    indices = np.flatnonzero(np.signbit(levels[:-1]) != np.signbit(levels[1:]))
    return [(k, levels[k] / (levels[k] - levels[k + 1])) for k in indices]


def _between(values, k, fraction):
    return values[k] + fraction * (values[k + 1] - values[k])


def margins(frequency, gain):
    try:
        frequency = np.asarray(frequency, dtype=float)
        gain = np.asarray(gain, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError("loop gain is not numeric") from None
    if frequency.ndim != 1 or gain.shape != frequency.shape:
        raise MeasurementError(f"frequency has shape {frequency.shape} but the loop gain "
                               f"has {gain.shape}")
    if frequency.size < 2:
        raise MeasurementError(f"{frequency.size} frequencies, need at least 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasurementError("non-finite loop gain or frequency")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise MeasurementError("frequency must be positive and increasing")
    if np.any(gain == 0):
        raise MeasurementError("loop gain is zero at some frequency")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log10(frequency)
    lowest = frequency[0]

    # low-frequency end
    if abs(phase_deg[0]) > 90:
        raise MeasurementError(f"loop gain at {lowest:g} Hz has a phase of {phase_deg[0]:.1f} "
                               f"degrees, not negative feedback (check the injection signs)")
    if abs(phase_deg[0]) > DC_PHASE_LIMIT:
        raise MeasurementError(f"loop gain at {lowest:g} Hz already lags {-phase_deg[0]:.1f} "
                               f"degrees, start the sweep lower to read the DC gain")
    if not magnitude_db[0] > 0:
        raise MeasurementError(f"loop gain at {lowest:g} Hz is {magnitude_db[0]:.2f} dB, "
                               f"below unity")

    # unity gain, the crossing with the least phase margin
    unity = _crossings(magnitude_db)
    if not unity:
        raise MeasurementError(f"loop gain stays above unity up to {frequency[-1]:g} Hz")
    candidates = [(180 + _between(phase_deg, k, fraction), 10 ** _between(log_frequency, k, fraction))
                  for k, fraction in unity]
    phase_margin, unity_gain = min(candidates)

    # phase crossover, the crossing with the least gain margin
    crossover = _crossings(phase_deg + 180)
    if crossover:
        gain_margin, gain_margin_frequency = min(
            (-_between(magnitude_db, k, fraction), 10 ** _between(log_frequency, k, fraction))
            for k, fraction in crossover)
    else:
        # No crossover in the sweep, so the margin is read where the phase
        # comes nearest to -180 degrees above unity gain. It is no bound on
        # the margin beyond the sweep.
        above = np.flatnonzero(frequency > unity_gain)
        if not above.size:
            raise MeasurementError(f"sweep ends at the unity-gain frequency, "
                                   f"{frequency[-1]:g} Hz, with no point above it")
        nearest = above[np.argmin(phase_deg[above])]
        gain_margin, gain_margin_frequency = -magnitude_db[nearest], frequency[nearest]

    return Margins(float(magnitude_db[0]), float(unity_gain), float(phase_margin),
                   float(gain_margin), float(gain_margin_frequency), bool(crossover), len(unity))


# CODE STEP

def _window(time, values, start, stop, label):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"{label} window {start * 1e9:g} to {stop * 1e9:g} ns holds "
                               f"fewer than 2 samples")
    return values[inside]


def code_step(time, values, start, stop, window, band=SETTLE_BAND):
    time, values = samples(time, values)
    if np.iscomplexobj(values):
        raise MeasurementError("step record is not real")
    values = values.astype(float)
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time does not increase")
    if not (window > 0 and start - window >= time[0] and stop <= time[-1] and stop - window > start):
        raise MeasurementError(f"step from {start * 1e9:g} to {stop * 1e9:g} ns with "
                               f"{window * 1e9:g} ns windows does not fit the record, "
                               f"{time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")

    before = _window(time, values, start - window, start, "initial")
    after = _window(time, values, stop - window, stop, "final")
    initial, final = float(np.mean(before)), float(np.mean(after))
    step = final - initial
    if not abs(step) > 1e-9 * max(abs(initial), abs(final)):
        raise MeasurementError(f"no step between {start * 1e9:g} and {stop * 1e9:g} ns")
    tolerance = band * abs(step)
    if np.ptp(before) > tolerance:
        raise MeasurementError(f"not settled before the step at {start * 1e9:g} ns "
                               f"(spread {np.ptp(before) / abs(step) * 100:.2f} % of the step)")
    if np.ptp(after) > tolerance:
        raise MeasurementError(f"step at {start * 1e9:g} ns does not settle to {band * 100:g} % "
                               f"before {stop * 1e9:g} ns (final window spreads "
                               f"{np.ptp(after) / abs(step) * 100:.2f} % of the step)")

    # The excursion is read ahead of the final window, because the mean of a
    # level still creeping up would count as overshoot.
    inside = (time >= start) & (time <= stop)
    response_time, response = time[inside], values[inside]
    error = response - final
    ahead = response_time < stop - window
    excess = np.max(error[ahead] * math.copysign(1, step))
    overshoot = max(excess, 0.0) / abs(step) * 100

    # last point outside the band, then the band edge between it and the next
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if not outside.size:
        settle = 0.0
    else:
        k = outside[-1]
        if response_time[k] >= stop - window:
            raise MeasurementError(f"step at {start * 1e9:g} ns does not settle to "
                                   f"{band * 100:g} % before {(stop - window) * 1e9:g} ns")
        fraction = (abs(error[k]) - tolerance) / (abs(error[k]) - abs(error[k + 1]))
        settle = _between(response_time, k, fraction) - start

    return CodeStep(initial, final, float(overshoot), float(settle))
