import cmath
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kealin.im3 import TwoTone, two_tone
from kealin.settle import difference_db, paired_files, read_pair, settled_tones, settled_two_tone
from kealin.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
LOWER = 1945e6
UPPER = 1955e6
LOWER_PRODUCT = 2 * LOWER - UPPER
UPPER_PRODUCT = 2 * UPPER - LOWER
STEP = 10e-12
SETTLE = 50e-9
GAP = 100e-9
LENGTH = 200e-9  # 389 periods of the lower tone
TIME_CONSTANT = 100e-9

# amplitude and phase at the output
LINES = {
    LOWER: (0.5, 0.2),
    UPPER: (0.25, 1.3),
    LOWER_PRODUCT: (5e-3, -0.4),  # -40 dBc, the better side
    UPPER_PRODUCT: (4e-3, 2.0),  # -35.9 dBc
}


def run_time(length=SETTLE + GAP + LENGTH + 20e-9):
    return np.arange(round(length / STEP) + 1) * STEP


def relaxing(time, depth):
    return 1 - depth * np.exp(-time / TIME_CONSTANT)


def output(time, tones=0.0, lower_product=0.0, upper_product=0.0):
    depth = {LOWER: tones, UPPER: tones, LOWER_PRODUCT: lower_product, UPPER_PRODUCT: upper_product}
    return sum(relaxing(time, depth[frequency]) * amplitude * np.cos(2 * np.pi * frequency * time + phase)
               for frequency, (amplitude, phase) in LINES.items())


def write_run(folder, write_wrdata, vout, starts=(SETTLE, SETTLE + GAP), name="im3_run_0_target_0"):
    time = run_time()
    count = round(LENGTH / STEP)
    paths = []
    for record, start in zip(("early", "late"), starts):
        first = round(start / STEP)
        cut = slice(first, first + count)
        paths.append(write_wrdata(folder / f"{name}_{record}.txt", {"time": time[cut], "output": vout[cut]}))
    return paths


def measured(paths):
    early, late = read_pair(*paths, ("output",), LOWER, 389)
    return (two_tone(early["time"], early["output"], LOWER, UPPER),
            two_tone(late["time"], late["output"], LOWER, UPPER))


def relaxed_phasor(frequency, depth, start, offset=0.0):
    # Phasor over the record of amplitude * (1 - depth * exp(-t / tau)) * cos(w t + phase),
    # read offset rad/s away from w, from the integral of the exponential.
    amplitude, phase = LINES[frequency]
    s = -1 / TIME_CONSTANT + 1j * offset
    mean = (cmath.exp(s * (start + LENGTH)) - cmath.exp(s * start)) / (s * LENGTH)
    return amplitude * cmath.exp(1j * phase) * ((offset == 0) - depth * mean)


def expected_tone_shift_db(depth):
    spacing = 2 * math.pi * (UPPER - LOWER)

    def levels(start):
        lower = relaxed_phasor(LOWER, depth, start) + relaxed_phasor(UPPER, depth, start, spacing)
        upper = relaxed_phasor(UPPER, depth, start) + relaxed_phasor(LOWER, depth, start, -spacing)
        return np.abs([lower, upper])

    return 20 * np.log10(levels(SETTLE + GAP) / levels(SETTLE))


def expected_product_shift_db(frequency, depth):
    return 20 * math.log10(abs(relaxed_phasor(frequency, depth, SETTLE + GAP))
                           / abs(relaxed_phasor(frequency, depth, SETTLE)))


def levels(result):
    return ((result.lower_tone_dbm, result.upper_tone_dbm), (result.lower_dbc, result.upper_dbc))


# SETTLED RUNS

def test_settled_run_passes(tmp_path, write_wrdata):
    early, late = measured(write_run(tmp_path, write_wrdata, output(run_time())))
    settling = settled_two_tone(early, late)
    assert settling.tone_db < 1e-6
    assert settling.im3_db < 1e-6
    assert late.lower_dbc == pytest.approx(20 * math.log10(5e-3 / 0.5), abs=1e-3)
    assert late.upper_dbc == pytest.approx(20 * math.log10(4e-3 / 0.25), abs=1e-3)


