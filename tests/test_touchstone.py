# ==============================================================================
# test_touchstone.py
# Tests of network analyser files and renormalisation
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mirga import sparam
from mirga.touchstone import (ANALYSER_IMPEDANCES, PORT_IMPEDANCES, TouchstoneError, read_measured, read_touchstone,
                              read_wrdata, renormalised, write_touchstone)

CASES = Path(__file__).resolve().parent / "cases"

# Synthetic two-port Z = [[50, 10], [-500, 50]] ohm, worked by hand:
#   At 50/50 ohm, S = (Z - 50)(Z + 50)^-1 = [[1/3, 1/15], [-10/3, 1/3]].
#   Into 100 ohm, Zin = 50 + 5000 / 150 = 83.3 ohm, so S11 = 1/4, and
#   Av = z21 RL / (z11 (z22 + RL) - z12 z21) = -50000 / 12500 = -4 (12.04 dB).
#   At 50/100 ohm, S21 = -5/sqrt(2), S12 = sqrt(2)/20, S22 = 0, and
#   S21 sqrt(100/50) / (1 + S11) = -4 again.
#   Left at 50/50 ohm the same formula gives the gain into 50 ohm,
#   -25000 / 10000 = -2.5 (7.96 dB), 4.08 dB low.
#   K = (2 r11 r22 - Re(z12 z21)) / |z12 z21| = (5000 + 5000) / 5000 = 2 at any reference.
GAIN_DB = 20 * math.log10(4)
GAIN_50_OHM_DB = 20 * math.log10(2.5)
ROLLETT_K = 2.0
S_ANALYSER = np.array([[1 / 3, 1 / 15], [-10 / 3, 1 / 3]])
S_APPLICATION = np.array([[0.25, math.sqrt(2) / 20], [-5 / math.sqrt(2), 0.0]])
GRID = [0.99e9, 1.0e9, 1.01e9]

ANALYSER_CASES = [
    "analyser_v1_ri_hz.s2p",
    "analyser_v1_ma_ghz.s2p",
    "analyser_v1_db_mhz.s2p",
    "analyser_v2_reference.s2p",
    "analyser_v2_order_12_21.s2p",
]


def rewritten(tmp_path, case, old, new, name="edited.s2p"):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Known two-port in every format
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ANALYSER_CASES)
def test_analyser_case_reads_at_50_ohm(case):
    network = read_touchstone(CASES / case, impedances=None)
    assert np.allclose(network.f, GRID, rtol=1e-12)
    assert np.allclose(network.z0, ANALYSER_IMPEDANCES)
    assert np.allclose(network.s, S_ANALYSER, atol=1e-10)
    assert sparam.gain_at_db(network) == pytest.approx(GAIN_50_OHM_DB, abs=1e-6)


@pytest.mark.parametrize("case", ANALYSER_CASES)
def test_analyser_case_renormalised(case):
    network = read_measured(CASES / case)
    assert np.allclose(network.z0, PORT_IMPEDANCES)
    assert np.allclose(network.s, S_APPLICATION, atol=1e-10)
    assert sparam.gain_at_db(network) == pytest.approx(GAIN_DB, abs=1e-6)
    assert sparam.k_min(network) == pytest.approx(ROLLETT_K, rel=1e-6)


def test_strict_reader_still_refuses_50_ohm_files():
    with pytest.raises(TouchstoneError, match="the port impedances are 50 50 ohm, expected 50 100"):
        read_touchstone(CASES / "analyser_v1_ri_hz.s2p")


def test_file_at_application_ports_is_unchanged(tmp_path):
    path = write_touchstone(read_measured(CASES / "analyser_v1_ma_ghz.s2p"), tmp_path / "application.s2p")
    assert "[Reference] 50.0 100.0" in path.read_text()
    network = read_measured(path)
    assert np.allclose(network.s, S_APPLICATION, atol=1e-10)


def test_renormalise_there_and_back():
    analyser = read_touchstone(CASES / "analyser_v1_ri_hz.s2p", impedances=None)
    back = renormalised(renormalised(analyser, (75.0, 100.0)), ANALYSER_IMPEDANCES)
    assert np.allclose(back.s, analyser.s, atol=1e-12)
    assert np.allclose(analyser.s, S_ANALYSER, atol=1e-10)


@pytest.mark.parametrize("impedances", [(50.0, 0.0), (50.0, -100.0), (50.0,), (50.0, math.inf)])
def test_renormalise_to_bad_impedances_fails(impedances):
    with pytest.raises(ValueError, match="real positive"):
        renormalised(read_measured(CASES / "analyser_v1_ri_hz.s2p"), impedances)


# ------------------------------------------------------------------------------
# Simulator side
# ------------------------------------------------------------------------------
# znet_50.txt and znet_100.txt are the output of 'ngspice -b znet.sp'
# (ngspice-45), run in tests/cases.

def test_wrdata_at_50_ohm_through_version_1(tmp_path):
    network = read_wrdata(CASES / "znet_50.txt", ANALYSER_IMPEDANCES)
    path = write_touchstone(network, tmp_path / "znet.s2p", version="1.0")
    assert "# Hz S RI R 50" in path.read_text() and "[Version]" not in path.read_text()
    measured = read_measured(path)
    assert sparam.gain_at_db(measured) == pytest.approx(GAIN_DB, abs=1e-6)
    assert sparam.k_min(measured) == pytest.approx(ROLLETT_K, rel=1e-6)

    # Same network simulated straight into 100 ohm
    direct = read_wrdata(CASES / "znet_100.txt")
    assert np.allclose(measured.s, direct.s, atol=1e-8)


