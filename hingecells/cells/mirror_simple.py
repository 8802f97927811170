"""Simple mirror: a 1:N current mirror of interleaved units with dummies, in one guard ring."""

from __future__ import annotations

from dataclasses import dataclass

from hingecells.cells.base import Cell, choice, count, length, size, variant_name
from hingecells.cells.rows import Row, Slot, check_rows, draw_rows, instance_lines, spice_lines
from hingecells.cells.triode_unit import TriodeUnit
from hingecells.layout import Drawing

DEVICES = ("nfet", "pfet")
WIDTH_MAX = 10.0
LENGTH_MIN = 0.5
LENGTH_MAX = 20.0
RATIO_MAX = 8


@dataclass(frozen=True)
class MirrorSimple(Cell):
    """A reference device of two units and a copy of 2 N units, interleaved symmetrically in one row.

    w and l are the sizes of one unit, so the reference is 2 w / l and the
    copy 2 N w / l. The reference's drain and every gate are in, the copy's
    drain is out, both sources are s, and the ring is the body b: p+ in the
    substrate for nfet, n+ in an n-well for pfet.
    """

    device: str = "nfet"
    w: float = 2.5
    l: float = 16.0
    ratio: int = 1
    variant: str = ""

    def __post_init__(self) -> None:
        kit = self.kit
        self.settle("device", choice("mirror_simple", "device", self.device, DEVICES))
        variant_name("mirror_simple", self.variant)
        self.settle("w", length(self.name, "w", self.w, kit, kit.rule(f"{self.device}.w_min"), WIDTH_MAX))
        self.settle("l", length(self.name, "l", self.l, kit, LENGTH_MIN, LENGTH_MAX))
        self.settle("ratio", count(self.name, "ratio", self.ratio, 1, RATIO_MAX))
        check_rows(self.name, self.rows())

    @property
    def name(self) -> str:
        return variant_name("mirror_simple" if self.device == "nfet" else "mirror_simple_p", self.variant)

    @property
    def ports(self) -> list[str]:
        return ["in", "out", "s", "b"]

    def sequence(self) -> list[str]:
        """The order of reference (r) and copy (c) units along the row, symmetric about its centre."""
        half = ["c"] * self.ratio
        half.insert(self.ratio // 2, "r")
        return half + half[::-1]

    def rows(self) -> tuple[Row, ...]:
        unit = TriodeUnit(device=self.device, w=self.w, l=self.l, fingers=1, ring=False,
                          variant=f"w{size(self.w).replace('.', 'p')}_l{size(self.l).replace('.', 'p')}_f1")
        slots = []
        counts = {"r": 0, "c": 0}
        for kind in self.sequence():
            counts[kind] += 1
            name = f"MREF{counts[kind]}" if kind == "r" else f"MCOPY{counts[kind]}"
            slots.append(Slot(name, unit, "in" if kind == "r" else "out", "in", "s"))
        return (Row(self.device, "b", tuple(slots)),)

    def spice(self) -> str:
        rows = self.rows()
        lines = [f"* {self.name}: 1:{self.ratio} {self.device}_01v8 mirror of units w={size(self.w)} l={size(self.l)}, "
                 f"reference of 2 units and copy of {2 * self.ratio}, order {' '.join(self.sequence())}, "
                 f"dummies on every side tied to b",
                 *spice_lines(rows),
                 f".subckt {self.name} {' '.join(self.ports)}",
                 *instance_lines(rows),
                 f".ends {self.name}"]
        return "\n".join(lines) + "\n"

    def draw(self) -> Drawing:
        drawing = Drawing(self.kit, self.name)
        draw_rows(drawing, self.name, self.rows(), self.ports)
        return drawing
