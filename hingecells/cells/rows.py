"""Device rows: bare units in rings with dummies on every side, routed to buses between the rings."""

from __future__ import annotations

from dataclasses import dataclass

from hingecells.cells.base import CellError
from hingecells.cells.guard_ring import RING_SIDE_MAX, draw_ring, ring_width
from hingecells.cells.triode_unit import TriodeUnit, bare_margin
from hingecells.layout import Box, Drawing

# Space between neighbouring slots, enough for nsdm.1 and psdm.1 between their implants
SLOT_GAP = 400
BUS_WIDTH = 400
BUS_SPACE = 300


@dataclass(frozen=True)
class Slot:
    """One device unit of a row and the nets of its drain, gate and source; flip turns it upside down."""

    name: str
    unit: TriodeUnit
    d: str
    g: str
    s: str
    flip: bool = False


@dataclass(frozen=True)
class Row:
    """Slots of one device type in one ring; the ring is the body net."""

    device: str
    body: str
    slots: tuple[Slot, ...]


def gap(unit: TriodeUnit, body: str, name: str = "gap") -> Slot:
    """A dummy slot of a unit's size, every terminal on the body, to stand between a matched run and other devices."""
    return Slot(name, unit, body, body, body)


def is_dummy(row: Row, slot: Slot) -> bool:
    """Whether a slot is a dummy inside the row: drain, gate and source all on the body."""
    return slot.d == slot.g == slot.s == row.body


def dummy_units(row: Row) -> dict[str, TriodeUnit]:
    """The dummies a row needs, named by size so that no two libraries clash."""
    kit = row.slots[0].unit.kit
    narrow = kit.rule(f"{row.device}.w_min")
    widest = max(slot.unit.w for slot in row.slots)
    length = row.slots[0].unit.l

    def unit(w: float, fingers: int, l: float) -> TriodeUnit:
        variant = f"w{_token(w)}_l{_token(l)}_f{fingers}"
        return TriodeUnit(device=row.device, w=w, l=l, fingers=fingers, ring=False, variant=variant)

    found = {"end": unit(widest, 1, length), "corner": unit(narrow, 1, length)}
    for slot in row.slots:
        found[f"cap_{slot.name}"] = unit(narrow, slot.unit.fingers, slot.unit.l)
    return found


