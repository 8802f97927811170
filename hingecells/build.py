"""Build every view of the signed-off cells."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from hingecells.cells import (CellError, GuardRing, Group, MatchedPair, MirrorClassAB, MirrorSimple, ResString, TriodeTile,
                              TriodeUnit, UnitArray)


def signed_off() -> list:
    """The cells that signoff/primitives.toml holds, at their signed-off sizes."""
    return [
        TriodeUnit(device="nfet", w=0.5, l=14.0, fingers=1),
        TriodeUnit(device="pfet", w=0.5, l=14.0, fingers=1),
        GuardRing(kind="p", width=4.0, height=4.0),
        GuardRing(kind="n", width=4.0, height=4.0),
        ResString(w=1.41, l=212.0, segments=8),
        UnitArray(),
        MatchedPair(device="pfet", w=10.0, l=8.0, fingers=40),
        MatchedPair(device="nfet", w=10.0, l=8.0, fingers=40),
        MirrorSimple(device="nfet", w=2.5, l=16.0, ratio=1),
        MirrorSimple(device="pfet", w=6.0, l=16.0, ratio=1),
        MirrorClassAB(),
    ] + size_variants() + range_corners()


def size_variants() -> list:
    """Further sizes that signoff/primitives.toml holds to drc, lvs, pex and lef."""
    return [
        TriodeUnit(device="nfet", w=0.42, l=0.15, fingers=1, variant="min"),
        TriodeUnit(device="nfet", w=1.0, l=0.5, fingers=3, variant="f3"),
        TriodeUnit(device="nfet", w=0.5, l=14.0, fingers=4, variant="f4"),
        TriodeUnit(device="pfet", w=0.42, l=0.15, fingers=1, variant="min"),
        TriodeUnit(device="pfet", w=2.0, l=1.0, fingers=2, variant="f2"),
        ResString(w=0.35, l=0.51, segments=2, variant="min"),
        ResString(w=2.85, l=5.0, segments=3, variant="w2p85"),
    ] + tilings()


def range_corners() -> list:
    """The smallest and largest size that each generator takes, so that signoff holds both ends of every range."""
    largest_unit = dict(w=20.0, l=20.0, fingers=32)
    mirror_smallest = dict(nfet_w=0.42, nfet_l=0.5, nfet_cascode_l=0.5, nfet_units=2, nfet_cascode_units=2,
                           pfet_w=0.42, pfet_l=0.5, pfet_cascode_l=0.5, pfet_units=2, pfet_cascode_units=2,
                           switch_w=0.42, inverter_w=0.42)
    mirror_largest = dict(nfet_w=10.0, nfet_l=4.0, nfet_cascode_l=4.0, nfet_units=32, nfet_cascode_units=32,
                          pfet_w=10.0, pfet_l=10.0, pfet_cascode_l=4.0, pfet_units=10, pfet_cascode_units=10,
                          switch_w=10.0, inverter_w=10.0)
    return [
        TriodeUnit(device="nfet", **largest_unit, variant="max"),
        TriodeUnit(device="pfet", **largest_unit, variant="max"),
        TriodeTile(unit=TriodeUnit(w=0.42, l=0.15, ring=False), columns=1, rows=1, variant="min"),
        TriodeTile(unit=TriodeUnit(**largest_unit), columns=1, rows=8, variant="max"),
        TriodeTile(unit=TriodeUnit(**largest_unit, ring=False), columns=1, rows=1, variant="max"),
        UnitArray(unit=TriodeUnit(w=0.42, l=2.73, ring=False), groups=(Group("m1", 1, "gon", "s1"),),
                  columns=1, rows=1, dummy_rings=1, variant="min"),
        UnitArray(unit=TriodeUnit(w=0.5, l=20.0, ring=False), columns=31, rows=7, dummy_rings=3, variant="max"),
        MatchedPair(device="pfet", w=0.42, l=2.0, fingers=2, variant="min"),
        MatchedPair(device="pfet", w=11.0, l=20.0, fingers=64, variant="max"),
        MatchedPair(device="nfet", w=11.0, l=20.0, fingers=64, variant="max"),
        MirrorSimple(device="nfet", w=0.42, l=0.5, ratio=1, variant="min"),
        MirrorSimple(device="nfet", w=10.0, l=20.0, ratio=8, variant="max"),
        MirrorSimple(device="pfet", w=10.0, l=20.0, ratio=8, variant="max"),
        MirrorClassAB(**mirror_smallest, variant="min"),
        MirrorClassAB(**mirror_largest, variant="max"),
        ResString(w=5.73, l=1000.0, segments=64, variant="max"),
        GuardRing(kind="p", width=0.63, height=0.63, variant="min"),
        GuardRing(kind="p", width=300.0, height=300.0, variant="max"),
        GuardRing(kind="n", width=0.63, height=0.63, variant="min"),
        GuardRing(kind="n", width=300.0, height=300.0, variant="max"),
    ]


def tilings() -> list:
    """Two by two tilings of each unit form, plain and mirrored, which show that the units abut cleanly."""
    tiles = []
    for device in ("nfet", "pfet"):
        for ring in (True, False):
            unit = TriodeUnit(device=device, w=0.5, l=14.0, fingers=1, ring=ring)
            for mirror in (False, True):
                tiles.append(TriodeTile(unit=unit, columns=2, rows=2, mirror=mirror))
    return tiles


def check_names(cells: list) -> None:
    """Refuse two cells under one name, since the second would overwrite the first's views."""
    seen = {}
    for cell in cells:
        if cell.name in seen and seen[cell.name] != cell:
            raise CellError(f"two cells are named {cell.name}: {seen[cell.name]!r} and {cell!r}; give one a variant")
        seen[cell.name] = cell


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    parser.add_argument("--views", default=None, help="also copy netlists and LEF to this folder")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    cells = signed_off()
    check_names(cells)
    for cell in cells:
        paths = cell.write(out, overwrite=True)
        print(f"built {cell.name}: " + ", ".join(str(path) for path in paths.values()), flush=True)
        if arguments.views:
            views = Path(arguments.views)
            for kind in ("spice", "lef"):
                target = views / kind / paths[kind].name
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text(paths[kind].read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
