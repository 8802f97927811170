"""Accepted ranges: every corner draws, and sizes past a cap, out of latch-up reach or too long are refused."""

import itertools
import random
import re

import klayout.db as db
import pytest

from hingecells.build import signed_off
from hingecells.cells import (CellError, GuardRing, Group, MatchedPair, MirrorClassAB, MirrorSimple, ResString, TriodeTile,
                              TriodeUnit, UnitArray)
from hingecells.cells.guard_ring import tap_reach
from hingecells.layout import Box


def drawn(cell):
    """Draw a cell and check that it pins every port."""
    drawing = cell.draw()
    box = drawing.cell.bbox()
    print(f"{cell.name}: {box.width() / 1000} by {box.height() / 1000} um", flush=True)
    assert sorted(pin.name for pin in drawing.pins) == sorted(cell.ports)
    return drawing


# Corners of each generator's range

@pytest.mark.parametrize("device, ring, w, l, fingers", list(itertools.product(
    ("nfet", "pfet"), (True, False), (0.42, 20.0), (0.15, 20.0), (1, 32))))
def test_triode_unit_corners_draw(device, ring, w, l, fingers):
    drawn(TriodeUnit(device=device, ring=ring, w=w, l=l, fingers=fingers))


@pytest.mark.parametrize("device, w, l, fingers", list(itertools.product(("pfet", "nfet"), (0.42, 11.0), (2.0, 20.0), (2, 64))))
def test_matched_pair_corners_draw(device, w, l, fingers):
    drawn(MatchedPair(device=device, w=w, l=l, fingers=fingers))


@pytest.mark.parametrize("device, w, l, ratio", list(itertools.product(("nfet", "pfet"), (0.42, 10.0), (0.5, 20.0), (1, 8))))
def test_mirror_simple_corners_draw(device, w, l, ratio):
    drawn(MirrorSimple(device=device, w=w, l=l, ratio=ratio))


@pytest.mark.parametrize("w, l, segments", list(itertools.product((0.35, 5.73), (0.51, 1000.0), (2, 64))))
def test_res_string_corners_draw(w, l, segments):
    drawn(ResString(w=w, l=l, segments=segments))


@pytest.mark.parametrize("kind, width, height", list(itertools.product(("p", "n"), (0.63, 300.0), (0.63, 300.0))))
def test_guard_ring_corners_draw(kind, width, height):
    drawn(GuardRing(kind=kind, width=width, height=height))


def test_mirror_class_ab_smallest_draws_and_largest_is_taken():
    drawn(MirrorClassAB(nfet_w=0.42, nfet_l=0.5, nfet_cascode_l=0.5, nfet_units=2, nfet_cascode_units=2,
                        pfet_w=0.42, pfet_l=0.5, pfet_cascode_l=0.5, pfet_units=2, pfet_cascode_units=2,
                        switch_w=0.42, inverter_w=0.42))

    # The largest draws in the build list, which signoff holds to drc and lvs
    largest = [cell for cell in signed_off() if cell.name == "mirror_class_ab_max"]
    assert len(largest) == 1
    assert (largest[0].pfet_l, largest[0].nfet_units, largest[0].nfet_cascode_l) == (10.0, 32, 4.0)


def test_mirror_rows_just_past_the_longest_ring_are_refused():
    fields = dict(nfet_l=4.0, nfet_cascode_l=4.0, pfet_l=10.0, pfet_cascode_l=4.0, nfet_units=32,
                  nfet_cascode_units=32, pfet_units=10, pfet_cascode_units=10, switch_w=10.0, inverter_w=10.0)
    MirrorClassAB(**fields)
    with pytest.raises(CellError, match="over the generator's maximum of 1000 um for a ring"):
        MirrorClassAB(**{**fields, "pfet_units": 12, "pfet_cascode_units": 12})
    with pytest.raises(CellError, match="over the generator's maximum of 1000 um for a ring"):
        MirrorClassAB(**{**fields, "nfet_units": 32, "nfet_l": 10.0})


