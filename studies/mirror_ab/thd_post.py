"""Harmonic distortion of the mirror_ab bench's sine runs, harmonics 2 to 9."""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 1e-3
HARMONICS = range(2, 10)
BRANCHES = {"straight": "mirror_ab_thd_0.txt", "inverting": "mirror_ab_thd_1.txt"}


class PostError(Exception):
    pass


def spectrum(samples: np.ndarray) -> np.ndarray:
    """Amplitude of each bin of a real record, scaled so a whole-period sine of amplitude a reads a."""
    return 2 * np.abs(np.fft.rfft(samples)) / len(samples)


def thd_db(samples: np.ndarray, periods: int) -> tuple[float, float]:
    """THD in dB over harmonics 2 to 9, and the fundamental's amplitude, of a record of whole periods."""
    amplitudes = spectrum(np.asarray(samples, dtype=float))
    if len(amplitudes) <= max(HARMONICS) * periods:
        raise PostError(f"a record of {len(samples)} points is too short for harmonic {max(HARMONICS)}")
    fundamental = amplitudes[periods]
    if not fundamental > 0:
        raise PostError("the record has no fundamental")
    harmonics = amplitudes[[periods * order for order in HARMONICS]]
    return 20 * math.log10(math.sqrt(float(np.sum(harmonics ** 2))) / fundamental), float(fundamental)


def whole_periods(path: Path) -> tuple[np.ndarray, int]:
    """Columns of a wrdata file cut to whole periods; the last point repeats the first and is dropped."""
    if not path.is_file():
        raise PostError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PostError(f"{path.name} is not a table of numbers: {error}") from None
    time = data[:, 0]
    steps = np.diff(time)
    if len(steps) < 2 or np.ptp(steps) > 1e-6 * np.mean(steps):
        raise PostError(f"{path.name} is not on a uniform time grid")
    span = time[-1] - time[0]
    periods = round(span / PERIOD)
    if periods < 1 or abs(span - periods * PERIOD) > 0.5 * steps[0]:
        raise PostError(f"{path.name} spans {span:.6g} s, not a whole number of periods")
    return data[:-1, 1::2], periods


def main() -> int:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        for branch, name in BRANCHES.items():
            columns, periods = whole_periods(folder / name)
            figures[f"thd_{branch}_db"], _ = thd_db(columns[:, 0], periods)
            figures[f"thd_input_{branch}_db"], _ = thd_db(columns[:, 1], periods)
    except PostError as error:
        print(f"thd_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"thd_db = {max(figures['thd_straight_db'], figures['thd_inverting_db']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
