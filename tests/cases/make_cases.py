"""Damaged copies of the built GDS for the layout check cases."""

from __future__ import annotations

import sys
import tomllib
from pathlib import Path

import klayout.db as db

from hingecells import kits
from hingecells.kits import Kit

TABLE = Path(__file__).resolve().parent / "cases.toml"


class CaseError(RuntimeError):
    """A built cell that offers no place for the damage asked of it."""


def load_table(path: Path = TABLE) -> list[dict]:
    return tomllib.loads(Path(path).read_text())["case"]


def layer(layout: db.Layout, kit: Kit, name: str) -> int:
    entry = kit.layer(name)
    return layout.layer(entry.layer, entry.datatype)


def region(top: db.Cell, index: int) -> db.Region:
    merged = db.Region(top.shapes(index)).merged(True, 0)
    merged.min_coherence = True
    return merged


def replace(top: db.Cell, index: int, shapes: db.Region) -> None:
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)


# Ring geometry

def ring_frame(layout: db.Layout, top: db.Cell, kit: Kit) -> tuple[db.Box, db.Box]:
    """The outer and inner box of the guard ring, the one tap polygon with a hole."""
    rings = [polygon.dup() for polygon in region(top, layer(layout, kit, "tap")).each() if polygon.holes() == 1]
    if len(rings) != 1:
        raise CaseError(f"{top.name}: expected one tap polygon with a hole, found {len(rings)}")
    ring = rings[0]
    hole = db.Polygon([point for point in ring.each_point_hole(0)])
    return ring.bbox(), hole.bbox()


def side_of(box: db.Box, inner: db.Box) -> str:
    """The side of the ring that holds a shape, from where its centre lies."""
    centre = box.center()
    if centre.y < inner.bottom:
        return "bottom"
    if centre.y > inner.top:
        return "top"
    return "left" if centre.x < inner.left else "right"


def ring_cuts(layout: db.Layout, top: db.Cell, kit: Kit, name: str) -> list[db.Shape]:
    """The shapes of a cut layer that lie on the ring, between its outer and inner box."""
    outer, inner = ring_frame(layout, top, kit)
    band = db.Region(outer) - db.Region(inner)
    found = []
    for shape in top.shapes(layer(layout, kit, name)).each():
        if not db.Region(shape.polygon).inside(band).is_empty():
            found.append(shape)
    if not found:
        raise CaseError(f"{top.name}: no {name} on the ring")
    return found


# Ring damage

