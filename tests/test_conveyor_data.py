"""The conveyors' figures from studies/drive and how hingecells.analysis reads them, without ngspice."""

from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from hingecells.analysis import ConveyorFigures, load_conveyors
from hingecells.analysis.data import (CONVEYOR_CELLS, CONVEYOR_CORNERS, CONVEYORS, CONVEYORS_COMMAND, TREATMENTS,
                                      DataError)

ENTRY = {
    "peak": 2.28452e-05, "drive_fundamental": 0.227568,
    "drive": [0.0088, 0.0452, 0.0037, 0.0208, 0.0023, 0.012, 0.0017, 0.0078],
    "own": [9.1e-05, 0.000157, 5.1e-06, 0.000108, 4.8e-06, 8.7e-05, 6.4e-06, 7.2e-05],
    "own_phase": [-3.7, 113.6, -161.8, -86.1, 66.8, 93.0, -96.9, -87.6],
    "own_thd_db": -72.395, "gain_positive": 0.999595, "gain_negative": 0.999205,
}


def good_table() -> dict:
    """A table of the study's shape, every entry equal to ENTRY."""
    cells = {}
    for cell in CONVEYOR_CELLS:
        corners = {corner: {treatment: copy.deepcopy(ENTRY) for treatment in TREATMENTS}
                   for corner in CONVEYOR_CORNERS}
        cells[cell] = {"netlist": "views/spice/mirror_class_ab.spice", "rest_current": 5e-07, "sizes": {},
                       "corners": corners}
    return {"generated": "test table", "frequency": 1000, "harmonics": list(range(2, 10)), "cells": cells}


def write(tmp_path: Path, table) -> Path:
    path = tmp_path / "conveyors.json"
    path.write_text(table if isinstance(table, str) else json.dumps(table))
    return path


# A good file

def test_a_good_file_gives_every_entry(tmp_path):
    figures = load_conveyors(write(tmp_path, good_table()))
    assert isinstance(figures, ConveyorFigures)
    for cell in CONVEYOR_CELLS:
        for corner in CONVEYOR_CORNERS:
            for treatment in TREATMENTS:
                figure = figures.figure(cell, corner, treatment)
                for key in ("drive", "own", "own_phase"):
                    assert isinstance(figure[key], np.ndarray) and figure[key].shape == (8,)
                    assert figure[key] == pytest.approx(ENTRY[key])
                for key in ("peak", "drive_fundamental", "own_thd_db", "gain_positive", "gain_negative"):
                    assert figure[key] == ENTRY[key]
    print(f"read {len(CONVEYOR_CELLS) * len(CONVEYOR_CORNERS) * len(TREATMENTS)} entries")


def test_an_entry_is_a_copy(tmp_path):
    figures = load_conveyors(write(tmp_path, good_table()))
    figures.figure("cascoded_input", "tt", "simulated")["drive"][0] = 1.0
    assert figures.figure("cascoded_input", "tt", "simulated")["drive"][0] == ENTRY["drive"][0]


def test_an_entry_the_file_lacks_fails(tmp_path):
    figures = load_conveyors(write(tmp_path, good_table()))
    with pytest.raises(DataError, match=r"conveyors.json holds no cells.class_a_input.corners.tt.simulated"):
        figures.figure("class_a_input", "tt", "simulated")


def test_the_committed_figures_load():
    figures = load_conveyors()
    table = json.loads(CONVEYORS.read_text())
    assert CONVEYORS_COMMAND in table["generated"]
    for cell in CONVEYOR_CELLS:
        for corner in CONVEYOR_CORNERS:
            for treatment in TREATMENTS:
                figure = figures.figure(cell, corner, treatment)
                assert 0.9 < figure["gain_positive"] < 1.1 and 0.9 < figure["gain_negative"] < 1.1
                assert figure["own_thd_db"] < -40
                assert 10e-6 < figure["peak"] < 31e-6
        tt = figures.figure(cell, "tt", "simulated")
        print(f"{cell} at tt: own THD {tt['own_thd_db']:.2f} dB, drive harmonic 3 {1e3 * tt['drive'][1]:.2f} mV")


def test_the_committed_file_is_written_as_the_study_writes_it():
    text = CONVEYORS.read_text()
    assert text == json.dumps(json.loads(text), indent=1, sort_keys=True) + "\n"


