"""Pins that a router can reach: room for a via1, no enclosing metal, and the layer named in the LEF."""

import re

import klayout.db as db
import pytest

from hingecells.build import signed_off
from hingecells.cells import TriodeUnit
from hingecells.layout import Box, Pin

VIA = 150
ALONG = 85
ACROSS = 55


def takes_a_via(drawing, pin):
    """Tell whether a via1 with its enclosures fits wholly on the pin's metal, in either direction."""
    metal = drawing.region(pin.layer) & db.Region(pin.box.to_db())
    for width, height in ((VIA + 2 * ALONG, VIA + 2 * ACROSS), (VIA + 2 * ACROSS, VIA + 2 * ALONG)):
        # Shrink by one nm less than half the via's box, so that an exact fit leaves a sliver
        room = metal.sized(-(width // 2 - 1), -(height // 2 - 1), 2)
        if not room.is_empty():
            return True
    return False


def enclosed(drawing, pin):
    """Tell whether a hole of some shape on the pin's layer closes the pin in."""
    pin_region = db.Region(pin.box.to_db())
    for polygon in drawing.region(pin.layer).each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon([point for point in polygon.each_point_hole(hole)]))
            if (pin_region - inside).is_empty():
                return True
    return False


@pytest.mark.parametrize("cell", signed_off(), ids=lambda cell: cell.name)
def test_every_pin_takes_a_via_and_is_not_closed_in(cell):
    drawing = cell.draw()
    for pin in drawing.pins:
        print(f"{cell.name}: pin {pin.name} on {pin.layer}", flush=True)
        assert takes_a_via(drawing, pin), pin
        assert not enclosed(drawing, pin), pin


@pytest.mark.parametrize("cell", signed_off(), ids=lambda cell: cell.name)
def test_lef_names_the_layer_of_each_pin(cell):
    drawing = cell.draw()
    text = cell.lef(drawing)
    layers = dict(re.findall(r"^  PIN (\S+)\n(?:.*\n)*?      LAYER (\S+) ;", text, re.M))
    assert layers == {pin.name: pin.layer for pin in drawing.pins}


def test_met2_pins_sit_on_a_via_with_its_enclosures():
    drawing = TriodeUnit(w=0.42, l=0.15).draw()
    vias = [polygon.bbox() for polygon in drawing.region("via").each()]
    met1 = drawing.region("met1")
    for pin in drawing.pins:
        if pin.layer != "met2":
            continue
        inside = [via for via in vias if pin.box.to_db().contains(via.center())]
        assert len(inside) == 1, pin
        via = inside[0]
        assert (via.width(), via.height()) == (VIA, VIA)
        pad = pin.box.to_db()
        assert min(via.left - pad.left, pad.right - via.right) >= ACROSS
        assert min(via.bottom - pad.bottom, pad.top - via.top) >= ALONG
        for width, height in ((2 * ACROSS, 2 * ALONG), (2 * ALONG, 2 * ACROSS)):
            if (db.Region(via.enlarged(width // 2, height // 2)) - met1).is_empty():
                break
        else:
            raise AssertionError(f"met1 under {pin.name} does not enclose its via by via.4a and via.5a")


def test_old_pin_inside_the_ring_is_caught():
    drawing = TriodeUnit().draw()
    ring_side = [pin for pin in drawing.pins if pin.name == "b"][0].box
    inside = Box(ring_side.left + 1000, ring_side.top + 500, ring_side.left + 1290, ring_side.top + 790)
    drawing.box("met1", inside)
    assert enclosed(drawing, Pin("d", "met1", inside))
    assert not takes_a_via(drawing, Pin("d", "met1", inside))
