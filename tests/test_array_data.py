"""The array bench's committed figures, how the budget reads them, and how studies/array/run.py parses a run."""

from __future__ import annotations

import copy
import importlib.util
import json
import sys
from pathlib import Path

import pytest

from hingecells.analysis.__main__ import main
from hingecells.analysis.budget import STEPS, Budget
from hingecells.analysis.data import ARRAY, ARRAY_CORNERS, ArrayFigures, DataError, load, load_array
from hingecells.blocks.sizing import chosen

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "studies" / "array" / "run.py"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("array_study", RUN)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def figures_table(worst: dict[str, float] | None = None) -> dict:
    """A table of the study's shape whose worst code at each corner is code 17."""
    worst = worst or {"tt": 0.003, "ss_hot": 0.002, "ff_cold": 0.005}
    corners = {}
    for corner, value in worst.items():
        errors = [value / 2] * 31
        errors[16] = -value
        corners[corner] = {"weight_error_lsb": value, "worst_code": 17, "error_lsb": errors}
    return {"generated": "test table", "corners": corners}


def write(tmp_path: Path, table) -> Path:
    path = tmp_path / "array.json"
    path.write_text(table if isinstance(table, str) else json.dumps(table))
    return path


# The committed file

def test_the_committed_figures_load_and_meet_the_row():
    figures = load_array()
    for corner in ARRAY_CORNERS:
        value = figures.weight_error(corner)
        print(f"{corner}: weight_error_lsb {value:.4g}")
        assert 0 < value < 0.1
    table = json.loads(ARRAY.read_text())
    assert ".venv/bin/python studies/array/run.py" in table["generated"]
    assert table["bench"] == "benches/array.sp"


# Missing or garbled input

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="is missing; run .venv/bin/python studies/array/run.py"):
        load_array(tmp_path / "array.json")


@pytest.mark.parametrize("text, message", [("", "is empty"), ("{\"corners\": ", "is garbled"),
                                           ("[1, 2]", "holds no table"), ("{}", "has no 'corners'")])
def test_an_empty_or_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        load_array(write(tmp_path, text))


def test_a_missing_corner_fails(tmp_path):
    table = figures_table()
    del table["corners"]["ss_hot"]
    with pytest.raises(DataError, match="has no 'ss_hot'"):
        load_array(write(tmp_path, table))


@pytest.mark.parametrize("damage", ["short", "text", "nan", "worst", "inconsistent"])
def test_a_garbled_corner_fails(tmp_path, damage):
    table = figures_table()
    entry = table["corners"]["ff_cold"]
    if damage == "short":
        entry["error_lsb"] = entry["error_lsb"][:30]
    elif damage == "text":
        entry["error_lsb"][3] = "small"
    elif damage == "nan":
        entry["error_lsb"][3] = float("nan")
    elif damage == "worst":
        entry["weight_error_lsb"] = "0.005"
    else:
        entry["weight_error_lsb"] = 0.004
    with pytest.raises(DataError, match="ff_cold"):
        load_array(write(tmp_path, table))


# The budget's divider term

@pytest.mark.parametrize("worst", [{"tt": 0.001, "ss_hot": 0.002, "ff_cold": 0.009},
                                   {"tt": 0.009, "ss_hot": 0.002, "ff_cold": 0.001}])
def test_the_worst_corner_is_picked_in_either_order(tmp_path, worst):
    figures = load_array(write(tmp_path, figures_table(worst)))
    value, corner = figures.worst()
    assert value == 0.009
    assert corner == max(worst, key=worst.get)


def test_the_slope_row_takes_the_worst_figure_over_31():
    figures = ArrayFigures(figures_table({"tt": 0.003, "ss_hot": 0.002, "ff_cold": 0.0062}), Path("array.json"))
    budget = Budget(load(), chosen(), figures)
    for corner in ("tt", "ss_hot_low_res"):
        row = budget.slope_row(budget.corner(corner))
        assert row.terms["divider ratio"] == pytest.approx(0.0062 / STEPS, rel=1e-12)


def test_the_budget_reads_the_committed_figures_by_default():
    budget = Budget(load(), chosen())
    row = budget.slope_row(budget.corner("tt"))
    assert row.terms["divider ratio"] == pytest.approx(load_array().worst()[0] / STEPS, rel=1e-12)


@pytest.mark.parametrize("text", [None, "{"])
def test_the_budget_command_fails_on_missing_or_garbled_figures(tmp_path, capsys, text):
    path = tmp_path / "array.json"
    if text is not None:
        path.write_text(text)
    assert main(["--array", str(path), "--candidate", "cascoded"]) == 1
    assert "array figures file" in capsys.readouterr().err


# Parsing a run of the bench

HEADER = " v-sweep           v(code)           bits              error\n"


def record(errors: list[float], bits: list[float] | None = None) -> str:
    bits = bits or list(range(1, len(errors) + 1))
    return HEADER + "".join(f" {code:.10e} {code:.10e} {bit:.10e} {error:.10e}\n"
                            for code, bit, error in zip(range(1, len(errors) + 1), bits, errors))


def test_a_record_gives_the_error_of_every_code(study):
    errors = [0.001 * code for code in range(1, 32)]
    assert study.read_record(record(errors), "record") == pytest.approx(errors)


@pytest.mark.parametrize("damage, message", [("short", "holds 30 codes"), ("bits", "turned on the bits of 5"),
                                             ("header", "does not start"), ("text", "not a row of numbers")])
def test_a_damaged_record_fails(study, damage, message):
    errors = [0.001] * 31
    if damage == "short":
        text = record(errors[:30])
    elif damage == "bits":
        text = record(errors, [1, 2, 3, 5] + list(range(5, 32)))
    elif damage == "header":
        text = record(errors).replace("bits", "bit")
    else:
        text = record(errors).replace("1.0000000000e-03", "one", 1)
    with pytest.raises(study.StudyError, match=message):
        study.read_record(text, "record")


def test_the_figure_is_read_for_its_corner(study):
    text = "row,where,value,unit,netlist\narray_weight_error,tt,0.0030926,LSB,layout\n" \
           "array_weight_error,ff_cold,0.0056769,LSB,layout\n"
    assert study.read_figure(text, "ff_cold", "values.csv") == 0.0056769
    with pytest.raises(study.StudyError, match="0 values of array_weight_error at ss_hot"):
        study.read_figure(text, "ss_hot", "values.csv")
    with pytest.raises(study.StudyError, match="not a number"):
        study.read_figure(text.replace("0.0056769", "n/a"), "ff_cold", "values.csv")


def test_the_results_page_lists_every_code(study):
    table = study.record_table(copy.deepcopy(figures_table()["corners"]))
    for entry in table["corners"].values():
        entry.update(process="tt", vdd=1.8, temp=27, res="typical")
    text = study.results_text(table)
    assert text.count("\n| 17 |") == 1 and "\n| 31 |" in text

