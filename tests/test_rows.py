"""Device rows: two rings of units with internal nodes, routed through fields of buses."""

from dataclasses import dataclass

import pytest

from hingecells.cells.base import Cell, CellError
from hingecells.cells.rows import Row, Slot, check_rows, draw_rows, gap, instance_lines, spice_lines
from hingecells.cells.triode_unit import TriodeUnit
from hingecells.check import check_layout
from hingecells.layout import Drawing


def unit(device, w, l):
    return TriodeUnit(device=device, w=w, l=l, fingers=1, ring=False, variant=f"test_w{int(w * 100)}_l{int(l * 100)}")


@dataclass(frozen=True)
class Stacks(Cell):
    """Two cascoded nfet stacks under two cascoded pfet stacks, with unlabelled nodes between the devices."""

    @property
    def name(self):
        return "stacks"

    @property
    def ports(self):
        return ["x", "out", "gn", "gp", "cn", "cp", "vdd", "vss"]

    def rows(self):
        main_n, cascode_n = unit("nfet", 4.0, 2.0), unit("nfet", 4.0, 0.5)
        main_p, cascode_p = unit("pfet", 8.0, 2.0), unit("pfet", 8.0, 0.5)
        return (Row("nfet", "vss", (Slot("MN1", main_n, "n1", "gn", "vss"), Slot("MNC1", cascode_n, "x", "cn", "n1"),
                                    Slot("MN2", main_n, "n2", "gn", "vss"), Slot("MNC2", cascode_n, "out", "cn", "n2"))),
                Row("pfet", "vdd", (Slot("MP1", main_p, "p1", "gp", "vdd"), Slot("MPC1", cascode_p, "x", "cp", "p1"),
                                    Slot("MP2", main_p, "p2", "gp", "vdd"), Slot("MPC2", cascode_p, "out", "cp", "p2"))))

    def spice(self):
        rows = self.rows()
        return "\n".join([*spice_lines(rows), f".subckt stacks {' '.join(self.ports)}", *instance_lines(rows),
                          ".ends stacks"]) + "\n"

    def draw(self):
        drawing = Drawing(self.kit, self.name)
        draw_rows(drawing, self.name, self.rows(), self.ports)
        return drawing


def test_two_rows_pass_the_layout_check_with_dummies(tmp_path, kit):
    cell = Stacks()
    path = cell.write(tmp_path)["gds"]
    report = check_layout(path, kit, dummies=True)
    print(f"stacks: {report.devices} devices, {report.rings} rings, {report.dummies} dummies", flush=True)
    assert (report.rings, report.devices) == (2, 36)


def test_every_port_is_pinned_once():
    drawing = Stacks().draw()
    names = [pin.name for pin in drawing.pins]
    assert sorted(names) == sorted(Stacks().ports)
    assert {pin.layer for pin in drawing.pins if pin.name in ("vdd", "vss")} == {"met1"}


def test_netlist_ties_each_row_s_dummies_to_its_body():
    text = Stacks().spice()
    dummies = [line.split() for line in text.splitlines() if line.startswith("XD")]
    assert {tuple(line[1:5]) for line in dummies} == {("vss",) * 4, ("vdd",) * 4}
    assert len(dummies) == 2 * (2 * 4 + 6)


@pytest.mark.parametrize("rows, message", [
    ((), "no rows"),
    ((Row("nfet", "b", ()),), "a row without slots"),
    ((Row("nfet", "b", (Slot("M", unit("pfet", 1.0, 1.0), "d", "g", "s"),)),), "must be a bare nfet unit"),
    ((Row("nfet", "b", (Slot("M", unit("nfet", 1.0, 0.3), "d", "g", "s"),)),), "under the 0.5 um"),
    ((Row("nfet", "b", (Slot("D", unit("nfet", 1.0, 1.0), "b", "b", "b", flip=True),)),), "dummy slot D is flipped"),
    ((Row("nfet", "b", (Slot("M", unit("nfet", 1.0, 1.0), "d", "g", "s"),) * 2),), "names two slots alike"),
])
def test_rows_that_cannot_be_drawn_are_refused(rows, message):
    with pytest.raises(CellError, match=message):
        check_rows("test", rows)


@dataclass(frozen=True)
class Flipped(Stacks):
    """The same stacks with every cascode upside down, so that its source runs up to the node above."""

    @property
    def name(self):
        return "flipped"

    def rows(self):
        flipped = []
        for row in super().rows():
            slots = tuple(Slot(slot.name, slot.unit, slot.d, slot.g, slot.s, flip=slot.name.startswith(("MNC", "MPC")))
                          for slot in row.slots)
            flipped.append(Row(row.device, row.body, slots))
        return tuple(flipped)

    def spice(self):
        return super().spice().replace(".subckt stacks", ".subckt flipped").replace(".ends stacks", ".ends flipped")


def test_flipped_units_route_and_pass_the_layout_check(tmp_path, kit):
    path = Flipped().write(tmp_path)["gds"]
    report = check_layout(path, kit, dummies=True)
    assert (report.rings, report.devices) == (2, 36)


@dataclass(frozen=True)
class Gapped(Stacks):
    """The same stacks with a switch closing each row past a dummy slot of the last stack unit's size."""

    @property
    def name(self):
        return "gapped"

    def rows(self):
        switches = {"nfet": unit("nfet", 2.0, 0.5), "pfet": unit("pfet", 2.0, 0.5)}
        return tuple(Row(row.device, row.body, row.slots + (gap(row.slots[-1].unit, row.body),
                                                            Slot(f"MS{row.device[0]}", switches[row.device],
                                                                 "out", "x", "x")))
                     for row in super().rows())

    def spice(self):
        return super().spice().replace(".subckt stacks", ".subckt gapped").replace(".ends stacks", ".ends gapped")


def test_a_dummy_slot_is_written_as_a_dummy_of_its_unit_tied_to_the_body():
    lines = [line.split() for line in Gapped().spice().splitlines() if line.startswith("XD") and "_gap" in line]
    assert lines == [["XD0_gap", "vss", "vss", "vss", "vss", "triode_unit_bare_test_w400_l50"],
                     ["XD1_gap", "vdd", "vdd", "vdd", "vdd", "triode_unit_p_bare_test_w800_l50"]]


def test_a_dummy_slot_is_drawn_as_a_dummy_tied_to_its_ring(tmp_path, kit):
    plain = check_layout(Stacks().write(tmp_path / "plain")["gds"], kit, dummies=True)
    report = check_layout(Gapped().write(tmp_path / "gapped")["gds"], kit, dummies=True)
    print(f"gapped: {report.devices} devices, {report.dummies} dummies against {plain.dummies}", flush=True)

    # Each row gains the dummy slot with its two caps, and the switch with its two caps
    assert (report.rings, report.devices) == (2, 36 + 2 * 6)
    assert report.dummies == plain.dummies + 2 * 5
