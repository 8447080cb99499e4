# ==============================================================================
# test_trim.py
# Tests of the trim procedure and its decks
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mirga import ngspice, noise, sparam, trim
from mirga.touchstone import ANALYSER_IMPEDANCES, PORT_IMPEDANCES

CASES = Path(__file__).resolve().parent / "cases"

# Gain falls 0.31 dB a code in the high range, with uneven steps
HIGH = {code: 14.4 - 0.31 * code - 0.02 * (code % 3) for code in range(16)}
LOW = {code: 5.3 - 0.29 * code for code in range(16)}


def ascending(table):
    return sorted(table.items())


def descending(table):
    return sorted(table.items(), reverse=True)


# ------------------------------------------------------------------------------
# Picker
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [ascending, descending])
def test_pick_high_in_both_orders(order):
    # Code 8 gives 11.88 dB and code 7 gives 12.21 dB
    assert trim.pick_code(order(HIGH), 12.0) == 8
    assert trim.trim_cover(order(HIGH), 12.0) == pytest.approx(12.0 - HIGH[15], abs=1e-9)


@pytest.mark.parametrize("order", [ascending, descending])
def test_pick_with_rising_gain(order):
    rising = {code: 9.0 + 0.37 * code for code in range(16)}
    assert trim.pick_code(order(rising), 12.0) == 8
    assert trim.trim_cover(order(rising), 12.0) == pytest.approx(min(3.0, 9.0 + 0.37 * 15 - 12.0), abs=1e-9)


@pytest.mark.parametrize("order", [ascending, descending])
def test_cover_takes_the_nearer_end(order):
    skewed = {code: 13.1 - 0.4 * code for code in range(16)}
    assert trim.trim_cover(order(skewed), 12.0) == pytest.approx(1.1, abs=1e-9)
    assert trim.trim_cover(order(skewed), 8.0) == pytest.approx(8.0 - (13.1 - 6.0), abs=1e-9)


@pytest.mark.parametrize("order", [ascending, descending])
def test_target_outside_range(order):
    assert trim.pick_code(order(HIGH), 15.0) == 0
    assert trim.trim_cover(order(HIGH), 15.0) == pytest.approx(HIGH[0] - 15.0, abs=1e-9)
    assert trim.pick_code(order(HIGH), 8.0) == 15
    assert trim.trim_cover(order(HIGH), 8.0) == pytest.approx(8.0 - HIGH[15], abs=1e-9)


@pytest.mark.parametrize("order", [ascending, descending])
def test_tie_goes_to_the_lower_code(order):
    tied = {code: 13.5 - 0.5 * code for code in range(16)}
    assert trim.pick_code(order(tied), 11.25) == 4
    assert trim.pick_code(order(tied), 11.75) == 3


@pytest.mark.parametrize("order", [ascending, descending])
def test_pick_error(order):
    # Code 8 (11.88 dB) is best for 12 dB, code 7 (12.21 dB) misses by 0.33 dB
    assert trim.pick_error(order(HIGH), 8, 12.0) == pytest.approx(0.0, abs=1e-12)
    assert trim.pick_error(order(HIGH), 7, 12.0) == pytest.approx(abs(HIGH[7] - 12.0) - abs(HIGH[8] - 12.0))
    assert trim.pick_error(order(HIGH), 7, 12.0) == pytest.approx(0.21 - 0.12, abs=1e-9)


def test_bad_tables_fail():
    with pytest.raises(ValueError, match="twice"):
        trim.pick_code([(1, 12.0), (1, 11.0)], 12.0)
    with pytest.raises(ValueError, match="empty"):
        trim.pick_code({}, 12.0)
    with pytest.raises(ValueError, match="finite"):
        trim.trim_cover({0: 12.0, 1: math.nan}, 12.0)


# ------------------------------------------------------------------------------
# Nominal gain table
# ------------------------------------------------------------------------------

