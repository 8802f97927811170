"""Matched pair: netlist, sizes, the common-centroid quad, its dummies, its ring and its pins."""

import collections
import math
import re

import klayout.db as db
import numpy
import pytest

from hingecells.cells import CellError
from hingecells.cells.matched_pair import MatchedPair
from hingecells.check import STACK, check_layout, find_devices, find_rings
from hingecells.layout.built import BuiltLayout, nets
from test_pins import enclosed, takes_a_via

SIGNED_OFF = {"pfet": MatchedPair(device="pfet", w=10.0, l=8.0, fingers=40),
              "nfet": MatchedPair(device="nfet", w=10.0, l=8.0, fingers=40)}


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """Write both signed-off sizes once and return their paths by device."""
    folder = tmp_path_factory.mktemp("pairs")
    return {device: cell.write(folder) for device, cell in SIGNED_OFF.items()}


@pytest.fixture(scope="module")
def gates(views, kit):
    """Each pair's flattened layout, its gates with the nets of their poly, its rings and all its nets."""
    found = {}
    for device, paths in views.items():
        built = BuiltLayout(paths["gds"], kit)
        built.define("source_drain", built.region("diff") - built.region("poly"))
        conductors = nets(built, STACK)
        found[device] = (built, find_devices(built, conductors), find_rings(built, conductors), conductors)
    return found


def flattened(text):
    """Expand the top subcircuit's instances into (terminals, model) of every device."""
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            current = words[1]
            bodies[current] = {"ports": words[2:], "lines": []}
        elif line.startswith(".ends"):
            current = None
        elif current and words and not line.startswith("*"):
            bodies[current]["lines"].append(words)
    top = list(bodies)[-1]
    devices = []
    for words in bodies[top]["lines"]:
        unit = bodies[words[-1]]
        mapping = dict(zip(unit["ports"], words[1:-1]))
        for device in unit["lines"]:
            devices.append((words[0], tuple(mapping[net] for net in device[1:5]), device[5]))
    return top, devices


