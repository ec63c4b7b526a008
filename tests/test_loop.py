import math
from pathlib import Path

import numpy as np
import pytest

from benches import loop_post
from kealin.loop import BreakRun, code_step, loop_gain, margins, read_ac_wrdata, read_break_run
from kealin.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
PROBES = {
    "driver_voltage": "v(loop_out)",
    "load_voltage": "v(loop_in)",
    "break_current": "i(vbreak)",
    "injected_current": "i(vinject)",
}

# Two-pole loop: a driver with gain A, one internal pole, output resistance
# and capacitance, and a capacitive load at the break. The load sets the
# second pole together with the driver, so it cannot be left out.
GAIN = 220.0
FIRST_POLE = 2 * math.pi * 130e3
SOURCE_RESISTANCE = 2e3
DRIVER_CAPACITANCE = 1.2e-12
LOAD_CAPACITANCE = 0.4e-12
SECOND_POLE = 1 / (SOURCE_RESISTANCE * (DRIVER_CAPACITANCE + LOAD_CAPACITANCE))
THIRD_POLE = 2 * math.pi * 300e6

PHASE_TOLERANCE = 0.02  # degrees
FREQUENCY_TOLERANCE = 0.001  # relative
GAIN_TOLERANCE = 0.01  # dB


def sweep(start=1e3, stop=10e9, per_decade=20):
    count = round(per_decade * math.log10(stop / start)) + 1
    return np.geomspace(start, stop, count)


def break_runs(frequency, gain=GAIN, third_pole=None, voltage=1.0, current=1.0):
    s = 2j * np.pi * frequency
    driver_pole = 1 + s * SOURCE_RESISTANCE * DRIVER_CAPACITANCE
    driver_gain = -gain / ((1 + s / FIRST_POLE) * driver_pole)
    if third_pole is not None:
        driver_gain = driver_gain / (1 + s / third_pole)
    source = SOURCE_RESISTANCE / driver_pole
    load = 1 / (s * LOAD_CAPACITANCE)

    # voltage injected in series, driver side less load side
    load_voltage = voltage / (driver_gain - source / load - 1)
    voltage_run = BreakRun(frequency, load_voltage + voltage, load_voltage,
                           load_voltage / load, np.zeros_like(s))

    # current injected into the joined break
    joined = current / (1 / load + (1 - driver_gain) / source)
    current_run = BreakRun(frequency, joined, joined.copy(), joined / load, np.full_like(s, current))
    return voltage_run, current_run


def two_pole(frequency, gain=GAIN):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / FIRST_POLE) * (1 + s / SECOND_POLE))


def two_pole_unity(gain=GAIN):
    # |T|^2 = 1 is a quadratic in the square of the angular frequency
    a = 1 / (FIRST_POLE * SECOND_POLE) ** 2
    b = 1 / FIRST_POLE ** 2 + 1 / SECOND_POLE ** 2
    c = 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase_margin = 180 - math.degrees(math.atan(omega / FIRST_POLE) + math.atan(omega / SECOND_POLE))
    return omega / (2 * math.pi), phase_margin


def dense_unity(poles):
    # unity gain and phase margin from a grid of 2e6 points, 1 MHz to 1 GHz
    frequency = np.geomspace(1e6, 1e9, 2_000_001)
    s = 2j * np.pi * frequency
    gain = GAIN / math.prod(1 + s / pole for pole in poles)
    k = np.argmin(np.abs(np.abs(gain) - 1))
    return frequency[k], 180 + math.degrees(np.angle(gain[k]))


