"""Weight coding of the multiplier."""

from __future__ import annotations

import numbers
from fractions import Fraction

STEPS = 31
ACCEPTED_WORD = "six characters '0' or '1' with b5 first, or an int from 0 to 63 with b5 as bit 5"
ACCEPTED_WEIGHT = "a Fraction or int equal to n/31 with |n| <= 31"


def bits(word: str | int) -> tuple[int, int, int, int, int, int]:
    """Return (b5, b4, b3, b2, b1, b0) of a word given as a string or an int."""

    # Take a string as written, b5 first
    if isinstance(word, str):
        if len(word) == 6 and set(word) <= {"0", "1"}:
            return tuple(int(character) for character in word)
        raise ValueError(f"weight word {word!r} ({len(word)} characters) is not {ACCEPTED_WORD}")

    # Take an int with b5 as bit 5
    if isinstance(word, numbers.Integral) and not isinstance(word, bool) and 0 <= word <= 63:
        return tuple((int(word) >> position) & 1 for position in range(5, -1, -1))
    raise ValueError(f"weight word {word!r} ({type(word).__name__}) is not {ACCEPTED_WORD}")


def weight(word: str | int) -> Fraction:
    """Return the weight (1 - 2 b5) n / 31 that a word sets."""
    b5, b4, b3, b2, b1, b0 = bits(word)
    steps = 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0
    return Fraction((1 - 2 * b5) * steps, STEPS)


def word(value: Fraction | int) -> str:
    """Return the six-character word of a weight n/31, with '000000' for zero."""

    # Refuse floats, because a float holds n/31 exactly only for 0, 1 and -1
    if not isinstance(value, numbers.Rational) or isinstance(value, bool):
        raise ValueError(f"weight {value!r} ({type(value).__name__}) is not {ACCEPTED_WEIGHT}")

    # Check the grid and the range
    steps = Fraction(value) * STEPS
    if steps.denominator != 1 or abs(steps) > STEPS:
        raise ValueError(f"weight {value} is not {ACCEPTED_WEIGHT}")

    sign = "1" if steps < 0 else "0"
    return sign + format(abs(int(steps)), "05b")
