import pytest

from guelo import blocks
from guelo import loopbench as lb

NETLIST = """* cells
.subckt osc vprop vcm ibias en vdd vss
XR1 vtap vprop vss sky130_fd_pr__res_xhigh_po W=0.69 L=4 mult=1 m=1
XR2 vcm vtap vss sky130_fd_pr__res_xhigh_po W=0.69 L=4 mult=1 m=1
XR7 n1 vdd vss sky130_fd_pr__res_xhigh_po W=0.35 L=10
+ mult=2 m=2
XM1 n1 en vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
.ends
.subckt bias vdd vss out
XRD1 vref vdd vss sky130_fd_pr__res_xhigh_po W=1 L=200 mult=1 m=1
XRS vss ns vss sky130_fd_pr__res_high_po W=1 L=51 mult=1 m=1
.ends
"""

DECK = ["* deck", "xbias vdda 0 ibias bias", "xosc vprop vcm ibias", "+ osc_en vdda 0 osc"]


def test_body_of_the_loop_half_resistor():
    assert blocks.poly_body_ohms(0.69, 4, 1, 27) == pytest.approx(2000 * (4 - 0.0592) / (0.69 - 0.056))


def test_body_halves_with_two_copies_and_falls_when_hot():
    one = blocks.poly_body_ohms(0.35, 10, 1, 27)
    assert blocks.poly_body_ohms(0.35, 10, 2, 27) == pytest.approx(one / 2)
    assert blocks.poly_body_ohms(0.35, 10, 1, 127) == pytest.approx(one * (1 - 1.47e-3 * 100))


def test_body_of_a_resistor_too_narrow_fails():
    with pytest.raises(lb.BenchError):
        blocks.poly_body_ohms(0.05, 10, 1, 27)


def test_twins_cover_xhigh_bodies_outside_the_loop_resistor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    twins = blocks.poly_twins(DECK, netlist, 27)
    joined = "\n".join(twins)
    assert "xr1" not in joined and "xr2" not in joined and "xrs" not in joined
    assert "ftwin_osc_xr7 xosc.n1 vdda vtwin_osc_xr7 1" in twins
    assert "ftwin_bias_xrd1 xbias.vref vdda vtwin_bias_xrd1 1" in twins
    value = float(next(line for line in twins if line.startswith("rtwin_osc_xr7")).split()[-1])
    assert value == pytest.approx(blocks.poly_body_ohms(0.35, 10, 2, 27), rel=1e-5)


def test_twins_fail_on_a_port_count_that_does_not_match(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(lb.BenchError):
        blocks.poly_twins(["xbias vdda 0 bias", "xosc vprop vcm ibias osc_en vdda 0 osc"], netlist, 27)


def test_twins_fail_without_the_instance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(lb.BenchError):
        blocks.poly_twins(["xosc vprop vcm ibias osc_en vdda 0 osc"], netlist, 27)


def test_device_labels():
    assert blocks.device_label("onoise.m.xosc.xm26.msky130_fd_pr__nfet_01v8") == "xosc.xm26"
    assert blocks.device_label("onoise_rtwin_osc_xr3") == "osc.xr3 body"
    assert blocks.device_label("onoise_rtwin_bias_xrd1") == "bias.xrd1 body"
    assert blocks.device_label("onoise_r.xosc.xr86.rbody") == "xosc.xr86 rbody"
