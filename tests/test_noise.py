# ==============================================================================
# test_noise.py
# Tests of the noise budget reduction
# ==============================================================================

import math

import pytest

from mirga import noise

# Input noise for F - 1 = 1 over 1 MHz at a 290 K, 50 ohm source
UNIT_INPUT = math.sqrt(4 * noise.BOLTZMANN * 290 * 50 * 1e6)

BUDGET = {
    "inoise_total": UNIT_INPUT,
    "onoise_total": 2e-6,
    "onoise_total.m.xdut.xcore.xlna.xm1a.msky130_fd_pr__nfet_01v8": 1.2e-6,
    "onoise_total.m.xdut.xcore.xlna.xm1a.msky130_fd_pr__nfet_01v8.id": 1.1e-6,
    "onoise_total.m.xdut.xcore.xlna.xm1b.msky130_fd_pr__nfet_01v8": 0.8e-6,
    "onoise_total_r.xdut.xcore.xtrim.xunit3a.xrstrip.rbody": 0.6e-6,
    "onoise_total_r.xdut.xcore.xtrim.xunit3a.xrstrip.rbody_thermal": 0.6e-6,
    "onoise_total.m.xdut.xcore.xbuffer.xmf.msky130_fd_pr__nfet_01v8": 1.0e-6,
    "onoise_total_r.xdut.xcore.xlna.xrl.x0.rbody": 0.5e-6,
    "onoise_total_r.xdut.xcore.xlna.xrgb.rbody": math.sqrt(0.21e-12),
    "onoise_total_r.xdut.xcore.xlna.xrlow.x0.rbody": math.sqrt(0.10e-12),
}


def write(path, values):
    path.write_text("".join(f"{name} = {value:.9e}\n" for name, value in values.items()))
    return path


def test_known_budget(tmp_path):
    figures = noise.budget(noise.read_budget(write(tmp_path / "budget.txt", BUDGET)), 1e6)
    assert figures["noise_excess_1ghz"] == pytest.approx(1.0, rel=1e-6)
    assert figures["noise_m1"] == pytest.approx(0.52, rel=1e-6)
    assert figures["noise_array"] == pytest.approx(0.09, rel=1e-6)
    assert figures["noise_follower"] == pytest.approx(0.25, rel=1e-6)
    assert figures["noise_load"] == pytest.approx(0.0625, rel=1e-6)
    assert figures["noise_other"] == pytest.approx(0.0775, rel=1e-6)


def test_bandwidth_scales_excess(tmp_path):
    values = noise.read_budget(write(tmp_path / "budget.txt", BUDGET))
    assert noise.budget(values, 2e6)["noise_excess_1ghz"] == pytest.approx(0.5, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="does not exist"):
        noise.read_budget(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "budget.txt", BUDGET)
    path.write_text(path.read_text() + "onoise_total.m.x = 1.0e-6 V\n")
    with pytest.raises(noise.NoiseError, match="can't read"):
        noise.read_budget(path)


def test_missing_total_fails(tmp_path):
    values = {name: value for name, value in BUDGET.items() if name != "onoise_total"}
    with pytest.raises(noise.NoiseError, match="no onoise_total"):
        noise.read_budget(write(tmp_path / "budget.txt", values))


