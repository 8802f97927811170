"""Ring connectivity: the stand-in for LVS on a cell that holds no device."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hingecells.kits import Kit


class RingError(ValueError):
    """A guard ring that is open, split or not tied to its pin."""


@dataclass(frozen=True)
class RingReport:
    cell: str
    net: str
    tap_pieces: int
    tap_holes: int
    nets_on_tap: int


def check_ring(path: Path, kit: Kit, net: str, cell_name: str | None = None) -> RingReport:
    """Check that a GDS holds one closed tap ring, joined to met1 and labelled with the net."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: not a readable GDS file: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if cell_name is not None and top.name != cell_name:
        raise RingError(f"{path}: top cell is {top.name}, expected {cell_name}")

    def region(name: str) -> db.Region:
        entry = kit.layer(name)
        index = layout.find_layer(entry.layer, entry.datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    # Check that the tap is one closed ring
    tap = region("tap")
    if tap.is_empty():
        raise RingError(f"{top.name}: no tap shapes")
    pieces = tap.count()
    holes = sum(polygon.holes() for polygon in tap.each())
    if pieces != 1 or holes != 1:
        raise RingError(f"{top.name}: tap is {pieces} piece(s) with {holes} hole(s), not one closed ring")

    # Extract nets through licon, li1, mcon and met1
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    label = kit.layer("met1_label")
    texts = extractor.make_text_layer(layout.layer(label.layer, label.datatype), "met1_label")
    for name in ("tap", "licon", "li1", "mcon", "met1"):
        entry = kit.layer(name)
        layers[name] = extractor.make_polygon_layer(layout.layer(entry.layer, entry.datatype), name)
    for name in layers.values():
        extractor.connect(name)
    extractor.connect(layers["tap"], layers["licon"])
    extractor.connect(layers["licon"], layers["li1"])
    extractor.connect(layers["li1"], layers["mcon"])
    extractor.connect(layers["mcon"], layers["met1"])
    extractor.connect(layers["met1"], texts)
    extractor.extract_netlist()

    netlist = extractor.netlist()
    circuit = netlist.circuit_by_name(top.name)
    on_tap = []
    for each in circuit.each_net():
        if not extractor.shapes_of_net(each, layers["tap"], True).is_empty():
            on_tap.append(each)
    if len(on_tap) != 1:
        raise RingError(f"{top.name}: tap is on {len(on_tap)} nets, not one")
    ring_net = on_tap[0]
    if extractor.shapes_of_net(ring_net, layers["met1"], True).is_empty():
        raise RingError(f"{top.name}: the ring reaches no met1")
    if ring_net.name != net:
        raise RingError(f"{top.name}: the ring net is labelled '{ring_net.name or 'nothing'}', not '{net}'")
    return RingReport(top.name, net, pieces, holes, len(on_tap))


def main(argv: list[str] | None = None) -> int:
    """Check built rings: python -m hingecells.layout.rings GDS NET [GDS NET ...]."""
    import sys

    from hingecells import kits

    arguments = sys.argv[1:] if argv is None else argv
    if not arguments or len(arguments) % 2:
        print("usage: python -m hingecells.layout.rings GDS NET [GDS NET ...]", file=sys.stderr)
        return 2
    kit = kits.load("sky130")
    failed = 0
    for path, net in zip(arguments[::2], arguments[1::2]):
        try:
            report = check_ring(Path(path), kit, net)
        except RingError as error:
            print(f"FAIL {path}: {error}", flush=True)
            failed += 1
        else:
            print(f"PASS {path}: one closed tap ring on net {report.net}, joined to met1", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
