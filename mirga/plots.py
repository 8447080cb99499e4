# ==============================================================================
# plots.py
# Datasheet curves from the bench runs
# ==============================================================================

import argparse
import csv
import re
import shutil
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from mirga import twotone
from mirga.sparam import BAND, db, gain_db, in_band
from mirga.touchstone import TouchstoneError, read_wrdata

CONFIG = "signoff/mirga.toml"
CROSSING = "benches/crossing.toml"
CORNERS = ("ss", "tt", "ff")
COLOURS = {"ss": "#1f5fbf", "tt": "#202020", "ff": "#c0392b"}
RANGE_STYLES = {"high": {"linewidth": 1.6}, "low": {"linewidth": 1.0}}

FIGURE_INCHES = (6.0, 4.0)
DOTS_PER_INCH = 100
SIZE_LIMIT = 200_000
CAPTION_POINTS = 6.5

NOISE_POINTS = 171
NOISE_CENTRE_INDEX = 70
NOISE_AGREEMENT_DB = 0.01

TONE_POINT = "tt:1.8:27"


class PlotError(RuntimeError):
    """An input that is missing, garbled or empty, so no plot is drawn."""


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def bench_run(runs, bench, corner):
    """The one point folder of a signoff sim run in runs/BENCH.CORNER."""
    folder = Path(runs) / f"{bench}.{corner}"
    points = sorted(path for path in folder.glob(f"spec/{bench}/*") if path.is_dir())
    if len(points) != 1:
        raise PlotError(f"{folder} holds {len(points)} runs of {bench}, expected one (make plots runs them)")
    return points[0]


def run_label(deck_path):
    """'ss 1.71 V -40 C' from the first line of a deck that signoff wrote."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise PlotError(f"{deck_path} does not exist")
    match = twotone.POINT_LINE.match(deck_path.read_text().split("\n", 1)[0])
    if not match:
        raise PlotError(f"{deck_path} does not begin with '* run at CORNER, VDD V, TEMP C'")
    return f"{match.group(1)} {match.group(2)} V {match.group(3)} C"


def netlist_source(run):
    """How the core was simulated in a run, from the cells netlist that signoff wrote."""
    path = Path(run) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path} does not exist, so the source of the core is unknown")
    text = path.read_text()
    if not re.search(r"(?m)^\* mirga_bias$", text):
        raise PlotError(f"{path} holds no mirga_bias")
    if re.search(r"(?m)^\* mirga_core, extracted by Magic$", text):
        return "extracted core (Magic, C only) with the bias schematic"
    if re.search(r"(?m)^\* mirga_core$", text):
        return "core and bias schematics"
    raise PlotError(f"{path} holds no mirga_core")


def one_source(runs):
    sources = {netlist_source(run) for run in runs}
    if len(sources) != 1:
        raise PlotError(f"the runs mix netlists: {', '.join(sorted(sources))}")
    source = sources.pop()
    return source[0].upper() + source[1:]


def curve(values, what, least=2):
    """values as a float array, after checking that it holds a curve."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < least or not np.all(np.isfinite(values)):
        raise PlotError(f"{what} is empty or holds a value that is not finite")
    return values


