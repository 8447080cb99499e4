# ==============================================================================
# twotone.py
# Third-order intercept from a two-tone transient
# ==============================================================================

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from mirga.sparam import report, run_folder

LOW_TONE = 1.00e9
HIGH_TONE = 1.01e9
LOAD_OHMS = 100.0
BIN_TOLERANCE = 1e-3

# Levels of the third-order fit, which must lie where IM3 rises 3 dB/dB
THIRD_ORDER_LEVELS = (-35.0, -30.0, -25.0)
SLOPE_TOLERANCE = 0.2
COMPRESSION_DB = 1.0

TABLE_COLUMNS = ("point", "tone_dbm", "fundamental_dbm", "im3_dbm", "iip3_dbm")
WAVEFORM_FILE = "two_tone.txt"
DECK_FILE = "run.sp"


class TwoToneError(ValueError):
    """A waveform that can't give the tones and their products."""


def read_waveform(path):
    """Times and values of a two-column wrdata file on a uniform grid."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TwoToneError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 16:
        raise TwoToneError(f"{path} holds {data.shape} values, expected two columns of samples")
    times, values = data[:, 0], data[:, 1]
    steps = np.diff(times)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise TwoToneError(f"{path} is not on a uniform time grid")
    return times, values


def tone_amplitudes(times, values, frequencies):
    """Peak amplitude at each frequency, which must fall on a bin of the record."""

    # The last sample repeats the first period's start, so it is left out
    step = times[1] - times[0]
    count = int(round((times[-1] - times[0]) / step))
    values = values[:count]
    spectrum = np.fft.rfft(values - values.mean()) * 2 / count
    amplitudes = []
    for frequency in frequencies:
        position = frequency * count * step
        bin_index = int(round(position))
        if abs(position - bin_index) > BIN_TOLERANCE or not 0 < bin_index < len(spectrum):
            raise TwoToneError(f"{frequency:.6g} Hz does not fall on a bin of a {count * step:.6g} s record")
        amplitudes.append(abs(spectrum[bin_index]))
    return amplitudes


def power_dbm(amplitude, ohms=LOAD_OHMS):
    return 10 * np.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def intercept(times, values, tone_dbm):
    """Input IP3 referred to available power, from the worse of the two products."""
    low_product, high_product = 2 * LOW_TONE - HIGH_TONE, 2 * HIGH_TONE - LOW_TONE
    fundamentals = tone_amplitudes(times, values, (LOW_TONE, HIGH_TONE))
    products = tone_amplitudes(times, values, (low_product, high_product))
    fundamental_dbm = power_dbm(min(fundamentals))
    product_dbm = power_dbm(max(products))
    if not product_dbm < fundamental_dbm:
        raise TwoToneError("the third-order product is not below the fundamental")
    return {
        "fundamental_dbm": fundamental_dbm,
        "im3_dbm":         product_dbm,
        "iip3_dbm":        tone_dbm + (fundamental_dbm - product_dbm) / 2,
        "gain_db":         fundamental_dbm - tone_dbm,
    }


# ------------------------------------------------------------------------------
# Sweep over input power
# ------------------------------------------------------------------------------

POINT_LINE = re.compile(r"^\*[ \t]*run at (\w+), (\S+) V, (\S+) C\b")
TONE_LINE = re.compile(r"(?im)^[ \t]*\.param[ \t]+tone_dbm[ \t]*=[ \t]*(\S+)[ \t]*$")


def run_point(deck_path):
    """(point, tone_dbm) of one signoff run, from the deck that it simulated."""
    deck_path = Path(deck_path)
    try:
        text = deck_path.read_text()
    except OSError as error:
        raise TwoToneError(f"can't read {deck_path}: {error}") from None
    match = POINT_LINE.match(text)
    if not match:
        raise TwoToneError(f"{deck_path} does not begin with '* run at CORNER, VDD V, TEMP C'")
    tones = set(TONE_LINE.findall(text))
    if len(tones) != 1:
        raise TwoToneError(f"{deck_path} sets tone_dbm {len(tones)} ways, expected exactly one")
    try:
        corner, vdd, temp, tone_dbm = match.group(1), float(match.group(2)), float(match.group(3)), float(tones.pop())
    except ValueError:
        raise TwoToneError(f"{deck_path} holds a supply, temperature or tone power that is not a number") from None
    return f"{corner}:{vdd:g}:{temp:g}", tone_dbm


def sweep_rows(folders):
    """One row per run of the two_tone bench under each signoff run folder."""
    rows, seen = [], set()
    for folder in map(Path, folders):
        runs = sorted(path.parent for path in folder.glob(f"spec/two_tone/*/{DECK_FILE}"))
        if not runs:
            raise TwoToneError(f"{folder} holds no run of the two_tone bench")
        for run in runs:
            point, tone_dbm = run_point(run / DECK_FILE)
            if (point, tone_dbm) in seen:
                raise TwoToneError(f"{point} at {tone_dbm:g} dBm appears twice, again in {run}")
            seen.add((point, tone_dbm))
            figures = intercept(*read_waveform(run / WAVEFORM_FILE), tone_dbm)
            rows.append({"point": point, "tone_dbm": tone_dbm} | figures)
    return sorted(rows, key=lambda row: (row["point"], row["tone_dbm"]))


def write_table(rows, path):
    with open(path, "w", newline="") as file:
        file.write("# written by python3 -m mirga.twotone table from the two_tone runs\n")
        writer = csv.writer(file)
        writer.writerow(TABLE_COLUMNS)
        for row in rows:
            writer.writerow([row["point"]] + [f"{row[name]:.4f}" for name in TABLE_COLUMNS[1:]])


def read_table(path):
    """{point: {column: array}} of a sweep table, each point in rising tone power."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise TwoToneError(f"can't read {path}: {error}") from None
    if not lines:
        raise TwoToneError(f"{path} holds no table")
    reader = csv.reader(lines)
    header = tuple(next(reader))
    if header != TABLE_COLUMNS:
        raise TwoToneError(f"{path} has the columns {','.join(header)}, expected {','.join(TABLE_COLUMNS)}")

    points = {}
    for number, words in enumerate(reader, 2):
        if len(words) != len(TABLE_COLUMNS):
            raise TwoToneError(f"{path}: row {number} has {len(words)} fields, expected {len(TABLE_COLUMNS)}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise TwoToneError(f"{path}: row {number} holds a value that is not a number") from None
        if not all(map(math.isfinite, values)):
            raise TwoToneError(f"{path}: row {number} holds a value that is not finite")
        points.setdefault(words[0], []).append(values)
    if not points:
        raise TwoToneError(f"{path} holds a header and no rows")

    table = {}
    for point, rows in points.items():
        data = np.array(sorted(rows))
        if np.any(np.diff(data[:, 0]) == 0):
            raise TwoToneError(f"{path}: {point} lists a tone power twice")
        table[point] = {name: data[:, index] for index, name in enumerate(TABLE_COLUMNS[1:])}
    return table


def at_levels(sweep, levels):
    """Indices of levels in a sweep, each of which must be there."""
    indices = []
    for level in levels:
        found = np.flatnonzero(np.abs(sweep["tone_dbm"] - level) < 1e-6)
        if not len(found):
            raise TwoToneError(f"the sweep has no run at {level:g} dBm, which the third-order fit needs")
        indices.append(found[0])
    return np.array(indices)


def third_order_fit(sweep, levels=THIRD_ORDER_LEVELS):
    """IIP3 from lines of slope 1 and 3 through the levels, with the slopes seen there."""
    chosen = at_levels(sweep, levels)
    tones = sweep["tone_dbm"][chosen]
    fundamentals, products = sweep["fundamental_dbm"][chosen], sweep["im3_dbm"][chosen]
    fundamental_slope = np.polyfit(tones, fundamentals, 1)[0]
    product_slope = np.polyfit(tones, products, 1)[0]
    if abs(product_slope - 3) > SLOPE_TOLERANCE or abs(fundamental_slope - 1) > SLOPE_TOLERANCE / 3:
        raise TwoToneError(f"from {levels[0]:g} to {levels[-1]:g} dBm IM3 rises {product_slope:.2f} and the "
                           f"fundamental {fundamental_slope:.2f} dB/dB, so IIP3 can't be extrapolated there")

    # With the slopes held at 1 and 3 the lines cross at the mean of the levels' own intercepts
    return {
        "iip3_dbm":          float(np.mean(tones + (fundamentals - products) / 2)),
        "im3_slope":         float(product_slope),
        "fundamental_slope": float(fundamental_slope),
    }


def compression_point(sweep, small_signal_gain_db, compression_db=COMPRESSION_DB):
    """Tone power at which the fundamental's gain first falls compression_db below small_signal_gain_db."""
    tones = sweep["tone_dbm"]
    gains = sweep["fundamental_dbm"] - tones
    target = small_signal_gain_db - compression_db
    below = np.flatnonzero(gains <= target)
    if not len(below):
        raise TwoToneError(f"the sweep ends at {tones[-1]:g} dBm with {small_signal_gain_db - gains[-1]:.2f} dB "
                           f"of compression, short of {compression_db:g} dB")
    index = below[0]
    if index == 0:
        raise TwoToneError(f"the gain at {tones[0]:g} dBm is already {compression_db:g} dB below the small-signal gain")
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(tones[index - 1] + fraction * (tones[index] - tones[index - 1]))


def sweep_summary(table, levels=THIRD_ORDER_LEVELS):
    """{point: figures} of every point of a sweep table, with the gain taken at its lowest level."""
    summary = {}
    for point, sweep in table.items():
        figures = third_order_fit(sweep, levels)
        figures["gain_db"] = float(sweep["fundamental_dbm"][0] - sweep["tone_dbm"][0])
        figures["p1db_in_dbm"] = compression_point(sweep, figures["gain_db"])
        figures["p1db_out_dbm"] = figures["p1db_in_dbm"] + figures["gain_db"] - COMPRESSION_DB
        summary[point] = figures
    return summary


def worst_point(summary):
    """Point of the lowest IIP3, the lower compression point breaking a tie."""
    if not summary:
        raise TwoToneError("there is no point to pick the worst of")
    return min(summary, key=lambda point: (summary[point]["iip3_dbm"], summary[point]["p1db_in_dbm"]))


def print_summary(summary, levels=THIRD_ORDER_LEVELS):
    print(f"IIP3 from lines of slope 1 and 3 through {', '.join(f'{level:g}' for level in levels)} dBm a tone")
    print(f"{'point':<14}{'IIP3':>8}{'IM3 slope':>11}{'gain':>8}{'P1dB in':>10}{'P1dB out':>10}")
    for point, figures in summary.items():
        print(f"{point:<14}{figures['iip3_dbm']:>8.2f}{figures['im3_slope']:>11.2f}{figures['gain_db']:>8.2f}"
              f"{figures['p1db_in_dbm']:>10.2f}{figures['p1db_out_dbm']:>10.2f}")
    print(f"worst: {worst_point(summary)}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirga.twotone",
                                     description="Reduce two_tone.txt in $SIGNOFF_DIR to IIP3, or tabulate a sweep.")
    parser.add_argument("--tone-dbm", type=float, help="available power of each tone (default: $SIGNOFF_TONE_DBM)")
    commands = parser.add_subparsers(dest="command")
    table_command = commands.add_parser("table", help="tabulate the runs of signoff run folders and summarise them")
    table_command.add_argument("folders", nargs="+", type=Path, help="--out folders of signoff sim two_tone")
    table_command.add_argument("--out", type=Path, required=True, help="CSV table to write")
    summary_command = commands.add_parser("summary", help="summarise a table written by the table command")
    summary_command.add_argument("table", type=Path)
    options = parser.parse_args(arguments)
    try:
        if options.command == "table":
            rows = sweep_rows(options.folders)
            write_table(rows, options.out)
            print(f"{len(rows)} runs written to {options.out}")
            print_summary(sweep_summary(read_table(options.out)))
            return 0
        if options.command == "summary":
            print_summary(sweep_summary(read_table(options.table)))
            return 0

        tone_dbm = options.tone_dbm
        if tone_dbm is None:
            tone_dbm = float(os.environ.get("SIGNOFF_TONE_DBM", "nan"))
        if not np.isfinite(tone_dbm):
            raise TwoToneError("no tone power: give --tone-dbm or run at a tone_dbm point")
        figures = intercept(*read_waveform(run_folder() / WAVEFORM_FILE), tone_dbm)
    except (TwoToneError, ValueError) as error:
        print(f"mirga.twotone: {error}", file=sys.stderr)
        return 1
    return report("mirga.twotone", figures)


if __name__ == "__main__":
    sys.exit(main())