def write_break_run(path, run):
    names = ["v(loop_out)", "v(loop_in)", "i(vbreak)", "i(vinject)"]
    header = " frequency          " + "".join(f" {name:<19}" * 2 for name in names)
    lines = [header]
    for row in zip(*run):
        fields = [row[0].real] + [part for value in row[1:] for part in (value.real, value.imag)]
        lines.append("".join(f" {value: .12e}" for value in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


# LOOP GAIN

def test_loop_gain_is_exact_under_load():
    frequency = sweep()
    gain = loop_gain(*break_runs(frequency))
    assert np.max(np.abs(gain / two_pole(frequency) - 1)) < 1e-9


def test_voltage_ratio_alone_misses_the_load():
    # The load is heavy enough that a light-load shortcut, the voltage ratio
    # alone, fails the margins of the case by far.
    frequency = sweep()
    voltage_run, _ = break_runs(frequency)
    shortcut = margins(frequency, -voltage_run.driver_voltage / voltage_run.load_voltage)
    unity_gain, phase_margin = two_pole_unity()
    assert abs(shortcut.unity_gain_hz / unity_gain - 1) > 10 * FREQUENCY_TOLERANCE
    assert abs(shortcut.phase_margin_deg - phase_margin) > 20 * PHASE_TOLERANCE


@pytest.mark.parametrize("voltage, current", [(1.0, 1.0), (0.5, 2e-3), (3.0, 40.0)])
def test_injection_amplitudes_cancel(voltage, current):
    frequency = sweep()
    gain = loop_gain(*break_runs(frequency, voltage=voltage, current=current))
    assert np.max(np.abs(gain / two_pole(frequency) - 1)) < 1e-9


def test_runs_from_files(tmp_path):
    frequency = sweep()
    voltage_run, current_run = break_runs(frequency)
    voltage_run = read_break_run(write_break_run(tmp_path / "voltage.txt", voltage_run), **PROBES)
    current_run = read_break_run(write_break_run(tmp_path / "current.txt", current_run), **PROBES)
    gain = loop_gain(voltage_run, current_run)

    # 12 digits, as the bench writes them, and T falls to -97 dB at the top
    assert np.max(np.abs(gain / two_pole(frequency) - 1)) < 1e-7


# MARGINS

@pytest.mark.parametrize("per_decade", [20, 40])
def test_two_pole_margins(per_decade):
    frequency = sweep(per_decade=per_decade)
    loop = margins(frequency, loop_gain(*break_runs(frequency)))
    unity_gain, phase_margin = two_pole_unity()
    assert loop.dc_gain_db == pytest.approx(20 * math.log10(GAIN), abs=GAIN_TOLERANCE)
    assert loop.unity_gain_hz == pytest.approx(unity_gain, rel=FREQUENCY_TOLERANCE)
    assert loop.phase_margin_deg == pytest.approx(phase_margin, abs=PHASE_TOLERANCE)
    assert loop.unity_crossings == 1


def test_doubled_gain_is_told_apart():
    frequency = sweep()
    loop = margins(frequency, loop_gain(*break_runs(frequency, gain=2 * GAIN)))
    unity_gain, phase_margin = two_pole_unity(2 * GAIN)
    assert loop.unity_gain_hz == pytest.approx(unity_gain, rel=FREQUENCY_TOLERANCE)
    assert loop.phase_margin_deg == pytest.approx(phase_margin, abs=PHASE_TOLERANCE)

    # far outside the tolerances of the single gain
    single_unity, single_margin = two_pole_unity()
    assert abs(loop.unity_gain_hz / single_unity - 1) > 20 * FREQUENCY_TOLERANCE
    assert abs(loop.phase_margin_deg - single_margin) > 20 * PHASE_TOLERANCE


def test_three_pole_gain_margin():
    frequency = sweep()
    loop = margins(frequency, loop_gain(*break_runs(frequency, third_pole=THIRD_POLE)))

    # the three phase lags sum to 180 degrees where omega^2 is the sum of the pole pairs
    poles = (FIRST_POLE, SECOND_POLE, THIRD_POLE)
    omega = math.sqrt(poles[0] * poles[1] + poles[0] * poles[2] + poles[1] * poles[2])
    magnitude = GAIN / math.prod(math.hypot(1, omega / pole) for pole in poles)
    assert loop.phase_crossover
    assert loop.gain_margin_hz == pytest.approx(omega / (2 * math.pi), rel=FREQUENCY_TOLERANCE)
    assert loop.gain_margin_db == pytest.approx(-20 * math.log10(magnitude), abs=GAIN_TOLERANCE)

    unity_gain, phase_margin = dense_unity(poles)
    assert loop.unity_gain_hz == pytest.approx(unity_gain, rel=FREQUENCY_TOLERANCE)
    assert loop.phase_margin_deg == pytest.approx(phase_margin, abs=PHASE_TOLERANCE)


def test_phase_never_reaches_crossover():
    # Two poles lag 180 degrees only at infinite frequency, so the margin is
    # read at the end of the sweep, where the lag is greatest.
    frequency = sweep()
    loop = margins(frequency, loop_gain(*break_runs(frequency)))
    assert not loop.phase_crossover
    assert loop.gain_margin_hz == frequency[-1]
    assert loop.gain_margin_db == pytest.approx(-20 * math.log10(abs(two_pole(frequency[-1]))),
                                                abs=1e-6)


def test_lag_greatest_inside_the_sweep():
    # a zero at 1 GHz turns the phase back up before the sweep ends
    frequency = sweep()
    zero = 1 + 2j * np.pi * frequency / (2 * math.pi * 1e9)
    gain = two_pole(frequency) * zero
    loop = margins(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    lagging = frequency[np.argmin(phase)]
    assert not loop.phase_crossover
    assert frequency[0] < loop.gain_margin_hz < frequency[-1]
    assert loop.gain_margin_hz == lagging


def test_least_phase_margin_of_several_crossings():
    # a resonance lifts |T| above unity again at 500 MHz
    frequency = sweep()
    s = 2j * np.pi * frequency
    resonance = 2 * math.pi * 500e6
    peak = resonance ** 2 / (s ** 2 + s * resonance / 400 + resonance ** 2)
    loop = margins(frequency, two_pole(frequency) * peak)
    assert loop.unity_crossings == 3
    unity_gain, phase_margin = two_pole_unity()
    assert loop.phase_margin_deg < phase_margin - 30
    assert loop.unity_gain_hz > 400e6


# LOOP ERRORS

def test_swapped_break_source():
    frequency = sweep()
    voltage_run, current_run = break_runs(frequency)
    voltage_run = voltage_run._replace(driver_voltage=voltage_run.load_voltage,
                                       load_voltage=voltage_run.driver_voltage,
                                       break_current=-voltage_run.break_current)
    with pytest.raises(MeasurementError, match="orientation"):
        loop_gain(voltage_run, current_run)


def test_swapped_current_meter():
    frequency = sweep()
    voltage_run, current_run = break_runs(frequency)
    current_run = current_run._replace(injected_current=-current_run.injected_current)
    with pytest.raises(MeasurementError, match="orientation"):
        loop_gain(voltage_run, current_run)


def test_swapped_runs():
    frequency = sweep()
    voltage_run, current_run = break_runs(frequency)
    with pytest.raises(MeasurementError, match="swapped"):
        loop_gain(current_run, voltage_run)


def test_positive_feedback():
    frequency = sweep()
    with pytest.raises(MeasurementError, match="not negative feedback"):
        margins(frequency, -two_pole(frequency))


def test_sweep_starts_above_dc():
    frequency = sweep(start=1e6)
    with pytest.raises(MeasurementError, match="start the sweep lower"):
        margins(frequency, two_pole(frequency))


def test_sweep_ends_before_unity_gain():
    frequency = sweep(stop=10e6)
    with pytest.raises(MeasurementError, match="stays above unity"):
        margins(frequency, two_pole(frequency))


def test_loop_below_unity():
    frequency = sweep()
    with pytest.raises(MeasurementError, match="below unity"):
        margins(frequency, two_pole(frequency) / 1000)


def test_runs_on_different_sweeps():
    voltage_run, _ = break_runs(sweep())
    _, current_run = break_runs(sweep(per_decade=40))
    with pytest.raises(MeasurementError, match="shape|frequencies"):
        loop_gain(voltage_run, current_run)


@pytest.mark.parametrize("field", ["driver_voltage", "load_voltage", "break_current"])
def test_non_finite_reading(field):
    frequency = sweep()
    voltage_run, current_run = break_runs(frequency)
    values = getattr(current_run, field).copy()
    values[40] = complex(math.nan, 0)
    with pytest.raises(MeasurementError, match="non-finite"):
        loop_gain(voltage_run, current_run._replace(**{field: values}))


def test_garbled_reading():
    frequency = sweep()
    voltage_run, current_run = break_runs(frequency)
    with pytest.raises(MeasurementError, match="one value a frequency"):
        loop_gain(voltage_run._replace(load_voltage=voltage_run.load_voltage[:-1]), current_run)
    with pytest.raises(MeasurementError, match="not numeric"):
        loop_gain(voltage_run._replace(break_current=["open"] * frequency.size), current_run)
    with pytest.raises(MeasurementError, match="non-finite"):
        margins(frequency, np.full(frequency.size, math.inf + 0j))
    with pytest.raises(MeasurementError, match="shape"):
        margins(frequency, two_pole(frequency)[:-1])


# READING

def test_read_simulated_head():
    vectors = read_ac_wrdata(CASES / "loop_voltage_head.txt")
    assert list(vectors) == ["frequency", "v(loop_out)", "v(loop_in)", "i(vbreak)", "i(vinject)"]
    assert vectors["frequency"][1] == pytest.approx(1.059253725177e3)
    assert vectors["v(loop_in)"][0] == pytest.approx(-4.441602615764e-3 - 1.705301287841e-5j)
    assert np.all(vectors["i(vinject)"] == 0)


@pytest.mark.parametrize("case, message", [
    ("loop_missing.txt", "no such file"),
    ("wrdata_empty.txt", "empty file"),
    ("loop_no_frequency.txt", "frequency must be the first column"),
    ("loop_unpaired.txt", "real and an imaginary column"),
    ("loop_short_row.txt", ":5: 8 fields, header names 9"),
    ("loop_text_field.txt", ":3: non-numeric field"),
    ("loop_nan.txt", ":4: non-finite value"),
    ("loop_one_row.txt", "1 data rows"),
    ("loop_frequency_backwards.txt", ":6: frequency does not increase"),
])
def test_read_rejects(case, message):
    with pytest.raises(MeasurementError, match=message):
        read_ac_wrdata(CASES / case)


def test_read_missing_vector():
    with pytest.raises(MeasurementError, match=r"no vector i\(vprobe\)"):
        read_break_run(CASES / "loop_voltage_head.txt", **{**PROBES, "injected_current": "i(vprobe)"})


# CODE STEP

STEP_TIME = 0.5e-9
EDGES = (20e-9, 220e-9)
STOP = 420e-9
WINDOW = 10e-9
DAMPING = 0.63
NATURAL = 2 * math.pi * 15e6
LAG = 10e-9  # first-order time constant


def second_order(elapsed):
    damped = NATURAL * math.sqrt(1 - DAMPING ** 2)
    decay = np.exp(-DAMPING * NATURAL * elapsed)
    ratio = DAMPING / math.sqrt(1 - DAMPING ** 2)
    return 1 - decay * (np.cos(damped * elapsed) + ratio * np.sin(damped * elapsed))


def first_order(elapsed):
    return 1 - np.exp(-elapsed / LAG)


def stepped(time, levels, response):
    values = np.full(time.shape, levels[0], dtype=float)
    for edge, before, after in zip(EDGES, levels, levels[1:]):
        elapsed = np.clip(time - edge, 0, None)
        values += (after - before) * response(elapsed)
    return values


def record_time(step=STEP_TIME):
    return np.arange(round(STOP / step) + 1) * step


def settle_reference(response, band=0.01):
    # last time outside the band on a 1 ps grid
    elapsed = np.arange(0, 200e-9, 1e-12)
    return elapsed[np.flatnonzero(np.abs(response(elapsed) - 1) > band)[-1]]


def second_order_overshoot():
    return 100 * math.exp(-math.pi * DAMPING / math.sqrt(1 - DAMPING ** 2))


@pytest.mark.parametrize("levels", [
    (5.55e-3, 5.90e-3, 6.24e-3),  # rising, rising
    (6.24e-3, 5.90e-3, 5.55e-3),  # falling, falling
    (5.55e-3, 5.90e-3, 5.55e-3),  # rising, then falling
    (5.90e-3, 5.55e-3, 5.90e-3),  # falling, then rising
])
def test_second_order_steps(levels):
    time = record_time()
    values = stepped(time, levels, second_order)
    for edge, stop, before, after in zip(EDGES, EDGES[1:] + (STOP,), levels, levels[1:]):
        step = code_step(time, values, edge, stop, WINDOW)
        assert step.initial == pytest.approx(before, rel=1e-6)
        assert step.final == pytest.approx(after, rel=1e-6)
        assert step.overshoot_pct == pytest.approx(second_order_overshoot(), abs=0.01)
        assert step.settle_time == pytest.approx(settle_reference(second_order), abs=0.1e-9)


def test_step_without_overshoot():
    time = record_time()
    values = stepped(time, (5.55e-3, 5.90e-3, 5.55e-3), first_order)
    for edge, stop in zip(EDGES, EDGES[1:] + (STOP,)):
        step = code_step(time, values, edge, stop, WINDOW)
        assert step.overshoot_pct == 0
        assert step.settle_time == pytest.approx(LAG * math.log(100), abs=0.05e-9)


def test_glitch_against_the_step():
    # a dip as the code carries from 7 to 8 is no overshoot
    time = record_time()
    values = stepped(time, (5.55e-3, 5.90e-3, 5.90e-3), first_order)
    glitch = (time > EDGES[0]) & (time < EDGES[0] + 3e-9)
    values[glitch] -= 0.2e-3
    step = code_step(time, values, EDGES[0], EDGES[1], WINDOW)
    assert step.overshoot_pct == 0
    assert step.settle_time == pytest.approx(LAG * math.log(100), abs=0.05e-9)


def test_step_time_of_one_nanosecond():
    time = record_time(1e-9)
    values = stepped(time, (5.55e-3, 5.90e-3, 6.24e-3), second_order)
    step = code_step(time, values, EDGES[0], EDGES[1], WINDOW)
    assert step.overshoot_pct == pytest.approx(second_order_overshoot(), abs=0.05)
    assert step.settle_time == pytest.approx(settle_reference(second_order), abs=0.5e-9)


# CODE STEP ERRORS

def test_step_not_settled():
    time = record_time()
    values = stepped(time, (5.55e-3, 5.90e-3, 6.24e-3), lambda elapsed: 1 - np.exp(-elapsed / 100e-9))
    with pytest.raises(MeasurementError, match="does not settle"):
        code_step(time, values, EDGES[0], EDGES[1], WINDOW)


def test_no_step():
    time = record_time()
    with pytest.raises(MeasurementError, match="no step"):
        code_step(time, np.full(time.shape, 5.9e-3), EDGES[0], EDGES[1], WINDOW)


def test_not_settled_before_the_step():
    time = record_time()
    values = stepped(time, (5.55e-3, 5.90e-3, 6.24e-3), second_order)
    with pytest.raises(MeasurementError, match="not settled before"):
        code_step(time, values, EDGES[0] + 15e-9, EDGES[1], WINDOW)


def test_windows_outside_the_record():
    time = record_time()
    values = stepped(time, (5.55e-3, 5.90e-3, 6.24e-3), second_order)
    with pytest.raises(MeasurementError, match="does not fit"):
        code_step(time, values, 5e-9, EDGES[1], WINDOW)
    with pytest.raises(MeasurementError, match="does not fit"):
        code_step(time, values, EDGES[1], STOP + 1e-9, WINDOW)


def test_garbled_step_record():
    time = record_time()
    values = stepped(time, (5.55e-3, 5.90e-3, 6.24e-3), second_order)
    with pytest.raises(MeasurementError, match="shape"):
        code_step(time, values[:-1], EDGES[0], EDGES[1], WINDOW)
    with pytest.raises(MeasurementError, match="not numeric"):
        code_step(time, ["high"] * time.size, EDGES[0], EDGES[1], WINDOW)
    with pytest.raises(MeasurementError, match="not real"):
        code_step(time, values + 0j, EDGES[0], EDGES[1], WINDOW)
    broken = values.copy()
    broken[100] = math.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        code_step(time, broken, EDGES[0], EDGES[1], WINDOW)
    with pytest.raises(MeasurementError, match="does not increase"):
        code_step(time[::-1], values, EDGES[0], EDGES[1], WINDOW)


# BENCH POST SCRIPT

def write_bench_folder(folder, third_pole=THIRD_POLE):
    frequency = sweep(per_decade=40)
    voltage_run, current_run = break_runs(frequency, third_pole=third_pole)
    write_break_run(folder / "loop_voltage.txt", voltage_run)
    write_break_run(folder / "loop_current.txt", current_run)
    time = record_time()
    values = stepped(time, (5.55e-3, 5.90e-3, 6.24e-3), second_order)
    lines = [" time                output_current     "]
    lines += [f" {moment: .12e}  {value: .12e} " for moment, value in zip(time, values)]
    (folder / "loop_step.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    loop_post.main()
    lines = capsys.readouterr().out.splitlines()
    comments = [line for line in lines if line.startswith("#")]
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    return {name: float(value) for name, value in figures.items()}, comments


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    write_bench_folder(tmp_path)
    figures, _ = run_post(tmp_path, monkeypatch, capsys)
    unity_gain, phase_margin = dense_unity((FIRST_POLE, SECOND_POLE, THIRD_POLE))
    assert set(figures) == {"phase_margin_deg", "gain_margin_db", "unity_gain_mhz", "dc_gain_db",
                            "code_step_overshoot_pct", "code_step_settle_ns"}
    assert figures["phase_margin_deg"] == pytest.approx(phase_margin, abs=PHASE_TOLERANCE)
    assert figures["unity_gain_mhz"] == pytest.approx(unity_gain / 1e6, rel=FREQUENCY_TOLERANCE)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=GAIN_TOLERANCE)
    assert figures["code_step_overshoot_pct"] == pytest.approx(second_order_overshoot(), abs=0.01)
    assert figures["code_step_settle_ns"] == pytest.approx(settle_reference(second_order) * 1e9, abs=0.1)


def test_post_without_crossover(tmp_path, monkeypatch, capsys):
    write_bench_folder(tmp_path, third_pole=None)
    figures, comments = run_post(tmp_path, monkeypatch, capsys)
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(abs(two_pole(10e9))), abs=0.01)
    assert any("stays above -180 degrees" in comment for comment in comments)


@pytest.mark.parametrize("name", ["loop_voltage.txt", "loop_current.txt", "loop_step.txt"])
def test_post_missing_file(tmp_path, monkeypatch, name):
    write_bench_folder(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="no such file"):
        loop_post.main()