def read_columns(path, columns):
    """{column: array} of a CSV file that holds at least these columns."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"can't read {path}: {error}") from None
    if not lines:
        raise PlotError(f"{path} is empty")
    reader = csv.DictReader(lines)
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    rows = list(reader)
    data = {}
    for name in columns:
        try:
            data[name] = curve([float(row[name]) for row in rows], f"{path} column {name}")
        except (TypeError, ValueError):
            raise PlotError(f"{path} column {name} holds a value that is not a number") from None
    return data


# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------

MODEL_FILES = {
    "band":      ("model_band.csv", ("frequency_hz", "gain_high_db", "gain_low_db", "s11_high_db", "s11_low_db",
                                     "nf_high_db")),
    "codes":     ("model_codes.csv", ("code", "model_high_db", "model_low_db", "transistor_high_db",
                                      "transistor_low_db")),
    "two_tone":  ("model_two_tone.csv", ("tone_dbm", "fundamental_dbm", "im3_dbm")),
}


def model_data(runs, corner, kind):
    """Columns of one model file at a corner, or None with a note when the model has not run there."""
    name, columns = MODEL_FILES[kind]
    folder = Path(runs) / f"model.{corner}"
    found = sorted(folder.glob(f"spec/model/*/{name}"))
    if not found:
        print(f"note: no {name} under {folder}, so the plots leave out the model at {corner}")
        return None
    if len(found) > 1:
        raise PlotError(f"{folder} holds {len(found)} copies of {name}, expected one")
    return read_columns(found[0], columns)


def model_caption(models):
    shown = [corner for corner, data in models.items() if data is not None]
    if not shown:
        return "No model run was found, so no model curve."
    return f"Model dashed at {', '.join(shown)} (signoff sim {CONFIG} model)."


# ------------------------------------------------------------------------------
# Bench data
# ------------------------------------------------------------------------------

def sparam_curves(run):
    """Frequency and gain and S11 of both ranges over the band, from one sparam run."""
    curves = {}
    for name in ("high", "low"):
        try:
            network = read_wrdata(run / f"sparam_{name}.txt")
            mask = in_band(network, BAND)
        except (TouchstoneError, ValueError) as error:
            raise PlotError(str(error)) from None
        curves[name] = {
            "frequency_hz": curve(network.f[mask], f"{run} frequency"),
            "gain_db":      curve(gain_db(network)[mask], f"{run} {name}-range gain"),
            "s11_db":       curve(db(network.s[mask, 0, 0]), f"{run} {name}-range S11"),
        }
    return curves


LOG_FIGURE = r"(?m)^{name}\s*=\s*(\S+)\s*$"


def printed_figure(text, name, path):
    found = re.findall(LOG_FIGURE.format(name=name), text)
    if len(found) != 1:
        raise PlotError(f"{path} prints {name} {len(found)} times, expected once")
    return float(found[0])


def noise_curve(run):
    """NF of the high range over the band, as the noise bench wrote it, checked against its printed figures."""
    run = Path(run)
    try:
        data = np.loadtxt(run / "noise_curve.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"can't read {run / 'noise_curve.txt'}: {error}") from None
    if data.shape != (NOISE_POINTS, 2):
        raise PlotError(f"{run / 'noise_curve.txt'} holds {data.shape} values, expected {NOISE_POINTS} rows of two")
    frequencies = curve(data[:, 0], f"{run} noise frequency")
    figures = curve(data[:, 1], f"{run} noise figure")

    # Agreement with the figures that the same run printed
    signoff_log = run / "run.log"
    if not signoff_log.is_file():
        raise PlotError(f"{signoff_log} does not exist")
    printed = signoff_log.read_text(errors="replace")
    for name, value in (("nf_high_db", figures.max()), ("nf_high_1ghz_db", figures[NOISE_CENTRE_INDEX])):
        expected = printed_figure(printed, name, signoff_log)
        if abs(value - expected) > NOISE_AGREEMENT_DB:
            raise PlotError(f"the curve gives {name} = {value:.3f} dB, but {signoff_log} printed {expected:.3f} dB")
    return frequencies, figures


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def new_figure():
    figure, axes = plt.subplots(figsize=FIGURE_INCHES, dpi=DOTS_PER_INCH)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def finish(figure, axes, caption, path):
    axes.legend(fontsize=7, ncol=2, loc="best", frameon=False)
    figure.text(0.01, 0.01, caption, fontsize=CAPTION_POINTS, va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    figure.savefig(path, dpi=DOTS_PER_INCH, metadata={"Description": "Generated by python3 -m mirga.plots"})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > SIZE_LIMIT:
        raise PlotError(f"{Path(path).name} is {size} bytes, over {SIZE_LIMIT}")


def corner_list(labels):
    return ", ".join(labels[corner] for corner in CORNERS)


def plot_band(runs, folder, models):
    """gain_frequency.png and s11.png from the sparam runs."""
    sparam_runs = {corner: bench_run(runs, "sparam", corner) for corner in CORNERS}
    labels = {corner: run_label(run / "run.sp") for corner, run in sparam_runs.items()}
    source = one_source(sparam_runs.values())
    data = {corner: sparam_curves(run) for corner, run in sparam_runs.items()}

    for name, key, model_key, ylabel in (("gain_frequency", "gain_db", "gain_{}_db", "Voltage gain (dB)"),
                                         ("s11", "s11_db", "s11_{}_db", "S11 (dB)")):
        figure, axes = new_figure()
        for corner in CORNERS:
            for range_name in ("high", "low"):
                values = data[corner][range_name]
                axes.plot(values["frequency_hz"] / 1e9, values[key], color=COLOURS[corner],
                          label=f"{range_name}, {corner}", **RANGE_STYLES[range_name])
                if models[corner] is not None:
                    axes.plot(models[corner]["frequency_hz"] / 1e9, models[corner][model_key.format(range_name)],
                              color=COLOURS[corner], linestyle="--", **RANGE_STYLES[range_name])
        axes.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(ylabel)
        caption = (f"make plots: signoff sim {CONFIG} sparam --samples 0, code 8, at {corner_list(labels)}.\n"
                   f"{source}.\n{model_caption(models)}")
        finish(figure, axes, caption, folder / f"{name}.png")


def plot_noise(runs, folder, models):
    noise_runs = {corner: bench_run(runs, "noise", corner) for corner in CORNERS}
    labels = {corner: run_label(run / "run.sp") for corner, run in noise_runs.items()}
    source = one_source(noise_runs.values())

    figure, axes = new_figure()
    for corner, run in noise_runs.items():
        frequencies, figures = noise_curve(run)
        axes.plot(frequencies / 1e9, figures, color=COLOURS[corner], label=f"high, {corner}", linewidth=1.6)
        if models[corner] is not None:
            axes.plot(models[corner]["frequency_hz"] / 1e9, models[corner]["nf_high_db"], color=COLOURS[corner],
                      linestyle="--", linewidth=1.6)
    axes.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    caption = (f"make plots: signoff sim {CONFIG} noise --samples 0, code 8, at {corner_list(labels)}.\n"
               f"{source}.\n{model_caption(models)}")
    finish(figure, axes, caption, folder / "noise_figure.png")


def plot_codes(runs, folder, models):
    """Gain per code at each corner's own point, the model bench's front-end runs beside the model."""
    missing = [corner for corner, data in models.items() if data is None]
    if missing:
        raise PlotError(f"the gain per code needs the model run at {', '.join(missing)} (make plots runs it)")
    model_runs = {corner: bench_run(runs, "model", corner) for corner in CORNERS}
    source = one_source(model_runs.values())

    figure, axes = new_figure()
    for corner, data in models.items():
        for range_name in ("high", "low"):
            axes.plot(data["code"], data[f"transistor_{range_name}_db"], color=COLOURS[corner],
                      label=f"{range_name}, {corner}", **RANGE_STYLES[range_name])
            axes.plot(data["code"], data[f"model_{range_name}_db"], color=COLOURS[corner], linestyle="--",
                      **RANGE_STYLES[range_name])
    axes.set_xlim(0, 15)
    axes.set_xticks(range(16))
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Voltage gain at 1 GHz (dB)")
    labels = [point_label(run) for run in model_runs.values()]
    caption = (f"make plots: signoff sim {CONFIG} model --samples 0 at {', '.join(labels)}.\n"
               f"Transistors solid, {source[0].lower() + source[1:]}. Model dashed, fitted in the same run.")
    finish(figure, axes, caption, folder / "gain_codes.png")


def point_label(run):
    """'ss 1.71 V -40 C' from the name of a command bench's point folder."""
    match = re.fullmatch(r"(\w+)_temp_(\S+)_vdd_(\S+)", Path(run).name)
    if not match:
        raise PlotError(f"{run} is not named CORNER_temp_T_vdd_V")
    return f"{match.group(1)} {float(match.group(3)):g} V {float(match.group(2)):g} C"


