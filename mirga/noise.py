# ==============================================================================
# noise.py
# Noise figure and noise budget of the high range
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from mirga.sparam import BAND, band_mask, report, run_folder

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
BUDGET_FILE = "noise_budget.txt"
SUM_TOLERANCE = 0.02

# Groups by instance path, first match wins
GROUPS = (
    ("m1",       r"^xdut\.xcore\.xlna\.xm1[ab]$"),
    ("array",    r"^xdut\.xcore\.xtrim\."),
    ("follower", r"^xdut\.xcore\.xbuffer\.xm[fs]$"),
    ("load",     r"^xdut\.xcore\.xlna\.xrl\d*(\.|$)"),
    ("bleed",    r"^xdut\.xcore\.xlna\.xmbleed$"),
    ("other",    r"."),
)

# Devices of an extracted core have flat names, so they are grouped by the
# nets that they join in the core's netlist
EXTRACTED = re.compile(r"^xdut\.xcore\.(x\d+)(\.x0)?$")
NETLIST_FILE = "cells.spice"
# Trim switch gates: the pins, or the filtered bit lines inside the array
TRIM_BITS = {f"{prefix}{bit}" for prefix in ("trim", "bit", "xtrim_bit") for bit in range(4)}

SPECTRUM_COLUMNS = ["frequency", "inoise_spectrum"]

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
MOS_TOTAL = re.compile(r"^onoise_total\.m\.(.+)\.msky130_fd_pr__[np]fet_\w+$")
RESISTOR_PART = re.compile(r"^onoise_total_r\.(.+)\.r\w+$")


class NoiseError(ValueError):
    """A noise file that is missing, garbled or inconsistent."""


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def excess_noise(input_density):
    """F - 1 of an input-referred noise power density in V^2/Hz, at a 290 K, 50 ohm source."""
    return input_density / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS)


def noise_figure_db(input_noise):
    """NF in dB of an input-referred noise density in V/rtHz, from a noiseless source."""
    return 10 * np.log10(1 + excess_noise(np.asarray(input_noise) ** 2))


def read_input_noise(path):
    """Frequencies and input-referred noise density of a wrdata file of inoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} does not exist")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]

    # Header written by wr_vecnames
    header = [word.lower() for word in lines[0][1]] if lines else []
    if header != SPECTRUM_COLUMNS:
        found = " ".join(lines[0][1]) if lines else "nothing"
        raise NoiseError(f"{path}: the header is '{found}', expected '{' '.join(SPECTRUM_COLUMNS)}' "
                         "(wr_singlescale and wr_vecnames set)")

    # Rows of frequency and density
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(SPECTRUM_COLUMNS):
            raise NoiseError(f"{path}:{number}: {len(words)} columns, expected {len(SPECTRUM_COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path}:{number}: '{' '.join(words)}' holds a word that is not a number") from None
        if not all(map(math.isfinite, values)) or values[1] < 0:
            raise NoiseError(f"{path}:{number}: '{' '.join(words)}' is not a finite, non-negative density")
        rows.append(values)
    if not rows:
        raise NoiseError(f"{path} holds no data rows")
    frequencies, density = np.array(rows).T
    if np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"{path}: the frequencies do not rise from row to row")
    return frequencies, density


def nf_worst_db(path, band=BAND):
    """Largest noise figure over band of a wrdata file of inoise_spectrum."""
    frequencies, density = read_input_noise(path)
    try:
        mask = band_mask(frequencies, band, path)
    except ValueError as error:
        raise NoiseError(str(error)) from None
    return float(np.max(noise_figure_db(density[mask])))


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def read_budget(path):
    """{name: value} of every 'name = value' line of an integrated noise plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or "=" not in line:
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: can't read '{line.strip()}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path}:{number}: '{match.group(2)}' is not a number") from None
    for name in ("inoise_total", "onoise_total"):
        if name not in values:
            raise NoiseError(f"{path} holds no {name}")
    return values


def device_noise(values):
    """{instance: squared output noise}, counting each device once."""
    devices = {}
    for name, value in values.items():
        if name.endswith("_thermal"):
            continue
        match = MOS_TOTAL.match(name) or RESISTOR_PART.match(name)
        if match:
            devices[match.group(1)] = devices.get(match.group(1), 0.0) + value ** 2
    if not devices:
        raise NoiseError("the budget names no device")
    return devices


def core_devices(path):
    """{device: (nets, model)} of the devices in the mirga_core subcircuit of a netlist."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "mirga_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if models:
                devices[words[0].lower()] = (words[1:models[0]], words[models[0]])
    return devices


def extracted_group(nets, model):
    """Group of one device of the extracted core, from its nets."""
    if "fet_" in model:
        drain, gate, source = nets[:3]
        if "pfet" in model and {drain, source} == {"drain", "vdd"}:
            return "bleed"
        if gate == "xlna_gate" and "src" in (drain, source):
            return "m1"
        if gate in TRIM_BITS:
            return "array"
        if "xbuffer_follow_source" in (drain, source):
            return "follower"
    elif "res_high_po" in model:
        ends = set(nets[:2])
        if ends == {"vdd", "drain"}:
            return "load"
        if ends & {"feedback_drain", "feedback_gate"} and not any("low_mid" in net for net in ends):
            return "array"
    return "other"


def group_of(instance, core=None):
    match = EXTRACTED.match(instance)
    if match:
        if core is None or match.group(1) not in core:
            raise NoiseError(f"{instance} is not a device of the extracted core's netlist")
        return extracted_group(*core[match.group(1)])
    return next(group for group, pattern in GROUPS if re.search(pattern, instance))


def budget(values, bandwidth_hz, core=None):
    """Excess noise factor F - 1 and its share by group, in the same units."""
    excess = excess_noise(values["inoise_total"] ** 2 / bandwidth_hz)
    output = values["onoise_total"] ** 2
    devices = device_noise(values)

    # The source is noiseless, so the devices must account for the whole output
    counted = sum(devices.values())
    if abs(counted / output - 1) > SUM_TOLERANCE:
        raise NoiseError(f"the devices add up to {counted / output:.3f} of the output noise, not 1")

    shares = {group: 0.0 for group, _ in GROUPS}
    for instance, power in devices.items():
        shares[group_of(instance, core)] += excess * power / output
    return {"noise_excess_1ghz": excess} | {f"noise_{group}": share for group, share in shares.items()}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirga.noise",
                                     description="Reduce the 1 GHz noise budget in $SIGNOFF_DIR to figures.")
    parser.add_argument("--bandwidth", type=float, default=1e6, help="width of the integrated band in Hz")
    options = parser.parse_args(arguments)
    try:
        folder = run_folder()
        netlist = folder / NETLIST_FILE
        core = core_devices(netlist) if netlist.is_file() else None
        figures = budget(read_budget(folder / BUDGET_FILE), options.bandwidth, core)
    except (NoiseError, ValueError) as error:
        print(f"mirga.noise: {error}", file=sys.stderr)
        return 1
    return report("mirga.noise", figures)


if __name__ == "__main__":
    sys.exit(main())
