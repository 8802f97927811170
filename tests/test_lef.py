"""LEF abstracts written from the layout."""

import re

import pytest

from hingecells.build import signed_off
from hingecells.cells import TriodeUnit
from hingecells.layout import DrawingError, write_lef


@pytest.mark.parametrize("cell", signed_off(), ids=lambda cell: cell.name)
def test_size_and_pins_follow_the_layout(cell):
    drawing = cell.draw()
    text = cell.lef(drawing)
    box = drawing.cell.bbox()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert float(size.group(1)) == pytest.approx(box.width() / 1000)
    assert float(size.group(2)) == pytest.approx(box.height() / 1000)
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == cell.ports
    assert "  OBS" in text


def test_missing_pin_fails():
    drawing = TriodeUnit().draw()
    with pytest.raises(DrawingError, match=re.escape("no pin for ports ['x']")):
        write_lef(drawing, ["d", "x"])


def test_cell_off_the_origin_fails():
    drawing = TriodeUnit().draw()
    import klayout.db as db
    drawing.cell.transform(db.Trans(db.Vector(5, 0)))
    with pytest.raises(DrawingError, match="start at the origin"):
        write_lef(drawing, ["d"])
