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
    A licon counts only when it lies wholly inside the head and under li1; one
    that touches the head from the body or from outside contacts nothing.
    """
    built = BuiltLayout(path, kit, HeadError)
    name, dbu = built.name, built.layout.dbu

    markers = built.region("poly_res")
    if markers.is_empty():
        raise HeadError(f"{name}: no resistor marker")
    poly = built.region("poly")
    licon = built.region("licon")
    li1 = built.region("li1")

    # Keep the licons that li1 covers whole
    covered = licon.inside(li1)

    # Find both heads of each resistor and a contact in each
    heads = 0
    for marker in [each.dup() for each in markers.each()]:
        for head in resistor_heads(poly, markers, marker, name):
            if covered.inside(db.Region(head)).is_empty():
                where = head.bbox()
                raise HeadError(f"{name}: resistor head at ({where.left * dbu:.3f}, "
                                f"{where.bottom * dbu:.3f}) has no contact")
            heads += 1
    return HeadReport(name, markers.count(), heads)


def resistor_heads(poly: db.Region, markers: db.Region, marker: db.Polygon, cell: str) -> list[db.Polygon]:
    """The two heads of one resistor: the poly pieces beyond its marker that border it."""
    body = db.Region(marker)
    beyond = poly.overlapping(body) - markers
    beyond.min_coherence = True
    pieces = [piece.dup() for piece in beyond.merged(True, 0).interacting(body).each()]
    if len(pieces) != 2:
        raise HeadError(f"{cell}: resistor at {marker.bbox()} has {len(pieces)} heads, not 2")
    return pieces


def judge(kit: Kit, path: str) -> str:
    """Check one string for the command line and describe it."""
    report = check_heads(Path(path), kit)
    return f"{report.heads} heads of {report.resistors} resistors hold contacts"


def main(argv: list[str] | None = None) -> int:
    """Check built resistors: python -m hingecells.layout.heads GDS [GDS ...]."""
    import sys

    return run_checks("python -m hingecells.layout.heads GDS [GDS ...]",
                      sys.argv[1:] if argv is None else argv, 1, judge)


if __name__ == "__main__":
    raise SystemExit(main())
