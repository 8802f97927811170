"""Matched pair: two devices as a cross-coupled common-centroid quad with dummies, in one guard ring."""

from __future__ import annotations

from dataclasses import dataclass

from hingecells.cells.base import Cell, CellError, choice, count, length, size, variant_name
from hingecells.cells.guard_ring import draw_ring, ring_width
from hingecells.cells.triode_unit import TriodeUnit, bare_margin
from hingecells.layout import Box, Drawing

DEVICES = ("pfet", "nfet")

# Wider fingers leave the diffusion along the quad's centre line more than 15 um from
# the ring, which Magic's latch-up rules LU.2 and LU.3 refuse (they fire at 12.5 um)
WIDTH_MAX = 11.0
LENGTH_MIN = 2.0

# The longest gate and the most fingers that the plan's pairs need with room to spare: 64 fingers of 11/20
# are 704/20 a device in a quad about 1.4 mm long, whose drc takes about 25 s
LENGTH_MAX = 20.0
FINGERS_MAX = 64

# Quad of units, rows from the bottom and columns from the left: M1 halves are "1",
# M2 halves "2", and every other place holds a dummy
PLACES = (
    ("corner", "row", "row", "corner"),
    ("column", "2", "1", "column"),
    ("column", "1", "2", "column"),
    ("corner", "row", "row", "corner"),
)


def size_token(value: float) -> str:
    """Write a size for a cell name, with p for the decimal point."""
    return size(value).replace(".", "p")


