"""Resistor heads: every res_xhigh_po head must carry its contact slots."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hingecells.kits import Kit


class HeadError(ValueError):
    """A resistor head without contacts, or a GDS that cannot be read."""


@dataclass(frozen=True)
class HeadReport:
    cell: str
    resistors: int
    heads: int


def check_heads(path: Path, kit: Kit) -> HeadReport:
    """Check that both heads of every resistor marker hold at least one licon.

    Magic reads a res_xhigh_po head as a contact from the poly outside the
    marker alone, so its lvs stays clean when every licon of a head is missing.
    This check reads the drawn GDS instead, which is what the mask shop gets.
    """
    path = Path(path)
    if not path.is_file():
        raise HeadError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise HeadError(f"{path}: not a readable GDS file: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise HeadError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]

    def region(name: str) -> db.Region:
        entry = kit.layer(name)
        index = layout.find_layer(entry.layer, entry.datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    markers = region("poly_res")
    if markers.is_empty():
        raise HeadError(f"{top.name}: no resistor marker")
    poly = region("poly")
    licon = region("licon")

    # Find the two heads of each resistor, the poly beyond each end of its marker
    heads = 0
    for marker in [each.dup() for each in markers.each()]:
        body = marker.bbox()
        strip = poly.interacting(db.Region(body)) - markers
        pieces = [each.dup() for each in strip.each()]
        if len(pieces) != 2:
            raise HeadError(f"{top.name}: resistor at {body} has {len(pieces)} heads, not 2")
        for piece in pieces:
            if licon.interacting(db.Region(piece)).is_empty():
                where = piece.bbox()
                raise HeadError(f"{top.name}: resistor head at ({where.left * layout.dbu:.3f}, "
                                f"{where.bottom * layout.dbu:.3f}) has no contact")
            heads += 1
    return HeadReport(top.name, markers.count(), heads)


def main(argv: list[str] | None = None) -> int:
    """Check built resistors: python -m hingecells.layout.heads GDS [GDS ...]."""
    import sys

    from hingecells import kits

    arguments = sys.argv[1:] if argv is None else argv
    if not arguments:
        print("usage: python -m hingecells.layout.heads GDS [GDS ...]", file=sys.stderr)
        return 2
    kit = kits.load("sky130")
    failed = 0
    for path in arguments:
        try:
            report = check_heads(Path(path), kit)
        except HeadError as error:
            print(f"FAIL {path}: {error}", flush=True)
            failed += 1
        else:
            print(f"PASS {path}: {report.heads} heads of {report.resistors} resistors hold contacts", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