def plot_two_tone(table_path, folder, model):
    try:
        table = twotone.read_table(table_path)
        summary = twotone.sweep_summary(table)
        worst = twotone.worst_point(summary)
    except twotone.TwoToneError as error:
        raise PlotError(f"{error} (make two-tone writes {table_path})") from None
    if TONE_POINT not in table:
        raise PlotError(f"{table_path} holds no sweep at {TONE_POINT}")

    figure, axes = new_figure()
    for point in dict.fromkeys((TONE_POINT, worst)):
        colour = COLOURS.get(point.split(":")[0], COLOURS["tt"])
        sweep = table[point]
        tones = curve(sweep["tone_dbm"], f"{point} tone power", least=3)
        label = point.replace(":", " ", 1).replace(":", " V ") + " C"
        axes.plot(tones, sweep["fundamental_dbm"], color=colour, linewidth=1.6, label=f"fundamental, {label}")
        axes.plot(tones, sweep["im3_dbm"], color=colour, linewidth=1.0, label=f"IM3, {label}")

        # Lines of slope 1 and 3 up to the intercept
        figures = summary[point]
        reach = np.array([tones[0], figures["iip3_dbm"]])
        output = figures["iip3_dbm"] + figures["gain_db"]
        axes.plot(reach, output + (reach - figures["iip3_dbm"]), color=colour, linestyle=":", linewidth=0.7)
        axes.plot(reach, output + 3 * (reach - figures["iip3_dbm"]), color=colour, linestyle=":", linewidth=0.7)
    if model is not None:
        axes.plot(model["tone_dbm"], model["fundamental_dbm"], color=COLOURS["tt"], linestyle="--", linewidth=1.6,
                  label="model, tt")
        axes.plot(model["tone_dbm"], model["im3_dbm"], color=COLOURS["tt"], linestyle="--", linewidth=1.0)
    axes.set_xlabel("Available power per tone (dBm)")
    axes.set_ylabel("Power per tone at the 100 ohm load (dBm)")
    model_text = "Model dashed at tt." if model is not None else "No model run was found, so no model curve."
    caption = (f"make two-tone: signoff sim {CROSSING} two_tone --samples 0, low range, code 8, "
               f"at tt and the worst end.\n{netlist_text(table_path)}\n"
               f"Dotted lines of slope 1 and 3 meet at IIP3. {model_text}")
    finish(figure, axes, caption, folder / "two_tone.png")


