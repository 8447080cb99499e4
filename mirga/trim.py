# ==============================================================================
# trim.py
# Production trim of both gain ranges
# ==============================================================================

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mirga import ngspice
from mirga.noise import SOURCE_OHMS, nf_worst_db
from mirga.sparam import flatness_db, gain_at_db, s11_worst_db
from mirga.touchstone import (ANALYSER_IMPEDANCES, PORT_IMPEDANCES, TouchstoneError, read_measured, read_touchstone,
                              read_wrdata, write_touchstone)

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
HIGH_TARGET_DB = 12.0
STEP_TARGET_DB = 9.0
PRETRIM_CODE = 8
CODES = range(16)
MEASUREMENT_LIMIT = 3
SLOPE_SPAN_DB = 0.01
SEED_TOLERANCE_DB = 0.001
RENORMALISE_TOLERANCE_DB = 0.001

TRIM_SWEEP = "sp lin 3 0.99e9 1.01e9"
HOLD_SWEEP = "sp lin 171 0.3e9 2e9"
VECTORS = "S_1_1 S_2_1 S_1_2 S_2_2"
NOISE_SWEEP = "noise v(rf_out) Vsource lin 171 0.3g 2g"
NOISE_STEM = "noise_high"
LOAD_MINUTES = 5
RUN_MINUTES = 1

PROJECT_ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = PROJECT_ROOT / "spice" / "mirga.spice"
FIXTURE = PROJECT_ROOT / "benches" / "fixture.spice"
NOMINAL_GAINS = Path(__file__).resolve().parent / "nominal_gains.csv"
NOMINAL_COLUMNS = ["code", "gain_high_db", "gain_low_db"]

RANGES = {"high": 0, "low": 1}


class TrimError(RuntimeError):
    """A simulation or an input that leaves the trim without a result."""


# ------------------------------------------------------------------------------
# Code picking
# ------------------------------------------------------------------------------

def gain_table(gains):
    """{code: gain} from a mapping or from (code, gain) pairs in any order."""
    pairs = list(gains.items() if hasattr(gains, "items") else gains)
    table = {int(code): float(gain) for code, gain in pairs}
    if len(table) != len(pairs):
        raise ValueError("a code is listed twice in the gain table")
    if not table:
        raise ValueError("the gain table is empty")
    if not all(map(math.isfinite, table.values())):
        raise ValueError(f"the gain table holds a value that is not finite: {table}")
    return table


def pick_code(gains, target_db):
    """Code whose gain is nearest target_db."""
    table = gain_table(gains)

    # Ties go to the lower code, so the pick never depends on the order of the table
    return min(sorted(table), key=lambda code: abs(table[code] - target_db))


def trim_cover(gains, target_db):
    """Distance of target_db inside the span of gains, negative outside it."""
    values = gain_table(gains).values()
    return min(target_db - min(values), max(values) - target_db)


def pick_error(gains, code, target_db):
    """How much further the gain at code lies from target_db than the best code's."""
    table = gain_table(gains)
    return abs(table[code] - target_db) - min(abs(value - target_db) for value in table.values())


# ------------------------------------------------------------------------------
# Model's gain per code
# ------------------------------------------------------------------------------

