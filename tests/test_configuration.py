"""The sign-off configuration and the build list agree."""

import tomllib
from pathlib import Path

import pytest

from hingecells.build import signed_off
from hingecells.cells import CellError, GuardRing, ResString, TriodeUnit

ROOT = Path(__file__).resolve().parents[1]


def drawn_cells():
    configuration = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    return {cell["name"]: cell["ports"].split() for cell in configuration["cell"] if cell.get("layout", None) != ""}


def test_every_built_cell_is_signed_off_with_its_ports():
    cells = drawn_cells()
    built = {cell.name: cell.ports for cell in signed_off()}
    assert cells == built


def test_every_signed_off_cell_has_committed_views():
    for cell in signed_off():
        for kind in ("spice", "lef"):
            assert (ROOT / "views" / kind / f"{cell.name}.{kind}").is_file(), (cell.name, kind)


def test_variant_names():
    assert TriodeUnit(variant="f3").name == "triode_unit_f3"
    assert TriodeUnit(device="pfet", variant="min").name == "triode_unit_p_min"
    assert ResString(variant="w2p85").name == "res_string_w2p85"
    assert GuardRing(kind="n", variant="wide").name == "guard_ring_n_wide"


@pytest.mark.parametrize("variant", ["F3", "f-3", "f3_", "_f3", "f__3", 3])
def test_rejected_variant(variant):
    with pytest.raises(CellError, match="variant must be"):
        TriodeUnit(variant=variant)


def makefile_rings():
    """The cells, nets and ring counts that make checks hands to the ring check."""
    text = (ROOT / "Makefile").read_text()
    block = text[text.index("RINGS :="):text.index("\n\n", text.index("RINGS :="))]
    words = block.replace("RINGS :=", "").replace("\\", " ").split()
    return {words[index]: (words[index + 1], int(words[index + 2])) for index in range(0, len(words), 3)}


def test_make_checks_holds_every_ringed_cell():
    listed = makefile_rings()
    for cell in signed_off():
        drawing = cell.draw()
        rings = drawing.region("tap").count()
        print(f"{cell.name}: {rings} ring(s)", flush=True)
        # Skip a cell whose rings are its two supplies, which only the guard ring and dummy check can judge
        if cell.name.startswith("mirror_class_ab"):
            assert cell.name not in listed
            continue
        if rings:
            assert cell.name in listed, cell.name
            assert listed[cell.name] == (cell.ports[-1], rings), cell.name
        else:
            assert cell.name not in listed, cell.name
