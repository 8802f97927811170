"""thermal_source's lines and refusals, and the kit resistor's noise in .noise with and without it."""

from __future__ import annotations

import functools
import importlib.util
import math
import os
import shutil
import sys
from pathlib import Path

import numpy
import pytest

from hingecells.analysis.noise import thermal_source

RUN = Path(__file__).resolve().parent.parent / "studies" / "resistor_noise" / "run.py"


@functools.cache
def study():
    spec = importlib.util.spec_from_file_location("resistor_noise_study", RUN)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


@functools.cache
def readings():
    """Both cases of the one-resistor deck, run once for every test that needs them."""
    assert shutil.which("ngspice"), "ngspice is not on PATH, and the resistor noise deck needs it"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, and the resistor noise deck needs the kit's combined library"
    library = Path(root) / study().COMBINED
    assert library.is_file(), f"the kit's combined library {library} is missing"
    return study().measure()


# The lines

def test_the_lines_hold_a_resistor_and_a_transconductance():
    lines = thermal_source("r1", "vin", "x", 23.6e3)
    print("\n".join(lines))
    assert len(lines) == 2
    resistor, source = (line.split() for line in lines)
    assert resistor[0].lower().startswith("r") and source[0].lower().startswith("g")
    assert len(resistor) == 4 and len(source) == 6

    # Check the private node, the ground and the two ends
    private = resistor[1]
    assert resistor[2] == "0"
    assert source[1:3] == ["vin", "x"]
    assert source[3:5] == [private, "0"]
    assert private not in ("vin", "x", "0")

    # Check the values
    assert float(resistor[3]) == pytest.approx(23.6e3, rel=1e-15)
    assert float(source[5]) * float(resistor[3]) == pytest.approx(1.0, rel=1e-15)


def test_the_lines_name_no_temperature():
    for line in thermal_source("r1", "vin", "x", 23.6e3):
        assert not any(word.startswith(("temp", "dtemp", "tc")) for word in line.lower().split()[1:]), line


def test_two_sources_share_no_name_or_node():
    first = thermal_source("r1", "vin", "x", 23.6e3)
    second = thermal_source("r2", "vout", "y", 23.6e3)
    names = {line.split()[0] for line in first} | {line.split()[0] for line in second}
    assert len(names) == 4
    assert first[0].split()[1] != second[0].split()[1]


def test_a_numpy_value_is_written_as_a_plain_number():
    lines = thermal_source("r1", "vin", "x", numpy.float64(23637.26))
    assert lines[0].split()[3] == "23637.26"


# The refusals

@pytest.mark.parametrize("resistance", [0, 0.0, -1.0, -23.6e3, math.inf, -math.inf, math.nan, "23.6k", None, True])
def test_a_resistance_that_is_not_a_positive_finite_number_is_refused(resistance):
    with pytest.raises(ValueError, match="not a positive finite number"):
        thermal_source("r1", "vin", "x", resistance)


@pytest.mark.parametrize("plus, minus", [("", "x"), ("vin", ""), ("v in", "x"), ("vin", "x\t"), (" vin", "x"),
                                         ("vin", "x\n")])
def test_a_node_that_is_empty_or_holds_white_space_is_refused(plus, minus):
    with pytest.raises(ValueError, match="without white space"):
        thermal_source("r1", plus, minus, 23.6e3)


@pytest.mark.parametrize("name", ["", "r 1", "r1 "])
def test_a_name_that_is_empty_or_holds_white_space_is_refused(name):
    with pytest.raises(ValueError, match="without white space"):
        thermal_source(name, "vin", "x", 23.6e3)


def test_an_end_on_the_private_node_is_refused():
    with pytest.raises(ValueError, match="private node"):
        thermal_source("r1", "thermal_r1", "x", 23.6e3)


# The driver's guards

def test_the_driver_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(study().StudyError, match="PDK_ROOT is not set"):
        study().deck_text([])


def test_the_driver_fails_without_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(study().StudyError, match="ngspice is not on PATH"):
        study().run_deck("* empty\n.end\n", "empty deck")


LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nresistance = 2.36e+04\nnoise_current = 1.25e-11\n"


def test_the_driver_reads_both_figures():
    assert study().read_values(LOG, "log") == {"resistance": 2.36e4, "noise_current": 1.25e-11}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("noise_current = 1.25e-11\n", ""), "printed no noise_current"),
    (LOG.replace("1.25e-11", "1.25e-11x"), "is not a number"),
    (LOG.replace("1.25e-11", "nan"), "is not finite"),
    (LOG + "resistance = 2.36e+04\n", "printed resistance twice"),
    (LOG.replace("TEMP = 27.000000", "TEMP = 85.000000"), "not at 27 C"),
    (LOG.replace("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", ""), "not at 27 C"),
])
def test_the_driver_refuses_a_garbled_log(log, message):
    with pytest.raises(study().StudyError, match=message):
        study().read_values(log, "log")


# The kit resistor in ngspice

def test_the_deck_holds_the_multipliers_r1():
    alone, added, _ = readings()
    print(f"R = {alone.resistance / 1e3:.4f} kOhm alone, {added.resistance / 1e3:.4f} kOhm with thermal_source")
    assert 22e3 < alone.resistance < 25e3
    assert added.resistance == pytest.approx(alone.resistance, rel=study().UNLOADED), \
        "thermal_source moved the resistor's DC value"


def test_the_kit_resistor_alone_makes_almost_no_noise():
    alone, _, _ = readings()
    print(f"kit resistor alone: {alone.noise_voltage * 1e6:.4f} uV rms against {alone.hand * 1e6:.4f} uV rms "
          f"by hand, ratio {alone.ratio:.4f}")
    assert alone.ratio < 0.10, ("the kit's res_xhigh_po body now makes noise in .noise, so design review R40 no "
                                "longer holds and the noise bench must not add thermal_source on top of it")


def test_the_kit_resistor_with_thermal_source_reads_4ktr():
    _, added, lines = readings()
    print("\n".join(lines))
    print(f"kit resistor with thermal_source: {added.noise_voltage * 1e6:.4f} uV rms against "
          f"{added.hand * 1e6:.4f} uV rms by hand, ratio {added.ratio:.4f}")
    assert added.ratio == pytest.approx(1.0, abs=0.02)
