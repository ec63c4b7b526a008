import copy
import json
import math
import shutil

import numpy as np
import pytest

from doc import plots
from doc.plots import DatasheetError
from kealin.waveform import MeasurementError

CASES = plots.ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FREQUENCY = 1.95e9
STEP = 10e-12
SETTLE = 30e-9
GAP = 100e-9


def model_case():
    return json.loads((CASES / "plots_model.json").read_text())


def sparam_run(root, corners=CORNERS, wide="plots_sparam_wide.txt"):
    for corner in corners:
        folder = root / "sparam" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "plots_sparam_band.txt", folder / "sparam_band.txt")
        shutil.copy(CASES / wide, folder / "sparam_wide.txt")
    return root


def model_run(root, data):
    for corner in CORNERS:
        folder = root / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.json").write_text(json.dumps(data))
    return root


# SPECIFICATION

def test_corners_from_the_limits():
    assert plots.corners() == [("tt", 3.3, 27), ("ss_cold", 3.0, -40), ("ss_hot", 3.0, 85),
                               ("ff_cold", 3.6, -40), ("ff_hot", 3.6, 85)]


def test_iq_band():
    assert plots.iq_goal_ma() == 7.0
    assert plots.limit("iq_trim", "max") == 10
    assert plots.iq_band_ma(7.0, 10) == pytest.approx((6.3, 7.7))


def test_iq_goal_set_twice(tmp_path):
    search = tmp_path / "trim.inc"
    search.write_text("set iq_goal = 7.0\nset iq_goal = 6.0\n")
    with pytest.raises(DatasheetError, match="2 lines set iq_goal"):
        plots.iq_goal_ma(search)


# S-PARAMETERS

def test_sparam_read(tmp_path):
    data = plots.read_sparam(sparam_run(tmp_path, ["tt"]) / "sparam" / "tt")
    assert data["band"]["gain"].tolist() == [19.8, 19.6, 19.3]
    assert data["band"]["input_return"][1] == -23.5
    assert data["wide"]["frequency"][0] == 1e8
    assert data["wide"]["rollett"][2] == 85.0
    assert data["wide"]["edwards"][2] == 1.3


def test_sparam_garbled_record(tmp_path):
    run = sparam_run(tmp_path, ["tt"], wide="plots_sparam_garbled.txt")
    with pytest.raises(MeasurementError, match="sparam_wide.txt:3: non-numeric"):
        plots.read_sparam(run / "sparam" / "tt")


def test_sparam_columns_out_of_order(tmp_path):
    run = sparam_run(tmp_path, ["tt"])
    band = run / "sparam" / "tt" / "sparam_band.txt"
    lines = band.read_text().splitlines()
    band.write_text("\n".join([" frequency input_return gain", *lines[1:]]) + "\n")
    with pytest.raises(DatasheetError, match="columns frequency input_return gain"):
        plots.read_sparam(run / "sparam" / "tt")


# DRIVE

def write_pair(folder, write_wrdata, name, columns_at):
    paths = []
    for record, start in (("early", SETTLE), ("late", SETTLE + GAP)):
        time = start + np.arange(2000) * STEP
        write_wrdata(folder / f"{name}_{record}.txt", {"time": time, **columns_at(time)})
        paths.append(folder / f"{name}_{record}.txt")
    return paths


def test_drive_known_steps(tmp_path, write_wrdata):
    # emf peak, voltage gain into 50 ohm, phase of the output in degrees
    steps = [(0.4, 8.5, -6.0), (0.02, 10.0, 0.0), (0.2, 10.0, -2.0)]
    for index, (emf, gain, phase) in enumerate(steps):
        def columns(time, emf=emf, gain=gain, phase=phase):
            carrier = 2 * math.pi * FREQUENCY * time
            return {"source": emf * np.cos(carrier), "output": gain * emf / 2 * np.cos(carrier + math.radians(phase))}
        write_pair(tmp_path, write_wrdata, f"drive_step_{index}", columns)

    data = plots.read_drive(tmp_path)
    available = [10 * math.log10((emf / 2) ** 2 / 100 / 1e-3) for emf in (0.02, 0.2, 0.4)]
    assert data["input_dbm"] == pytest.approx(available, abs=1e-6)
    assert data["gain_db"] == pytest.approx([20.0, 20.0, 20 * math.log10(8.5)], abs=1e-6)
    assert data["output_dbm"] == pytest.approx(data["input_dbm"] + data["gain_db"])
    assert data["am_pm_deg"] == pytest.approx([0.0, -2.0, -6.0], abs=1e-6)
    assert data["p1db"].input_dbm < available[2]