def test_nominal_table_reads_in_any_row_order():
    tables = trim.read_nominal(CASES / "nominal_linear.csv")
    assert sorted(tables["high"]) == list(range(16))
    assert tables["high"][0] == pytest.approx(14.0) and tables["high"][15] == pytest.approx(9.5)
    assert tables["low"][8] == pytest.approx(3.06)
    shape = trim.code_shape(tables["high"])
    assert shape[8] == 0.0 and shape[5] == pytest.approx(0.9) and shape[10] == pytest.approx(-0.6)


def test_committed_nominal_table_reads():
    tables = trim.read_nominal()
    assert trim.NOMINAL_GAINS.read_text().startswith("#")
    for name in ("high", "low"):
        gains = [tables[name][code] for code in range(16)]
        assert all(later < earlier for earlier, later in zip(gains, gains[1:])), name


def edited_nominal(tmp_path, edit):
    lines = (CASES / "nominal_linear.csv").read_text().splitlines()
    path = tmp_path / "nominal.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("9,")], "codes 9 are missing"),
    (lambda lines: lines + ["9,11.3,2.78"], "code 9 is listed twice"),
    (lambda lines: [line.replace("11.3000", "11.3x00") for line in lines], "not a number"),
    (lambda lines: [line.replace("2.7800", "nan") for line in lines], "not finite"),
    (lambda lines: lines + ["16,9.2,0.8"], "code 16 lies outside"),
    (lambda lines: lines + ["17,9.2"], "2 values"),
    (lambda lines: lines[1:], "first line must be a comment"),
    (lambda lines: [lines[0], "code,gain_low_db,gain_high_db"] + lines[2:], "the header is"),
    (lambda lines: lines[:1], "the header is nothing"),
])
def test_bad_nominal_table_fails(tmp_path, edit, message):
    with pytest.raises(trim.TrimError, match=message) as caught:
        trim.read_nominal(edited_nominal(tmp_path, edit))
    assert "nominal.csv" in str(caught.value)


def test_missing_nominal_table_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="does not exist") as caught:
        trim.read_nominal(tmp_path / "absent.csv")
    assert "absent.csv" in str(caught.value)


# ------------------------------------------------------------------------------
# Procedure on synthetic gain tables
# ------------------------------------------------------------------------------

class Bench:
    """measure() of the procedure from true gain tables, with a log of each deck."""

    def __init__(self, high, low):
        self.tables = {"high": trim.gain_table(high), "low": trim.gain_table(low)}
        self.decks = []

    def __call__(self, requests):
        self.decks.append(list(requests))
        return {(name, code): self.tables[name][code] for name, code in requests}

    def measured_codes(self, name):
        return [code for requests in self.decks for range_name, code in requests if range_name == name]


def linear(level, slope):
    return {code: level + slope * (code - 8) for code in range(16)}


def check_limits(bench, high, low):
    assert len(bench.decks) <= 3
    assert all(len(requests) <= 2 and len({name for name, _ in requests}) == len(requests)
               for requests in bench.decks)
    for name, result in (("high", high), ("low", low)):
        codes = bench.measured_codes(name)
        assert len(codes) == len(set(codes)) == len(result.measured) <= 3
        assert codes[0] == 8 and result.code in codes


def test_predicted_from_one_and_two_codes():
    shape = trim.code_shape(linear(11.6, -0.3))
    one = trim.predicted({8: 11.0}, shape)
    assert one[8] == 11.0 and one[5] == pytest.approx(11.9)

    # 12.08 dB measured at code 5 scales the model's 0.9 dB to 1.08 dB
    two = trim.predicted({8: 11.0, 5: 12.08}, shape)
    assert two[5] == 12.08 and two[6] == pytest.approx(11.72) and two[10] == pytest.approx(10.28)


