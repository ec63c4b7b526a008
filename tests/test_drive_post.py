import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches.drive_post import (DEVICES, GROUND, NODES, STRESS, Peak, device_stress, enable_fall, fall_drive, gate_capacitance,
                                highest, interpolate, measure, replica_drift, step_files, stress_maximum, terminal_peak,
                                through_p1db)
from kealin.compression import Compression, Step
from kealin.waveform import MeasurementError, dbm

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FREQUENCY = 1.95e9
STEP = 10e-12
COUNT = 2000  # 39 periods
SETTLE = 30e-9
GAP = 100e-9


# DEVICE STRESS

def terminals(drain, gate, source):
    return {"d": np.array(drain), "g": np.array(gate), "s": np.array(source)}


def volts(stress):
    return {name: peak.volts for name, peak in stress.items()}


def test_stress_from_each_terminal_pair():
    node = terminals(drain=[2.0, 3.1, 2.5], gate=[1.0, 0.4, 1.6], source=[0.2, 0.1, 0.3])
    stress = device_stress(node, {"M": ("d", "g", "s")})
    assert volts(stress) == pytest.approx({"vgs": 1.3, "vgd": 2.7, "vds": 3.0, "vdsub": 3.1})
    assert {peak.device for peak in stress.values()} == {"M"}


def test_swapped_drain_and_source_read_otherwise():
    node = terminals(drain=[2.0, 3.1, 2.5], gate=[1.0, 0.4, 1.6], source=[0.2, 0.1, 0.3])
    stress = device_stress(node, {"M": ("s", "g", "d")})
    assert stress["vgs"].volts == pytest.approx(2.7)
    assert stress["vgd"].volts == pytest.approx(1.3)
    assert stress["vdsub"].volts == pytest.approx(0.3)


def test_stress_negative_swing_counts():
    node = terminals(drain=[0.5, 0.5], gate=[-1.8, 0.2], source=[0.0, 0.0])
    assert device_stress(node, {"M": ("d", "g", "s")})["vgs"].volts == pytest.approx(1.8)


def test_stress_pmos_reads_positive():
    # MPGATE_OFF off, then pulling pgate up
    node = {"bias_pgate": np.array([2.3, 3.2]), "bias_en_pg": np.array([3.3, 2.5]), "supply": np.array([3.3, 3.3])}
    stress = device_stress(node, {"MPGATE_OFF": DEVICES["MPGATE_OFF"]})
    assert volts(stress) == pytest.approx({"vgs": 0.8, "vgd": 1.0, "vds": 1.0, "vdsub": 3.2})


def test_stress_pmos_below_its_well():
    node = {"vpc": np.array([1.4, 1.6]), "bias_gv": np.array([0.8, 0.5])}
    stress = device_stress(node, {"MVPC": DEVICES["MVPC"]})
    assert volts(stress) == pytest.approx({"vgs": 1.1, "vgd": 0.8, "vds": 1.6, "vdsub": 0.0})


def test_stress_ground_terminal():
    node = {"bias_foot": np.array([0.1, 1.2]), "bias_en_d": np.array([2.7, 0.0])}
    stress = device_stress(node, {"MFOOT": DEVICES["MFOOT"]})
    assert volts(stress) == pytest.approx({"vgs": 2.7, "vgd": 2.6, "vds": 1.2, "vdsub": 1.2})


@pytest.mark.parametrize("missing", ["d", "g", "s"])
def test_stress_missing_column(missing):
    node = terminals(drain=[2.0], gate=[1.0], source=[0.2])
    del node[missing]
    devices = {"M0": ("d", "g", "s"), "MLATE": ("d", "g", "s")}
    with pytest.raises(MeasurementError, match=f"M0: the record has no column {missing}"):
        device_stress(node, devices)


def test_stress_every_table_column_needed():
    node = {name: np.zeros(2) for name in NODES}
    del node["bias_gv"]
    with pytest.raises(MeasurementError, match="MVPC: the record has no column bias_gv"):
        device_stress(node)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_stress_non_finite_column(value):
    node = terminals(drain=[2.0, 2.1], gate=[1.0, value], source=[0.2, 0.2])
    with pytest.raises(MeasurementError, match="M: column g is empty or not finite"):
        device_stress(node, {"M": ("d", "g", "s")})


