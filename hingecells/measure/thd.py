"""Total harmonic distortion of a coherent record, and its command line."""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from hingecells.measure import MeasureError, WrdataError, read_wrdata

PROGRAM = "python -m hingecells.measure.thd"

HIGHEST_HARMONIC = 9

# Every time may lie off the uniform grid by this share of a step
GRID_TOLERANCE = 1e-6

# ngspice's wrdata prints nine significant digits unless the deck sets numdgt,
# so a time far from zero is rounded by up to 5e-9 of its value, which is more
# than 1e-6 of a step after a few hundred steps. The grid check allows this
# share of the largest time on top of GRID_TOLERANCE.
PRINTED_ROUNDING = 1e-8

# A record may miss a whole number of periods by this share of its length in
# samples (0.001 samples in 1000). The fundamental then leaks into bins 2 to 9
# at no more than about 2e-6 of its amplitude (-114 dB), far under the -80 dB
# stretch row, while the rounding of nine-digit times stays inside it for a
# record that ends within 100 record lengths of time zero.
PERIOD_TOLERANCE = 1e-6

# A fundamental this far under the strongest line counts as none
FUNDAMENTAL_FLOOR = 1e-9

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class ThdError(MeasureError):
    """A record that cannot give a THD: empty, not finite, off a uniform grid, not whole periods, or without a fundamental."""


def as_vector(values, what: str) -> np.ndarray:
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ThdError(f"{what} is not an array of numbers") from None
    if vector.ndim != 1:
        raise ThdError(f"{what} must be one-dimensional, not of shape {vector.shape}")
    return vector


def coherent_record(time, signal, frequency: float) -> tuple[np.ndarray, int]:
    """Check a record and return its samples over whole periods and the number of periods.

    The time grid must be uniform, hold more than 18 samples per period so
    that harmonic 9 stays under the Nyquist frequency, and span a whole number
    of periods. ngspice's linearize keeps both ends of the interval, so a
    record of whole periods written by it has one sample more than the FFT
    takes; that closing sample is dropped. Harmonics from the number of
    samples per period less 9 upward fold onto bins 2 to 9, so a deck should
    sample far more densely than the minimum.
    """
    time = as_vector(time, "time")
    signal = as_vector(signal, "signal")

    # Check sizes and values
    if time.size == 0 or signal.size == 0:
        raise ThdError(f"empty record: {time.size} times and {signal.size} signal values")
    if time.size != signal.size:
        raise ThdError(f"time has {time.size} samples and the signal {signal.size}")
    if time.size < 2:
        raise ThdError("a record of one sample has no time step")
    for what, vector in (("time", time), ("signal", signal)):
        bad = np.flatnonzero(~np.isfinite(vector))
        if bad.size:
            raise ThdError(f"{what} holds NaN or infinity at sample {bad[0]} ({bad.size} samples in all)")
    try:
        frequency = float(frequency)
    except (TypeError, ValueError):
        raise ThdError(f"the frequency {frequency!r} is not a number") from None
    if not math.isfinite(frequency) or frequency <= 0:
        raise ThdError(f"the frequency must be positive and finite, not {frequency}")

    # Check the grid
    falling = np.flatnonzero(np.diff(time) <= 0)
    if falling.size:
        index = falling[0] + 1
        raise ThdError(f"time does not rise at sample {index} ({time[index]:.9g} s after {time[index - 1]:.9g} s)")
    step = (time[-1] - time[0]) / (time.size - 1)
    offset = np.abs(time - (time[0] + step * np.arange(time.size)))
    allowed = GRID_TOLERANCE * step + PRINTED_ROUNDING * max(abs(time[0]), abs(time[-1]))
    worst = int(np.argmax(offset))
    if offset[worst] > allowed:
        raise ThdError(f"the time grid is not uniform: sample {worst} at {time[worst]:.9g} s lies "
                       f"{offset[worst] / step:.3g} steps off the grid of {step:.6g} s steps "
                       f"(write the record after linearize or with a fixed step)")

    # Check the samples per period
    per_period = 1 / (frequency * step)
    if per_period <= 2 * HIGHEST_HARMONIC:
        raise ThdError(f"{per_period:.6g} samples per period; harmonic {HIGHEST_HARMONIC} needs more than "
                       f"{2 * HIGHEST_HARMONIC} to stay under the Nyquist frequency")

    # Take whole periods, with or without the closing sample
    for samples in (time.size - 1, time.size):
        periods = samples / per_period
        whole = round(periods)
        if whole >= 1 and abs(periods - whole) * per_period <= PERIOD_TOLERANCE * samples:
            return signal[:samples], whole
    periods = time.size / per_period
    raise ThdError(f"the record is not a whole number of periods: {time.size} samples at {per_period:.9g} "
                   f"per period make {periods:.9g} periods (or {periods - 1 / per_period:.9g} without the "
                   f"last sample), and the tolerance is {PERIOD_TOLERANCE:g} of the record in samples")