def test_procedure_by_hand():
    # Model: 0.30 dB a code (high), 0.28 dB (low). Truth: 0.36 and 0.224 dB, 11.0 and 3.5 dB at code 8.
    # Step 1 reads code 8. Step 2 predicts code 5 at 11.9 dB, so the low target is 2.9 dB and
    # code 10 is predicted at 2.94 dB. They measure 12.08 and 3.052 dB, the slopes scale by
    # 1.2 and 0.8, and step 3 picks codes 5 and 10 again, so nothing more is measured.
    nominal = trim.read_nominal(CASES / "nominal_linear.csv")
    bench = Bench(linear(11.0, -0.36), linear(3.5, -0.224))
    high, low = trim.run_procedure(bench, nominal)
    assert bench.decks == [[("high", 8), ("low", 8)], [("high", 5), ("low", 10)]]
    assert (high.code, high.gain_db) == (5, pytest.approx(12.08))
    assert low.target_db == pytest.approx(3.08)
    assert (low.code, low.gain_db) == (10, pytest.approx(3.052))
    check_limits(bench, high, low)


def test_procedure_needs_a_third_measurement():
    # Model 0.30 dB a code, truth 0.36 dB and 10.2 dB at code 8: code 2 reads 12.36 dB, and the
    # scaled slope moves the pick to code 3, which reads 12.0 dB. The low range picks code 8 first,
    # measures its neighbour code 9 (2.82 dB) to see the step, and keeps code 8.
    nominal = trim.read_nominal(CASES / "nominal_linear.csv")
    bench = Bench(linear(10.2, -0.36), linear(3.1, -0.28))
    high, low = trim.run_procedure(bench, nominal)
    assert bench.measured_codes("high") == [8, 2, 3]
    assert bench.measured_codes("low") == [8, 9]
    assert (high.code, high.gain_db) == (3, pytest.approx(12.0))
    assert (low.code, low.target_db) == (8, pytest.approx(3.0))
    check_limits(bench, high, low)


NOMINAL = trim.read_nominal()


def scaled(table, level, scale):
    return {code: level + scale * (table[code] - table[8]) for code in range(16)}


@pytest.mark.parametrize("scale", [0.8, 1.2])
@pytest.mark.parametrize("high_level, low_level", [(11.66, 3.11), (10.4, 2.3), (12.9, 4.2), (11.0, 3.9)])
def test_slope_off_by_20_percent_reaches_the_best_code(scale, high_level, low_level):
    truth_high = scaled(NOMINAL["high"], high_level, scale)
    truth_low = scaled(NOMINAL["low"], low_level, scale)
    bench = Bench(truth_high, truth_low)
    high, low = trim.run_procedure(bench, NOMINAL)
    assert trim.pick_error(truth_high, high.code, 12.0) == pytest.approx(0.0, abs=1e-12)
    assert trim.pick_error(truth_low, low.code, truth_high[high.code] - 9.0) == pytest.approx(0.0, abs=1e-12)
    check_limits(bench, high, low)


def test_slope_error_hidden_behind_code_8():
    # Code 8 reads 11.85 dB. The model puts code 7 at 12.19 dB, so code 8 (0.15 dB off) is picked first,
    # but the true code 7 reads 11.85 + 0.8 * 0.3408 = 12.12 dB, 0.12 dB off. Its neighbour must be measured.
    truth_high = scaled(NOMINAL["high"], 11.85, 0.8)
    bench = Bench(truth_high, scaled(NOMINAL["low"], 3.11, 0.8))
    high, low = trim.run_procedure(bench, NOMINAL)
    assert 7 in high.measured and len(high.measured) <= trim.MEASUREMENT_LIMIT
    assert trim.pick_error(truth_high, high.code, 12.0) == pytest.approx(0.0, abs=1e-12)


CORNERS = [
    ({code: gain + 1.3 for code, gain in NOMINAL["high"].items()},
     {code: gain - 0.7 for code, gain in NOMINAL["low"].items()}),
    ({code: gain - 0.9 for code, gain in NOMINAL["high"].items()},
     {code: gain + 0.4 for code, gain in NOMINAL["low"].items()}),
]


