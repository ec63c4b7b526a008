import os

from kealin.compression import p1db, step_gain
from kealin.gatecap import ceff, spread_pct
from kealin.settle import RECORD_GAP, read_pair, settled_tones
from kealin.waveform import dbm, phasor

from benches.drive_post import FREQUENCY, PERIODS, step_files, through_p1db

NODES = ("source", "output", "gate", "m1_current", "comp_current")


def tone_levels(node):
    step = step_gain(node["time"], node["source"], node["output"], FREQUENCY)
    gate = dbm(phasor(node["time"], node["gate"], FREQUENCY))
    return step, (step.output_dbm, gate)


def measure(early_path, late_path):
    early, late = read_pair(early_path, late_path, NODES, FREQUENCY, PERIODS)
    _, before = tone_levels(early)
    step, after = tone_levels(late)
    settling = settled_tones(before, after, late_path.stem)

    time, gate, m1_current = late["time"], late["gate"], late["m1_current"]
    total = ceff(time, gate, m1_current + late["comp_current"], FREQUENCY)
    nmos = ceff(time, gate, m1_current, FREQUENCY)
    return step, total, nmos, settling, time[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    steps = []
    for early_path, late_path in step_files(folder, "gatecap"):
        step, total, nmos, settling, late_start = measure(early_path, late_path)
        steps.append((step, total, nmos, settling))
        print(f"# step {late_path.stem}: out {step.output_dbm:7.2f} dBm  ceff {total * 1e15:8.1f} fF  "
              f"M1 alone {nmos * 1e15:8.1f} fF  settle {settling:.4f} dB")

    largest = max(settling for *_, settling in steps)
    print(f"# largest tone difference between the records at {(late_start - RECORD_GAP) * 1e9:.0f} "
          f"and {late_start * 1e9:.0f} ns: {largest:.4f} dB")

    compression = p1db([(step.input_dbm, step.output_dbm) for step, *_ in steps])
    upto = through_p1db(steps, compression)

    print(f"op1db_dbm = {compression.output_dbm:.3f}")
    print(f"ceff_var_pct = {spread_pct([(step.output_dbm, total) for step, total, *_ in upto]):.3f}")
    print(f"ceff_var_nmos_pct = {spread_pct([(step.output_dbm, nmos) for step, _, nmos, _ in upto]):.3f}")
    print(f"ceff_quiescent_ff = {upto[0][1] * 1e15:.2f}")
    print(f"settle_tone_db = {largest:.4f}")


if __name__ == "__main__":
    main()
