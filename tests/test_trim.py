# ==============================================================================
# test_trim.py
# Tests of the trim picker and its deck
# ==============================================================================

import math
import re

import pytest

from mirga import trim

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
    high = trim.trim_range(order(HIGH), 15.0)
    assert high.code == 0
    assert high.cover_db == pytest.approx(HIGH[0] - 15.0, abs=1e-9)
    assert high.cover_db < 0

    low = trim.trim_range(order(HIGH), 8.0)
    assert low.code == 15
    assert low.cover_db == pytest.approx(8.0 - HIGH[15], abs=1e-9) and low.cover_db < 0


@pytest.mark.parametrize("order", [ascending, descending])
def test_tie_goes_to_the_lower_code(order):
    tied = {code: 13.5 - 0.5 * code for code in range(16)}
    assert trim.pick_code(order(tied), 11.25) == 4
    assert trim.pick_code(order(tied), 11.75) == 3


@pytest.mark.parametrize("order", [ascending, descending])
def test_low_range_follows_trimmed_high_gain(order):
    high, low = trim.trim_both(order(HIGH), order(LOW))
    assert (high.code, high.gain_db) == (8, pytest.approx(HIGH[8]))
    assert low.target_db == pytest.approx(HIGH[8] - 9.0)

    # The low target is 2.88 dB, between code 8 (2.98) and code 9 (2.69)
    assert low.code == 8
    assert low.cover_db == pytest.approx(min(low.target_db - LOW[15], LOW[0] - low.target_db), abs=1e-9)


def test_bad_tables_fail():
    with pytest.raises(ValueError, match="twice"):
        trim.pick_code([(1, 12.0), (1, 11.0)], 12.0)
    with pytest.raises(ValueError, match="empty"):
        trim.pick_code({}, 12.0)
    with pytest.raises(ValueError, match="finite"):
        trim.trim_cover({0: 12.0, 1: math.nan}, 12.0)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_trim_bits_for_every_code():
    for code in range(16):
        bits = [eval(trim.trim_bit(bit), {"floor": math.floor, "code": code}) for bit in range(4)]
        assert bits == [(code >> bit) & 1 for bit in range(4)], code


def test_fixture_drives_each_bit():
    text = trim.fixture()
    for bit in range(4):
        line = re.search(rf"(?m)^Vtrim{bit} trim{bit} 0 \{{vdd \* \((.*)\)\}}$", text)
        assert line and line[1] == trim.trim_bit(bit)
    assert "portnum 1 z0 50" in text and "portnum 2 z0 100" in text
    assert re.search(r"(?m)^Xdut rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga$", text)


HEADER = """.lib /kit/models.spice tt_mm
.option seed=120001
.temp -40
.param vdd=1.71
.param extra=3
"""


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
    text = trim.control([("trim_high_code03", 3, 0), ("trim_low_code12", 12, 1)], trim.TRIM_SWEEP)
    lines = text.splitlines()
    assert lines[:4] == [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    assert lines[4:10] == ["alterparam code=3", "alterparam low=0", "reset", "destroy all", trim.TRIM_SWEEP,
                           "wrdata trim_high_code03.txt S_1_1 S_2_1 S_1_2 S_2_2"]
    assert lines[10:12] == ["alterparam code=12", "alterparam low=1"]
    assert lines[-1] == ".endc"


def test_sweeps_hold_1_ghz():
    for sweep in (trim.TRIM_SWEEP, trim.HOLD_SWEEP):
        points, start, stop = sweep.split()[2:]
        points, start, stop = int(points), float(start), float(stop)
        grid = [start + index * (stop - start) / (points - 1) for index in range(points)]
        assert min(abs(frequency - 1e9) for frequency in grid) < 1.0
    assert trim.HOLD_SWEEP.split()[2:] == ["171", "0.3e9", "2e9"]


def test_log_errors():
    clean = "Circuit: MIRGA\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 3\n"
    assert trim.log_errors(clean) == []
    for line in ["Error: no such vector S_1_1", "Timestep too small", "Unknown subckt: xdut mirga",
                 'Too many parameters for subcircuit type "mirga_core"', "ERROR: incomplete or empty netlist"]:
        assert trim.log_errors(clean + line + "\n"), line


def test_trim_command_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
