"""Resistor head contacts, which signoff's lvs cannot see."""

import klayout.db as db
import pytest

from hingecells.layout.heads import HeadError, check_heads, main


def stripped(tmp_path, kit, source, keep_one=False):
    """Copy a built string and take the contacts out of the bottom head of its first active segment."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    licon = layout.layer(kit.layer("licon").layer, kit.layer("licon").datatype)
    marker = layout.layer(kit.layer("poly_res").layer, kit.layer("poly_res").datatype)
    body = sorted((shape.bbox().dup() for shape in top.shapes(marker).each()), key=lambda box: box.left)[1]
    head = db.Box(body.left, body.bottom - 2080, body.right, body.bottom)
    doomed = [shape for shape in top.shapes(licon).each() if head.contains(shape.bbox().center())]
    assert doomed
    if keep_one:
        doomed = doomed[1:]
    for shape in doomed:
        top.shapes(licon).erase(shape)
    path = tmp_path / "stripped.gds"
    layout.write(str(path))
    return path


def test_built_strings_pass(built, kit):
    for name in ("res_string", "res_string_min", "res_string_w2p85"):
        report = check_heads(built[name]["gds"], kit)
        assert report.heads == 2 * report.resistors


def test_head_without_contacts_fails(tmp_path, kit, built):
    with pytest.raises(HeadError, match="has no contact"):
        check_heads(stripped(tmp_path, kit, built["res_string"]["gds"]), kit)


def test_head_with_one_slot_left_passes(tmp_path, kit, built):
    path = stripped(tmp_path, kit, built["res_string"]["gds"], keep_one=True)
    assert check_heads(path, kit).resistors == 10


def test_cell_without_resistors_fails(kit, built):
    with pytest.raises(HeadError, match="no resistor marker"):
        check_heads(built["triode_unit"]["gds"], kit)


def test_missing_and_garbled_gds_fail(tmp_path, kit):
    with pytest.raises(HeadError, match="no such GDS file"):
        check_heads(tmp_path / "absent.gds", kit)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream")
    with pytest.raises(HeadError, match="not a readable GDS file"):
        check_heads(garbled, kit)


def test_command_exit_codes(tmp_path, kit, built):
    assert main([str(built["res_string"]["gds"])]) == 0
    assert main([str(stripped(tmp_path, kit, built["res_string"]["gds"]))]) == 1
    assert main([]) == 2
