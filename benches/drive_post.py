import os
import re
from typing import NamedTuple

import numpy as np

from kealin.compression import am_pm_at, p1db, step_gain
from kealin.gatecap import ceff, spread_pct
from kealin.settle import RECORD_GAP, paired_files, read_pair, settled_tones
from kealin.waveform import MeasurementError

FREQUENCY = 1.95e9
PERIODS = 39
REFERENCE_CURRENT = 100e-6
STRESS = ("vgs", "vgd", "vds", "vdsub")
TERMINAL = ("vgs", "vgd", "vds")
OFF_TOLERANCE_V = 0.02  # largest change of any device's peak between the two off records
GROUND = "ground"  # vss and the substrate, read as 0 V and never recorded

# TERMINALS
# (drain, gate, source) record columns of every sg13_hv device of the leaves.
# Every PMOS sits in an n-well tied to vdd or vpc over the grounded substrate,
# so its drain to substrate is read as its drain voltage, as for an NMOS.
DEVICES = {
    # pre-amplifier
    "M0": ("pre_mid", "pre_gate", "pre_source"),
    "M0C": ("pre_drain", "vcas_pre", "pre_mid"),

    # output stage
    "M1": ("out_mid", "gate", "out_source"),
    "M2": ("out_drain", "out_vcas_g", "out_mid"),  # gate behind RG2
    "M3": ("vpc", "gate", "vpc"),

    # trim pin pass devices on iref
    **{f"MTP{bit}": (f"bias_trim{bit}_s", "vref", f"bias_trim{bit}_d") for bit in range(4)},

    # switch gate pull-downs on the shared foot
    "MFOOT": ("bias_foot", "bias_en_d", GROUND),
    "MPC_BASE": ("bias_en_sw", "vref", "bias_foot"),
    **{f"MPC{bit}": (f"bias_trim{bit}_g", "vref", f"bias_trim{bit}_m") for bit in range(4)},
    **{f"MPD{bit}": (f"bias_trim{bit}_m", f"bias_trim{bit}_d", "bias_foot") for bit in range(4)},

    # off levels from the reference
    "MNCS": ("bias_en_n_mid", "bias_ref_mid", "supply"),
    "MNCAS": ("bias_en_n", "bias_ref_mid", "bias_en_n_mid"),
    "MNDIODE": ("bias_en_n", "bias_en_n", GROUND),
    "MNPD": ("bias_en_n", "bias_en_d", GROUND),
    "MPGDIODE": ("bias_en_pg", "bias_en_pg", "supply"),
    "MPGC": ("bias_en_pg", "vref", "bias_pg_mid"),
    "MPGX": ("bias_pg_mid", "bias_en_n", GROUND),
    "MPRE_SINK": ("pre_sink", "bias_en_n", GROUND),
    "MN_OFF": ("bias_n", "bias_en_n", GROUND),
    "MVPC_OFF": ("vpc", "bias_en_n", GROUND),

    # reference mirror and its cascoded legs
    "MREF_CAS": ("vref", "vref", "bias_ref_mid"),
    "MREF": ("bias_ref_mid", "bias_ref_mid", GROUND),
    "MFEED": ("bias_feed_low", "bias_ref_mid", "bias_feed_sw"),
    "MFEED_CAS": ("bias_pgate", "vref", "bias_feed_low"),
    "MFEED_EN": ("bias_feed_sw", "bias_en_d", GROUND),
    "MCAS": ("bias_cas_low", "bias_ref_mid", "bias_cas_sw"),
    "MCAS_CAS": ("vcas", "vref", "bias_cas_low"),
    "MCAS_EN": ("bias_cas_sw", "bias_en_d", GROUND),
    "MCASPRE": ("bias_caspre_low", "bias_ref_mid", "bias_caspre_sw"),
    "MCASPRE_CAS": ("vcas_pre", "vref", "bias_caspre_low"),
    "MCASPRE_EN": ("bias_caspre_sw", "bias_en_d", GROUND),
    "MCASPRE_TOP": ("bias_caspre_top", "bias_pgate", "supply"),
    "MCPH_SRC": ("vcas_pre", "bias_en_pg", "supply"),
    "MCPH": ("bias_cph", "vref", "vcas_pre"),
    "MCPH_CAS": ("bias_cph", "vref", "bias_cph_mid"),
    "MCPH_EN": ("bias_cph_mid", "bias_en_n", GROUND),

    # PMOS diode and current DAC
    "MPDIODE": ("bias_pgate", "bias_pgate", "supply"),
    "MPGATE_OFF": ("bias_pgate", "bias_en_pg", "supply"),
    "MDAC_BASE": ("bias_dac_base", "bias_pgate", "supply"),
    "MSW_BASE": ("rep_drain", "bias_en_sw", "bias_dac_base"),
    "MDAC_B0": ("bias_dac_b0", "bias_pgate", "supply"),
    "MSW_B0": ("rep_drain", "bias_trim0_g", "bias_dac_b0"),
    "MDAC_B1": ("bias_dac_b1", "bias_pgate", "supply"),
    "MSW_B1": ("rep_drain", "bias_trim1_g", "bias_dac_b1"),
    "MDAC_B2": ("bias_dac_b2", "bias_pgate", "supply"),
    "MSW_B2": ("rep_drain", "bias_trim2_g", "bias_dac_b2"),
    "MDAC_B3": ("bias_dac_b3", "bias_pgate", "supply"),
    "MSW_B3": ("rep_drain", "bias_trim3_g", "bias_dac_b3"),

    # replica and loop amplifier
    "M1R": ("rep_mid", "rep_gate", GROUND),
    "M2R": ("rep_drain", "vcas", "rep_mid"),
    "MAMP": ("bias_amp_mid", "rep_drain", "supply"),
    "MAMP_CAS": ("bias_n", "bias_ref_mid", "bias_amp_mid"),
    "MX_OFF": ("rep_drain", "bias_en_pg", "supply"),
    "MLOAD": ("bias_n", "bias_n", GROUND),
    "MSINK": ("replica", "bias_n", GROUND),
    "MFIX": ("bias_fix_mid", "bias_pgate", "supply"),
    "MFIX_CAS": ("replica", "bias_ref_mid", "bias_fix_mid"),
    "MGATE": ("replica", "replica", GROUND),
    "MG_OFF": ("replica", "bias_en_n", GROUND),

    # vpc follower
    "MVPC_SRC": ("bias_vpc_mid", "bias_pgate", "supply"),
    "MVPC_SRC_CAS": ("vpc", "bias_ref_mid", "bias_vpc_mid"),
    "MVPC": (GROUND, "bias_gv", "vpc"),
    "MVPC_SINK": ("bias_gv", "bias_ref_mid", GROUND),

    # pre-amplifier gate diode
    "MPRE_SRC": ("bias_pre_mid_src", "bias_pgate", "supply"),
    "MPRE_SRC_CAS": ("vbias_pre", "bias_ref_mid", "bias_pre_mid_src"),
    "M0R": ("vbias_pre", "vbias_pre", GROUND),
    "MBP_OFF": ("vbias_pre", "bias_en_n", GROUND),
}
MEASURED = ("source", "output", "idd", "iddo", "vref", "m1_current", "comp_current", "replica_current")
NODES = (*MEASURED,
         *sorted({node for terminals in DEVICES.values() for node in terminals} - {GROUND, *MEASURED}))


