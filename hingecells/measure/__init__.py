"""Figures read from ngspice output: the wrdata reader and the measures built on it."""

from __future__ import annotations

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """An input that a measure cannot judge: a missing or garbled file, or a record that does not fit the method."""


class WrdataError(MeasureError):
    """A wrdata file that is missing, empty, garbled or not in time and value pairs."""


def read_wrdata(path: str | Path, vector: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """Read one vector and its time from a file that ngspice's wrdata wrote.

    wrdata writes each vector as a pair of columns, its scale and its value,
    so a file of n vectors has 2 n columns. vector counts the pairs from 1, in
    the order the deck named them, and the result is (time, value) of that
    pair. Blank lines are skipped. A file written with wr_singlescale (one
    time column) or wr_vecnames (a header line) is refused.
    """
    path = Path(path)
    if isinstance(vector, bool) or not isinstance(vector, int) or vector < 1:
        raise WrdataError(f"vector must be a whole number from 1, not {vector!r}")

    # Read the text
    try:
        text = path.read_bytes().decode("ascii")
    except FileNotFoundError:
        raise WrdataError(f"{path}: no such wrdata file") from None
    except UnicodeDecodeError:
        raise WrdataError(f"{path}: not a text file") from None
    except OSError as error:
        raise WrdataError(f"{path}: cannot be read ({error.strerror or error})") from None

    # Parse every line as numbers
    rows = []
    columns = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{path}: line {number} is not numbers: {line.strip()[:60]!r}") from None
        if columns is None:
            columns = len(values)
            if columns % 2:
                raise WrdataError(f"{path}: {columns} columns, not time and value pairs "
                                  f"(was it written with wr_singlescale?)")
        elif len(values) != columns:
            raise WrdataError(f"{path}: line {number} has {len(values)} columns, the first line {columns}")
        rows.append(values)
    if not rows:
        raise WrdataError(f"{path}: empty wrdata file")

    # Pick the pair
    vectors = columns // 2
    if vector > vectors:
        raise WrdataError(f"{path}: asked for vector {vector}, the file holds {vectors}")
    table = np.array(rows, dtype=float)
    return table[:, 2 * vector - 2].copy(), table[:, 2 * vector - 1].copy()
