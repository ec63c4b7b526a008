import cmath
import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from .waveform import MeasurementError, dbm, phasor


class Step(NamedTuple):
    output_dbm: float
    gain_db: float  # transducer gain, output over available
    phase_deg: float  # output against source

    @property
    def input_dbm(self):
        return self.output_dbm - self.gain_db


@dataclass(frozen=True)
class Compression:
    output_dbm: float
    input_dbm: float
    gain_db: float  # small-signal, at the lowest drive


def _pairs(pairs, what):
    try:
        table = np.array(pairs, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what}: expected pairs of numbers") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise MeasurementError(f"{what}: expected pairs of numbers, "
                               f"got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{what}: non-finite value")
    table = table[np.argsort(table[:, 0], kind="stable")]
    if np.any(np.diff(table[:, 0]) == 0):
        raise MeasurementError(f"{what}: repeated level")
    return table


# SINGLE STEP

def step_gain(time, vsource, vout, frequency, ohms=50):
    # Pass the open-circuit source voltage behind the port resistor, not the
    # input pin, because the available power is set by the source alone.
    source = phasor(time, vsource, frequency)
    output = phasor(time, vout, frequency)
    available = dbm(abs(source) / 2, ohms)
    delivered = dbm(output, ohms)
    phase = math.degrees(cmath.phase(output / source))
    return Step(delivered, delivered - available, phase)


# P1DB

def p1db(drive):
    table = _pairs(drive, "drive")
    if len(table) < 3:
        raise MeasurementError(f"drive: {len(table)} steps, need at least 3")
    available, output = table.T
    gain = output - available
    target = gain[0] - 1

    past = np.flatnonzero(gain <= target)
    if not past.size:
        raise MeasurementError(f"drive stopped short: {gain[0] - gain.min():.2f} dB "
                               f"compression at {available[-1]:g} dBm available, "
                               f"need 1 dB")
    high = past[0]
    low = high - 1

    # gain interpolated against output power
    fraction = (gain[low] - target) / (gain[low] - gain[high])
    output_1db = output[low] + fraction * (output[high] - output[low])
    return Compression(float(output_1db), float(output_1db - target), float(gain[0]))


# AM-PM

def am_pm(steps):
    table = _pairs(steps, "AM-PM")
    if len(table) < 2:
        raise MeasurementError(f"AM-PM: {len(table)} steps, need at least 2")
    output, phase = table.T
    change = np.unwrap(phase, period=360)
    change -= change[0]
    return list(zip(output.tolist(), change.tolist()))


def am_pm_at(steps, output_dbm):
    output, change = np.array(am_pm(steps)).T
    if not output[0] <= output_dbm <= output[-1]:
        raise MeasurementError(f"AM-PM at {output_dbm:g} dBm is outside the measured "
                               f"{output[0]:g} to {output[-1]:g} dBm")
    return float(np.interp(output_dbm, output, change))