def harmonics(time, signal, frequency: float) -> np.ndarray:
    """Amplitudes of the fundamental and harmonics 2 to 9 of a coherent record, in the signal's unit.

    The mean is removed and no window is applied, because a record of whole
    periods puts each harmonic in one bin of a rectangular window.
    """
    values, periods = coherent_record(time, signal, frequency)

    # Remove the mean
    if np.all(values == values[0]):
        raise ThdError("the signal is constant, so its fundamental is zero")
    alternating = values - values.mean()

    # Take the one-sided spectrum
    spectrum = np.abs(np.fft.rfft(alternating)) * 2 / alternating.size
    amplitudes = spectrum[periods * np.arange(1, HIGHEST_HARMONIC + 1)]

    # Check the fundamental
    strongest = int(np.argmax(spectrum))
    if amplitudes[0] <= FUNDAMENTAL_FLOOR * spectrum[strongest]:
        raise ThdError(f"the fundamental at {frequency:g} Hz is zero; check the frequency")
    if strongest != periods:
        raise ThdError(f"the strongest line is at {strongest / periods * frequency:g} Hz, not at the "
                       f"fundamental {frequency:g} Hz; check the frequency")
    return amplitudes


def thd_db(time, signal, frequency: float) -> float:
    """THD of a coherent record in dB: harmonics 2 to 9 summed in power, over the fundamental's amplitude.

    Raises ThdError for an empty, unequal or non-finite record, a grid that is
    not uniform, too few samples per period, a record that is not a whole
    number of periods or a signal without a fundamental. Harmonics that are
    exactly zero give minus infinity.
    """
    amplitudes = harmonics(time, signal, frequency)
    distortion = math.hypot(*amplitudes[1:])
    if distortion == 0:
        return -math.inf
    return 20 * math.log10(distortion / amplitudes[0])


def resolve(name: str) -> Path:
    """The wrdata file: a relative path is taken inside $SIGNOFF_DIR when that is set."""
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if path.is_absolute() or not folder:
        return path

    # Keep a path that already starts with the folder, as "$SIGNOFF_DIR/FILE" does when the folder is relative
    base = Path(os.path.normpath(folder))
    if Path(os.path.normpath(path)).parts[:len(base.parts)] == base.parts:
        return path
    return base / path


def main(argv: list[str] | None = None) -> int:
    """Print the THD of one wrdata vector as NAME = VALUE: python -m hingecells.measure.thd FILE --frequency HZ."""
    parser = argparse.ArgumentParser(
        prog=PROGRAM,
        description="Print the THD of a coherent ngspice record, harmonics 2 to 9 over the fundamental, "
                    "as one line NAME = VALUE in dB.",
        epilog="FILE is a wrdata file of time and value pairs on a uniform grid over a whole number of "
               "periods; ngspice's closing sample at the end of the last period is dropped. When "
               "SIGNOFF_DIR is set, as it is for a signoff post script, a relative FILE is taken inside "
               "that folder, so 'post = \".venv/bin/python -m hingecells.measure.thd out.txt --frequency "
               "1000\"' reads the deck's out.txt; a path that already starts with $SIGNOFF_DIR or is "
               "absolute is taken as it is. On any error the command prints a message on standard error, "
               "no figure, and exits with 1 (2 for a wrong command line).")
    parser.add_argument("file", metavar="FILE", help="the wrdata file")
    parser.add_argument("--frequency", type=float, required=True, metavar="HZ",
                        help="the fundamental frequency in Hz")
    parser.add_argument("--column", type=int, default=1, metavar="N",
                        help="the Nth vector that wrdata wrote, counted from 1, in file columns 2N-1 (time) "
                             "and 2N (value); default 1")
    parser.add_argument("--name", default="thd_db", help="the figure's name; default thd_db")
    arguments = parser.parse_args(argv)
    if not NAME.fullmatch(arguments.name):
        parser.error(f"--name {arguments.name!r} is not a figure name (letters, digits and underscores)")

    # Measure
    path = resolve(arguments.file)
    try:
        time, signal = read_wrdata(path, arguments.column)
        value = thd_db(time, signal, arguments.frequency)
    except WrdataError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"{PROGRAM}: {path}: {error}", file=sys.stderr)
        return 1

    # Refuse a figure that signoff cannot read
    if not math.isfinite(value):
        print(f"{PROGRAM}: {path}: harmonics 2 to 9 are exactly zero, which no simulated circuit gives; "
              f"check that vector {arguments.column} is the circuit's output", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