def test_stress_empty():
    node = terminals(drain=[], gate=[], source=[])
    with pytest.raises(MeasurementError, match="empty or not finite"):
        device_stress(node, {"M": ("d", "g", "s")})
    with pytest.raises(MeasurementError, match="no device"):
        device_stress(node, {})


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
    assert stress == {"vgs": Peak(pytest.approx(2.5), "hot_gate"), "vgd": Peak(pytest.approx(2.8), "hot_drain"),
                      "vds": Peak(pytest.approx(3.0), "hot_drain"), "vdsub": Peak(pytest.approx(3.0), "hot_drain")}


HOT_TERMINAL = {  # terminal raised, its waveform, and the stress it gives
    "vgs": (1, [0.6, 3.0], 3.0),
    "vgd": (1, [-2.9, 0.5], 3.9),
    "vds": (2, [-2.5, 0.0], 3.5),
    "vdsub": (0, [1.0, 3.4], 3.4),
}


@pytest.mark.parametrize("position", [0, 1, len(DEVICES) // 2, len(DEVICES) - 1])
@pytest.mark.parametrize("kind", STRESS)
def test_stress_worst_anywhere_in_table(position, kind):
    # as many devices as the table, each on its own columns, quiet at 1.2 V at most
    devices = {f"D{index}": (f"d{index}", f"g{index}", f"s{index}") for index in range(len(DEVICES))}
    node = {}
    for drain, gate, source in devices.values():
        node.update({drain: np.array([1.0, 1.2]), gate: np.array([0.6, 0.5]), source: np.array([0.1, 0.0])})
    terminal, waveform, expected = HOT_TERMINAL[kind]
    node[devices[f"D{position}"][terminal]] = np.array(waveform)
    assert device_stress(node, devices)[kind] == Peak(pytest.approx(expected), f"D{position}")


def stress(vgs, vgd, vds, vdsub):
    return {"vgs": Peak(vgs, "MA"), "vgd": Peak(vgd, "MB"), "vds": Peak(vds, "MC"), "vdsub": Peak(vdsub, "MD")}


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_stress_largest_over_steps(order):
    steps = [stress(1.0, 2.9, 2.0, 3.0), stress(2.2, 1.0, 2.5, 3.4), stress(1.5, 2.0, 3.3, 3.2)]
    worst = stress_maximum((f"step {index}", steps[index]) for index in order)
    assert worst == {"vgs": Peak(2.2, "MA", "step 1"), "vgd": Peak(2.9, "MB", "step 0"),
                     "vds": Peak(3.3, "MC", "step 2"), "vdsub": Peak(3.4, "MD", "step 1")}


def test_stress_garbled():
    with pytest.raises(MeasurementError, match="no drive step"):
        stress_maximum([])
    with pytest.raises(MeasurementError, match="step 1: non-finite or missing device stress vgs"):
        stress_maximum([("step 0", stress(1.0, 2.0, 3.0, 3.0)), ("step 1", stress(math.nan, 2.0, 3.0, 3.0))])
    partial = stress(1.0, 2.0, 3.0, 3.0)
    del partial["vds"]
    with pytest.raises(MeasurementError, match="step 0: non-finite or missing device stress vds"):
        stress_maximum([("step 0", partial)])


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


# GATE CAPACITANCE

def gate_record(gate, nmos, comp, phase=0.3):
    omega = 2 * math.pi * FREQUENCY
    time = SETTLE + np.arange(COUNT) * STEP
    slope = -gate * omega * np.sin(omega * time + phase)
    return {"time": time, "gate": 0.8 + gate * np.cos(omega * time + phase),
            "m1_current": nmos * slope, "comp_current": comp * slope}


@pytest.mark.parametrize("nmos, comp", [(1.5e-12, 0.6e-12), (0.6e-12, 1.5e-12)])
def test_gate_capacitance_each_device(nmos, comp):
    total, alone = gate_capacitance(gate_record(0.3, nmos, comp))
    assert total == pytest.approx(nmos + comp, rel=1e-4)
    assert alone == pytest.approx(nmos, rel=1e-4)


def test_gate_capacitance_reversed_probe_reads_negative():
    total, alone = gate_capacitance(gate_record(0.3, -1.5e-12, -0.6e-12))
    assert total == pytest.approx(-2.1e-12, rel=1e-4)
    assert alone < 0


def test_gate_capacitance_no_gate_swing():
    with pytest.raises(MeasurementError, match="no gate voltage"):
        gate_capacitance(gate_record(0.0, 1.5e-12, 0.6e-12))


@pytest.mark.parametrize("missing", ["gate", "m1_current", "comp_current"])
def test_gate_capacitance_missing_column(missing):
    record = gate_record(0.3, 1.5e-12, 0.6e-12)
    del record[missing]
    with pytest.raises(KeyError):
        gate_capacitance(record)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_highest_devices_over_steps(order):
    steps = [{"MA": {"vds": 2.0}, "MB": {"vds": 3.1}, "MC": {"vds": 0.5}},
             {"MA": {"vds": 3.2}, "MB": {"vds": 1.0}, "MC": {"vds": 0.4}}]
    assert highest([steps[index] for index in order], "vds", 2) == [("MA", 3.2), ("MB", 3.1)]


# EN FALLING

def peaks(**devices):
    # device=(vgs, vgd, vds)
    return {device: dict(zip(("vgs", "vgd", "vds", "vdsub"), (*values, 0.0))) for device, values in devices.items()}


def test_terminal_peak_names_device_and_terminal_pair():
    assert terminal_peak(peaks(MA=(1.0, 2.9, 2.0), MB=(3.1, 0.5, 0.4))) == Peak(3.1, "MB vgs")
    assert terminal_peak(peaks(MA=(1.0, 2.9, 3.2), MB=(3.1, 0.5, 0.4))) == Peak(3.2, "MA vds")


def test_terminal_peak_leaves_drain_to_substrate_out():
    record = peaks(MA=(1.0, 1.0, 1.0))
    record["MA"]["vdsub"] = 5.0
    assert terminal_peak(record).volts == 1.0


OFF = peaks(MA=(1.0, 2.1, 2.0), MB=(0.2, 3.05, 3.0))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_enable_edge_largest_anywhere(order):
    edge = [(peaks(MA=(1.0, 1.0, 1.0), MB=(1.0, 1.0, 1.0)), peaks(MA=(3.45, 1.0, 1.0), MB=(1.0, 1.0, 1.0))),
            (peaks(MA=(1.0, 1.0, 1.0), MB=(1.0, 3.5, 1.0)), peaks(MA=(1.0, 1.0, 1.0), MB=(1.0, 1.0, 1.0)))]
    result_edge, off, change = enable_fall([edge[index] for index in order] + [(OFF, OFF)])
    assert result_edge == Peak(3.5, "MB vgd")
    assert off == Peak(3.05, "MB vgd")
    assert change == 0.0


def test_enable_edge_counts_the_off_records():
    edge, off, _ = enable_fall([(OFF, OFF), (OFF, peaks(MA=(1.0, 2.1, 2.0), MB=(0.2, 3.06, 3.0)))])
    assert edge == Peak(3.06, "MB vgd")
    assert off == Peak(3.06, "MB vgd")


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_enable_off_not_settled(shift):
    late = peaks(MA=(1.0, 2.1, 2.0 + shift), MB=(0.2, 3.05, 3.0))
    with pytest.raises(MeasurementError, match="off state not settled: a device peak moved 0.030 V"):
        enable_fall([(OFF, OFF), (OFF, late)])


def test_enable_off_small_change_settles():
    late = peaks(MA=(1.0, 2.1, 2.01), MB=(0.2, 3.05, 3.0))
    _, _, change = enable_fall([(OFF, OFF), (OFF, late)])
    assert change == pytest.approx(0.01)


@pytest.mark.parametrize("level, p1db", [(-3.0, -4.5), (-4.5, -4.5), (-4.52, -4.5)])
def test_fall_drive_at_or_past_p1db(level, p1db):
    assert fall_drive(level, p1db) == level


@pytest.mark.parametrize("level, p1db", [(-5.0, -4.5), (-3.0, 3.0), (float("nan"), -4.5)])
def test_fall_drive_below_p1db(level, p1db):
    with pytest.raises(MeasurementError, match="below the P1dB drive"):
        fall_drive(level, p1db)


def test_enable_needs_edge_and_off():
    with pytest.raises(MeasurementError, match="1 en-fall record pairs"):
        enable_fall([(OFF, OFF)])


def test_enable_off_records_with_other_devices():
    with pytest.raises(MeasurementError, match="different devices"):
        enable_fall([(OFF, OFF), (OFF, peaks(MA=(1.0, 2.1, 2.0)))])


# REPLICA CURRENT

REPLICA = [(-25.0, 160e-6), (-12.0, 161e-6), (-5.0, 164e-6), (0.0, 170e-6)]


@pytest.mark.parametrize("order", [REPLICA, REPLICA[::-1], [REPLICA[2], REPLICA[0], REPLICA[3], REPLICA[1]]])
def test_replica_drift_at_p1db(order):
    small, at_p1db, change = replica_drift(order, -2.5)
    assert small == pytest.approx(160e-6)
    assert at_p1db == pytest.approx(167e-6)
    assert change == pytest.approx(4.375)


def test_replica_drift_falling_current_reads_negative():
    small, at_p1db, change = replica_drift([(-25.0, 160e-6), (0.0, 120e-6)], 0.0)
    assert change == pytest.approx(-25.0)


@pytest.mark.parametrize("points, p1db, message", [
    ([(-25.0, 160e-6)], -2.5, "need at least 2"),
    ([(-25.0, -160e-6), (0.0, -170e-6)], -2.5, "need a positive one"),
    ([(-25.0, 0.0), (0.0, 170e-6)], -2.5, "need a positive one"),
    (REPLICA, 1.0, "outside the drive sweep"),
    ([(-25.0, 160e-6), (0.0, float("nan"))], -2.5, "finite"),
])
def test_replica_drift_garbled(points, p1db, message):
    with pytest.raises(MeasurementError, match=message):
        replica_drift(points, p1db)


def test_deck_probes_the_merged_replica():
    # the name layout/merge_fingers.py gives M1R's fingers
    import sys
    sys.path.insert(0, str(ROOT / "layout"))
    from merge_fingers import merge
    fingers = "".join(f"X{index} rep_mid rep_g vss vss sg13_hv_nmos w=5u l=0.45u as=0.95p ad=0.95p\n"
                      for index in range(3))
    text, _, _, _ = merge(f".subckt kealin_out rep_g rep_mid vss\n{fingers}.ends kealin_out\n")
    name = next(line.split()[0] for line in text.splitlines() if line.startswith("Xm"))
    probes = re.findall(r"@n\.xdut\.xout\.(\w+)\.nsg13_hv_nmos\[ids\]", (BENCHES / "drive.sp").read_text())
    assert probes and set(probes) == {name.lower()}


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
    assert stress["vdsub"].volts == pytest.approx(3.0 + late_amplitude, abs=0.01)
    assert stress["vdsub"].device == "M2"


@pytest.mark.parametrize("column", ["rep_drain", "supply", "replica", "replica_current"])
def test_step_record_without_a_device_column(tmp_path, write_wrdata, column):
    early, late = write_step(tmp_path, write_wrdata, 0, 1.0, 1.0)
    for path in (early, late):
        header, *rows = path.read_text().splitlines()
        names = header.split()
        keep = [index for index, name in enumerate(names) if name != column]
        lines = [" ".join(names[index] for index in keep)]
        lines += [" ".join(row.split()[index] for index in keep) for row in rows]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=f"no vector {column}"):
        measure(early, late)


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


def test_step_files_other_bench(tmp_path, write_wrdata):
    for index in range(3):
        write_step(tmp_path, write_wrdata, index, 1.0, 1.0, bench="enable")
    write_step(tmp_path, write_wrdata, 0, 1.0, 1.0, bench="drive")
    assert len(step_files(tmp_path, "enable")) == 3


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


RECORD_LET = re.compile(r"let (\w+) = -?(\w\([\w.]+\)|@[\w.]+\[\w+\])\[\$first,\$last\]")


def recorded_vectors(deck):
    return dict(RECORD_LET.findall((BENCHES / deck).read_text()))


def test_deck_saves_exactly_what_it_records():
    lines = [line.split() for line in (BENCHES / "drive.sp").read_text().splitlines()]
    saved = [word for line in lines if line[:1] == ["save"] for word in line[1:]]
    recorded = recorded_vectors("drive.sp")
    assert len(saved) == len(set(saved))
    assert set(saved) == set(recorded.values())
    assert set(recorded) == set(NODES)


# TABLE AGAINST THE NETLISTS

LEAVES = {
    "kealin_pre": ("xdut", "xpre"),
    "kealin_out": ("xdut", "xout"),
    "kealin_bias": ("xdut", "xbias"),
}


def spice_lines(path):
    assert path.is_file(), f"{path} is missing, run make netlists"
    lines = []
    control = False
    for line in path.read_text().lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control:
            continue
        elif words[0].startswith("+"):
            lines[-1] += [words[0][1:], *words[1:]] if words[0] != "+" else words[1:]
        else:
            lines.append(words)
    return lines


def circuits(paths):
    # ports and instances of every subcircuit, the deck's own instances under ""
    cells = {"": ([], {})}
    owner = ""
    for path in paths:
        for words in spice_lines(path):
            if words[0] == ".subckt":
                owner = words[1]
                cells[owner] = (words[2:], {})
            elif words[0] == ".ends":
                owner = ""
            elif words[0].startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                cells[owner][1][words[0]] = (nets[:-1], nets[-1])
    return cells


def deck_node(cells, path, net):
    # walk a leaf net up the instance path to its name as the deck sees it
    chain = []
    owner = ""
    for instance in path:
        nets, cell = cells[owner][1][instance]
        chain.append((nets, cells[cell][0]))
        owner = cell
    for depth in reversed(range(len(path))):
        nets, ports = chain[depth]
        if net not in ports:
            return ".".join([*path[:depth + 1], net])
        net = nets[ports.index(net)]
    return net


def test_table_holds_every_hv_device_of_the_leaves():
    paths = [ROOT / "build" / f"{leaf}.spice" for leaf in LEAVES]
    cells = circuits([*paths, ROOT / "spice" / "kealin.spice", BENCHES / "drive.sp"])
    netlist = {}
    for leaf, path in LEAVES.items():
        assert cells[""][1]["xdut"][1] == "kealin_core"
        for instance, (nets, cell) in cells[leaf][1].items():
            if cell.startswith("sg13_hv_"):
                assert instance[1:] not in netlist, f"{instance} in two leaves"
                netlist[instance[1:]] = tuple(deck_node(cells, path, net) for net in nets[:3])
    assert len(netlist) > 50

    # deck vectors of each table entry, in the same terms
    recorded = {column: vector[2:-1] for column, vector in recorded_vectors("drive.sp").items()
                if vector.startswith("v(")}
    recorded[GROUND] = "0"

    # nets joined by a 0 V probe in the deck are one node
    for words in spice_lines(BENCHES / "drive.sp"):
        if words[0].startswith("vprobe") and words[3:] == ["0"]:
            netlist = {device: tuple(words[1] if net == words[2] else net for net in nets)
                       for device, nets in netlist.items()}
    table = {device.lower(): tuple(recorded[column] for column in terminals)
             for device, terminals in DEVICES.items()}
    assert len(table) == len(DEVICES)
    assert table == netlist
