# ==============================================================================
# test_sparam.py
# Tests of the S-parameter reduction and Touchstone files
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from mirga import sparam
from mirga.touchstone import TouchstoneError, read_touchstone, read_wrdata, write_touchstone

CASES = Path(__file__).resolve().parent / "cases"
PORTS = (50.0, 100.0)


def two_port(frequencies, s11, s21, s12, s22, name="synthetic"):
    count = len(frequencies)
    s = np.empty((count, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0] = np.broadcast_to(s11, count), np.broadcast_to(s21, count)
    s[:, 0, 1], s[:, 1, 1] = np.broadcast_to(s12, count), np.broadcast_to(s22, count)
    frequency = skrf.Frequency.from_f(np.asarray(frequencies, float), unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=np.tile(PORTS, (count, 1)), name=name)


def with_gains(frequencies, gains_db, s11=0.0):
    """Matched-output two-port whose voltage gain is gains_db."""
    s21 = 10 ** (np.asarray(gains_db) / 20) / math.sqrt(PORTS[1] / PORTS[0]) * (1 + s11)
    return two_port(frequencies, s11, s21, 0.01, 0.0)


def tee_s(za, zb, zc, frequencies=None):
    """S of a tee (za at port 1, zb at port 2, zc shunt) from its Z matrix."""
    z1, z2 = PORTS
    z11, z22, z21 = za + zc, zb + zc, zc
    delta = (z11 + z1) * (z22 + z2) - z21 ** 2
    s11 = ((z11 - z1) * (z22 + z2) - z21 ** 2) / delta
    s22 = ((z11 + z1) * (z22 - z2) - z21 ** 2) / delta
    s21 = 2 * z21 * math.sqrt(z1 * z2) / delta
    return s11, s21, s21, s22


# ------------------------------------------------------------------------------
# Known two-ports
# ------------------------------------------------------------------------------

def test_resistive_tee_by_hand():
    # Ra = 25, Rc = 150, Rb = 50: the pin sees 25 + 150 || 150, so Av = 0.75 * 100 / 150 = 0.5
    s11, s21, s12, s22 = 1 / 3, math.sqrt(2) / 3, math.sqrt(2) / 3, 0.0
    assert np.allclose(tee_s(25, 50, 150), (s11, s21, s12, s22))
    network = two_port([0.3e9, 1e9, 2e9], s11, s21, s12, s22)

    assert sparam.gain_at_db(network) == pytest.approx(20 * math.log10(0.5), abs=0.01)

    # K = (1 - 1/9 + 4/81) / (4/9) = 19/9 and mu = (8/9) / (2/27 + 6/27) = 3
    assert sparam.k_min(network) == pytest.approx(19 / 9, rel=0.01)
    assert sparam.mu_min(network) == pytest.approx(3.0, rel=0.01)


def test_gain_uses_port_2_over_port_1():
    # A plain wire from the 50 ohm port to the 100 ohm port passes the pin voltage unchanged
    network = two_port([1e9], 1 / 3, 2 * math.sqrt(2) / 3, 2 * math.sqrt(2) / 3, -1 / 3)
    assert sparam.gain_at_db(network) == pytest.approx(0.0, abs=0.01)
    assert sparam.db(sparam.voltage_gain(1 / 3, 2 * math.sqrt(2) / 3, 100.0, 50.0)) == pytest.approx(-6.02, abs=0.01)


def test_active_two_port_by_hand():
    # S11 = S22 = 0 with |S12 S21| = 0.5 gives K = 1.25 and mu = 2
    network = two_port([1e9], 0.0, -2.0, -0.25, 0.0)
    assert sparam.gain_at_db(network) == pytest.approx(20 * math.log10(2 * math.sqrt(2)), abs=0.01)
    assert sparam.k_min(network) == pytest.approx(1.25, rel=0.01)
    assert sparam.mu_min(network) == pytest.approx(2.0, rel=0.01)


def test_complex_two_port_by_hand():
    # S11 = 0.5j, S22 = 0.3j, S12 = 0.1, S21 = 2: D = -0.35, S22 - D conj(S11) = 0.125j
    network = two_port([1e9], 0.5j, 2.0, 0.1, 0.3j)
    assert sparam.k_min(network) == pytest.approx((1 - 0.25 - 0.09 + 0.35 ** 2) / 0.4, rel=0.01)
    assert sparam.mu_min(network) == pytest.approx(0.75 / (0.125 + 0.2), rel=0.01)
    assert sparam.gain_at_db(network) == pytest.approx(20 * math.log10(2 * math.sqrt(2) / abs(1 + 0.5j)), abs=0.01)


def test_gain_sign_of_s11():
    # Av = S21 sqrt(2) / (1 + S11): S11 = -0.5 doubles the gain of the matched case
    matched = two_port([1e9], 0.0, 0.5, 0.0, 0.0)
    mismatched = two_port([1e9], -0.5, 0.5, 0.0, 0.0)
    assert sparam.gain_at_db(mismatched) - sparam.gain_at_db(matched) == pytest.approx(6.02, abs=0.01)


# ------------------------------------------------------------------------------
# Worst over the band
# ------------------------------------------------------------------------------

BAND_GRID = [0.2e9, 0.3e9, 0.5e9, 1.0e9, 1.5e9, 2.0e9, 2.5e9]


@pytest.mark.parametrize("gains, flatness", [
    ([25.0, 11.0, 12.5, 12.0, 12.3, 13.2, 0.0], 1.2),
    ([0.0, 13.2, 12.3, 12.0, 12.5, 11.0, 25.0], 1.2),
    ([25.0, 10.6, 12.5, 12.0, 12.3, 13.2, 0.0], 1.4),
    ([0.0, 13.2, 12.3, 12.0, 12.5, 10.6, 25.0], 1.4),
])
def test_flatness_both_orders(gains, flatness):
    assert sparam.flatness_db(with_gains(BAND_GRID, gains)) == pytest.approx(flatness, abs=1e-6)


@pytest.mark.parametrize("s11_db, worst", [
    ([-1.0, -12.0, -9.5, -15.0, -11.0, -14.0, -2.0], -9.5),
    ([-2.0, -14.0, -11.0, -15.0, -9.5, -12.0, -1.0], -9.5),
    ([-1.0, -8.2, -12.0, -15.0, -11.0, -14.0, -2.0], -8.2),
    ([-2.0, -14.0, -11.0, -15.0, -12.0, -8.2, -1.0], -8.2),
])
def test_s11_worst_both_orders(s11_db, worst):
    s11 = 10 ** (np.array(s11_db) / 20) * np.exp(1j * np.linspace(0, 3, len(s11_db)))
    network = two_port(BAND_GRID, s11, 1.0, 0.01, 0.0)
    assert sparam.s11_worst_db(network) == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("loop, worst", [
    ([0.8, 0.5, 0.25, 0.5], (1 + 0.8 ** 2) / 1.6),
    ([0.5, 0.25, 0.5, 0.8], (1 + 0.8 ** 2) / 1.6),
    ([0.25, 0.5, 0.9, 0.5], (1 + 0.9 ** 2) / 1.8),
])
def test_k_min_both_orders(loop, worst):
    # With S11 = S22 = 0 and |S12 S21| = x, K = (1 + x^2) / (2 x)
    network = two_port([1e7, 1e8, 1e9, 1e10], 0.0, np.array(loop) / 0.1, 0.1, 0.0)
    assert sparam.k_min(network) == pytest.approx(worst, rel=1e-6)
    assert sparam.mu_min(network) == pytest.approx(1 / max(loop), rel=1e-6)


def test_k_min_keeps_to_its_band():
    network = two_port([1e6, 1e7, 1e9, 1e10], 0.0, np.array([0.95, 0.5, 0.25, 0.5]) / 0.1, 0.1, 0.0)
    assert sparam.k_min(network, sparam.STABILITY_BAND) == pytest.approx(1.25, rel=1e-6)


def test_band_not_covered_fails():
    network = with_gains([0.5e9, 1e9, 2e9], [12.0, 12.0, 12.0])
    with pytest.raises(ValueError, match="don't cover"):
        sparam.flatness_db(network)


def test_gain_between_grid_points():
    network = with_gains([0.9e9, 1.1e9], [11.0, 13.0])
    assert sparam.gain_at_db(network) == pytest.approx(12.0, abs=1e-6)


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------
# tee.txt and tee_rc.txt are the output of 'ngspice -b tee.sp' and
# 'ngspice -b tee_rc.sp' (ngspice-45), run in tests/cases.

def tee_rc_expected(frequencies):
    za = 25 + 1 / (2j * np.pi * np.asarray(frequencies) * 10e-12)
    return tee_s(za, 50.0, 150.0)


def test_wrdata_resistive_tee():
    network = read_wrdata(CASES / "tee.txt")
    assert network.f[0] == 0.5e9 and len(network.f) == 5
    assert np.allclose(network.z0, PORTS)
    assert np.allclose(network.s, np.array(tee_s(25, 50, 150)).reshape(2, 2).T[None], atol=1e-8)
    assert sparam.gain_at_db(network) == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_wrdata_tee_with_capacitor():
    network = read_wrdata(CASES / "tee_rc.txt")
    s11, s21, s12, s22 = tee_rc_expected(network.f)
    assert np.allclose(network.s[:, 0, 0], s11, atol=1e-6)
    assert np.allclose(network.s[:, 1, 0], s21, atol=1e-6)
    assert np.allclose(network.s[:, 0, 1], s12, atol=1e-6)
    assert np.allclose(network.s[:, 1, 1], s22, atol=1e-6)

    # Av from the circuit: the divider of za into 150 || 150, then 100 of 150
    za = 25 + 1 / (2j * np.pi * 1e9 * 10e-12)
    assert sparam.gain_at_db(network) == pytest.approx(20 * math.log10(abs(75 / (za + 75) * 100 / 150)), abs=0.01)


@pytest.mark.ngspice
def test_wrdata_from_fresh_ngspice_run(tmp_path):
    shutil.copy(CASES / "tee_rc.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "tee_rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    fresh, saved = read_wrdata(tmp_path / "tee_rc.txt"), read_wrdata(CASES / "tee_rc.txt")
    assert np.allclose(fresh.s, saved.s, atol=1e-8)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:2] + [lines[2][:40]] + lines[3:], "columns"),
    (lambda lines: lines[:2] + [lines[2].replace("e-01", "e-0x", 1)] + lines[3:], "not a number"),
    (lambda lines: lines[:1], "no data rows"),
    (lambda lines: [lines[0].replace("S_2_1", "S_1_2", 2)] + lines[1:], "header"),
    (lambda lines: lines[:2] + [lines[2].replace("3.40755053e-01", "nan", 1)] + lines[3:], "not finite"),
    (lambda lines: lines[:2] + lines[3:] + lines[2:3], "rise"),
    (lambda lines: [], "empty"),
])
def test_wrdata_bad_input_fails(tmp_path, edit, message):
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(edit((CASES / "tee_rc.txt").read_text().splitlines())) + "\n")
    with pytest.raises(TouchstoneError, match=message) as caught:
        read_wrdata(path)
    assert "bad.txt" in str(caught.value)