def own_labels(path, kit):
    """The texts of a GDS's top cell itself, without those of its subcells, with their conductor and point."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    found = []
    for layer in ("met1", "met2", "met3"):
        entry = kit.layer(f"{layer}_label")
        index = layout.find_layer(entry.layer, entry.datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, layer, db.Point(shape.text.x, shape.text.y)))
    return found


# Netlist

@pytest.mark.parametrize("device", ["pfet", "nfet"])
def test_ports_devices_and_tied_dummies(device):
    cell = SIGNED_OFF[device]
    text = cell.spice()
    assert cell.ports == ["d1", "d2", "g1", "g2", "s", "b"]
    assert re.search(rf"^\.subckt {cell.name} d1 d2 g1 g2 s b$", text, re.M)
    assert " m=" not in text

    top, devices = flattened(text)
    counted = collections.Counter(terminals for _, terminals, _ in devices)
    print(f"{top}: {len(devices)} devices, {dict(counted)}", flush=True)
    assert top == cell.name
    assert counted[("d1", "g1", "s", "b")] == 40
    assert counted[("d2", "g2", "s", "b")] == 40
    assert counted[("b", "b", "b", "b")] == len(devices) - 80 == 2 * 2 * 20 + 8
    assert {model for _, _, model in devices} == {f"sky130_fd_pr__{device}_01v8"}

    # Check that every dummy instance is named and tied to b alone
    instances = [line.split() for line in text.splitlines() if line.startswith("XD")]
    assert len(instances) == 12
    assert all(words[1:5] == ["b", "b", "b", "b"] for words in instances)
    assert len({words[0] for words in instances}) == 12


def test_halves_are_alike_and_each_device_has_two():
    text = SIGNED_OFF["pfet"].spice()
    halves = [line.split() for line in text.splitlines() if re.match(r"XM[12][AB] ", line)]
    print("halves:", [words[0] for words in halves], flush=True)
    assert [words[1:4] for words in halves] == [["d1", "g1", "s"]] * 2 + [["d2", "g2", "s"]] * 2
    assert len({words[-1] for words in halves}) == 1


# Names and fields

def test_names_follow_the_device_and_the_variant():
    assert MatchedPair(device="pfet").name == "matched_pair"
    assert MatchedPair(device="nfet").name == "matched_pair_n"
    assert MatchedPair(device="nfet", variant="a2").name == "matched_pair_n_a2"


def test_units_are_named_by_their_size():
    units = {key: unit.name for key, unit in SIGNED_OFF["pfet"].units().items()}
    print(units, flush=True)
    assert units == {"half": "triode_unit_p_bare_w10_l8_f20", "row": "triode_unit_p_bare_w0p42_l8_f20",
                     "column": "triode_unit_p_bare_w10_l8_f1", "corner": "triode_unit_p_bare_w0p42_l8_f1"}
    other = MatchedPair(device="pfet", w=5.0, l=8.0, fingers=64).units()["half"].name
    assert other == "triode_unit_p_bare_w5_l8_f32"


@pytest.mark.parametrize("fields, message", [
    (dict(w=10.001), "off the 0.005 um grid"),
    (dict(l=8.002), "off the 0.005 um grid"),
    (dict(w=0.4), "under the kit's minimum of 0.42 um"),
    (dict(l=0.1), "under the kit's minimum of 0.15 um"),
    (dict(l=1.5), "under the generator's minimum of 2.0 um"),
    (dict(w=11.005), "over the generator's maximum of 11.0 um"),
    (dict(l=20.005), "over the generator's maximum of 20.0 um"),
    (dict(fingers=66), "outside 2 to 64"),
    (dict(fingers=0), "outside 2 to 64"),
    (dict(fingers=41), "is odd"),
    (dict(fingers=40.0), "must be a whole number"),
    (dict(w=math.nan), "not a finite number"),
    (dict(l=numpy.float64("nan")), "not a finite number"),
    (dict(w=math.inf), "not a finite number"),
    (dict(device="nmos"), "must be one of pfet, nfet"),
    (dict(variant="Big"), "variant must be"),
])
def test_rejected_fields(fields, message):
    print(f"{fields}: {message}", flush=True)
    with pytest.raises(CellError, match=re.escape(message)):
        MatchedPair(**fields)


def test_largest_sizes_are_taken():
    cell = MatchedPair(w=11.0, l=20.0, fingers=64)
    assert (cell.w, cell.l, cell.fingers) == (11.0, 20.0, 64)


def test_numpy_numbers_give_the_same_cell():
    plain = SIGNED_OFF["pfet"]
    cell = MatchedPair(device="pfet", w=numpy.float32(10.0), l=numpy.float64(8.0), fingers=numpy.int64(40))
    assert (type(cell.w), type(cell.l), type(cell.fingers)) == (float, float, int)
    assert cell.spice() == plain.spice()


# Layout

def active(found, net):
    return [device.box for device in found if device.gate is not None and net in device.gate.labels]


@pytest.mark.parametrize("device", ["pfet", "nfet"])
def test_halves_sit_in_common_centroid(gates, device):
    _, found, _, _ = gates[device]
    first, second = active(found, "g1"), active(found, "g2")
    assert len(first) == len(second) == 40
    everything = first + second
    left = min(box.left for box in everything)
    right = max(box.right for box in everything)
    bottom = min(box.bottom for box in everything)
    top = max(box.top for box in everything)

    # Check the pattern M1 M2 over M2 M1 about the quad's centre, in doubled units
    def quarter(box):
        column = "left" if box.left + box.right < left + right else "right"
        row = "upper" if box.bottom + box.top > bottom + top else "lower"
        return f"{row} {column}"

    places = {quarter(box) for box in first}, {quarter(box) for box in second}
    print(f"{device}: M1 in {sorted(places[0])}, M2 in {sorted(places[1])}", flush=True)
    assert places == ({"upper left", "lower right"}, {"upper right", "lower left"})
    assert collections.Counter(map(quarter, first)) == {"upper left": 20, "lower right": 20}

    # Check that turning each device by 180 degrees about the centre gives it back
    def turned(box):
        return db.Box(left + right - box.right, bottom + top - box.top, left + right - box.left, bottom + top - box.bottom)

    for name, boxes in (("M1", first), ("M2", second)):
        assert sorted(map(str, map(turned, boxes))) == sorted(map(str, boxes)), name
        print(f"{device}: {name} is point-symmetric about the quad's centre", flush=True)


@pytest.mark.parametrize("device", ["pfet", "nfet"])
def test_every_active_gate_has_dummies_towards_the_ring(views, gates, kit, device):
    built, found, rings, _ = gates[device]
    ring = rings[0]
    hole = ring.hole.bbox()
    dummies = [item.box for item in found if item.gate is ring.net]
    print(f"{device}: {len(dummies)} dummy gates on the ring's net", flush=True)
    assert len(dummies) == 88

    # Look from each active gate to the ring's hole in all four directions
    for box in active(found, "g1") + active(found, "g2"):
        strips = {
            "left": db.Box(hole.left, box.bottom, box.left, box.top),
            "right": db.Box(box.right, box.bottom, hole.right, box.top),
            "below": db.Box(box.left, hole.bottom, box.right, box.bottom),
            "above": db.Box(box.left, box.top, box.right, hole.top),
        }
        for direction, strip in strips.items():
            assert any(strip.overlaps(dummy) for dummy in dummies), (device, direction, box)

    report = check_layout(views[device]["gds"], kit, dummies=True)
    print(f"{device}: project check finds {report.devices} devices, {report.dummies} dummies", flush=True)
    assert (report.devices, report.rings, report.dummies) == (168, 1, 88)


@pytest.mark.parametrize("device, kind", [("pfet", "n+"), ("nfet", "p+")])
def test_one_closed_ring_of_the_right_kind_on_b(views, gates, kit, device, kind):
    built, _, rings, _ = gates[device]
    tap = built.region("tap")
    assert tap.count() == 1 and [polygon.holes() for polygon in tap.each()] == [1]
    assert [ring.kind for ring in rings] == [kind]

    # Judge the labels of the top cell alone, since the dummy units' own labels d, g and s sit on b
    pins = {name for name, layer, point in own_labels(views[device]["gds"], kit)
            if any(polygon.inside(point) for polygon in rings[0].net.polygons.get(layer, []))}
    print(f"{device}: one closed {kind} ring, on pins {sorted(pins)}", flush=True)
    assert pins == {"b"}
    if device == "pfet":
        assert (tap - built.region("nwell")).is_empty()
    else:
        assert built.region("nwell").is_empty()


@pytest.mark.parametrize("device", ["pfet", "nfet"])
def test_every_pin_takes_a_via_and_is_reachable(device):
    cell = SIGNED_OFF[device]
    drawing = cell.draw()
    layers = {pin.name: pin.layer for pin in drawing.pins}
    assert layers == {"d1": "met3", "d2": "met3", "g1": "met3", "g2": "met3", "s": "met3", "b": "met1"}
    for pin in drawing.pins:
        print(f"{cell.name}: pin {pin.name} on {pin.layer}", flush=True)
        assert takes_a_via(drawing, pin), pin
        assert not enclosed(drawing, pin), pin
        assert (db.Region(pin.box.to_db()) - drawing.region(pin.layer)).is_empty(), pin


def test_tracks_of_both_devices_are_alike():
    drawing = SIGNED_OFF["pfet"].draw()
    boxes = {pin.name: pin.box for pin in drawing.pins}
    widths = {name: (box.width, box.height) for name, box in boxes.items() if name != "b"}
    print(widths, flush=True)
    assert len(set(widths.values())) == 1
    centre = boxes["s"].center_y
    assert boxes["g1"].center_y - centre == centre - boxes["g2"].center_y
    assert boxes["d1"].center_y - centre == centre - boxes["d2"].center_y


@pytest.mark.parametrize("device", ["pfet", "nfet"])
def test_both_devices_get_the_same_wiring(gates, device):
    _, _, _, conductors = gates[device]
    by_pin = {}
    for net in conductors:
        for name in {"d1", "d2", "g1", "g2", "s"} & net.labels:
            by_pin[name] = net

    # Compare the met2 and met3 of each net with its twin, and count the via2 cuts
    def wiring(name):
        net = by_pin[name]
        return tuple(net.region(layer).area() for layer in ("met2", "met3")) + (len(net.polygons.get("via2", [])),)

    for first, second in (("d1", "d2"), ("g1", "g2")):
        print(f"{device}: {first} {wiring(first)}, {second} {wiring(second)} (met2 nm2, met3 nm2, via2)", flush=True)
        assert wiring(first) == wiring(second)
    assert wiring("s")[2] == 2
