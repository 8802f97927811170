"""Common parts of every cell: size checks and the three views."""

from __future__ import annotations

import math
import numbers
import re
from pathlib import Path

import numpy

from hingecells import kits
from hingecells.layout import Drawing, write_lef


class CellError(ValueError):
    """A cell field that the kit or the drawing cannot take."""


def number(cell: str, field: str, value: object, maximum: float | None = None) -> float:
    """Check a real number, which may be a numpy scalar, and return it as a float."""
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Real):
        raise CellError(f"{cell}: {field} must be a number in um, not {type(value).__name__} {value!r}")

    # Read a numpy float at its own precision, so that float32 0.42 stays 0.42
    if isinstance(value, numpy.floating):
        value = float(numpy.format_float_positional(value, unique=True, trim="-"))
    value = float(value)
    if not math.isfinite(value):
        raise CellError(f"{cell}: {field} = {value} is not a finite number")
    if maximum is not None and value > maximum + 1e-9:
        raise CellError(f"{cell}: {field} = {value} um is over the generator's maximum of {maximum} um")
    return value


def length(cell: str, field: str, value: object, kit: kits.Kit, minimum: float, maximum: float) -> float:
    """Check a length for its type, the kit's grid, the kit's minimum and the generator's maximum."""
    value = number(cell, field, value, maximum)
    if not kit.on_grid(value):
        raise CellError(f"{cell}: {field} = {value} um is off the {kit.grid} um grid")
    if value < minimum - 1e-9:
        raise CellError(f"{cell}: {field} = {value} um is under the kit's minimum of {minimum} um")
    return round(value, 6)


def count(cell: str, field: str, value: object, minimum: int, maximum: int) -> int:
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Integral):
        raise CellError(f"{cell}: {field} must be a whole number, not {type(value).__name__} {value!r}")
    value = int(value)
    if not minimum <= value <= maximum:
        raise CellError(f"{cell}: {field} = {value} is outside {minimum} to {maximum}")
    return value


def flag(cell: str, field: str, value: object) -> bool:
    if not isinstance(value, (bool, numpy.bool_)):
        raise CellError(f"{cell}: {field} must be True or False, not {type(value).__name__} {value!r}")
    return bool(value)


def choice(cell: str, field: str, value: object, allowed: tuple[str, ...]) -> str:
    if not isinstance(value, str) or value not in allowed:
        raise CellError(f"{cell}: {field} must be one of {', '.join(allowed)}, not {value!r}")
    return value


def variant_name(cell: str, variant: object) -> str:
    """Check a variant suffix, which names a second size of a cell in one library."""
    if not isinstance(variant, str) or (variant and not re.fullmatch(r"[a-z0-9]+(_[a-z0-9]+)*", variant)):
        raise CellError(f"{cell}: variant must be lower-case letters, digits and single underscores, not {variant!r}")
    return f"{cell}_{variant}" if variant else cell


def size(value: float) -> str:
    """Format a size in um for a SPICE line, without a unit suffix."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


class Cell:
    """A cell that writes its netlist, its layout and its LEF.

    Cells are frozen dataclasses: every field is checked once, at construction.
    Use dataclasses.replace to make another size, which checks the new fields.
    """

    kit_name = "sky130"

    def settle(self, field: str, value: object) -> None:
        """Store a checked field on the frozen instance."""
        object.__setattr__(self, field, value)

    @property
    def kit(self) -> kits.Kit:
        return kits.load(self.kit_name)

    @property
    def name(self) -> str:
        raise NotImplementedError

    @property
    def ports(self) -> list[str]:
        """The ports drawn as pins, in the order of the LEF and of the sign-off configuration."""
        raise NotImplementedError

    @property
    def terminals(self) -> list[str]:
        """The ports of the netlist's .subckt line, the pins unless a cell says otherwise."""
        return self.ports

    def spice(self) -> str:
        raise NotImplementedError

    def draw(self) -> Drawing:
        raise NotImplementedError

    def lef(self, drawing: Drawing | None = None) -> str:
        return write_lef(drawing or self.draw(), self.ports)

    def write(self, build: Path, overwrite: bool = False) -> dict[str, Path]:
        """Write all three views under a build folder.

        A netlist already there under the same name that differs from this
        cell's is another size or form of the cell. It is refused unless
        overwrite is set, so that one size never silently replaces another.
        """
        build = Path(build)
        paths = {
            "spice": build / "spice" / f"{self.name}.spice",
            "gds": build / "gds" / f"{self.name}.gds",
            "lef": build / "lef" / f"{self.name}.lef",
        }
        netlist = self.spice()
        if not overwrite and paths["spice"].is_file() and paths["spice"].read_text() != netlist:
            raise CellError(f"{self.name}: {paths['spice']} holds another size or form of {self.name}; "
                            f"give this cell a variant, or pass overwrite=True to replace it")

        # Make every view before writing any, so that a cell that fails to draw leaves no file behind
        drawing = self.draw()
        lef = self.lef(drawing)
        written = []
        try:
            for kind, path in paths.items():
                path.parent.mkdir(parents=True, exist_ok=True)
                partial = path.with_name(f".{path.name}.partial")
                written.append(partial)
                if kind == "gds":
                    drawing.write_gds(partial)
                else:
                    partial.write_text(netlist if kind == "spice" else lef)
            for path in paths.values():
                path.with_name(f".{path.name}.partial").replace(path)
        finally:
            for partial in written:
                partial.unlink(missing_ok=True)
        return paths
