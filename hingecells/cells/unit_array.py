"""Unit array: common-centroid groups of bare triode units with a ring of dummies, inside one guard ring."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from hingecells.cells.base import Cell, CellError, count, variant_name
from hingecells.cells.guard_ring import check_ring, draw_ring, ring_width
from hingecells.cells.triode_unit import TriodeUnit, bare_margin, diffusion
from hingecells.layout import Box, Drawing, window_margin

SIDE_MAX = 31
DUMMY_RINGS_MAX = 3
COMMON = "d"
BODY = "b"
DUMMY = "dummy"

# Track and bus widths in nm: the drain and terminal buses carry the signal current
TRACK_WIDTH = 400
TRACK_SPACE = 300
CURRENT_BUS_WIDTH = 1000
GATE_BUS_WIDTH = 400
BUS_SPACE = 300
SENSE_LENGTH = 2000


@dataclass(frozen=True)
class Group:
    """Units that share one gate and one terminal; the other terminal of every unit is the common node d."""

    name: str
    units: int
    gate: str
    terminal: str


def divider_groups() -> tuple[Group, ...]:
    """The multiplier's divider: M1 of 31 units always on, and M2's binary groups of 1 to 16 units."""
    bits = tuple(Group(f"b{bit}", 2 ** bit, f"g{bit}", "s2") for bit in range(5))
    return (Group("m1", 31, "gon", "s1"),) + bits


@dataclass(frozen=True)
class UnitArray(Cell):
    """Groups of bare triode units placed in common centroid, surrounded by dummies and one guard ring.

    The core grid is columns by rows units, both odd so that it has a centre
    cell. Cells of the core that no group takes are dummies, and dummy_rings
    rings of dummy units surround the core. Every dummy has its gate, source
    and drain on the body b. Each unit's pins go up through met2 stubs to met3
    tracks, one for each net in each column, which run down across the guard
    ring to met2 buses below it, so that every unit of every group sees the
    same stub and via and a track of its own column.
    """

    unit: TriodeUnit = field(default_factory=lambda: TriodeUnit(ring=False))
    groups: tuple[Group, ...] = field(default_factory=divider_groups)
    columns: int = 7
    rows: int = 9
    dummy_rings: int = 1
    variant: str = ""

    def __post_init__(self) -> None:
        name = variant_name("unit_array", self.variant)
        if not isinstance(self.unit, TriodeUnit) or self.unit.ring:
            raise CellError(f"{name}: unit must be a bare TriodeUnit (ring=False)")
        if self.unit.device != "nfet":
            raise CellError(f"{name}: unit must be an nfet, since the array's ring is p+ at vss")
        self.settle("columns", count(name, "columns", self.columns, 1, SIDE_MAX))
        self.settle("rows", count(name, "rows", self.rows, 1, SIDE_MAX))
        self.settle("dummy_rings", count(name, "dummy_rings", self.dummy_rings, 1, DUMMY_RINGS_MAX))
        if self.columns % 2 == 0 or self.rows % 2 == 0:
            raise CellError(f"{name}: columns and rows must be odd, so that the core has a centre cell")
        groups = tuple(self.groups)
        if not groups or not all(isinstance(group, Group) for group in groups):
            raise CellError(f"{name}: groups must be a non-empty tuple of Group")
        self.settle("groups", groups)
        self.check_groups()
        if sum(group.units for group in groups) > self.columns * self.rows:
            raise CellError(f"{name}: {sum(group.units for group in groups)} units do not fit a "
                            f"{self.columns} by {self.rows} core")
        self.placement()
        self.check_tracks()
        self.check_ring()

    def check_groups(self) -> None:
        """Refuse group and port names that netlist and layout would read as another net or a dummy.

        SPICE does not tell case apart, so every name is compared in lower case.
        """
        name = self.name
        gates = {group.gate.lower() for group in self.groups if isinstance(group.gate, str)}
        terminals = {group.terminal.lower() for group in self.groups if isinstance(group.terminal, str)}
        reserved = {COMMON, BODY, DUMMY}
        seen = set()
        for group in self.groups:
            for role, value in (("name", group.name), ("gate", group.gate), ("terminal", group.terminal)):
                if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z0-9_]+", value):
                    raise CellError(f"{name}: group {group.name!r} has a {role} {value!r} that is not a word "
                                    f"of letters, digits and underscores")
                if value.lower() in reserved:
                    raise CellError(f"{name}: group {group.name} takes the reserved name {value!r} as its {role}; "
                                    f"{COMMON} is the common node, {BODY} the body and {DUMMY} marks the dummies")
            if group.name.lower() in gates | terminals:
                raise CellError(f"{name}: group {group.name} is named like a port of the array")
            if group.name.lower() in seen:
                raise CellError(f"{name}: group name {group.name} repeats")
            seen.add(group.name.lower())
            count(name, f"units of group {group.name}", group.units, 1, self.columns * self.rows)
        if gates & terminals:
            raise CellError(f"{name}: port {sorted(gates & terminals)[0]} is both a gate and a terminal")

    def check_tracks(self) -> None:
        """Refuse a unit whose pads leave no room for one met3 track of each net between them."""
        self.track_offsets()

    def check_ring(self) -> None:
        """Refuse an array whose ring is too long or leaves the middle rows out of latch-up reach."""
        drawing = Drawing(self.kit, self.name)
        pitch_x, pitch_y = self.pitch()
        diff = diffusion(self.unit)
        boxes = [Box(diff.left + column * pitch_x, diff.bottom + row * pitch_y,
                     diff.right + column * pitch_x, diff.top + row * pitch_y) for column, row in self.layout_grid()]
        check_ring(self.name, drawing, "p", self.ring_inner(drawing), boxes)

    def ring_inner(self, drawing: Drawing) -> Box:
        """The inner box of the ring, kept from the units' content as a ringed unit keeps it."""
        pitch_x, pitch_y = self.pitch()
        columns = self.columns + 2 * self.dummy_rings
        rows = self.rows + 2 * self.dummy_rings
        units = Box(0, 0, columns * pitch_x, rows * pitch_y)
        clearance = max(drawing.rule("li.3"), drawing.rule("difftap.3"))
        return units.grown(max(clearance - bare_margin(drawing, "nfet"), drawing.rule("psd.5a")))

    def track_offsets(self) -> dict[str, int]:
        """The x of each net's met3 track within a unit: terminals and body, gates, then d by the drain pad."""
        drawing = Drawing(self.kit, self.name)
        rule = drawing.rule
        pins = {pin.name: pin.box for pin in self.unit.draw().pins}
        nets = [*self.terminals_of_groups(), BODY, *self.gates_of_groups(), COMMON]
        track_pitch = TRACK_WIDTH + TRACK_SPACE
        stub_height = rule("via2.1a") + 2 * rule("via2.4a")
        first = max(pins["s"].right, pins["g"].right) + rule("m2.2") + stub_height // 2 - TRACK_WIDTH // 2
        first = -(-first // drawing.grid) * drawing.grid
        offset = {net: first + index * track_pitch + TRACK_WIDTH // 2 for index, net in enumerate(nets)}
        needed = offset[COMMON] + stub_height // 2 + rule("m2.2")
        if needed > pins["d"].left:
            raise CellError(f"{self.name}: {len(nets)} met3 tracks do not fit between the pads of a unit of "
                            f"w={self.unit.w} l={self.unit.l} fingers={self.unit.fingers}, since they reach "
                            f"{needed / 1000:.3f} um and its drain pad starts at {pins['d'].left / 1000:.3f} um; "
                            f"use a longer unit or fewer groups")
        return offset

    @property
    def name(self) -> str:
        return variant_name("unit_array", self.variant)

    def terminals_of_groups(self) -> list[str]:
        return list(dict.fromkeys(group.terminal for group in self.groups))

    def gates_of_groups(self) -> list[str]:
        return list(dict.fromkeys(group.gate for group in self.groups))

    @property
    def ports(self) -> list[str]:
        return [COMMON, *self.terminals_of_groups(), *self.gates_of_groups(), BODY]

    # Placement

    def placement(self) -> dict[tuple[int, int], str]:
        """Give each core cell (column, row) a group name or DUMMY, in common centroid.

        The centre cell takes the smallest group of odd size. Every other cell
        is paired with its mirror through the centre, and each group takes
        whole pairs, spread from the centre outwards by largest deficit, so its
        centroid is the centre. A group of odd size left over takes one cell of
        the pair nearest the centre and a dummy or another odd group the other.
        """
        columns, rows = self.columns, self.rows
        centre = (columns // 2, rows // 2)
        pitch_x, pitch_y = self.pitch()
        left = {group.name: group.units for group in self.groups}
        assigned: dict[tuple[int, int], str] = {}

        # Put the smallest odd group on the centre
        odd = sorted((group for group in self.groups if group.units % 2), key=lambda group: (group.units, group.name))
        if odd:
            assigned[centre] = odd[0].name
            left[odd[0].name] -= 1
        else:
            assigned[centre] = DUMMY

        # Pair every other cell with its mirror, nearest the centre first
        pairs = []
        for column in range(columns):
            for row in range(rows):
                cell = (column, row)
                mirror = (columns - 1 - column, rows - 1 - row)
                if cell != centre and cell < mirror:
                    distance = math.hypot((column - centre[0]) * pitch_x, (row - centre[1]) * pitch_y)
                    angle = math.atan2(row - centre[1], column - centre[0])
                    pairs.append((distance, angle, cell, mirror))
        pairs.sort()

        # Share the nearest pairs between the groups left odd
        halves = [name for name in left if left[name] % 2]
        while halves:
            _, _, cell, mirror = pairs.pop(0)
            first = halves.pop(0)
            second = halves.pop(0) if halves else DUMMY
            assigned[cell], assigned[mirror] = first, second
            left[first] -= 1
            if second != DUMMY:
                left[second] -= 1

        # Deal whole pairs by largest deficit, so each group spreads evenly outwards
        needed = {name: units // 2 for name, units in left.items()}
        total = sum(needed.values())
        dealt = {name: 0 for name in needed}
        for index, (_, _, cell, mirror) in enumerate(pairs):
            if index < total:
                owner = max((name for name in needed if dealt[name] < needed[name]),
                            key=lambda name: (needed[name] * (index + 1) / total - dealt[name], needed[name]))
                dealt[owner] += 1
            else:
                owner = DUMMY
            assigned[cell] = assigned[mirror] = owner
        return assigned

    def pitch(self) -> tuple[int, int]:
        drawing = self.unit.sized().draw()
        box = drawing.cell.bbox()
        return box.width(), box.height()

    def layout_grid(self) -> dict[tuple[int, int], str]:
        """Every unit of the drawn array, core and dummy rings, by (column, row) from the lower left."""
        rings = self.dummy_rings
        grid = {}
        for column in range(self.columns + 2 * rings):
            for row in range(self.rows + 2 * rings):
                grid[column, row] = DUMMY
        for (column, row), owner in self.placement().items():
            grid[column + rings, row + rings] = owner
        return grid

    # Netlist

    def spice(self) -> str:
        unit = self.unit.sized()
        by_name = {group.name: group for group in self.groups}
        grid = self.layout_grid()
        lines = [f"* {self.name}: {len(grid)} {unit.name} units, groups "
                 + ", ".join(f"{group.name} {group.units} ({group.gate}, {group.terminal})" for group in self.groups)
                 + f", common node {COMMON}, dummies tied to {BODY}",
                 unit.spice().rstrip("\n"),
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for (column, row), owner in sorted(grid.items(), key=lambda item: (item[0][1], item[0][0])):
            instance = f"X{owner}_c{column}_r{row}"
            if owner == DUMMY:
                lines.append(f"{instance} {BODY} {BODY} {BODY} {BODY} {unit.name}")
            else:
                group = by_name[owner]
                lines.append(f"{instance} {COMMON} {group.gate} {group.terminal} {BODY} {unit.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # Layout

    def draw(self) -> Drawing:
        drawing = Drawing(self.kit, self.name)
        rule = drawing.rule
        unit = self.unit.sized().draw()
        pitch_x, pitch_y = self.pitch()
        pins = {pin.name: pin.box for pin in unit.pins}
        grid = self.layout_grid()
        columns = self.columns + 2 * self.dummy_rings
        rows = self.rows + 2 * self.dummy_rings
        by_name = {group.name: group for group in self.groups}

        # Place every unit in the same orientation
        for (column, row) in grid:
            drawing.place(unit, column * pitch_x, row * pitch_y)

        # Set the track order across a column: terminals and body left, gates, then d by the drain pads
        offset = self.track_offsets()
        stub_height = rule("via2.1a") + 2 * rule("via2.4a")

        # Draw each unit's stubs to its tracks, and note how high each track must reach
        reach: dict[tuple[int, str], int] = {}
        for (column, row), owner in grid.items():
            x0, y0 = column * pitch_x, row * pitch_y
            if owner == DUMMY:
                wanted = {"s": BODY, "g": BODY, "d": BODY}
            else:
                group = by_name[owner]
                wanted = {"s": group.terminal, "g": group.gate, "d": COMMON}
            for pin_name, net in wanted.items():
                pad = pins[pin_name]
                track_x = x0 + offset[net]
                middle_y = y0 + pad.center_y
                stub_bottom = middle_y - stub_height // 2
                stub_bottom -= stub_bottom % drawing.grid
                pad_left, pad_right = x0 + pad.left, x0 + pad.right
                left = min(pad_left, track_x - stub_height // 2)
                right = max(pad_right, track_x + stub_height // 2)
                drawing.box("met2", Box(left, stub_bottom, right, stub_bottom + stub_height))
                self._via2(drawing, track_x, stub_bottom + stub_height // 2)
                key = (column, net)
                reach[key] = max(reach.get(key, 0), stub_bottom + stub_height)

        # Enclose the units in one p+ ring, kept from their content as a ringed unit keeps it
        units = Box(0, 0, columns * pitch_x, rows * pitch_y)
        inner = self.ring_inner(drawing)
        outer = draw_ring(drawing, "p", inner, BODY, pin=False)
        width = ring_width(drawing)
        drawing.pin(BODY, "met1", Box(outer.left, inner.bottom, inner.left, inner.top))

        # Lay the buses below the ring, nearest first
        bus_nets = [COMMON, *self.terminals_of_groups(), *self.gates_of_groups()]
        current = {COMMON, *self.terminals_of_groups()}
        buses = {}
        top = outer.bottom - drawing.rule("psd.5a") - BUS_SPACE
        bus_left = units.left
        bus_right = units.right
        for net in bus_nets:
            bus_width = CURRENT_BUS_WIDTH if net in current else GATE_BUS_WIDTH
            buses[net] = Box(bus_left, top - bus_width, bus_right, top)
            drawing.box("met2", buses[net])
            top -= bus_width + BUS_SPACE

        # Run each track down to its bus, or to the ring for the body
        ring_middle = outer.bottom + width // 2
        for (column, net), high in reach.items():
            track_x = column * pitch_x + offset[net]
            if net == BODY:
                low = ring_middle - stub_height // 2
                self._via_stack(drawing, track_x, ring_middle)
            else:
                bus = buses[net]
                low = bus.bottom
                self._via2(drawing, track_x, bus.center_y)
            drawing.box("met3", Box(track_x - TRACK_WIDTH // 2, low, track_x + TRACK_WIDTH // 2, high))

        # Pin the terminal buses at their middle only, and the other buses at their full length.
        # A terminal fed or sensed at one end of its 1 um bus moves the slope by up to 3.4e-3 at ff_cold,
        # against 4.6e-5 at the middle (studies/array/sense.md), so the pin is where OTA B and OTA C must land.
        terminals = set(self.terminals_of_groups())
        for net, bus in buses.items():
            if net in terminals:
                bus = self._sense_stretch(drawing, bus)
            drawing.pin(net, "met2", bus)
        drawing.normalise()
        return drawing

    def _sense_stretch(self, drawing: Drawing, bus: Box) -> Box:
        """The stretch of a terminal bus nearest its middle with no met3 over it, for a via from above."""
        tracks = drawing.region("met3")
        margin = window_margin(drawing, "met3")
        half = SENSE_LENGTH // 2
        middle = drawing.snap_down(bus.center_x)
        for step in range(0, bus.width // 2, drawing.grid * 10):
            for centre in (middle - step, middle + step):
                stretch = Box(centre - half, bus.bottom, centre + half, bus.top)
                if stretch.left < bus.left or stretch.right > bus.right:
                    continue
                if (tracks & db.Region(stretch.grown(margin).to_db())).is_empty():
                    return stretch
        raise CellError(f"{self.name}: no {SENSE_LENGTH / 1000:g} um of a terminal bus is clear of met3 for its pin")

    def _via2(self, drawing: Drawing, center_x: int, center_y: int) -> None:
        via = drawing.rule("via2.1a")
        left = drawing.snap_down(center_x - via // 2)
        bottom = drawing.snap_down(center_y - via // 2)
        drawing.box("via2", Box(left, bottom, left + via, bottom + via))

    def _via_stack(self, drawing: Drawing, center_x: int, center_y: int) -> None:
        """Join a body track to the ring's met1 through a via1 and a via2 stacked in one met2 pad."""
        rule = drawing.rule
        via1 = rule("via.1a")
        left = drawing.snap_down(center_x - via1 // 2)
        bottom = drawing.snap_down(center_y - via1 // 2)
        drawing.box("via", Box(left, bottom, left + via1, bottom + via1))
        self._via2(drawing, center_x, center_y)
        half = rule("via2.1a") // 2 + rule("via2.4a")
        drawing.box("met2", Box(center_x - half, center_y - half, center_x + half, center_y + half))
