"""Triode tile: triode units placed at their LEF pitch, the check that the units tile."""

from __future__ import annotations

from dataclasses import dataclass, field

from hingecells.cells.base import Cell, CellError, count, flag, variant_name
from hingecells.cells.guard_ring import RING_SIDE_MAX, check_ring, draw_ring, ring_width, tiling_margin
from hingecells.cells.triode_unit import TriodeUnit, bare_margin, diffusion
from hingecells.layout import Box, Drawing

SIDE_MAX = 8


@dataclass(frozen=True)
class TriodeTile(Cell):
    """Columns by rows of one triode unit, abutted at the unit's LEF size.

    With mirror set, every second column is flipped left to right and every
    second row upside down, as a common-centroid array places them. Ringed
    units keep their own rings, which met1 joins across each gap into the one
    port b. Bare units get one p+ or n+ ring around the whole tile, which is b.
    Each unit k, counted along rows from the lower left, has ports dk, gk, sk.
    """

    unit: TriodeUnit = field(default_factory=TriodeUnit)
    columns: int = 2
    rows: int = 2
    mirror: bool = False
    variant: str = ""

    def __post_init__(self) -> None:
        if not isinstance(self.unit, TriodeUnit):
            raise CellError(f"triode_tile: unit must be a TriodeUnit, not {type(self.unit).__name__}")
        self.settle("mirror", flag("triode_tile", "mirror", self.mirror))
        variant_name("triode_tile", self.variant)
        self.settle("columns", count(self.name, "columns", self.columns, 1, SIDE_MAX))
        self.settle("rows", count(self.name, "rows", self.rows, 1, SIDE_MAX))
        self.check_outline()

    def check_outline(self) -> None:
        """Refuse a tile over the longest ring side, or bare units out of their ring's latch-up reach."""
        drawing = Drawing(self.kit, self.name)
        unit = self.unit.draw()
        box = unit.cell.bbox()
        pitch_x, pitch_y = box.width(), box.height()
        longest = max(self.columns * pitch_x, self.rows * pitch_y)
        if longest > drawing.nm(RING_SIDE_MAX):
            raise CellError(f"{self.name}: {self.columns} by {self.rows} units of {self.unit.name} "
                            f"(w={self.unit.w} l={self.unit.l} fingers={self.unit.fingers}) span "
                            f"{longest / 1000:.3f} um, over the generator's maximum of {RING_SIDE_MAX:g} um")
        if self.unit.ring:
            return
        kind = "p" if self.unit.device == "nfet" else "n"
        inner = self.ring_inner(drawing, pitch_x, pitch_y)
        diff = diffusion(self.unit)
        boxes = [Box(diff.left + column * pitch_x, diff.bottom + row * pitch_y,
                     diff.right + column * pitch_x, diff.top + row * pitch_y)
                 for column in range(self.columns) for row in range(self.rows)]
        check_ring(self.name, drawing, kind, inner, boxes)

    def ring_inner(self, drawing: Drawing, pitch_x: int, pitch_y: int) -> Box:
        """The inner box of the ring around bare units, kept from their content as the ringed unit keeps it."""
        units = Box(0, 0, self.columns * pitch_x, self.rows * pitch_y)
        clearance = max(drawing.rule("li.3"), drawing.rule("difftap.3"))
        return units.grown(max(clearance - bare_margin(drawing, self.unit.device), drawing.rule("psd.5a")))

    @property
    def name(self) -> str:
        base = "triode_tile" + ("_p" if self.unit.device == "pfet" else "")
        base += "" if self.unit.ring else "_bare"
        base += "_mirrored" if self.mirror else ""
        return variant_name(base, self.variant)

    @property
    def units(self) -> int:
        return self.columns * self.rows

    @property
    def ports(self) -> list[str]:
        names = []
        for index in range(self.units):
            names += [f"d{index}", f"g{index}", f"s{index}"]
        return names + ["b"]

    def spice(self) -> str:
        unit = self.unit.sized()
        lines = [f"* {self.name}: {self.columns} by {self.rows} {unit.name} at the unit's LEF pitch"
                 + (", every second column and row mirrored" if self.mirror else ""),
                 unit.spice().rstrip("\n"),
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for index in range(self.units):
            lines.append(f"X{index} d{index} g{index} s{index} b {unit.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self) -> Drawing:
        drawing = Drawing(self.kit, self.name)
        unit = self.unit.sized().draw()
        box = unit.cell.bbox()
        pitch_x, pitch_y = box.width(), box.height()

        # Place the units at their LEF pitch and name their pins
        for row in range(self.rows):
            for column in range(self.columns):
                index = row * self.columns + column
                flip_x = self.mirror and column % 2 == 1
                flip_y = self.mirror and row % 2 == 1
                for pin in drawing.place(unit, column * pitch_x, row * pitch_y, flip_x, flip_y):
                    if pin.name in ("d", "g", "s"):
                        drawing.pin(f"{pin.name}{index}", pin.layer, pin.box)

        kind = "p" if self.unit.device == "nfet" else "n"
        if self.unit.ring:
            self._join_rings(drawing, kind, pitch_x, pitch_y)
        else:
            self._enclose(drawing, kind, pitch_x, pitch_y)
        drawing.normalise()
        return drawing

    def _join_rings(self, drawing: Drawing, kind: str, pitch_x: int, pitch_y: int) -> None:
        """Fill the met1 gap between neighbouring rings, and pin b on the first unit's ring."""
        margin = tiling_margin(drawing, kind)
        for row in range(self.rows):
            for column in range(self.columns):
                left, bottom = column * pitch_x, row * pitch_y
                if column + 1 < self.columns:
                    drawing.box("met1", Box(left + pitch_x - margin, bottom + margin,
                                            left + pitch_x + margin, bottom + pitch_y - margin))
                if row + 1 < self.rows:
                    drawing.box("met1", Box(left + margin, bottom + pitch_y - margin,
                                            left + pitch_x - margin, bottom + pitch_y + margin))

                # Close the corner where four rings meet, which would else leave a met1 hole under m1.7
                if column + 1 < self.columns and row + 1 < self.rows:
                    drawing.box("met1", Box(left + pitch_x - margin, bottom + pitch_y - margin,
                                            left + pitch_x + margin, bottom + pitch_y + margin))
        drawing.pin("b", "met1", Box(margin, margin, pitch_x - margin, margin + ring_width(drawing)))

    def _enclose(self, drawing: Drawing, kind: str, pitch_x: int, pitch_y: int) -> None:
        """Draw one ring around bare units."""
        draw_ring(drawing, kind, self.ring_inner(drawing, pitch_x, pitch_y), "b")
