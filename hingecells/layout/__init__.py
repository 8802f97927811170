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

# Least width of each LEF metal, by rule name
LEF_WIDTHS = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1"}

# Spacing of each LEF metal to metal 3 um wide or more. li1 has no such rule and takes its least spacing.
LEF_WIDE_SPACINGS = {"li1": "li.3", "met1": "m1.3b", "met2": "m2.3b", "met3": "m3.3d"}

# The layer from which a router drops a via onto each LEF metal
LAYER_ABOVE = {"li1": "met1", "met1": "met2", "met2": "met3", "met3": "met4"}

SIDES = ("left", "bottom", "right", "top")


@dataclass(frozen=True)
class Access:
    """How a router reaches one pin, through a via from the layer above ("above") or on its own layer from a side."""

    pin: str
    layer: str
    side: str

    def __str__(self) -> str:
        if self.side == "above":
            return f"{self.pin} through a via from {LAYER_ABOVE[self.layer]}"
        return f"{self.pin} on {self.layer} from the {self.side}"


def check_drawing(drawing: Drawing) -> db.Box:
    """Return the outline of a drawing that a LEF can describe, or refuse the drawing."""
    if not isinstance(drawing, Drawing):
        raise DrawingError(f"no drawing to write a LEF for, got {type(drawing).__name__}")
    box = drawing.cell.bbox()
    if box.empty():
        raise DrawingError(f"cell {drawing.name} has no shapes")
    if box.left != 0 or box.bottom != 0:
        raise DrawingError(f"cell {drawing.name} must start at the origin before its LEF is written")
    names = [pin.name for pin in drawing.pins]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise DrawingError(f"cell {drawing.name} has more than one pin named {doubled}")
    for pin in drawing.pins:
        if pin.layer not in LEF_METALS:
            raise DrawingError(f"pin {pin.name} of {drawing.name} is on {pin.layer}, which is no LEF metal")
        if pin.box.width <= 0 or pin.box.height <= 0:
            raise DrawingError(f"pin {pin.name} of {drawing.name} has an empty box {pin.box}")
        if not (db.Region(pin.box.to_db()) - drawing.region(pin.layer)).is_empty():
            raise DrawingError(f"pin {pin.name} of {drawing.name} is not wholly on {pin.layer}")
    return box


def other_metal(drawing: Drawing, layer: str) -> db.Region:
    """The metal of a layer that no pin shape covers."""
    pins = db.Region([pin.box.to_db() for pin in drawing.pins if pin.layer == layer])
    return (drawing.region(layer) - pins).merged()


def window_margin(drawing: Drawing, layer: str) -> int:
    """How far a pin's free window reaches past the pin.

    The metal that a router adds around a via on the pin may overhang the pin
    by up to a least width, and it must keep the wide spacing from the OBS,
    whose rectangles are mostly 3 um wide or more.
    """
    return drawing.rule(LEF_WIDTHS[layer]) + drawing.rule(LEF_WIDE_SPACINGS[layer])


def side_band(outline: db.Box, shape: db.Box, side: str, across: int = 0) -> db.Box:
    """The band from a shape straight out to one side of an outline, widened across by a margin."""
    if side == "left":
        return db.Box(outline.left, shape.bottom - across, shape.left, shape.top + across)
    if side == "right":
        return db.Box(shape.right, shape.bottom - across, outline.right, shape.top + across)
    if side == "bottom":
        return db.Box(shape.left - across, outline.bottom, shape.right + across, shape.bottom)
    return db.Box(shape.left - across, shape.top, shape.right + across, outline.top)


def nearness(outline: db.Box, shape: db.Box, side: str) -> tuple[int, int]:
    """Rank a side of the outline by its distance from a shape, then by the shape's edge that faces it, longest first."""
    band = side_band(outline, shape, side)
    if side in ("left", "right"):
        return band.width(), -shape.height()
    return band.height(), -shape.width()


def side_gap(shape: db.Box, piece: db.Box, side: str) -> int:
    """The gap from a shape to a piece that lies beyond one of its sides."""
    return {"left": shape.left - piece.right, "bottom": shape.bottom - piece.top,
            "right": piece.left - shape.right, "top": piece.bottom - shape.top}[side]


def pin_window(drawing: Drawing, pin: Pin, others: db.Region) -> db.Region:
    """The free window around a pin on its own layer.

    The pin is grown on each side by the window margin, or less where other
    metal sits nearer, and kept inside the outline. Metal that touches the
    pin, such as the rest of a ring, stays out of the window but does not
    stop it.
    """
    shape = pin.box.to_db()
    margin = window_margin(drawing, pin.layer)
    reach = shape.enlarged(margin, margin)

    # Stop each side at nearer metal
    grown = {}
    for side in SIDES:
        front = db.Region(side_band(reach, shape, side)) & others
        gaps = [side_gap(shape, piece.bbox(), side) for piece in front.each()]
        grown[side] = min([margin] + [gap for gap in gaps if gap > 0])
    window = db.Box(shape.left - grown["left"], shape.bottom - grown["bottom"],
                    shape.right + grown["right"], shape.top + grown["top"])
    return (db.Region(window) & db.Region(drawing.cell.bbox())) - others