def test_version_1_needs_one_reference(tmp_path):
    with pytest.raises(ValueError, match="one for both ports"):
        write_touchstone(read_wrdata(CASES / "znet_100.txt"), tmp_path / "znet.s2p", version="1.0")


@pytest.mark.ngspice
def test_fresh_ngspice_run_renormalises(tmp_path):
    shutil.copy(CASES / "znet.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    subprocess.run(["ngspice", "-b", "znet.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    path = write_touchstone(read_wrdata(tmp_path / "znet_50.txt", ANALYSER_IMPEDANCES), tmp_path / "znet.s2p",
                            version="1.0")
    assert sparam.gain_at_db(read_measured(path)) == pytest.approx(GAIN_DB, abs=1e-6)
    assert np.allclose(read_measured(path).s, read_wrdata(tmp_path / "znet_100.txt").s, atol=1e-8)


# ------------------------------------------------------------------------------
# Cut, garbled and foreign files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("analyser_truncated.s2p", "line 5 has 6 numbers, a two-port row has 9"),
    ("analyser_v2_no_end.s2p", r"no \[End\]"),
])
def test_cut_case_fails(case, message):
    with pytest.raises(TouchstoneError, match=message) as caught:
        read_measured(CASES / case)
    assert case in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file") as caught:
        read_measured(tmp_path / "absent.s2p")
    assert "absent.s2p" in str(caught.value)


@pytest.mark.parametrize("case, old, new, message", [
    ("analyser_v1_ri_hz.s2p", "# Hz S RI R 50", "# Hz S RI R -50", "not real and positive"),
    ("analyser_v1_ri_hz.s2p", "# Hz S RI R 50", "# Hz S RI R 0", "not real and positive"),
    ("analyser_v1_ri_hz.s2p", "# Hz S RI R 50", "# Hz S RI R 50+10j", "not a real number"),
    ("analyser_v2_reference.s2p", "[Reference] 50 50", "[Reference] 50 -50", "not real and positive"),
    ("analyser_v2_reference.s2p", "[Reference] 50 50", "[Reference] 50", r"\[Reference\] holds 1"),
    ("analyser_v2_reference.s2p", "[Reference] 50 50", "[Reference] 50 50 50", r"\[Reference\] holds 3"),
])
def test_bad_reference_fails(tmp_path, case, old, new, message):
    with pytest.raises(TouchstoneError, match=message) as caught:
        read_measured(rewritten(tmp_path, case, old, new))
    assert "edited.s2p" in str(caught.value)


def test_reference_carried_to_the_next_line(tmp_path):
    path = rewritten(tmp_path, "analyser_v2_reference.s2p", "[Reference] 50 50", "[Reference] 50\n50")
    assert sparam.gain_at_db(read_measured(path)) == pytest.approx(GAIN_DB, abs=1e-6)


@pytest.mark.parametrize("case, old, new, message", [
    ("analyser_v2_reference.s2p", "[Number of Ports] 2", "[Number of Ports] 3", "not 2"),
    ("analyser_v2_reference.s2p", "[Two-Port Data Order] 21_12\n", "", "Two-Port Data Order"),
    ("analyser_v2_reference.s2p", "[Network Data]", "[Matrix Format] Lower\n[Network Data]", "only Full"),
    ("analyser_v2_reference.s2p", "[Number of Frequencies] 3", "[Number of Frequencies] 4", "3 data rows"),
    ("analyser_v1_ri_hz.s2p", "# Hz S RI R 50", "# Hz Y RI R 50", "Y-parameters"),
    ("analyser_v1_ri_hz.s2p", "# Hz S RI R 50", "# Hz S RI R 50\n# GHz S MA R 50", "second option line"),
    ("analyser_v1_ri_hz.s2p", "# Hz S RI R 50", "# Hz S XY R 50", "'XY' does not belong"),
    ("analyser_v1_ri_hz.s2p", "# Hz S RI R 50", "! no option line", "data before the option line"),
    ("analyser_v1_ri_hz.s2p", "1000000000 ", "1000000000x ", "not a number"),
    ("analyser_v1_ri_hz.s2p", "1010000000 ", "1000000000 ", "do not rise"),
])
def test_garbled_file_fails(tmp_path, case, old, new, message):
    with pytest.raises(TouchstoneError, match=message) as caught:
        read_measured(rewritten(tmp_path, case, old, new))
    assert "edited.s2p" in str(caught.value)


def test_one_port_file_fails(tmp_path):
    path = tmp_path / "reflection.s1p"
    path.write_text("# GHz S MA R 50\n1.0 0.333333333333 0.0\n")
    with pytest.raises(TouchstoneError, match="must end in .s2p"):
        read_measured(path)

    # Same rows under a two-port name
    path = path.rename(tmp_path / "reflection.s2p")
    with pytest.raises(TouchstoneError, match="has 3 numbers, a two-port row has 9"):
        read_measured(path)
