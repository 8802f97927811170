"""Guard ring: closed rings, and the connectivity check that stands in for LVS."""

import re

import klayout.db as db
import pytest

from hingecells.cells import CellError, GuardRing
from hingecells.layout.rings import RingError, check_ring


def test_netlist_is_one_port_and_no_device():
    for kind, name in (("p", "guard_ring"), ("n", "guard_ring_n")):
        text = GuardRing(kind=kind).spice()
        assert f".subckt {name} ring" in text
        assert not [line for line in text.splitlines() if line[:1].upper() in "XMR"]


@pytest.mark.parametrize("name", ["guard_ring", "guard_ring_n"])
def test_built_ring_is_closed_and_labelled(built, kit, name):
    report = check_ring(built[name]["gds"], kit, "ring", name)
    assert report.nets_on_tap == 1


def test_ring_kinds(kit):
    p_ring = GuardRing(kind="p", width=3.0, height=5.0).draw()
    n_ring = GuardRing(kind="n", width=3.0, height=5.0).draw()
    assert (p_ring.region("tap") - p_ring.region("psdm")).is_empty()
    assert p_ring.region("nwell").is_empty() and p_ring.region("nsdm").is_empty()
    assert (n_ring.region("tap") - n_ring.region("nsdm")).is_empty()
    assert (n_ring.region("tap").sized(180) - n_ring.region("nwell")).is_empty()
    tap = p_ring.region("tap")
    polygon = [each.dup() for each in tap.each()][0]
    points = [point.dup() for point in polygon.each_point_hole(0)]
    xs = sorted({point.x for point in points})
    ys = sorted({point.y for point in points})
    assert (xs[-1] - xs[0], ys[-1] - ys[0]) == (3000, 5000)


def damaged(tmp_path, kit, source, change):
    """Copy a built ring and change its shapes."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    change(layout, top)
    path = tmp_path / "damaged.gds"
    layout.write(str(path))
    return path


def layer_index(layout, kit, name):
    entry = kit.layer(name)
    return layout.layer(entry.layer, entry.datatype)


def test_ring_with_one_gap_fails(tmp_path, kit, built):
    def cut(layout, top):
        index = layer_index(layout, kit, "tap")
        ring = db.Region(top.shapes(index)).merged()
        box = ring.bbox()
        gap = db.Region(db.Box(box.center().x - 200, box.bottom - 10, box.center().x + 200, box.top + 10))
        top.shapes(index).clear()
        top.shapes(index).insert(ring - gap)
    with pytest.raises(RingError, match="not one closed ring"):
        check_ring(damaged(tmp_path, kit, built["guard_ring"]["gds"], cut), kit, "ring")


def test_ring_without_contacts_fails(tmp_path, kit, built):
    def strip(layout, top):
        top.shapes(layer_index(layout, kit, "licon")).clear()
    with pytest.raises(RingError, match="reaches no met1"):
        check_ring(damaged(tmp_path, kit, built["guard_ring"]["gds"], strip), kit, "ring")


def test_ring_with_wrong_label_fails(kit, built):
    with pytest.raises(RingError, match="labelled 'ring', not 'vss'"):
        check_ring(built["guard_ring"]["gds"], kit, "vss")


def test_ring_without_label_fails(tmp_path, kit, built):
    def unlabel(layout, top):
        top.shapes(layer_index(layout, kit, "met1_label")).clear()
    with pytest.raises(RingError, match="labelled 'nothing'"):
        check_ring(damaged(tmp_path, kit, built["guard_ring"]["gds"], unlabel), kit, "ring")


def test_missing_empty_and_garbled_gds_fail(tmp_path, kit):
    with pytest.raises(RingError, match="no such GDS file"):
        check_ring(tmp_path / "absent.gds", kit, "ring")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02 this is not a GDS stream")
    with pytest.raises(RingError, match="not a readable GDS file"):
        check_ring(garbled, kit, "ring")
    empty = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(empty))
    with pytest.raises(RingError, match="no tap shapes"):
        check_ring(empty, kit, "ring")


@pytest.mark.parametrize("fields, message", [
    (dict(kind="x"), "must be one of p, n"),
    (dict(width=0.545), "under the kit's minimum of 0.55"),
    (dict(height=4.002), "off the 0.005 um grid"),
    (dict(width="4"), "must be a number"),
])
def test_rejected_fields(fields, message):
    with pytest.raises(CellError, match=re.escape(message)):
        GuardRing(**fields)


def test_command_passes_built_rings_and_fails_a_wrong_net(built, capsys):
    from hingecells.layout.rings import main
    assert main([str(built["guard_ring"]["gds"]), "ring", str(built["guard_ring_n"]["gds"]), "ring"]) == 0
    assert main([str(built["guard_ring"]["gds"]), "vss"]) == 1
    assert main([str(built["guard_ring"]["gds"])]) == 2
    assert "FAIL" in capsys.readouterr().out


def test_smallest_ring_is_closed(tmp_path, kit):
    for kind in ("p", "n"):
        cell = GuardRing(kind=kind, width=0.55, height=0.55)
        path = cell.write(tmp_path)["gds"]
        assert check_ring(path, kit, "ring", cell.name).tap_holes == 1
