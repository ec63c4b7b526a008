import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kealin import model
from kealin.im3 import two_tone
from kealin.settle import settled_two_tone
from kealin.waveform import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
LOWER, UPPER = 1.945e9, 1.955e9
COMPRESSION_ALLOWANCE_DB = 1.0  # fit drive above the small-signal estimate
AGREEMENT_REACH_DB = 0.5  # transistor run's total output within this of 6 dBm
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)


class BenchError(RuntimeError):
    pass


# DECKS

def run_deck(folder, name, template, settings, options=""):
    """Write the deck into a folder of its own, run ngspice there and return its printed values."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=False)
    title, body = (ROOT / template).read_text().split("\n", 1)
    body = body.rstrip()
    if not body.endswith(".end"):
        raise BenchError(f"{template} does not end with .end")
    lines = [title,
             f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             body[:-len(".end")]]
    # An empty ".param" line is never written: ngspice took one for an empty
    # ".func" in some runs and stopped before any analysis.
    if settings:
        lines.append(".param " + " ".join(f"{key}={value}" for key, value in settings.items()))
    lines += [options, ".end"]
    (place / "run.sp").write_text("\n".join(lines) + "\n")
    # ngspice's notes on stderr are unbuffered and landed inside a buffered
    # value line of stdout, so the two streams go to files of their own.
    with open(place / "run.log", "w") as log, open(place / "run.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=err)
    text = (place / "run.log").read_text(errors="replace")
    failure = FAILURE.search(text) or FAILURE.search((place / "run.err").read_text(errors="replace"))
    if done.returncode != 0 or failure:
        cause = failure[0].strip() if failure else f"exit status {done.returncode}"
        raise BenchError(f"ngspice failed in {place}: {cause}")
    values = {}
    for key, word in VALUE.findall(text):
        try:
            values[key] = float(word)
        except ValueError:
            raise BenchError(f"{place}/run.log: {key} = {word} is not a number") from None
    return place, values


def bits(code):
    code = model.valid_code(code)
    return {f"b{bit}": (code >> bit) & 1 for bit in range(4)}


def wanted(values, names, place):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{place}/run.log: no value {missing[0]}")
    return [values[name] for name in names]


def fit_record(place, code):
    record = read_wrdata(place / "record_0.txt")
    extraction = model.extract(record["time"], record["source"], record["output"])
    if extraction.halves_gain_db > model.HALVES_GAIN_DB or extraction.halves_phase_deg > model.HALVES_PHASE_DEG:
        raise BenchError(f"code {code}: not settled, the two halves of the record differ by "
                         f"{extraction.halves_gain_db:.3f} dB and {extraction.halves_phase_deg:.2f} deg")
    return extraction


# BENCH

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]

    # Iq against code, and the code the trim search picks
    place, values = run_deck(folder, "scan", "benches/model_scan.sp", {})
    iq_trim = wanted(values, [f"iq_trim_{code}_ma" for code in model.CODES], place)
    iq_corner = wanted(values, [f"iq_corner_{code}_ma" for code in model.CODES], place)
    code = model.trim_search(iq_trim)
    codes = model.neighbour_codes(code)

    # small signal and noise at the trimmed code
    place, values = run_deck(folder, "small", "benches/model_small.sp", bits(code))
    gain_db, noise = wanted(values, ["gain_1950_db", "onoise_2140_dbm_hz"], place)

    # AM-AM and AM-PM at the three codes, one drive for all
    tone_dbm = model.FIT_TOTAL_DBM - 3 - gain_db + COMPRESSION_ALLOWANCE_DB
    fit_emf = 2 * float(model.volts(tone_dbm))
    extractions = {}
    for fitted in codes:
        place, _ = run_deck(folder, f"fit_code_{fitted}", "benches/model_two_tone.sp",
                            bits(fitted) | {"emf": f"{fit_emf:.6g}", "records": 1})
        extractions[fitted] = fit_record(place, fitted)
    corner_model = model.CornerModel(corner, code, {fitted: extraction.stage for fitted, extraction in extractions.items()},
                                     tuple(iq_corner), tuple(iq_trim), noise)
    stage = corner_model.stage

    # transistor two-tone at the drive the fit gives for 6 dBm, settled records
    emf = 2 * model.tone_for_output(stage, model.AGREEMENT_DBM)
    place, _ = run_deck(folder, "im3", "benches/model_two_tone.sp",
                        bits(code) | {"emf": f"{emf:.6g}", "records": 2}, ".option reltol=1e-5")
    early, late = (read_wrdata(place / f"record_{index}.txt") for index in (0, 1))
    early_result = two_tone(early["time"], early["output"], LOWER, UPPER)
    transistor = two_tone(late["time"], late["output"], LOWER, UPPER)
    settling = settled_two_tone(early_result, transistor, "im3")
    if abs(transistor.total_dbm - model.AGREEMENT_DBM) > AGREEMENT_REACH_DB:
        raise BenchError(f"the transistor run reached {transistor.total_dbm:.2f} dBm, "
                         f"more than {AGREEMENT_REACH_DB} dB from {model.AGREEMENT_DBM:g} dBm")

    # model figures
    model_im3 = model.im3_at(stage, transistor.total_dbm)
    sweep = model.im3_sweep(stage)
    spectrum = model.aclr(stage)
    slope = (model.im3_at(corner_model.at_iq(model.IQ_GOAL_MA * 1.05), model.AGREEMENT_DBM)
             - model.im3_at(corner_model.at_iq(model.IQ_GOAL_MA * 0.95), model.AGREEMENT_DBM)) / 10
    peak_dbm = model.AGREEMENT_DBM + 3
    am_pm = float(stage.am_pm_deg(float(model.dbm(model.tone_for_output(stage, model.AGREEMENT_DBM) * 2))))

    data = corner_model.to_json() | {
        "gain_1950_db": gain_db,
        "fit_emf_v": fit_emf,
        "fits": {str(fitted): {"residual_db": extraction.residual_db, "delay_ns": extraction.delay_s * 1e9,
                               "halves_gain_db": extraction.halves_gain_db,
                               "halves_phase_deg": extraction.halves_phase_deg}
                 for fitted, extraction in extractions.items()},
        "sweep": {"output_dbm": [level for level, _ in sweep], "im3_dbc": [value for _, value in sweep]},
        "transistor": {"emf_v": emf, "total_dbm": transistor.total_dbm, "lower_dbc": transistor.lower_dbc,
                       "upper_dbc": transistor.upper_dbc, "im3_dbc": transistor.im3_dbc,
                       "settle_tone_db": settling.tone_db, "settle_im3_db": settling.im3_db},
        "model_im3_dbc": model_im3,
        "aclr": {"output_dbm": spectrum.output_dbm, "aclr5_dbc": spectrum.aclr5_dbc,
                 "aclr10_dbc": spectrum.aclr10_dbc, "peak_input_fraction": spectrum.peak_input_fraction},
    }
    (folder / "model.json").write_text(json.dumps(data, indent=1) + "\n")

    for fitted, extraction in extractions.items():
        print(f"# code {fitted}: Iq {iq_corner[fitted]:.3f} mA at the corner, fit residual {extraction.residual_db:.1f} dB, "
              f"delay {extraction.delay_s * 1e9:.3f} ns, halves {extraction.halves_gain_db:.4f} dB "
              f"{extraction.halves_phase_deg:.3f} deg")
    print(f"# transistor at {transistor.total_dbm:.2f} dBm: lower {transistor.lower_dbc:.2f} dBc, "
          f"upper {transistor.upper_dbc:.2f} dBc; model {model_im3:.2f} dBc")
    print(f"# model IM3 at 0, 3, 6 dBm: " + ", ".join(f"{value:.2f}" for level, value in sweep if level in (0, 3, 6)))
    print(f"trim_code = {code}")
    print(f"iq_ma = {iq_corner[code]:.4f}")
    print(f"gain_db = {gain_db:.3f}")
    print(f"fit_residual_db = {max(extraction.residual_db for extraction in extractions.values()):.2f}")
    print(f"settle_halves_db = {max(extraction.halves_gain_db for extraction in extractions.values()):.4f}")
    print(f"settle_tone_db = {settling.tone_db:.4f}")
    print(f"settle_im3_db = {settling.im3_db:.4f}")
    print(f"im3_transistor_dbc = {transistor.im3_dbc:.3f}")
    print(f"im3_model_dbc = {model_im3:.3f}")
    print(f"im3_error_db = {abs(model_im3 - transistor.im3_dbc):.3f}")
    for level, value in sweep:
        if level in (0, 3, 6):
            print(f"im3_{level:.0f}dbm_dbc = {value:.3f}")
    print(f"ampm_{peak_dbm:.0f}dbm_deg = {am_pm:.3f}")
    print(f"im3_per_iq_db_pct = {slope:.4f}")
    print(f"aclr5_dbc = {spectrum.aclr5_dbc:.3f}")
    print(f"aclr10_dbc = {spectrum.aclr10_dbc:.3f}")
    print(f"onoise_2140_dbm_hz = {noise:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, MeasurementError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
