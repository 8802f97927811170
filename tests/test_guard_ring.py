"""Guard ring: closed rings, and the connectivity check that stands in for LVS."""

import re

import klayout.db as db
import pytest

from hingecells.cells import CellError, GuardRing
from hingecells.layout.built import RING_STACK, BuiltLayout, nets, run_checks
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


def test_ring_net_holds_every_layer_and_its_label(built, kit):
    layout = BuiltLayout(built["guard_ring"]["gds"], kit)
    on_tap = [net for net in nets(layout, RING_STACK) if net.holds("tap")]
    assert len(on_tap) == 1
    assert on_tap[0].labels == {"ring"}
    assert all(on_tap[0].holds(name) for name in ("tap", "licon", "li1", "mcon", "met1"))
    assert len(on_tap[0].polygons["licon"]) == len(layout.polygons("licon"))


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
    cellless = tmp_path / "cellless.gds"
    db.Layout().write(str(cellless))
    with pytest.raises(RingError, match="expected one top cell, found 0"):
        check_ring(cellless, kit, "ring")


@pytest.mark.parametrize("fields, message", [
    (dict(kind="x"), "must be one of p, n"),
    (dict(width=0.545), "under the kit's minimum of 0.55"),
    (dict(width=0.625), "narrower than psdm.1 (0.38 um); take at least 0.63 um"),
    (dict(kind="n", height=0.625), "narrower than nsdm.1 (0.38 um); take at least 0.63 um"),
    (dict(height=4.002), "off the 0.005 um grid"),
    (dict(width="4"), "must be a number"),
])
def test_rejected_fields(fields, message):
    with pytest.raises(CellError, match=re.escape(message)):
        GuardRing(**fields)


def test_command_passes_built_rings_and_fails_a_wrong_net(built, capsys):
    from hingecells.layout.rings import main
    assert main([str(built["guard_ring"]["gds"]), "ring", "1", str(built["guard_ring_n"]["gds"]), "ring", "1"]) == 0
    assert main([str(built["guard_ring"]["gds"]), "vss", "1"]) == 1
    assert main([str(built["guard_ring"]["gds"]), "ring"]) == 2
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("count", ["2", "0", "one", ""])
def test_command_fails_a_wrong_or_garbled_ring_count(built, capsys, count):
    from hingecells.layout.rings import main
    assert main([str(built["guard_ring"]["gds"]), "ring", count]) == 1
    print(capsys.readouterr().out)


def test_tile_of_ringed_units_holds_four_rings_on_b(built, kit):
    path = built["triode_tile_mirrored"]["gds"]
    assert check_ring(path, kit, "b", rings=4).tap_pieces == 4
    with pytest.raises(RingError, match="4 closed ring"):
        check_ring(path, kit, "b")
    with pytest.raises(RingError, match="not 5"):
        check_ring(path, kit, "b", rings=5)


def test_command_gives_every_file_a_verdict_when_a_check_breaks(capsys):
    def check(kit, path, net):
        if path == "first.gds":
            raise KeyError("met1")
        return f"judged on net {net}"
    assert run_checks("check GDS NET", ["first.gds", "ring", "second.gds", "ring"], 2, check) == 1
    out = capsys.readouterr().out.splitlines()
    print("\n".join(out))
    assert out == ["FAIL first.gds: check stopped on KeyError: 'met1'", "PASS second.gds: judged on net ring"]


def test_command_fails_every_file_without_its_kit(monkeypatch, capsys):
    from hingecells import kits

    def missing(name):
        raise kits.KitError(f"rule table {name} does not exist")
    monkeypatch.setattr(kits, "load", missing)
    assert run_checks("check GDS NET", ["first.gds", "ring", "second.gds", "ring"], 2, None) == 1
    out = capsys.readouterr().out.splitlines()
    assert [line.split()[:2] for line in out] == [["FAIL", "first.gds:"], ["FAIL", "second.gds:"]]


def test_smallest_ring_is_closed(tmp_path, kit):
    for kind in ("p", "n"):
        cell = GuardRing(kind=kind, width=0.63, height=0.63)
        path = cell.write(tmp_path)["gds"]
        assert check_ring(path, kit, "ring", cell.name).tap_holes == 1
