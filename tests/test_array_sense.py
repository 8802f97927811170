"""The figures, cases and decks of studies/array/sense.py, without ngspice or magic."""

from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def sense():
    path = ROOT / "studies" / "array" / "sense.py"
    spec = importlib.util.spec_from_file_location("array_sense", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def test_the_slope_error_is_the_error_at_code_31_over_31(sense):
    errors = [0.0] * 30 + [0.031]
    assert sense.slope(errors) == pytest.approx(0.001)


@pytest.mark.parametrize("order", [(0.002, 0.01), (0.01, 0.002)])
def test_the_worst_relative_error_is_picked_in_either_order(sense, order):
    errors = [0.0] * 31
    errors[0], errors[9] = order
    expected = max(order[0] / 1, order[1] / 10)
    assert sense.worst_gain(errors) == pytest.approx(expected)
    assert sense.worst_lsb([-value for value in errors]) == max(order)


def test_every_combination_of_landing_points_is_run_once(sense):
    cases = sense.cases()
    assert len(cases) == 3 ** 5
    assert len({tuple(case.values()) for case in cases}) == len(cases)


def test_the_amplifiers_land_where_the_case_says(sense):
    case = dict(zip(sense.KEYS, ("east", "west", "middle", "middle", "east")))
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    deck = sense.landing_deck(corner, "* cell\n", case)
    assert "\nVdrive d_east 0 0.35\n" in deck
    assert "\nEinput s1_west rest1 reference s1_middle 100000\n" in deck
    assert "\nEoutput s2_middle rest2 s1_middle s2_east 100000\n" in deck


def test_a_missing_layout_or_extraction_fails(sense, tmp_path):
    with pytest.raises(sense.StudyError, match="is missing; run make"):
        sense.flatten(tmp_path / "absent.gds", tmp_path / "flat.gds")
    with pytest.raises(sense.StudyError, match="magic wrote no"):
        sense.netlist(tmp_path)
