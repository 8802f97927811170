"""Triode tiles: units abutted at their LEF pitch, plain and mirrored."""

import re

import klayout.db as db
import pytest

from hingecells.cells import CellError, TriodeTile, TriodeUnit
from hingecells.layout.rings import check_ring


def lef_size(cell):
    size = re.search(r"SIZE (\S+) BY (\S+) ;", cell.lef())
    return round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("ring", [True, False])
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_units_sit_at_their_lef_pitch(device, ring, mirror):
    unit = TriodeUnit(device=device, ring=ring)
    tile = TriodeTile(unit=unit, columns=2, rows=2, mirror=mirror)
    drawing = tile.draw()
    pitch_x, pitch_y = lef_size(unit)
    print(f"{tile.name}: unit pitch {pitch_x} by {pitch_y} nm", flush=True)
    placed = []
    for instance in drawing.cell.each_inst():
        box = instance.bbox()
        placed.append((box.left, box.bottom, instance.trans.to_s().split()[0] != "r0"))
    offset = min(left for left, _, _ in placed), min(bottom for _, bottom, _ in placed)
    corners = sorted((left - offset[0], bottom - offset[1], turned) for left, bottom, turned in placed)
    expected = [(0, 0, False), (0, pitch_y, mirror), (pitch_x, 0, mirror), (pitch_x, pitch_y, mirror)]
    assert corners == expected


def test_ports_netlist_and_no_multiplier():
    tile = TriodeTile(unit=TriodeUnit(), columns=2, rows=2)
    assert tile.ports == ["d0", "g0", "s0", "d1", "g1", "s1", "d2", "g2", "s2", "d3", "g3", "s3", "b"]
    text = tile.spice()
    assert re.search(r"^\.subckt triode_unit_w0p5_l14_f1 d g s b$", text, re.M)
    assert re.search(r"^\.subckt triode_tile d0 g0 s0 .* s3 b$", text, re.M)
    instances = [line.split() for line in text.splitlines() if line.startswith("X") and "triode_unit" in line.split()[-1]]
    assert instances == [[f"X{k}", f"d{k}", f"g{k}", f"s{k}", "b", "triode_unit_w0p5_l14_f1"] for k in range(4)]
    assert " m=" not in text


def test_names_follow_every_field():
    names = {TriodeTile(unit=TriodeUnit(device=device, ring=ring), mirror=mirror).name
             for device in ("nfet", "pfet") for ring in (True, False) for mirror in (False, True)}
    assert len(names) == 8
    assert TriodeTile(unit=TriodeUnit(device="pfet", ring=False), mirror=True).name == "triode_tile_p_bare_mirrored"


@pytest.mark.parametrize("name", ["triode_tile_bare", "triode_tile_p_bare_mirrored"])
def test_bare_tile_has_one_closed_ring_on_b(built, kit, name):
    report = check_ring(built[name]["gds"], kit, "b", name)
    assert (report.tap_pieces, report.tap_holes) == (1, 1)


def test_ringed_tile_joins_its_rings_on_met1(built, kit):
    layout = db.Layout()
    layout.read(str(built["triode_tile_mirrored"]["gds"]))
    top = layout.top_cells()[0]
    entry = kit.layer("met1")
    met1 = db.Region(top.begin_shapes_rec(layout.find_layer(entry.layer, entry.datatype))).merged()
    entry = kit.layer("tap")
    tap = db.Region(top.begin_shapes_rec(layout.find_layer(entry.layer, entry.datatype))).merged()
    assert tap.count() == 4
    outer = [polygon for polygon in met1.each() if polygon.holes() == 4]
    assert len(outer) == 1


@pytest.mark.parametrize("fields, message", [
    (dict(unit="triode_unit"), "unit must be a TriodeUnit"),
    (dict(columns=0), "outside 1 to 8"),
    (dict(rows=9), "outside 1 to 8"),
    (dict(columns=2.0), "must be a whole number"),
    (dict(mirror="yes"), "must be True or False"),
])
def test_rejected_fields(fields, message):
    with pytest.raises(CellError, match=re.escape(message)):
        TriodeTile(**fields)
