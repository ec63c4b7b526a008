import math

import numpy as np
import pytest

from kealin.gatecap import ceff, spread_pct
from kealin.waveform import MeasurementError

FREQUENCY = 1.95e9
STEP = 10e-12
CAPACITANCE = 1.5e-12


def gate_drive():
    time = 4e-9 + np.arange(2000) * STEP
    omega = 2 * math.pi * FREQUENCY
    vgate = 0.8 + 0.3 * np.cos(omega * time + 0.6)
    icap = -CAPACITANCE * 0.3 * omega * np.sin(omega * time + 0.6)
    return time, vgate, icap


# CEFF

def test_capacitor_reads_positive():
    time, vgate, icap = gate_drive()
    assert ceff(time, vgate, icap, FREQUENCY) == pytest.approx(CAPACITANCE, rel=0.005)


def test_parallel_resistor_leaves_capacitance():
    time, vgate, icap = gate_drive()
    ires = vgate / 200.0
    assert ceff(time, vgate, icap + ires, FREQUENCY) == pytest.approx(CAPACITANCE, rel=0.005)


def test_swapped_probe_reads_negative():
    time, vgate, icap = gate_drive()
    assert ceff(time, vgate, -icap, FREQUENCY) == pytest.approx(-CAPACITANCE, rel=0.005)


def test_no_gate_swing():
    time, vgate, icap = gate_drive()
    with pytest.raises(MeasurementError, match="no gate voltage"):
        ceff(time, np.full_like(vgate, 0.8), icap, FREQUENCY)
    with pytest.raises(MeasurementError, match="no gate voltage"):
        ceff(time, np.zeros_like(vgate), icap, FREQUENCY)


def test_garbled_waveforms():
    time, vgate, icap = gate_drive()
    with pytest.raises(MeasurementError, match="shape"):
        ceff(time, vgate, icap[:-1], FREQUENCY)
    with pytest.raises(MeasurementError, match="incoherent"):
        ceff(time[:-7], vgate[:-7], icap[:-7], FREQUENCY)
    vgate[100] = math.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        ceff(time, vgate, icap, FREQUENCY)


# SPREAD

@pytest.mark.parametrize("driven, expected", [
    ([(6.0, 1.1e-12), (12.0, 0.85e-12), (13.0, 0.9e-12)], 15.0),  # largest downward
    ([(6.0, 0.95e-12), (12.0, 1.12e-12), (13.0, 1.05e-12)], 12.0),  # largest upward
    ([(6.0, 1.04e-12), (12.0, 1.08e-12), (13.0, 1.02e-12)], 8.0),  # upward alone
    ([(6.0, 0.97e-12), (12.0, 0.93e-12), (13.0, 0.99e-12)], 7.0),  # downward alone
])
@pytest.mark.parametrize("order", ["as driven", "reversed"])
def test_spread_takes_largest_excursion(driven, expected, order):
    if order == "reversed":
        driven = driven[::-1]
    assert spread_pct([("quiescent", 1.0e-12)] + driven) == pytest.approx(expected)


def test_spread_referred_to_quiescent():
    levels = [("quiescent", 1.0e-12), (6.0, 1.1e-12), (12.0, 0.9e-12)]
    assert spread_pct(levels) == pytest.approx(10.0)
    assert spread_pct(levels[::-1]) == pytest.approx(2 / 0.9 * 10)


@pytest.mark.parametrize("levels, message", [
    ([("quiescent", 1.0e-12)], "need the quiescent"),
    ([("quiescent", -1.0e-12), (6.0, -1.1e-12)], "probe direction"),
    ([("quiescent", 1.0e-12), (6.0, math.nan)], "non-finite"),
    ([("quiescent", 1.0e-12), (6.0,)], "pairs"),
    ([("quiescent", 1.0e-12), (6.0, "1.1 pF")], "pairs"),
])
def test_spread_garbled(levels, message):
    with pytest.raises(MeasurementError, match=message):
        spread_pct(levels)
