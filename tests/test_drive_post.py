import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from benches import gatecap_post
from benches.drive_post import (NODES, device_stress, interpolate, measure, step_files, stress_maximum,
                                through_p1db)
from kealin.compression import Compression, Step
from kealin.waveform import MeasurementError, dbm

BENCHES = Path(__file__).resolve().parents[1] / "benches"
FREQUENCY = 1.95e9
STEP = 10e-12
COUNT = 2000  # 39 periods
SETTLE = 30e-9
GAP = 100e-9


# DEVICE STRESS

def terminals(drain, gate, source):
    return {"d": np.array(drain), "g": np.array(gate), "s": np.array(source)}


def test_stress_from_each_terminal_pair():
    node = terminals(drain=[2.0, 3.1, 2.5], gate=[1.0, 0.4, 1.6], source=[0.2, 0.1, 0.3])
    stress = device_stress(node, {"M": ("d", "g", "s")})
    assert stress == pytest.approx({"vgs": 1.3, "vgd": 2.7, "vds": 3.0, "vdsub": 3.1})


def test_swapped_drain_and_source_read_otherwise():
    node = terminals(drain=[2.0, 3.1, 2.5], gate=[1.0, 0.4, 1.6], source=[0.2, 0.1, 0.3])
    stress = device_stress(node, {"M": ("s", "g", "d")})
    assert stress["vgs"] == pytest.approx(2.7)
    assert stress["vgd"] == pytest.approx(1.3)
    assert stress["vdsub"] == pytest.approx(0.3)


def test_stress_negative_swing_counts():
    node = terminals(drain=[0.5, 0.5], gate=[-1.8, 0.2], source=[0.0, 0.0])
    assert device_stress(node, {"M": ("d", "g", "s")})["vgs"] == pytest.approx(1.8)


@pytest.mark.parametrize("order", list(itertools.permutations(["hot_gate", "hot_drain", "quiet"])))
def test_stress_largest_over_devices(order):
    node = {
        "a": np.array([3.0]), "b": np.array([2.5]), "c": np.array([0.0]),
        "e": np.array([1.0]), "f": np.array([0.5]), "h": np.array([0.2]),
    }
    devices = {
        "hot_gate": ("e", "b", "c"),  # vgs 2.5
        "hot_drain": ("a", "h", "c"),  # vds 3.0, vgd 2.8
        "quiet": ("f", "h", "c"),
    }
    stress = device_stress(node, {name: devices[name] for name in order})
    assert stress == pytest.approx({"vgs": 2.5, "vgd": 2.8, "vds": 3.0, "vdsub": 3.0})


def stress(vgs, vgd, vds, vdsub):
    return {"vgs": vgs, "vgd": vgd, "vds": vds, "vdsub": vdsub}


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_stress_largest_over_steps(order):
    steps = [stress(1.0, 2.9, 2.0, 3.0), stress(2.2, 1.0, 2.5, 3.4), stress(1.5, 2.0, 3.3, 3.2)]
    assert stress_maximum(steps[index] for index in order) == pytest.approx(stress(2.2, 2.9, 3.3, 3.4))


def test_stress_garbled():
    with pytest.raises(MeasurementError, match="no drive step"):
        stress_maximum([])
    with pytest.raises(MeasurementError, match="non-finite"):
        stress_maximum([stress(1.0, 2.0, 3.0, 3.0), stress(math.nan, 2.0, 3.0, 3.0)])


# STEPS THROUGH P1DB

def steps_at(inputs, gain=17.0):
    return [(Step(level + gain, gain, 0.0), index) for index, level in enumerate(inputs)]


INPUTS = [-25.0, -12.0, -8.0, -4.0, -3.0, 0.0, 3.0]


@pytest.mark.parametrize("ip1db, expected", [
    (-3.5, [-25.0, -12.0, -8.0, -4.0, -3.0]),
    (-3.0, [-25.0, -12.0, -8.0, -4.0, -3.0, 0.0]),
    (-30.0, [-25.0]),
    (2.9, INPUTS),
])
def test_through_p1db(ip1db, expected):
    compression = Compression(ip1db + 16.0, ip1db, 17.0)
    picked = through_p1db(steps_at(INPUTS), compression)
    assert [step.input_dbm for step, _ in picked] == pytest.approx(expected)


@pytest.mark.parametrize("ip1db", [3.0, 4.0])
def test_no_step_past_p1db(ip1db):
    with pytest.raises(MeasurementError, match="no drive step above"):
        through_p1db(steps_at(INPUTS), Compression(ip1db + 16.0, ip1db, 17.0))


# INTERPOLATION

POINTS = [(6.5, 80.0), (4.0, 70.0), (9.0, 95.0)]


@pytest.mark.parametrize("x, expected", [(5.0, 74.0), (7.5, 86.0), (4.0, 70.0), (9.0, 95.0), (6.5, 80.0)])
def test_interpolate(x, expected):
    assert interpolate(POINTS, x) == pytest.approx(expected)


