"""Guard ring: a closed tap ring tied to one port."""

from __future__ import annotations

import math
from dataclasses import dataclass

from hingecells.cells.base import Cell, CellError, choice, length, variant_name
from hingecells.layout import Box, Drawing

KINDS = ("p", "n")

# The n-well of a larger n+ ring fails Magic's nwell.4, which looks for a tap in each 314.56 um tile of a well
SIDE_MAX = 300.0

# KLayout's li.5 check takes time that grows with the square of the contacts in one li ring, so a tile or
# array whose ring is longer than this is refused; a 10 mm ring held the deck for 18 minutes
RING_SIDE_MAX = 1000.0


def ring_width(drawing: Drawing) -> int:
    """Tap, li and met1 ring width: one contact with its enclosure on both sides."""
    return max(drawing.rule("licon.1") + 2 * drawing.rule("licon.5c"),
               drawing.rule("ct.1") + 2 * drawing.rule("m1.5"))


def tiling_margin(drawing: Drawing, kind: str) -> int:
    """Space kept beyond a ring's tap, so that two cells at their LEF pitch keep difftap.3 between rings.

    The ring's implant, and the n-well of an n+ ring, are drawn out to this
    margin, so that neighbours' implants and wells abut and merge.
    """
    half_space = drawing.rule("difftap.3") / 2
    margin = max(math.ceil(half_space / drawing.grid) * drawing.grid, drawing.rule("psd.5a"))
    if kind == "n":
        margin = max(margin, drawing.rule("difftap.10"))
    return margin


def tap_reach(inner: Box, diffusions: list[Box], inset: int) -> int:
    """The farthest that a point of any diffusion lies from the nearest tap contact of a ring, in nm.

    The contacts run along the ring's tap, inset from its inner edge. The
    farthest point of a box from a rectangular ring is the point of the box
    nearest the ring's centre lines, taken along each axis on its own.
    """
    farthest = 0
    middle_x = (inner.left + inner.right) / 2
    middle_y = (inner.bottom + inner.top) / 2
    for box in diffusions:
        x = min(max(middle_x, box.left), box.right)
        y = min(max(middle_y, box.bottom), box.top)
        across = min(x - inner.left, inner.right - x)
        along = min(y - inner.bottom, inner.top - y)
        farthest = max(farthest, int(math.ceil(min(across, along))) + inset)
    return farthest


def check_ring(cell: str, drawing: Drawing, kind: str, inner: Box, diffusions: list[Box]) -> None:
    """Refuse a ring that leaves a diffusion out of its contacts' latch-up reach, or that is too long."""
    rule = "lu.2" if kind == "p" else "lu.3"
    inset = (ring_width(drawing) - drawing.rule("licon.1")) // 2
    reach = tap_reach(inner, diffusions, inset)
    if reach > drawing.rule(rule):
        raise CellError(f"{cell}: a diffusion lies {reach / 1000:.3f} um from the ring's contacts, past the "
                        f"{drawing.kit.rule(rule)} um of {rule.upper()}; use fewer rows or a narrower unit")
    longest = max(inner.width, inner.height)
    if longest > drawing.nm(RING_SIDE_MAX):
        raise CellError(f"{cell}: its ring would be {longest / 1000:.3f} um long, over the generator's maximum of "
                        f"{RING_SIDE_MAX:g} um; use fewer columns or a shorter unit")


