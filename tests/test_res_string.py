"""Resistor string: netlist, geometry and rejected fields."""

import re

import klayout.db as db
import pytest

from hingecells.cells import CellError, ResString
from hingecells.layout.rings import check_ring


def test_netlist_segments_dummies_and_ports():
    cell = ResString(w=0.35, l=10.0, segments=8)
    text = cell.spice()
    assert ".subckt res_string a b t1 t2 t3 t4 t5 t6 t7 sub" in text
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    active = [line for line in lines if line[0].startswith("XR")]
    dummies = [line for line in lines if line[0].startswith("XD")]
    assert [line[1:3] for line in active] == [["a", "t1"], ["t1", "t2"], ["t2", "t3"], ["t3", "t4"],
                                              ["t4", "t5"], ["t5", "t6"], ["t6", "t7"], ["t7", "b"]]
    assert all(line[3:] == ["sub", "sky130_fd_pr__res_xhigh_po_0p35", "l=10"] for line in active)
    assert [line[1:4] for line in dummies] == [["sub", "sub", "sub"]] * 2


def test_model_follows_width():
    assert ResString(w=1.41, l=5.0, segments=2).model == "sky130_fd_pr__res_xhigh_po_1p41"


@pytest.mark.parametrize("segments", [2, 3, 8])
def test_markers_heads_and_pins(segments):
    cell = ResString(w=0.35, l=4.0, segments=segments)
    drawing = cell.draw()
    markers = list(drawing.region("poly_res").each())
    assert len(markers) == segments + 2
    for marker in markers:
        assert (marker.bbox().width(), marker.bbox().height()) == (350, 4000)

    # Check that every head has a contact slot at both ends
    licon = drawing.region("licon")
    for marker in markers:
        box = marker.bbox()
        above = db.Region(db.Box(box.left, box.top, box.right, box.top + 2080))
        below = db.Region(db.Box(box.left, box.bottom - 2080, box.right, box.bottom))
        assert licon.interacting(above).count() >= 1
        assert licon.interacting(below).count() >= 1

    assert sorted(pin.name for pin in drawing.pins) == sorted(cell.ports)
    metal = drawing.region("met1")
    for pin in drawing.pins:
        assert (db.Region(pin.box.to_db()) - metal).is_empty()


def test_resistor_layers_cover_the_poly():
    drawing = ResString().draw()
    poly = drawing.region("poly")
    for layer in ("urpm", "psdm", "npc"):
        assert (poly - drawing.region(layer)).is_empty(), layer
    assert drawing.region("urpm").bbox().width() >= 1270


def test_ring_closed_and_tied_to_sub(built, kit):
    check_ring(built["res_string"]["gds"], kit, "sub", "res_string")


@pytest.mark.parametrize("fields, message", [
    (dict(w=0.4), "not a res_xhigh_po width"),
    (dict(w="0.35"), "must be a number"),
    (dict(l=10.002), "off the 0.005 um grid"),
    (dict(l=0.505), "under the kit's minimum of 0.51"),
    (dict(segments=1), "outside 2 to 64"),
    (dict(segments=8.0), "must be a whole number"),
])
def test_rejected_fields(fields, message):
    with pytest.raises(CellError, match=re.escape(message)):
        ResString(**fields)


def test_shortest_body_is_taken():
    assert ResString(w=0.35, l=0.51, segments=2).l == 0.51
