"""Common parts of every cell: size checks and the three views."""

from __future__ import annotations

import re
from pathlib import Path

from hingecells import kits
from hingecells.layout import Drawing, write_lef


class CellError(ValueError):
    """A cell field that the kit or the drawing cannot take."""


def number(cell: str, field: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CellError(f"{cell}: {field} must be a number in um, not {type(value).__name__} {value!r}")
    return float(value)


def length(cell: str, field: str, value: object, kit: kits.Kit, minimum: float) -> float:
    """Check a length for its type, the kit's grid and the kit's minimum."""
    value = number(cell, field, value)
    if not kit.on_grid(value):
        raise CellError(f"{cell}: {field} = {value} um is off the {kit.grid} um grid")
    if value < minimum - 1e-9:
        raise CellError(f"{cell}: {field} = {value} um is under the kit's minimum of {minimum} um")
    return value


def count(cell: str, field: str, value: object, minimum: int, maximum: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise CellError(f"{cell}: {field} must be a whole number, not {type(value).__name__} {value!r}")
    if not minimum <= value <= maximum:
        raise CellError(f"{cell}: {field} = {value} is outside {minimum} to {maximum}")
    return value


def choice(cell: str, field: str, value: object, allowed: tuple[str, ...]) -> str:
    if value not in allowed:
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
    """A cell that writes its netlist, its layout and its LEF."""

    kit_name = "sky130"

    @property
    def kit(self) -> kits.Kit:
        return kits.load(self.kit_name)

    @property
    def name(self) -> str:
        raise NotImplementedError

    @property
    def ports(self) -> list[str]:
        raise NotImplementedError

    def spice(self) -> str:
        raise NotImplementedError

    def draw(self) -> Drawing:
        raise NotImplementedError

    def lef(self, drawing: Drawing | None = None) -> str:
        return write_lef(drawing or self.draw(), self.ports)

    def write(self, build: Path) -> dict[str, Path]:
        """Write all three views under a build folder."""
        build = Path(build)
        paths = {
            "spice": build / "spice" / f"{self.name}.spice",
            "gds": build / "gds" / f"{self.name}.gds",
            "lef": build / "lef" / f"{self.name}.lef",
        }
        for path in paths.values():
            path.parent.mkdir(parents=True, exist_ok=True)
        paths["spice"].write_text(self.spice())
        drawing = self.draw()
        drawing.write_gds(paths["gds"])
        paths["lef"].write_text(self.lef(drawing))
        return paths
