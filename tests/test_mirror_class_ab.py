"""Class-AB mirror: devices, branches, switches and layout."""

import collections
import re

import pytest

from hingecells.cells import CellError
from hingecells.cells.mirror_class_ab import MirrorClassAB
from hingecells.check import STACK, CheckError, enclosing, find_devices, find_rings
from hingecells.layout.built import BuiltLayout, nets


@pytest.fixture(scope="module")
def cell():
    return MirrorClassAB()


def instances(cell):
    text = cell.spice()
    body = text[text.index(f".subckt {cell.name}"):]
    return [line.split() for line in body.splitlines() if line.startswith("X")]


def test_ports_in_the_plan_s_order_with_the_cascode_biases(cell):
    assert cell.ports == ["in", "gn", "gp", "out", "sel", "cn", "cp", "vdd", "vss"]
    assert re.search(r"^\.subckt mirror_class_ab in gn gp out sel cn cp vdd vss$", cell.spice(), re.M)


def test_every_device_has_its_units_and_its_cascode(cell):
    active = [line for line in instances(cell) if not line[0].startswith("XD")]
    connections = collections.Counter((line[0].rsplit("_", 1)[0], tuple(line[1:5])) for line in active)
    print(dict(connections), flush=True)
    expected = {
        ("XMN1", ("n1", "gn", "vss", "vss")): 16, ("XMNC1", ("in", "cn", "n1", "vss")): 32,
        ("XMN2", ("n2", "gn", "vss", "vss")): 16, ("XMNC2", ("oinv", "cn", "n2", "vss")): 32,
        ("XMN3", ("n3", "gn", "vss", "vss")): 16, ("XMNC3", ("a", "cn", "n3", "vss")): 32,
        ("XMN4", ("n4", "c", "vss", "vss")): 16, ("XMNC4", ("c", "cn", "n4", "vss")): 32,
        ("XMN5", ("n5", "c", "vss", "vss")): 16, ("XMNC5", ("ostr", "cn", "n5", "vss")): 32,
        ("XMP1", ("p1", "gp", "vdd", "vdd")): 12, ("XMPC1", ("in", "cp", "p1", "vdd")): 12,
        ("XMP2", ("p2", "gp", "vdd", "vdd")): 12, ("XMPC2", ("oinv", "cp", "p2", "vdd")): 12,
        ("XMP3", ("p3", "gp", "vdd", "vdd")): 12, ("XMPC3", ("c", "cp", "p3", "vdd")): 12,
        ("XMP4", ("p4", "a", "vdd", "vdd")): 12, ("XMPC4", ("a", "cp", "p4", "vdd")): 12,
        ("XMP5", ("p5", "a", "vdd", "vdd")): 12, ("XMPC5", ("ostr", "cp", "p5", "vdd")): 12,
        ("XMNS", ("out", "selb", "ostr", "vss")): 1, ("XMPS", ("out", "sel", "ostr", "vdd")): 1,
        ("XMNV", ("out", "sel", "oinv", "vss")): 1, ("XMPV", ("out", "selb", "oinv", "vdd")): 1,
        ("XMNI", ("selb", "sel", "vss", "vss")): 1, ("XMPI", ("selb", "sel", "vdd", "vdd")): 1,
    }
    assert dict(connections) == expected
    assert " m=" not in cell.spice()


def test_dummies_are_tied_to_their_row_s_rail(cell):
    dummies = [tuple(line[1:5]) for line in instances(cell) if line[0].startswith("XD")]
    assert set(dummies) == {("vss",) * 4, ("vdd",) * 4}


def test_each_device_s_units_are_centred_on_the_row(cell):
    for row in cell.rows():
        devices = [slot for slot in row.slots if "_" in slot.name]
        positions = collections.defaultdict(list)
        for index, slot in enumerate(devices):
            positions[slot.name.rsplit("_", 1)[0]].append(index)
        middle = (len(devices) - 1) / 2
        for name, places in positions.items():
            print(f"{name}: centroid at {sum(places) / len(places)} against {middle}", flush=True)
            assert sum(places) / len(places) == middle


def test_layout_pins():
    drawing = MirrorClassAB(nfet_units=2, nfet_cascode_units=2, pfet_units=2, pfet_cascode_units=2).draw()
    layers = {pin.name: pin.layer for pin in drawing.pins}
    assert layers == {"in": "met2", "gn": "met2", "gp": "met2", "out": "met2", "sel": "met2", "cn": "met2",
                      "cp": "met2", "vdd": "met1", "vss": "met1"}


