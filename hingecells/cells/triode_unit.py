"""Triode unit: one MOS drawn for triode use, in its own guard ring or bare for an array."""

from __future__ import annotations

from dataclasses import dataclass, replace

from hingecells.cells.base import Cell, choice, count, flag, length, size, variant_name
from hingecells.cells.guard_ring import draw_ring, tiling_margin
from hingecells.layout import Box, Drawing

DEVICES = ("nfet", "pfet")

# A unit 20 um wide keeps its diffusion within LU.2 and LU.3 of its own ring, 20 um is the longest gate
# that the plan draws, and 32 fingers are the half of the largest matched pair
WIDTH_MAX = 20.0
LENGTH_MAX = 20.0
FINGERS_MAX = 32


@dataclass(frozen=True)
class TriodeUnit(Cell):
    """An nfet_01v8 or pfet_01v8 with gates along x, sources and drains in columns.

    With ring set, the unit sits in its own guard ring, which is its body tie
    and its port b. Without it, the unit is bare and its body is tied by the
    ring that encloses the array it is placed in. Either form tiles at its LEF
    pitch, also mirrored, because every shape keeps half a spacing from the
    cell's edge and the implants and wells reach the edge.
    """

    device: str = "nfet"
    w: float = 0.5
    l: float = 14.0
    fingers: int = 1
    ring: bool = True
    variant: str = ""

    def __post_init__(self) -> None:
        kit = self.kit
        self.settle("device", choice("triode_unit", "device", self.device, DEVICES))
        self.settle("ring", flag("triode_unit", "ring", self.ring))
        variant_name("triode_unit", self.variant)
        self.settle("w", length(self.name, "w", self.w, kit, kit.rule(f"{self.device}.w_min"), WIDTH_MAX))
        self.settle("l", length(self.name, "l", self.l, kit, kit.rule(f"{self.device}.l_min"), LENGTH_MAX))
        self.settle("fingers", count(self.name, "fingers", self.fingers, 1, FINGERS_MAX))

    @property
    def name(self) -> str:
        base = "triode_unit" if self.device == "nfet" else "triode_unit_p"
        return variant_name(base if self.ring else f"{base}_bare", self.variant)

    def sized(self) -> "TriodeUnit":
        """This unit named by its size, as a subcell of a tile or array, so that two sizes never share a name."""
        return replace(self, variant=f"w{token(self.w)}_l{token(self.l)}_f{self.fingers}")

    @property
    def ports(self) -> list[str]:
        return ["d", "g", "s", "b"] if self.ring else ["d", "g", "s"]

    @property
    def terminals(self) -> list[str]:
        return ["d", "g", "s", "b"]

    def spice(self) -> str:
        model = self.kit.devices[self.device]
        body = "body tied by its guard ring" if self.ring else "no ring, body tied by the ring around its array"
        lines = [f"* {self.name}: {self.device}_01v8 w={size(self.w)} l={size(self.l)} "
                 f"in {self.fingers} finger(s), {body}",
                 f".subckt {self.name} {' '.join(self.terminals)}"]
        for finger in range(self.fingers):
            lines.append(f"XM{finger + 1} d g s b {model} w={size(self.w)} l={size(self.l)}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self) -> Drawing:
        drawing = Drawing(self.kit, self.name)
        rule = drawing.rule
        width = drawing.nm(self.w)
        gate = drawing.nm(self.l)
        contact = rule("licon.1")
        to_gate = rule("licon.11")
        outer_column = max(rule("poly.7"), to_gate + contact + rule("licon.5c"))
        inner_column = 2 * to_gate + contact
        metal_side = rule("m1.5")
        metal_end = rule("m1.4")
        metal_width = contact + 2 * metal_side
        bus = metal_width

        # Lay out columns and gates along x
        columns = []
        gates = []
        x = 0
        for index in range(self.fingers + 1):
            span = outer_column if index in (0, self.fingers) else inner_column
            if index == 0:
                contact_left = outer_column - to_gate - contact
            else:
                contact_left = x + to_gate
            columns.append(contact_left)
            x += span
            if index < self.fingers:
                gates.append(Box(x, 0, x + gate, width))
                x += gate
        diff = Box(0, 0, x, width)
        drawing.box("diff", diff)
        implant = "nsdm" if self.device == "nfet" else "psdm"

        # Draw source and drain contacts, li and met1 columns
        strips = []
        for contact_left in columns:
            area = Box(contact_left, rule("licon.5c"), contact_left + contact, width - rule("licon.5c"))
            cuts = drawing.cuts("licon", area, contact, rule("licon.2"))
            low = min(cut.bottom for cut in cuts)
            high = max(cut.top for cut in cuts)
            drawing.box("li1", Box(contact_left, low - rule("li.5"), contact_left + contact, high + rule("li.5")))
            mcons = drawing.cuts("mcon", Box(contact_left, low, contact_left + contact, high),
                                 rule("ct.1"), rule("ct.2"))
            mcon_low = min(cut.bottom for cut in mcons)
            mcon_high = max(cut.top for cut in mcons)
            strips.append(Box(contact_left - metal_side, mcon_low - metal_end,
                              contact_left + contact + metal_side, mcon_high + metal_end))

        # Draw gates with their end caps and the gate contact bar above
        to_diffusion = rule("licon.14") if self.device == "nfet" else max(rule("licon.14"), rule("licon.9"))
        bar_bottom = width + to_diffusion - rule("licon.8")
        cut_bottom = width + to_diffusion
        cut_top = cut_bottom + contact
        bar_top = cut_top + rule("licon.8")
        bar_left = columns[0] - rule("licon.8a")
        bar_right = gates[-1].right
        for gate_box in gates:
            drawing.box("poly", Box(gate_box.left, -rule("poly.8"), gate_box.right, bar_bottom))
        drawing.box("poly", Box(bar_left, bar_bottom, bar_right, bar_top))
        gate_cuts = drawing.cuts("licon", Box(bar_left + rule("licon.8a"), cut_bottom,
                                              bar_right - rule("licon.8a"), cut_top),
                                 contact, rule("licon.2"))
        cut_left = min(cut.left for cut in gate_cuts)
        cut_right = max(cut.right for cut in gate_cuts)
        drawing.box("npc", Box(cut_left, cut_bottom, cut_right, cut_top).grown(rule("npc.grow")))
        drawing.box("li1", Box(min(bar_left, cut_left - rule("li.5")), cut_bottom,
                               max(bar_right, cut_right + rule("li.5")), cut_top))

        # Tie the gate to a met1 pad above the first source column
        gate_mcon = Box(columns[0], cut_bottom, columns[0] + rule("ct.1"), cut_top)
        drawing.box("mcon", gate_mcon)
        drain_bus_bottom = cut_top + metal_end + rule("m1.2")
        drain_bus_top = drain_bus_bottom + bus
        gate_pad = Box(gate_mcon.left - metal_side, gate_mcon.bottom - metal_end,
                       gate_mcon.right + metal_side, drain_bus_top)
        drawing.box("met1", gate_pad)

        # Join sources below and drains above
        source_bus_top = -rule("poly.8") - rule("m1.2")
        source_bus = Box(strips[0].left, source_bus_top - bus, strips[-1 if self.fingers % 2 == 0 else -2].right,
                         source_bus_top)
        drain_bus = Box(strips[1].left, drain_bus_bottom,
                        strips[-1 if self.fingers % 2 == 1 else -2].right, drain_bus_top)
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                drawing.box("met1", Box(strip.left, source_bus.bottom, strip.right, strip.top))
            else:
                drawing.box("met1", Box(strip.left, strip.bottom, strip.right, drain_bus.top))
        drawing.box("met1", source_bus)
        drawing.box("met1", drain_bus)

        # Bring s, d and g up to met2 pads, since a ring's met1 closes them in
        reach = rule("via.1a") // 2 + max(rule("m2.5"), rule("via.5a"))
        drawing.pin("s", "met2", drawing.via_pad(strips[0].center_x, source_bus.bottom + reach))
        drawing.pin("d", "met2", drawing.via_pad(strips[1].center_x, drain_bus.top - reach))
        drawing.pin("g", "met2", drawing.via_pad(gate_pad.center_x, gate_pad.top - reach))

        # Enclose the device in its guard ring, or bound the bare unit for its array
        content = drawing.bbox(["diff", "poly", "li1", "met1", "met2", "npc"])
        kind = "p" if self.device == "nfet" else "n"
        if self.ring:
            drawing.box(implant, diff.grown(rule("psd.5a")))
            clearance = max(rule("li.3"), rule("difftap.3"))
            draw_ring(drawing, kind, content.grown(clearance), "b", margin=tiling_margin(drawing, kind))
        else:
            edge = content.grown(bare_margin(drawing, self.device))
            drawing.box(implant, edge)
            if self.device == "pfet":
                drawing.box("nwell", edge)
        drawing.normalise()
        return drawing


def token(value: float) -> str:
    """Write a size for a cell name, with p for the decimal point."""
    return size(value).replace(".", "p")


def diffusion(unit: TriodeUnit) -> Box:
    """The diffusion of a drawn unit, in the unit's own frame."""
    drawing = unit.draw()
    found = drawing.region("diff").bbox()
    return Box(found.left, found.bottom, found.right, found.top)


def bare_margin(drawing: Drawing, device: str) -> int:
    """Space from a bare unit's content to its edge: half the widest spacing, and the n-well's enclosure."""
    rule = drawing.rule
    half_space = max(rule("difftap.3"), rule("poly.2"), rule("li.3"), rule("m1.2"), rule("m2.2"), rule("npc.2")) / 2
    margin = -(-int(half_space) // drawing.grid) * drawing.grid
    if device == "pfet":
        margin = max(margin, rule("difftap.8"))
    return margin