def test_slight_relaxation_passes_with_its_size(tmp_path, write_wrdata):
    early, late = measured(write_run(tmp_path, write_wrdata, output(run_time(), tones=0.02)))
    expected = expected_tone_shift_db(0.02)
    assert np.max(np.abs(expected)) < 0.05
    assert settled_two_tone(early, late).tone_db == pytest.approx(np.max(np.abs(expected)), rel=0.01)


# RELAXING RUNS

@pytest.mark.parametrize("depth", [0.05, -0.05], ids=["rising", "falling"])
def test_relaxing_envelope_fails(tmp_path, write_wrdata, depth):
    early, late = measured(write_run(tmp_path, write_wrdata, output(run_time(), tones=depth)))
    (early_tones, _), (late_tones, _) = levels(early), levels(late)
    expected = expected_tone_shift_db(depth)
    assert np.subtract(late_tones, early_tones) == pytest.approx(expected, rel=0.01)
    assert np.min(np.abs(expected)) > 0.05
    with pytest.raises(MeasurementError, match="tone level moved"):
        settled_two_tone(early, late)


@pytest.mark.parametrize("depth", [0.3, -0.3], ids=["rising", "falling"])
@pytest.mark.parametrize("side", ["lower", "upper"])
def test_drifting_product_fails(tmp_path, write_wrdata, side, depth):
    drift = {f"{side}_product": depth}
    early, late = measured(write_run(tmp_path, write_wrdata, output(run_time(), **drift)))
    (early_tones, early_im3), (late_tones, late_im3) = levels(early), levels(late)
    frequency = LOWER_PRODUCT if side == "lower" else UPPER_PRODUCT
    expected = expected_product_shift_db(frequency, depth)
    moved, held = (0, 1) if side == "lower" else (1, 0)

    assert abs(expected) > 0.3
    assert late_im3[moved] - early_im3[moved] == pytest.approx(expected, rel=0.01)
    assert abs(late_im3[held] - early_im3[held]) < 0.05
    assert settled_tones(early_tones, late_tones) < 0.002
    with pytest.raises(MeasurementError, match="IM3 moved"):
        settled_two_tone(early, late)


# EITHER ORDER

def two_tone_result(lower_tone=10.0, upper_tone=10.0, lower_dbc=-40.0, upper_dbc=-36.0):
    return TwoTone(lower_tone, upper_tone, lower_tone + lower_dbc, upper_tone + upper_dbc,
                   10 * math.log10(10 ** (lower_tone / 10) + 10 ** (upper_tone / 10)),
                   lower_dbc, upper_dbc, max(lower_dbc, upper_dbc))


@pytest.mark.parametrize("first, second, expected", [
    ((10.0, 3.0), (10.04, 3.0), 0.04),
    ((10.0, 3.0), (10.0, 2.97), 0.03),
    ((10.0, 3.0), (9.99, 3.045), 0.045),
])
@pytest.mark.parametrize("order", ["as given", "swapped"])
def test_tone_within_tolerance_either_order(first, second, expected, order):
    early, late = (first, second) if order == "as given" else (second, first)
    assert settled_tones(early, late) == pytest.approx(expected)


@pytest.mark.parametrize("first, second, expected", [
    ((10.0, 3.0), (10.06, 3.0), 0.06),
    ((10.0, 3.0), (10.0, 2.9), 0.1),
    ((10.0, 3.0), (10.04, 2.94), 0.06),
])
@pytest.mark.parametrize("order", ["as given", "swapped"])
def test_tone_beyond_tolerance_either_order(first, second, expected, order):
    early, late = (first, second) if order == "as given" else (second, first)
    assert difference_db(early, late) == pytest.approx(expected)
    with pytest.raises(MeasurementError, match=f"tone level moved {expected:.3f} dB"):
        settled_tones(early, late)


@pytest.mark.parametrize("side", ["lower_dbc", "upper_dbc"])
@pytest.mark.parametrize("shift, passes", [(0.25, True), (-0.25, True), (0.35, False), (-0.35, False)])
@pytest.mark.parametrize("order", ["as given", "swapped"])
def test_im3_tolerance_either_order(side, shift, passes, order):
    first = two_tone_result()
    second = two_tone_result(**{side: getattr(first, side) + shift})
    early, late = (first, second) if order == "as given" else (second, first)
    if passes:
        settling = settled_two_tone(early, late)
        assert settling.im3_db == pytest.approx(abs(shift))
        assert settling.tone_db == 0
    else:
        with pytest.raises(MeasurementError, match="IM3 moved"):
            settled_two_tone(early, late)


