import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
from merge_fingers import NetlistError, merge, number, parse_device  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parents[1] / "layout" / "merge_fingers.py"


def devices(text):
    return {parse_device(line)[0]: parse_device(line) for line in text.splitlines() if line.startswith("X")}


def test_number_scales():
    assert number("0.95p") == pytest.approx(0.95e-12)
    assert number("5u") == pytest.approx(5e-6)
    assert number("2.63368m") == pytest.approx(2.63368e-3)
    assert number("1e15") == 1e15


def test_fingers_merge_with_their_sums():
    text, fingers, count, _ = merge((CASES / "merge_fingers.spice").read_text())
    assert (fingers, count) == (5, 2)
    merged = devices(text)
    wide = [d for d in merged.values() if d[3].get("w") == "5u"]
    assert len(wide) == 1
    _, nets, model, params = wide[0]
    assert nets == ["a", "g", "b", "vss"] and model == "sg13_hv_nmos"
    m = float(params["m"])
    assert m == 5  # three fingers and one of m = 2
    # X1 is mirrored: its source area 1.9p lands on the drain side
    ad = float(params["ad"]) * m
    as_ = float(params["as"]) * m
    assert ad == pytest.approx((0.95 + 1.9 + 0.95 + 2 * 0.95) * 1e-12)
    assert as_ == pytest.approx(5 * 0.95e-12)
    assert float(params["pd"]) * m == pytest.approx((5.38 + 10.76 + 5.38 + 2 * 5.38) * 1e-6)
    # the narrower finger stays a device of its own
    narrow = [d for d in merged.values() if d[3].get("w") == "2u"]
    assert len(narrow) == 1 and float(narrow[0][3]["m"]) == 1


def test_merged_devices_are_named_after_their_nets():
    text, _, _, _ = merge((CASES / "merge_fingers.spice").read_text())
    names = sorted(name for name in devices(text) if name.startswith("Xm"))
    assert names[0] == "Xm_a_g_b"
    # the narrower finger shares the nets, so it gets a suffix
    assert len(names) == 2 and names[1].startswith("Xm_a_g_b_")


def test_other_lines_are_kept():
    text, _, _, _ = merge((CASES / "merge_fingers.spice").read_text())
    assert "X5 a vss cap_cmim l=40u w=80u" in text
    assert "Cw0 a b 1.2e-13" in text
    assert text.count(".subckt") == 1 and text.count(".ends") == 1


@pytest.mark.parametrize(
    "case", ["merge_fingers_no_ends.spice", "merge_fingers_bad_number.spice", "merge_fingers_three_nets.spice"]
)
def test_garbled_netlists_fail(case):
    with pytest.raises(NetlistError):
        merge((CASES / case).read_text())


def test_no_fingers_fails():
    with pytest.raises(NetlistError):
        merge(".subckt x a b\nC1 a b 1p\n.ends x\n")


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def capacitance(text, a, b):
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C") and {words[1], words[2]} == {a, b}:
            total += float(words[3])
    return total


def test_floating_nets_are_combined_in_series():
    text, _, _, floating = merge((CASES / "merge_fingers_floating.spice").read_text())
    assert floating == 2
    body = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    assert "island" not in body and "stub" not in body and "Rfloat" not in body
    # island: 2 fF to a, 2 fF to b and 4 fF to vss, 8 fF in all
    assert capacitance(text, "a", "b") == pytest.approx(2e-15 * 2e-15 / 8e-15)
    assert capacitance(text, "a", "vss") == pytest.approx(2e-15 * 4e-15 / 8e-15 + 3e-15)
    assert capacitance(text, "b", "vss") == pytest.approx(2e-15 * 4e-15 / 8e-15)
    # stub: one capacitor only, so it couples nothing
    assert capacitance(text, "g", "vss") == 0


def test_a_floating_mark_on_a_device_net_fails():
    text = (CASES / "merge_fingers_floating.spice").read_text().replace("Rfloat1 stub 0 1e15", "Rfloat1 g 0 1e15")
    with pytest.raises(NetlistError):
        merge(text)
