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
