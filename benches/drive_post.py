import os
import re
from pathlib import Path

import numpy as np

from kealin.compression import am_pm_at, p1db, step_gain
from kealin.waveform import MeasurementError, read_wrdata, record

FREQUENCY = 1.95e9
RECORD_START = 30e-9
PERIODS = 39
REFERENCE_CURRENT = 100e-6

# terminals (drain, gate, source) of each RF-path sg13_hv device
DEVICES = {
    "M0": ("pre_mid", "pre_gate", "pre_source"),
    "M0c": ("pre_drain", "vcas_pre", "pre_mid"),
    "M1": ("out_mid", "gate", "out_source"),
    "M2": ("out_drain", "vcas", "out_mid"),
    "M3": ("vpc", "gate", "vpc"),
}


def step_files(folder, bench="drive"):
    files = sorted(Path(folder).glob(f"{bench}_step_*.txt"),
                   key=lambda path: int(re.search(r"(\d+)", path.stem)[1]))
    if len(files) < 3:
        raise MeasurementError(f"{folder}: {len(files)} {bench} steps written, need at least 3")
    return files


def measure(path):
    waveforms = read_wrdata(path)
    time = waveforms["time"]

    def cut(name):
        return record(time, waveforms[name], RECORD_START, FREQUENCY, PERIODS)[1]

    record_time = record(time, waveforms["output"], RECORD_START, FREQUENCY, PERIODS)[0]
    node = {name: cut(name) for name in waveforms if name != "time"}
    step = step_gain(record_time, node["source"], node["output"], FREQUENCY)

    stress = {"vgs": 0.0, "vgd": 0.0, "vds": 0.0, "vdsub": 0.0}
    for drain, gate, source in DEVICES.values():
        stress["vgs"] = max(stress["vgs"], np.max(np.abs(node[gate] - node[source])))
        stress["vgd"] = max(stress["vgd"], np.max(np.abs(node[gate] - node[drain])))
        stress["vds"] = max(stress["vds"], np.max(np.abs(node[drain] - node[source])))
        stress["vdsub"] = max(stress["vdsub"], np.max(node[drain]))
    return step, node, stress


def through_p1db(steps, compression):
    # every step up to the P1dB drive, and the first one past it
    upto = [step for step in steps if step[0].input_dbm <= compression.input_dbm]
    above = [step for step in steps if step[0].input_dbm > compression.input_dbm]
    if not above:
        raise MeasurementError("no drive step above the P1dB drive")
    return upto + above[:1]


def interpolate(points, x):
    points = sorted(points)
    xs = [point[0] for point in points]
    if not xs[0] <= x <= xs[-1]:
        raise MeasurementError(f"{x:g} dBm lies outside the drive sweep, {xs[0]:.2f} to {xs[-1]:.2f} dBm")
    return float(np.interp(x, xs, [point[1] for point in points]))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply):
        raise MeasurementError("SIGNOFF_VDD is not set")

    steps = []
    for path in step_files(folder):
        step, node, stress = measure(path)
        pdc = supply * (np.mean(node["idd"]) + np.mean(node["iddo"])) + np.mean(node["vref"]) * REFERENCE_CURRENT
        output_stage = supply * np.mean(node["iddo"])
        steps.append((step, stress, pdc, output_stage))
        print(f"# step {path.stem}: in {step.input_dbm:7.2f} dBm  out {step.output_dbm:7.2f} dBm  "
              f"gain {step.gain_db:6.2f} dB  phase {step.phase_deg:8.2f} deg  pdc {pdc * 1e3:7.2f} mW")

    compression = p1db([(step.input_dbm, step.output_dbm) for step, *_ in steps])
    at_p1db = [stress for _, stress, *_ in through_p1db(steps, compression)]

    print(f"op1db_dbm = {compression.output_dbm:.3f}")
    print(f"ip1db_dbm = {compression.input_dbm:.3f}")
    for name in ("vgs", "vgd", "vds", "vdsub"):
        print(f"{name}_max_v = {max(stress[name] for stress in at_p1db):.4f}")

    power = [(step.output_dbm, pdc * 1e3) for step, _, pdc, _ in steps]
    print(f"pdc_6dbm_mw = {interpolate(power, 6.0):.3f}")
    efficiency = [(step.output_dbm, 100 * 1e-3 * 10 ** (step.output_dbm / 10) / stage)
                  for step, _, _, stage in steps]
    print(f"eff_10dbm_pct = {interpolate(efficiency, 10.0):.3f}")
    print(f"ampm_9dbm_deg = {am_pm_at([(step.output_dbm, step.phase_deg) for step, *_ in steps], 9.0):.3f}")


if __name__ == "__main__":
    main()
