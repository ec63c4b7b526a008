import argparse
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from PIL import Image

from benches import im3_post
from benches.drive_post import FREQUENCY, PERIODS, gate_capacitance, step_files
from kealin.compression import am_pm, p1db, step_gain
from kealin.settle import paired_files, read_record
from kealin.waveform import MeasurementError, increasing, read_table

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "kealin.limits.toml"
TRIM_SEARCH = ROOT / "benches" / "trim.inc"
RUN = "build/signoff/kealin/spec"
OUT = "doc/plots"

DPI = 100
PALETTE = 64  # colours kept in each PNG, which keeps a plot near 25 kB
BAND_HZ = (1.92e9, 1.98e9)
CODES = 16
COLOURS = ("black", "tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")
SPARAM_FILES = {
    "band": ("sparam_band.txt", ("frequency", "gain", "input_return")),
    "wide": ("sparam_wide.txt", ("frequency", "gain", "input_return", "rollett", "edwards")),
}

TRANSISTOR = ("kealin_out and kealin_bias simulated from their extracted layouts, "
              "kealin_pre and kealin_interstage from schematic")
MODEL = "behavioural model of each corner, fitted by the model bench (model/CORNER/model.json)"


class DatasheetError(ValueError):
    pass


# SPECIFICATION

def corners(limits=LIMITS):
    table = _limits(limits)
    found = []
    for entry in table.get("corner", []):
        try:
            found.append((str(entry["name"]), float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{limits}: corner {entry.get('name', '?')} lacks its vdd or temp") from None
    if not found:
        raise DatasheetError(f"{limits}: no corner")
    return found


def limit(name, bound, limits=LIMITS):
    rows = [row for row in _limits(limits).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get(bound), (int, float)):
        raise DatasheetError(f"{limits}: no single row {name} with a {bound}")
    return float(rows[0][bound])


def _limits(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def iq_goal_ma(search=TRIM_SEARCH):
    try:
        found = re.findall(r"^set iq_goal = ([0-9.]+)\s*$", Path(search).read_text(), re.M)
    except OSError as error:
        raise DatasheetError(f"{search}: {error}") from None
    if len(found) != 1:
        raise DatasheetError(f"{search}: {len(found)} lines set iq_goal, need exactly 1")
    return float(found[0])


def iq_band_ma(goal_ma, error_pct):
    return goal_ma * (1 - error_pct / 100), goal_ma * (1 + error_pct / 100)


# RUN FOLDERS

def run_folder(run, bench, corner):
    folder = Path(run) / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run folder of bench {bench} at {corner}")
    return folder


def read_columns(path, names):
    header, table, numbers = read_table(path)
    if tuple(header) != names:
        raise DatasheetError(f"{path}: columns {' '.join(header)}, need {' '.join(names)}")
    if not table[0, 0] > 0:
        raise DatasheetError(f"{path}: {names[0]} must be positive")
    increasing(path, table[:, 0], numbers, names[0])
    return {name: table[:, index] for index, name in enumerate(names)}


def read_sparam(folder):
    return {sweep: read_columns(Path(folder) / name, columns) for sweep, (name, columns) in SPARAM_FILES.items()}


def read_drive(folder):
    steps = []
    for _, late in step_files(folder):
        node = read_record(late, ("source", "output"), FREQUENCY, PERIODS)
        steps.append(step_gain(node["time"], node["source"], node["output"], FREQUENCY))
    steps.sort(key=lambda step: step.input_dbm)
    phase = am_pm([(step.output_dbm, step.phase_deg) for step in steps])
    return {
        "input_dbm": np.array([step.input_dbm for step in steps]),
        "output_dbm": np.array([step.output_dbm for step in steps]),
        "gain_db": np.array([step.gain_db for step in steps]),
        "am_pm_output_dbm": np.array([output for output, _ in phase]),
        "am_pm_deg": np.array([change for _, change in phase]),
        "p1db": p1db([(step.input_dbm, step.output_dbm) for step in steps]),
    }


def read_gatecap(folder):
    rows = []
    for _, late in step_files(folder):
        node = read_record(late, ("source", "output", "gate", "m1_current", "comp_current"), FREQUENCY, PERIODS)
        step = step_gain(node["time"], node["source"], node["output"], FREQUENCY)
        rows.append((step.output_dbm, *gate_capacitance(node)))
    rows.sort()
    output, total, alone = (np.array(column) for column in zip(*rows))
    for name, capacitance in (("M1 and M3", total), ("M1 alone", alone)):
        if not np.all(capacitance > 0):
            raise DatasheetError(f"{folder}: Ceff of {name} is not positive at every step, check the probe direction")
    return {"output_dbm": output, "total_ff": total * 1e15, "alone_ff": alone * 1e15}


def read_im3(folder):
    points = []
    for run, (early, late) in paired_files(folder, "im3_run_*_target_*").items():
        if not re.fullmatch(r"im3_run_\d+_target_-?\d+", run):
            raise DatasheetError(f"{folder}: {run} is not a two-tone run")
        result, *_ = im3_post.measure(early, late)
        points.append((result.total_dbm, result.im3_dbc))
    if len(points) < 2:
        raise DatasheetError(f"{folder}: {len(points)} two-tone runs, need at least 2")
    points.sort()
    return {"total_dbm": np.array([total for total, _ in points]), "im3_dbc": np.array([im3 for _, im3 in points])}


# MODEL RECORD

def _numbers(value, what, count=None):
    if not isinstance(value, list) or not all(isinstance(entry, (int, float)) and not isinstance(entry, bool)
                                              for entry in value):
        raise DatasheetError(f"{what}: need a list of numbers")
    array = np.array(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise DatasheetError(f"{what}: non-finite value")
    if count is not None and array.size != count:
        raise DatasheetError(f"{what}: {array.size} values, need {count}")
    return array


def _number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {key} is missing or not a finite number")
    return float(value)


def _table(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise DatasheetError(f"{where}: {key} is missing or not a table")
    return value


def read_model(folder):
    path = Path(folder) / "model.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a table")

    sweep = _table(data, "sweep", path)
    output = _numbers(sweep.get("output_dbm"), f"{path}: sweep.output_dbm")
    im3 = _numbers(sweep.get("im3_dbc"), f"{path}: sweep.im3_dbc", output.size)
    if output.size < 2 or np.any(np.diff(output) <= 0):
        raise DatasheetError(f"{path}: sweep.output_dbm must rise through 2 or more levels")

    where = f"{path}: transistor"
    transistor = _table(data, "transistor", path)
    run = {key: _number(transistor, key, where) for key in ("total_dbm", "lower_dbc", "upper_dbc", "im3_dbc")}
    if abs(run["im3_dbc"] - max(run["lower_dbc"], run["upper_dbc"])) > 0.01:
        raise DatasheetError(f"{where}: im3_dbc {run['im3_dbc']:g} is not the worse of "
                             f"{run['lower_dbc']:g} and {run['upper_dbc']:g}")

    scans = {}
    for key in ("iq_trim_ma", "iq_corner_ma"):
        scans[key] = _numbers(data.get(key), f"{path}: {key}", CODES)
        if not np.all(scans[key] > 0):
            raise DatasheetError(f"{path}: {key} holds a current that is not positive")

    code = data.get("trim_code")
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise DatasheetError(f"{path}: trim_code must be a code from 0 to {CODES - 1}, got {code!r}")
    return {"sweep_dbm": output, "sweep_dbc": im3, "transistor": run, "trim_code": code, **scans}


# READING A RUN

def read_plot(name, run, corner):
    if name == "sparam":
        return read_sparam(run_folder(run, "sparam", corner))
    if name == "drive":
        return read_drive(run_folder(run, "drive", corner))
    if name == "gatecap":
        return read_gatecap(run_folder(run, "drive", corner))
    if name == "im3":
        model = read_model(run_folder(run, "model", corner))
        return {"bench": read_im3(run_folder(run, "im3", corner)), "model": model}
    if name == "iq":
        return read_model(run_folder(run, "model", corner))
    raise DatasheetError(f"no plot {name}")


def read_run(run, names, corner_list):
    if not Path(run).is_dir():
        raise DatasheetError(f"{run}: no run folder")
    data = {}
    for name in names:
        data[name] = {}
        for corner, *_ in corner_list:
            try:
                data[name][corner] = read_plot(name, run, corner)
            except MeasurementError as error:
                raise DatasheetError(f"{name} at {corner}: {error}") from None
    return data


# DRAWING

def shown(run):
    path = Path(run).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def figure(columns, title, run, source, width=None):
    width = width or 3.4 * columns
    height = 3.4
    lines = [f"Generated by make datasheet from {shown(run)}."]
    lines += [line for paragraph in source.split("\n") for line in textwrap.wrap(paragraph, int(width * 24))]
    fig = Figure(figsize=(width, height), dpi=DPI, layout="constrained")
    axes = fig.subplots(1, columns, squeeze=False)
    footer = (0.1 * len(lines) + 0.05) / height  # of the height, for the small print
    fig.get_layout_engine().set(rect=(0, footer, 1, 1 - footer))
    fig.suptitle(title, fontsize=10)
    fig.text(0.005, 0.005, "\n".join(lines), fontsize=6, color="0.35", ha="left", va="bottom")
    for axis in axes[0]:
        axis.grid(True, color="0.88", linewidth=0.6)
        axis.tick_params(labelsize=7)
    return fig, axes[0]


def label(axis, x, y):
    axis.set_xlabel(x, fontsize=8)
    axis.set_ylabel(y, fontsize=8)


def corner_legend(axis, corner_list, extra=(), outside=False):
    handles = [Line2D([], [], color=COLOURS[index % len(COLOURS)], label=f"{name} ({vdd:.1f} V, {temp:g} C)")
               for index, (name, vdd, temp) in enumerate(corner_list)]
    place = {"loc": "center left", "bbox_to_anchor": (1.02, 0.5)} if outside else {"loc": "best"}
    axis.legend(handles=[*handles, *extra], fontsize=6, **place)


def draw_sparam(data, corner_list, run, limits=LIMITS):
    fig, (gain, input_return, stability) = figure(
        3, "Small-signal gain, input match and stability at the trimmed code", run, f"Transistor level: {TRANSISTOR}.")
    for index, (corner, *_) in enumerate(corner_list):
        colour = COLOURS[index % len(COLOURS)]
        wide, band = data[corner]["wide"], data[corner]["band"]
        near = (wide["frequency"] >= 1e9) & (wide["frequency"] <= 3e9)
        gain.plot(wide["frequency"][near] / 1e9, wide["gain"][near], color=colour, linewidth=1)
        gain.plot(band["frequency"] / 1e9, band["gain"], ".", color=colour, markersize=3)
        input_return.plot(wide["frequency"][near] / 1e9, wide["input_return"][near], color=colour, linewidth=1)
        input_return.plot(band["frequency"] / 1e9, band["input_return"], ".", color=colour, markersize=3)
        stability.plot(wide["frequency"] / 1e9, wide["rollett"], color=colour, linewidth=1)

    band = [edge / 1e9 for edge in BAND_HZ]
    for axis in (gain, input_return):
        axis.axvspan(*band, color="0.9", zorder=0)
    gain.plot(band, [limit("gain", "min", limits)] * 2, "--", color="0.4", linewidth=1)
    input_return.plot(band, [limit("input_return_loss", "max", limits)] * 2, "--", color="0.4", linewidth=1)
    stability.axhline(limit("stability", "min", limits), linestyle="--", color="0.4", linewidth=1)
    stability.set_xscale("log")
    # a log axis would drop a K at or below zero
    positive = all(np.all(data[corner]["wide"]["rollett"] > 0) for corner, *_ in corner_list)
    stability.set_yscale("log" if positive else "symlog", **({} if positive else {"linthresh": 1}))

    label(gain, "Frequency (GHz)", "Gain |S21|² (dB)")
    label(input_return, "Frequency (GHz)", "S11 (dB)")
    label(stability, "Frequency (GHz)", "Rollett K")
    limit_line = Line2D([], [], linestyle="--", color="0.4", label="limit, over the band")
    corner_legend(gain, corner_list, [limit_line])
    return fig


def draw_drive(data, corner_list, run):
    fig, (output, gain, phase) = figure(
        3, "Single tone at 1950 MHz, trimmed code", run, f"Transistor level: {TRANSISTOR}.")
    for index, (corner, *_) in enumerate(corner_list):
        colour = COLOURS[index % len(COLOURS)]
        steps = data[corner]
        output.plot(steps["input_dbm"], steps["output_dbm"], ".-", color=colour, linewidth=1, markersize=3)
        compression = steps["p1db"]
        output.plot(compression.input_dbm, compression.output_dbm, "o", color=colour, fillstyle="none", markersize=5)
        gain.plot(steps["input_dbm"], steps["gain_db"], ".-", color=colour, linewidth=1, markersize=3)
        phase.plot(steps["am_pm_output_dbm"], steps["am_pm_deg"], ".-", color=colour, linewidth=1, markersize=3)

    label(output, "Available input power (dBm)", "Output power (dBm)")
    label(gain, "Available input power (dBm)", "Transducer gain (dB)")
    label(phase, "Output power (dBm)", "AM-PM, phase from the lowest drive (deg)")
    marker = Line2D([], [], linestyle="none", marker="o", fillstyle="none", color="0.3", label="P1dB")
    corner_legend(output, corner_list, [marker])
    return fig


def draw_gatecap(data, corner_list, run):
    fig, (absolute, change) = figure(
        2, "Effective capacitance of the output gate against drive", run, f"Transistor level: {TRANSISTOR}.")
    for index, (corner, *_) in enumerate(corner_list):
        colour = COLOURS[index % len(COLOURS)]
        steps = data[corner]
        for key, style in (("total_ff", ".-"), ("alone_ff", ".--")):
            capacitance = steps[key]
            absolute.plot(steps["output_dbm"], capacitance, style, color=colour, linewidth=1, markersize=3)
            change.plot(steps["output_dbm"], 100 * (capacitance / capacitance[0] - 1), style,
                        color=colour, linewidth=1, markersize=3)

    label(absolute, "Output power (dBm)", "Ceff (fF)")
    label(change, "Output power (dBm)", "Change from the lowest drive (%)")
    styles = [Line2D([], [], linestyle="-", color="0.3", label="M1 and M3"),
              Line2D([], [], linestyle="--", color="0.3", label="M1 alone")]
    corner_legend(absolute, corner_list, styles)
    return fig


def draw_im3(data, corner_list, run, limits=LIMITS):
    fig, (axis,) = figure(
        1, "Two-tone IM3, 1945 and 1955 MHz", run,
        f"Transistor level (im3 bench, model bench's own two-tone run): {TRANSISTOR}.\nModel: {MODEL}.", 7.0)
    for index, (corner, *_) in enumerate(corner_list):
        colour = COLOURS[index % len(COLOURS)]
        bench, model = data[corner]["bench"], data[corner]["model"]
        axis.plot(model["sweep_dbm"], model["sweep_dbc"], "-", color=colour, linewidth=1)
        axis.plot(bench["total_dbm"], bench["im3_dbc"], "o", color=colour, markersize=3)
        axis.plot(model["transistor"]["total_dbm"], model["transistor"]["im3_dbc"], "D", color=colour,
                  fillstyle="none", markersize=5)
    axis.axhline(limit("im3_6dbm", "max", limits), linestyle="--", color="0.4", linewidth=1)

    label(axis, "Total output power (dBm)", "IM3, worse side (dBc)")
    styles = [Line2D([], [], linestyle="-", color="0.3", label="model"),
              Line2D([], [], linestyle="none", marker="o", markersize=3, color="0.3", label="transistor, im3 bench"),
              Line2D([], [], linestyle="none", marker="D", fillstyle="none", color="0.3",
                     label="transistor, model bench"),
              Line2D([], [], linestyle="--", color="0.4", label="limit")]
    corner_legend(axis, corner_list, styles, outside=True)
    return fig


def draw_iq(data, corner_list, run, limits=LIMITS, search=TRIM_SEARCH):
    fig, (trim, held) = figure(
        2, "Output-stage quiescent current against trim code", run,
        f"Transistor level (model bench code scan, model/CORNER/model.json): {TRANSISTOR}.")
    goal = iq_goal_ma(search)
    low, high = iq_band_ma(goal, limit("iq_trim", "max", limits))
    for axis in (trim, held):
        axis.axhspan(low, high, color="0.9", zorder=0)
        axis.axhline(goal, linestyle="--", color="0.4", linewidth=1)
    codes = np.arange(CODES)
    for index, (corner, *_) in enumerate(corner_list):
        colour = COLOURS[index % len(COLOURS)]
        scan = data[corner]
        code = scan["trim_code"]
        for axis, key in ((trim, "iq_trim_ma"), (held, "iq_corner_ma")):
            axis.plot(codes, scan[key], ".-", color=colour, linewidth=1, markersize=3)
            axis.plot(code, scan[key][code], "o", color=colour, fillstyle="none", markersize=6)

    trim.set_title("at 27 C and 3.3 V, where the code is chosen", fontsize=8)
    held.set_title("at the corner, with the chosen code held", fontsize=8)
    for axis in (trim, held):
        label(axis, "Trim code", "Iq (mA)")
        axis.set_xticks(range(0, CODES, 3))
    extra = [Line2D([], [], linestyle="none", marker="o", fillstyle="none", color="0.3", label="chosen code"),
             Line2D([], [], linestyle="--", color="0.4", label=f"target {goal:g} mA, band of iq_trim")]
    corner_legend(trim, corner_list, extra)
    return fig


PLOTS = {
    "sparam": ("sparam.png", draw_sparam),
    "drive": ("drive.png", draw_drive),
    "im3": ("im3.png", draw_im3),
    "gatecap": ("gatecap.png", draw_gatecap),
    "iq": ("iq.png", draw_iq),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.plots")
    parser.add_argument("--run", default=RUN, help=f"spec folder of a signoff run (default {RUN})")
    parser.add_argument("--out", default=OUT, help=f"folder for the PNGs (default {OUT})")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)} (default all)")
    args = parser.parse_args(argv)
    names = args.plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {unknown[0]}; the plots are {', '.join(PLOTS)}")

    # Every input is read before the first PNG is written, so a failed run
    # leaves no new plot beside old ones.
    try:
        corner_list = corners()
        data = read_run(args.run, names, corner_list)
        figures = {name: PLOTS[name][1](data[name], corner_list, args.run) for name in names}
    except (DatasheetError, MeasurementError) as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, fig in figures.items():
        path = out / PLOTS[name][0]
        save(fig, path)
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


def save(fig, path):
    canvas = FigureCanvasAgg(fig)
    canvas.draw()
    image = Image.fromarray(np.asarray(canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=PALETTE).save(path, optimize=True, dpi=(DPI, DPI))


if __name__ == "__main__":
    sys.exit(main())
