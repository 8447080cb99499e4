# ==============================================================================
# twotone.py
# Third-order intercept from a two-tone transient
# ==============================================================================

import argparse
import os
import sys

import numpy as np

from mirga.sparam import report, run_folder

LOW_TONE = 1.00e9
HIGH_TONE = 1.01e9
LOAD_OHMS = 100.0
BIN_TOLERANCE = 1e-3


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
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirga.twotone",
                                     description="Reduce two_tone.txt in $SIGNOFF_DIR to IIP3.")
    parser.add_argument("--tone-dbm", type=float, help="available power of each tone (default: $SIGNOFF_TONE_DBM)")
    options = parser.parse_args(arguments)
    try:
        tone_dbm = options.tone_dbm
        if tone_dbm is None:
            tone_dbm = float(os.environ.get("SIGNOFF_TONE_DBM", "nan"))
        if not np.isfinite(tone_dbm):
            raise TwoToneError("no tone power: give --tone-dbm or run at a tone_dbm point")
        figures = intercept(*read_waveform(run_folder() / "two_tone.txt"), tone_dbm)
    except (TwoToneError, ValueError) as error:
        print(f"mirga.twotone: {error}", file=sys.stderr)
        return 1
    return report("mirga.twotone", figures)


if __name__ == "__main__":
    sys.exit(main())
