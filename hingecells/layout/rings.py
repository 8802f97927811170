"""Ring connectivity: the stand-in for LVS on a cell that holds no device."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from hingecells.kits import Kit
from hingecells.layout.built import RING_STACK, BuiltLayout, LayoutCheckError, Net, nets, run_checks


class RingError(LayoutCheckError):
    """A guard ring that is open, split or not tied to its pin."""


@dataclass(frozen=True)
class RingReport:
    cell: str
    net: str
    tap_pieces: int
    tap_holes: int
    nets_on_tap: int


def check_ring(path: Path, kit: Kit, net: str, cell_name: str | None = None,
               rings: int | None = 1) -> RingReport:
    """Check that every tap piece of a GDS is a closed ring, joined to met1, on one net labelled with the net alone.

    rings is the number of rings the cell must hold, or None for any number,
    as in a tile of ringed units whose rings met1 joins.
    """
    built = BuiltLayout(path, kit, RingError)
    name = built.name
    if cell_name is not None and name != cell_name:
        raise RingError(f"{path}: top cell is {name}, expected {cell_name}")

    # Check that each tap piece is one closed ring
    tap = built.region("tap")
    if tap.is_empty():
        raise RingError(f"{name}: no tap shapes")
    pieces = tap.count()
    holes = sum(polygon.holes() for polygon in tap.each())
    if any(polygon.holes() != 1 for polygon in tap.each()):
        raise RingError(f"{name}: tap is {pieces} piece(s) with {holes} hole(s), not closed rings")
    if rings is not None and pieces != rings:
        raise RingError(f"{name}: tap is {pieces} closed ring(s), not {rings}")

    # Find the net of every ring through licon, li1, mcon and met1
    on_tap = [each for each in nets(built, RING_STACK) if each.holds("tap")]
    if len(on_tap) != 1:
        raise RingError(f"{name}: the rings are on {len(on_tap)} nets, not one")
    ring = on_tap[0]
    if not ring.holds("met1"):
        raise RingError(f"{name}: the ring reaches no met1")
    check_label(name, ring, net)
    return RingReport(name, net, pieces, holes, len(on_tap))


def check_label(cell: str, found: Net, net: str) -> None:
    """Check that a net carries its own label and no label of another net, a subcell's own terminals aside."""
    others = sorted(found.claimed - {net})
    if net not in found.labels:
        named = ", ".join(f"'{label}'" for label in others) or "'nothing'"
        raise RingError(f"{cell}: the ring net is labelled {named}, not '{net}'")
    if others:
        raise RingError(f"{cell}: the ring net '{net}' is shorted to {', '.join(others)}")


def judge(kit: Kit, path: str, net: str, rings: str) -> str:
    """Check the rings of one cell for the command line and describe them."""
    if not rings.isdigit() or int(rings) < 1:
        raise RingError(f"{path}: the number of rings must be a whole number from 1, not '{rings}'")
    report = check_ring(Path(path), kit, net, rings=int(rings))
    return f"{report.tap_pieces} closed tap ring(s) on net {report.net}, joined to met1"


def main(argv: list[str] | None = None) -> int:
    """Check built rings: python -m hingecells.layout.rings GDS NET RINGS [GDS NET RINGS ...]."""
    import sys

    return run_checks("python -m hingecells.layout.rings GDS NET RINGS [GDS NET RINGS ...]",
                      sys.argv[1:] if argv is None else argv, 3, judge)


if __name__ == "__main__":
    raise SystemExit(main())