def _token(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def check_rows(cell: str, rows: tuple[Row, ...]) -> None:
    """Refuse rows that the drawing cannot take."""
    if not rows:
        raise CellError(f"{cell}: no rows")
    for row in rows:
        if not row.slots:
            raise CellError(f"{cell}: a row without slots")
        for slot in row.slots:
            unit = slot.unit
            if unit.ring or unit.device != row.device:
                raise CellError(f"{cell}: slot {slot.name} must be a bare {row.device} unit")
            if unit.l < 0.5 - 1e-9:
                raise CellError(f"{cell}: slot {slot.name} has l = {unit.l} um, under the 0.5 um that keeps "
                                f"its gate and drain tracks apart")
            if is_dummy(row, slot) and slot.flip:
                raise CellError(f"{cell}: dummy slot {slot.name} is flipped; it ties up its gate column")
        names = [slot.name for slot in row.slots]
        if len(set(names)) != len(names):
            raise CellError(f"{cell}: a row names two slots alike")
        length = row_length(row)
        if length > RING_SIDE_MAX * 1000:
            raise CellError(f"{cell}: a row of {len(row.slots)} slots would be {length / 1000:.3f} um long, over the "
                            f"generator's maximum of {RING_SIDE_MAX:g} um for a ring; use fewer units or shorter gates")


def row_length(row: Row) -> int:
    """The length of a row's units from end dummy to end dummy, in nm, as _place_row lays them."""
    widths: dict[str, int] = {}

    def width(unit: TriodeUnit) -> int:
        if unit.name not in widths:
            drawing = unit.draw()
            widths[unit.name] = drawing.cell.bbox().width()
        return widths[unit.name]

    end = width(dummy_units(row)["end"])
    return 2 * end + sum(width(slot.unit) + SLOT_GAP for slot in row.slots)


def spice_lines(rows: tuple[Row, ...]) -> list[str]:
    """Every unit's .subckt once, then the slots and the dummies of each row, dummies tied to the body."""
    lines, written = [], set()
    for row in rows:
        for unit in [slot.unit for slot in row.slots] + list(dummy_units(row).values()):
            if unit.name not in written:
                lines.append(unit.spice().rstrip("\n"))
                written.add(unit.name)
    return lines


def instance_lines(rows: tuple[Row, ...]) -> list[str]:
    lines = []
    for number, row in enumerate(rows):
        body = row.body
        for slot in row.slots:
            if is_dummy(row, slot):
                lines.append(f"XD{number}_{slot.name} {body} {body} {body} {body} {slot.unit.name}")
            else:
                lines.append(f"X{slot.name} {slot.d} {slot.g} {slot.s} {body} {slot.unit.name}")
        dummies = dummy_units(row)
        for index, slot in enumerate(row.slots):
            for side in ("below", "above"):
                lines.append(f"XD{number}_{side}_{index} {body} {body} {body} {body} {dummies[f'cap_{slot.name}'].name}")
        for side in ("left", "right"):
            lines.append(f"XD{number}_{side} {body} {body} {body} {body} {dummies['end'].name}")
            for level in ("below", "above"):
                lines.append(f"XD{number}_{side}_{level} {body} {body} {body} {body} {dummies['corner'].name}")
    return lines


@dataclass
class Track:
    """A met3 track from an active pad, at a height in its row's own frame, to a bus field."""

    net: str
    x: int
    pad_y: int
    row: int
    field: int


# Shifts tried for each row above the first, in steps of 50 nm, until its tracks clear those below
SHIFT_STEP = 50
SHIFT_STEPS = 200


class RowDrawer:
    """Draws rows bottom up, each in its ring, with a field of met2 buses below, between and above the rings.

    Each active unit's s pad runs to the field below its row and its g and d
    pads to the field above, on met3 tracks, and a flipped unit does the
    reverse. A pad on the body net lands on the ring instead. Nets with buses
    in several fields are joined by met3 jumpers left of the rings. Dummies join
    their pads on met2 and tie to the ring through a via1, save a dummy slot
    inside a row, whose met2 runs up its gate column onto the tie of its cap
    above. A row above the first moves right until none of its tracks meets a
    track of another net.
    """

    def __init__(self, drawing: Drawing, cell: str, rows: tuple[Row, ...], ports: list[str]):
        self.drawing = drawing
        self.cell = cell
        self.rows = rows
        self.ports = ports
        rule = drawing.rule
        self.track = rule("via2.1a") + 2 * rule("m3.4")
        self.landing = rule("via2.1a") + 2 * rule("via2.4a")
        self.space = rule("m3.2")
        self.tracks: list[Track] = []
        self.ties: list[tuple[dict[str, Box], str, int]] = []

    def draw(self) -> None:
        drawing = self.drawing
        rule = drawing.rule
        fields = len(self.rows) + 1

        # Lay out each row's units, to learn its tracks and its height
        layouts = [self._place_row(number, row) for number, row in enumerate(self.rows)]
        keys = []
        for track in self.tracks:
            key = self._bus(track)
            if key not in keys and track.net not in self._bodies():
                keys.append(key)

        # Stack fields and rings bottom up
        clearance = max(rule("li.3"), rule("difftap.3"))
        width = ring_width(drawing)
        margin = rule("psd.5a") + rule("difftap.10")
        y = 0
        bus_heights: dict[tuple[int, str, str], int] = {}
        rings: list[Box] = []
        for number in range(fields):
            y += BUS_SPACE if number else 0
            for zone in ("below", "above"):
                for key in [key for key in keys if key[0] == number and key[2] == zone]:
                    bus_heights[key] = y
                    y += BUS_WIDTH + BUS_SPACE
            if number == len(self.rows):
                break
            row = self.rows[number]
            layout = layouts[number]
            spacing = max(clearance - bare_margin(drawing, row.device), rule("psd.5a"))
            inner_bottom = y + margin + width
            layout["offset"] = inner_bottom + spacing
            layout["spacing"] = spacing
            rings.append(Box(-spacing, inner_bottom, layout["width"] + spacing,
                             layout["offset"] + layout["height"] + spacing))
            y = rings[-1].top + width + margin

        # Move each row above the first until its tracks clear the rows below
        placed: list[tuple[Box, str]] = []
        for number, layout in enumerate(layouts):
            for step in range(SHIFT_STEPS if number else 1):
                shift = step * SHIFT_STEP
                boxes = self._track_boxes(number, shift, layouts, rings, bus_heights)
                if not any(self._meets(box, net, placed) for box, net in boxes):
                    break
            else:
                raise CellError(f"{self.cell}: no shift of row {number} keeps its tracks clear of the rows below")
            layout["shift"] = shift
            rings[number] = Box(rings[number].left + shift, rings[number].bottom, rings[number].right + shift,
                                rings[number].top)
            placed += boxes

        # Draw rings and units, pinning each body on its lowest ring and joining the next ring of it on met1
        pinned: dict[str, Box] = {}
        for number, row in enumerate(self.rows):
            inner = rings[number]
            draw_ring(drawing, "p" if row.device == "nfet" else "n", inner, row.body, pin=False)
            left_side = Box(inner.left - width, inner.bottom, inner.left, inner.top)
            if row.body in pinned:
                below = pinned[row.body]
                low, high = max(below.left, left_side.left), min(below.right, left_side.right)
                if high - low < width:
                    raise CellError(f"{self.cell}: the rings of {row.body} do not line up to be joined")
                drawing.box("met1", Box(low, below.top, high, left_side.bottom))
            elif row.body in self.ports:
                drawing.pin(row.body, "met1", left_side)
            pinned[row.body] = left_side
            layout = layouts[number]
            for unit_drawing, x, y_unit, flip in layout["places"]:
                drawing.place(unit_drawing, x + layout["shift"], y_unit + layout["offset"], mirror_y=flip)

        # Lay the buses from the jumpers to the right end of the widest row
        jumpers = self._jumper_nets(keys)
        pitch = self.track + self.space
        left = -len(jumpers) * pitch - self.space - BUS_WIDTH
        right = max(layout["width"] + layout["shift"] for layout in layouts)
        buses = {key: Box(left, bottom, right, bottom + BUS_WIDTH) for key, bottom in bus_heights.items()}
        self._route(layouts, rings, buses, jumpers, placed)

        # Pin each port on its first bus
        for net in self.ports:
            if net in self._bodies():
                continue
            found = sorted((box.bottom, box) for (number, name, zone), box in buses.items() if name == net)
            if not found:
                raise CellError(f"{self.cell}: port {net} reaches no bus")
            drawing.pin(net, "met2", found[0][1])

    def _bodies(self) -> set[str]:
        return {row.body for row in self.rows}

    def _bus(self, track: Track) -> tuple[int, str, str]:
        """The bus a track ends on: its field, its net and the zone of the field it comes from.

        Tracks from the row below end on buses in the lower zone of a field and
        tracks from the row above in the upper zone, so the two never cross.
        A net that both rows reach has a bus in each zone, joined by a jumper.
        """
        return track.field, track.net, "below" if track.row < track.field else "above"

    def _jumper_nets(self, keys: list[tuple[int, str, str]]) -> list[str]:
        seen: dict[str, int] = {}
        for _, net, _ in keys:
            seen[net] = seen.get(net, 0) + 1
        return sorted(net for net, times in seen.items() if times > 1)

    def _track_boxes(self, number: int, shift: int, layouts: list[dict], rings: list[Box],
                     bus_heights: dict[tuple[int, str, str], int]) -> list[tuple[Box, str]]:
        """The met3 of every track of one row, with the row moved right by a shift."""
        width = ring_width(self.drawing)
        half = self.track // 2
        boxes = []
        for track in self.tracks:
            if track.row != number:
                continue
            x = track.x + shift
            pad_y = track.pad_y + layouts[number]["offset"]
            ring = rings[number]
            if track.net == self.rows[number].body:
                end_y = ring.bottom - width // 2 if track.field == number else ring.top + width // 2
            elif track.net in self._bodies():
                raise CellError(f"{self.cell}: {track.net} is the body of another row")
            else:
                end_y = bus_heights[self._bus(track)] + BUS_WIDTH // 2
            low, high = sorted((pad_y, end_y))
            boxes.append((Box(x - half, low - half, x + half, high + half), track.net))
        return boxes

    def _meets(self, box: Box, net: str, others: list[tuple[Box, str]]) -> bool:
        space = self.space
        return any(other_net != net and other.right + space > box.left and box.right + space > other.left
                   and other.top + space > box.bottom and box.top + space > other.bottom
                   for other, other_net in others)

    def _place_row(self, number: int, row: Row) -> dict:
        """Place a row's units in the row's own frame and note the tracks of its active pads."""
        dummies = dummy_units(row)
        drawn = {name: unit.draw() for name, unit in dummies.items()}
        corner = drawn["corner"].cell.bbox()
        end = drawn["end"].cell.bbox()
        slot_drawings = [slot.unit.draw() for slot in row.slots]
        slot_height = max(end.height(), *(item.cell.bbox().height() for item in slot_drawings))
        cap_height = corner.height()
        places = []

        def put(item: Drawing, x: int, y: int, net_map: dict[str, str] | None, side: str, flip: bool = False) -> None:
            places.append((item, x, y, flip))
            height = item.cell.bbox().height()
            pins = {}
            for pin in item.pins:
                bottom, top = (height - pin.box.top, height - pin.box.bottom) if flip else (pin.box.bottom, pin.box.top)
                pins[pin.name] = Box(pin.box.left + x, bottom + y, pin.box.right + x, top + y)
            if net_map is None:
                self.ties.append((pins, side, number))
                return
            for pin_name, net in net_map.items():
                downward = (pin_name == "s") != flip
                box = pins[pin_name]
                self.tracks.append(Track(net, box.center_x, box.center_y, number, number if downward else number + 1))

        # Left end column, slots with their caps, right end column
        x = 0
        put(drawn["corner"], x, 0, None, "left")
        put(drawn["end"], x, cap_height, None, "left")
        put(drawn["corner"], x, cap_height + slot_height, None, "left")
        x += end.width() + SLOT_GAP
        for slot, item in zip(row.slots, slot_drawings):
            cap = drawn[f"cap_{slot.name}"]
            put(cap, x, 0, None, "below")
            if is_dummy(row, slot):
                gates = {pin.box.center_x for drawn_item in (item, cap) for pin in drawn_item.pins if pin.name == "g"}
                if len(gates) != 1:
                    raise CellError(f"{self.cell}: dummy slot {slot.name} has its gate pad off its cap's column")
                put(item, x, cap_height, None, "join")
            else:
                put(item, x, cap_height, {"d": slot.d, "g": slot.g, "s": slot.s}, "", slot.flip)
            put(cap, x, cap_height + slot_height, None, "above")
            x += item.cell.bbox().width() + SLOT_GAP
        put(drawn["corner"], x, 0, None, "right")
        put(drawn["end"], x, cap_height, None, "right")
        put(drawn["corner"], x, cap_height + slot_height, None, "right")
        x += end.width()
        return {"places": places, "width": x, "height": 2 * cap_height + slot_height}

    def _route(self, layouts: list[dict], rings: list[Box], buses: dict, jumpers: list[str],
               placed: list[tuple[Box, str]]) -> None:
        drawing = self.drawing
        half_track = self.track // 2
        width = ring_width(drawing)

        # Draw each active pad's track with its via2 at the pad, and at its bus or ring
        for track, (box, net) in zip([track for number in range(len(self.rows))
                                      for track in self.tracks if track.row == number], placed):
            number = track.row
            x = track.x + layouts[number]["shift"]
            pad_y = track.pad_y + layouts[number]["offset"]
            ring = rings[number]
            self._via2(x, pad_y)
            if net == self.rows[number].body:
                self._via_stack(x, ring.bottom - width // 2 if track.field == number else ring.top + width // 2)
            else:
                self._via2(x, buses[self._bus(track)].center_y)
            drawing.box("met3", box)

        # Tie every dummy to its ring
        for pins, side, number in self.ties:
            self._tie(pins, side, rings[number], layouts[number]["offset"], layouts[number]["shift"])

        # Join buses of one net in several fields
        pitch = self.track + self.space
        for index, net in enumerate(jumpers):
            x = -(index + 1) * pitch
            boxes = [box for (number, name, zone), box in buses.items() if name == net]
            for box in boxes:
                self._via2(x, box.center_y)
            low = min(box.center_y for box in boxes)
            high = max(box.center_y for box in boxes)
            drawing.box("met3", Box(x - half_track, low - half_track, x + half_track, high + half_track))

        for box in buses.values():
            drawing.box("met2", box)

    def _tie(self, pins: dict[str, Box], side: str, ring: Box, offset: int, shift: int) -> None:
        """Join a dummy's pads on met2 and run to a via1 on the ring beside it."""
        drawing = self.drawing
        width = ring_width(drawing)
        moved = {name: Box(box.left + shift, box.bottom + offset, box.right + shift, box.top + offset)
                 for name, box in pins.items()}
        source, gate, drain = moved["s"], moved["g"], moved["d"]
        drawing.box("met2", source.union(gate))
        drawing.box("met2", gate.union(drain))

        # Run caps straight down or up their source and gate column. An active track over that column
        # is met3 and passes, or is the body and lands on the same via.
        if side == "below":
            pad = drawing.via_pad(source.center_x, ring.bottom - width // 2)
            drawing.box("met2", Box(source.left, pad.bottom, source.right, source.top))
        elif side == "above":
            pad = drawing.via_pad(gate.center_x, ring.top + width // 2)
            drawing.box("met2", Box(gate.left, gate.bottom, gate.right, pad.top))
        elif side == "join":
            # A dummy slot inside the row runs up its gate column, which is its cap's, onto the cap's tie
            drawing.box("met2", Box(gate.left, gate.bottom, gate.right, ring.top + width // 2))
        elif side == "left":
            pad = drawing.via_pad(ring.left - width // 2, gate.center_y)
            drawing.box("met2", Box(pad.left, gate.bottom, gate.right, gate.top))
        else:
            pad = drawing.via_pad(ring.right + width // 2, drain.center_y)
            drawing.box("met2", Box(drain.left, drain.bottom, pad.right, drain.top))

    def _via2(self, x: int, y: int) -> None:
        drawing = self.drawing
        cut = drawing.rule("via2.1a") // 2
        landing = self.landing // 2
        drawing.box("via2", Box(x - cut, y - cut, x + cut, y + cut))
        drawing.box("met2", Box(x - landing, y - landing, x + landing, y + landing))

    def _via_stack(self, x: int, y: int) -> None:
        """Drop from a track to the ring's met1 through a via2 and a via1 in one met2 landing."""
        drawing = self.drawing
        via1 = drawing.rule("via.1a") // 2
        drawing.box("via", Box(x - via1, y - via1, x + via1, y + via1))
        self._via2(x, y)


def draw_rows(drawing: Drawing, cell: str, rows: tuple[Row, ...], ports: list[str]) -> None:
    """Draw the rows into a drawing, pin its ports and move it to the origin."""
    RowDrawer(drawing, cell, rows, ports).draw()
    drawing.normalise()
