# ==============================================================================
# trim.py
# Production trim of both gain ranges
# ==============================================================================

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from mirga.sparam import gain_at_db, s11_worst_db
from mirga.touchstone import TouchstoneError, read_touchstone, read_wrdata, write_touchstone

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
HIGH_TARGET_DB = 12.0
STEP_TARGET_DB = 9.0
PRETRIM_CODE = 8
CODES = range(16)
SEED_TOLERANCE_DB = 0.001

TRIM_SWEEP = "sp lin 3 0.99e9 1.01e9"
HOLD_SWEEP = "sp lin 171 0.3e9 2e9"
VECTORS = "S_1_1 S_2_1 S_1_2 S_2_2"
RUN_MINUTES = 30

PROJECT_ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = PROJECT_ROOT / "spice" / "mirga.spice"


class TrimError(RuntimeError):
    """A simulation or an input that leaves the trim without a result."""


# ------------------------------------------------------------------------------
# Code picking
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class RangeTrim:
    code: int
    gain_db: float
    target_db: float
    cover_db: float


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


def trim_range(gains, target_db):
    table = gain_table(gains)
    code = pick_code(table, target_db)
    return RangeTrim(code, table[code], target_db, trim_cover(table, target_db))


def trim_both(high_gains, low_gains, high_target_db=HIGH_TARGET_DB, step_db=STEP_TARGET_DB):
    """High range to its target, then the low range to the trimmed high gain less step_db."""
    high = trim_range(high_gains, high_target_db)
    low = trim_range(low_gains, high.gain_db - step_db)
    return high, low


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def trim_bit(bit):
    """Expression for bit of the parameter code, 0 or 1."""
    if bit == 0:
        return "code - 2 * floor(code / 2)"
    return f"floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})"


def fixture():
    lines = [
        ".param code=8 low=0",
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        "Bref vdd iref I = {100u * (temper + 273.15) / 300.15}",
        "Vlow low_gain 0 {vdd * low}",
        *(f"Vtrim{bit} trim{bit} 0 {{vdd * ({trim_bit(bit)})}}" for bit in range(4)),
        "Vin rf_in 0 dc 0 ac 1 portnum 1 z0 50",
        "Vout rf_out 0 dc 0 portnum 2 z0 100",
        "Xdut rf_in rf_out low_gain trim0 trim1 trim2 trim3 iref vdd vss mirga",
    ]
    return "\n".join(lines) + "\n"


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


def deck(title, header, netlist, top, runs, sweep):
    parts = [
        title,
        header.rstrip("\n"),
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{Path(top).resolve()}"',
        fixture().rstrip("\n"),
        control(runs, sweep).rstrip("\n"),
        ".end",
    ]
    return "\n".join(parts) + "\n"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

ERROR_LINE = re.compile(
    r"(?im)^[ \t]*(error|fatal)\b(?![ \t]*=).*$"
    r"|^.*(error:|aborted|timestep too small|singular matrix|no such vector|no such command|undefined parameter"
    r"|unable to (open|find)|could not find|unknown subckt|too (few|many) parameters|is not a valid).*$")
ANALYSIS_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


def log_errors(text):
    return [match.group(0).strip() for match in ERROR_LINE.finditer(text)]


def simulate(folder, name, text, runs, temp):
    """Run one deck in folder and return {stem: network} read back from Touchstone."""
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(text)
    for stem, _, _ in runs:
        for suffix in (".txt", ".s2p"):
            (folder / f"{stem}{suffix}").unlink(missing_ok=True)

    # Notes on stderr can land inside a stdout line, so the two go to separate files.
    error_path = log_path.with_suffix(".err")
    try:
        with open(log_path, "w") as log, open(error_path, "w") as error_log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                  stderr=error_log, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise TrimError(f"ngspice ran over {RUN_MINUTES} minutes on {deck_path}") from None
    except FileNotFoundError:
        raise TrimError("ngspice is not on the PATH") from None

    # Log checks
    log_text = log_path.read_text(errors="replace")
    error_text = error_path.read_text(errors="replace")
    if errors := log_errors(log_text) + log_errors(error_text):
        raise TrimError(f"ngspice reported errors in {log_path}: " + " | ".join(errors[:3]))
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with code {done.returncode}, see {log_path}")
    temperatures = [float(value) for value in ANALYSIS_LINE.findall(log_text)]
    if len(temperatures) != len(runs):
        raise TrimError(f"{log_path} shows {len(temperatures)} analyses, expected {len(runs)}")
    if any(abs(value - temp) > 0.01 for value in temperatures):
        raise TrimError(f"{log_path} shows analyses at {sorted(set(temperatures))} C, expected {temp:g} C")

    # Results through Touchstone
    networks = {}
    for stem, _, _ in runs:
        write_touchstone(read_wrdata(folder / f"{stem}.txt"), folder / f"{stem}.s2p")
        networks[stem] = read_touchstone(folder / f"{stem}.s2p")
    return networks


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

RANGES = {"high": 0, "low": 1}


