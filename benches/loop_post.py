import os
from pathlib import Path

from kealin.loop import code_step, loop_gain, margins, read_break_run
from kealin.waveform import MeasurementError, read_wrdata

PROBES = {
    "driver_voltage": "v(loop_out)",
    "load_voltage": "v(loop_in)",
    "break_current": "i(vbreak)",
    "injected_current": "i(vinject)",
}
STEPS = (("7 to 8", 20e-9, 220e-9), ("8 to 9", 220e-9, 420e-9))  # edge start, next edge start
WINDOW = 10e-9  # averaged for the levels before and after each step


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # LOOP GAIN
    voltage_run = read_break_run(folder / "loop_voltage.txt", **PROBES)
    current_run = read_break_run(folder / "loop_current.txt", **PROBES)
    loop = margins(voltage_run.frequency, loop_gain(voltage_run, current_run))
    if loop.unity_crossings > 1:
        print(f"# |T| crosses unity {loop.unity_crossings} times, the least phase margin is kept")
    if loop.phase_crossover:
        print(f"# phase of T crosses -180 degrees at {loop.gain_margin_hz / 1e6:.1f} MHz")
    else:
        print(f"# phase of T stays above -180 degrees up to {voltage_run.frequency[-1] / 1e6:g} MHz, "
              f"gain_margin_db is the least margin found, at {loop.gain_margin_hz / 1e6:.1f} MHz "
              f"where the phase lags most")
    print(f"phase_margin_deg = {loop.phase_margin_deg:.2f}")
    print(f"gain_margin_db = {loop.gain_margin_db:.2f}")
    print(f"unity_gain_mhz = {loop.unity_gain_hz / 1e6:.3f}")
    print(f"dc_gain_db = {loop.dc_gain_db:.2f}")

    # CODE STEPS
    waveforms = read_wrdata(folder / "loop_step.txt")
    if "output_current" not in waveforms:
        raise MeasurementError(f"{folder / 'loop_step.txt'}: no vector output_current")
    steps = []
    for label, start, stop in STEPS:
        step = code_step(waveforms["time"], waveforms["output_current"], start, stop, WINDOW)
        steps.append(step)
        print(f"# code {label}: {step.initial * 1e3:.4f} to {step.final * 1e3:.4f} mA, "
              f"overshoot {step.overshoot_pct:.2f} %, settled in {step.settle_time * 1e9:.1f} ns")
    print(f"code_step_overshoot_pct = {max(step.overshoot_pct for step in steps):.2f}")
    print(f"code_step_settle_ns = {max(step.settle_time for step in steps) * 1e9:.1f}")


if __name__ == "__main__":
    main()
