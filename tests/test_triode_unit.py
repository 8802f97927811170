"""Triode unit: netlist, geometry and rejected fields."""

import re

import klayout.db as db
import pytest

from hingecells.cells import CellError, TriodeUnit
from hingecells.layout.rings import check_ring


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


@pytest.mark.parametrize("device, model", [("nfet", "sky130_fd_pr__nfet_01v8"), ("pfet", "sky130_fd_pr__pfet_01v8")])
def test_netlist_devices_sizes_and_ports(device, model):
    cell = TriodeUnit(device=device, w=0.5, l=14.0, fingers=1)
    text = cell.spice()
    assert re.search(rf"^\.subckt {cell.name} d g s b$", text, re.M)
    assert devices(text) == [["XM1", "d", "g", "s", "b", model, "w=0.5", "l=14"]]
    assert text.rstrip().endswith(f".ends {cell.name}")


def test_fingers_repeat_the_device_without_m():
    text = TriodeUnit(w=1.0, l=2.0, fingers=3).spice()
    assert len(devices(text)) == 3
    assert " m=" not in text


@pytest.mark.parametrize("fingers", [1, 2, 3])
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_gate_area_is_w_times_l_per_finger(device, fingers):
    cell = TriodeUnit(device=device, w=0.5, l=2.0, fingers=fingers)
    drawing = cell.draw()
    gates = drawing.region("poly") & drawing.region("diff")
    assert gates.count() == fingers
    assert gates.area() == pytest.approx(fingers * 500 * 2000)
    for gate in gates.each():
        assert gate.bbox().width() == 2000 and gate.bbox().height() == 500


@pytest.mark.parametrize("device, implant", [("nfet", "nsdm"), ("pfet", "psdm")])
def test_implant_and_well(device, implant):
    drawing = TriodeUnit(device=device).draw()
    diff = drawing.region("diff")
    assert (diff - drawing.region(implant)).is_empty()
    if device == "pfet":
        assert (diff.sized(180) - drawing.region("nwell")).is_empty()
        assert (drawing.region("tap") - drawing.region("nsdm")).is_empty()
    else:
        assert drawing.region("nwell").is_empty()
        assert (drawing.region("tap") - drawing.region("psdm")).is_empty()


@pytest.mark.parametrize("ring", [True, False])
@pytest.mark.parametrize("fingers", [1, 2, 4])
def test_pins_on_their_metal_and_origin(fingers, ring):
    cell = TriodeUnit(fingers=fingers, l=1.0, ring=ring)
    drawing = cell.draw()
    box = drawing.cell.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert sorted(pin.name for pin in drawing.pins) == sorted(cell.ports)
    for pin in drawing.pins:
        assert pin.layer == ("met1" if pin.name == "b" else "met2"), pin
        assert (db.Region(pin.box.to_db()) - drawing.region(pin.layer)).is_empty(), pin


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_bare_unit_has_no_ring_and_fills_its_edge(device):
    cell = TriodeUnit(device=device, ring=False)
    drawing = cell.draw()
    assert cell.name == ("triode_unit_bare" if device == "nfet" else "triode_unit_p_bare")
    assert cell.ports == ["d", "g", "s"] and cell.terminals == ["d", "g", "s", "b"]
    assert ".subckt triode_unit" in cell.spice() and " d g s b\n" in cell.spice()
    assert drawing.region("tap").is_empty()
    implant = drawing.region("nsdm" if device == "nfet" else "psdm")
    assert implant.bbox() == drawing.cell.bbox()
    if device == "pfet":
        assert drawing.region("nwell").bbox() == drawing.cell.bbox()


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_ring_keeps_half_a_tap_spacing_from_the_edge(device):
    drawing = TriodeUnit(device=device).draw()
    box = drawing.cell.bbox()
    tap = drawing.region("tap").bbox()
    margins = {tap.left - box.left, tap.bottom - box.bottom, box.right - tap.right, box.top - tap.top}
    assert margins == {135 if device == "nfet" else 180}
    assert 2 * min(margins) >= 270


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_ring_closed_and_tied_to_b(built, kit, device):
    name = "triode_unit" if device == "nfet" else "triode_unit_p"
    report = check_ring(built[name]["gds"], kit, "b", name)
    assert (report.tap_pieces, report.tap_holes) == (1, 1)


@pytest.mark.parametrize("fields, message", [
    (dict(w=0.502), "off the 0.005 um grid"),
    (dict(l=14.001), "off the 0.005 um grid"),
    (dict(w=0.415), "under the kit's minimum of 0.42"),
    (dict(l=0.145), "under the kit's minimum of 0.15"),
    (dict(w="0.5"), "must be a number"),
    (dict(l=None), "must be a number"),
    (dict(w=True), "must be a number"),
    (dict(fingers=0), "outside 1 to 32"),
    (dict(fingers=33), "outside 1 to 32"),
    (dict(fingers=1.0), "must be a whole number"),
    (dict(device="nfet_lvt"), "must be one of nfet, pfet"),
])
def test_rejected_fields(fields, message):
    with pytest.raises(CellError, match=re.escape(message)):
        TriodeUnit(**fields)


def test_smallest_sizes_are_taken():
    cell = TriodeUnit(w=0.42, l=0.15, fingers=2)
    assert len(cell.draw().pins) == 4