@pytest.mark.parametrize("fields, message", [
    (dict(nfet_l=10.005), "over the generator's maximum of 10.0 um"),
    (dict(pfet_l=10.005), "over the generator's maximum of 10.0 um"),
    (dict(nfet_cascode_l=4.005), "over the generator's maximum of 4.0 um"),
    (dict(pfet_cascode_l=4.005), "over the generator's maximum of 4.0 um"),
    (dict(nfet_units=34), "outside 2 to 32"),
])
def test_mirror_class_ab_past_its_caps(fields, message):
    with pytest.raises(CellError, match=re.escape(message)):
        MirrorClassAB(**fields)


def test_triode_tile_corners_draw():
    for unit in (TriodeUnit(w=0.42, l=0.15, ring=False), TriodeUnit(w=0.42, l=0.15), TriodeUnit(device="pfet", w=0.42, l=0.15)):
        drawn(TriodeTile(unit=unit, columns=1, rows=1))
        drawn(TriodeTile(unit=unit, columns=8, rows=8, mirror=True))
    largest = TriodeUnit(w=20.0, l=20.0, fingers=32)
    drawn(TriodeTile(unit=largest, columns=1, rows=8))
    drawn(TriodeTile(unit=TriodeUnit(w=20.0, l=20.0, fingers=32, ring=False), columns=1, rows=1))


def test_unit_array_corners_draw():
    small = UnitArray(unit=TriodeUnit(w=0.42, l=3.0, ring=False), groups=(Group("m1", 1, "gon", "s1"),),
                      columns=1, rows=1, dummy_rings=1)
    drawn(small)
    drawn(UnitArray(columns=31, rows=11, dummy_rings=1))
    drawn(UnitArray(unit=TriodeUnit(w=0.5, l=20.0, ring=False), columns=31, rows=7, dummy_rings=3))


# Latch-up reach

def test_tap_reach_takes_the_point_nearest_the_ring_centre():
    inner = Box(0, 0, 100_000, 20_000)
    print("a box across the middle, one off to the side, and both in either order", flush=True)
    assert tap_reach(inner, [Box(40_000, 9_000, 60_000, 11_000)], 60) == 10_060
    assert tap_reach(inner, [Box(0, 0, 5_000, 20_000)], 60) == 5_060
    assert tap_reach(inner, [Box(0, 0, 5_000, 20_000), Box(10_000, 0, 12_000, 3_000)], 0) == 5_000
    assert tap_reach(inner, [Box(10_000, 0, 12_000, 3_000), Box(0, 0, 5_000, 20_000)], 0) == 5_000
    assert tap_reach(inner, [], 60) == 0


@pytest.mark.parametrize("fields", [dict(columns=7, rows=13), dict(columns=31, rows=31, dummy_rings=3),
                                    dict(columns=7, rows=9, dummy_rings=3)])
def test_arrays_out_of_latch_up_reach_are_refused(fields):
    with pytest.raises(CellError, match=r"past the 14\.915 um of LU\.2"):
        UnitArray(**fields)


def test_array_unit_width_just_past_latch_up_reach():
    # Find the widest unit whose 7 by 11 array keeps LU.2, then step 5 nm past it
    w = 0.5
    while True:
        try:
            UnitArray(unit=TriodeUnit(w=round(w + 0.005, 3), ring=False), columns=7, rows=11)
        except CellError as error:
            assert "LU.2" in str(error)
            break
        w = round(w + 0.005, 3)
    print(f"widest unit for 7 by 11: w = {w} um", flush=True)
    assert 0.5 <= w < 1.0
    UnitArray(unit=TriodeUnit(w=w, ring=False), columns=7, rows=11)


