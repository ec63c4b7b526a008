import math

import numpy as np
import pytest

from benches.gatecap_post import measure
from kealin.waveform import MeasurementError, dbm

FREQUENCY = 1.95e9
STEP = 10e-12
COUNT = 2000  # 39 periods
SETTLE = 30e-9
GAP = 100e-9


def write_step(folder, write_wrdata, early, late, starts=(SETTLE, SETTLE + GAP)):
    # each record: output amplitude, gate amplitude, M1 and M3 capacitance
    omega = 2 * math.pi * FREQUENCY
    paths = []
    for record, start, (output, gate, nmos, comp) in zip(("early", "late"), starts, (early, late)):
        time = start + np.arange(COUNT) * STEP
        slope = -gate * omega * np.sin(omega * time + 0.3)
        columns = {
            "time": time,
            "source": 0.2 * np.cos(omega * time),
            "output": output * np.cos(omega * time - 1.0),
            "gate": 0.8 + gate * np.cos(omega * time + 0.3),
            "m1_current": nmos * slope,
            "comp_current": comp * slope,
        }
        paths.append(write_wrdata(folder / f"gatecap_step_0_{record}.txt", columns))
    return paths


def test_capacitance_from_late_record(tmp_path, write_wrdata):
    paths = write_step(tmp_path, write_wrdata, (1.0, 0.3, 1.5e-12, 0.6e-12), (1.002, 0.301, 1.4e-12, 0.8e-12))
    step, total, nmos, settling, late_start = measure(*paths)
    assert total == pytest.approx(2.2e-12, rel=1e-4)
    assert nmos == pytest.approx(1.4e-12, rel=1e-4)
    assert step.output_dbm == pytest.approx(dbm(1.002), abs=1e-6)
    assert settling == pytest.approx(20 * math.log10(0.301 / 0.3), abs=1e-6)
    assert late_start == pytest.approx(SETTLE + GAP)


@pytest.mark.parametrize("early, late", [
    ((1.0, 0.3, 1.5e-12, 0.6e-12), (1.0 * 10 ** (0.06 / 20), 0.3, 1.5e-12, 0.6e-12)),
    ((1.0, 0.3, 1.5e-12, 0.6e-12), (1.0, 0.3 * 10 ** (-0.06 / 20), 1.5e-12, 0.6e-12)),
    ((1.0, 0.3 * 10 ** (0.06 / 20), 1.5e-12, 0.6e-12), (1.0, 0.3, 1.5e-12, 0.6e-12)),
], ids=["output", "gate", "gate falling"])
def test_tone_not_settled(tmp_path, write_wrdata, early, late):
    paths = write_step(tmp_path, write_wrdata, early, late)
    with pytest.raises(MeasurementError, match="gatecap_step_0_late: not settled: tone level moved 0.060"):
        measure(*paths)


def test_records_apart_by_other_than_100_ns(tmp_path, write_wrdata):
    record = (1.0, 0.3, 1.5e-12, 0.6e-12)
    paths = write_step(tmp_path, write_wrdata, record, record, starts=(SETTLE, SETTLE + 120e-9))
    with pytest.raises(MeasurementError, match="need 100 ns"):
        measure(*paths)
