import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from kealin.waveform import MeasurementError, dbm, phasor, read_wrdata, record

CASES = Path(__file__).parent / "cases"
STEP = 10e-12


def wrdata_text(columns, precision=8):
    names = list(columns)
    lines = ["".join(f" {name:<{precision + 7}}" for name in names)]
    for values in zip(*columns.values()):
        lines.append("".join(f"{value: .{precision}e} " for value in values))
    return "\n".join(lines) + "\n"


# READING

def test_read_gate_case():
    waves = read_wrdata(CASES / "wrdata_gate.txt")
    assert list(waves) == ["time", "v(gate)", "i(vprobe)"]
    assert waves["time"].shape == (12,)
    assert waves["time"][1] == pytest.approx(10e-12)
    assert waves["v(gate)"][0] == pytest.approx(0.9)
    assert waves["i(vprobe)"][-1] == pytest.approx(-1.17027196e-3)


@pytest.mark.parametrize("case, message", [
    ("wrdata_missing.txt", "no such file"),
    ("wrdata_empty.txt", "empty file"),
    ("wrdata_no_time.txt", "no time vector"),
    ("wrdata_short_row.txt", ":7: 2 fields, header names 3"),
    ("wrdata_text_field.txt", ":5: non-numeric field"),
    ("wrdata_nan.txt", ":10: non-finite value"),
    ("wrdata_one_row.txt", "1 data rows"),
    ("wrdata_time_backwards.txt", ":9: time does not increase"),
])
def test_read_rejects(case, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / case)


def test_default_precision_keeps_step_uniform(tmp_path):
    time = 250e-9 + np.arange(20000) * STEP
    path = tmp_path / "late.txt"
    path.write_text(wrdata_text({"time": time, "v(out)": np.cos(2e9 * time)}))
    waves = read_wrdata(path)
    cut, _ = record(waves["time"], waves["v(out)"], 250e-9, 5e6, 1)
    assert cut.size == 20000


# RECORDS

def test_record_cuts_whole_periods():
    time = np.arange(3000) * STEP
    values = np.sin(time)
    cut, cut_values = record(time, values, 5.004e-9, 1.95e9, 39)
    assert cut.size == 2000
    assert cut[0] == pytest.approx(5e-9)
    assert np.array_equal(cut_values, values[500:2500])


def test_record_truncated():
    time = np.arange(15000) * STEP
    with pytest.raises(MeasurementError, match="record truncated"):
        record(time, np.zeros_like(time), 50e-9, 5e6, 1)


def test_record_before_start():
    time = 1e-9 + np.arange(3000) * STEP
    with pytest.raises(MeasurementError, match="before the waveform"):
        record(time, np.zeros_like(time), 0.5e-9, 1.95e9, 39)


def test_record_not_uniform():
    time = np.arange(3000) * STEP
    time[1000:] += 0.1 * STEP
    with pytest.raises(MeasurementError, match="not uniform"):
        record(time, np.zeros_like(time), 0, 1.95e9, 39)


def test_record_step_not_dividing():
    time = np.arange(3000) * STEP
    with pytest.raises(MeasurementError, match="not a whole number"):
        record(time, np.zeros_like(time), 0, 1.95e9, 1)


# PHASORS

def test_phasor_amplitude_and_phase():
    time = 3e-9 + np.arange(2000) * STEP
    frequency = 1.95e9
    values = 0.3 + 0.25 * np.cos(2 * np.pi * frequency * time + 0.7) \
        + 0.1 * np.cos(2 * np.pi * 2 * frequency * time)
    value = phasor(time, values, frequency)
    assert abs(value) == pytest.approx(0.25, rel=1e-9)
    assert cmath.phase(value) == pytest.approx(0.7, abs=1e-9)


def test_phasor_sine_lags_cosine():
    time = np.arange(2000) * STEP
    value = phasor(time, np.sin(2 * np.pi * 1.95e9 * time), 1.95e9)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-90, abs=1e-6)


def test_phasor_incoherent():
    time = np.arange(1990) * STEP
    with pytest.raises(MeasurementError, match="incoherent or truncated record"):
        phasor(time, np.cos(2 * np.pi * 1.95e9 * time), 1.95e9)


def test_phasor_above_nyquist():
    time = np.arange(2000) * 200e-12
    with pytest.raises(MeasurementError, match="Nyquist"):
        phasor(time, np.zeros_like(time), 2.5e9)


def test_dbm():
    assert dbm(1.0) == pytest.approx(10.0)
    assert dbm(math.sqrt(0.1)) == pytest.approx(0.0)
    assert dbm(1.0, ohms=100) == pytest.approx(10 * math.log10(5))
    with pytest.raises(MeasurementError):
        dbm(0.0)
