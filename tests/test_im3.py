import math

import numpy as np
import pytest

from kealin.im3 import two_tone
from kealin.waveform import MeasurementError, dbm, read_wrdata, record

LOWER = 1945e6
UPPER = 1955e6
STEP = 10e-12
SETTLE = 50e-9
LENGTH = 200e-9


def run_time(length=SETTLE + LENGTH):
    return np.arange(round(length / STEP) + 1) * STEP


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def settled(time, vout):
    return record(time, vout, SETTLE, LOWER, 389)


def cubic(time, a1, a3, amplitude):
    x = tone(time, LOWER, amplitude, 0.3) + tone(time, UPPER, amplitude, -1.1)
    return a1 * x + a3 * x ** 3


def textbook_im3_dbc(a1, a3, amplitude):
    return 20 * math.log10(abs(0.75 * a3 * amplitude ** 3)
                           / abs(a1 * amplitude + 2.25 * a3 * amplitude ** 3))


# KNOWN ANSWER

@pytest.mark.parametrize("a3", [-80.0, 80.0])
def test_cubic_known_answer(a3):
    a1, amplitude = 10.0, 0.05
    time = run_time()
    result = two_tone(*settled(time, cubic(time, a1, a3, amplitude)), LOWER, UPPER)
    expected = textbook_im3_dbc(a1, a3, amplitude)
    tone_dbm = dbm(a1 * amplitude + 2.25 * a3 * amplitude ** 3)

    assert result.lower_dbc == pytest.approx(expected, abs=0.1)
    assert result.upper_dbc == pytest.approx(expected, abs=0.1)
    assert result.im3_dbc == pytest.approx(expected, abs=0.1)
    assert result.lower_tone_dbm == pytest.approx(tone_dbm, abs=0.1)
    assert result.upper_tone_dbm == pytest.approx(tone_dbm, abs=0.1)
    assert result.total_dbm == pytest.approx(tone_dbm + 10 * math.log10(2), abs=0.1)


def test_cubic_sign_matters():
    time = run_time()
    compressive = two_tone(*settled(time, cubic(time, 10.0, -80.0, 0.05)), LOWER, UPPER)
    expansive = two_tone(*settled(time, cubic(time, 10.0, 80.0, 0.05)), LOWER, UPPER)
    assert compressive.im3_dbc - expansive.im3_dbc == pytest.approx(
        textbook_im3_dbc(10.0, -80.0, 0.05) - textbook_im3_dbc(10.0, 80.0, 0.05), abs=0.05)
    assert compressive.im3_dbc - expansive.im3_dbc > 0.5


def test_from_wrdata_file(tmp_path):
    time = run_time()
    vout = cubic(time, 10.0, -80.0, 0.05)
    lines = [" time            v(out)         "]
    lines += [f"{t: .8e} {v: .8e} " for t, v in zip(time, vout)]
    path = tmp_path / "two_tone.txt"
    path.write_text("\n".join(lines) + "\n")

    waves = read_wrdata(path)
    result = two_tone(*settled(waves["time"], waves["v(out)"]), LOWER, UPPER)
    assert result.im3_dbc == pytest.approx(textbook_im3_dbc(10.0, -80.0, 0.05), abs=0.1)


# TONE ORDER AND ASYMMETRY

def injected(lower_product, upper_product):
    time = run_time()
    vout = (tone(time, LOWER, 0.5, 0.2) + tone(time, UPPER, 0.25, 1.3)
            + tone(time, 2 * LOWER - UPPER, lower_product, -0.4)
            + tone(time, 2 * UPPER - LOWER, upper_product, 2.0))
    return settled(time, vout)


@pytest.mark.parametrize("lower_product, upper_product", [(5e-3, 4e-3), (8e-3, 1e-3)])
@pytest.mark.parametrize("tones", [(LOWER, UPPER), (UPPER, LOWER)])
def test_worse_side_picked(lower_product, upper_product, tones):
    result = two_tone(*injected(lower_product, upper_product), *tones)
    lower_dbc = 20 * math.log10(lower_product / 0.5)
    upper_dbc = 20 * math.log10(upper_product / 0.25)

    assert result.lower_tone_dbm == pytest.approx(dbm(0.5), abs=0.01)
    assert result.upper_tone_dbm == pytest.approx(dbm(0.25), abs=0.01)
    assert result.lower_dbc == pytest.approx(lower_dbc, abs=0.01)
    assert result.upper_dbc == pytest.approx(upper_dbc, abs=0.01)
    assert result.im3_dbc == pytest.approx(max(lower_dbc, upper_dbc), abs=0.01)


def test_tone_order_gives_same_result():
    time, vout = injected(5e-3, 2e-3)
    assert two_tone(time, vout, LOWER, UPPER) == two_tone(time, vout, UPPER, LOWER)


# BAD RECORDS

def test_truncated_record():
    time = run_time(SETTLE + 150e-9)
    vout = cubic(time, 10.0, -80.0, 0.05)
    with pytest.raises(MeasurementError, match="record truncated"):
        settled(time, vout)
    with pytest.raises(MeasurementError, match="incoherent or truncated record"):
        two_tone(time[-15000:], vout[-15000:], LOWER, UPPER)


def test_incoherent_record():
    time, vout = settled(run_time(), cubic(run_time(), 10.0, -80.0, 0.05))
    with pytest.raises(MeasurementError, match="incoherent or truncated record"):
        two_tone(time, vout, 1945.3e6, UPPER)
    with pytest.raises(MeasurementError, match="incoherent or truncated record"):
        two_tone(time[:19900], vout[:19900], LOWER, UPPER)


def test_equal_tones():
    time, vout = injected(5e-3, 4e-3)
    with pytest.raises(MeasurementError, match="tones are equal"):
        two_tone(time, vout, LOWER, LOWER)


def test_product_at_zero_hertz():
    time = np.arange(2000) * STEP
    with pytest.raises(MeasurementError, match="at or below 0 Hz"):
        two_tone(time, tone(time, 1e9, 1.0), 1e9, 2e9)