@pytest.mark.parametrize("order", [ascending, descending])
@pytest.mark.parametrize("corner", [0, 1])
def test_unequal_corner_gains_in_both_orders(order, corner):
    truth_high, truth_low = CORNERS[corner]
    bench = Bench(order(truth_high), order(truth_low))
    high, low = trim.run_procedure(bench, NOMINAL)

    # A shift of the whole table is found by the first prediction
    best_high = trim.pick_code(truth_high, 12.0)
    assert high.code == best_high and len(bench.decks) <= 2
    assert low.code == trim.pick_code(truth_low, truth_high[best_high] - 9.0)
    check_limits(bench, high, low)


def test_measurements_never_exceed_three():
    # Tables bent away from the model, from a fixed seed
    generator = np.random.default_rng(20240)
    for _ in range(300):
        bend = generator.uniform(-0.15, 0.15, size=2)
        scale = generator.uniform(0.6, 1.5, size=2)
        level = generator.uniform([10.0, 2.0], [13.5, 4.5])
        tables = [{code: level[index] + scale[index] * (NOMINAL[name][code] - NOMINAL[name][8])
                   + bend[index] * ((code - 8) / 8) ** 2 for code in range(16)}
                  for index, name in enumerate(("high", "low"))]
        bench = Bench(*tables)
        high, low = trim.run_procedure(bench, NOMINAL)
        check_limits(bench, high, low)
        assert high.code == trim.pick_code(high.measured, 12.0)
        assert low.code == trim.pick_code(low.measured, high.gain_db - 9.0)


def test_measurement_without_a_result_fails():
    with pytest.raises(trim.TrimError, match="low range at code 8"):
        trim.run_procedure(lambda requests: {("high", 8): 11.7}, NOMINAL)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def fixture_bits(code):
    """Trim pin levels that benches/fixture.spice sets for code, with vdd = 1."""
    levels = {}
    for bit, expression in re.findall(r"(?m)^Vtrim(\d)\s+trim\d\s+0\s+\{vdd \* (.*)\}$", trim.FIXTURE.read_text()):
        levels[int(bit)] = eval(expression, {"floor": math.floor, "code": code})
    return [levels[bit] for bit in range(4)]


def test_fixture_drives_each_bit():
    for code in range(16):
        assert fixture_bits(code) == [(code >> bit) & 1 for bit in range(4)], code


HEADER = """.lib /kit/models.spice tt_mm
.option seed=120001
.temp -40
.param vdd=1.71
.param extra=3
"""


@pytest.mark.parametrize("impedances, load", [(PORT_IMPEDANCES, "100"), (ANALYSER_IMPEDANCES, "50")])
def test_deck_includes_the_fixture(impedances, load):
    text = trim.deck("MIRGA title", HEADER, "cells.spice", "mirga.spice", [("stem", 3, 1)], trim.TRIM_SWEEP,
                     impedances)
    lines = text.splitlines()
    assert lines[0] == "MIRGA title" and lines[-1] == ".end"
    parameter, include = lines.index(".param code=8 low=0"), lines.index(f'.include "{trim.FIXTURE}"')
    assert parameter < include
    assert "Vin rf_in 0 dc 0 ac 1 portnum 1 z0 50" in lines
    assert f"Vout rf_out 0 dc 0 portnum 2 z0 {load}" in lines
    assert "Xdut rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga" in lines
    assert not any(line.startswith(("Vtrim", "Vsupply", "Bref")) for line in lines)


def test_noise_deck_holds_the_code_and_a_noiseless_source():
    text = trim.noise_deck("MIRGA noise", HEADER, "cells.spice", "mirga.spice", 10)
    lines = text.splitlines()
    assert lines[0] == "MIRGA noise" and lines[-1] == ".end"
    assert ".temp -40" in lines and ".param vdd=1.71" in lines
    parameter, include = lines.index(".param code=10 low=0"), lines.index(f'.include "{trim.FIXTURE}"')
    assert parameter < include
    assert "Vsource source 0 dc 0 ac 1" in lines
    assert "Rsource source rf_in 50 noisy=0" in lines and "Rload rf_out 0 100" in lines
    assert "Xdut rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga" in lines
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert control == [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                       "noise v(rf_out) Vsource lin 171 0.3g 2g", "setplot noise1",
                       "wrdata noise_high.txt inoise_spectrum"]
    assert not any(line.startswith(("Vin", "Vout", "alterparam")) for line in lines)


