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

    def via_pad(self, center_x: int, center_y: int) -> Box:
        """Draw a via1 under a met2 pad, both centred on a point; return the pad.

        The pad encloses the via by m2.5 above and below and by m2.4 beside
        it. The met1 under the point is the caller's, and must enclose the via
        by via.5a along one axis and via.4a along the other.
        """
        via = self.rule("via.1a")
        along = max(self.rule("m2.5"), self.rule("via.5a"))
        across = self.rule("m2.4")
        left = self.snap_down(center_x - via // 2)
        bottom = self.snap_down(center_y - via // 2)
        self.box("via", Box(left, bottom, left + via, bottom + via))
        return self.box("met2", Box(left - across, bottom - along, left + via + across, bottom + via + along))

    def pin(self, name: str, metal: str, box: Box) -> Pin:
        """Draw a pin shape and its label on a metal layer."""
        self.box(f"{metal}_pin", box)
        label = self.kit.layer(f"{metal}_label")
        text = db.Text(name, db.Trans(db.Point(box.center_x, box.center_y)))
        self.cell.shapes(self.layout.layer(label.layer, label.datatype)).insert(text)
        pin = Pin(name, metal, box)
        self.pins.append(pin)
        return pin

    def place(self, child: "Drawing", x: int, y: int, mirror_x: bool = False, mirror_y: bool = False) -> list[Pin]:
        """Place a drawn cell as an instance with its lower-left corner at (x, y); return its moved pins.

        mirror_x flips the child left to right and mirror_y flips it upside down,
        each about its own centre, so the placed box stays where it was asked.
        """
        box = child.cell.bbox()
        if box.left != 0 or box.bottom != 0:
            raise DrawingError(f"cell {child.name} must start at the origin before it is placed")
        if self.layout.has_cell(child.name):
            target = self.layout.cell(child.name)
        else:
            target = self.layout.create_cell(child.name)
            target.copy_tree(child.cell)

        # Flip about the child's own box, then move it into place
        rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                    (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirror_x, mirror_y)]
        shift = db.Vector(x + (box.width() if mirror_x else 0), y + (box.height() if mirror_y else 0))
        transform = db.Trans(rotation, shift)
        self.cell.insert(db.CellInstArray(target.cell_index(), transform))

        placed = []
        for pin in child.pins:
            moved = transform * pin.box.to_db()
            placed.append(Pin(pin.name, pin.layer, Box(moved.left, moved.bottom, moved.right, moved.top)))
        return placed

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


LEF_METALS = {"li1": "li1", "met1": "met1", "met2": "met2", "met3": "met3"}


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
