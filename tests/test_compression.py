import math
import random

import numpy as np
import pytest

from kealin.compression import am_pm, am_pm_at, p1db, step_gain
from kealin.waveform import MeasurementError, dbm

FREQUENCY = 1.95e9
STEP = 10e-12


def rapp_output_dbm(available_dbm, gain_db=16.0, saturation_dbm=15.0, smoothness=2):
    linear = 10 ** ((available_dbm + gain_db) / 20)
    saturation = 10 ** (saturation_dbm / 20)
    output = linear / (1 + (linear / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))
    return 20 * np.log10(output)


def rapp_p1db_dbm(saturation_dbm=15.0, smoothness=2):
    return saturation_dbm + 10 / smoothness * math.log10(10 ** (smoothness / 10) - 1) - 1


def source_volts(available_dbm):
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (available_dbm / 10))


# P1DB

@pytest.mark.parametrize("smoothness", [1, 2, 3])
def test_rapp_p1db(smoothness):
    available = np.arange(-30.0, 5.01, 0.5)
    drive = list(zip(available, rapp_output_dbm(available, smoothness=smoothness)))
    random.Random(7).shuffle(drive)

    result = p1db(drive)
    expected = rapp_p1db_dbm(smoothness=smoothness)
    assert result.output_dbm == pytest.approx(expected, abs=0.1)
    assert result.input_dbm == pytest.approx(expected - 15.0, abs=0.1)
    assert result.gain_db == pytest.approx(16.0, abs=0.01)


def test_tanh_p1db_from_waveforms():
    time = np.arange(2000) * STEP
    carrier = np.cos(2 * np.pi * FREQUENCY * time)
    slope = 8.0

    # describing function of tanh, 1 dB point by bisection
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def fundamental(amplitude):
        return 2 * np.mean(np.tanh(amplitude * np.cos(theta)) * np.cos(theta))

    low, high = 1e-3, 10.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        if fundamental(slope * middle) / (slope * middle) > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    expected = dbm(fundamental(slope * low))

    drive = []
    for available in np.arange(-40.0, 6.0, 1.0):
        source = source_volts(available) * carrier
        step = step_gain(time, source, np.tanh(slope * source / 2), FREQUENCY)
        drive.append((step.input_dbm, step.output_dbm))
    assert p1db(drive).output_dbm == pytest.approx(expected, abs=0.1)


def test_gain_expansion_referred_to_lowest_drive():
    available = [-30.0, -20.0, -10.0, -5.0, 0.0, 5.0]
    gain = [16.0, 16.3, 16.5, 15.8, 14.5, 13.0]
    result = p1db([(level, level + value) for level, value in zip(available, gain)])
    assert result.gain_db == pytest.approx(16.0)
    assert result.output_dbm == pytest.approx(10.8 + 0.8 / 1.3 * 3.7)


def test_drive_stopped_short():
    available = np.arange(-30.0, -8.0, 1.0)
    with pytest.raises(MeasurementError, match="drive stopped short"):
        p1db(list(zip(available, rapp_output_dbm(available))))


@pytest.mark.parametrize("drive, message", [
    ([(-30.0, -14.0), (-20.0, -4.5)], "2 steps"),
    ([(-30.0, -14.0), (-20.0, math.nan), (-10.0, 3.0)], "non-finite"),
    ([(-30.0, -14.0), (-30.0, -14.1), (-10.0, 3.0)], "repeated"),
    ([(-30.0, -14.0), (-20.0,), (-10.0, 3.0)], "pairs of numbers"),
])
def test_drive_garbled(drive, message):
    with pytest.raises(MeasurementError, match=message):
        p1db(drive)


# SINGLE STEP

def test_step_gain():
    time = 7e-9 + np.arange(2000) * STEP
    source = 0.2 * np.cos(2 * np.pi * FREQUENCY * time + 0.4)
    vout = 1.2 * np.cos(2 * np.pi * FREQUENCY * time + 0.4 - math.radians(35)) + 1.5

    step = step_gain(time, source, vout, FREQUENCY)
    assert step.output_dbm == pytest.approx(10 * math.log10(1.2 ** 2 / 100 / 1e-3), abs=1e-6)
    assert step.input_dbm == pytest.approx(-10.0, abs=1e-6)
    assert step.gain_db == pytest.approx(step.output_dbm + 10.0, abs=1e-6)
    assert step.phase_deg == pytest.approx(-35.0, abs=1e-6)


# AM-PM

def test_am_pm_unwraps_across_180():
    steps = [(9.0, -179.0), (3.0, 178.0), (12.0, -175.0), (6.0, 179.0)]
    expected = [[3.0, 0.0], [6.0, 1.0], [9.0, 3.0], [12.0, 7.0]]
    assert np.allclose(am_pm(steps), expected)
    assert am_pm_at(steps, 10.5) == pytest.approx(5.0)
    assert am_pm_at(steps, 3.0) == pytest.approx(0.0)


def test_am_pm_outside_range():
    steps = [(3.0, 10.0), (6.0, 11.0), (8.0, 13.0)]
    with pytest.raises(MeasurementError, match="outside the measured"):
        am_pm_at(steps, 9.0)
    with pytest.raises(MeasurementError, match="outside the measured"):
        am_pm_at(steps, 2.0)