def test_two_rows_keep_one_impedance_per_port(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("\n".join((CASES / "tee_rc.txt").read_text().splitlines()[:3]) + "\n")
    network = read_wrdata(path)
    assert np.allclose(network.z0, [PORTS, PORTS])
    assert np.allclose(read_touchstone(write_touchstone(network, tmp_path / "two.s2p")).z0, [PORTS, PORTS])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Touchstone files
# ------------------------------------------------------------------------------

def test_touchstone_round_trip_keeps_both_ports(tmp_path):
    original = read_wrdata(CASES / "tee_rc.txt")
    path = write_touchstone(original, tmp_path / "tee_rc.s2p")
    assert "[Reference] 50.0 100.0" in path.read_text()
    again = read_touchstone(path)
    assert np.allclose(again.z0, PORTS)
    assert np.allclose(again.f, original.f)
    assert np.allclose(again.s, original.s, rtol=0, atol=1e-12)


def test_touchstone_case_reads():
    network = read_touchstone(CASES / "tee.s2p")
    assert len(network.f) == 5
    assert sparam.gain_at_db(network) == pytest.approx(20 * math.log10(0.5), abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("tee_cut_row.s2p", "cut short"),
    ("tee_missing_row.s2p", "Number of Frequencies"),
    ("tee_no_rows.s2p", "Number of Frequencies"),
    ("tee_garbled.s2p", "not a number"),
])
def test_touchstone_bad_case_fails(name, message):
    with pytest.raises(TouchstoneError, match=message) as caught:
        read_touchstone(CASES / name)
    assert name in str(caught.value)