class Peak(NamedTuple):
    volts: float
    device: str
    step: str = ""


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


def device_peaks(node, devices=DEVICES):
    def voltage(device, name):
        if name == GROUND:
            return 0.0
        if name not in node:
            raise MeasurementError(f"{device}: the record has no column {name}")
        values = np.asarray(node[name], dtype=float)
        if not values.size or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{device}: column {name} is empty or not finite")
        return values

    if not devices:
        raise MeasurementError("no device to read the stress from")
    peaks = {}
    for device, terminals in devices.items():
        drain, gate, source = (voltage(device, name) for name in terminals)
        peaks[device] = {
            "vgs": float(np.max(np.abs(gate - source))),
            "vgd": float(np.max(np.abs(gate - drain))),
            "vds": float(np.max(np.abs(drain - source))),
            "vdsub": float(np.max(drain)),
        }
    return peaks


def device_stress(node, devices=DEVICES):
    worst = {}
    for device, stress in device_peaks(node, devices).items():
        for name in STRESS:
            if name not in worst or stress[name] > worst[name].volts:
                worst[name] = Peak(stress[name], device)
    return worst


def stress_maximum(stresses):
    # stresses holds (step, device_stress result) pairs
    worst = {}
    for step, stress in stresses:
        for name in STRESS:
            if name not in stress or not np.isfinite(stress[name].volts):
                raise MeasurementError(f"{step}: non-finite or missing device stress {name}")
            if name not in worst or stress[name].volts > worst[name].volts:
                worst[name] = stress[name]._replace(step=step)
    if not worst:
        raise MeasurementError("no drive step to read the stress from")
    return worst


