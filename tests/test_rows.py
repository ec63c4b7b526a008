import pytest

from doc import rows

LIMITS = {"spec": [
    {"name": "gain", "figure": "sparam.gain_min_db", "min": 15, "unit": "dB"},
    {"name": "im3", "figure": "im3.im3_6dbm_dbc", "max": -33, "unit": "dBc"},
    {"name": "dc_power", "figure": "drive.pdc_6dbm_mw", "max": 180, "unit": "mW", "corners": ["tt"]},
    {"name": "agreement", "figure": "model.im3_error_db", "max": 2, "unit": "dB"},
    {"name": "iq_mismatch", "figure": "trim.iq_error_pct", "max": 10, "unit": "%", "samples": 2},
]}


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def full(tmp_path, gain_ss_hot="17.07"):
    lines = [f"gain,{corner},{value},dB,schematic" for corner, value in
             zip(rows.CORNERS, ("19.47", "20.69", gain_ss_hot, "21.72", "18.07"))]
    lines += [f"im3,{corner},{value},dBc,schematic" for corner, value in
              zip(rows.CORNERS, ("-38.0", "-37.8", "-35.5", "-40.0", "-37.7"))]
    lines += ["dc_power,tt,113.47,mW,schematic"]
    lines += [f"agreement,{corner},1.5,dB,schematic" for corner in rows.CORNERS]
    lines += ["iq_mismatch,tt sample 1,2.51,%,schematic", "iq_mismatch,tt sample 2,0.02,%,schematic"]
    return rows.read_values(values_file(tmp_path, lines))


def test_table_gives_the_worst_margin_and_source(tmp_path):
    text = rows.table(full(tmp_path), LIMITS)
    gain = next(line for line in text.splitlines() if line.startswith("| gain "))
    assert "+2.07" in gain and "transistors" in gain
    im3 = next(line for line in text.splitlines() if line.startswith("| im3 "))
    assert "+2.50" in im3
    assert "tt only" in next(line for line in text.splitlines() if line.startswith("| dc_power "))
    assert "| model |" in next(line for line in text.splitlines() if line.startswith("| agreement "))
    samples = next(line for line in text.splitlines() if line.startswith("| iq_mismatch "))
    assert "0.02 to 2.51" in samples and "+7.49" in samples


def test_a_missed_row_shows_a_negative_margin(tmp_path):
    text = rows.table(full(tmp_path, gain_ss_hot="14.50"), LIMITS)
    assert "-0.50" in next(line for line in text.splitlines() if line.startswith("| gain "))


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(rows.RowsError, match="no such file"):
        rows.read_values(tmp_path / "absent.csv")
    with pytest.raises(rows.RowsError, match="not a number"):
        rows.read_values(values_file(tmp_path, ["gain,tt,high,dB,schematic"]))
    with pytest.raises(rows.RowsError, match="non-finite"):
        rows.read_values(values_file(tmp_path, ["gain,tt,nan,dB,schematic"]))
    values = full(tmp_path)
    del values["gain"]["ss_hot"]
    with pytest.raises(rows.RowsError, match="no value at ss_hot"):
        rows.table(values, LIMITS)
    with pytest.raises(rows.RowsError, match="no value of row"):
        rows.table({}, LIMITS)