def read_nominal(path=NOMINAL_GAINS):
    """{range: {code: gain}} from the model's table of nominal gain per code."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: the table of nominal gain per code does not exist")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines or not lines[0][1].startswith("#"):
        raise TrimError(f"{path}: the first line must be a comment starting with '#'")
    lines = [(number, line) for number, line in lines if not line.startswith("#")]

    # Header
    if not lines or [word.strip() for word in lines[0][1].split(",")] != NOMINAL_COLUMNS:
        found = lines[0][1] if lines else "nothing"
        raise TrimError(f"{path}: the header is {found}, expected {','.join(NOMINAL_COLUMNS)}")

    # Rows
    tables = {name: {} for name in RANGES}
    for number, line in lines[1:]:
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(NOMINAL_COLUMNS):
            raise TrimError(f"{path}:{number}: {len(words)} values, expected {len(NOMINAL_COLUMNS)}")
        try:
            code, high, low = int(words[0]), float(words[1]), float(words[2])
        except ValueError:
            raise TrimError(f"{path}:{number}: '{line}' holds a value that is not a number") from None
        if not (math.isfinite(high) and math.isfinite(low)):
            raise TrimError(f"{path}:{number}: '{line}' holds a value that is not finite")
        if code not in CODES:
            raise TrimError(f"{path}:{number}: code {code} lies outside 0 to {CODES[-1]}")
        if code in tables["high"]:
            raise TrimError(f"{path}:{number}: code {code} is listed twice")
        tables["high"][code], tables["low"][code] = high, low

    missing = [code for code in CODES if code not in tables["high"]]
    if missing:
        raise TrimError(f"{path}: codes {', '.join(map(str, missing))} are missing")
    return tables


def code_shape(table):
    """Gain of each code less the gain at the pre-trim code."""
    return {code: table[code] - table[PRETRIM_CODE] for code in CODES}


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class RangeTrim:
    code: int
    gain_db: float
    target_db: float
    measured: dict


def predicted(measured, shape):
    """Gain of every code from the measured codes and the model's shape.

    With two measured codes the model's slope is scaled to pass through both.
    """
    codes = sorted(measured)
    offsets = np.array([shape[code] for code in codes])
    gains = np.array([measured[code] for code in codes])
    slope = 1.0
    if np.ptp(offsets) > SLOPE_SPAN_DB:
        slope = float(np.polyfit(offsets, gains, 1)[0])
    level = float(np.mean(gains - slope * offsets))
    return {code: measured.get(code, level + slope * shape[code]) for code in CODES}


def next_code(measured, gains, code, target_db):
    """Code to measure next in one range, or None when the pick is confirmed.

    A pick that is the only code measured so far would leave the step unseen,
    so the neighbour on the target's side is measured instead.
    """
    if code not in measured:
        return code
    if len(measured) > 1:
        return None
    toward = [other for other in (code - 1, code + 1)
              if other in CODES and (gains[other] - gains[code]) * (target_db - gains[code]) > 0]
    return toward[0] if toward else None


def run_procedure(measure, nominal, high_target_db=HIGH_TARGET_DB, step_db=STEP_TARGET_DB):
    """Trim both ranges with at most three measurements each.

    measure takes a list of (range, code) and returns {(range, code): gain_db}.
    """
    shapes = {name: code_shape(gain_table(nominal[name])) for name in RANGES}
    measured = {name: {} for name in RANGES}

    def record(requests):
        gains = measure(requests)
        for name, code in requests:
            if (name, code) not in gains:
                raise TrimError(f"the measurement of the {name} range at code {code} returned nothing")
            measured[name][code] = float(gains[name, code])

    # Pre-trim code
    record([(name, PRETRIM_CODE) for name in RANGES])

    # Predict, pick and confirm
    for _ in range(MEASUREMENT_LIMIT - 1):
        high = predicted(measured["high"], shapes["high"])
        high_code = pick_code(high, high_target_db)
        low = predicted(measured["low"], shapes["low"])
        low_target_db = high[high_code] - step_db
        low_code = pick_code(low, low_target_db)
        requests = [(name, code) for name, code in (
            ("high", next_code(measured["high"], high, high_code, high_target_db)),
            ("low", next_code(measured["low"], low, low_code, low_target_db))) if code is not None]
        if not requests:
            break
        record(requests)

    # Final codes from measurements only
    high_code = pick_code(measured["high"], high_target_db)
    high = RangeTrim(high_code, measured["high"][high_code], high_target_db, dict(measured["high"]))
    low_target_db = high.gain_db - step_db
    low_code = pick_code(measured["low"], low_target_db)
    low = RangeTrim(low_code, measured["low"][low_code], low_target_db, dict(measured["low"]))
    return high, low


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def header_value(header, pattern, what):
    found = re.findall(pattern, header)
    if len(found) != 1:
        raise TrimError(f"the header holds {len(found)} {what} lines, expected exactly one")
    return found[0]


TEMP_LINE = r"(?im)^[ \t]*\.temp[ \t]+(\S+)[ \t]*$"
VDD_LINE = r"(?im)^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$"


def point_header(header, temp, vdd):
    """The header with its temperature and supply moved to another point."""
    header_value(header, TEMP_LINE, ".temp")
    header_value(header, VDD_LINE, ".param vdd=")
    header = re.sub(TEMP_LINE, f".temp {temp:g}", header)
    return re.sub(VDD_LINE, f".param vdd={vdd:g}", header)


def control(runs, sweep):
    """Control block that simulates each (stem, code, low) and writes stem.txt."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # Old plots are destroyed before each sweep, so a failed sweep can't hand stale vectors to wrdata
    for stem, code, low in runs:
        lines += [f"alterparam code={code}", f"alterparam low={low}", "reset", "destroy all", sweep,
                  f"wrdata {stem}.txt {VECTORS}"]
    return "\n".join(lines + [".endc"]) + "\n"


