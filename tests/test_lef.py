"""LEF abstracts written from the layout."""

import re

import klayout.db as db
import pytest

from hingecells.build import signed_off
from hingecells.cells import TriodeUnit
from hingecells.layout import (LAYER_ABOVE, LEF_METALS, Box, Drawing, DrawingError, Pin, other_metal,
                               pin_access, pin_channel, pin_window, window_above, window_margin, write_lef)

# An outline with one rectangular hole for each pin splits into at most three rectangles a hole and one more.
# The tiles hold twelve met2 pins, 37 rectangles at most, so every layer may take 40, and a layer with more
# pins three a pin and one more. The old writer gave up to 10,984.
MOST_RECTANGLES = 40

LEAST_SPACINGS = {"li1": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2"}

CELLS = signed_off()
DRAWN = {}


def drawn(cell):
    """Draw a cell and write its LEF once for the whole module."""
    if cell.name not in DRAWN:
        print(f"drawing {cell.name}", flush=True)
        drawing = cell.draw()
        DRAWN[cell.name] = drawing, cell.lef(drawing)
    return DRAWN[cell.name]


def read_lef(text):
    """Return the pin rectangles and the OBS rectangles of a LEF macro, each by layer, in database units."""
    pins, obs = {}, {}
    layer = None
    target = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            target = pins.setdefault(words[1], {})
        elif words[:1] == ["OBS"]:
            target = obs
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            left, bottom, right, top = (round(float(value) * 1000) for value in words[1:5])
            target.setdefault(layer, []).append(db.Box(left, bottom, right, top))
    return pins, obs


def crowded_layers(obs, pins=None, most=MOST_RECTANGLES):
    """Return the layers whose OBS holds more rectangles than the bound, with their counts."""
    pins = pins or {}
    return {layer: len(shapes) for layer, shapes in obs.items()
            if len(shapes) > max(most, 3 * pins.get(layer, 0) + 1)}


def uncovered_metal(drawing, text):
    """Return the area in nm2 of each LEF metal that no PIN or OBS rectangle covers."""
    pins, obs = read_lef(text)
    missed = {}
    for layer in LEF_METALS:
        cover = db.Region(obs.get(layer, []))
        for shapes in pins.values():
            cover += db.Region(shapes.get(layer, []))
        rest = drawing.region(layer) - cover
        if not rest.is_empty():
            missed[layer] = rest.area()
    return missed


def straight_run(drawing, shape, side):
    """The run of a shape's own width from the shape out to one side of the outline."""
    outline = drawing.cell.bbox()
    return {"left": db.Box(outline.left, shape.bottom, shape.left, shape.top),
            "bottom": db.Box(shape.left, outline.bottom, shape.right, shape.bottom),
            "right": db.Box(shape.right, shape.bottom, outline.right, shape.top),
            "top": db.Box(shape.left, shape.top, shape.right, outline.top)}[side]


def closed_pins(drawing, text):
    """Return the pins whose window, least spacing or channel an OBS rectangle covers, or whose layer above is obstructed."""
    _, obs = read_lef(text)
    outline = db.Region(drawing.cell.bbox())
    pins = {pin.name: pin for pin in drawing.pins}
    closed = []
    for access in pin_access(drawing):
        pin = pins[access.pin]
        shape = pin.box.to_db()
        others = other_metal(drawing, pin.layer)

        # Gather the window, the least spacing around the pin and any channel
        space = drawing.rule(LEAST_SPACINGS[pin.layer])
        free = pin_window(drawing, pin, others) + ((db.Region(shape.enlarged(space, space)) & outline) - others)
        if access.side != "above":
            free += db.Region(pin_channel(drawing, pin, access.side))
            free += db.Region(straight_run(drawing, shape, access.side))

        # Look for OBS over any of it, or over the window on the layer above
        upper = LAYER_ABOVE[pin.layer]
        above = access.side == "above" and not (db.Region(window_above(drawing, pin))
                                                & db.Region(obs.get(upper, []))).is_empty()
        if above or not (free & db.Region(obs.get(pin.layer, []))).is_empty():
            closed.append(access.pin)
    return closed


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_size_and_pins_follow_the_layout(cell):
    drawing, text = drawn(cell)
    box = drawing.cell.bbox()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert float(size.group(1)) == pytest.approx(box.width() / 1000)
    assert float(size.group(2)) == pytest.approx(box.height() / 1000)
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == cell.ports
    assert "  OBS" in text


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_gds_top_cell_is_the_macro_at_the_origin(cell, tmp_path):
    drawing, text = drawn(cell)
    layout = db.Layout()
    layout.read(str(drawing.write_gds(tmp_path / f"{cell.name}.gds")))
    tops = layout.top_cells()
    box = tops[0].bbox()
    print(f"{cell.name}: top cells {[top.name for top in tops]}, box {box}", flush=True)
    assert [top.name for top in tops] == [cell.name]
    assert f"MACRO {cell.name}\n" in text
    assert (box.left, box.bottom) == (0, 0)


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_obs_is_a_few_rectangles_on_every_drawn_metal(cell):
    drawing, text = drawn(cell)
    pins, obs = read_lef(text)
    print(f"{cell.name}: " + ", ".join(f"{layer} {len(shapes)}" for layer, shapes in obs.items()), flush=True)
    assert sorted(obs) == sorted(layer for layer in LEF_METALS if not drawing.region(layer).is_empty())
    counts = {}
    for layers in pins.values():
        for layer in layers:
            counts[layer] = counts.get(layer, 0) + 1
    assert crowded_layers(obs, counts) == {}


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_all_metal_is_under_a_pin_or_an_obs(cell):
    drawing, text = drawn(cell)
    assert uncovered_metal(drawing, text) == {}


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_every_pin_keeps_its_window_and_channel(cell):
    drawing, text = drawn(cell)
    for access in pin_access(drawing):
        print(f"{cell.name}: {access}", flush=True)
    assert closed_pins(drawing, text) == []


# Cases that the checks above must catch

def test_one_rectangle_past_the_bound_is_caught():
    shapes = [db.Box(0, 0, 10, 10)] * MOST_RECTANGLES
    assert crowded_layers({"met2": shapes}) == {}
    assert crowded_layers({"met2": shapes + shapes[:1]}) == {"met2": MOST_RECTANGLES + 1}

    # Take three a pin and one more on a layer of many pins, and not one past it
    many = [db.Box(0, 0, 10, 10)] * 196
    assert crowded_layers({"met2": many}, {"met2": 65}) == {}
    assert crowded_layers({"met2": many + many[:1]}, {"met2": 65}) == {"met2": 197}
    assert crowded_layers({"met2": many}, {"met1": 65}) == {"met2": 196}


def test_dropped_obs_rectangle_is_caught():
    drawing = TriodeUnit().draw()
    text = write_lef(drawing, ["d", "g", "s", "b"])
    lines = text.splitlines()
    obs = lines.index("  OBS")
    met1 = lines.index("      LAYER met1 ;", obs)
    del lines[met1 + 1]
    print("dropped " + text.splitlines()[met1 + 1].strip(), flush=True)
    assert "met1" in uncovered_metal(drawing, "\n".join(lines))


def test_covered_window_is_caught():
    drawing = TriodeUnit().draw()
    text = write_lef(drawing, ["d", "g", "s", "b"])
    box = drawing.cell.bbox()
    whole = f"        RECT 0.000 0.000 {box.right / 1000:.3f} {box.top / 1000:.3f} ;"
    head, obs = text.split("  OBS\n")

    # Cover the met2 pins' windows, then obstruct met3 above them
    covered = head + "  OBS\n" + obs.replace("      LAYER met2 ;", "      LAYER met2 ;\n" + whole)
    assert closed_pins(drawing, covered) == ["s", "d", "g"]
    obstructed = head + "  OBS\n      LAYER met3 ;\n" + whole + "\n" + obs
    assert closed_pins(drawing, obstructed) == ["s", "d", "g"]


# Windows and channels at their limits

def small_drawing(kit, pins, metal, name="small"):
    """Draw a cell of met1 pins and met1 pieces under a met2 sheet, which keeps every pin from a via above."""
    drawing = Drawing(kit, name)
    drawing.box("met2", Box(0, 0, 10000, 10000))
    drawing.box("li1", Box(0, 0, 200, 200))
    for pin_name, box in pins.items():
        drawing.box("met1", box)
        drawing.pin(pin_name, "met1", box)
    for box in metal:
        drawing.box("met1", box)
    return drawing


@pytest.mark.parametrize("gap, grown", [(-5, "gap"), (0, "margin"), (5, "margin")])
def test_window_stops_at_metal_just_inside_the_margin(kit, gap, grown):
    probe = Drawing(kit, "probe")
    margin = window_margin(probe, "met1")
    pin = Box(2000, 2000, 2400, 2400)
    right = pin.right + margin + gap
    drawing = small_drawing(kit, {"p": pin}, [Box(right, 1000, right + 300, 3400)])
    window = pin_window(drawing, drawing.pins[0], drawing.region("met1") - db.Region(pin.to_db())).bbox()
    print(f"metal {margin + gap} nm right of the pin, window reaches {window.right - pin.right} nm", flush=True)
    assert window.right - pin.right == (margin + gap if grown == "gap" else margin)
    assert pin.left - window.left == margin


@pytest.mark.parametrize("gaps", [(200, 300), (300, 200)])
def test_window_stops_at_the_nearer_of_two_pieces_in_either_order(kit, gaps):
    pin = Box(2000, 2000, 2400, 2400)
    lower, upper = (Box(pin.right + gap, bottom, pin.right + gap + 200, top)
                    for gap, (bottom, top) in zip(gaps, ((1000, 2150), (2250, 3400))))
    drawing = small_drawing(kit, {"p": pin}, [lower, upper])
    window = pin_window(drawing, drawing.pins[0], drawing.region("met1") - db.Region(pin.to_db())).bbox()
    print(f"metal {gaps[0]} nm right of the pin's lower half and {gaps[1]} nm of its upper half, "
          f"window reaches {window.right - pin.right} nm", flush=True)
    assert window.right - pin.right == min(gaps)


@pytest.mark.parametrize("left, side", [(1000, "left"), (7600, "right")])
def test_nearest_side_is_taken_in_either_order(kit, left, side):
    drawing = small_drawing(kit, {"p": Box(left, 4000, left + 400, 5000)}, [])
    access = pin_access(drawing)
    print(access[0], flush=True)
    assert access[0].side == side


@pytest.mark.parametrize("width, height, side", [(1000, 400, "bottom"), (400, 1000, "left")])
def test_equal_sides_take_the_longer_edge_in_either_order(kit, width, height, side):
    drawing = small_drawing(kit, {"p": Box(1000, 1000, 1000 + width, 1000 + height)}, [])
    access = pin_access(drawing)
    print(access[0], flush=True)
    assert access[0].side == side


@pytest.mark.parametrize("gap, side", [(-5, "bottom"), (0, "left")])
def test_channel_blocked_by_metal_just_inside_the_margin(kit, gap, side):
    probe = Drawing(kit, "probe")
    margin = window_margin(probe, "met1")
    pin = Box(3000, 4000, 3400, 4400)
    above = pin.top + margin + gap
    drawing = small_drawing(kit, {"p": pin}, [Box(1000, above, 2500, above + 300)])
    access = pin_access(drawing)
    print(f"metal {margin + gap} nm above the left channel: {access[0]}", flush=True)
    assert access[0].side == side


def test_pin_is_reached_from_above_when_that_layer_is_empty(kit):
    drawing = Drawing(kit, "small")
    drawing.box("met1", Box(0, 0, 2000, 2000))
    drawing.pin("p", "met1", Box(500, 500, 900, 900))
    assert [str(access) for access in pin_access(drawing)] == ["p through a via from met2"]
    assert "LAYER met2" not in write_lef(drawing, ["p"])


@pytest.mark.parametrize("gap, side", [(-5, "left"), (0, "above")])
def test_pin_is_reached_from_above_when_the_layer_above_keeps_clear(kit, gap, side):
    probe = Drawing(kit, "probe")
    margin = window_margin(probe, "met2")
    pin = Box(3000, 4000, 3400, 4400)
    drawing = Drawing(kit, "small")
    drawing.box("li1", Box(0, 0, 200, 200))
    drawing.box("met1", pin)
    drawing.pin("p", "met1", pin)
    drawing.box("met2", Box(pin.right + margin + gap, 0, 10000, 10000))
    access = pin_access(drawing)
    print(f"met2 {margin + gap} nm right of the pin: {access[0]}", flush=True)
    assert access[0].side == side
    if side == "above":
        assert closed_pins(drawing, write_lef(drawing, ["p"])) == []


def test_closed_in_pin_fails(kit):
    ring = [Box(1000, 1000, 4000, 1300), Box(1000, 3700, 4000, 4000),
            Box(1000, 1300, 1300, 3700), Box(3700, 1300, 4000, 3700)]
    drawing = small_drawing(kit, {"p": Box(2300, 2300, 2700, 2700)}, ring)
    with pytest.raises(DrawingError, match="pin p of small cannot be reached"):
        write_lef(drawing, ["p"])


# Missing and garbled drawings

def test_missing_pin_fails():
    drawing = TriodeUnit().draw()
    with pytest.raises(DrawingError, match=re.escape("no pin for ports ['x']")):
        write_lef(drawing, ["d", "x"])


def test_pin_that_is_no_port_fails():
    drawing = TriodeUnit().draw()
    with pytest.raises(DrawingError, match=re.escape("pins ['g', 'b'] that are no ports")):
        write_lef(drawing, ["d", "s"])


def test_cell_off_the_origin_fails():
    drawing = TriodeUnit().draw()
    drawing.cell.transform(db.Trans(db.Vector(5, 0)))
    with pytest.raises(DrawingError, match="start at the origin"):
        write_lef(drawing, ["d"])


def test_missing_drawing_fails():
    with pytest.raises(DrawingError, match="no drawing to write a LEF for, got NoneType"):
        write_lef(None, ["d"])


def test_empty_drawing_fails(kit):
    with pytest.raises(DrawingError, match="cell empty has no shapes"):
        write_lef(Drawing(kit, "empty"), [])


def test_pin_off_its_metal_fails():
    drawing = TriodeUnit().draw()
    pin = drawing.pins[0]
    pin.box = Box(pin.box.left, pin.box.bottom, pin.box.right + 1000, pin.box.top)
    with pytest.raises(DrawingError, match=f"pin {pin.name} of triode_unit is not wholly on met2"):
        write_lef(drawing, ["s", "d", "g", "b"])


def test_pin_on_no_lef_metal_fails():
    drawing = TriodeUnit().draw()
    drawing.pins[0].layer = "poly"
    with pytest.raises(DrawingError, match="on poly, which is no LEF metal"):
        write_lef(drawing, ["s", "d", "g", "b"])


def test_doubled_pin_fails():
    drawing = TriodeUnit().draw()
    drawing.pins.append(Pin("d", "met2", drawing.pins[1].box))
    with pytest.raises(DrawingError, match=re.escape("more than one pin named ['d']")):
        write_lef(drawing, ["s", "d", "g", "b"])


def test_empty_pin_box_fails():
    drawing = TriodeUnit().draw()
    box = drawing.pins[0].box
    drawing.pins[0].box = Box(box.left, box.bottom, box.left, box.top)
    with pytest.raises(DrawingError, match="has an empty box"):
        write_lef(drawing, ["s", "d", "g", "b"])