def test_tolerance_edges():
    assert settled_tones([0.0], [0.0499]) == pytest.approx(0.0499)
    with pytest.raises(MeasurementError):
        settled_tones([0.0], [0.0501])
    assert settled_two_tone(two_tone_result(), two_tone_result(upper_dbc=-35.701)).im3_db == pytest.approx(0.299)
    with pytest.raises(MeasurementError):
        settled_two_tone(two_tone_result(), two_tone_result(upper_dbc=-35.699))


@pytest.mark.parametrize("early, late, message", [
    ([10.0, math.nan], [10.0, 3.0], "non-finite"),
    ([10.0, 3.0], [math.inf, 3.0], "non-finite"),
    ([10.0, 3.0], [10.0], "levels"),
    ([], [], "levels"),
    ([10.0, "3 dBm"], [10.0, 3.0], "numbers"),
])
def test_levels_garbled(early, late, message):
    with pytest.raises(MeasurementError, match=message):
        settled_tones(early, late)


# RECORD FILES

def test_pairs_found_by_run(tmp_path, write_wrdata):
    vout = output(run_time())
    write_run(tmp_path, write_wrdata, vout, name="im3_run_0_target_3")
    write_run(tmp_path, write_wrdata, vout, name="im3_run_1_target_3")
    pairs = paired_files(tmp_path, "im3_run_*_target_*")
    assert list(pairs) == ["im3_run_0_target_3", "im3_run_1_target_3"]
    assert pairs["im3_run_1_target_3"] == (tmp_path / "im3_run_1_target_3_early.txt",
                                           tmp_path / "im3_run_1_target_3_late.txt")


@pytest.mark.parametrize("record", ["early", "late"])
def test_missing_record(tmp_path, write_wrdata, record):
    write_run(tmp_path, write_wrdata, output(run_time()))
    (tmp_path / f"im3_run_0_target_0_{record}.txt").unlink()
    with pytest.raises(MeasurementError, match="one of its two records"):
        paired_files(tmp_path, "im3_run_*_target_*")


@pytest.mark.parametrize("case, message", [
    ("wrdata_empty.txt", "empty file"),
    ("wrdata_text_field.txt", "non-numeric field"),
    ("wrdata_short_row.txt", "2 fields"),
    ("wrdata_nan.txt", "non-finite value"),
])
@pytest.mark.parametrize("record", ["early", "late"])
def test_garbled_record(tmp_path, write_wrdata, case, message, record):
    paths = write_run(tmp_path, write_wrdata, output(run_time()))
    shutil.copy(CASES / case, tmp_path / f"im3_run_0_target_0_{record}.txt")
    with pytest.raises(MeasurementError, match=message):
        read_pair(*paths, ("output",), LOWER, 389)


def test_record_missing_vector(tmp_path, write_wrdata):
    paths = write_run(tmp_path, write_wrdata, output(run_time()))
    with pytest.raises(MeasurementError, match="no vector gate"):
        read_pair(*paths, ("output", "gate"), LOWER, 389)


def test_record_truncated(tmp_path, write_wrdata):
    early, late = write_run(tmp_path, write_wrdata, output(run_time()))
    lines = late.read_text().splitlines()
    late.write_text("\n".join(lines[:-50]) + "\n")
    with pytest.raises(MeasurementError, match="record truncated"):
        read_pair(early, late, ("output",), LOWER, 389)


@pytest.mark.parametrize("late_start", [SETTLE + 90e-9, SETTLE + 110e-9, SETTLE + 50e-9])
def test_records_not_100_ns_apart(tmp_path, write_wrdata, late_start):
    paths = write_run(tmp_path, write_wrdata, output(run_time()), starts=(SETTLE, late_start))
    with pytest.raises(MeasurementError, match="need 100 ns"):
        read_pair(*paths, ("output",), LOWER, 389)


def test_records_swapped(tmp_path, write_wrdata):
    paths = write_run(tmp_path, write_wrdata, output(run_time()), starts=(SETTLE + GAP, SETTLE))
    with pytest.raises(MeasurementError, match="need 100 ns"):
        read_pair(*paths, ("output",), LOWER, 389)