@pytest.mark.parametrize("fields, message", [
    (dict(nfet_units=3), "is odd"),
    (dict(pfet_cascode_units=8), "must equal pfet_units"),
    (dict(pfet_units=34), "outside 2 to 32"),
    (dict(nfet_l=0.45), "under the kit's minimum of 0.5"),
    (dict(pfet_w=10.005), "over the generator's maximum of 10.0"),
    (dict(switch_w=float("nan")), "not a finite number"),
])
def test_rejected_fields(fields, message):
    with pytest.raises(CellError, match=re.escape(message)):
        MirrorClassAB(**fields)


def kinds_of_row(row):
    """Each slot of a row as mirror, logic or dummy: a mirror unit's name carries its unit number."""
    return ["dummy" if slot.d == slot.g == slot.s == row.body else "mirror" if "_" in slot.name else "logic"
            for slot in row.slots]


def separated(kinds):
    """Whether a dummy stands between every logic unit and every mirror unit of a sequence."""
    return all(any(kinds[index] == "dummy" for index in range(min(a, b) + 1, max(a, b)))
               for a, first in enumerate(kinds) for b, second in enumerate(kinds)
               if (first, second) == ("logic", "mirror"))


def test_logic_stands_past_a_dummy_of_the_mirror_s_size(cell):
    for number, row in enumerate(cell.rows()):
        kinds = kinds_of_row(row)
        print(f"row {number}: {kinds.count('mirror')} mirror, {kinds.count('logic')} logic, "
              f"dummy slots at {[index for index, kind in enumerate(kinds) if kind == 'dummy']}", flush=True)
        assert separated(kinds)

        # The row's end dummies stand outside its slots; a mirror unit at either end of the run of mirror units
        # meets the ring's end dummy or a dummy slot of its own size, never a logic unit
        mirrors = [index for index, kind in enumerate(kinds) if kind == "mirror"]
        for end, outward in ((mirrors[0], -1), (mirrors[-1], 1)):
            beside = end + outward
            if 0 <= beside < len(row.slots):
                assert kinds[beside] == "dummy"
                assert row.slots[beside].unit == row.slots[end].unit
        assert mirrors == list(range(mirrors[0], mirrors[-1] + 1))


def test_the_netlist_ties_each_dummy_slot_to_its_row_s_rail(cell):
    gaps = [line for line in instances(cell) if line[0].endswith("_gap")]
    assert [line[0] for line in gaps] == ["XD1_gap", "XD2_gap"]
    assert [tuple(line[1:5]) for line in gaps] == [("vss",) * 4, ("vdd",) * 4]
    assert [line[5] for line in gaps] == ["triode_unit_bare_w10_l1_f1", "triode_unit_p_bare_w10_l2_f1"]


def test_drawn_mirror_units_see_dummies_and_logic_stands_apart(tmp_path, kit):
    """Read the drawn rows back: the gates of each ring's slot band, left to right, as mirror, logic or dummy."""
    small = MirrorClassAB(nfet_units=2, nfet_cascode_units=2, pfet_units=2, pfet_cascode_units=2, variant="rows")
    path = small.write(tmp_path)["gds"]
    built = BuiltLayout(path, kit, CheckError)
    built.define("source_drain", built.region("diff") - built.region("poly"))
    found = nets(built, STACK)
    rings = find_rings(built, found)
    devices = [device for device in find_devices(built, found) if device.gate is not None]
    mirror_height = max(device.box.height() for device in devices)
    assert len(rings) == 3
    seen = collections.Counter()
    for ring in rings:
        inside = [device for device in devices if enclosing(rings, device) is ring]
        tall = [device for device in inside if device.box.height() == mirror_height]
        low, high = min(device.box.bottom for device in tall), max(device.box.top for device in tall)
        band = sorted((device for device in inside if device.box.bottom >= low and device.box.top <= high),
                      key=lambda device: device.box.left)
        kinds = ["dummy" if device.gate is ring.net else "mirror" if device.box.height() == mirror_height
                 else "logic" for device in band]
        print(f"ring at {ring.polygon.bbox()}: {''.join(kind[0] for kind in kinds)}", flush=True)
        assert kinds[0] == kinds[-1] == "dummy"
        assert separated(kinds)
        mirrors = [index for index, kind in enumerate(kinds) if kind == "mirror"]
        for end, beside in ((mirrors[0], mirrors[0] - 1), (mirrors[-1], mirrors[-1] + 1)):
            assert kinds[beside] == "dummy"
            assert (band[beside].box.width(), band[beside].box.height()) == \
                (band[end].box.width(), band[end].box.height())
        seen[kinds.count("logic")] += 1
    assert seen == {0: 1, 3: 2}
