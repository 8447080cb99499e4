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


# ------------------------------------------------------------------------------
# Sweep over input power
# ------------------------------------------------------------------------------

def cubic_sweep(tones, iip3_dbm=-2.0, gain_db=0.5):
    """Table of y = a1 x - a3 x^3 driven by two tones, with its intercept at iip3_dbm."""
    tones = np.asarray(tones, float)
    amplitude = np.sqrt(10 ** (tones / 10))
    cubic = 4 / (3 * 10 ** (iip3_dbm / 10))
    fundamental = amplitude - 9 / 4 * cubic * amplitude ** 3
    product = 3 / 4 * cubic * amplitude ** 3
    return {
        "tone_dbm":        tones,
        "fundamental_dbm": 20 * np.log10(fundamental) + gain_db,
        "im3_dbm":         20 * np.log10(product) + gain_db,
    }


def write_sweep(path, points):
    lines = ["# synthetic", ",".join(twotone.TABLE_COLUMNS)]
    for point, sweep in points.items():
        for tone, fundamental, product in zip(sweep["tone_dbm"], sweep["fundamental_dbm"], sweep["im3_dbm"]):
            lines.append(f"{point},{tone},{fundamental},{product},{tone + (fundamental - product) / 2}")
    path.write_text("\n".join(lines) + "\n")


def test_cubic_intercept_and_compression():
    # For a cubic, the two-tone 1 dB point lies 10 log10(3 / (4 / 9 * (1 - 10^-0.05))) = 14.40 dB under IIP3
    sweep = cubic_sweep(np.arange(-35.0, -10.0, 0.5))
    fit = twotone.third_order_fit(sweep)
    assert fit["iip3_dbm"] == pytest.approx(-2.0, abs=0.1)
    assert fit["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert twotone.compression_point(sweep, 0.5) == pytest.approx(-2.0 - 14.40, abs=0.05)


def test_compression_between_levels():
    sweep = {"tone_dbm": np.array([-35.0, -30.0, -25.0, -20.0, -17.0, -15.0])}
    sweep["fundamental_dbm"] = sweep["tone_dbm"] + np.array([0.5, 0.5, 0.5, 0.5, -1.0, -2.0])
    assert twotone.compression_point(sweep, 0.5) == pytest.approx(-18.0, abs=1e-9)


def test_sweep_short_of_compression_fails():
    sweep = cubic_sweep([-35.0, -30.0, -25.0, -20.0])
    with pytest.raises(twotone.TwoToneError, match="short of 1 dB"):
        twotone.compression_point(sweep, 0.5)


def test_fit_outside_third_order_region_fails():
    sweep = cubic_sweep([-35.0, -30.0, -25.0])
    sweep["im3_dbm"] = sweep["im3_dbm"] - np.array([0.0, 3.0, 6.0])
    with pytest.raises(twotone.TwoToneError, match="can't be extrapolated"):
        twotone.third_order_fit(sweep)


def test_fit_level_missing_fails():
    with pytest.raises(twotone.TwoToneError, match="no run at -30 dBm"):
        twotone.third_order_fit(cubic_sweep([-35.0, -25.0, -20.0]))


@pytest.mark.parametrize("order", [("a:1.8:27", "b:1.71:-40"), ("b:1.71:-40", "a:1.8:27")])
def test_worst_point_is_lowest_intercept(tmp_path, order):
    tones = np.arange(-35.0, -10.0, 1.0)
    intercepts = {"a:1.8:27": -1.0, "b:1.71:-40": -3.5}
    path = tmp_path / "sweep.csv"
    write_sweep(path, {point: cubic_sweep(tones, intercepts[point]) for point in order})
    summary = twotone.sweep_summary(twotone.read_table(path))
    assert twotone.worst_point(summary) == "b:1.71:-40"
    assert summary["b:1.71:-40"]["p1db_in_dbm"] < summary["a:1.8:27"]["p1db_in_dbm"]
    worst = summary["b:1.71:-40"]
    assert worst["p1db_out_dbm"] == pytest.approx(worst["p1db_in_dbm"] + worst["gain_db"] - 1.0, abs=1e-9)


def fake_run(folder, header, tone_dbm, fundamental=0.05):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"{header}\n.param tone_dbm={tone_dbm}\n.end\n.param tone_dbm={tone_dbm}\n")
    times, values = record(fundamental, 1e-4, 1e-4)
    np.savetxt(folder / "two_tone.txt", np.column_stack([times, values]))


def test_table_from_run_folders(tmp_path):
    runs = tmp_path / "two_tone.ss.1.71.-40" / "spec" / "two_tone"
    fake_run(runs / "high", "* run at ss, 1.71 V, -40 C, res high, cap high", -20.0)
    fake_run(runs / "low", "* run at ss, 1.71 V, -40 C, res high, cap high", -30.0, fundamental=0.0158)
    rows = twotone.sweep_rows([tmp_path / "two_tone.ss.1.71.-40"])
    assert [(row["point"], row["tone_dbm"]) for row in rows] == [("ss:1.71:-40", -30.0), ("ss:1.71:-40", -20.0)]
    assert rows[1]["gain_db"] == pytest.approx(dbm(0.05) + 20.0, abs=1e-6)

    path = tmp_path / "sweep.csv"
    twotone.write_table(rows, path)
    table = twotone.read_table(path)
    assert table["ss:1.71:-40"]["im3_dbm"] == pytest.approx([dbm(1e-4)] * 2, abs=1e-3)


def test_run_without_tone_power_fails(tmp_path):
    folder = tmp_path / "spec" / "two_tone" / "tt"
    fake_run(folder, "* run at tt, 1.8 V, 27 C", -25.0)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.end\n")
    with pytest.raises(twotone.TwoToneError, match="tone_dbm 0 ways"):
        twotone.sweep_rows([tmp_path])


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(twotone.TwoToneError, match="no run of the two_tone bench"):
        twotone.sweep_rows([tmp_path])


@pytest.mark.parametrize("text, message", [
    ("point,tone_dbm,fundamental_dbm,im3_dbm\ntt:1.8:27,-25,-24.5,-72.2\n", "columns"),
    ("point,tone_dbm,fundamental_dbm,im3_dbm,iip3_dbm\ntt:1.8:27,-25,-24.5,oops,-1.1\n", "not a number"),
    ("point,tone_dbm,fundamental_dbm,im3_dbm,iip3_dbm\ntt:1.8:27,-25,-24.5,-72.2\n", "fields"),
    ("point,tone_dbm,fundamental_dbm,im3_dbm,iip3_dbm\n", "no rows"),
    ("point,tone_dbm,fundamental_dbm,im3_dbm,iip3_dbm\ntt:1.8:27,-25,-24.5,-72.2,-1.1\n"
     "tt:1.8:27,-25,-24.4,-72.0,-1.2\n", "twice"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(twotone.TwoToneError, match=message):
        twotone.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(twotone.TwoToneError, match="can't read"):
        twotone.read_table(tmp_path / "absent.csv")
