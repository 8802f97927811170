"""Guard rings and dummies: the project's layout check of every signed-off cell."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hingecells.kits import Kit
from hingecells.layout.built import BuiltLayout, Cut, LayoutCheckError, Net, nets, run_checks
from hingecells.layout.heads import check_heads

USAGE = "python -m hingecells.check [--dummies] GDS [GDS ...]"

# Every conductor from diffusion, tap and poly up to met3
STACK = (Cut("tap", "licon", "li1"), Cut("source_drain", "licon", "li1"), Cut("poly", "licon", "li1"),
         Cut("li1", "mcon", "met1"), Cut("met1", "via", "met2"), Cut("met2", "via2", "met3"))

DIRECTIONS = ("left", "right", "below", "above")


class CheckError(LayoutCheckError):
    """A device outside a ring of its kind, a ring tied to no pin, or an array edge without dummies."""


@dataclass(frozen=True)
class Ring:
    kind: str
    polygon: db.Polygon
    hole: db.Region
    net: Net


@dataclass(frozen=True)
class Device:
    kind: str
    what: str
    box: db.Box
    gate: Net | None


@dataclass(frozen=True)
class CheckReport:
    cell: str
    devices: int
    rings: int
    dummies: int


def where(built: BuiltLayout, box: db.Box) -> str:
    dbu = built.layout.dbu
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"


def net_of(found: list[Net], layer: str, polygon: db.Polygon) -> Net:
    """The net that holds the conductor polygon which overlaps a shape on a layer."""
    shape = db.Region(polygon)
    for net in found:
        for piece in net.polygons.get(layer, []):
            if not (db.Region(piece) & shape).is_empty():
                return net
    raise CheckError(f"no {layer} net holds the shape at {polygon.bbox()}")


def find_rings(built: BuiltLayout, found: list[Net]) -> list[Ring]:
    """Every tap piece that closes around a hole, with its kind from its implant and well."""
    psdm, nsdm, nwell = built.region("psdm"), built.region("nsdm"), built.region("nwell")
    rings = []
    for polygon in built.polygons("tap"):
        if polygon.holes() != 1:
            continue
        tap = db.Region(polygon)
        if (tap - psdm).is_empty() and (tap & nwell).is_empty():
            kind = "p+"
        elif (tap - nsdm).is_empty() and (tap - nwell).is_empty():
            kind = "n+"
        else:
            raise CheckError(f"{built.name}: the tap ring at {where(built, polygon.bbox())} is neither p+ in the "
                             f"substrate nor n+ in an n-well")
        hole = db.Region(db.Polygon([point for point in polygon.each_point_hole(0)]))
        rings.append(Ring(kind, polygon, hole, net_of(found, "tap", polygon)))
    return rings


def find_devices(built: BuiltLayout, found: list[Net]) -> list[Device]:
    """Every MOS gate with the ring kind it needs, and every resistor body, which needs a p+ ring."""
    poly, diff = built.region("poly"), built.region("diff")
    nsdm, psdm = built.region("nsdm"), built.region("psdm")
    devices = []
    gates = (poly & diff).merged(True, 0)
    gates.min_coherence = True
    for gate in gates.each():
        region = db.Region(gate)
        if (region - nsdm).is_empty():
            kind, what = "p+", "nfet gate"
        elif (region - psdm).is_empty():
            kind, what = "n+", "pfet gate"
        else:
            raise CheckError(f"{built.name}: the gate at {where(built, gate.bbox())} has no single implant")
        poly_piece = [piece for piece in poly.each() if not (db.Region(piece) & region).is_empty()][0]
        devices.append(Device(kind, what, gate.bbox(), net_of(found, "poly", poly_piece)))
    for body in built.polygons("poly_res"):
        devices.append(Device("p+", "resistor", body.bbox(), None))
    return devices


def enclosing(rings: list[Ring], device: Device) -> Ring | None:
    """The innermost ring of the device's kind whose hole holds the device."""
    inside = [ring for ring in rings if ring.kind == device.kind
              and (db.Region(device.box) - ring.hole).is_empty()]
    return min(inside, key=lambda ring: ring.hole.area(), default=None)


def band(box: db.Box, hole: db.Box, direction: str) -> db.Box:
    """The strip from a gate to the ring's hole in one direction, as wide as the gate."""
    return {
        "left": db.Box(hole.left, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, hole.right, box.top),
        "below": db.Box(box.left, hole.bottom, box.right, box.bottom),
        "above": db.Box(box.left, box.top, box.right, hole.top),
    }[direction]


def distance(box: db.Box, other: db.Box, direction: str) -> int:
    return {"left": box.left - other.right, "right": other.left - box.right,
            "below": box.bottom - other.top, "above": other.bottom - box.top}[direction]


