"""Reading a built GDS for the project's own layout checks."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hingecells.kits import Kit


class LayoutCheckError(ValueError):
    """A built layout that a check refuses, or a GDS that cannot be read."""


@dataclass(frozen=True)
class Cut:
    """A cut layer that joins a lower conductor to an upper one where it overlaps both."""

    lower: str
    cut: str
    upper: str


# Tap to met3, the stack of a guard ring and of anything strapped to it
RING_STACK = (Cut("tap", "licon", "li1"), Cut("li1", "mcon", "met1"), Cut("met1", "via", "met2"),
              Cut("met2", "via2", "met3"))

# Label layers and the conductor that each one names
LABELS = {"li1_label": "li1", "met1_label": "met1", "met2_label": "met2", "met3_label": "met3"}


class BuiltLayout:
    """The single top cell of a built GDS, flattened, with merged regions by layer name.

    Regions are merged with min_coherence, so that two shapes that meet at one
    corner stay two pieces, as they are on the wafer.
    """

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
        self.derived: dict[str, db.Region] = {}

        # Note the labels of the top cell itself, which are the cell's pins
        own = {(text, point.x, point.y) for name in LABELS for text, point in self.labels(name)}
        self.pins = {text for text, _, _ in own}

        # Note the subcells' terminals, less any that a label of the top cell repeats in place
        self.terminals = self.subcell_terminals() - own

        # Flatten the top cell, texts included, so a block of subcells is judged whole
        self.top.flatten(-1, True)

    def subcell_terminals(self) -> set[tuple[str, int, int]]:
        """Labels of subcells that stand on their own cell's pin shape, by text and point in the top cell.

        Such a label names a terminal of the subcell, which the block may tie
        to any of its nets, as a dummy's d, g and s are tied to the ring.
        """
        found = set()
        for label_name, conductor in LABELS.items():
            entry = self.kit.layer(label_name)
            index = self.layout.find_layer(entry.layer, entry.datatype)
            pin = self.kit.layer(f"{conductor}_pin")
            pin_index = self.layout.find_layer(pin.layer, pin.datatype)
            if index is None or pin_index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shapes.cell_index() != self.top.cell_index() and shape.is_text():
                    point = db.Point(shape.text.x, shape.text.y)
                    held = self.layout.cell(shapes.cell_index()).shapes(pin_index)
                    if any(other.bbox().contains(point) for other in held.each()):
                        placed = shapes.trans() * point
                        found.add((shape.text_string, placed.x, placed.y))
                shapes.next()
        return found

    def define(self, name: str, region: db.Region) -> None:
        """Add a layer made from others, such as the source and drain diffusion."""
        merged = region.merged(True, 0)
        merged.min_coherence = True
        self.derived[name] = merged

    def index(self, name: str) -> int:
        entry = self.kit.layer(name)
        return self.layout.layer(entry.layer, entry.datatype)

    def region(self, name: str) -> db.Region:
        if name in self.derived:
            return self.derived[name].dup()
        entry = self.kit.layer(name)
        index = self.layout.find_layer(entry.layer, entry.datatype)
        region = db.Region() if index is None else db.Region(self.top.shapes(index))
        merged = region.merged(True, 0)
        merged.min_coherence = True
        return merged

    def polygons(self, name: str) -> list[db.Polygon]:
        return [polygon.dup() for polygon in self.region(name).each()]

    def labels(self, name: str) -> list[tuple[str, db.Point]]:
        """Every text on a label layer, with the point it stands at."""
        entry = self.kit.layer(name)
        index = self.layout.find_layer(entry.layer, entry.datatype)
        if index is None:
            return []
        return [(shape.text_string, db.Point(shape.text.x, shape.text.y))
                for shape in self.top.shapes(index).each() if shape.is_text()]


class PolygonIndex:
    """Polygons of one layer, bucketed on a square tile for lookups by box."""

    TILE = 10_000

    def __init__(self, polygons: list[db.Polygon]):
        self.polygons = polygons
        self.boxes = [polygon.bbox() for polygon in polygons]
        self.tiles: dict[tuple[int, int], list[int]] = {}
        for number, box in enumerate(self.boxes):
            for tile in self._tiles(box):
                self.tiles.setdefault(tile, []).append(number)

    def _tiles(self, box: db.Box):
        for x in range(box.left // self.TILE, box.right // self.TILE + 1):
            for y in range(box.bottom // self.TILE, box.top // self.TILE + 1):
                yield x, y

    def near(self, box: db.Box) -> list[int]:
        """Polygons whose bounding box meets the box, touching included."""
        found = set()
        for tile in self._tiles(box):
            for number in self.tiles.get(tile, ()):
                if self.boxes[number].touches(box):
                    found.add(number)
        return sorted(found)


@dataclass
class Net:
    """One connected group of conductor polygons, and the labels that stand on it."""

    polygons: dict[str, list[db.Polygon]] = field(default_factory=dict)
    labels: set[str] = field(default_factory=set)
    claimed: set[str] = field(default_factory=set)

    def region(self, layer: str) -> db.Region:
        region = db.Region()
        for polygon in self.polygons.get(layer, []):
            region.insert(polygon)
        return region

    def holds(self, layer: str) -> bool:
        return bool(self.polygons.get(layer))


def overlap_area(*polygons: db.Polygon) -> int:
    """The area shared by every polygon given, zero where they only touch."""
    common = db.Region(polygons[0])
    for polygon in polygons[1:]:
        common &= db.Region(polygon)
    return common.area()


def nets(built: BuiltLayout, stack: tuple[Cut, ...] = RING_STACK,
         labels: dict[str, str] = LABELS) -> list[Net]:
    """Group the conductors of a stack into nets and attach the labels that stand on them.

    A cut joins a lower and an upper polygon only where all three share area;
    shapes that merely touch stay apart.
    """
    layers = []
    for level in stack:
        for name in (level.lower, level.cut, level.upper):
            if name not in layers:
                layers.append(name)
    indexes = {name: PolygonIndex(built.polygons(name)) for name in layers}

    # Give every polygon a node of its own
    parent: dict[tuple[str, int], tuple[str, int]] = {}
    for name, index in indexes.items():
        for number in range(len(index.polygons)):
            parent[name, number] = name, number

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[find(first)] = find(second)

    # Join each cut to the lower and upper polygons it overlaps together
    for level in stack:
        lower, upper = indexes[level.lower], indexes[level.upper]
        for number, cut in enumerate(indexes[level.cut].polygons):
            for below in lower.near(cut.bbox()):
                for above in upper.near(cut.bbox()):
                    if overlap_area(cut, lower.polygons[below], upper.polygons[above]) > 0:
                        join((level.cut, number), (level.lower, below))
                        join((level.cut, number), (level.upper, above))

    # Collect the polygons of each net
    grouped: dict[tuple[str, int], Net] = {}
    for node in parent:
        name, number = node
        net = grouped.setdefault(find(node), Net())
        net.polygons.setdefault(name, []).append(indexes[name].polygons[number])

    # Attach each label to every conductor polygon that holds its point
    for label_layer, conductor in labels.items():
        if conductor not in indexes:
            continue
        index = indexes[conductor]
        for text, point in built.labels(label_layer):
            for number in index.near(db.Box(point, point)):
                if index.polygons[number].inside(point):
                    net = grouped[find((conductor, number))]
                    net.labels.add(text)
                    if (text, point.x, point.y) not in built.terminals:
                        net.claimed.add(text)
    return list(grouped.values())


def run_checks(usage: str, arguments: list[str], group: int, check) -> int:
    """Run a check on groups of command-line arguments and print PASS or FAIL for each.

    Any failure inside one check is that file's verdict, so the files after it are
    still judged.
    """
    import sys

    from hingecells import kits

    if not arguments or len(arguments) % group:
        print(f"usage: {usage}", file=sys.stderr)
        return 2
    chunks = [arguments[start:start + group] for start in range(0, len(arguments), group)]

    # Load the kit, failing every file when it cannot be read
    try:
        kit = kits.load("sky130")
    except Exception as error:
        for chunk in chunks:
            print(f"FAIL {chunk[0]}: kit not loaded: {type(error).__name__}: {error}", flush=True)
        return 1

    # Judge each file on its own
    failed = 0
    for chunk in chunks:
        try:
            message = check(kit, *chunk)
        except LayoutCheckError as error:
            print(f"FAIL {chunk[0]}: {error}", flush=True)
            failed += 1
        except Exception as error:
            print(f"FAIL {chunk[0]}: check stopped on {type(error).__name__}: {error}", flush=True)
            failed += 1
        else:
            print(f"PASS {chunk[0]}: {message}", flush=True)
    return 1 if failed else 0
