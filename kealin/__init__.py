from .waveform import MeasurementError, dbm, phasor, read_wrdata, record, uniform_step
from .im3 import TwoTone, power_sum, two_tone
from .compression import Compression, Step, am_pm, am_pm_at, p1db, step_gain
from .gatecap import ceff, spread_pct
from .settle import (IM3_TOLERANCE_DB, RECORD_GAP, TONE_TOLERANCE_DB, Settling, difference_db,
                     paired_files, read_pair, read_record, settled, settled_tones, settled_two_tone)

__all__ = [
    "MeasurementError", "dbm", "phasor", "read_wrdata", "record", "uniform_step",
    "TwoTone", "power_sum", "two_tone",
    "Compression", "Step", "am_pm", "am_pm_at", "p1db", "step_gain",
    "ceff", "spread_pct",
    "IM3_TOLERANCE_DB", "RECORD_GAP", "TONE_TOLERANCE_DB", "Settling", "difference_db",
    "paired_files", "read_pair", "read_record", "settled", "settled_tones", "settled_two_tone",
]