# Missing or garbled input

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="is missing; run .venv/bin/python studies/drive/run.py"):
        load_conveyors(tmp_path / "conveyors.json")


@pytest.mark.parametrize("text, message", [("", "is empty"), ("  \n", "is empty"), ("{\"cells\": ", "is garbled"),
                                           ("[1, 2]", "holds no table"), ("{}", "has no 'harmonics'")])
def test_an_empty_or_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        load_conveyors(write(tmp_path, text))


def test_a_missing_cell_fails(tmp_path):
    table = good_table()
    del table["cells"]["strong_output"]
    with pytest.raises(DataError, match=r"conveyors.json: cells has no 'strong_output'"):
        load_conveyors(write(tmp_path, table))


def test_a_missing_corner_fails(tmp_path):
    table = good_table()
    del table["cells"]["cascoded_output"]["corners"]["ss_hot_low_res"]
    with pytest.raises(DataError, match=r"cells.cascoded_output.corners has no 'ss_hot_low_res'"):
        load_conveyors(write(tmp_path, table))


def test_a_missing_treatment_fails(tmp_path):
    table = good_table()
    del table["cells"]["strong_input"]["corners"]["ff_cold"]["silicon"]
    with pytest.raises(DataError, match=r"cells.strong_input.corners.ff_cold has no 'silicon'"):
        load_conveyors(write(tmp_path, table))


@pytest.mark.parametrize("key", ["peak", "drive_fundamental", "drive", "own", "own_phase", "own_thd_db",
                                 "gain_positive", "gain_negative"])
def test_a_missing_figure_fails(tmp_path, key):
    table = good_table()
    del table["cells"]["cascoded_input"]["corners"]["tt"]["simulated"][key]
    with pytest.raises(DataError, match=rf"cells.cascoded_input.corners.tt.simulated has no '{key}'"):
        load_conveyors(write(tmp_path, table))


@pytest.mark.parametrize("key", ["drive", "own", "own_phase"])
@pytest.mark.parametrize("length", [7, 9, 0])
def test_a_list_of_the_wrong_length_fails(tmp_path, key, length):
    table = good_table()
    table["cells"]["strong_output"]["corners"]["ss_hot"]["silicon"][key] = [0.001] * length
    with pytest.raises(DataError, match=rf"ss_hot.silicon.{key} holds {length} values, not one for each"):
        load_conveyors(write(tmp_path, table))


def test_a_list_that_is_no_list_fails(tmp_path):
    table = good_table()
    table["cells"]["cascoded_input"]["corners"]["tt"]["simulated"]["own"] = 0.001
    with pytest.raises(DataError, match=r"tt.simulated.own is 0.001, not a list"):
        load_conveyors(write(tmp_path, table))


def test_harmonics_other_than_2_to_9_fail(tmp_path):
    table = good_table()
    table["harmonics"] = list(range(2, 9))
    with pytest.raises(DataError, match="harmonics does not hold the 8 harmonics 2 to 9"):
        load_conveyors(write(tmp_path, table))
    table["harmonics"] = list(range(1, 9))
    with pytest.raises(DataError, match="harmonics is .*, not 2 to 9"):
        load_conveyors(write(tmp_path, table))


@pytest.mark.parametrize("value, message", [(math.nan, "not a finite number"), (math.inf, "not a finite number"),
                                            ("-72", "not a number"), (None, "not a number"), (True, "not a number")])
def test_a_value_that_is_no_finite_number_fails(tmp_path, value, message):
    table = good_table()
    table["cells"]["strong_input"]["corners"]["tt"]["silicon"]["gain_negative"] = value
    with pytest.raises(DataError, match=rf"cells.strong_input.corners.tt.silicon.gain_negative is .*{message}"):
        load_conveyors(write(tmp_path, table))


@pytest.mark.parametrize("key", ["drive", "own", "own_phase"])
def test_a_list_item_that_is_no_finite_number_fails(tmp_path, key):
    table = good_table()
    table["cells"]["cascoded_output"]["corners"]["ff_cold"]["simulated"][key][3] = math.nan
    with pytest.raises(DataError, match=rf"ff_cold.simulated.{key}\[3\] is nan, not a finite number"):
        load_conveyors(write(tmp_path, table))