@pytest.mark.parametrize("device, rule", [("nfet", "LU.2"), ("pfet", "LU.3")])
def test_bare_tiles_out_of_latch_up_reach_are_refused(device, rule):
    unit = TriodeUnit(device=device, w=20.0, l=20.0, ring=False)
    TriodeTile(unit=unit, columns=2, rows=1)
    with pytest.raises(CellError, match=re.escape(rule)):
        TriodeTile(unit=unit, columns=2, rows=2)


def test_ringed_tiles_keep_each_ring_and_are_not_held_to_reach():
    TriodeTile(unit=TriodeUnit(w=20.0, l=20.0), columns=2, rows=8)


# Ring length

def test_tile_just_past_the_longest_ring_is_refused():
    # Find the shortest gate at which eight columns of an eight-finger unit pass 1000 um
    l = 10.0
    while True:
        try:
            TriodeTile(unit=TriodeUnit(l=l, fingers=8), columns=8, rows=1)
        except CellError as error:
            assert "over the generator's maximum of 1000 um" in str(error)
            break
        l = round(l + 0.005, 3)
    print(f"eight columns pass 1000 um at l = {l} um", flush=True)
    TriodeTile(unit=TriodeUnit(l=round(l - 0.005, 3), fingers=8), columns=8, rows=1)


def test_array_past_the_longest_ring_is_refused():
    unit = TriodeUnit(w=0.5, l=20.0, fingers=2, ring=False)
    UnitArray(unit=unit, columns=21)
    with pytest.raises(CellError, match="over the generator's maximum of 1000 um"):
        UnitArray(unit=unit, columns=31)


# Construction refuses what the drawing could not take

def test_random_arrays_are_refused_at_construction_or_draw():
    chooser = random.Random(14)
    taken = refused = 0
    for draw in range(40):
        unit = TriodeUnit(w=round(chooser.uniform(0.42, 3.0) / 0.005) * 0.005, l=round(chooser.uniform(0.15, 20.0) / 0.005) * 0.005,
                          fingers=chooser.randint(1, 3), ring=False)
        columns = chooser.choice(range(1, 32, 2))
        rows = chooser.choice(range(1, 14, 2))
        dummy_rings = chooser.randint(1, 3)
        groups = (Group("m1", chooser.randint(1, columns * rows), "gon", "s1"),)
        try:
            array = UnitArray(unit=unit, groups=groups, columns=columns, rows=rows, dummy_rings=dummy_rings)
        except CellError as error:
            refused += 1
            print(f"draw {draw}: refused, {error}", flush=True)
            continue
        taken += 1
        drawn(array)
        array.spice()
    print(f"{taken} taken, {refused} refused", flush=True)
    assert taken and refused


def test_default_groups_refuse_a_unit_too_short_for_their_tracks():
    with pytest.raises(CellError, match=r"10 met3 tracks do not fit between the pads of a unit of w=0\.5 l=6\.925"):
        UnitArray(unit=TriodeUnit(l=6.925, ring=False))
    drawn(UnitArray(unit=TriodeUnit(l=6.93, ring=False)))


# Group names

@pytest.mark.parametrize("group, message", [
    (Group("dummy", 4, "g0", "s2"), "reserved name 'dummy' as its name"),
    (Group("Dummy", 4, "g0", "s2"), "reserved name 'Dummy' as its name"),
    (Group("b", 4, "g0", "s2"), "reserved name 'b' as its name"),
    (Group("d", 4, "g0", "s2"), "reserved name 'd' as its name"),
    (Group("x", 4, "dummy", "s2"), "reserved name 'dummy' as its gate"),
    (Group("x", 4, "g0", "B"), "reserved name 'B' as its terminal"),
    (Group("s1", 4, "g0", "s2"), "is named like a port of the array"),
    (Group("G0", 4, "g0", "s2"), "is named like a port of the array"),
    (Group("b-4", 4, "g0", "s2"), "not a word of letters, digits and underscores"),
    (Group("b 4", 4, "g0", "s2"), "not a word of letters, digits and underscores"),
    (Group("", 4, "g0", "s2"), "not a word of letters, digits and underscores"),
    (Group(4, 4, "g0", "s2"), "not a word of letters, digits and underscores"),
    (Group(None, 4, "g0", "s2"), "not a word of letters, digits and underscores"),
    (Group("x", 4, "g0", "s-2"), "not a word of letters, digits and underscores"),
    (Group("M1", 4, "g0", "s2"), "group name M1 repeats"),
])
def test_group_names_that_read_as_another_net_are_refused(group, message):
    groups = (Group("m1", 31, "gon", "s1"), group)
    with pytest.raises(CellError, match=re.escape(message)):
        UnitArray(groups=groups)


