# ---------------------------------------------------------------------------
# test_noise.py    device and probe names of the noise bench
# ---------------------------------------------------------------------------
import pytest

from tabard import noise

HIERARCHICAL = """
.subckt sar_core vdda vss nbias ain d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk cmp vdac
Xdac        vdda vss d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdac  dac
Xcomparator vdda vss nbias ain vdac cmp_clk cmp          comparator
.ends sar_core
"""

FLAT = """
.subckt sar_core vdda vss nbias ain d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk cmp vdac
X7 xcomparator_pre1 xcomparator_clk_b xcomparator_gate1 vss sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15
X8 xcomparator_gate2 xcomparator_clk_b xcomparator_pre2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 xcomparator_gate1 xcomparator_clk_d xcomparator_pre1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X10 xcomparator_tail_p xcomparator_gate1 xcomparator_pre1 vss sky130_fd_pr__nfet_01v8
+ w=2 l=1
Cw1 xcomparator_gate1 vss 1e-15
.ends sar_core
"""


def test_hierarchical_core_keeps_names():
    devices, flat = noise.device_map(HIERARCHICAL)
    assert not flat
    assert devices["xcomparator.xmq1"] == "xcomparator.xmq1"


def test_flat_core_maps_devices_by_their_nets():
    devices, flat = noise.device_map(FLAT)
    assert flat
    assert devices == {"xcomparator.xmq1": "x7", "xcomparator.xmq3": "x8",
                       "xcomparator.xmp1": "x10"}


def test_flat_core_without_a_device_fails():
    text = FLAT.replace("X8 xcomparator_gate2", "X8 xcomparator_gate3")
    with pytest.raises(noise.NoiseBenchError, match="xcomparator.xmq3"):
        noise.device_map(text)


def test_deck_uses_flat_names(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT)
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = noise.deck_text(tmp_path / "header.spice", netlist)
    assert "@m.xdut.x7.msky130_fd_pr__nfet_01v8[delvto]" in text
    assert "v(xdut.xcomparator_gate1)" in text
    assert "xcomparator.xm" not in text
    assert "../ip/" not in text