def check_dummies(built: BuiltLayout, ring: Ring, devices: list[Device]) -> int:
    """Check that every active gate in a ring has a dummy gate between it and the ring on all four sides."""
    gates = [device for device in devices if device.gate is not None]
    dummies = [device for device in gates if device.gate is ring.net]
    hole = ring.hole.bbox()
    for device in gates:
        if device.gate is ring.net:
            continue
        for direction in DIRECTIONS:
            strip = band(device.box, hole, direction)
            beside = [other for other in gates if other is not device and strip.overlaps(other.box)]
            if not beside:
                raise CheckError(f"{built.name}: no dummy {direction} the active {device.what} at "
                                 f"{where(built, device.box)}, nothing lies between it and the ring")
            outermost = max(beside, key=lambda other: distance(device.box, other.box, direction))
            if outermost.gate is not ring.net:
                raise CheckError(f"{built.name}: no dummy {direction} the active {device.what} at "
                                 f"{where(built, device.box)}, the gate nearest the ring there is active")
    return len(dummies)


def check_layout(path: Path, kit: Kit, dummies: bool = False) -> CheckReport:
    """Check one built cell: devices in rings of their kind tied to pins, dummies, resistor heads."""
    built = BuiltLayout(path, kit, CheckError)
    diff, poly = built.region("diff"), built.region("poly")
    built.define("source_drain", diff - poly)
    found = nets(built, STACK)

    # Check that every ring is tied to a pin; a subcell's own pin labels name its terminals, not the cell's nets
    rings = find_rings(built, found)
    for ring in rings:
        if not ring.net.claimed & built.pins:
            raise CheckError(f"{built.name}: the {ring.kind} ring at {where(built, ring.polygon.bbox())} is tied "
                             f"to no pin of the cell")

    # Check that every device sits in a closed ring of its kind
    devices = find_devices(built, found)
    if not devices and not rings:
        raise CheckError(f"{built.name}: no device and no ring")
    held: dict[int, list[Device]] = {}
    for device in devices:
        ring = enclosing(rings, device)
        if ring is None:
            raise CheckError(f"{built.name}: the {device.what} at {where(built, device.box)} is not inside a closed "
                             f"{device.kind} ring")
        held.setdefault(id(ring), []).append(device)

    # Check gates and terminals for a net that reaches a pin, the ring or another device
    terminals = [(piece, net_of(found, "source_drain", piece)) for piece in built.polygons("source_drain")]
    gates = [device for device in devices if device.gate is not None]
    beside: dict[int, set[int]] = {}
    for piece, net in terminals:
        grown = piece.bbox().enlarged(1, 1)
        beside.setdefault(id(net), set()).update(id(device.gate) for device in gates if grown.overlaps(device.box))

    def tied(net: Net) -> bool:
        return bool(net.claimed) or any(net is ring.net for ring in rings)

    # A source or drain also counts as tied when it drives a gate or meets the gates of two nets, as a node between
    # two devices does, while the fingers of one device alone, all on one gate, tie nothing
    for device in gates:
        if not tied(device.gate) and id(device.gate) not in beside:
            raise CheckError(f"{built.name}: the {device.what} at {where(built, device.box)} has a floating gate")
    for piece, net in terminals:
        if not (tied(net) or net.holds("poly") or len(beside.get(id(net), ())) >= 2):
            raise CheckError(f"{built.name}: the source or drain at {where(built, piece.bbox())} is floating")

    # Check the dummies of arrays
    counted = 0
    if dummies:
        for ring in rings:
            inside = held.get(id(ring), [])
            if any(device.gate is not None for device in inside):
                counted += check_dummies(built, ring, inside)
        if not counted:
            raise CheckError(f"{built.name}: asked for dummies, but no ring holds a dummy gate")

    # Check the contacts of every resistor head
    if any(device.what == "resistor" for device in devices):
        check_heads(path, kit)
    return CheckReport(built.name, len(devices), len(rings), counted)


def main(argv: list[str] | None = None) -> int:
    """Check built cells: python -m hingecells.check [--dummies] GDS [GDS ...]."""
    arguments = list(sys.argv[1:] if argv is None else argv)
    dummies = "--dummies" in arguments
    arguments = [argument for argument in arguments if argument != "--dummies"]
    if any(argument.startswith("-") for argument in arguments):
        print(f"usage: {USAGE}", file=sys.stderr)
        return 2

    def judge(kit: Kit, path: str) -> str:
        report = check_layout(Path(path), kit, dummies)
        text = f"{report.devices} device(s) inside {report.rings} closed ring(s) of their kind, tied to pins"
        return text + (f", every active gate flanked by dummies ({report.dummies})" if dummies else "")

    return run_checks(USAGE, arguments, 1, judge)


if __name__ == "__main__":
    raise SystemExit(main())
