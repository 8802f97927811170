"""Bad sizes: non-finite numbers, sizes past the generators' maxima, changes after construction, numpy numbers."""

import dataclasses
import math
import re
from pathlib import Path

import numpy
import pytest

from hingecells.build import check_names
from hingecells.cells import CellError, GuardRing, Group, MatchedPair, MirrorClassAB, MirrorSimple, ResString, TriodeTile, TriodeUnit, UnitArray

CASES = [
    (TriodeUnit, "w", 20.0, 20.005),
    (TriodeUnit, "l", 20.0, 20.005),
    (TriodeUnit, "fingers", 32, 33),
    (MatchedPair, "l", 20.0, 20.005),
    (MatchedPair, "fingers", 64, 66),
    (GuardRing, "width", 300.0, 300.005),
    (GuardRing, "height", 300.0, 300.005),
    (ResString, "l", 1000.0, 1000.005),
    (ResString, "segments", 64, 65),
    (TriodeTile, "columns", 8, 9),
    (TriodeTile, "rows", 8, 9),
]


@pytest.mark.parametrize("kind, field, largest, past", CASES, ids=lambda value: str(value))
def test_largest_size_is_taken_and_the_next_refused(kind, field, largest, past):
    print(f"{kind.__name__}.{field}: {largest} taken, {past} refused", flush=True)
    assert getattr(kind(**{field: largest}), field) == largest
    with pytest.raises(CellError, match=r"over the generator's maximum|outside"):
        kind(**{field: past})


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, numpy.float64("nan"), numpy.float32("inf")])
@pytest.mark.parametrize("kind, field", [(TriodeUnit, "w"), (TriodeUnit, "l"), (GuardRing, "width"),
                                         (GuardRing, "height"), (ResString, "w"), (ResString, "l")])
def test_non_finite_sizes_raise_cell_error(kind, field, value):
    with pytest.raises(CellError, match="not a finite number"):
        kind(**{field: value})


@pytest.mark.parametrize("value", [1e6, 1e9, 1e300])
def test_huge_sizes_are_refused_before_drawing(value):
    for kind, field in ((TriodeUnit, "w"), (TriodeUnit, "l"), (GuardRing, "width"), (ResString, "l")):
        with pytest.raises(CellError, match="over the generator's maximum"):
            kind(**{field: value})


@pytest.mark.parametrize("cell, field, value", [
    (TriodeUnit(), "fingers", 33),
    (TriodeUnit(), "w", 1.0),
    (ResString(), "w", 1.0),
    (GuardRing(), "kind", "x"),
    (TriodeTile(), "rows", 3),
])
def test_fields_cannot_change_after_construction(cell, field, value):
    before = cell.spice()
    with pytest.raises(dataclasses.FrozenInstanceError):
        setattr(cell, field, value)
    assert cell.spice() == before


def test_replace_checks_the_new_fields():
    unit = TriodeUnit()
    assert dataclasses.replace(unit, w=1.0).w == 1.0
    with pytest.raises(CellError, match=re.escape("outside 1 to 32")):
        dataclasses.replace(unit, fingers=33)
    with pytest.raises(CellError, match="not a res_xhigh_po width"):
        dataclasses.replace(ResString(), w=1.0)


def test_numpy_numbers_give_the_same_cell():
    plain = TriodeUnit(w=0.42, l=0.15, fingers=3)
    for w, l, fingers in ((numpy.float32(0.42), numpy.float32(0.15), numpy.int64(3)),
                          (numpy.float64(0.42), numpy.float64(0.15), numpy.int32(3))):
        cell = TriodeUnit(w=w, l=l, fingers=fingers)
        print(f"{type(w).__name__} and {type(fingers).__name__} give w={cell.w} fingers={cell.fingers}", flush=True)
        assert (type(cell.w), type(cell.fingers)) == (float, int)
        assert cell.spice() == plain.spice()
    assert ResString(w=numpy.float32(1.41), l=numpy.float32(212.0), segments=numpy.int16(8)).spice() == ResString().spice()
    assert GuardRing(width=numpy.float32(4.0), height=numpy.int64(4)).spice() == GuardRing().spice()
    assert TriodeTile(columns=numpy.int64(2), mirror=numpy.bool_(True)).name == "triode_tile_mirrored"