def test_point_header_moves_only_temperature_and_supply():
    moved = trim.point_header(HEADER, 27.0, 1.8)
    assert moved.splitlines() == [".lib /kit/models.spice tt_mm", ".option seed=120001", ".temp 27",
                                  ".param vdd=1.8", ".param extra=3"]


@pytest.mark.parametrize("header", [HEADER.replace(".temp -40\n", ""), HEADER + ".temp 85\n",
                                    HEADER.replace(".param vdd=1.71", ".param vdd=1.71 extra2=1")])
def test_point_header_needs_one_of_each(header):
    with pytest.raises(trim.TrimError):
        trim.point_header(header, 27.0, 1.8)


def test_control_steps_each_run():
    text = trim.control([("sweep_high_code03", 3, 0), ("sweep_low_code12", 12, 1)], trim.TRIM_SWEEP)
    lines = text.splitlines()
    assert lines[:4] == [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    assert lines[4:10] == ["alterparam code=3", "alterparam low=0", "reset", "destroy all", trim.TRIM_SWEEP,
                           "wrdata sweep_high_code03.txt S_1_1 S_2_1 S_1_2 S_2_2"]
    assert lines[10:12] == ["alterparam code=12", "alterparam low=1"]
    assert lines[-1] == ".endc"


def test_sweeps_hold_1_ghz():
    for sweep in (trim.TRIM_SWEEP, trim.HOLD_SWEEP):
        points, start, stop = sweep.split()[2:]
        points, start, stop = int(points), float(start), float(stop)
        grid = [start + index * (stop - start) / (points - 1) for index in range(points)]
        assert min(abs(frequency - 1e9) for frequency in grid) < 1.0
    assert trim.TRIM_SWEEP.split()[2:] == ["3", "0.99e9", "1.01e9"]
    assert trim.HOLD_SWEEP.split()[2:] == ["171", "0.3e9", "2e9"]


def test_run_limit_grows_with_the_runs():
    assert trim.run_limit_minutes([("a", 8, 0)] * 32) - trim.run_limit_minutes([("a", 8, 0)] * 2) == 30


def test_log_errors():
    clean = "Circuit: MIRGA\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 3\n"
    assert ngspice.log_errors(clean) == []
    for line in ["Error: no such vector S_1_1", "Timestep too small", "Unknown subckt: xdut mirga",
                 'Too many parameters for subcircuit type "mirga_core"', "ERROR: incomplete or empty netlist"]:
        assert ngspice.log_errors(clean + line + "\n"), line


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------
# The case files hold F - 1 at a 290 K, 50 ohm source: f / 1 GHz (rising),
# 2.5 - f / 1 GHz (falling), and 1.0 from 0.3 to 2 GHz with 1.5 at 1.2 GHz
# and 20 at 0.2 and 2.1 GHz (wide).

def test_noise_figure_of_known_densities():
    unit = math.sqrt(4 * noise.BOLTZMANN * 290 * 50)
    assert noise.noise_figure_db(unit) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert noise.noise_figure_db(math.sqrt(3) * unit) == pytest.approx(6.0206, abs=1e-4)
    assert noise.noise_figure_db(0.0) == 0.0


@pytest.mark.parametrize("name, worst", [
    ("noise_rising.txt", 10 * math.log10(3.0)),
    ("noise_falling.txt", 10 * math.log10(3.2)),
    ("noise_wide.txt", 10 * math.log10(2.5)),
])
def test_noise_figure_worst_over_the_band(name, worst):
    assert noise.nf_worst_db(CASES / name) == pytest.approx(worst, abs=1e-6)


def test_noise_spectrum_reads_back():
    frequencies, density = noise.read_input_noise(CASES / "noise_rising.txt")
    assert len(frequencies) == 18 and frequencies[0] == 0.3e9 and frequencies[-1] == 2e9
    assert noise.excess_noise(density ** 2) == pytest.approx(frequencies / 1e9, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("noise_garbled.txt", "not a number"),
    ("noise_cut_row.txt", "1 columns"),
    ("noise_onoise.txt", "the header is"),
    ("noise_no_rows.txt", "no data rows"),
    ("noise_short.txt", "don't cover"),
    ("absent.txt", "does not exist"),
])
def test_bad_noise_spectrum_fails(name, message):
    with pytest.raises(noise.NoiseError, match=message) as caught:
        noise.nf_worst_db(CASES / name)
    assert name in str(caught.value)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:3] + [lines[3].replace("e-10", "e-10 1.0")] + lines[4:], "3 columns"),
    (lambda lines: lines[:3] + [re.sub(r"\S+\s*$", "nan", lines[3])] + lines[4:], "not a finite"),
    (lambda lines: lines[:3] + [re.sub(r"\S+\s*$", "-1e-9", lines[3])] + lines[4:], "non-negative"),
    (lambda lines: lines[:2] + lines[3:] + lines[2:3], "rise"),
    (lambda lines: [], "the header is 'nothing'"),
])
def test_edited_noise_spectrum_fails(tmp_path, edit, message):
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(edit((CASES / "noise_rising.txt").read_text().splitlines())) + "\n")
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_input_noise(path)


