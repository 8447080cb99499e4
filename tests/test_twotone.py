# ==============================================================================
# test_twotone.py
# Tests of the two-tone intercept reduction
# ==============================================================================

import numpy as np
import pytest

from mirga import twotone

STEP = 10e-12


def record(fundamental, low_product, high_product, length=300e-9, offset=0.0):
    times = np.arange(0, length + STEP / 2, STEP)
    values = (offset
              + fundamental * (np.cos(2 * np.pi * 1.00e9 * times) + np.cos(2 * np.pi * 1.01e9 * times))
              + low_product * np.cos(2 * np.pi * 0.99e9 * times)
              + high_product * np.cos(2 * np.pi * 1.02e9 * times))
    return times, values


def dbm(peak):
    return 10 * np.log10(peak ** 2 / 200 / 1e-3)


def test_known_intercept():
    times, values = record(0.1, 1e-4, 1e-4, offset=0.4)
    figures = twotone.intercept(times, values, -25.0)
    assert figures["fundamental_dbm"] == pytest.approx(dbm(0.1), abs=1e-6)
    assert figures["im3_dbm"] == pytest.approx(dbm(1e-4), abs=1e-6)
    assert figures["iip3_dbm"] == pytest.approx(-25.0 + 30.0, abs=1e-6)


@pytest.mark.parametrize("products", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_worse_product_is_taken(products):
    times, values = record(0.1, *products)
    figures = twotone.intercept(times, values, -25.0)
    assert figures["im3_dbm"] == pytest.approx(dbm(2e-4), abs=1e-6)


def test_waveform_file_round_trip(tmp_path):
    times, values = record(0.05, 1e-4, 1e-4)
    path = tmp_path / "two_tone.txt"
    np.savetxt(path, np.column_stack([times, values]))
    figures = twotone.intercept(*twotone.read_waveform(path), -20.0)
    assert figures["iip3_dbm"] == pytest.approx(-20.0 + (dbm(0.05) - dbm(1e-4)) / 2, abs=1e-4)


def test_record_off_the_tone_grid_fails():
    times, values = record(0.1, 1e-4, 1e-4, length=250e-9)
    with pytest.raises(twotone.TwoToneError, match="bin"):
        twotone.intercept(times, values, -25.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(twotone.TwoToneError, match="can't read"):
        twotone.read_waveform(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "two_tone.txt"
    path.write_text("0 0.1\n1e-11 0.2 0.3\nnot a number\n")
    with pytest.raises(twotone.TwoToneError):
        twotone.read_waveform(path)


def test_uneven_grid_fails(tmp_path):
    times, values = record(0.1, 1e-4, 1e-4)
    times[10] += STEP / 3
    path = tmp_path / "two_tone.txt"
    np.savetxt(path, np.column_stack([times, values]))
    with pytest.raises(twotone.TwoToneError, match="uniform"):
        twotone.read_waveform(path)
