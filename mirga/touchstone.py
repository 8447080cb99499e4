# ==============================================================================
# touchstone.py
# ngspice S-parameter files to Touchstone and back
# ==============================================================================

import math
import warnings
from pathlib import Path

import numpy as np
import skrf

PORT_IMPEDANCES = (50.0, 100.0)
WRDATA_COLUMNS = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")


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
    # A full z0 array, because scikit-rf takes a two-element list as one value per frequency for two points
    frequency = skrf.Frequency.from_f(frequencies, unit="Hz")
    z0 = np.tile(np.asarray(impedances, complex), (len(frequencies), 1))
    return skrf.Network(frequency=frequency, s=s, z0=z0, name=path.stem)


# ------------------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------------------

def write_touchstone(network, path):
    """Write a two-port as Touchstone 2.0 with one reference per port."""
    path = Path(path)
    if not np.allclose(network.z0, network.z0[0]):
        raise ValueError(f"{path}: the port impedances change with frequency, which [Reference] can't hold")
    text = network.write_touchstone(return_string=True, version="2.0", skrf_comment=False)
    path.write_text(text)
    return path


def _touchstone_rows(path, text):
    """Data rows of a two-port Touchstone file, after checking that it is whole."""
    keywords, rows, declared = {}, [], None
    in_data = version_two = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith("["):
            keyword, _, value = line[1:].partition("]")
            keyword = keyword.strip().lower()
            keywords[keyword] = value.strip()
            version_two |= keyword == "version"
            in_data = keyword == "network data"
            if keyword == "end":
                break
            continue
        if version_two and not in_data:
            raise TouchstoneError(path, f"line {number} holds data outside [Network Data]")
        words = line.split()
        if len(words) != 9:
            raise TouchstoneError(path, f"line {number} has {len(words)} numbers, a two-port row has 9 (cut short?)")
        rows.append(_numbers(path, number, words))

    if version_two:
        if "end" not in keywords:
            raise TouchstoneError(path, "there is no [End], so the file was cut short")
        if keywords.get("number of ports") != "2":
            raise TouchstoneError(path, f"[Number of Ports] is {keywords.get('number of ports')}, not 2")
        try:
            declared = int(keywords["number of frequencies"])
        except (KeyError, ValueError):
            raise TouchstoneError(path, "[Number of Frequencies] is missing or not a whole number") from None
        if len(rows) != declared:
            raise TouchstoneError(path, f"{len(rows)} data rows, but [Number of Frequencies] is {declared}")
    return np.array(rows).reshape(-1, 9)


def read_touchstone(path, impedances=PORT_IMPEDANCES):
    """Read a whole two-port Touchstone file, with its port impedances checked."""
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(path, "a two-port Touchstone file must end in .s2p")
    rows = _touchstone_rows(path, _text(path))
    _check_frequencies(path, rows[:, 0])

    # scikit-rf fills in what is missing, so it reads only a file checked above
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(path, f"scikit-rf can't read it ({error})") from error
    if len(network.f) != len(rows):
        raise TouchstoneError(path, f"scikit-rf read {len(network.f)} rows of {len(rows)}")
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError(path, "an S-parameter is not finite")
    if impedances is not None and not np.allclose(network.z0, np.array(impedances, complex)):
        found = " ".join(f"{value.real:g}" for value in network.z0[0])
        raise TouchstoneError(path, f"the port impedances are {found} ohm, expected "
                                    + " ".join(f"{value:g}" for value in impedances))
    return network
