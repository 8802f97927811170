"""Thermal noise sources for the noise benches."""

from __future__ import annotations

import math
from numbers import Real


def thermal_source(name: str, plus: str, minus: str, resistance: float) -> list[str]:
    """The SPICE lines of a noise current of 4kT/R between plus and minus that loads neither node.

    An ideal resistor of value R from a private node to ground makes 4kTR of voltage noise on that node, and a
    G source of gain 1/R turns it into 4kT/R of current from plus to minus. The simulator sets the temperature,
    so the lines name none. Nothing drives the private node, so the source adds noise and no signal.
    """
    for role, node in (("name", name), ("plus", plus), ("minus", minus)):
        if not isinstance(node, str) or not node or any(character.isspace() for character in node):
            raise ValueError(f"the {role} {node!r} must be a non-empty name without white space")
    if isinstance(resistance, bool) or not isinstance(resistance, Real):
        raise ValueError(f"the resistance {resistance!r} is not a positive finite number")
    value = float(resistance)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"the resistance {resistance!r} is not a positive finite number")

    # Name the private node
    private = f"thermal_{name}"
    if private in (plus, minus):
        raise ValueError(f"the node {private} is the source's private node and cannot be one of its ends")

    # Write the resistor, then the transconductance
    return [f"rthermal_{name} {private} 0 {value!r}",
            f"gthermal_{name} {plus} {minus} {private} 0 {1 / value!r}"]