@dataclass(frozen=True)
class MatchedPair(Cell):
    """Two equal nfet_01v8 or pfet_01v8, M1 (d1, g1, s) and M2 (d2, g2, s), with a common source.

    w is the width of one finger and fingers the number of fingers of each
    device, so a device is w * fingers wide. Each device is split into two
    halves of fingers / 2, placed M1 M2 over M2 M1 with the lower row turned
    by 180 degrees, so that each device's halves are point images about the
    quad's centre. A row of narrow dummies above and below and a column of
    one-finger dummies left and right keep every half away from the ring. The
    ring is the body b: p+ in the substrate for nfet, n+ in an n-well for pfet.

    d1, d2, g1, g2 and s run on met3 tracks over the quad, which are their
    pins; b is pinned on the ring's met1.
    """

    device: str = "pfet"
    w: float = 10.0
    l: float = 8.0
    fingers: int = 40
    variant: str = ""

    def __post_init__(self) -> None:
        kit = self.kit
        self.settle("device", choice("matched_pair", "device", self.device, DEVICES))
        variant_name("matched_pair", self.variant)
        self.settle("w", length(self.name, "w", self.w, kit, kit.rule(f"{self.device}.w_min"), WIDTH_MAX))
        self.settle("l", length(self.name, "l", self.l, kit, kit.rule(f"{self.device}.l_min"), LENGTH_MAX))
        self.settle("fingers", count(self.name, "fingers", self.fingers, 2, FINGERS_MAX))

        # Refuse a gate too short for the routing lanes beside each half's gate pad
        if self.l < LENGTH_MIN - 1e-9:
            raise CellError(f"{self.name}: l = {self.l} um is under the generator's minimum of {LENGTH_MIN} um, "
                            f"the shortest that leaves room for four routing lanes between a half's gate and drain pads")
        if self.fingers % 2:
            raise CellError(f"{self.name}: fingers = {self.fingers} is odd; each device is split into two equal halves")

    @property
    def name(self) -> str:
        return variant_name("matched_pair" if self.device == "pfet" else "matched_pair_n", self.variant)

    @property
    def ports(self) -> list[str]:
        return ["d1", "d2", "g1", "g2", "s", "b"]

    def unit(self, width: float, fingers: int) -> TriodeUnit:
        """A bare unit of this pair's gate length, named by its size so that other libraries cannot clash with it."""
        variant = f"w{size_token(width)}_l{size_token(self.l)}_f{fingers}"
        return TriodeUnit(device=self.device, w=width, l=self.l, fingers=fingers, ring=False, variant=variant)

    def units(self) -> dict[str, TriodeUnit]:
        """The four units of the quad: a half, a dummy of the rows, a dummy of the columns and a corner dummy."""
        half = self.fingers // 2
        narrow = self.kit.rule(f"{self.device}.w_min")
        return {
            "half": self.unit(self.w, half),
            "row": self.unit(narrow, half),
            "column": self.unit(self.w, 1),
            "corner": self.unit(narrow, 1),
        }

    def spice(self) -> str:
        units = self.units()
        ring = "a p+ ring at vss" if self.device == "nfet" else "an n+ ring in an n-well"
        lines = [f"* {self.name}: two {self.device}_01v8 of {self.fingers} fingers of w={size(self.w)} "
                 f"l={size(self.l)}, split into halves on a common-centroid quad with dummies on all four sides, "
                 f"in {ring} that is b"]
        written = set()
        for unit in units.values():
            if unit.name not in written:
                lines.append(unit.spice().rstrip("\n"))
                written.add(unit.name)

        half = units["half"].name
        lines += [
            f".subckt {self.name} {' '.join(self.ports)}",
            "* M1 halves, upper left and lower right",
            f"XM1A d1 g1 s b {half}",
            f"XM1B d1 g1 s b {half}",
            "* M2 halves, upper right and lower left",
            f"XM2A d2 g2 s b {half}",
            f"XM2B d2 g2 s b {half}",
            "* Dummies by row and column from the lower left, every terminal on b",
        ]
        for row, places in enumerate(PLACES):
            for column, place in enumerate(places):
                if place in units:
                    lines.append(f"XD{row}{column} b b b b {units[place].name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self) -> Drawing:
        drawing = Drawing(self.kit, self.name)
        rule = drawing.rule
        drawn = {key: unit.draw() for key, unit in self.units().items()}

        # Size the columns and rows from the units' LEF boxes
        corner = drawn["corner"].cell.bbox()
        half = drawn["half"].cell.bbox()
        widths = [corner.width(), half.width(), half.width(), corner.width()]
        heights = [corner.height(), half.height(), half.height(), corner.height()]
        lefts = [sum(widths[:index]) for index in range(4)]
        bottoms = [sum(heights[:index]) for index in range(4)]

        # Place the units, the right half flipped left to right and the lower half upside down
        pads = {}
        for row, places in enumerate(PLACES):
            for column, place in enumerate(places):
                key = place if place in drawn else "half"
                pins = drawing.place(drawn[key], lefts[column], bottoms[row], column >= 2, row <= 1)
                pads[row, column] = {pin.name: pin.box for pin in pins}

        # Enclose the units in one ring, kept from them as the bare triode tile keeps it
        units = Box(0, 0, sum(widths), sum(heights))
        clearance = max(rule("li.3"), rule("difftap.3"))
        inner = units.grown(max(clearance - bare_margin(drawing, self.device), rule("psd.5a")))
        draw_ring(drawing, "p" if self.device == "nfet" else "n", inner, "b")
        middle = ring_width(drawing) // 2
        ring = inner.grown(middle)

        # Tie every dummy to the ring
        for (row, column), pins in pads.items():
            if PLACES[row][column] in ("1", "2"):
                continue
            if row in (0, 3):
                side = "bottom" if row == 0 else "top"
            else:
                side = "left" if column == 0 else "right"
            self._tie_dummy(drawing, pins, ring, side)

        self._route(drawing, pads, bottoms[2])
        drawing.normalise()
        return drawing

    def _tie_dummy(self, drawing: Drawing, pins: dict[str, Box], ring: Box, side: str) -> None:
        """Join a dummy's s, g and d pads on met2, and run from its gate pad to a via1 on the ring."""
        source, gate, drain = pins["s"], pins["g"], pins["d"]
        drawing.box("met2", source.union(gate))
        drawing.box("met2", gate.union(drain))
        if side in ("top", "bottom"):
            pad = drawing.via_pad(gate.center_x, ring.top if side == "top" else ring.bottom)
        else:
            pad = drawing.via_pad(ring.left if side == "left" else ring.right, gate.center_y)
        drawing.box("met2", gate.union(pad))

    def _route(self, drawing: Drawing, pads: dict, centre: int) -> None:
        """Run d1, d2, g1, g2 and s on met3 tracks over the quad, reached from the halves' pads by met2 lanes.

        M1's tracks lie above the quad's centre line and M2's mirror them
        below, with s on the line. At the left end every pad reaches a track
        over its own row; at the right end every lane crosses the centre line,
        so no two lanes there share a column. The jogs off the pad columns are
        shared out so that d1 and d2, and g1 and g2, get the same met2 in sum.
        """
        rule = drawing.rule
        track = rule("via2.1a") + 2 * rule("m3.4")
        pitch = track + rule("m3.2")
        landing = rule("via2.1a") + 2 * rule("via2.4a")
        lane = rule("via.1a") + 2 * rule("m2.4")
        step = landing // 2 + rule("m2.2") + lane // 2
        step = -(-step // drawing.grid) * drawing.grid
        heights = {"s": centre, "g1": centre + pitch, "d1": centre + 2 * pitch,
                   "g2": centre - pitch, "d2": centre - 2 * pitch}

        upper_left, upper_right = pads[2, 1], pads[2, 2]
        lower_left, lower_right = pads[1, 1], pads[1, 2]
        left_gate, left_drain = upper_left["g"].center_x, upper_left["d"].center_x
        right_gate, right_drain = upper_right["g"].center_x, upper_right["d"].center_x
        if abs(left_drain - left_gate) < 4 * step:
            raise CellError(f"{self.name}: no room for the routing lanes between a half's gate and drain pads")

        # Bring each half's pads to their tracks
        for pad, lane_x, net in (
            (upper_left["g"], left_gate + step, "g1"),
            (lower_left["g"], left_gate + 2 * step, "g2"),
            (upper_left["d"], left_drain, "d1"),
            (lower_left["d"], left_drain - step, "d2"),
            (upper_right["g"], right_gate - step, "g2"),
            (lower_right["g"], right_gate - 2 * step, "g1"),
            (upper_right["d"], right_drain, "d2"),
            (lower_right["d"], right_drain + step, "d1"),
        ):
            self._drop(drawing, pad, lane_x, heights[net])

        # Join the sources of each end's two halves and drop them onto the s track
        for upper, lower in ((upper_left, lower_left), (upper_right, lower_right)):
            drawing.box("met2", upper["s"].union(lower["s"]))
            self._via2(drawing, upper["s"].center_x, centre)

        # Draw the tracks, all of one length, and pin them
        reach = rule("via2.1a") // 2 + rule("m3.4")
        for net in ("d1", "d2", "g1", "g2", "s"):
            box = Box(left_gate - reach, heights[net] - track // 2, right_gate + reach, heights[net] + track // 2)
            drawing.box("met3", box)
            drawing.pin(net, "met3", box)

    def _drop(self, drawing: Drawing, pad: Box, lane_x: int, track_y: int) -> None:
        """Run met2 from a pad along its row to a lane, then along the lane to a via2 on a track."""
        half = pad.width // 2
        if lane_x != pad.center_x:
            drawing.box("met2", Box(min(pad.left, lane_x - half), pad.bottom, max(pad.right, lane_x + half), pad.top))
        drawing.box("met2", Box(lane_x - half, min(pad.bottom, track_y), lane_x + half, max(pad.top, track_y)))
        self._via2(drawing, lane_x, track_y)

    def _via2(self, drawing: Drawing, x: int, y: int) -> None:
        """Draw a via2 centred on a point with its met2 landing; the met3 above is the track's."""
        cut = drawing.rule("via2.1a") // 2
        landing = cut + drawing.rule("via2.4a")
        drawing.box("via2", Box(x - cut, y - cut, x + cut, y + cut))
        drawing.box("met2", Box(x - landing, y - landing, x + landing, y + landing))