@pytest.mark.ngspice
def test_noise_figure_from_fresh_ngspice_run(tmp_path):
    shutil.copy(CASES / "shunt_noise.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "shunt_noise.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    assert noise.nf_worst_db(tmp_path / "shunt_noise.txt") == pytest.approx(10 * math.log10(2), abs=1e-4)


# ------------------------------------------------------------------------------
# Simulation with a stand-in ngspice
# ------------------------------------------------------------------------------
# The stand-in reads the deck, and for each run writes the S-parameters of
# Z = [[75, 0], [z21, 50]] ohm at the deck's port impedances. z21 = -112.5 Av
# gives Av into 100 ohm, 14.9 - 0.33 code dB (high) or 5.6 - 0.30 code dB
# (low) at 1 GHz, tilted by 0.1 code dB (high) or 0.05 code dB (low) a GHz,
# and S11 = 1/5 (-13.98 dB). A noise deck gets F - 1 = 0.1 code f / 1 GHz.
# MIRGA_STAND_IN sets a failure.

STAND_IN = r'''
import os, re, sys, time
import numpy as np

deck = open(sys.argv[-1]).read()
mode = os.environ.get("MIRGA_STAND_IN", "")
if mode == "slow":
    time.sleep(30)
temp = float(re.search(r"(?m)^\.temp (\S+)", deck).group(1)) + (58 if mode == "hot" else 0)

noise = re.search(r"(?m)^noise v\(rf_out\) Vsource lin (\S+) (\S+)g (\S+)g$", deck)
if noise:
    code = int(re.search(r"(?m)^\.param code=(\d+) low=0$", deck).group(1))
    output = re.search(r"(?m)^wrdata (\S+) inoise_spectrum$", deck).group(1)
    print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
    frequencies = np.linspace(float(noise.group(2)), float(noise.group(3)), int(noise.group(1))) * 1e9
    density = np.sqrt(4 * 1.380649e-23 * 290 * 50 * 0.1 * code * frequencies / 1e9)
    rows = [" frequency inoise_spectrum"] + [f" {f:.8e} {d:.8e}" for f, d in zip(frequencies, density)]
    if mode == "noise_garbled":
        rows[40] = rows[40].replace("e-", "x-")
    if mode != "noise_missing":
        open(output, "w").write("\n".join(rows) + "\n")
    sys.exit(0)

load = float(re.search(r"(?m)^Vout .* z0 (\S+)$", deck).group(1))
points, start, stop = re.search(r"(?m)^sp lin (\S+) (\S+) (\S+)$", deck).groups()
frequencies = np.linspace(float(start), float(stop), int(points))
runs = re.findall(r"(?m)^alterparam code=(\d+)\nalterparam low=(\d)\n(?:.*\n){3}wrdata (\S+)", deck)
for index, (code, low, name) in enumerate(runs):
    print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
    if mode == "missing" and index == len(runs) - 1:
        continue
    level_db, tilt_db = (5.6 - 0.30 * int(code), 0.05 * int(code)) if low == "1" else (14.9 - 0.33 * int(code),
                                                                                       0.1 * int(code))
    reference = np.diag([50.0, load])
    root = np.diag(np.sqrt([50.0, load]))
    names = ["frequency"] + [vector for vector in ("S_1_1", "S_2_1", "S_1_2", "S_2_2") for _ in "ri"]
    rows = [" ".join(names)]
    for frequency in frequencies:
        gain_db = level_db + tilt_db * (frequency / 1e9 - 1)
        z = np.array([[75.0, 0.0], [-112.5 * 10 ** (gain_db / 20), 50.0]])
        s = np.linalg.inv(root) @ (z - reference) @ np.linalg.inv(z + reference) @ root
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        rows.append(" ".join([f"{frequency:.8e}"] + [f"{part:.12e}" for value in values
                                                     for part in (value.real, value.imag)]))
    open(name, "w").write("\n".join(rows) + "\n")
if mode == "error":
    print("Error: no such vector S_1_1")
'''


def stand_in_gain(name, code):
    return 5.6 - 0.30 * code if name == "low" else 14.9 - 0.33 * code


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!{sys.executable}\n" + STAND_IN)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("MIRGA_STAND_IN", raising=False)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    return run_folder


def measure_deck(runs):
    return trim.deck("MIRGA measurement", trim.point_header(HEADER, 27.0, 1.8), "cells.spice", "mirga.spice", runs,
                     trim.TRIM_SWEEP, ANALYSER_IMPEDANCES)


def test_stand_in_measurement_is_renormalised(stand_in):
    runs = [("measure1_high_code08", 8, 0), ("measure1_low_code08", 8, 1)]
    networks = trim.simulate(stand_in, "measure1", measure_deck(runs), runs, 27.0, ANALYSER_IMPEDANCES)
    assert "# Hz S RI R 50" in (stand_in / "measure1_high_code08.s2p").read_text()
    assert sparam.gain_at_db(networks["measure1_high_code08"]) == pytest.approx(stand_in_gain("high", 8), abs=1e-6)
    assert sparam.gain_at_db(networks["measure1_low_code08"]) == pytest.approx(stand_in_gain("low", 8), abs=1e-6)
    assert np.allclose(networks["measure1_high_code08"].z0, PORT_IMPEDANCES)


@pytest.mark.parametrize("mode, message", [
    ("error", "reported errors"),
    ("missing", "wrote no measure1_low_code08.txt"),
    ("hot", "expected 27 C"),
])
def test_stand_in_failures_are_trim_errors(stand_in, monkeypatch, mode, message):
    monkeypatch.setenv("MIRGA_STAND_IN", mode)
    runs = [("measure1_high_code08", 8, 0), ("measure1_low_code08", 8, 1)]
    with pytest.raises(trim.TrimError, match=message):
        trim.simulate(stand_in, "measure1", measure_deck(runs), runs, 27.0, ANALYSER_IMPEDANCES)


def test_stand_in_time_out_is_a_trim_error(stand_in, monkeypatch):
    monkeypatch.setenv("MIRGA_STAND_IN", "slow")
    monkeypatch.setattr(trim, "LOAD_MINUTES", 0.002)
    monkeypatch.setattr(trim, "RUN_MINUTES", 0.001)
    runs = [("measure1_high_code08", 8, 0)]
    with pytest.raises(trim.TrimError, match="ran over"):
        trim.simulate(stand_in, "measure1", measure_deck(runs), runs, 27.0, ANALYSER_IMPEDANCES)


def test_missing_ngspice_is_a_trim_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    runs = [("measure1_high_code08", 8, 0)]
    with pytest.raises(trim.TrimError, match="not on the PATH"):
        trim.simulate(tmp_path, "measure1", measure_deck(runs), runs, 27.0, ANALYSER_IMPEDANCES)


def figures_of(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def bench_point(folder, monkeypatch):
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(".subckt mirga_core\n.ends\n")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", folder / "header.spice"),
                        ("SIGNOFF_NETLIST", folder / "cells.spice"), ("SIGNOFF_VDD", "1.71"),
                        ("SIGNOFF_TEMP", "-40")):
        monkeypatch.setenv(name, str(value))


def test_trim_command_with_stand_in(stand_in, monkeypatch, capsys):
    bench_point(stand_in, monkeypatch)
    assert trim.main(["--nominal", str(CASES / "nominal_linear.csv")]) == 0
    figures = figures_of(capsys.readouterr().out)

    # Code 9 reads 11.93 dB, so the low target is 2.93 dB and low code 9 reads 2.90 dB
    assert (figures["code_high"], figures["code_low"]) == (9, 9)
    assert figures["gain_high_db"] == pytest.approx(11.93, abs=1e-6)
    assert figures["step_db"] == pytest.approx(9.03, abs=1e-6)
    assert figures["gain_high_pretrim_db"] == pytest.approx(12.26, abs=1e-6)
    assert figures["cover_high_db"] == pytest.approx(min(12.0 - 9.95, 14.9 - 12.0), abs=1e-6)
    assert figures["cover_low_db"] == pytest.approx(min(2.93 - 1.1, 5.6 - 2.93), abs=1e-6)
    assert figures["s11_trimmed_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)

    # High code 9 tilts 0.9 dB a GHz, worst at 2 GHz, and its F - 1 reaches 1.8 there
    assert figures["flat_high_trimmed_db"] == pytest.approx(0.9, abs=1e-6)
    assert figures["nf_high_trimmed_db"] == pytest.approx(10 * math.log10(2.8), abs=1e-6)
    assert figures["pick_error_high_db"] == figures["pick_error_low_db"] == 0
    assert (figures["measurements_high"], figures["measurements_low"]) == (2, 2)
    assert figures["measure_vs_sweep_db"] < 1e-6

    # Decks and files
    assert sorted(path.name for path in stand_in.glob("*.sp")) == ["hold.sp", "measure1.sp", "measure2.sp",
                                                                   "noise.sp", "sweep.sp"]
    assert "portnum 2 z0 50" in (stand_in / "measure2.sp").read_text()
    assert "portnum 2 z0 100" in (stand_in / "sweep.sp").read_text()
    assert ".temp -40" in (stand_in / "hold.sp").read_text() and ".temp 27" in (stand_in / "sweep.sp").read_text()
    noise_lines = (stand_in / "noise.sp").read_text().splitlines()
    assert ".temp -40" in noise_lines and ".param vdd=1.71" in noise_lines and ".param code=9 low=0" in noise_lines
    table = (stand_in / "trim_gains.csv").read_text().splitlines()
    assert table[0] == "code,gain_high_db,gain_low_db" and len(table) == 17
    assert (stand_in / "trim_measurements.csv").read_text().splitlines()[1:] == [
        "measure1,high,8,12.2600", "measure1,low,8,3.2000", "measure2,high,9,11.9300", "measure2,low,9,2.9000"]


@pytest.mark.parametrize("mode, message", [
    ("noise_garbled", "noise_high.txt:41: .* not a number"),
    ("noise_missing", "wrote no noise_high.txt"),
])
def test_trim_command_with_bad_noise_output_fails(stand_in, monkeypatch, capsys, mode, message):
    bench_point(stand_in, monkeypatch)
    monkeypatch.setenv("MIRGA_STAND_IN", mode)
    assert trim.main(["--nominal", str(CASES / "nominal_linear.csv")]) == 1
    output = capsys.readouterr()
    assert re.search(message, output.err) and output.out == ""


def test_trim_command_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
