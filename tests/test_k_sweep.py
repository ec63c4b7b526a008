import pytest

from benches import k_sweep
from benches.k_sweep import SweepError

TOP = """* top
xld vdd pre_drain kealin_coil l=6n
xlload vdd_out out_drain kealin_coil l=6n
"""
INTERSTAGE = """.subckt kealin_interstage a b vss
XCC a b cap_cmim w=50e-6 l=40e-6 m=1
XCW1 b vss cparasitic C=30f
.ends
"""
LOG = """iq_average          =  -6.854720e-03 from=  5.500000e-07 to=  7.000000e-07
trim_code = 8
gain_min_db = 19.4654
s11_max_db = -22.8689
k_min = 84.306
mu_min = 1.02612
"""


# NETLIST COPIES

@pytest.mark.parametrize("text, value", [("6n", 6e-9), ("50e-6", 50e-6), ("0.5N", 0.5e-9), ("30f", 30e-15)])
def test_number(text, value):
    assert k_sweep.number(text) == pytest.approx(value)


@pytest.mark.parametrize("factor, line", [(0.85, "l=5.1n"), (1.15, "l=6.9n")])
def test_coil_scaled_alone(factor, line):
    text, henries = k_sweep.scaled_top(TOP, factor)
    assert henries == pytest.approx(6e-9 * factor)
    assert f"xld vdd pre_drain kealin_coil {line}\n" in text
    assert "xlload vdd_out out_drain kealin_coil l=6n\n" in text


def test_nominal_copy_unchanged():
    assert k_sweep.scaled_top(TOP, 1.0)[0] == TOP
    assert k_sweep.scaled_interstage(INTERSTAGE, 1.0)[0] == INTERSTAGE


@pytest.mark.parametrize("factor", [0.85, 1.15])
def test_capacitor_area_scaled(factor):
    text, width, length = k_sweep.scaled_interstage(INTERSTAGE, factor)
    assert width * length == pytest.approx(50e-6 * 40e-6 * factor, rel=1e-5)
    assert width / length == pytest.approx(50 / 40, rel=1e-5)
    assert f"w={width * 1e6:.4f}e-6 l={length * 1e6:.4f}e-6 m=1\n" in text
    assert "XCW1 b vss cparasitic C=30f" in text


@pytest.mark.parametrize("text", [TOP.replace("xld", "* xld"), TOP + "xld vdd pre_drain kealin_coil l=5n\n"])
def test_coil_line_not_single(text):
    with pytest.raises(SweepError, match="need exactly 1"):
        k_sweep.scaled_top(text, 0.85)


def test_capacitor_garbled():
    with pytest.raises(SweepError, match="not a number"):
        k_sweep.scaled_interstage(INTERSTAGE.replace("w=50e-6", "w=50x"), 1.15)


# FIGURES

def test_figures_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert k_sweep.read_figures(log) == {"gain_min_db": 19.4654, "s11_max_db": -22.8689,
                                         "k_min": 84.306, "mu_min": 1.02612}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("k_min = 84.306\n", ""), "k_min printed 0 times"),
    (LOG + "k_min = 60.1\n", "k_min printed 2 times"),
    (LOG.replace("mu_min = 1.02612", "mu_min = 1.0z"), "not a number"),
    (LOG.replace("gain_min_db = 19.4654", "gain_min_db = nan"), "not finite"),
])
def test_figures_garbled(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SweepError, match=message):
        k_sweep.read_figures(log)


def test_figures_missing_log(tmp_path):
    with pytest.raises(SweepError, match="no such file"):
        k_sweep.read_figures(tmp_path / "run.log")


def test_run_of_another_variant(tmp_path):
    (tmp_path / "run.sp").write_text(k_sweep.scaled_top(k_sweep.TOP.read_text(), 1.0)[0])
    (tmp_path / "cells.spice").write_text(k_sweep.INTERSTAGE.read_text())
    k_sweep.check_netlist(tmp_path, "nominal")
    with pytest.raises(SweepError, match="run.sp: does not hold"):
        k_sweep.check_netlist(tmp_path, "ld_plus15")
    with pytest.raises(SweepError, match="cells.spice: does not hold"):
        k_sweep.check_netlist(tmp_path, "cc_minus15")