DUT = "Xdut rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga"


def circuit(title, header, netlist, top, code, low):
    """Title, header, cells and fixture that every trim deck starts with."""
    return [
        title,
        header.rstrip("\n"),
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{Path(top).resolve()}"',
        f".param code={code} low={low}",
        f'.include "{FIXTURE}"',
    ]


def deck(title, header, netlist, top, runs, sweep, impedances=PORT_IMPEDANCES):
    source, load = impedances
    parts = circuit(title, header, netlist, top, PRETRIM_CODE, 0) + [
        f"Vin rf_in 0 dc 0 ac 1 portnum 1 z0 {source:g}",
        f"Vout rf_out 0 dc 0 portnum 2 z0 {load:g}",
        DUT,
        control(runs, sweep).rstrip("\n"),
        ".end",
    ]
    return "\n".join(parts) + "\n"


def noise_deck(title, header, netlist, top, code):
    """High-range .noise at one code, from a noiseless 50 ohm source into 100 ohm."""
    load = PORT_IMPEDANCES[1]
    parts = circuit(title, header, netlist, top, code, RANGES["high"]) + [
        "Vsource source 0 dc 0 ac 1",
        f"Rsource source rf_in {SOURCE_OHMS:g} noisy=0",
        f"Rload rf_out 0 {load:g}",
        DUT,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        NOISE_SWEEP,
        "setplot noise1",
        f"wrdata {NOISE_STEM}.txt inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def run_limit_minutes(runs):
    return LOAD_MINUTES + RUN_MINUTES * len(runs)


def simulate(folder, name, text, runs, temp, impedances=PORT_IMPEDANCES):
    """Run one deck in folder and return {stem: network at the application ports} read back from Touchstone.

    Runs at other port impedances, such as an analyser's 50 ohm, are written as
    version 1.0 Touchstone and renormalised on reading.
    """
    outputs = [f"{stem}.txt" for stem, _, _ in runs]
    for stem, _, _ in runs:
        (folder / f"{stem}.s2p").unlink(missing_ok=True)
    try:
        ngspice.run(folder, name, text, outputs, analyses=len(runs), temp=temp, minutes=run_limit_minutes(runs))
    except ngspice.SimulationError as error:
        raise TrimError(str(error)) from None

    # Results through Touchstone
    networks = {}
    for stem, _, _ in runs:
        wrdata, touchstone = folder / f"{stem}.txt", folder / f"{stem}.s2p"
        if tuple(impedances) == PORT_IMPEDANCES:
            write_touchstone(read_wrdata(wrdata, impedances), touchstone)
            networks[stem] = read_touchstone(touchstone)
        else:
            write_touchstone(read_wrdata(wrdata, impedances), touchstone, version="1.0")
            networks[stem] = read_measured(touchstone)
    return networks


def simulate_noise(folder, name, text, temp):
    """Run one noise deck in folder and return the worst NF over the band in dB."""
    try:
        output, = ngspice.run(folder, name, text, [f"{NOISE_STEM}.txt"], analyses=1, temp=temp,
                              minutes=LOAD_MINUTES + RUN_MINUTES)
    except ngspice.SimulationError as error:
        raise TrimError(str(error)) from None
    return nf_worst_db(output)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def stem_of(prefix, name, code):
    return f"{prefix}_{name}_code{code:02d}"


def write_table(path, high_gains, low_gains):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(NOMINAL_COLUMNS)
        for code in CODES:
            writer.writerow([code, f"{high_gains[code]:.4f}", f"{low_gains[code]:.4f}"])


def write_measurements(path, log):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["deck", "range", "code", "gain_db"])
        for deck_name, name, code, gain in log:
            writer.writerow([deck_name, name, code, f"{gain:.4f}"])