def measure(early_path, late_path):
    early, late = read_pair(early_path, late_path, NODES, FREQUENCY, PERIODS)
    before = step_gain(early["time"], early["source"], early["output"], FREQUENCY)
    step = step_gain(late["time"], late["source"], late["output"], FREQUENCY)
    settling = settled_tones(before.output_dbm, step.output_dbm, late_path.stem)
    return step, late, device_stress(late), settling


def gate_capacitance(node):
    # the M1 and M3 gates together, and M1 alone
    time, gate, m1_current = node["time"], node["gate"], node["m1_current"]
    return (ceff(time, gate, m1_current + node["comp_current"], FREQUENCY),
            ceff(time, gate, m1_current, FREQUENCY))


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


def replica_drift(points, p1db_input_dbm):
    # (input dBm, replica drain current) of each step: the current at the
    # smallest drive, at the P1dB drive, and the change between them in %
    points = sorted(points)
    if len(points) < 2:
        raise MeasurementError(f"{len(points)} replica readings, need at least 2")
    small = points[0][1]
    if not small > 0:
        raise MeasurementError(f"replica drain current {small:g} A at the smallest drive, need a positive one")
    at_p1db = interpolate(points, p1db_input_dbm)
    return small, at_p1db, 100 * (at_p1db - small) / small


def terminal_peak(peaks):
    # the largest |Vgs|, |Vgd| or |Vds| of any device in one record
    device, values = max(peaks.items(), key=lambda item: max(item[1][name] for name in TERMINAL))
    name = max(TERMINAL, key=lambda name: values[name])
    return Peak(values[name], f"{device} {name}")


def fall_drive(input_dbm, p1db_input_dbm):
    # the en-fall run must hold the drive at or past P1dB
    if not input_dbm >= p1db_input_dbm - 0.05:
        raise MeasurementError(f"en falls under {input_dbm:.2f} dBm available, below the P1dB drive of "
                               f"{p1db_input_dbm:.2f} dBm")
    return input_dbm


def enable_fall(pairs):
    # pairs of (early, late) device peaks in time order; the last pair is the
    # settled off state, 100 ns apart
    if len(pairs) < 2:
        raise MeasurementError(f"{len(pairs)} en-fall record pairs, need the edge and the off state")
    edge = max((terminal_peak(peaks) for pair in pairs for peaks in pair), key=lambda peak: peak.volts)
    early, late = pairs[-1]
    if set(early) != set(late):
        raise MeasurementError("the two off records hold different devices")
    change = max(abs(late[device][name] - early[device][name]) for device in late for name in TERMINAL)
    if change > OFF_TOLERANCE_V:
        raise MeasurementError(f"off state not settled: a device peak moved {change:.3f} V between its records, "
                               f"more than {OFF_TOLERANCE_V} V")
    return edge, terminal_peak(late), change


class DriveStep(NamedTuple):
    step: object
    stress: tuple
    pdc: float
    output_stage: float
    settling: float
    ceff: float
    ceff_nmos: float
    peaks: dict
    replica: float