def test_touchstone_row_cut_before_end_fails(tmp_path):
    lines = (CASES / "tee.s2p").read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("1500000000.0"))
    lines[row] = lines[row][:30]
    path = tmp_path / "short_row.s2p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TouchstoneError, match="9"):
        read_touchstone(path)


def test_touchstone_missing_file_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file") as caught:
        read_touchstone(tmp_path / "absent.s2p")
    assert "absent.s2p" in str(caught.value)


def test_touchstone_wrong_reference_fails(tmp_path):
    path = tmp_path / "fifty.s2p"
    path.write_text((CASES / "tee.s2p").read_text().replace("[Reference] 50.0 100.0", "[Reference] 50.0 50.0"))
    with pytest.raises(TouchstoneError, match="port impedances"):
        read_touchstone(path)


# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

def write_wrdata(path, network):
    names = ["frequency"] + [name for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2") for _ in "ri"]
    rows = [" ".join(f"{name:<15}" for name in names)]
    for index, frequency in enumerate(network.f):
        values = [network.s[index, 0, 0], network.s[index, 1, 0], network.s[index, 0, 1], network.s[index, 1, 1]]
        rows.append(" ".join(f"{number: .8e}" for value in values for number in (value.real, value.imag))
                    .join([f" {frequency:.8e} ", ""]))
    path.write_text("\n".join(rows) + "\n")


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_sparam_command(tmp_path, monkeypatch, capsys):
    grid = np.linspace(0.3e9, 2e9, 171)
    high = with_gains(grid, 12.0 + 0.8 * np.sin(grid / 2e9 * np.pi) - 0.8 * np.sin(0.5 * np.pi), s11=-0.3)
    low = with_gains(grid, np.full(171, 3.0), s11=0.4)
    write_wrdata(tmp_path / "sparam_high.txt", high)
    write_wrdata(tmp_path / "sparam_low.txt", low)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert sparam.main(["sparam"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["gain_high_db"] == pytest.approx(12.0, abs=1e-4)
    assert printed["gain_low_db"] == pytest.approx(3.0, abs=1e-4)
    # Deepest at 2 GHz, where the sine is back to 0
    assert printed["flat_high_db"] == pytest.approx(0.8, abs=1e-4)
    assert printed["s11_high_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    assert printed["s11_low_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-4)
    assert (tmp_path / "sparam_high.s2p").is_file()


def test_stability_command_takes_the_worst_file(tmp_path, monkeypatch, capsys):
    grid = np.geomspace(1e7, 1e10, 31)
    loops = {"high_code00": 0.5, "high_code15": 0.25, "low_code00": 0.8, "low_code15": 0.4}
    for suffix, loop in loops.items():
        write_wrdata(tmp_path / f"stability_{suffix}.txt", two_port(grid, 0.0, loop / 0.1, 0.1, 0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert sparam.main(["stability"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["k_min"] == pytest.approx((1 + 0.8 ** 2) / 1.6, rel=1e-5)
    assert printed["mu_min"] == pytest.approx(1 / 0.8, rel=1e-5)
    assert printed["k_min_high_code15"] == pytest.approx((1 + 0.25 ** 2) / 0.5, rel=1e-5)


def test_command_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sparam.main(["sparam"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_with_missing_file_fails(tmp_path, monkeypatch, capsys):
    grid = np.linspace(0.3e9, 2e9, 171)
    write_wrdata(tmp_path / "sparam_high.txt", with_gains(grid, np.full(171, 12.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sparam.main(["sparam"]) != 0
    captured = capsys.readouterr()
    assert "sparam_low.txt" in captured.err and captured.out == ""


def test_command_line_module(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mirga.sparam", "stability"], cwd=Path(sparam.__file__).parent.parent,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "stability_high_code00.txt" in done.stderr and done.stdout == ""


# ------------------------------------------------------------------------------
# Control drive
# ------------------------------------------------------------------------------

def write_drive_cases(folder, gain_shifts, s11_ideal, s11_driven):
    grid = np.linspace(0.3e9, 2e9, 171)
    for case in sparam.DRIVE_CASES:
        write_wrdata(folder / f"drive_{case}_ideal.txt", with_gains(grid, np.full(171, 12.0), s11=s11_ideal[case]))
        write_wrdata(folder / f"drive_{case}_2k.txt",
                     with_gains(grid, np.full(171, 12.0 + gain_shifts[case]), s11=s11_driven[case]))


STEADY_S11 = dict.fromkeys(sparam.DRIVE_CASES, 0.2)


@pytest.mark.parametrize("gain_shifts, s11_driven, expected", [
    # Largest gain shift negative in the high range, worse code-8 match in the low range
    ({"high_code00": -0.3, "high_code08": 0.05, "high_code15": 0.0,
      "low_code00": 0.1, "low_code08": -0.02, "low_code15": 0.2},
     STEADY_S11 | {"high_code08": 0.25, "low_code08": 0.4},
     (0.3, 20 * math.log10(0.4), 20 * math.log10(0.4 / 0.2))),
    # Largest gain shift positive in the low range, worse code-8 match in the high range
    ({"high_code00": 0.1, "high_code08": -0.02, "high_code15": 0.2,
      "low_code00": -0.05, "low_code08": 0.0, "low_code15": 0.5},
     STEADY_S11 | {"high_code08": 0.4, "low_code08": 0.25, "low_code15": 0.05},
     (0.5, 20 * math.log10(0.4), 20 * math.log10(0.2 / 0.05))),
])
def test_control_drive_command(tmp_path, monkeypatch, capsys, gain_shifts, s11_driven, expected):
    write_drive_cases(tmp_path, gain_shifts, STEADY_S11, s11_driven)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert sparam.main(["control_drive"]) == 0
    printed = figures(capsys.readouterr().out)
    gain_shift, s11_driven_db, s11_shift = expected
    assert printed["gain_shift_db"] == pytest.approx(gain_shift, abs=1e-4)
    assert printed["s11_driven_db"] == pytest.approx(s11_driven_db, abs=1e-4)
    assert printed["s11_shift_db"] == pytest.approx(s11_shift, abs=1e-4)
    assert printed["gain_shift_high_code00_db"] == pytest.approx(gain_shifts["high_code00"], abs=1e-4)
    assert printed["s11_driven_high_db"] == pytest.approx(20 * math.log10(s11_driven["high_code08"]), abs=1e-4)


@pytest.mark.parametrize("spoil", [
    lambda path: path.unlink(),
    lambda path: path.write_text(path.read_text().replace("e+09", "e+0x", 1)),
    lambda path: path.write_text("\n".join(path.read_text().splitlines()[:60]) + "\n"),
])
def test_control_drive_bad_case_fails(tmp_path, monkeypatch, capsys, spoil):
    write_drive_cases(tmp_path, dict.fromkeys(sparam.DRIVE_CASES, 0.0), STEADY_S11, STEADY_S11)
    spoil(tmp_path / "drive_low_code15_2k.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sparam.main(["control_drive"]) != 0
    captured = capsys.readouterr()
    assert "drive_low_code15_2k" in captured.err and captured.out == ""