def draw_ring(drawing: Drawing, kind: str, inner: Box, net: str, pin: bool = True,
              margin: int | None = None) -> Box:
    """Draw a closed ring whose tap starts at the inner box; return its outer box.

    With a margin, the implant and the n-well reach that far beyond the tap,
    which is the cell's edge for tiling. Without one, they keep the least
    enclosure of the tap.
    """
    width = ring_width(drawing)
    outer = inner.grown(width)
    sides = [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
        Box(inner.right, inner.bottom, outer.right, inner.top),
    ]

    # Draw tap, li and met1 rings
    for layer in ("tap", "li1", "met1"):
        for side in sides:
            drawing.box(layer, side)

    # Draw the implant ring, and the n-well for an n+ ring
    implant = "psdm" if kind == "p" else "nsdm"
    enclosure = drawing.rule("psd.5a")
    implant_outer = outer.grown(enclosure if margin is None else margin)
    implant_inner = inner.grown(-enclosure)
    for side in (
        Box(implant_outer.left, implant_outer.bottom, implant_outer.right, implant_inner.bottom),
        Box(implant_outer.left, implant_inner.top, implant_outer.right, implant_outer.top),
        Box(implant_outer.left, implant_inner.bottom, implant_inner.left, implant_inner.top),
        Box(implant_inner.right, implant_inner.bottom, implant_outer.right, implant_inner.top),
    ):
        drawing.box(implant, side)
    if kind == "n":
        drawing.box("nwell", outer.grown(drawing.rule("difftap.10") if margin is None else margin))

    # Place contacts along each side, kept clear of the corners
    for cut, size, space in (("licon", "licon.1", "licon.2"), ("mcon", "ct.1", "ct.2")):
        size_nm = drawing.rule(size)
        space_nm = drawing.rule(space)
        margin = (width - size_nm) // 2
        keep = space_nm
        for side in sides[:2]:
            drawing.cuts(cut, Box(inner.left + keep, side.bottom + margin,
                                  inner.right - keep, side.top - margin), size_nm, space_nm)
        for side in sides[2:]:
            drawing.cuts(cut, Box(side.left + margin, inner.bottom + keep,
                                  side.right - margin, inner.top - keep), size_nm, space_nm)

    if pin:
        drawing.pin(net, "met1", sides[0])
    return outer


@dataclass(frozen=True)
class GuardRing(Cell):
    """A p+ ring in the substrate or an n+ ring in an n-well around an empty box."""

    kind: str = "p"
    width: float = 4.0
    height: float = 4.0
    variant: str = ""

    def __post_init__(self) -> None:
        kit = self.kit
        self.settle("kind", choice("guard_ring", "kind", self.kind, KINDS))
        variant_name("guard_ring", self.variant)
        smallest = 2 * kit.rule("ct.2") + kit.rule("ct.1")
        self.settle("width", length(self.name, "width", self.width, kit, smallest, SIDE_MAX))
        self.settle("height", length(self.name, "height", self.height, kit, smallest, SIDE_MAX))

        # Refuse a box whose implant hole would be narrower than the implant's own spacing
        implant = "psdm.1" if self.kind == "p" else "nsdm.1"
        hole = kit.rule(implant) + 2 * kit.rule("psd.5a")
        for field in ("width", "height"):
            if getattr(self, field) < hole - 1e-9:
                raise CellError(f"{self.name}: {field} = {getattr(self, field)} um leaves the implant ring a hole "
                                f"narrower than {implant} ({kit.rule(implant)} um); take at least {round(hole, 3)} um")

    @property
    def name(self) -> str:
        return variant_name("guard_ring" if self.kind == "p" else "guard_ring_n", self.variant)

    @property
    def ports(self) -> list[str]:
        return ["ring"]

    def spice(self) -> str:
        kind = "p+ ring in the substrate" if self.kind == "p" else "n+ ring in an n-well"
        return (f"* {self.name}: {kind} around a {self.width} by {self.height} um box\n"
                f".subckt {self.name} ring\n"
                f".ends {self.name}\n")

    def draw(self) -> Drawing:
        drawing = Drawing(self.kit, self.name)
        inner = Box(0, 0, drawing.nm(self.width), drawing.nm(self.height))
        draw_ring(drawing, self.kind, inner, "ring")
        drawing.normalise()
        return drawing


__all__ = ["GuardRing", "draw_ring", "ring_width", "CellError"]
