"""Reading a built GDS for the project's own layout checks."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from hingecells.kits import Kit


class LayoutCheckError(ValueError):
    """A built layout that a check refuses, or a GDS that cannot be read."""


class BuiltLayout:
    """The single top cell of a built GDS, with merged regions by layer name."""

    def __init__(self, path: Path, kit: Kit, error: type[LayoutCheckError] = LayoutCheckError):
        path = Path(path)
        if not path.is_file():
            raise error(f"{path}: no such GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as failure:
            raise error(f"{path}: not a readable GDS file: {failure}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise error(f"{path}: expected one top cell, found {len(tops)}")
        self.path = path
        self.kit = kit
        self.top = tops[0]
        self.name = self.top.name

    def index(self, name: str) -> int:
        entry = self.kit.layer(name)
        return self.layout.layer(entry.layer, entry.datatype)

    def region(self, name: str) -> db.Region:
        entry = self.kit.layer(name)
        index = self.layout.find_layer(entry.layer, entry.datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()


def run_checks(usage: str, arguments: list[str], group: int, check) -> int:
    """Run a check on groups of command-line arguments and print PASS or FAIL for each."""
    import sys

    from hingecells import kits

    if not arguments or len(arguments) % group:
        print(f"usage: {usage}", file=sys.stderr)
        return 2
    kit = kits.load("sky130")
    failed = 0
    for start in range(0, len(arguments), group):
        chunk = arguments[start:start + group]
        try:
            message = check(kit, *chunk)
        except LayoutCheckError as error:
            print(f"FAIL {chunk[0]}: {error}", flush=True)
            failed += 1
        else:
            print(f"PASS {chunk[0]}: {message}", flush=True)
    return 1 if failed else 0
