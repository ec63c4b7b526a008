import os
import re

import numpy as np

from kealin.compression import am_pm_at, p1db, step_gain
from kealin.settle import RECORD_GAP, paired_files, read_pair, settled_tones
from kealin.waveform import MeasurementError

FREQUENCY = 1.95e9
PERIODS = 39
REFERENCE_CURRENT = 100e-6
STRESS = ("vgs", "vgd", "vds", "vdsub")

# terminals (drain, gate, source) of each RF-path sg13_hv device
DEVICES = {
    "M0": ("pre_mid", "pre_gate", "pre_source"),
    "M0c": ("pre_drain", "vcas_pre", "pre_mid"),
    "M1": ("out_mid", "gate", "out_source"),
    "M2": ("out_drain", "vcas", "out_mid"),
    "M3": ("vpc", "gate", "vpc"),
}
NODES = ("source", "output", "idd", "iddo", "vref",
         *sorted({node for terminals in DEVICES.values() for node in terminals}))


def step_files(folder, bench="drive"):
    steps = {}
    for run, paths in paired_files(folder, f"{bench}_step_*").items():
        match = re.fullmatch(rf"{bench}_step_(\d+)", run)
        if match is None:
            raise MeasurementError(f"{folder}: {run} is not a {bench} step")
        steps[int(match[1])] = paths
    if len(steps) < 3:
        raise MeasurementError(f"{folder}: {len(steps)} {bench} steps written, need at least 3")
    if sorted(steps) != list(range(len(steps))):
        raise MeasurementError(f"{folder}: {bench} steps {sorted(steps)} are not numbered from 0 without a gap")
    return [steps[index] for index in sorted(steps)]


def device_stress(node, devices=DEVICES):
    def peak(plus, minus):
        return float(np.max(np.abs(node[plus] - node[minus])))

    terminals = list(devices.values())
    return {
        "vgs": max(peak(gate, source) for drain, gate, source in terminals),
        "vgd": max(peak(gate, drain) for drain, gate, source in terminals),
        "vds": max(peak(drain, source) for drain, gate, source in terminals),
        "vdsub": max(float(np.max(node[drain])) for drain, gate, source in terminals),
    }


def stress_maximum(stresses):
    table = np.array([[stress[name] for name in STRESS] for stress in stresses], dtype=float)
    if not table.size:
        raise MeasurementError("no drive step to read the stress from")
    if not np.all(np.isfinite(table)):
        raise MeasurementError("non-finite device stress")
    return dict(zip(STRESS, table.max(axis=0).tolist()))


def measure(early_path, late_path):
    early, late = read_pair(early_path, late_path, NODES, FREQUENCY, PERIODS)
    before = step_gain(early["time"], early["source"], early["output"], FREQUENCY)
    step = step_gain(late["time"], late["source"], late["output"], FREQUENCY)
    try:
        settling = settled_tones(before.output_dbm, step.output_dbm)
    except MeasurementError as error:
        raise MeasurementError(f"{late_path.stem}: {error}") from None
    return step, late, device_stress(late), settling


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
    ys = [point[1] for point in points]
    if len(points) < 2 or not np.all(np.isfinite(xs + ys)):
        raise MeasurementError(f"{len(points)} points to interpolate, need at least 2 finite ones")
    if not xs[0] <= x <= xs[-1]:
        raise MeasurementError(f"{x:g} dBm lies outside the drive sweep, {xs[0]:.2f} to {xs[-1]:.2f} dBm")
    return float(np.interp(x, xs, ys))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply):
        raise MeasurementError("SIGNOFF_VDD is not set")

    steps = []
    for early_path, late_path in step_files(folder):
        step, node, stress, settling = measure(early_path, late_path)
        pdc = supply * (np.mean(node["idd"]) + np.mean(node["iddo"])) + np.mean(node["vref"]) * REFERENCE_CURRENT
        output_stage = supply * np.mean(node["iddo"])
        steps.append((step, stress, pdc, output_stage, settling))
        print(f"# step {late_path.stem}: in {step.input_dbm:7.2f} dBm  out {step.output_dbm:7.2f} dBm  "
              f"gain {step.gain_db:6.2f} dB  phase {step.phase_deg:8.2f} deg  pdc {pdc * 1e3:7.2f} mW  "
              f"settle {settling:.4f} dB")

    late_start = node["time"][0]
    largest = max(settling for *_, settling in steps)
    print(f"# largest tone difference between the records at {(late_start - RECORD_GAP) * 1e9:.0f} "
          f"and {late_start * 1e9:.0f} ns: {largest:.4f} dB")

    compression = p1db([(step.input_dbm, step.output_dbm) for step, *_ in steps])
    stress = stress_maximum(stress for _, stress, *_ in through_p1db(steps, compression))

    print(f"op1db_dbm = {compression.output_dbm:.3f}")
    print(f"ip1db_dbm = {compression.input_dbm:.3f}")
    for name in STRESS:
        print(f"{name}_max_v = {stress[name]:.4f}")
    print(f"settle_tone_db = {largest:.4f}")

    power = [(step.output_dbm, pdc * 1e3) for step, _, pdc, *_ in steps]
    print(f"pdc_6dbm_mw = {interpolate(power, 6.0):.3f}")
    efficiency = [(step.output_dbm, 100 * 1e-3 * 10 ** (step.output_dbm / 10) / stage)
                  for step, _, _, stage, _ in steps]
    print(f"eff_10dbm_pct = {interpolate(efficiency, 10.0):.3f}")
    print(f"ampm_9dbm_deg = {am_pm_at([(step.output_dbm, step.phase_deg) for step, *_ in steps], 9.0):.3f}")


if __name__ == "__main__":
    main()
