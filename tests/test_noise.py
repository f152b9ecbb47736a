# ---------------------------------------------------------------------------
# test_noise.py    netlist editing and device shares of the noise bench
# ---------------------------------------------------------------------------
import math

import pytest

from tabard import noise

HIERARCHICAL = """
.subckt comparator vdda vss nbias inp inn clk out
XMQ1 gate1 clk_b pre1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMQ3 gate2 clk_b pre2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 pre1 gate1 tail_p vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMP2 pre2 gate2 tail_p vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends comparator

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
+ w=4 l=1
X11 xcomparator_pre2 xcomparator_gate2 xcomparator_tail_p vss sky130_fd_pr__nfet_01v8 w=4 l=1
Cw1 xcomparator_gate1 vss 1e-15
.ENDS sar_core
"""

OPAMP = """
.subckt opamp vdda vss ibias inp inn out
XMT  tail   ibias  vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=64  l=2
XM1  drain1 inp    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=160 l=1.5
XM2  drain2 inn    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=160 l=1.5
XM6  out    first  vss    vss    sky130_fd_pr__nfet_01v8     w=64  l=2
.ends opamp
"""

# noise2 plot of a run: the devices give sqrt(17)e-4 V in quadrature
PAIR_DEVICE = "m.xopamp.xm{}.msky130_fd_pr__pfet_01v8_lvt"
REPORT = f"""inoise_total = inf
inoise_total_r.xgain.xr20.rbody = inf
onoise_total = {math.sqrt(17) * 1e-4:.9e}
onoise_total.{PAIR_DEVICE.format(1)} = 2.000000e-04
onoise_total.{PAIR_DEVICE.format(1)}.1overf = 1.000000e-04
onoise_total.{PAIR_DEVICE.format(1)}.id = {math.sqrt(3) * 1e-4:.9e}
onoise_total.{PAIR_DEVICE.format(2)} = 2.000000e-04
onoise_total.{PAIR_DEVICE.format(2)}.id = 2.000000e-04
onoise_total_r.xgain.xr20.rbody = 2.000000e-04
onoise_total_r.xgain.xr20.rbody_1overf = 0.000000e+00
onoise_total_r.xgain.xr20.rbody_thermal = 2.000000e-04
onoise_total_r.xgain.xr21.rbody = 1.000000e-04
onoise_total_r.xgain.xr21.rhead = 2.000000e-04
onoise_total_rsupply = 0.000000e+00
onoise_total_rsupply_thermal = 0.000000e+00
"""


# ---------------------------------------------------------------------------
# Device names
# ---------------------------------------------------------------------------

def test_hierarchical_core_keeps_names():
    devices, flat = noise.device_map(HIERARCHICAL)
    assert not flat
    assert devices == {"xcomparator.xmp1": "xcomparator.xmp1",
                       "xcomparator.xmp2": "xcomparator.xmp2"}


def test_flat_core_maps_devices_by_their_nets():
    devices, flat = noise.device_map(FLAT)
    assert flat
    assert devices == {"xcomparator.xmp1": "x10", "xcomparator.xmp2": "x11"}


def test_flat_core_without_a_device_fails():
    text = FLAT.replace("X11 xcomparator_pre2 xcomparator_gate2",
                        "X11 xcomparator_pre2 xcomparator_gate3")
    with pytest.raises(noise.NoiseBenchError, match="xcomparator.xmp2"):
        noise.device_map(text)


def test_deck_uses_flat_names(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT)
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = noise.deck_text(tmp_path / "header.spice", netlist)
    assert "@m.xdut.x10.msky130_fd_pr__nfet_01v8[gm]" in text
    assert "@m.xdut.x11.msky130_fd_pr__nfet_01v8[gm]" in text
    assert "v(xdut.xcomparator_gate1)" in text
    assert "xcomparator.xm" not in text
    assert "delvto" not in text
    assert "../ip/" not in text


# ---------------------------------------------------------------------------
# DC hold of the gates
# ---------------------------------------------------------------------------

def test_hold_goes_into_the_comparator():
    held = noise.held_netlist(HIERARCHICAL)
    _, comparator = noise.subcircuit(held, "comparator")
    _, core = noise.subcircuit(held, "sar_core")
    assert comparator[-2:] == ["rnoise_hold1 gate1 pre1 1g noisy=0",
                               "rnoise_hold2 gate2 pre2 1g noisy=0"]
    assert not any("rnoise" in line for line in core)


