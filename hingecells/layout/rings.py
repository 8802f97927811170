"""Ring connectivity: the stand-in for LVS on a cell that holds no device."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hingecells.kits import Kit
from hingecells.layout.built import BuiltLayout, LayoutCheckError, run_checks


class RingError(LayoutCheckError):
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
    built = BuiltLayout(path, kit, RingError)
    layout, top, region = built.layout, built.top, built.region
    if cell_name is not None and top.name != cell_name:
        raise RingError(f"{path}: top cell is {top.name}, expected {cell_name}")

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
    texts = extractor.make_text_layer(built.index("met1_label"), "met1_label")
    layers = {name: extractor.make_polygon_layer(built.index(name), name)
              for name in ("tap", "licon", "li1", "mcon", "met1")}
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

    def check(kit: Kit, path: str, net: str) -> str:
        report = check_ring(Path(path), kit, net)
        return f"one closed tap ring on net {report.net}, joined to met1"

    return run_checks("python -m hingecells.layout.rings GDS NET [GDS NET ...]",
                      sys.argv[1:] if argv is None else argv, 2, check)


if __name__ == "__main__":
    raise SystemExit(main())
