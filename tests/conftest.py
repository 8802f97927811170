"""Shared fixtures: the rule table, one build of every signed-off cell, and a loader of the studies' drivers."""

import importlib.util
import sys
from pathlib import Path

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



@pytest.fixture(scope="session")
def load_study():
    """A function that loads studies/NAME/run.py as the module NAME_study."""

    def load(name: str):
        path = Path(__file__).resolve().parent.parent / "studies" / name / "run.py"
        spec = importlib.util.spec_from_file_location(f"{name}_study", path)
        module = importlib.util.module_from_spec(spec)
        sys.modules[spec.name] = module
        spec.loader.exec_module(module)
        return module

    return load
