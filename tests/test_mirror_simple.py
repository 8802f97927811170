"""Simple mirror: interleaved reference and copy units, dummies and ring."""

import collections
import re

import pytest

from hingecells.cells import CellError, MirrorSimple
from hingecells.check import check_layout


@pytest.mark.parametrize("ratio, order", [(1, "r c c r"), (2, "c r c c r c"), (3, "c r c c c c r c")])
def test_order_is_symmetric_with_both_centroids_at_the_middle(ratio, order):
    sequence = MirrorSimple(ratio=ratio).sequence()
    print(f"1:{ratio}: {' '.join(sequence)}", flush=True)
    assert " ".join(sequence) == order
    assert sequence == sequence[::-1]
    middle = (len(sequence) - 1) / 2
    for kind in ("r", "c"):
        places = [index for index, each in enumerate(sequence) if each == kind]
        assert sum(places) / len(places) == middle


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_netlist_devices_and_dummies(device):
    cell = MirrorSimple(device=device, ratio=2)
    text = cell.spice()
    assert re.search(rf"^\.subckt {cell.name} in out s b$", text, re.M)
    body = text[text.index(f".subckt {cell.name}"):]
    instances = [line.split() for line in body.splitlines() if line.startswith("X")]
    terminals = collections.Counter(tuple(line[1:5]) for line in instances)
    print(dict(terminals), flush=True)
    assert terminals[("in", "in", "s", "b")] == 2
    assert terminals[("out", "in", "s", "b")] == 4
    assert terminals[("b", "b", "b", "b")] == 2 * 6 + 6
    assert " m=" not in text


def test_names_and_pins():
    assert MirrorSimple(device="pfet").name == "mirror_simple_p"
    drawing = MirrorSimple().draw()
    assert {pin.name: pin.layer for pin in drawing.pins} == {"in": "met2", "out": "met2", "s": "met2", "b": "met1"}


@pytest.mark.parametrize("name", ["mirror_simple", "mirror_simple_p"])
def test_built_mirrors_pass_the_layout_check_with_dummies(built, kit, name):
    report = check_layout(built[name]["gds"], kit, dummies=True)
    assert (report.rings, report.dummies) == (1, 14)


@pytest.mark.parametrize("fields, message", [
    (dict(ratio=0), "outside 1 to 8"),
    (dict(ratio=9), "outside 1 to 8"),
    (dict(l=0.45), "under the kit's minimum of 0.5"),
    (dict(l=20.005), "over the generator's maximum of 20.0"),
    (dict(w=10.005), "over the generator's maximum of 10.0"),
    (dict(device="nfet_lvt"), "must be one of nfet, pfet"),
])
def test_rejected_fields(fields, message):
    with pytest.raises(CellError, match=re.escape(message)):
        MirrorSimple(**fields)