# Subcells

def test_two_array_sizes_in_one_layout_stay_two_subcells(tmp_path):
    first = UnitArray(variant="first")
    second = UnitArray(unit=TriodeUnit(w=1.0, l=14.0, ring=False), variant="second")
    layout = db.Layout()
    for array in (first, second):
        path = array.write(tmp_path)["gds"]
        layout.read(str(path))
    units = {cell.name: cell for cell in layout.each_cell() if cell.name.startswith("triode_unit")}
    print(f"unit subcells: {sorted(units)}", flush=True)
    assert sorted(units) == ["triode_unit_bare_w0p5_l14_f1", "triode_unit_bare_w1_l14_f1"]
    for unit, cell in zip((first.unit, second.unit), (units["triode_unit_bare_w0p5_l14_f1"], units["triode_unit_bare_w1_l14_f1"])):
        alone = unit.sized().draw()
        shapes = sum(1 for layer in layout.layer_indexes() for _ in cell.shapes(layer).each())
        expected = sum(1 for layer in alone.layout.layer_indexes() for _ in alone.cell.shapes(layer).each())
        print(f"{cell.name}: {shapes} shapes, {expected} when drawn alone", flush=True)
        assert shapes == expected


def test_tile_subcells_carry_their_size():
    names = {TriodeTile(unit=TriodeUnit(w=w, ring=ring)).spice().split(".subckt ")[1].split()[0]
             for w in (0.5, 1.0) for ring in (True, False)}
    assert names == {"triode_unit_w0p5_l14_f1", "triode_unit_w1_l14_f1", "triode_unit_bare_w0p5_l14_f1",
                     "triode_unit_bare_w1_l14_f1"}


# Writing

def test_a_failed_write_leaves_no_file(tmp_path, monkeypatch):
    def broken(self):
        raise CellError("drawing broke")

    monkeypatch.setattr(TriodeUnit, "draw", broken)
    with pytest.raises(CellError, match="drawing broke"):
        TriodeUnit(w=1.0).write(tmp_path)
    left = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    print(f"left after the failed write: {left}", flush=True)
    assert left == []
    monkeypatch.undo()
    TriodeUnit(w=2.0).write(tmp_path)
    assert "w=2 " in (tmp_path / "spice" / "triode_unit.spice").read_text()


# Build list

def test_no_bare_unit_is_built_alone():
    alone = [cell.name for cell in signed_off() if isinstance(cell, TriodeUnit) and not cell.ring]
    assert alone == []


def test_build_list_holds_each_generator_at_its_corners():
    names = {cell.name for cell in signed_off()}
    wanted = {"triode_unit_min", "triode_unit_max", "triode_unit_p_min", "triode_unit_p_max",
              "triode_tile_bare_min", "triode_tile_max", "triode_tile_bare_max",
              "unit_array_min", "unit_array_max", "matched_pair_min", "matched_pair_max", "matched_pair_n_max",
              "mirror_simple_min", "mirror_simple_max", "mirror_simple_p_max", "mirror_class_ab_min",
              "mirror_class_ab_max", "res_string_min", "res_string_max", "guard_ring_min", "guard_ring_max",
              "guard_ring_n_min", "guard_ring_n_max"}
    print(f"missing: {sorted(wanted - names)}", flush=True)
    assert wanted <= names