def highest(peaks, name, count=5):
    # the devices nearest the limit of one stress row, over the steps given
    largest = {}
    for stress in peaks:
        for device, values in stress.items():
            largest[device] = max(largest.get(device, 0.0), values[name])
    return sorted(largest.items(), key=lambda item: -item[1])[:count]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply):
        raise MeasurementError("SIGNOFF_VDD is not set")

    steps = []
    for early_path, late_path in step_files(folder):
        step, node, stress, settling = measure(early_path, late_path)
        pdc = supply * (np.mean(node["idd"]) + np.mean(node["iddo"])) + np.mean(node["vref"]) * REFERENCE_CURRENT
        total, nmos = gate_capacitance(node)
        run = f"{late_path.stem.removesuffix('_late')} at {step.input_dbm:.2f} dBm"
        replica = float(np.mean(node["replica_current"]))
        steps.append(DriveStep(step, (run, stress), pdc, supply * np.mean(node["iddo"]), settling, total, nmos,
                               device_peaks(node), replica))
        print(f"# step {late_path.stem}: in {step.input_dbm:7.2f} dBm  out {step.output_dbm:7.2f} dBm  "
              f"gain {step.gain_db:6.2f} dB  phase {step.phase_deg:8.2f} deg  pdc {pdc * 1e3:7.2f} mW  "
              f"ceff {total * 1e15:7.1f} fF  M1 alone {nmos * 1e15:7.1f} fF  settle {settling:.4f} dB  "
              f"replica {replica * 1e6:7.2f} uA")

    late_start = node["time"][0]
    largest = max(drive.settling for drive in steps)
    print(f"# largest tone difference between the records at {(late_start - RECORD_GAP) * 1e9:.0f} "
          f"and {late_start * 1e9:.0f} ns: {largest:.4f} dB")

    compression = p1db([(drive.step.input_dbm, drive.step.output_dbm) for drive in steps])
    upto = through_p1db(steps, compression)
    stress = stress_maximum(drive.stress for drive in upto)

    print(f"op1db_dbm = {compression.output_dbm:.3f}")
    print(f"ip1db_dbm = {compression.input_dbm:.3f}")
    for name in STRESS:
        print(f"# {name}_max_v set by {stress[name].device} in {stress[name].step}")
        nearest = "  ".join(f"{device} {volts:.3f}" for device, volts in highest([drive.peaks for drive in upto], name))
        print(f"# {name} highest: {nearest}")
        print(f"{name}_max_v = {stress[name].volts:.4f}")
    print(f"settle_tone_db = {largest:.4f}")

    print(f"ceff_var_pct = {spread_pct([(drive.step.output_dbm, drive.ceff) for drive in upto]):.3f}")
    print(f"ceff_var_nmos_pct = {spread_pct([(drive.step.output_dbm, drive.ceff_nmos) for drive in upto]):.3f}")
    print(f"ceff_quiescent_ff = {upto[0].ceff * 1e15:.2f}")

    power = [(drive.step.output_dbm, drive.pdc * 1e3) for drive in steps]
    print(f"pdc_6dbm_mw = {interpolate(power, 6.0):.3f}")
    efficiency = [(drive.step.output_dbm, 100 * 1e-3 * 10 ** (drive.step.output_dbm / 10) / drive.output_stage)
                  for drive in steps]
    print(f"eff_10dbm_pct = {interpolate(efficiency, 10.0):.3f}")
    print(f"ampm_9dbm_deg = {am_pm_at([(drive.step.output_dbm, drive.step.phase_deg) for drive in steps], 9.0):.3f}")
    small, at_p1db, change = replica_drift([(drive.step.input_dbm, drive.replica) for drive in steps],
                                           compression.input_dbm)
    print(f"replica_current_ua = {small * 1e6:.3f}")
    print(f"replica_p1db_ua = {at_p1db * 1e6:.3f}")
    print(f"replica_change_p1db_pct = {change:.3f}")

    # A failed en-fall reading leaves its two rows without a value, which
    # fails them, while the drive rows above keep theirs.
    try:
        report_enable_fall(folder, compression)
    except MeasurementError as error:
        print(f"# en falling under drive not measured: {error}")


def report_enable_fall(folder, compression):
    pairs = []
    for early_path, late_path in step_files(folder, "enable"):
        early, late = read_pair(early_path, late_path, NODES, FREQUENCY, PERIODS)
        pairs.append((device_peaks(early), device_peaks(late)))
        if len(pairs) == 1:
            level = fall_drive(step_gain(early["time"], early["source"], early["output"], FREQUENCY).input_dbm,
                               compression.input_dbm)
    edge, off, change = enable_fall(pairs)
    print(f"# en falling under {level:.2f} dBm: edge set by {edge.device}, off state by {off.device}, "
          f"off records {change * 1e3:.1f} mV apart at most")
    print(f"enable_edge_max_v = {edge.volts:.4f}")
    print(f"enable_off_max_v = {off.volts:.4f}")


if __name__ == "__main__":
    main()