@pytest.mark.parametrize("fields, message", [
    (dict(w=numpy.float32(0.4231)), "off the 0.005 um grid"),
    (dict(fingers=numpy.float64(3.0)), "must be a whole number"),
    (dict(fingers=numpy.bool_(True)), "must be a whole number"),
    (dict(ring=1), "must be True or False"),
    (dict(device=numpy.str_("pfet_lvt")), "must be one of nfet, pfet"),
])
def test_numpy_values_that_are_still_wrong(fields, message):
    with pytest.raises(CellError, match=re.escape(message)):
        TriodeUnit(**fields)


def test_write_refuses_another_size_under_the_same_name(tmp_path):
    TriodeUnit().write(tmp_path)
    TriodeUnit().write(tmp_path)
    with pytest.raises(CellError, match="holds another size or form of triode_unit"):
        TriodeUnit(w=1.0).write(tmp_path)
    assert "w=0.5" in (tmp_path / "spice" / "triode_unit.spice").read_text()
    TriodeUnit(w=1.0, variant="wide").write(tmp_path)
    TriodeUnit(w=1.0).write(tmp_path, overwrite=True)
    assert "w=1 " in (tmp_path / "spice" / "triode_unit.spice").read_text()


def test_build_list_refuses_two_sizes_under_one_name():
    check_names([TriodeUnit(), TriodeUnit(), ResString()])
    with pytest.raises(CellError, match="two cells are named triode_unit_f3"):
        check_names([TriodeUnit(fingers=3, variant="f3"), TriodeUnit(fingers=4, variant="f3")])


@pytest.mark.parametrize("cell", [TriodeUnit(w=20.0, l=20.0, fingers=32), GuardRing(width=300.0, height=300.0),
                                  ResString(l=1000.0, segments=64)], ids=lambda cell: cell.name)
def test_largest_sizes_draw(cell):
    drawing = cell.draw()
    box = drawing.cell.bbox()
    print(f"{cell.name} at its maximum: {box.width() / 1000} by {box.height() / 1000} um", flush=True)
    assert sorted(pin.name for pin in drawing.pins) == sorted(cell.ports)


def readme_ranges():
    """The numeric ranges that the README's table of fields states."""
    text = (Path(__file__).resolve().parents[1] / "README.md").read_text()
    section = text[text.index("### Ranges of the fields"):text.index("### Pins")]
    rows = re.findall(r"^\| (\w+) \| ([\w, ]+) \| (\d+(?:\.\d+)?) to (\d+(?:\.\d+)?)[ |,]", section, re.M)
    assert rows, "the README states no numeric range"
    return [(kind, field.strip(), float(low), float(high))
            for kind, fields, low, high in rows for field in fields.split(",")]


def test_readme_ranges_are_the_generators():
    kinds = {"TriodeUnit": TriodeUnit, "TriodeTile": TriodeTile, "GuardRing": GuardRing, "ResString": ResString,
             "UnitArray": UnitArray, "MatchedPair": MatchedPair, "MirrorSimple": MirrorSimple,
             "MirrorClassAB": MirrorClassAB}

    # Give the array one small group and one row, so that its core may shrink to one cell and take three dummy rings
    base = {"UnitArray": dict(groups=(Group("a", 1, "ga", "sa"),), rows=1)}
    for kind, field, low, high in readme_ranges():
        print(f"{kind}.{field}: {low} to {high}", flush=True)
        fields = base.get(kind, {})
        whole = isinstance(getattr(kinds[kind](**fields), field), int)
        step = 1 if whole else 0.005
        cast = int if whole else float
        for value in (low, high):
            assert getattr(kinds[kind](**{**fields, field: cast(value)}), field) == value
        for value in (low - step, high + step):
            with pytest.raises(CellError):
                kinds[kind](**{**fields, field: cast(round(value, 3))})