@pytest.mark.parametrize("x", [3.99, 9.01, -6.0])
def test_interpolate_outside(x):
    with pytest.raises(MeasurementError, match="outside the drive sweep"):
        interpolate(POINTS, x)


@pytest.mark.parametrize("points", [[(4.0, 70.0)], [], [(4.0, 70.0), (6.0, math.nan)]])
def test_interpolate_garbled(points):
    with pytest.raises(MeasurementError, match="need at least 2 finite"):
        interpolate(points, 4.0)


# STEP FILES

def write_step(folder, write_wrdata, index, early_amplitude, late_amplitude, late_drain=3.0,
               starts=(SETTLE, SETTLE + GAP), bench="drive"):
    for record, start, amplitude, drain in zip(("early", "late"), starts,
                                               (early_amplitude, late_amplitude), (2.0, late_drain)):
        time = start + np.arange(COUNT) * STEP
        carrier = np.cos(2 * np.pi * FREQUENCY * time)
        columns = {"time": time}
        columns.update({name: np.full(COUNT, 0.1) for name in NODES})
        columns["source"] = 0.2 * carrier
        columns["output"] = amplitude * carrier
        columns["out_drain"] = drain + amplitude * carrier
        write_wrdata(folder / f"{bench}_step_{index}_{record}.txt", columns)
    return folder / f"{bench}_step_{index}_early.txt", folder / f"{bench}_step_{index}_late.txt"


def test_step_read_from_late_record(tmp_path, write_wrdata):
    late_amplitude = 1.0 * 10 ** (0.03 / 20)
    step, node, stress, settling = measure(*write_step(tmp_path, write_wrdata, 0, 1.0, late_amplitude))
    assert step.output_dbm == pytest.approx(dbm(late_amplitude), abs=1e-6)
    assert step.gain_db == pytest.approx(dbm(late_amplitude) - dbm(0.1), abs=1e-6)
    assert settling == pytest.approx(0.03, abs=1e-6)
    assert node["time"][0] == pytest.approx(SETTLE + GAP)
    assert stress["vdsub"] == pytest.approx(3.0 + late_amplitude, abs=0.01)


@pytest.mark.parametrize("shift_db", [0.06, -0.06, 0.2])
def test_step_not_settled(tmp_path, write_wrdata, shift_db):
    paths = write_step(tmp_path, write_wrdata, 4, 1.0, 10 ** (shift_db / 20))
    with pytest.raises(MeasurementError, match=f"drive_step_4_late: not settled: tone level moved {abs(shift_db):.3f}"):
        measure(*paths)


def test_step_records_apart_by_other_than_100_ns(tmp_path, write_wrdata):
    paths = write_step(tmp_path, write_wrdata, 0, 1.0, 1.0, starts=(SETTLE, SETTLE + 80e-9))
    with pytest.raises(MeasurementError, match="need 100 ns"):
        measure(*paths)


def test_step_files_in_drive_order(tmp_path, write_wrdata):
    for index in range(12):
        write_step(tmp_path, write_wrdata, index, 1.0, 1.0)
    pairs = step_files(tmp_path)
    assert [late.name for _, late in pairs] == [f"drive_step_{index}_late.txt" for index in range(12)]
    assert all(early.name == late.name.replace("late", "early") for early, late in pairs)


def test_step_files_gatecap(tmp_path, write_wrdata):
    for index in range(3):
        write_step(tmp_path, write_wrdata, index, 1.0, 1.0, bench="gatecap")
    write_step(tmp_path, write_wrdata, 0, 1.0, 1.0, bench="drive")
    assert len(step_files(tmp_path, "gatecap")) == 3


@pytest.mark.parametrize("removed, message", [
    (["drive_step_1_late.txt"], "one of its two records"),
    (["drive_step_2_early.txt"], "one of its two records"),
    (["drive_step_1_early.txt", "drive_step_1_late.txt"], "without a gap"),
    ([f"drive_step_{index}_{record}.txt" for index in (2, 3) for record in ("early", "late")], "2 drive steps"),
])
def test_step_files_missing(tmp_path, write_wrdata, removed, message):
    for index in range(4):
        write_step(tmp_path, write_wrdata, index, 1.0, 1.0)
    for name in removed:
        (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match=message):
        step_files(tmp_path)


def test_step_file_empty(tmp_path, write_wrdata):
    early, late = write_step(tmp_path, write_wrdata, 0, 1.0, 1.0)
    late.write_text("")
    with pytest.raises(MeasurementError, match="empty file"):
        measure(early, late)


# DECK AND POST

def written_vectors(deck):
    lines = [line.split() for line in (BENCHES / deck).read_text().splitlines()]
    written = [line[2:] for line in lines if line[:1] == ["wrdata"]]
    assert len(written) == 1
    return written[0]


def test_deck_writes_what_the_post_reads():
    assert sorted(written_vectors("drive.sp")) == sorted(NODES)
    assert sorted(written_vectors("gatecap.sp")) == sorted(gatecap_post.NODES)
