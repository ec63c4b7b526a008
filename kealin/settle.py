from pathlib import Path
from typing import NamedTuple

import numpy as np

from .waveform import MeasurementError, read_wrdata, record

RECORD_GAP = 100e-9  # late record start after the early one
TONE_TOLERANCE_DB = 0.05
IM3_TOLERANCE_DB = 0.3


class Settling(NamedTuple):
    tone_db: float
    im3_db: float  # larger of the two sides


# RECORD FILES

def paired_files(folder, pattern):
    folder = Path(folder)
    early = {path.name.removesuffix("_early.txt"): path for path in folder.glob(f"{pattern}_early.txt")}
    late = {path.name.removesuffix("_late.txt"): path for path in folder.glob(f"{pattern}_late.txt")}
    unpaired = sorted(set(early) ^ set(late))
    if unpaired:
        raise MeasurementError(f"{folder}: run {unpaired[0]} wrote one of its two records")
    return {run: (early[run], late[run]) for run in sorted(early)}


def read_record(path, names, frequency, periods):
    # The record starts at the first time point of its file.
    waveforms = read_wrdata(path)
    missing = [name for name in names if name not in waveforms]
    if missing:
        raise MeasurementError(f"{path}: no vector {missing[0]}")
    time = waveforms["time"]
    cut = {name: record(time, waveforms[name], time[0], frequency, periods)[1] for name in names}
    cut["time"] = record(time, time, time[0], frequency, periods)[1]
    return cut


def read_pair(early_path, late_path, names, frequency, periods):
    early = read_record(early_path, names, frequency, periods)
    late = read_record(late_path, names, frequency, periods)
    step = early["time"][1] - early["time"][0]
    gap = late["time"][0] - early["time"][0]
    if abs(gap - RECORD_GAP) > step / 2:
        raise MeasurementError(f"{late_path}: starts {gap * 1e9:.3f} ns after the early record, "
                               f"need {RECORD_GAP * 1e9:g} ns")
    return early, late


# DIFFERENCES

def difference_db(early, late):
    try:
        early = np.atleast_1d(np.asarray(early, dtype=float))
        late = np.atleast_1d(np.asarray(late, dtype=float))
    except (TypeError, ValueError):
        raise MeasurementError("levels must be numbers") from None
    if early.ndim != 1 or early.shape != late.shape or not early.size:
        raise MeasurementError(f"early record has {early.shape} levels, late record {late.shape}")
    if not (np.all(np.isfinite(early)) and np.all(np.isfinite(late))):
        raise MeasurementError("non-finite level")
    return float(np.max(np.abs(late - early)))


def settled(early, late, tolerance_db, what, run=""):
    where = f"{run}: " if run else ""
    try:
        difference = difference_db(early, late)
    except MeasurementError as error:
        raise MeasurementError(f"{where}{error}") from None
    if difference > tolerance_db:
        raise MeasurementError(f"{where}not settled: {what} moved {difference:.3f} dB between records "
                               f"{RECORD_GAP * 1e9:g} ns apart, more than {tolerance_db:g} dB")
    return difference


def settled_tones(early_dbm, late_dbm, run=""):
    return settled(early_dbm, late_dbm, TONE_TOLERANCE_DB, "tone level", run)


def settled_two_tone(early, late, run=""):
    tone = settled_tones((early.lower_tone_dbm, early.upper_tone_dbm),
                         (late.lower_tone_dbm, late.upper_tone_dbm), run)
    im3 = settled((early.lower_dbc, early.upper_dbc), (late.lower_dbc, late.upper_dbc),
                  IM3_TOLERANCE_DB, "IM3", run)
    return Settling(tone, im3)