def netlist_text(table_path):
    """Source of the two-tone runs, from the run folders beside the table."""
    runs = sorted(Path(table_path).parent.glob("two_tone.*/spec/two_tone/*"))
    if not runs:
        raise PlotError(f"no two_tone run folder beside {table_path}, so the source of the core is unknown")
    return one_source(runs) + "."


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirga.plots", description="Draw the datasheet curves.")
    parser.add_argument("--runs", type=Path, default=Path("build/plots"),
                        help="folder of the signoff sim runs, one BENCH.CORNER folder each")
    parser.add_argument("--two-tone", type=Path, default=Path("build/crossing/two_tone.csv"),
                        help="sweep table that make two-tone writes")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    options = parser.parse_args(arguments)
    options.out.mkdir(parents=True, exist_ok=True)

    # Drawn aside and moved in only when every plot is made, so a failure leaves the old set whole
    with tempfile.TemporaryDirectory(dir=options.out, prefix=".drawing") as drawing:
        drawing = Path(drawing)
        try:
            band = {corner: model_data(options.runs, corner, "band") for corner in CORNERS}
            codes = {corner: model_data(options.runs, corner, "codes") for corner in CORNERS}
            tones = model_data(options.runs, "tt", "two_tone")
            plot_band(options.runs, drawing, band)
            plot_noise(options.runs, drawing, band)
            plot_codes(options.runs, drawing, codes)
            plot_two_tone(options.two_tone, drawing, tones)
        except PlotError as error:
            print(f"mirga.plots: {error}", file=sys.stderr)
            return 1
        for path in sorted(drawing.glob("*.png")):
            shutil.move(path, options.out / path.name)
            print(f"{options.out / path.name}: {(options.out / path.name).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
