import math

import numpy as np

from .waveform import MeasurementError, phasor


def ceff(time, vgate, igate, frequency):
    # Current is taken positive into the gate node, which makes a capacitor
    # read +C. Place the probe source with its plus node on the driver side,
    # because ngspice counts i(vprobe) from the plus node through the source.
    voltage = phasor(time, vgate, frequency)
    current = phasor(time, igate, frequency)
    if not abs(voltage) > 1e-9 * np.max(np.abs(vgate)):
        raise MeasurementError(f"no gate voltage at {frequency / 1e6:g} MHz")
    return (current / voltage).imag / (2 * math.pi * frequency)


def spread_pct(levels):
    try:
        levels = list(levels)
        labels = [label for label, _ in levels]
        capacitance = np.array([value for _, value in levels], dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("levels must be pairs of a label and a capacitance") from None
    if len(labels) < 2:
        raise MeasurementError(f"{len(labels)} drive levels, need the quiescent "
                               f"level and at least one more")
    if not np.all(np.isfinite(capacitance)):
        raise MeasurementError("non-finite capacitance")
    if not np.all(capacitance > 0):
        worst = labels[int(np.argmin(capacitance))]
        raise MeasurementError(f"capacitance at {worst} is not positive, "
                               f"check the probe direction")

    quiescent = capacitance[0]
    return float(np.max(np.abs(capacitance - quiescent)) / quiescent * 100)