def test_devices_that_miss_the_total_fail(tmp_path):
    values = dict(BUDGET)
    del values["onoise_total.m.xdut.xcore.xbuffer.xmf.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.budget(noise.read_budget(write(tmp_path / "budget.txt", values)), 1e6)


# ------------------------------------------------------------------------------
# Extracted core
# ------------------------------------------------------------------------------

NETLIST = """* cells
.subckt mirga_bias iref vdd vss
X9 vdd vdd vss sky130_fd_pr__res_high_po w=1 l=5
.ends
.subckt mirga_core in src drain vdd vss
X0 xlna_mid_a xlna_gate src vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33
+ as=0.825 ps=5.33 w=5 l=0.15
X1 feedback_drain feedback_gate vss sky130_fd_pr__res_high_po w=1 l=48.1
X2 vdd xbuffer_follow_gate xbuffer_follow_source xbuffer_follow_source sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 vdd drain vss sky130_fd_pr__res_high_po_5p73 l=1.36
X4 feedback_drain xlna_low_mid vss sky130_fd_pr__res_high_po_2p85 l=1.9
X5 feedback_gate trim2 net_1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
X6 xlna_gate in sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
"""

EXTRACTED_BUDGET = {
    "inoise_total": UNIT_INPUT,
    "onoise_total": 2e-6,
    "onoise_total.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8": math.sqrt(2.08e-12),
    "onoise_total_r.xdut.xcore.x1.rbody": 0.5e-6,
    "onoise_total.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8": math.sqrt(0.11e-12),
    "onoise_total.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8": 1.0e-6,
    "onoise_total_r.xdut.xcore.x3.x0.rbody": 0.5e-6,
    "onoise_total_r.xdut.xcore.x4.x0.rbody": math.sqrt(0.31e-12),
}


def test_extracted_devices_grouped_by_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    core = noise.core_devices(netlist)
    assert set(core) == {f"x{index}" for index in range(7)}
    figures = noise.budget(noise.read_budget(write(tmp_path / "budget.txt", EXTRACTED_BUDGET)), 1e6, core)
    assert figures["noise_m1"] == pytest.approx(0.52, rel=1e-6)
    assert figures["noise_array"] == pytest.approx(0.09, rel=1e-6)
    assert figures["noise_follower"] == pytest.approx(0.25, rel=1e-6)
    assert figures["noise_load"] == pytest.approx(0.0625, rel=1e-6)
    assert figures["noise_other"] == pytest.approx(0.0775, rel=1e-6)


def test_extracted_device_without_netlist_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="not a device"):
        noise.budget(noise.read_budget(write(tmp_path / "budget.txt", EXTRACTED_BUDGET)), 1e6)


def test_extracted_device_missing_from_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("X2 vdd", "X12 vdd"))
    core = noise.core_devices(netlist)
    with pytest.raises(noise.NoiseError, match="x2 is not a device"):
        noise.budget(noise.read_budget(write(tmp_path / "budget.txt", EXTRACTED_BUDGET)), 1e6, core)


@pytest.mark.parametrize("instance, group", [
    ("xdut.xcore.xlna.xrl", "load"),
    ("xdut.xcore.xlna.xrl2", "load"),
    ("xdut.xcore.xlna.xrl1.xr0", "load"),
    ("xdut.xcore.xlna.xrlow", "other"),
    ("xdut.xcore.xlna.xmbleed", "bleed"),
    ("xdut.xcore.xlna.xmbleed_off", "other"),
    ("xdut.xcore.xlna.xm1b", "m1"),
])
def test_schematic_devices_grouped_by_name(instance, group):
    assert noise.group_of(instance) == group


@pytest.mark.parametrize("nets, model, group", [
    (("drain", "xlna_bleed_gate", "vdd", "vdd"), "sky130_fd_pr__pfet_01v8", "bleed"),
    (("vdd", "xlna_bleed_gate", "drain", "vdd"), "sky130_fd_pr__pfet_01v8", "bleed"),
    (("drain", "xlna_vcas", "mid", "vss"), "sky130_fd_pr__nfet_01v8", "other"),
    (("vdd", "drain", "vss"), "sky130_fd_pr__res_high_po_5p73", "load"),
    (("xtrim_shunt", "xtrim_bit2", "xtrim_inner", "vss"), "sky130_fd_pr__nfet_01v8", "array"),
    (("xtrim_shunt", "xtrim_bit5", "xtrim_inner", "vss"), "sky130_fd_pr__nfet_01v8", "other"),
])
def test_extracted_bleed_and_load_grouped_by_nets(nets, model, group):
    assert noise.extracted_group(nets, model) == group
