"""Resistor head contacts, which signoff's lvs cannot see."""

import klayout.db as db
import pytest

from hingecells.layout.heads import HeadError, check_heads, main


def test_built_strings_pass(built, kit):
    for name in ("res_string", "res_string_min", "res_string_w2p85"):
        report = check_heads(built[name]["gds"], kit)
        assert report.heads == 2 * report.resistors


def test_cell_without_resistors_fails(kit, built):
    with pytest.raises(HeadError, match="no resistor marker"):
        check_heads(built["triode_unit"]["gds"], kit)


def test_missing_empty_and_garbled_gds_fail(tmp_path, kit):
    with pytest.raises(HeadError, match="no such GDS file"):
        check_heads(tmp_path / "absent.gds", kit)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream")
    with pytest.raises(HeadError, match="not a readable GDS file"):
        check_heads(garbled, kit)
    empty = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(empty))
    with pytest.raises(HeadError, match="no resistor marker"):
        check_heads(empty, kit)


def test_command_exit_codes(built, capsys):
    assert main([str(built["res_string"]["gds"])]) == 0
    assert main([str(built["triode_unit"]["gds"]), str(built["res_string_min"]["gds"])]) == 1
    assert main([]) == 2
    verdicts = [line.split()[0] for line in capsys.readouterr().out.splitlines()]
    assert verdicts == ["PASS", "FAIL", "PASS"]
