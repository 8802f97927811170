"""Unit array: the multiplier's divider in common centroid, with dummies and one guard ring."""

import collections
import re

import pytest

from hingecells.cells import CellError, Group, TriodeUnit, UnitArray
from hingecells.cells.unit_array import DUMMY
from hingecells.layout.rings import check_ring


@pytest.fixture(scope="module")
def array():
    return UnitArray()


def test_ports_follow_the_plan(array):
    assert array.ports == ["d", "s1", "s2", "gon", "g0", "g1", "g2", "g3", "g4", "b"]


def test_netlist_holds_every_unit_once_without_multiplier(array):
    text = array.spice()
    assert re.search(r"^\.subckt unit_array d s1 s2 gon g0 g1 g2 g3 g4 b$", text, re.M)
    instances = [line.split() for line in text.splitlines() if line.startswith("X") and not line.startswith("XM")]
    assert len(instances) == 11 * 9
    terminals = collections.Counter(tuple(line[1:5]) for line in instances)
    print(dict(terminals), flush=True)
    assert terminals[("d", "gon", "s1", "b")] == 31
    for bit in range(5):
        assert terminals[("d", f"g{bit}", "s2", "b")] == 2 ** bit
    assert terminals[("b", "b", "b", "b")] == 99 - 62
    assert all(line[-1] == "triode_unit_bare_w0p5_l14_f1" for line in instances)
    assert " m=" not in text


def test_every_group_shares_the_centre(array):
    placement = array.placement()
    cells = collections.defaultdict(list)
    for (column, row), owner in placement.items():
        cells[owner].append((column, row))
    assert placement[(3, 4)] == "b0"
    for group in array.groups:
        assert len(cells[group.name]) == group.units
        centre_x = sum(column for column, _ in cells[group.name]) / group.units - 3
        centre_y = sum(row for _, row in cells[group.name]) / group.units - 4
        print(f"{group.name}: centroid off by ({centre_x:.3f}, {centre_y:.3f}) units", flush=True)
        assert abs(centre_x) <= 1 / group.units + 1e-9 and abs(centre_y) <= 1 / group.units + 1e-9


def test_core_is_ringed_by_dummies(array):
    grid = array.layout_grid()
    for (column, row), owner in grid.items():
        if column in (0, 8) or row in (0, 10):
            assert owner == DUMMY, (column, row)


def test_units_sit_at_their_lef_pitch(array):
    drawing = array.draw()
    unit = array.unit.draw()
    width, height = unit.cell.bbox().width(), unit.cell.bbox().height()
    corners = sorted((instance.bbox().left, instance.bbox().bottom) for instance in drawing.cell.each_inst())
    left, bottom = corners[0]
    assert len(corners) == 99
    assert {((x - left) % width, (y - bottom) % height) for x, y in corners} == {(0, 0)}


def test_pins_are_buses_on_met2_and_the_ring_on_met1(array):
    drawing = array.draw()
    layers = {pin.name: pin.layer for pin in drawing.pins}
    assert layers == {**{name: "met2" for name in array.ports[:-1]}, "b": "met1"}


def test_built_ring_is_closed_and_tied_to_b(built, kit):
    report = check_ring(built["unit_array"]["gds"], kit, "b", "unit_array")
    assert (report.tap_pieces, report.tap_holes) == (1, 1)


@pytest.mark.parametrize("fields, message", [
    (dict(columns=8), "must be odd"),
    (dict(rows=0), "outside 1 to 31"),
    (dict(columns=7, rows=7), "do not fit a 7 by 7 core"),
    (dict(dummy_rings=0), "outside 1 to 3"),
    (dict(unit=TriodeUnit()), "must be a bare TriodeUnit"),
    (dict(unit=TriodeUnit(device="pfet", ring=False)), "must be an nfet"),
    (dict(groups=()), "non-empty tuple"),
    (dict(groups=(Group("a", 2, "g", "d"),)), "takes the reserved name 'd' as its terminal"),
    (dict(groups=(Group("a", 2, "g", "s"), Group("a", 2, "h", "s"))), "group name a repeats"),
    (dict(groups=(Group("a", 2, "g", "s"), Group("c", 2, "s", "t"))), "both a gate and a terminal"),
])
def test_rejected_fields(fields, message):
    with pytest.raises(CellError, match=re.escape(message)):
        UnitArray(**fields)


def test_a_small_array_of_other_groups():
    array = UnitArray(groups=(Group("a", 4, "ga", "sa"), Group("c", 4, "gc", "sc")), columns=3, rows=3)
    assert array.ports == ["d", "sa", "sc", "ga", "gc", "b"]
    placement = array.placement()
    assert placement[(1, 1)] == DUMMY
    assert collections.Counter(placement.values()) == {"a": 4, "c": 4, DUMMY: 1}
    assert sorted(pin.name for pin in array.draw().pins) == sorted(array.ports)