# GATE CAPACITANCE

@pytest.mark.parametrize("m1, m3", [(1.2e-12, 0.9e-12), (0.9e-12, 1.2e-12)])
def test_gatecap_each_device(tmp_path, write_wrdata, m1, m3):
    omega = 2 * math.pi * FREQUENCY
    for index, amplitude in enumerate((0.1, 0.3, 0.5)):
        def columns(time, amplitude=amplitude):
            carrier = omega * time
            slope = amplitude * omega * np.cos(carrier)
            return {"source": 0.2 * np.cos(carrier), "output": 2 * np.cos(carrier),
                    "gate": amplitude * np.sin(carrier), "m1_current": m1 * slope, "comp_current": m3 * slope}
        write_pair(tmp_path, write_wrdata, f"drive_step_{index}", columns)

    data = plots.read_gatecap(tmp_path)
    assert data["alone_ff"] == pytest.approx([m1 * 1e15] * 3, rel=1e-4)
    assert data["total_ff"] == pytest.approx([(m1 + m3) * 1e15] * 3, rel=1e-4)


def test_gatecap_reversed_probe(tmp_path, write_wrdata):
    omega = 2 * math.pi * FREQUENCY
    for index in range(3):
        def columns(time):
            slope = 0.1 * omega * np.cos(omega * time)
            return {"source": 0.2 * np.cos(omega * time), "output": 2 * np.cos(omega * time),
                    "gate": 0.1 * np.sin(omega * time), "m1_current": -1.2e-12 * slope, "comp_current": 0 * slope}
        write_pair(tmp_path, write_wrdata, f"drive_step_{index}", columns)
    with pytest.raises(DatasheetError, match="not positive"):
        plots.read_gatecap(tmp_path)


# TWO TONES

def write_two_tone(folder, write_wrdata, run, lower_dbc, upper_dbc, amplitude=0.3):
    for record, start in (("early", 100e-9), ("late", 200e-9)):
        time = start + np.arange(20000) * STEP
        output = sum(level * np.cos(2 * math.pi * frequency * time) for frequency, level in (
            (1.945e9, amplitude), (1.955e9, amplitude),
            (1.935e9, amplitude * 10 ** (lower_dbc / 20)), (1.965e9, amplitude * 10 ** (upper_dbc / 20))))
        write_wrdata(folder / f"{run}_{record}.txt", {"time": time, "output": output})


@pytest.mark.parametrize("lower, upper", [(-40.0, -46.0), (-46.0, -40.0)])
def test_im3_worse_side(tmp_path, write_wrdata, lower, upper):
    write_two_tone(tmp_path, write_wrdata, "im3_run_0_target_0", lower, upper)
    write_two_tone(tmp_path, write_wrdata, "im3_run_1_target_0", lower - 1, upper - 1, amplitude=0.2)
    data = plots.read_im3(tmp_path)
    assert data["im3_dbc"] == pytest.approx([-41.0, -40.0], abs=0.01)
    totals = [10 * math.log10(2 * amplitude ** 2 / 100 / 1e-3) for amplitude in (0.2, 0.3)]
    assert data["total_dbm"] == pytest.approx(totals, abs=0.01)


def test_im3_garbled_record(tmp_path, write_wrdata):
    write_two_tone(tmp_path, write_wrdata, "im3_run_0_target_0", -40.0, -46.0)
    write_two_tone(tmp_path, write_wrdata, "im3_run_1_target_0", -40.0, -46.0)
    late = tmp_path / "im3_run_1_target_0_late.txt"
    late.write_text(late.read_text().replace("e-", "e+-", 1))
    with pytest.raises(MeasurementError, match="non-numeric"):
        plots.read_im3(tmp_path)


# MODEL RECORD

def test_model_read(tmp_path):
    folder = model_run(tmp_path, model_case()) / "model" / "tt"
    data = plots.read_model(folder)
    assert data["trim_code"] == 8
    assert data["sweep_dbm"][-1] == 6.0
    assert data["sweep_dbc"][0] == -44.0
    assert data["transistor"]["im3_dbc"] == -38.1
    assert data["iq_trim_ma"][8] == pytest.approx(7.9)
    assert data["iq_corner_ma"][0] == pytest.approx(4.6)