def hold_runs(prefix, high, low):
    return [(f"{prefix}_high", high.code, RANGES["high"]), (f"{prefix}_low", low.code, RANGES["low"])]


def write_table(path, high_gains, low_gains):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["code", "gain_high_db", "gain_low_db"])
        for code in CODES:
            writer.writerow([code, f"{high_gains[code]:.4f}", f"{low_gains[code]:.4f}"])


def trim(folder, header, netlist, top, temp, vdd, check_seed=False):
    """Trim at 27 C and 1.8 V, hold at the point, and return the figures."""
    held_vdd = float(header_value(header, VDD_LINE, ".param vdd="))
    if abs(held_vdd - vdd) > 1e-6:
        raise TrimError(f"the header sets vdd={held_vdd:g}, but SIGNOFF_VDD is {vdd:g}")
    trim_header = point_header(header, TRIM_TEMP, TRIM_VDD)

    # Trim run
    sweep_runs = [(f"trim_{name}_code{code:02d}", code, low) for name, low in RANGES.items() for code in CODES]
    text = deck("MIRGA trim sweep at 27 C and 1.8 V", trim_header, netlist, top, sweep_runs, TRIM_SWEEP)
    swept = simulate(folder, "trim", text, sweep_runs, TRIM_TEMP)
    gains = {name: {code: gain_at_db(swept[f"trim_{name}_code{code:02d}"]) for code in CODES} for name in RANGES}
    write_table(folder / "trim_gains.csv", gains["high"], gains["low"])
    high, low = trim_both(gains["high"], gains["low"])

    # Hold run
    runs = hold_runs("hold", high, low)
    text = deck("MIRGA trimmed codes held at the corner", header, netlist, top, runs, HOLD_SWEEP)
    held = simulate(folder, "hold", text, runs, temp)
    gain_high, gain_low = gain_at_db(held["hold_high"]), gain_at_db(held["hold_low"])
    s11_high, s11_low = s11_worst_db(held["hold_high"]), s11_worst_db(held["hold_low"])

    figures = {
        "gain_high_db":         gain_high,
        "gain_low_db":          gain_low,
        "step_db":              gain_high - gain_low,
        "cover_high_db":        high.cover_db,
        "cover_low_db":         low.cover_db,
        "code_high":            high.code,
        "code_low":             low.code,
        "s11_high_trimmed_db":  s11_high,
        "s11_low_trimmed_db":   s11_low,
        "s11_trimmed_db":       max(s11_high, s11_low),
        "gain_high_pretrim_db": gains["high"][PRETRIM_CODE],
    }

    # Same seed, same mismatch draw
    if check_seed:
        runs = hold_runs("repeat", high, low)
        text = deck("MIRGA trimmed codes repeated at 27 C and 1.8 V", trim_header, netlist, top, runs, HOLD_SWEEP)
        repeated = simulate(folder, "repeat", text, runs, TRIM_TEMP)
        figures["seed_repeat_db"] = max(abs(gain_at_db(repeated["repeat_high"]) - high.gain_db),
                                        abs(gain_at_db(repeated["repeat_low"]) - low.gain_db))
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def environment_value(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def print_figures(figures):
    width = max(map(len, figures))
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name:<{width}} = {text}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirga.trim",
                                     description="Trim both ranges at 27 C and 1.8 V, then hold the codes at the "
                                                 "corner that $SIGNOFF_HEADER, $SIGNOFF_VDD and $SIGNOFF_TEMP give.")
    parser.add_argument("--check-seed", action="store_true",
                        help="repeat the trimmed codes at 27 C and 1.8 V and require the trim run's gains")
    parser.add_argument("--top", type=Path, default=TOP_CELL, help="top cell netlist (default: %(default)s)")
    options = parser.parse_args(arguments)

    try:
        folder = Path(environment_value("SIGNOFF_DIR")).resolve()
        header = Path(environment_value("SIGNOFF_HEADER")).read_text()
        netlist = Path(environment_value("SIGNOFF_NETLIST"))
        if not netlist.read_text().strip():
            raise TrimError(f"the netlist {netlist} is empty")
        vdd, temp = float(environment_value("SIGNOFF_VDD")), float(environment_value("SIGNOFF_TEMP"))
        if not options.top.is_file():
            raise TrimError(f"the top cell {options.top} does not exist")
        figures = trim(folder, header, netlist, options.top, temp, vdd, options.check_seed)
    except (TrimError, TouchstoneError, ValueError, OSError) as error:
        print(f"mirga.trim: {error}", file=sys.stderr)
        return 1

    if not all(math.isfinite(value) for value in figures.values()):
        print(f"mirga.trim: a figure is not finite: {figures}", file=sys.stderr)
        return 1
    print_figures(figures)
    if options.check_seed and figures["seed_repeat_db"] > SEED_TOLERANCE_DB:
        print(f"mirga.trim: the repeated run differs from the trim run by {figures['seed_repeat_db']:.4g} dB, "
              f"more than {SEED_TOLERANCE_DB} dB, so the mismatch draw was not kept", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
