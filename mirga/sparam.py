# ==============================================================================
# sparam.py
# Gain, match and stability from two-port S-parameters
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from mirga.touchstone import TouchstoneError, read_touchstone, read_wrdata, write_touchstone

BAND = (0.3e9, 2.0e9)
STABILITY_BAND = (10e6, 10e9)
CENTRE = 1.0e9
GRID_TOLERANCE = 1e-7


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def voltage_gain(s11, s21, z01, z02):
    """Av from the input pin to the port 2 load."""
    return s21 * np.sqrt(z02 / z01) / (1 + s11)


def db(value):
    return 20 * np.log10(np.abs(value))


def determinant(s11, s12, s21, s22):
    return s11 * s22 - s12 * s21


def rollett_k(s11, s12, s21, s22):
    d = determinant(s11, s12, s21, s22)
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))


def edwards_sinsky_mu(s11, s12, s21, s22):
    """mu seen from the source side."""
    d = determinant(s11, s12, s21, s22)
    return (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))


# ------------------------------------------------------------------------------
# Figures of a network
# ------------------------------------------------------------------------------

def _parameters(network):
    s = network.s
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def gain_db(network):
    """Voltage gain in dB at every frequency, with the network's own port impedances."""
    z01, z02 = network.z0[:, 0].real, network.z0[:, 1].real
    return db(voltage_gain(network.s[:, 0, 0], network.s[:, 1, 0], z01, z02))


def band_mask(frequencies, band, name):
    """Mask of the frequencies within band, after checking that they reach both ends."""
    low, high = band
    slack = GRID_TOLERANCE * high
    if frequencies[0] > low + slack or frequencies[-1] < high - slack:
        raise ValueError(f"{name}: the data run from {frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz "
                         f"and don't cover {low:.6g} to {high:.6g} Hz")
    return (frequencies >= low - slack) & (frequencies <= high + slack)


def in_band(network, band):
    """Mask of the points of network within band."""
    return band_mask(network.f, band, network.name)


def at_frequency(network, values, frequency=CENTRE):
    """values at one frequency, taken from the grid or else linearly interpolated."""
    frequencies = network.f
    nearest = np.argmin(abs(frequencies - frequency))
    if abs(frequencies[nearest] - frequency) <= GRID_TOLERANCE * frequency:
        return float(values[nearest])
    if not frequencies[0] < frequency < frequencies[-1]:
        raise ValueError(f"{network.name}: {frequency:.6g} Hz lies outside the data")
    return float(np.interp(frequency, frequencies, values))


def gain_at_db(network, frequency=CENTRE):
    return at_frequency(network, gain_db(network), frequency)


def flatness_db(network, band=BAND, frequency=CENTRE):
    """Largest distance of the gain from its value at frequency, over band."""
    gains = gain_db(network)
    return float(np.max(np.abs(gains[in_band(network, band)] - at_frequency(network, gains, frequency))))


def s11_worst_db(network, band=BAND):
    return float(np.max(db(network.s[in_band(network, band), 0, 0])))


def k_min(network, band=None):
    mask = np.ones(len(network.f), bool) if band is None else in_band(network, band)
    return float(np.min(rollett_k(*_parameters(network))[mask]))


def mu_min(network, band=None):
    mask = np.ones(len(network.f), bool) if band is None else in_band(network, band)
    return float(np.min(edwards_sinsky_mu(*_parameters(network))[mask]))


# ------------------------------------------------------------------------------
# Bench post scripts
# ------------------------------------------------------------------------------

SPARAM_FILES = ("sparam_high", "sparam_low")
STABILITY_FILES = ("stability_high_code00", "stability_high_code15", "stability_low_code00", "stability_low_code15")
DRIVE_CASES = tuple(f"{name}_code{code:02d}" for name in ("high", "low") for code in (0, 8, 15))


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set, so there is no run folder to read")
    if not Path(folder).is_dir():
        raise ValueError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def through_touchstone(folder, stem):
    """Convert stem.txt to stem.s2p beside it and read the Touchstone file back."""
    write_touchstone(read_wrdata(folder / f"{stem}.txt"), folder / f"{stem}.s2p")
    return read_touchstone(folder / f"{stem}.s2p")


def sparam_figures(folder):
    high, low = (through_touchstone(folder, stem) for stem in SPARAM_FILES)
    return {
        "gain_high_db": gain_at_db(high),
        "gain_low_db":  gain_at_db(low),
        "flat_high_db": flatness_db(high),
        "s11_high_db":  s11_worst_db(high),
        "s11_low_db":   s11_worst_db(low),
    }


def stability_figures(folder):
    networks = {stem: through_touchstone(folder, stem) for stem in STABILITY_FILES}
    each = {}
    for stem, network in networks.items():
        suffix = stem.removeprefix("stability_")
        each[f"k_min_{suffix}"] = k_min(network, STABILITY_BAND)
        each[f"mu_min_{suffix}"] = mu_min(network, STABILITY_BAND)
    worst = {
        "k_min":  min(value for name, value in each.items() if name.startswith("k_")),
        "mu_min": min(value for name, value in each.items() if name.startswith("mu_")),
    }
    return worst | each


def drive_figures(folder):
    """Each case through 2 kohm against its ideal drive, and the match at code 8 through 2 kohm."""
    gain_shifts, s11_shifts, s11_driven = {}, {}, {}
    for case in DRIVE_CASES:
        ideal = through_touchstone(folder, f"drive_{case}_ideal")
        driven = through_touchstone(folder, f"drive_{case}_2k")
        gain_shifts[case] = gain_at_db(driven) - gain_at_db(ideal)
        s11_shifts[case] = s11_worst_db(driven) - s11_worst_db(ideal)
        s11_driven[case] = s11_worst_db(driven)
    worst = {
        "s11_driven_db": max(s11_driven["high_code08"], s11_driven["low_code08"]),
        "gain_shift_db": max(map(abs, gain_shifts.values())),
        "s11_shift_db":  max(map(abs, s11_shifts.values())),
    }
    each = {"s11_driven_high_db": s11_driven["high_code08"], "s11_driven_low_db": s11_driven["low_code08"]}
    each |= {f"gain_shift_{case}_db": value for case, value in gain_shifts.items()}
    each |= {f"s11_shift_{case}_db": value for case, value in s11_shifts.items()}
    return worst | each


def print_figures(figures):
    width = max(map(len, figures))
    for name, value in figures.items():
        print(f"{name:<{width}} = {value:.6g}")


def report(program, figures):
    """Print the figures and return 0, or return 1 if one is not finite."""
    if not all(np.isfinite(list(figures.values()))):
        print(f"{program}: a figure is not finite: {figures}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirga.sparam",
                                     description="Reduce the wrdata files in $SIGNOFF_DIR to figures.")
    parser.add_argument("bench", choices=("sparam", "stability", "control_drive"))
    options = parser.parse_args(arguments)
    reduce = {"sparam": sparam_figures, "stability": stability_figures, "control_drive": drive_figures}[options.bench]
    try:
        figures = reduce(run_folder())
    except (TouchstoneError, ValueError) as error:
        print(f"mirga.sparam {options.bench}: {error}", file=sys.stderr)
        return 1
    return report(f"mirga.sparam {options.bench}", figures)


if __name__ == "__main__":
    sys.exit(main())