def analyser(folder, trim_header, netlist, top, log):
    """measure() of the procedure: one deck a step, port 2 at the analyser's 50 ohm."""

    decks = 0

    def measure(requests):
        nonlocal decks
        decks += 1
        deck_name = f"measure{decks}"
        runs = [(stem_of(deck_name, name, code), code, RANGES[name]) for name, code in requests]
        text = deck(f"MIRGA trim measurement {decks} at 27 C and 1.8 V", trim_header, netlist, top, runs,
                    TRIM_SWEEP, ANALYSER_IMPEDANCES)
        networks = simulate(folder, deck_name, text, runs, TRIM_TEMP, ANALYSER_IMPEDANCES)
        gains = {}
        for (stem, _, _), request in zip(runs, requests):
            gains[request] = gain_at_db(networks[stem])
            log.append((deck_name, *request, gains[request]))
        return gains

    return measure


def trim(folder, header, netlist, top, temp, vdd, check_seed=False, nominal_path=NOMINAL_GAINS):
    """Trim at 27 C and 1.8 V, hold at the point, sweep every code, and return the figures."""
    held_vdd = float(header_value(header, VDD_LINE, ".param vdd="))
    if abs(held_vdd - vdd) > 1e-6:
        raise TrimError(f"the header sets vdd={held_vdd:g}, but SIGNOFF_VDD is {vdd:g}")
    trim_header = point_header(header, TRIM_TEMP, TRIM_VDD)
    nominal = read_nominal(nominal_path)

    # Procedure
    log = []
    high, low = run_procedure(analyser(folder, trim_header, netlist, top, log), nominal)
    write_measurements(folder / "trim_measurements.csv", log)

    # Hold run
    runs = [("hold_high", high.code, RANGES["high"]), ("hold_low", low.code, RANGES["low"])]
    text = deck("MIRGA trimmed codes held at the corner", header, netlist, top, runs, HOLD_SWEEP)
    held = simulate(folder, "hold", text, runs, temp)
    gain_high, gain_low = gain_at_db(held["hold_high"]), gain_at_db(held["hold_low"])
    s11_high, s11_low = s11_worst_db(held["hold_high"]), s11_worst_db(held["hold_low"])
    flat_high = flatness_db(held["hold_high"])

    # Noise at the held high-range code
    text = noise_deck("MIRGA high-range noise at the trimmed code", header, netlist, top, high.code)
    nf_high = simulate_noise(folder, "noise", text, temp)

    # Verification sweep of every code
    runs = [(stem_of("sweep", name, code), code, low_value) for name, low_value in RANGES.items() for code in CODES]
    text = deck("MIRGA trim sweep of every code at 27 C and 1.8 V", trim_header, netlist, top, runs, TRIM_SWEEP)
    swept = simulate(folder, "sweep", text, runs, TRIM_TEMP)
    gains = {name: {code: gain_at_db(swept[stem_of("sweep", name, code)]) for code in CODES} for name in RANGES}
    write_table(folder / "trim_gains.csv", gains["high"], gains["low"])

    figures = {
        "gain_high_db":         gain_high,
        "gain_low_db":          gain_low,
        "step_db":              gain_high - gain_low,
        "cover_high_db":        trim_cover(gains["high"], high.target_db),
        "cover_low_db":         trim_cover(gains["low"], low.target_db),
        "code_high":            high.code,
        "code_low":             low.code,
        "s11_high_trimmed_db":  s11_high,
        "s11_low_trimmed_db":   s11_low,
        "s11_trimmed_db":       max(s11_high, s11_low),
        "flat_high_trimmed_db": flat_high,
        "nf_high_trimmed_db":   nf_high,
        "gain_high_pretrim_db": high.measured[PRETRIM_CODE],
        "pick_error_high_db":   pick_error(gains["high"], high.code, high.target_db),
        "pick_error_low_db":    pick_error(gains["low"], low.code, low.target_db),
        "measurements_high":    len(high.measured),
        "measurements_low":     len(low.measured),
        "measure_vs_sweep_db":  max(abs(gain - gains[name][code])
                                    for name, result in (("high", high), ("low", low))
                                    for code, gain in result.measured.items()),
    }

    # Same seed, same mismatch draw
    if check_seed:
        runs = [("repeat_high", high.code, RANGES["high"]), ("repeat_low", low.code, RANGES["low"])]
        text = deck("MIRGA trimmed codes repeated at 27 C and 1.8 V", trim_header, netlist, top, runs, HOLD_SWEEP)
        repeated = simulate(folder, "repeat", text, runs, TRIM_TEMP)
        figures["seed_repeat_db"] = max(abs(gain_at_db(repeated["repeat_high"]) - high.gain_db),
                                        abs(gain_at_db(repeated["repeat_low"]) - low.gain_db))
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def print_figures(figures):
    width = max(map(len, figures))
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name:<{width}} = {text}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirga.trim",
                                     description="Trim both ranges at 27 C and 1.8 V from measurements, then hold the "
                                                 "codes at the corner that $SIGNOFF_HEADER, $SIGNOFF_VDD and "
                                                 "$SIGNOFF_TEMP give.")
    parser.add_argument("--check-seed", action="store_true",
                        help="repeat the trimmed codes at 27 C and 1.8 V and require the measured gains")
    parser.add_argument("--top", type=Path, default=TOP_CELL, help="top cell netlist (default: %(default)s)")
    parser.add_argument("--nominal", type=Path, default=NOMINAL_GAINS,
                        help="nominal gain per code (default: %(default)s)")
    options = parser.parse_args(arguments)

    try:
        folder, header, netlist, vdd, temp = ngspice.bench_environment()
        if not options.top.is_file():
            raise TrimError(f"the top cell {options.top} does not exist")
        if not FIXTURE.is_file():
            raise TrimError(f"the fixture {FIXTURE} does not exist")
        figures = trim(folder, header, netlist, options.top, temp, vdd, options.check_seed, options.nominal)
    except (TrimError, TouchstoneError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"mirga.trim: {error}", file=sys.stderr)
        return 1

    if not all(math.isfinite(value) for value in figures.values()):
        print(f"mirga.trim: a figure is not finite: {figures}", file=sys.stderr)
        return 1
    print_figures(figures)

    # Checks after printing, so the figures stay in the log
    if figures["measure_vs_sweep_db"] > RENORMALISE_TOLERANCE_DB:
        print(f"mirga.trim: the renormalised measurements differ from the sweep into 100 ohm by "
              f"{figures['measure_vs_sweep_db']:.4g} dB, more than {RENORMALISE_TOLERANCE_DB} dB", file=sys.stderr)
        return 1
    if options.check_seed and figures["seed_repeat_db"] > SEED_TOLERANCE_DB:
        print(f"mirga.trim: the repeated run differs from the measurements by {figures['seed_repeat_db']:.4g} dB, "
              f"more than {SEED_TOLERANCE_DB} dB, so the mismatch draw was not kept", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
