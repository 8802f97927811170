"""Resistor heads: every res_xhigh_po head must carry its contact slots."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hingecells.kits import Kit
from hingecells.layout.built import BuiltLayout, LayoutCheckError, run_checks


class HeadError(LayoutCheckError):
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
    built = BuiltLayout(path, kit, HeadError)
    layout, top, region = built.layout, built.top, built.region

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

    def check(kit: Kit, path: str) -> str:
        report = check_heads(Path(path), kit)
        return f"{report.heads} heads of {report.resistors} resistors hold contacts"

    return run_checks("python -m hingecells.layout.heads GDS [GDS ...]",
                      sys.argv[1:] if argv is None else argv, 1, check)


if __name__ == "__main__":
    raise SystemExit(main())
