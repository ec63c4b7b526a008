import os

from kealin.compression import p1db, step_gain
from kealin.gatecap import ceff, spread_pct
from kealin.waveform import read_wrdata, record

from benches.drive_post import FREQUENCY, PERIODS, RECORD_START, step_files, through_p1db


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    steps = []
    for path in step_files(folder, "gatecap"):
        waveforms = read_wrdata(path)
        cut = {name: record(waveforms["time"], waveforms[name], RECORD_START, FREQUENCY, PERIODS)
               for name in waveforms if name != "time"}
        time = cut["gate"][0]
        gate = cut["gate"][1]
        m1_current = cut["m1_current"][1]
        step = step_gain(time, cut["source"][1], cut["output"][1], FREQUENCY)
        total = ceff(time, gate, m1_current + cut["comp_current"][1], FREQUENCY)
        nmos = ceff(time, gate, m1_current, FREQUENCY)
        steps.append((step, total, nmos))
        print(f"# step {path.stem}: out {step.output_dbm:7.2f} dBm  ceff {total * 1e15:8.1f} fF  "
              f"M1 alone {nmos * 1e15:8.1f} fF")

    compression = p1db([(step.input_dbm, step.output_dbm) for step, *_ in steps])
    upto = through_p1db(steps, compression)

    print(f"op1db_dbm = {compression.output_dbm:.3f}")
    print(f"ceff_var_pct = {spread_pct([(step.output_dbm, total) for step, total, _ in upto]):.3f}")
    print(f"ceff_var_nmos_pct = {spread_pct([(step.output_dbm, nmos) for step, _, nmos in upto]):.3f}")
    print(f"ceff_quiescent_ff = {upto[0][1] * 1e15:.2f}")


if __name__ == "__main__":
    main()
