import os
from pathlib import Path

from kealin.compression import step_gain
from kealin.waveform import read_wrdata, record

FREQUENCY = 1.95e9

waveforms = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "function_rf.txt")
time, source = record(waveforms["time"], waveforms["source"], 0.56e-6, FREQUENCY, 78)
_, output = record(waveforms["time"], waveforms["output"], 0.56e-6, FREQUENCY, 78)
step = step_gain(time, source, output, FREQUENCY)
print(f"gain_db = {step.gain_db:.3f}")
print(f"pout_dbm = {step.output_dbm:.3f}")