def unchanged(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    return top


def one_gap(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Cut the bottom side of the tap ring once, at its middle, as wide as the side."""
    outer, inner = ring_frame(layout, top, kit)
    width = inner.bottom - outer.bottom
    middle = outer.center().x
    gap = db.Box(middle - width // 2, outer.bottom - width, middle + width // 2, inner.bottom + width)
    index = layer(layout, kit, "tap")
    replace(top, index, region(top, index) - db.Region(gap))
    return top


def corner_touch(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Take out the lower-left corner square of the tap, so the two bars meet at one point."""
    outer, inner = ring_frame(layout, top, kit)
    index = layer(layout, kit, "tap")
    replace(top, index, region(top, index) - db.Region(db.Box(outer.left, outer.bottom, inner.left, inner.bottom)))
    return top


def no_contacts(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    top.shapes(layer(layout, kit, "licon")).clear()
    return top


def no_label(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    for name in ("met1_label", "li1_label"):
        top.shapes(layer(layout, kit, name)).clear()
    return top


def contacts_outside(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Move every ring licon outward until it touches the outer edge of the tap from outside."""
    outer, inner = ring_frame(layout, top, kit)
    for shape in ring_cuts(layout, top, kit, "licon"):
        box = shape.bbox()
        shift = {
            "bottom": db.Vector(0, outer.bottom - box.top),
            "top": db.Vector(0, outer.top - box.bottom),
            "left": db.Vector(outer.left - box.right, 0),
            "right": db.Vector(outer.right - box.left, 0),
        }[side_of(box, inner)]
        shape.transform(db.Trans(shift))
    return top


def strap(layout: db.Layout, top: db.Cell, kit: Kit, metal: str, net: str) -> db.Cell:
    """Place a subcell whose strap on the metal overlaps the ring's right side and carries another label.

    The label stands on the part of the strap beyond the ring, so it can only
    reach the ring through the strap.
    """
    outer, inner = ring_frame(layout, top, kit)
    width = outer.right - inner.right
    cell = layout.create_cell("strap")
    cell.shapes(layer(layout, kit, metal)).insert(db.Box(0, 0, 3 * width, width))
    label = db.Text(net, db.Trans(db.Vector(5 * width // 2, width // 2)))
    cell.shapes(layer(layout, kit, f"{metal}_label")).insert(label)
    place = db.Vector(outer.right - width // 2, outer.center().y - width // 2)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(place)))
    return top


def short_on_met1(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    return strap(layout, top, kit, "met1", "vss")


def short_on_li1(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    return strap(layout, top, kit, "li1", "vss")


def short_on_met2(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Place a subcell with a via1 on the ring's right side under a met2 strap that carries another label."""
    outer, inner = ring_frame(layout, top, kit)
    width = outer.right - inner.right
    via = 150
    cell = layout.create_cell("met2_strap")
    low = (width - via) // 2
    cell.shapes(layer(layout, kit, "via")).insert(db.Box(low, low, low + via, low + via))
    cell.shapes(layer(layout, kit, "met2")).insert(db.Box(0, 0, 4 * width, width))
    label = db.Text("vss", db.Trans(db.Vector(7 * width // 2, width // 2)))
    cell.shapes(layer(layout, kit, "met2_label")).insert(label)
    place = db.Vector(inner.right, outer.center().y - width // 2)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(place)))
    return top


def as_subcell(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Place the cell, turned a quarter and moved, as the one instance of a new top cell."""
    block = layout.create_cell("block")
    block.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90, db.Vector(20_000, 10_000))))
    return block


def no_contacts_as_subcell(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    return as_subcell(layout, no_contacts(layout, top, kit), kit)


# Resistor head geometry

def chosen_head(layout: db.Layout, top: db.Cell, kit: Kit) -> tuple[db.Polygon, db.Polygon]:
    """The lower head of the second resistor from the left, the first active segment of a string."""
    markers = sorted((polygon.dup() for polygon in region(top, layer(layout, kit, "poly_res")).each()),
                     key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if not markers:
        raise CaseError(f"{top.name}: no resistor marker")
    marker = markers[1] if len(markers) > 1 else markers[0]
    body = db.Region(marker)
    poly = region(top, layer(layout, kit, "poly"))
    beyond = (poly.overlapping(body) - region(top, layer(layout, kit, "poly_res"))).merged(True, 0)
    heads = sorted((polygon.dup() for polygon in beyond.interacting(body).each()),
                   key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    if len(heads) != 2:
        raise CaseError(f"{top.name}: resistor at {marker.bbox()} has {len(heads)} heads")
    return marker, heads[0]


def head_contacts(layout: db.Layout, top: db.Cell, kit: Kit, head: db.Polygon) -> list[db.Shape]:
    inside = [shape for shape in top.shapes(layer(layout, kit, "licon")).each()
              if not db.Region(shape.polygon).inside(db.Region(head)).is_empty()]
    if not inside:
        raise CaseError(f"{top.name}: no licon in the head at {head.bbox()}")
    return sorted(inside, key=lambda shape: (shape.bbox().left, shape.bbox().bottom))


def into_body(box: db.Box, marker: db.Box, head: db.Box, gap: int) -> db.Vector:
    """The move that brings a head licon across the marker edge, gap short of touching it."""
    if head.top <= marker.bottom:
        return db.Vector(0, marker.bottom + gap - box.bottom)
    if head.bottom >= marker.top:
        return db.Vector(0, marker.top - gap - box.top)
    if head.right <= marker.left:
        return db.Vector(marker.left + gap - box.left, 0)
    return db.Vector(marker.right - gap - box.right, 0)


# Resistor head damage

def head_without_contacts(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    marker, head = chosen_head(layout, top, kit)
    for shape in head_contacts(layout, top, kit, head):
        top.shapes(shape.layer).erase(shape)
    return top


def head_with_one_contact(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    marker, head = chosen_head(layout, top, kit)
    for shape in head_contacts(layout, top, kit, head)[1:]:
        top.shapes(shape.layer).erase(shape)
    return top


def head_contacts_touch_body(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Move every licon of the head into the body, where it touches the head and marker edge."""
    marker, head = chosen_head(layout, top, kit)
    for shape in head_contacts(layout, top, kit, head):
        shape.transform(db.Trans(into_body(shape.bbox(), marker.bbox(), head.bbox(), 0)))
    return top


def head_one_contact_in_body(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Move one licon of the head wholly into the body, clear of the edge by its own length."""
    marker, head = chosen_head(layout, top, kit)
    shape = head_contacts(layout, top, kit, head)[0]
    box = shape.bbox()
    gap = min(box.width(), box.height())
    shape.transform(db.Trans(into_body(box, marker.bbox(), head.bbox(), gap)))
    return top


# Guard ring and dummy damage

def ring_implant(layout: db.Layout, top: db.Cell, kit: Kit) -> str:
    """The implant that covers the ring: psdm for a p+ ring, nsdm for an n+ ring."""
    outer, inner = ring_frame(layout, top, kit)
    band = db.Region(outer) - db.Region(inner)
    for name in ("psdm", "nsdm"):
        if (band - region(top, layer(layout, kit, name))).is_empty():
            return name
    raise CaseError(f"{top.name}: the ring has no single implant")


def wrong_kind(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Give the ring the other kind: a p+ ring becomes n+ in a well of its own, an n+ ring p+ out of its well."""
    outer, inner = ring_frame(layout, top, kit)
    band = db.Region(outer) - db.Region(inner)
    implant = ring_implant(layout, top, kit)
    other = "nsdm" if implant == "psdm" else "psdm"
    index = layer(layout, kit, implant)
    replace(top, index, region(top, index) - band.sized(125))
    top.shapes(layer(layout, kit, other)).insert(band)
    well = layer(layout, kit, "nwell")
    if other == "nsdm":
        top.shapes(well).insert(band.sized(180))
    else:
        replace(top, well, region(top, well) - band.sized(180))
    return top


def mixed_kind(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Take the implant off the ring's top side only, so the ring is of no one kind."""
    outer, inner = ring_frame(layout, top, kit)
    index = layer(layout, kit, ring_implant(layout, top, kit))
    top_side = db.Region(db.Box(outer.left - 200, inner.top, outer.right + 200, outer.top + 200))
    replace(top, index, region(top, index) - top_side)
    return top


def no_ring_label(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Take away the labels that stand on the ring's met1, so the ring is tied to no pin."""
    outer, inner = ring_frame(layout, top, kit)
    band = db.Region(outer) - db.Region(inner)
    index = layer(layout, kit, "met1_label")
    doomed = [shape for shape in top.shapes(index).each() if shape.is_text()
              and band.interacting(db.Region(db.Box(shape.text.x - 1, shape.text.y - 1,
                                                    shape.text.x + 1, shape.text.y + 1))).count()]
    if not doomed:
        raise CaseError(f"{top.name}: no label on the ring")
    for shape in doomed:
        top.shapes(index).erase(shape)
    return top


def without_label(layout: db.Layout, top: db.Cell, kit: Kit, name: str) -> db.Cell:
    index = layer(layout, kit, "met2_label")
    doomed = [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text_string == name]
    if not doomed:
        raise CaseError(f"{top.name}: no label {name} on met2")
    for shape in doomed:
        top.shapes(index).erase(shape)
    return top


def no_gate_label(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Take away the label g, so the gate reaches no pin and floats."""
    return without_label(layout, top, kit, "g")


def no_drain_label(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Take away the label d, so the drains reach only the fingers of their own device."""
    return without_label(layout, top, kit, "d")


def no_top_label_g0(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    """Take the top cell's own label g0 away, and leave the unit subcell's terminal label g in place."""
    index = layer(layout, kit, "met2_label")
    doomed = [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text_string == "g0"]
    if not doomed:
        raise CaseError(f"{top.name}: no label g0 in the top cell")
    for shape in doomed:
        top.shapes(index).erase(shape)
    return top


def gate_boxes(layout: db.Layout, top: db.Cell, kit: Kit) -> list[db.Box]:
    gates = region(top, layer(layout, kit, "poly")) & region(top, layer(layout, kit, "diff"))
    boxes = [polygon.bbox() for polygon in gates.each()]
    if not boxes:
        raise CaseError(f"{top.name}: no gate")
    return boxes


def without_outer_row(layout: db.Layout, top: db.Cell, kit: Kit, side: str) -> db.Cell:
    """Take the diffusion and poly of the outermost row or column of units on one side."""
    boxes = gate_boxes(layout, top, kit)
    pick = {"above": lambda box: box.top, "below": lambda box: -box.bottom,
            "right": lambda box: box.right, "left": lambda box: -box.left}[side]
    edge = max(pick(box) for box in boxes)
    outer = [box for box in boxes if pick(box) == edge]
    span = outer[0]
    for box in outer:
        span += box

    # Reach past the gates to their diffusion ends and contact bars, short of the next unit's diffusion
    if side in ("above", "below"):
        height = span.height()
        doomed = db.Region(db.Box(span.left - 1000, span.bottom - height, span.right + 1000, span.top + height))
    else:
        doomed = db.Region(db.Box(span.left - 400, span.bottom - 1000, span.right + 400, span.top + 1000))
    for name in ("diff", "poly"):
        index = layer(layout, kit, name)
        replace(top, index, region(top, index) - doomed)
    return top


def no_dummies_above(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    return without_outer_row(layout, top, kit, "above")


def no_dummies_below(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    return without_outer_row(layout, top, kit, "below")


def no_dummies_left(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    return without_outer_row(layout, top, kit, "left")


def no_dummies_right(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    return without_outer_row(layout, top, kit, "right")


def tile_rings(layout: db.Layout, top: db.Cell, kit: Kit) -> list[db.Polygon]:
    rings = sorted((polygon.dup() for polygon in region(top, layer(layout, kit, "tap")).each()
                    if polygon.holes() == 1), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    if len(rings) < 2:
        raise CaseError(f"{top.name}: fewer than two rings")
    return rings


def open_ring(layout: db.Layout, top: db.Cell, kit: Kit, ring: db.Polygon) -> db.Cell:
    """Cut one ring's bottom side at its middle."""
    outer = ring.bbox()
    hole = db.Polygon([point for point in ring.each_point_hole(0)]).bbox()
    width = hole.bottom - outer.bottom
    middle = outer.center().x
    gap = db.Box(middle - width // 2, outer.bottom - 1, middle + width // 2, hole.bottom + 1)
    index = layer(layout, kit, "tap")
    replace(top, index, region(top, index) - db.Region(gap))
    return top


def first_ring_open(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    return open_ring(layout, top, kit, tile_rings(layout, top, kit)[0])


def last_ring_open(layout: db.Layout, top: db.Cell, kit: Kit) -> db.Cell:
    return open_ring(layout, top, kit, tile_rings(layout, top, kit)[-1])


DAMAGE = {function.__name__: function for function in (
    unchanged, one_gap, corner_touch, no_contacts, no_label, contacts_outside, short_on_met1, short_on_li1, short_on_met2,
    as_subcell, no_contacts_as_subcell, head_without_contacts, head_with_one_contact,
    head_contacts_touch_body, head_one_contact_in_body, wrong_kind, mixed_kind, no_ring_label, no_gate_label, no_drain_label,
    no_dummies_above, no_dummies_below, no_dummies_left, no_dummies_right, first_ring_open, last_ring_open,
    no_top_label_g0,
)}


def make_case(case: dict, gds_folder: Path, out_folder: Path, kit: Kit) -> Path:
    """Read the source cell, flatten it, damage it and write the case.

    Each damage finds its place from the cell's geometry (the ring is the tap
    polygon with a hole, a head is the poly beyond a poly_res marker) and never
    from fixed coordinates, so the cases follow the cells when their sizes change.
    """
    layout = db.Layout()
    layout.read(str(Path(gds_folder) / f"{case['source']}.gds"))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CaseError(f"{case['source']}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if case.get("flatten", True):
        top.flatten(-1, True)
    DAMAGE[case["damage"]](layout, top, kit)
    path = Path(out_folder) / f"{case['name']}.gds"
    layout.write(str(path))
    return path


def make_cases(gds_folder: Path, out_folder: Path, table: Path = TABLE) -> dict[str, Path]:
    """Write every case of the table and return its path by case name."""
    kit = kits.load("sky130")
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for case in load_table(table):
        paths[case["name"]] = make_case(case, gds_folder, out_folder, kit)
        print(f"wrote {case['name']}: {case['damage']} on {case['source']}", flush=True)
    return paths


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python tests/cases/make_cases.py BUILD_GDS_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    make_cases(Path(argv[0]), Path(argv[1]))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
