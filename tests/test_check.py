"""The guard ring and dummy check on the built cells, and on inputs it must refuse."""

from pathlib import Path

import klayout.db as db
import pytest

from hingecells.build import signed_off
from hingecells.check import CheckError, check_layout, main



def makefile_arrays():
    """The cells that make layout-check holds to their dummies."""
    text = (Path(__file__).resolve().parents[1] / "Makefile").read_text().replace("\\\n", " ")
    line = [line for line in text.splitlines() if line.startswith("ARRAYS :=")][0]
    return set(line.split(":=")[1].split())


ARRAYS = makefile_arrays()


def test_every_cell_with_dummies_is_held_to_them():
    names = {cell.name for cell in signed_off()}
    assert ARRAYS <= names
    assert "unit_array" in ARRAYS
    for cell in signed_off():
        dummies = [line for line in cell.spice().splitlines()
                   if line.startswith("X") and len(set(line.split()[1:5])) == 1 and line.split()[1] in ("b", "vss", "vdd")]
        print(f"{cell.name}: {len(dummies)} dummy lines", flush=True)
        assert (cell.name in ARRAYS) == bool(dummies), cell.name


@pytest.mark.parametrize("name", [cell.name for cell in signed_off()])
def test_every_signed_off_cell_passes(built, kit, name):
    report = check_layout(built[name]["gds"], kit, dummies=name in ARRAYS)
    print(f"{name}: {report.devices} devices, {report.rings} rings, {report.dummies} dummies", flush=True)
    assert report.rings >= 1
    if name in ARRAYS:
        assert report.dummies > 0


def test_missing_empty_and_garbled_gds_fail(tmp_path, kit):
    with pytest.raises(CheckError, match="no such GDS file"):
        check_layout(tmp_path / "absent.gds", kit)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02 not a stream")
    with pytest.raises(CheckError, match="not a readable GDS file"):
        check_layout(garbled, kit)
    empty = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(empty))
    with pytest.raises(CheckError, match="no device and no ring"):
        check_layout(empty, kit)
    nothing = tmp_path / "nothing.gds"
    db.Layout().write(str(nothing))
    with pytest.raises(CheckError, match="expected one top cell, found 0"):
        check_layout(nothing, kit)


def test_dummies_asked_of_a_cell_with_one_device_fail(built, kit):
    with pytest.raises(CheckError, match="no dummy"):
        check_layout(built["triode_unit"]["gds"], kit, dummies=True)


def test_command_gives_each_file_a_verdict(built, tmp_path, capsys):
    absent = tmp_path / "absent.gds"
    arguments = ["--dummies", str(built["unit_array"]["gds"]), str(absent), str(built["triode_unit"]["gds"])]
    assert main(arguments) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert [line.split()[0] for line in lines] == ["PASS", "FAIL", "FAIL"]
    assert main([str(built["triode_unit"]["gds"]), str(built["guard_ring"]["gds"])]) == 0
    assert main([]) == 2
    assert main(["--array", str(built["triode_unit"]["gds"])]) == 2
