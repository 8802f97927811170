"""Shared fixtures: the rule table and one build of every signed-off cell."""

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

