import pytest

from benches import gate_resistance
from benches.k_sweep import SweepError

MERGED = """* kealin_out, extracted by Magic
.subckt kealin_out gate comp drain source vcas vpc vss
X1 vcas vss cap_cmim l=40u w=80u
X2 vpc vss cap_cmim l=40u w=80u
X3 vpc vss cap_cmim l=40u w=80u
Cw0 gate mid 5e-14
Xm0 drain vcas_g mid vss sg13_hv_nmos w=5u l=0.45u m=320
Xm1 vpc comp vpc vpc sg13_hv_pmos w=5u l=0.45u m=186
Xm2 mid gate source vss sg13_hv_nmos w=5u l=0.45u m=128
.ends kealin_out
"""
OHMS = ["m1=1.12", "m2=1.82", "m3=0.61", "vpc=0.35", "cpc=0.31"]


def spec_folder(root, bench, corner, ohms, log):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(gate_resistance.with_resistors(MERGED, ohms))
    (folder / ("post.log" if bench == "drive" else "run.log")).write_text(log)
    return folder


# NETLIST COPY

def test_resistors_inserted():
    text = gate_resistance.with_resistors(MERGED, gate_resistance.parse_ohms(OHMS))
    lines = text.splitlines()
    assert "Xm2 mid gate_strap source vss sg13_hv_nmos w=5u l=0.45u m=128" in lines
    assert "Xm0 drain vcas_g_strap mid vss sg13_hv_nmos w=5u l=0.45u m=320" in lines
    assert "Xm1 vpc_strap comp_strap vpc_strap vpc_strap sg13_hv_pmos w=5u l=0.45u m=186" in lines
    assert "X2 vpc cpc_vss cap_cmim l=40u w=80u" in lines and "X3 vpc cpc_vss cap_cmim l=40u w=80u" in lines
    assert "X1 vcas vss cap_cmim l=40u w=80u" in lines
    assert "Cw0 gate mid 5e-14" in lines
    assert lines[-6:] == ["Rstrap_m1 gate gate_strap 1.12", "Rstrap_m2 vcas_g vcas_g_strap 1.82",
                          "Rstrap_m3 comp comp_strap 0.61", "Rstrap_vpc vpc vpc_strap 0.35",
                          "Rstrap_cpc cpc_vss vss 0.31", ".ends kealin_out"]


@pytest.mark.parametrize("text, message", [
    (MERGED.replace("Xm2 mid gate", "Xm2 mid gatex"), "m1: 0 device lines"),
    (MERGED.replace("X3 vpc vss", "X3 vpc vcas"), "cpc: 1 device lines"),
    (MERGED.replace(".ends kealin_out\n", ""), "0 '.ends kealin_out' lines"),
])
def test_netlist_garbled(text, message):
    with pytest.raises(SweepError, match=message):
        gate_resistance.with_resistors(text, gate_resistance.parse_ohms(OHMS))


@pytest.mark.parametrize("items, message", [
    (OHMS[:-1], "no resistance given for cpc"),
    (OHMS + ["m1=2"], "once each"),
    (OHMS[:-1] + ["cpc=0.3x"], "not a number"),
    (OHMS[:-1] + ["cpc=-0.3"], "above 0"),
])
def test_ohms_garbled(items, message):
    with pytest.raises(SweepError, match=message):
        gate_resistance.parse_ohms(items)


# FIGURES

def test_table_margins(tmp_path):
    ohms = gate_resistance.parse_ohms(OHMS)
    for corner, gain, p1db in (("tt", 18.6923, 13.802), ("ss_hot", 16.2334, 11.6)):
        spec_folder(tmp_path, "sparam", corner, ohms, f"gain_min_db = {gain}\nk_min = 80\n")
        spec_folder(tmp_path, "drive", corner, ohms, f"op1db_dbm = {p1db}\nip1db_dbm = -4.1\n")
    rows = gate_resistance.table(tmp_path, ohms).splitlines()
    assert rows[-2].split() == ["tt", "18.69", "3.69", "13.80", "1.80"]
    assert rows[-1].split() == ["ss_hot", "16.23", "1.23", "11.60", "-0.40"]


def test_run_without_resistors(tmp_path):
    ohms = gate_resistance.parse_ohms(OHMS)
    for corner in gate_resistance.CORNERS:
        spec_folder(tmp_path, "sparam", corner, ohms, "gain_min_db = 18\n")
        folder = spec_folder(tmp_path, "drive", corner, ohms, "op1db_dbm = 13\n")
    (folder / "cells.spice").write_text(MERGED)
    with pytest.raises(SweepError, match="does not hold 'Rstrap_m1"):
        gate_resistance.table(tmp_path, ohms)


def test_missing_figure(tmp_path):
    ohms = gate_resistance.parse_ohms(OHMS)
    for corner in gate_resistance.CORNERS:
        spec_folder(tmp_path, "sparam", corner, ohms, "gain_min_db = 18\n")
        spec_folder(tmp_path, "drive", corner, ohms, "ip1db_dbm = -4\n")
    with pytest.raises(SweepError, match="op1db_dbm printed 0 times"):
        gate_resistance.table(tmp_path, ohms)
