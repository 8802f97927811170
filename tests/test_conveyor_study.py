"""The figures and guards of studies/conveyor/run.py, without ngspice."""

from __future__ import annotations

import importlib.util
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from hingecells.blocks.sizing import CLASS_A, STRONG, Conveyor

RUN = Path(__file__).resolve().parent.parent / "studies" / "conveyor" / "run.py"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("conveyor_study", RUN)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawn(study):
    return study.drawn_groups(study.CONVEYOR.read_text(), "mirror_class_ab")


@pytest.fixture(scope="module")
def straight_text(study):
    return study.straight_variant(study.CONVEYOR.read_text())


@pytest.fixture(scope="module")
def straight(study, straight_text):
    return study.drawn_groups(study.CONVEYOR.read_text() + "\n" + straight_text, study.STRAIGHT)


def instances(text: str, name: str) -> list[list[str]]:
    """The instance lines of one subcircuit, split into words."""
    body = text.split(f".subckt {name} ", 1)[1].split(f".ends {name}", 1)[0]
    return [line.split() for line in body.splitlines() if line.startswith("X")]


def is_dummy(words: list[str]) -> bool:
    return len(set(words[1:5])) == 1 and words[1] in ("vdd", "vss")


def drawn_conveyor(study, drawn) -> Conveyor:
    return Conveyor(study.TOPOLOGY, copy_n=study.drawn_device(drawn, "MN1"), copy_p=study.drawn_device(drawn, "MP1"),
                    cascode_n=study.drawn_device(drawn, "MNC1"), cascode_p=study.drawn_device(drawn, "MPC1"),
                    rest_current=0.5e-6, stacks=5)


def step_transfer(difference: float, points: int = 201) -> tuple[np.ndarray, np.ndarray]:
    """A transfer whose positive half has a gain of 1 + D/2 and its negative half 1 - D/2."""
    level = np.linspace(-1, 1, points)
    return level, np.where(level > 0, 1 + difference / 2, 1 - difference / 2) * level


# Half-cycle gain difference

@pytest.mark.parametrize("difference", [1e-3, -2e-3, 0.0])
def test_gain_difference_of_a_step(study, difference):
    level, response = step_transfer(difference)
    assert study.gain_difference(level, response) == pytest.approx(difference, abs=1e-12)


def test_gain_difference_ignores_an_offset(study):
    level, response = step_transfer(1e-3)
    assert study.gain_difference(level, response + 5e-3) == pytest.approx(1e-3, abs=1e-12)


def test_half_gains_need_points_on_both_halves(study):
    level = np.linspace(0.1, 1, 20)
    with pytest.raises(study.StudyError, match="fewer than 3"):
        study.half_gains(level, level)


# Static THD

def test_static_thd_of_a_step_matches_the_fourier_series(study):
    difference = 1e-3
    level, response = step_transfer(difference)
    expected = difference * (2 / math.pi) * math.sqrt(sum(1 / (4 * k * k - 1) ** 2 for k in range(1, 5)))
    assert study.static_thd(level, response, 0.0, 1.0) == pytest.approx(20 * math.log10(expected), abs=0.05)


def test_static_thd_refuses_a_transfer_short_of_the_peak(study):
    level, response = step_transfer(1e-3)
    with pytest.raises(study.StudyError, match="not the sine"):
        study.static_thd(level[:-5], response[:-5], 0.0, 1.0)


# Straight-only variant of the output conveyor