def pin_channel(drawing: Drawing, pin: Pin, side: str) -> db.Box:
    """The channel from a pin to one side of the outline, the window margin wider than the pin on either hand."""
    outline = drawing.cell.bbox()
    return side_band(outline, pin.box.to_db(), side, window_margin(drawing, pin.layer)) & outline


def window_above(drawing: Drawing, pin: Pin) -> db.Box:
    """The window that a pin reached from above keeps free on the layer above it."""
    above = LAYER_ABOVE[pin.layer]
    if above not in LEF_METALS:
        return pin.box.to_db()
    margin = window_margin(drawing, above)
    return pin.box.to_db().enlarged(margin, margin) & drawing.cell.bbox()


def pin_access(drawing: Drawing) -> list[Access]:
    """Decide how a router reaches each pin.

    A pin is reached through a via from the layer above when the cell draws
    nothing on that layer, or nothing within that layer's window margin of
    the pin, where the LEF then frees the window above it. Otherwise it is reached on its own layer from the nearest side of
    the outline whose channel holds no metal but the pin's own. Of two sides
    equally near, the one that faces the pin's longer edge is taken. A pin
    that neither way reaches fails.
    """
    outline = check_drawing(drawing)
    access = []
    for pin in drawing.pins:
        above = LAYER_ABOVE[pin.layer]
        if above not in LEF_METALS or (db.Region(window_above(drawing, pin)) & drawing.region(above)).is_empty():
            access.append(Access(pin.name, pin.layer, "above"))
            continue

        # Try the nearest side first
        shape = pin.box.to_db()
        metal = drawing.region(pin.layer) - db.Region(shape)
        for side in sorted(SIDES, key=lambda side: nearness(outline, shape, side)):
            if (db.Region(pin_channel(drawing, pin, side)) & metal).is_empty():
                access.append(Access(pin.name, pin.layer, side))
                break
        else:
            raise DrawingError(f"pin {pin.name} of {drawing.name} cannot be reached: {above} is drawn "
                               f"and other {pin.layer} closes it in on every side")
    return access


def obstructions(drawing: Drawing) -> dict[str, list[db.Box]]:
    """The OBS rectangles of each LEF metal that the cell draws.

    Each layer's OBS is the outline less every pin's window and, for a pin
    reached from a side, its channel. Parts thinner than the least width are
    dropped, and then all metal that no pin covers is added back, so the OBS
    always covers it.
    """
    outline = check_drawing(drawing)
    others = {layer: other_metal(drawing, layer) for layer in LEF_METALS}
    free = {layer: db.Region() for layer in LEF_METALS}

    # Free each pin's window and channel
    for pin, access in zip(drawing.pins, pin_access(drawing)):
        free[pin.layer] += pin_window(drawing, pin, others[pin.layer])
        if access.side != "above":
            free[pin.layer] += db.Region(pin_channel(drawing, pin, access.side))
        elif LAYER_ABOVE[pin.layer] in LEF_METALS:
            free[LAYER_ABOVE[pin.layer]] += db.Region(window_above(drawing, pin))

    # Keep the rest on drawn layers
    kept = {}
    for layer in LEF_METALS:
        if drawing.region(layer).is_empty():
            continue
        half = drawing.rule(LEF_WIDTHS[layer]) // 2
        rest = (db.Region(outline) - free[layer]).sized(-half).sized(half) & db.Region(outline)
        kept[layer] = rectangles(rest + others[layer], f"{drawing.name} {layer}")
    return kept


def rectangles(region: db.Region, what: str) -> list[db.Box]:
    """Split a Manhattan region into rectangles, cut across or along, whichever gives fewer."""
    region = region.merged()
    modes = (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids)
    pieces = min((region.decompose_trapezoids(mode) for mode in modes), key=len)
    if any(piece.area() != piece.bbox().area() for piece in pieces):
        raise DrawingError(f"the OBS of {what} is not Manhattan")
    return sorted((piece.bbox() for piece in pieces), key=lambda shape: (shape.bottom, shape.left))


def write_lef(drawing: Drawing, ports: list[str]) -> str:
    """Write the LEF abstract of a drawn cell: size, pins and obstructions."""
    box = check_drawing(drawing)
    microns = drawing.kit.dbu

    def number(value: int) -> str:
        return f"{value * microns:.3f}"

    def rectangle(shape: db.Box) -> str:
        return f"        RECT {number(shape.left)} {number(shape.bottom)} {number(shape.right)} {number(shape.top)} ;"

    named = {pin.name: pin for pin in drawing.pins}
    missing = [port for port in ports if port not in named]
    if missing:
        raise DrawingError(f"cell {drawing.name} has no pin for ports {missing}")

    # Refuse a pin that is no port, since its metal would be under neither a PIN nor an OBS
    extra = [name for name in named if name not in ports]
    if extra:
        raise DrawingError(f"cell {drawing.name} has pins {extra} that are no ports")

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

    # Write the obstructions
    lines.append("  OBS")
    for layer, shapes in obstructions(drawing).items():
        lines.append(f"      LAYER {LEF_METALS[layer]} ;")
        lines += [rectangle(shape) for shape in shapes]
    lines += ["  END", f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
