"""Resistor string: res_xhigh_po segments in series with taps and dummy ends."""

from __future__ import annotations

from dataclasses import dataclass

from hingecells.cells.base import Cell, CellError, count, length, number, size, variant_name
from hingecells.cells.guard_ring import draw_ring
from hingecells.layout import Box, Drawing

LENGTH_MAX = 1000.0
SEGMENTS_MAX = 64


@dataclass(frozen=True)
class ResString(Cell):
    """Vertical segments joined head to head in a serpentine, one dummy at each end."""

    w: float = 1.41
    l: float = 212.0
    segments: int = 8
    variant: str = ""

    def __post_init__(self) -> None:
        kit = self.kit
        variant_name("res_string", self.variant)
        w = number(self.name, "w", self.w)
        matches = [width for width in kit.resistor_widths if abs(w - width) < 1e-9]
        if not matches:
            allowed = ", ".join(f"{width}" for width in kit.resistor_widths)
            raise CellError(f"{self.name}: w = {w} um is not a res_xhigh_po width ({allowed})")
        self.settle("w", matches[0])

        # Keep the body that Magic sees, the marker less its overlap of both heads, at its least width
        shortest = max(kit.rule("res.l_min"), kit.rule("xhrpoly.1a") + 2 * kit.rule("xpc.surround"))
        self.settle("l", length(self.name, "l", self.l, kit, round(shortest, 6), LENGTH_MAX))
        self.settle("segments", count(self.name, "segments", self.segments, 2, SEGMENTS_MAX))

    @property
    def name(self) -> str:
        return variant_name("res_string", self.variant)

    @property
    def taps(self) -> list[str]:
        return [f"t{index}" for index in range(1, self.segments)]

    @property
    def ports(self) -> list[str]:
        return ["a", "b", *self.taps, "sub"]

    @property
    def model(self) -> str:
        return f"{self.kit.devices['res_xhigh_po']}_{size(self.w).replace('.', 'p').rjust(4, '0')}"

    def nodes(self) -> list[str]:
        return ["a", *self.taps, "b"]

    def spice(self) -> str:
        nodes = self.nodes()
        lines = [f"* {self.name}: {self.segments} segments of res_xhigh_po w={size(self.w)} l={size(self.l)} "
                 f"with a dummy at each end",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for index in range(self.segments):
            lines.append(f"XR{index + 1} {nodes[index]} {nodes[index + 1]} sub {self.model} l={size(self.l)}")
        for index in (0, 1):
            lines.append(f"XD{index + 1} sub sub sub {self.model} l={size(self.l)}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self) -> Drawing:
        drawing = Drawing(self.kit, self.name)
        rule = drawing.rule
        width = drawing.nm(self.w)
        body = drawing.nm(self.l)
        slot_length = rule("licon.1c")
        surround = rule("xpc.surround")
        head = slot_length + surround
        gap = max(rule("poly.2"), rule("li.3"), rule("m1.2"))
        pitch = width + gap

        # Draw each segment: dummy, active segments, dummy
        bottom_heads = []
        top_heads = []
        for index in range(self.segments + 2):
            left = index * pitch
            drawing.box("poly", Box(left, -head, left + width, body + head))
            drawing.box("poly_res", Box(left, 0, left + width, body))
            bottom_heads.append(self._head(drawing, left, -head, 0, slot_top=0))
            top_heads.append(self._head(drawing, left, body, body + head, slot_top=body + slot_length))

        # Cover the segments with the resistor implant, npc and p+ implant
        poly = Box(0, -head, (self.segments + 2) * pitch - gap, body + head)
        drawing.box("urpm", poly.grown(rule("urpm.grow")))
        drawing.box("npc", poly.grown(rule("rnpc.grow")))

        # Join the active segments in a serpentine and label the taps
        nodes = self.nodes()
        for junction in range(1, self.segments):
            heads = top_heads if junction % 2 == 1 else bottom_heads
            left_head = heads[junction]
            right_head = heads[junction + 1]
            bridge = Box(left_head.left, left_head.bottom, right_head.right, left_head.top)
            drawing.box("met1", bridge)
            drawing.pin(nodes[junction], "met2", drawing.via_pad(bridge.center_x, bridge.center_y))

        # Bring the ends up to met2 as the taps, since the ring's met1 closes them in
        end_heads = top_heads if self.segments % 2 == 1 else bottom_heads
        for node, head in (("a", bottom_heads[1]), ("b", end_heads[self.segments])):
            drawing.pin(node, "met2", drawing.via_pad(head.center_x, head.center_y))

        # Enclose the string in its ring and tie the dummies to it
        content = poly.grown(rule("urpm.grow"))
        inner = content.grown(rule("poly.9"))
        outer = draw_ring(drawing, "p", inner, "sub")
        drawing.box("psdm", outer.grown(rule("psd.5a")))
        for head in (bottom_heads[0], top_heads[0]):
            drawing.box("met1", Box(inner.left, head.bottom, head.right, head.top))
        for head in (bottom_heads[-1], top_heads[-1]):
            drawing.box("met1", Box(head.left, head.bottom, inner.right, head.top))
        drawing.normalise()
        return drawing

    def _head(self, drawing: Drawing, left: int, bottom: int, top: int, slot_top: int) -> Box:
        """Draw one resistor head: contact slots, li and met1 with its mcons."""
        rule = drawing.rule
        width = drawing.nm(self.w)
        slot_width = rule("licon.1b")
        slot_length = rule("licon.1c")
        surround = rule("xpc.surround")
        slot_space = 2 * rule("li.5") + slot_width
        slots = (width - 2 * surround + slot_space) // (slot_width + slot_space)
        start = left + drawing.snap_down((width - slots * slot_width - (slots - 1) * slot_space) // 2)
        for slot in range(slots):
            x = start + slot * (slot_width + slot_space)
            drawing.box("licon", Box(x, slot_top - slot_length, x + slot_width, slot_top))
        head = Box(left, bottom, left + width, top)
        drawing.box("li1", head)
        drawing.cuts("mcon", head, rule("ct.1"), rule("ct.2"))
        drawing.box("met1", head)
        return head
