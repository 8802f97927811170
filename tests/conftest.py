"""Shared fixtures: the rule table and one build of every signed-off cell."""

from pathlib import Path

import klayout.db as db
import pytest

from hingecells import kits
from hingecells.build import signed_off


@pytest.fixture(scope="session")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Build every signed-off cell once and return its paths by cell name."""
    folder = tmp_path_factory.mktemp("build")
    views = {}
    for cell in signed_off():
        print(f"building {cell.name}", flush=True)
        views[cell.name] = cell.write(folder)
    return views


def region(drawing, layer):
    return drawing.region(layer)


def read_gds(path: Path) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]
