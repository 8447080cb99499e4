# ==============================================================================
# touchstone.py
# Touchstone files of ngspice runs and network analysers
# ==============================================================================

import math
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf

PORT_IMPEDANCES = (50.0, 100.0)
ANALYSER_IMPEDANCES = (50.0, 50.0)
WRDATA_COLUMNS = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
PARAMETERS = ("s", "y", "z", "h", "g")
ROW_WIDTH = 9
CROSS_CHECK_TOLERANCE = 1e-9


class TouchstoneError(ValueError):
    """A file that can't be read as a whole two-port."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = Path(path)


def _numbers(path, line_number, words):
    try:
        values = [float(word) for word in words]
    except ValueError:
        text = " ".join(words)
        raise TouchstoneError(path, f"line {line_number} holds a word that is not a number: {text}") from None
    if not all(map(math.isfinite, values)):
        raise TouchstoneError(path, f"line {line_number} holds a value that is not finite: {' '.join(words)}")
    return values


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(path, "no such file")
    return path.read_text(encoding="latin-1")


def _check_frequencies(path, frequencies):
    if not len(frequencies):
        raise TouchstoneError(path, "no data rows")
    if np.any(np.diff(frequencies) <= 0):
        raise TouchstoneError(path, "the frequencies do not rise from row to row")


def _impedance_array(impedances, count):
    # A full z0 array, because scikit-rf takes a two-element list as one value per frequency for two points
    return np.tile(np.asarray(impedances, complex), (count, 1))


# ------------------------------------------------------------------------------
# ngspice wrdata
# ------------------------------------------------------------------------------

def read_wrdata(path, impedances=PORT_IMPEDANCES):
    """Two-port of a wrdata file holding S_1_1 S_2_1 S_1_2 S_2_2."""
    path = Path(path)
    lines = [(number, line.split()) for number, line in enumerate(_text(path).splitlines(), 1) if line.strip()]
    if not lines:
        raise TouchstoneError(path, "the file is empty")

    # Header written by wr_vecnames
    expected = ["frequency"] + [name.lower() for name in WRDATA_COLUMNS for _ in "ri"]
    header = [word.lower() for word in lines[0][1]]
    if header != expected:
        raise TouchstoneError(path, f"the header is '{' '.join(lines[0][1])}', expected '{' '.join(expected)}' "
                                    "(wr_singlescale and wr_vecnames set, complex vectors)")

    # Rows of frequency and real, imaginary pairs
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(expected):
            raise TouchstoneError(path, f"line {number} has {len(words)} columns, expected {len(expected)}")
        rows.append(_numbers(path, number, words))
    data = np.array(rows).reshape(-1, len(expected))
    frequencies = data[:, 0]
    _check_frequencies(path, frequencies)

    pairs = data[:, 1::2] + 1j * data[:, 2::2]
    s = np.empty((len(frequencies), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs.T
    frequency = skrf.Frequency.from_f(frequencies, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=_impedance_array(impedances, len(frequencies)), name=path.stem)


# ------------------------------------------------------------------------------
# Touchstone writing
# ------------------------------------------------------------------------------

def write_touchstone(network, path, version="2.0"):
    """Write a two-port as Touchstone, 2.0 with a reference per port or 1.0 with one for both."""
    path = Path(path)
    if not np.allclose(network.z0, network.z0[0]):
        raise ValueError(f"{path}: the port impedances change with frequency, which [Reference] can't hold")
    if version == "1.0" and not np.allclose(network.z0, network.z0[0, 0]):
        found = " ".join(f"{value.real:g}" for value in network.z0[0])
        raise ValueError(f"{path}: the port impedances are {found} ohm, and version 1.0 holds one for both ports")

    # scikit-rf needs a name even when it returns a string
    network = network.copy()
    network.name = network.name or path.stem
    text = network.write_touchstone(return_string=True, version=version, skrf_comment=False)
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Touchstone reading
# ------------------------------------------------------------------------------

@dataclass
class _Layout:
    version_two: bool = False
    option_line: int = 0
    unit: float = 1e9
    parameter: str = "s"
    format: str = "ma"
    resistance: float = 50.0
    references: list = field(default_factory=list)
    reference_open: bool = False
    keywords: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)


def _reference(path, number, word):
    try:
        value = float(word)
    except ValueError:
        raise TouchstoneError(path, f"line {number}: the reference impedance {word} is not a real number") from None
    if not math.isfinite(value) or value <= 0:
        raise TouchstoneError(path, f"line {number}: the reference impedance {word} ohm is not real and positive")
    return value


def _read_option_line(path, number, line, layout):
    if layout.option_line:
        raise TouchstoneError(path, f"line {number} is a second option line (the first is line {layout.option_line})")
    layout.option_line = number
    words = line[1:].split()
    index = 0
    while index < len(words):
        word = words[index].lower()
        if word in FREQUENCY_UNITS:
            layout.unit = FREQUENCY_UNITS[word]
        elif word in PARAMETERS:
            layout.parameter = word
        elif word in FORMATS:
            layout.format = word
        elif word == "r" and index + 1 < len(words):
            index += 1
            layout.resistance = _reference(path, number, words[index])
        else:
            raise TouchstoneError(path, f"line {number}: '{words[index]}' does not belong in the option line")
        index += 1


def _read_keyword(path, number, line, layout):
    keyword, closed, value = line[1:].partition("]")
    if not closed:
        raise TouchstoneError(path, f"line {number} opens a keyword that it does not close: {line}")
    keyword, value = keyword.strip().lower(), value.strip()
    if keyword in layout.keywords:
        raise TouchstoneError(path, f"line {number} repeats [{keyword}]")
    if keyword == "version" and (layout.keywords or layout.option_line):
        raise TouchstoneError(path, f"line {number}: [Version] must come before every other line")
    layout.keywords[keyword] = value
    layout.version_two |= keyword == "version"
    if keyword == "reference":
        layout.reference_open = True
        layout.references += [_reference(path, number, word) for word in value.split()]
    elif keyword in ("noise data", "mixed-mode order"):
        raise TouchstoneError(path, f"line {number}: [{keyword}] is not read, only plain two-port S-parameters")


def _layout(path, text):
    """Option line, keywords and data rows of a file, after checking that it is whole."""
    layout = _Layout()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            _read_option_line(path, number, line, layout)
            continue
        if line.startswith("["):
            layout.reference_open = False
            _read_keyword(path, number, line, layout)
            if "end" in layout.keywords:
                break
            continue

        # [Reference] may carry on over the following lines
        if layout.reference_open and len(layout.references) < 2:
            layout.references += [_reference(path, number, word) for word in line.split()]
            continue
        if layout.version_two and "network data" not in layout.keywords:
            raise TouchstoneError(path, f"line {number} holds data outside [Network Data]")
        if not layout.option_line:
            raise TouchstoneError(path, f"line {number} holds data before the option line")
        words = line.split()
        if len(words) != ROW_WIDTH:
            raise TouchstoneError(path, f"line {number} has {len(words)} numbers, a two-port row has {ROW_WIDTH} "
                                        "(cut short?)")
        layout.rows.append(_numbers(path, number, words))

    if not layout.option_line:
        raise TouchstoneError(path, "there is no option line (# GHz S MA R 50)")
    if layout.parameter != "s":
        raise TouchstoneError(path, f"the file holds {layout.parameter.upper()}-parameters, and only S is read")
    if layout.version_two:
        _check_version_two(path, layout)
    elif layout.keywords:
        raise TouchstoneError(path, f"[{next(iter(layout.keywords))}] appears in a file without [Version] 2.0")
    return layout


def _check_version_two(path, layout):
    keywords = layout.keywords
    if "end" not in keywords:
        raise TouchstoneError(path, "there is no [End], so the file was cut short")
    if keywords.get("number of ports") != "2":
        raise TouchstoneError(path, f"[Number of Ports] is {keywords.get('number of ports')}, not 2")
    if keywords.get("two-port data order", "").lower() not in ("21_12", "12_21"):
        raise TouchstoneError(path, "[Two-Port Data Order] is missing or is neither 21_12 nor 12_21")
    if keywords.get("matrix format", "full").lower() != "full":
        raise TouchstoneError(path, f"[Matrix Format] is {keywords['matrix format']}, and only Full is read")
    if "reference" in keywords and len(layout.references) != 2:
        raise TouchstoneError(path, f"[Reference] holds {len(layout.references)} impedances, a two-port has 2")
    try:
        declared = int(keywords["number of frequencies"])
    except (KeyError, ValueError):
        raise TouchstoneError(path, "[Number of Frequencies] is missing or not a whole number") from None
    if len(layout.rows) != declared:
        raise TouchstoneError(path, f"{len(layout.rows)} data rows, but [Number of Frequencies] is {declared}")


def _network(path, layout):
    data = np.array(layout.rows).reshape(-1, ROW_WIDTH)
    frequencies = data[:, 0] * layout.unit
    _check_frequencies(path, frequencies)

    # Pairs to complex
    first, second = data[:, 1::2], data[:, 2::2]
    if layout.format == "ri":
        values = first + 1j * second
    else:
        magnitude = 10 ** (first / 20) if layout.format == "db" else first
        values = magnitude * np.exp(1j * np.deg2rad(second))

    # Version 1.0 two-ports are always in 21_12 order
    s = np.empty((len(frequencies), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 1] = values[:, 0], values[:, 3]
    if layout.keywords.get("two-port data order", "21_12").lower() == "21_12":
        s[:, 1, 0], s[:, 0, 1] = values[:, 1], values[:, 2]
    else:
        s[:, 0, 1], s[:, 1, 0] = values[:, 1], values[:, 2]

    references = layout.references or [layout.resistance] * 2
    frequency = skrf.Frequency.from_f(frequencies, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=_impedance_array(references, len(frequencies)), name=path.stem)


def _cross_check(path, network):
    """Compare with scikit-rf's own reading of the file."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            other = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(path, f"scikit-rf can't read it ({error})") from error
    if other.s.shape != network.s.shape:
        raise TouchstoneError(path, f"scikit-rf read {len(other.f)} rows of {len(network.f)}")
    tolerance = {"rtol": CROSS_CHECK_TOLERANCE, "atol": CROSS_CHECK_TOLERANCE}
    if not (np.allclose(other.f, network.f, **tolerance) and np.allclose(other.s, network.s, **tolerance)
            and np.allclose(other.z0, network.z0, **tolerance)):
        raise TouchstoneError(path, "scikit-rf reads other frequencies, S-parameters or references from it")