def test_hold_leaves_the_rest_as_it_was():
    held = noise.held_netlist(HIERARCHICAL)
    kept = [line for line in held.splitlines()
            if "rnoise" not in line and "noise bench" not in line]
    assert kept == HIERARCHICAL.splitlines()


def test_hold_goes_into_the_flat_core():
    held = noise.held_netlist(FLAT)
    _, core = noise.subcircuit(held, "sar_core")
    assert core[-2:] == ["rnoise_hold1 xcomparator_gate1 xcomparator_pre1 1g noisy=0",
                         "rnoise_hold2 xcomparator_gate2 xcomparator_pre2 1g noisy=0"]
    assert held.splitlines()[-1] == ".ENDS sar_core"


def test_hold_on_a_missing_net_fails():
    text = FLAT.replace("xcomparator_pre2", "xcomparator_out2")
    with pytest.raises(noise.NoiseBenchError, match="xcomparator_pre2"):
        noise.held_netlist(text)


def test_hold_without_the_comparator_fails():
    text = HIERARCHICAL.replace(".subckt comparator", ".subckt comparator_old")
    with pytest.raises(noise.NoiseBenchError, match="no subcircuit comparator"):
        noise.held_netlist(text)


def test_hold_without_a_core_fails():
    with pytest.raises(noise.NoiseBenchError, match="no subcircuit sar_core"):
        noise.held_netlist(OPAMP)


# ---------------------------------------------------------------------------
# Device shares at ain
# ---------------------------------------------------------------------------

def test_input_pair_is_read_from_the_opamp():
    assert noise.input_pair(OPAMP) == ["xm1", "xm2"]


def test_opamp_without_an_input_pair_fails():
    with pytest.raises(noise.NoiseBenchError, match="input pair"):
        noise.input_pair(OPAMP.replace(" inn ", " first "))


def test_device_report_gives_devices_and_flicker():
    total, flicker, devices = noise.device_noise(REPORT)
    assert total == pytest.approx(math.sqrt(17) * 1e-4)
    assert flicker == pytest.approx(1e-4)
    assert devices == {PAIR_DEVICE.format(1): 2e-4, PAIR_DEVICE.format(2): 2e-4,
                       "r.xgain.xr20.rbody": 2e-4, "r.xgain.xr21.rbody": 1e-4,
                       "r.xgain.xr21.rhead": 2e-4, "rsupply": 0.0}


def test_shares_by_block_and_chain():
    _, _, devices = noise.device_noise(REPORT)
    figures, listed = noise.shares(devices, ["xm1", "xm2"])
    assert figures["ain_opamp_mv"] == pytest.approx(math.sqrt(8) * 0.1)
    assert figures["ain_opamp_pair_mv"] == pytest.approx(math.sqrt(8) * 0.1)
    assert figures["ain_gain_network_mv"] == pytest.approx(0.3)
    assert figures["ain_bridge_mv"] == 0
    assert figures["ain_bench_mv"] == 0
    assert listed[0] == ("xgain.xr*", 2, pytest.approx(0.3))
    assert {name for name, _, _ in listed} == {"xgain.xr*", "xopamp.xm1", "xopamp.xm2",
                                               "rsupply"}


def test_shares_without_the_input_pair_fail():
    _, _, devices = noise.device_noise(REPORT)
    with pytest.raises(noise.NoiseBenchError, match="xopamp.xm3"):
        noise.shares(devices, ["xm1", "xm3"])


@pytest.mark.parametrize("broken, message", [
    ("", "no onoise_total"),
    (REPORT.replace("onoise_total = ", "onoise_sum = "), "no onoise_total"),
    (REPORT.replace("onoise_total_r.xgain.xr21.rbody = 1.000000e-04",
                    "onoise_total_r.xgain.xr21.rbody = 1.0000#0e-04"), "unreadable"),
    (REPORT.replace("onoise_total_r.xgain.xr21.rbody = 1.000000e-04",
                    "onoise_total_r.xgain.xr21.rbody = nan"), "not finite"),
    (REPORT.replace("onoise_total_r.xgain.xr21.rhead = 2.000000e-04\n", ""), "the devices give"),
    ("\n".join(REPORT.splitlines()[:3]), "no device"),
])
def test_broken_device_report_fails(broken, message):
    with pytest.raises(noise.NoiseBenchError, match=message):
        noise.device_noise(broken)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main() == 1
    assert "run the bench through signoff" in capsys.readouterr().err
