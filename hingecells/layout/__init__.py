"""Drawing on klayout.db: boxes, contact arrays, pins and the LEF writer."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hingecells.kits import Kit


class DrawingError(ValueError):
    """A shape that cannot be drawn on the kit's grid."""


@dataclass(frozen=True)
class Box:
    """A rectangle in integer database units (1 nm)."""

    left: int
    bottom: int
    right: int
    top: int

    @property
    def width(self) -> int:
        return self.right - self.left

    @property
    def height(self) -> int:
        return self.top - self.bottom

    @property
    def center_x(self) -> int:
        return (self.left + self.right) // 2

    @property
    def center_y(self) -> int:
        return (self.bottom + self.top) // 2

    def grown(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def to_db(self) -> db.Box:
        return db.Box(self.left, self.bottom, self.right, self.top)


@dataclass
class Pin:
    name: str
    layer: str
    box: Box


@dataclass
class Drawing:
    """One cell being drawn, with its pins."""

    kit: Kit
    name: str
    layout: db.Layout = field(init=False)
    cell: db.Cell = field(init=False)
    pins: list[Pin] = field(default_factory=list)

    def __post_init__(self) -> None:
        self.layout = db.Layout()
        self.layout.dbu = self.kit.dbu
        self.cell = self.layout.create_cell(self.name)
        self.grid = self.nm(self.kit.grid)

    def nm(self, microns: float) -> int:
        """Convert microns to database units, refusing values off 1 nm."""
        value = microns / self.kit.dbu
        if abs(value - round(value)) > 1e-6:
            raise DrawingError(f"{microns} um is not a whole number of database units")
        return int(round(value))

    def rule(self, name: str) -> int:
        return self.nm(self.kit.rule(name))

    def snap_down(self, value: int) -> int:
        return math.floor(value / self.grid) * self.grid

    def index(self, layer: str) -> int:
        entry = self.kit.layer(layer)
        return self.layout.layer(entry.layer, entry.datatype)

    def box(self, layer: str, box: Box) -> Box:
        if box.width <= 0 or box.height <= 0:
            raise DrawingError(f"empty {layer} box {box}")
        for value in (box.left, box.bottom, box.right, box.top):
            if value % self.grid:
                raise DrawingError(f"{layer} box {box} is off the {self.kit.grid} um grid")
        self.cell.shapes(self.index(layer)).insert(box.to_db())
        return box

    def region(self, layer: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()

    def bbox(self, layers: list[str]) -> Box:
        total = None
        for layer in layers:
            shape_box = self.region(layer).bbox()
            if shape_box.empty():
                continue
            current = Box(shape_box.left, shape_box.bottom, shape_box.right, shape_box.top)
            total = current if total is None else total.union(current)
        if total is None:
            raise DrawingError(f"cell {self.name} has nothing on {layers}")
        return total

    def cuts(self, layer: str, area: Box, size: int, space: int) -> list[Box]:
        """Fill an area with a centred array of square cuts."""
        placed = []
        columns = (area.width + space) // (size + space)
        rows = (area.height + space) // (size + space)
        if columns < 1 or rows < 1:
            raise DrawingError(f"no {layer} cut fits in {area}")
        left = area.left + self.snap_down((area.width - columns * size - (columns - 1) * space) // 2)
        bottom = area.bottom + self.snap_down((area.height - rows * size - (rows - 1) * space) // 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                placed.append(self.box(layer, Box(x, y, x + size, y + size)))
        return placed

    def pin(self, name: str, metal: str, box: Box) -> Pin:
        """Draw a pin shape and its label on a metal layer."""
        self.box(f"{metal}_pin", box)
        label = self.kit.layer(f"{metal}_label")
        text = db.Text(name, db.Trans(db.Point(box.center_x, box.center_y)))
        self.cell.shapes(self.layout.layer(label.layer, label.datatype)).insert(text)
        pin = Pin(name, metal, box)
        self.pins.append(pin)
        return pin

    def normalise(self) -> None:
        """Move the cell so that its bounding box starts at the origin."""
        box = self.cell.bbox()
        shift_x = -self.snap_down(box.left)
        shift_y = -self.snap_down(box.bottom)
        self.cell.transform(db.Trans(db.Vector(shift_x, shift_y)))
        for pin in self.pins:
            pin.box = Box(pin.box.left + shift_x, pin.box.bottom + shift_y,
                          pin.box.right + shift_x, pin.box.top + shift_y)

    def write_gds(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path


LEF_METALS = {"li1": "li1", "met1": "met1", "met2": "met2"}


def write_lef(drawing: Drawing, ports: list[str]) -> str:
    """Write the LEF abstract of a drawn cell: size, pins and obstructions."""
    microns = drawing.kit.dbu
    box = drawing.cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise DrawingError(f"cell {drawing.name} must start at the origin before its LEF is written")

    def number(value: int) -> str:
        return f"{value * microns:.3f}"

    def rectangle(shape: db.Box) -> str:
        return f"        RECT {number(shape.left)} {number(shape.bottom)} {number(shape.right)} {number(shape.top)} ;"

    named = {pin.name: pin for pin in drawing.pins}
    missing = [port for port in ports if port not in named]
    if missing:
        raise DrawingError(f"cell {drawing.name} has no pin for ports {missing}")

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {drawing.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {number(box.width())} BY {number(box.height())} ;",
    ]
    for port in ports:
        pin = named[port]
        lines += [
            f"  PIN {port}",
            "    DIRECTION INOUT ;",
            "    USE SIGNAL ;",
            "    PORT",
            f"      LAYER {LEF_METALS[pin.layer]} ;",
            rectangle(pin.box.to_db()),
            "    END",
            f"  END {port}",
        ]

    # Cover every metal that no pin shape covers
    lines.append("  OBS")
    for layer, lef_layer in LEF_METALS.items():
        metal = drawing.region(layer)
        pins = db.Region()
        for pin in drawing.pins:
            if pin.layer == layer:
                pins.insert(pin.box.to_db())
        rest = (metal - pins).merged()
        if rest.is_empty():
            continue
        lines.append(f"      LAYER {lef_layer} ;")
        for shape in sorted(rest.decompose_trapezoids_to_region().each(),
                            key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
            lines.append(rectangle(shape.bbox()))
    lines += ["  END", f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