def read_touchstone(path, impedances=PORT_IMPEDANCES):
    """Read a whole two-port Touchstone file, with its port impedances checked unless impedances is None."""
    path = Path(path)
    if path.suffix.lower() not in (".s2p", ".ts"):
        raise TouchstoneError(path, "a two-port Touchstone file must end in .s2p (or .ts for version 2.0)")
    layout = _layout(path, _text(path))
    if path.suffix.lower() == ".ts" and not layout.version_two:
        raise TouchstoneError(path, "a .ts file must be version 2.0")
    network = _network(path, layout)
    _cross_check(path, network)

    if impedances is not None and not np.allclose(network.z0, np.array(impedances, complex)):
        found = " ".join(f"{value.real:g}" for value in network.z0[0])
        raise TouchstoneError(path, f"the port impedances are {found} ohm, expected "
                                    + " ".join(f"{value:g}" for value in impedances))
    return network


# ------------------------------------------------------------------------------
# Network analyser files
# ------------------------------------------------------------------------------

def renormalised(network, impedances=PORT_IMPEDANCES):
    """Copy of a two-port with its S-parameters moved to other real port impedances."""
    values = np.asarray(impedances, float)
    if values.shape != (2,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{network.name}: the new port impedances {impedances} are not two real positive values")
    result = network.copy()
    result.renormalize(_impedance_array(values, len(result.f)))
    return result


def read_measured(path, impedances=PORT_IMPEDANCES):
    """Read a two-port at any real references, such as an analyser's 50 ohm, and renormalise it."""
    return renormalised(read_touchstone(path, impedances=None), impedances)
