from .waveform import MeasurementError, dbm, phasor, read_wrdata, record, uniform_step
from .im3 import TwoTone, power_sum, two_tone
from .compression import Compression, Step, am_pm, am_pm_at, p1db, step_gain
from .gatecap import ceff, spread_pct

__all__ = [
    "MeasurementError", "dbm", "phasor", "read_wrdata", "record", "uniform_step",
    "TwoTone", "power_sum", "two_tone",
    "Compression", "Step", "am_pm", "am_pm_at", "p1db", "step_gain",
    "ceff", "spread_pct",
]
