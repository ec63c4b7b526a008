import math

import numpy as np
import pytest

from benches.im3_post import at_target, runs
from kealin.im3 import TwoTone
from kealin.waveform import MeasurementError

LOWER = 1945e6
UPPER = 1955e6
STEP = 10e-12
COUNT = 20000  # 200 ns
SETTLE = 50e-9
GAP = 100e-9


def result(total_dbm, im3_dbc):
    tone = total_dbm - 10 * math.log10(2)
    return TwoTone(tone, tone, tone + im3_dbc, tone + im3_dbc, total_dbm, im3_dbc, im3_dbc, im3_dbc)


# IM3 AT THE TARGET

@pytest.mark.parametrize("points, target, expected", [
    ([(-0.4, -40.0), (0.6, -38.0)], 0, -39.2),
    ([(0.6, -38.0), (-0.4, -40.0)], 0, -39.2),
    ([(2.8, -37.0), (3.0, -36.5)], 3, -36.5),
    ([(2.8, -37.0), (3.4, -36.0), (3.0, -36.5)], 3.2, -36.25),
])
def test_interpolated_between_runs(points, target, expected):
    assert at_target([result(*point) for point in points], target) == pytest.approx(expected)


@pytest.mark.parametrize("points, target, expected", [
    ([(0.1, -40.0), (0.3, -39.0)], 0, -40.5),
    ([(0.3, -39.0), (0.1, -40.0)], 0, -40.5),
    ([(5.4, -35.0), (5.7, -34.4)], 6, -33.8),
    ([(0.5, -40.0), (1.0, -39.0)], 0, -41.0),
    ([(5.0, -35.0), (5.5, -34.0)], 6, -33.0),
    ([(5.0, -35.0), (5.2, -34.8), (5.5, -34.0)], 6, -34.0 + 0.5 * 0.8 / 0.3),
])
def test_extrapolated_within_reach(points, target, expected):
    assert at_target([result(*point) for point in points], target) == pytest.approx(expected)


@pytest.mark.parametrize("points, target", [
    ([(0.6, -40.0), (1.0, -39.0)], 0),
    ([(5.0, -35.0), (5.4, -34.0)], 6),
    ([(-2.0, -42.0), (-1.0, -41.0)], 3),
])
def test_beyond_reach_fails(points, target):
    with pytest.raises(MeasurementError, match="runs reached"):
        at_target([result(*point) for point in points], target)


@pytest.mark.parametrize("points", [
    [(0.2, -40.0), (0.2, -39.0)],
    [(0.2, -40.0)],
    [],
    [(0.2, -40.0), (0.2, -39.0), (0.4, -38.0)],
])
def test_runs_at_one_drive_fail(points):
    with pytest.raises(MeasurementError, match="each at its own drive"):
        at_target([result(*point) for point in points], 0)


# RUN FILES

def write_run(folder, write_wrdata, name, tone, early_product, late_product):
    for record, start, product in (("early", SETTLE, early_product), ("late", SETTLE + GAP, late_product)):
        time = start + np.arange(COUNT) * STEP
        vout = sum(amplitude * np.cos(2 * np.pi * frequency * time)
                   for frequency, amplitude in ((LOWER, tone), (UPPER, tone),
                                                (2 * LOWER - UPPER, product), (2 * UPPER - LOWER, product)))
        write_wrdata(folder / f"{name}_{record}.txt", {"time": time, "output": vout})


def dbc(product, tone):
    return 20 * math.log10(product / tone)


def test_runs_read_from_late_records(tmp_path, write_wrdata, capsys):
    write_run(tmp_path, write_wrdata, "im3_run_0_target_0", 0.2, 2e-3, 2e-3 * 10 ** (0.2 / 20))
    write_run(tmp_path, write_wrdata, "im3_run_1_target_0", 0.21, 2.2e-3, 2.2e-3)
    write_run(tmp_path, write_wrdata, "im3_run_2_target_3", 0.28, 4e-3, 4e-3 * 10 ** (-0.1 / 20))
    found, tone, im3 = runs(tmp_path)

    assert sorted(found) == [0, 3]
    assert sorted(run.im3_dbc for run in found[0]) == pytest.approx(sorted([
        dbc(2e-3, 0.2) + 0.2, dbc(2.2e-3, 0.21)]), abs=1e-6)
    assert found[3][0].im3_dbc == pytest.approx(dbc(4e-3, 0.28) - 0.1, abs=1e-6)
    assert tone < 1e-6
    assert im3 == pytest.approx(0.2, abs=1e-6)
    assert "# largest differences between the records at 50 and 150 ns" in capsys.readouterr().out


@pytest.mark.parametrize("shift_db", [0.35, -0.35])
def test_run_not_settled(tmp_path, write_wrdata, shift_db):
    write_run(tmp_path, write_wrdata, "im3_run_0_target_0", 0.2, 2e-3, 2e-3)
    write_run(tmp_path, write_wrdata, "im3_run_1_target_0", 0.2, 2e-3, 2e-3 * 10 ** (shift_db / 20))
    with pytest.raises(MeasurementError, match="im3_run_1_target_0_late: not settled: IM3 moved 0.350"):
        runs(tmp_path)


def test_run_missing_late_record(tmp_path, write_wrdata):
    write_run(tmp_path, write_wrdata, "im3_run_0_target_0", 0.2, 2e-3, 2e-3)
    (tmp_path / "im3_run_0_target_0_late.txt").unlink()
    with pytest.raises(MeasurementError, match="one of its two records"):
        runs(tmp_path)


def test_no_runs(tmp_path):
    with pytest.raises(MeasurementError, match="no two-tone run"):
        runs(tmp_path)
