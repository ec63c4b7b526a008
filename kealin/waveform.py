import math
from pathlib import Path

import numpy as np

STEP_TOLERANCE = 1e-3
COHERENCE_TOLERANCE = 1e-6


class MeasurementError(ValueError):
    pass


# READING

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = lines[0][1]
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, "
                                   f"header names {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least 2")
    return header, np.array(rows), [number for number, _ in lines[1:]]


def increasing(path, column, numbers, name):
    backwards = np.flatnonzero(np.diff(column) <= 0)
    if backwards.size:
        raise MeasurementError(f"{path}:{numbers[backwards[0] + 1]}: {name} does not increase")


def read_wrdata(path):
    names, table, numbers = read_table(path)
    if "time" not in names:
        raise MeasurementError(f"{path}: header has no time vector "
                               f"(set wr_vecnames before wrdata)")
    if names[0] != "time":
        raise MeasurementError(f"{path}: time must be the first column "
                               f"(set wr_singlescale before wrdata)")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector name in header")
    increasing(path, table[:, 0], numbers, "time")
    return {name: table[:, column] for column, name in enumerate(names)}


# RECORDS

def samples(time, values):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values)
    except (TypeError, ValueError):
        raise MeasurementError("waveform is not numeric") from None
    if values.dtype.kind not in "iufc":
        raise MeasurementError("waveform is not numeric")
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(f"time has shape {time.shape} but values "
                               f"have {values.shape}")
    if time.size < 2:
        raise MeasurementError(f"{time.size} samples, need at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("non-finite sample")
    return time, values


def uniform_step(time):
    time, _ = samples(time, time)
    step = (time[-1] - time[0]) / (time.size - 1)

    # A deck that prints too few digits also fails here. Raise numdgt in the
    # deck, because the default wrdata precision rounds the late time points of
    # a long run by a sizeable fraction of the step.
    worst = np.max(np.abs(np.diff(time) - step))
    if not step > 0 or worst > STEP_TOLERANCE * step:
        raise MeasurementError(f"time step is not uniform (worst deviation "
                               f"{worst / step:.2e} of the step, use linearize "
                               f"and a larger numdgt)")
    return step


def record(time, values, start, frequency, periods):
    time, values = samples(time, values)
    step = uniform_step(time)
    if not (float(periods).is_integer() and periods >= 1):
        raise MeasurementError(f"record must hold a whole number of periods, "
                               f"got {periods}")
    if not frequency > 0:
        raise MeasurementError(f"frequency must be positive, got {frequency}")

    exact = periods / (frequency * step)
    count = round(exact)
    if count < 2 or abs(exact - count) > COHERENCE_TOLERANCE * count:
        raise MeasurementError(f"{periods} periods of {frequency / 1e6:g} MHz "
                               f"are {exact:.6f} steps of {step * 1e12:g} ps, "
                               f"not a whole number")

    if start < time[0] - step / 2:
        raise MeasurementError(f"record starts at {start * 1e9:g} ns, before the "
                               f"waveform at {time[0] * 1e9:g} ns")
    first = int(np.searchsorted(time, start - step / 2))
    if first + count > time.size:
        raise MeasurementError(f"record truncated: {count * step * 1e9:g} ns asked "
                               f"from {start * 1e9:g} ns, waveform ends at "
                               f"{time[-1] * 1e9:g} ns")
    return time[first:first + count], values[first:first + count]


# PHASORS

def phasor(time, values, frequency):
    time, values = samples(time, values)
    step = uniform_step(time)
    if not frequency > 0:
        raise MeasurementError(f"frequency must be positive, got {frequency}")
    if frequency >= 0.5 / step:
        raise MeasurementError(f"{frequency / 1e6:g} MHz is above Nyquist for a "
                               f"{step * 1e12:g} ps step")

    # coherence check
    length = step * time.size
    cycles = length * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > COHERENCE_TOLERANCE * whole:
        raise MeasurementError(f"incoherent or truncated record: "
                               f"{length * 1e9:.6g} ns holds {cycles:.6f} periods "
                               f"of {frequency / 1e6:g} MHz, not a whole number")

    # Phase is referred to time zero of the run rather than to the record
    # start. Phasors cut from different records of one run then share a
    # reference.
    kernel = np.exp(-2j * np.pi * frequency * time)
    return complex(2 * np.dot(values, kernel) / time.size)


def dbm(peak_volts, ohms=50):
    try:
        amplitude = abs(complex(peak_volts))
    except (TypeError, ValueError):
        raise MeasurementError(f"peak amplitude is not a number: {peak_volts!r}") from None
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError(f"no power for a peak amplitude of {peak_volts}")
    if not ohms > 0:
        raise MeasurementError(f"resistance must be positive, got {ohms}")
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)