@pytest.mark.parametrize("lower, upper", [(-40.0, -38.1), (-38.1, -40.0)])
def test_model_worse_side_either_way(tmp_path, lower, upper):
    data = model_case()
    data["transistor"].update(lower_dbc=lower, upper_dbc=upper, im3_dbc=-38.1)
    assert plots.read_model(model_run(tmp_path, data) / "model" / "tt")["transistor"]["im3_dbc"] == -38.1

    data["transistor"]["im3_dbc"] = -40.0
    shutil.rmtree(tmp_path / "model")
    with pytest.raises(DatasheetError, match="not the worse"):
        plots.read_model(model_run(tmp_path, data) / "model" / "tt")


def without(path):
    def change(data):
        table = data
        for key in path[:-1]:
            table = table[key]
        del table[path[-1]]
    return change


def replaced(path, value):
    def change(data):
        table = data
        for key in path[:-1]:
            table = table[key]
        table[path[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (without(["sweep"]), "sweep is missing"),
    (without(["sweep", "im3_dbc"]), "sweep.im3_dbc: need a list"),
    (without(["transistor", "upper_dbc"]), "upper_dbc is missing"),
    (without(["iq_corner_ma"]), "iq_corner_ma: need a list"),
    (without(["trim_code"]), "trim_code must be"),
    (replaced(["iq_trim_ma"], [7.0] * 15), "15 values, need 16"),
    (replaced(["iq_corner_ma"], [7.0] * 15 + ["7.0"]), "need a list of numbers"),
    (replaced(["iq_corner_ma"], [7.0] * 15 + [float("nan")]), "non-finite"),
    (replaced(["iq_corner_ma"], [7.0] * 15 + [-1.0]), "not positive"),
    (replaced(["trim_code"], 16), "trim_code must be"),
    (replaced(["trim_code"], True), "trim_code must be"),
    (replaced(["sweep", "output_dbm"], [0.0, 1.0, 1.0, 3.0, 4.0, 5.0, 6.0]), "must rise"),
    (replaced(["sweep", "im3_dbc"], [-44.0]), "1 values, need 7"),
    (replaced(["transistor", "total_dbm"], "6"), "total_dbm is missing or not a finite number"),
])
def test_model_garbled(tmp_path, change, message):
    data = copy.deepcopy(model_case())
    change(data)
    with pytest.raises(DatasheetError, match=message):
        plots.read_model(model_run(tmp_path, data) / "model" / "tt")


def test_model_not_json(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text('{"sweep": ')
    with pytest.raises(DatasheetError, match="not JSON"):
        plots.read_model(folder)


# WHOLE RUN

def test_sparam_plot_written(tmp_path, capsys):
    run = sparam_run(tmp_path / "run")
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "plots"), "sparam"]) == 0
    png = tmp_path / "plots" / "sparam.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 60_000


def test_small_print(tmp_path):
    run = sparam_run(tmp_path / "run")
    corner_list = plots.corners()
    fig = plots.draw_sparam(plots.read_run(run, ["sparam"], corner_list)["sparam"], corner_list, run)
    small_print = " ".join(text.get_text() for text in fig.texts)
    assert f"make datasheet from {run}" in small_print
    assert "kealin_out and kealin_bias simulated from their extracted layouts" in small_print
    assert "kealin_pre and kealin_interstage from schematic" in small_print


def test_model_small_print(tmp_path):
    run = model_run(tmp_path / "run", model_case())
    corner_list = plots.corners()
    fig = plots.draw_iq(plots.read_run(run, ["iq"], corner_list)["iq"], corner_list, run)
    assert "model bench" in " ".join(text.get_text() for text in fig.texts)


def test_garbled_record_fails_the_run(tmp_path, capsys):
    run = sparam_run(tmp_path / "run", wide="plots_sparam_garbled.txt")
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "plots"), "sparam"]) == 1
    assert "sparam at tt" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_missing_corner_fails(tmp_path, capsys):
    run = sparam_run(tmp_path / "run", corners=("tt", "ss_cold", "ff_cold", "ff_hot"))
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "plots"), "sparam"]) == 1
    assert "sparam/ss_hot: no run folder" in capsys.readouterr().err


@pytest.mark.parametrize("plot", ["iq", "im3"])
def test_missing_model_folder_fails(tmp_path, capsys, plot):
    run = sparam_run(tmp_path / "run")
    for corner in CORNERS:
        (run / "im3" / corner).mkdir(parents=True)
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "plots"), plot]) == 1
    assert "model/tt: no run folder of bench model" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path / "nothing"), "--out", str(tmp_path / "plots"), "sparam"]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_unknown_plot(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--run", str(tmp_path), "sparams"])