def test_the_variant_drops_the_inverting_copy_and_the_switches(study, straight_text):
    header = next(line for line in straight_text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["mirror_straight", "in", "gn", "gp", "out", "cn", "cp", "vdd", "vss"]
    print(f"derived {header}")
    for words in instances(straight_text, study.STRAIGHT):
        assert not {"oinv", "sel", "selb", "n2", "p2", "ostr"} & set(words[1:5]), words
        assert words[0].split("_")[0][1:] not in study.INVERTING_GROUPS + study.SWITCH_GROUPS, words


def test_the_variant_keeps_the_straight_path_and_every_dummy(study, straight_text):
    drawn_text = study.CONVEYOR.read_text()
    drawn_lines = instances(drawn_text, "mirror_class_ab")
    kept_lines = instances(straight_text, study.STRAIGHT)
    drawn_groups = study.drawn_groups(drawn_text, "mirror_class_ab")
    kept_groups = study.drawn_groups(drawn_text + "\n" + straight_text, study.STRAIGHT)
    for group in study.STRAIGHT_GROUPS:
        assert len(kept_groups[group]) == len(drawn_groups[group]), group
    dummies = [words for words in drawn_lines if is_dummy(words)]
    assert dummies == [words for words in kept_lines if is_dummy(words)]
    print(f"kept {len(kept_lines)} of {len(drawn_lines)} instances, {len(dummies)} of them dummies")


def test_the_straight_copies_drive_out(study, drawn, straight_text):
    tied = [words for words in instances(straight_text, study.STRAIGHT) if "out" in words[1:5]]
    assert all(words[1] == "out" and words[0].split("_")[0] in ("XMNC5", "XMPC5") for words in tied)
    assert len(tied) == len(drawn["MNC5"]) + len(drawn["MPC5"])


def test_the_variant_matches_the_output_conveyor(study, straight):
    study.check_conveyor(study.chosen().output_conveyor, "output", straight, study.STRAIGHT)


@pytest.mark.parametrize("old, new", [
    ("XMNV out sel oinv", "XMNW out sel oinv"),
    ("XMPC2_1 oinv", "XMPX_1 oinv"),
    ("XMNC5_1 ostr", "XMNC5_1 oinv"),
    (".subckt mirror_class_ab in gn gp out sel", ".subckt mirror_class_ab in gn gp out"),
], ids=["switch renamed", "inverting copy renamed", "straight copy moved", "port dropped"])
def test_an_unexpected_drawn_cell_stops_the_derivation(study, old, new):
    text = study.CONVEYOR.read_text()
    assert old in text
    with pytest.raises(study.StudyError, match="cannot be derived"):
        study.straight_variant(text.replace(old, new, 1))


def test_a_missing_device_line_stops_the_derivation(study):
    text = study.CONVEYOR.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMPI "))
    with pytest.raises(study.StudyError, match="draws no MPI"):
        study.straight_variant(text.replace(line + "\n", "", 1))


def test_the_output_replicas_carry_the_given_current(study):
    section = study.output_references(1.25e-6)
    assert study.replica_current(section, "Ign_output", "section") == pytest.approx(1.25e-6)
    assert "Igp_output rp_output 0 1.25u" in section.splitlines()
    assert not any(" rn " in f" {line} " or " rp " in f" {line} " for line in section.splitlines()[1:])


# Guards on the sizes

def test_the_drawn_conveyor_passes(study, drawn):
    study.check_conveyor(drawn_conveyor(study, drawn), "input", drawn)


@pytest.mark.parametrize("other", [STRONG, CLASS_A], ids=["strong", "class_a"])
def test_another_topology_stops(study, drawn, other):
    with pytest.raises(study.StudyError, match="not class_ab_cascoded"):
        study.check_conveyor(other, "input", drawn)


@pytest.mark.parametrize("field", ["copy_n", "copy_p", "cascode_n", "cascode_p"])
def test_another_size_stops(study, drawn, field):
    conveyor = drawn_conveyor(study, drawn)
    device = getattr(conveyor, field)
    with pytest.raises(study.StudyError, match="wrong circuit"):
        study.check_conveyor(replace(conveyor, **{field: replace(device, units=device.units + 1)}), "input", drawn)
    with pytest.raises(study.StudyError, match="wrong circuit"):
        study.check_conveyor(replace(conveyor, **{field: replace(device, l=device.l * 2)}), "input", drawn)


def test_the_chosen_sizes_pass(study):
    sizes, _, _ = study.check_sizes()
    print(f"input conveyor at {1e6 * sizes.input_conveyor.rest_current:g} uA, "
          f"output conveyor at {1e6 * sizes.output_conveyor.rest_current:g} uA")


def test_a_switched_output_conveyor_stops(study):
    conveyor = replace(study.chosen().output_conveyor, switched=True)
    with pytest.raises(study.StudyError, match="simulates it straight-only"):
        study.check_variant(conveyor, "output", False, conveyor.rest_current, "path.cir")


def test_another_rest_current_stops(study):
    conveyor = study.chosen().output_conveyor
    with pytest.raises(study.StudyError, match="rests at"):
        study.check_variant(conveyor, "output", False, 0.5e-6, "path.cir")


def test_the_drawn_divider_counts_m1(study):
    text = study.DIVIDER.read_text()
    units = [words for words in study.subcircuit_body(text, "unit_array") if words[1:4] == ["d", "gon", "s1"]]
    assert len(units) == 31


# Budget verdicts

@pytest.mark.parametrize("simulated, budget, agrees", [
    (1.0, 1.0, True), (0.61, 1.0, True), (1.59, 1.0, True),
    (2.0, 1.0, False), (0.5, 1.0, False), (-1.0, 1.0, False), (1.0, None, False), (1.0, math.nan, False),
])
def test_ratio_verdict(study, simulated, budget, agrees):
    assert study.ratio_verdict(simulated, budget, True)[1] is agrees


def test_ratio_verdict_names_a_swapped_sign(study):
    assert "sign" in study.ratio_verdict(-1e-3, 1e-3, True)[0]


@pytest.mark.parametrize("simulated, budget, agrees", [
    (-60.0, -60.0, True), (-64.0, -60.0, True), (-56.0, -60.0, True), (-54.0, -60.0, False), (-66.1, -60.0, False),
])
def test_thd_verdict(study, simulated, budget, agrees):
    assert study.thd_verdict(simulated, budget)[1] is agrees


@pytest.mark.parametrize("simulated, budget, agrees", [(0.12, 0.11, True), (0.12, 0.141, False), (0.12, 0.099, False)])
def test_difference_verdict(study, simulated, budget, agrees):
    assert study.difference_verdict(simulated, budget, 0.02, "mV", 1e3)[1] is agrees
