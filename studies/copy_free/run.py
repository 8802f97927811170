"""Transistor-level check of the copy-free multiplier core."""

from __future__ import annotations

import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from hingecells.analysis.budget import integrated_number  # noqa: E402
from hingecells.analysis.copy_free import weight_errors, worst_weight_error  # noqa: E402
from hingecells.analysis.noise import thermal_source  # noqa: E402
from hingecells.blocks.sizing import CANDIDATES, Multiplier  # noqa: E402
from hingecells.measure import MeasureError  # noqa: E402
from hingecells.measure.thd import harmonics  # noqa: E402


def corners_of(name: str) -> tuple[str, ...]:
    """Every corner for the reference candidate, and tt for the others, which keeps the run short."""
    return CORNERS if name == REFERENCE else ("tt",)


def load_conveyor():
    """The conveyor study's driver as a module, for its deck assembly, corners and runner."""
    spec = importlib.util.spec_from_file_location("conveyor_study", ROOT / "studies" / "conveyor" / "run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


conveyor = load_conveyor()
StudyError = conveyor.StudyError
Corner = conveyor.Corner

COMMAND = ".venv/bin/python studies/copy_free/run.py"
FIGURES = HERE / "figures.json"
RESULTS = HERE / "results.md"
NAMES = ("copy_free_60k", "copy_free_100k", "copy_free_150k", "copy_free_185k")
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_hot_low_res")
REFERENCE = "copy_free_60k"
SEED = 1
SAMPLES = 40

# Run seven decks at once, more than the conveyor study's three, since each of the 64 codes has
# a ramp deck of its own and the study runs outside CI.
WORKERS = 7
MINUTES = 30
SAMPLE_MINUTES = 15
DIGITS = 6

# Signal and records
SWING = 0.3
FREQUENCY = 1e3
POINTS_PER_PERIOD = 1024
SINE_OPTIONS = ""
SWEEP_POINTS = 11
RAMP_SETTLE = 1e-3
RAMP_TIME = 10e-3
RAMP_POINTS = 101

# Try each code's ramp deck at these fractions of its grid as the largest time step, in turn, until
# one stays inside the rails. At a zero crossing a Newton step can land the sink chain of s2 in a
# state with some of its segments beyond about 7 V/um, where the kit's res_xhigh_po body turns
# negative, and the deck then holds that state. Which step lands there changes from deck to deck,
# so another step size gets past it, and a deck of one code confines the state to that code.
RAMP_SUBSTEPS = (1, 5, 3, 7, 2, 11)
EDGE = 1e-6
NOISE_LOW = 10.0
NOISE_HIGH = 1e5
NOISE_PER_DECADE = 20
RAIL_MARGIN = 0.01

# Codes: sign bit first, then b4 to b0
CODE_W1 = "011111"
CODE_MINUS = "111111"
ZERO_CODES = ("000000", "100000")

# Tolerances, set before the first full run
NOISE_RANGE = (0.8, 1.25)
GAIN_RANGE = (0.8, 1.25)
CURRENT_RANGE = (0.95, 1.05)
EXCURSION_RANGE = (0.6, 1.6)
SLOPE_RANGE = (0.6, 1.6)
THD_RANGE = (0.6, 1.6)
FLOOR_MARGIN_DB = 20.0

# Checks of the method itself
RAMP_AGREEMENT = 1e-4
NOISE_SUM = 0.01
SPECTRUM_AGREEMENT = 0.01

# Behavioural amplifiers, and how closely the recorded ones must match the budget's
AMPLIFIERS = ("B", "C", "D")
RECORD_RELATIVE = 1e-5

# Noise groups of the budget, then the devices the budget leaves out
SLOPE_TERMS = ("OTA D loop gain", "OTA D at w = -1", "OTA C at w = -1", "OTA B at w = -1", "OTA B at w = 0")
NOISE_TERMS = ("R1", "R2", "sink at s1", "sink at s2", "M1 channel", "M2 channel", "OTA D")
NOISE_GROUPS = (
    ("R1", r"r\.xr1_\d+\.|rthermal_r1$"),
    ("R2", r"r\.xr2_\d+\.|rthermal_r2$"),
    ("sink at s1", r"r\.xrs1_\d+\.|rthermal_sink1$"),
    ("sink at s2", r"r\.xrs2_\d+\.|rthermal_sink2$"),
    ("M1 channel", r"m\.xdivider\.xm1_"),
    ("M2 channel", r"m\.xdivider\.xm2_b"),
    ("M2n, off at w = 1", r"m\.xdivider\.xm2n_b"),
    ("load, a copy of R1", r"r\.xrload_\d+\.|rthermal_load$"),
    ("peak copy", r"r\.xrpeak_\d+\.|rthermal_rpeak$"),
    ("sign mirror", r"m\.xsign\."),
    ("mirror bias and replicas", r"m\.x(bc|bcp|bn\d+|bp\d+|rn\d+|rp\d+)\."),
    ("copy switches", r"r(return|park)$"),
)

# Kit resistors: label, first node, second node, key of their value at the operating point, whole R or sink
RESISTORS = (("R1", "vin", "s1", "r1", "whole"), ("Rs1", "s1", "sink1", "sink1", "sink"),
             ("R2", "vout", "r2", "r2", "whole"), ("Rs2", "s2", "sink2", "sink2", "sink"),
             ("Rload", "vout", "load", "load", "whole"), ("Rpeak", "peak", "vcm", "rpeak", "whole"))

SINE_COLUMNS = ("vout", "vin", "d")
RAMP_COLUMNS = ("vin", "vout", "d")
SWEEP_COLUMNS = ("vin", "vout", "d", "m1", "current")
OPERATING = ("vin_dc_current", "output_dc_current", "sign_current", "peak_current", "r1", "sink1", "r2", "sink2",
             "load", "rpeak", "vs1", "vs2", "vs2n", "vd", "vout_rest")


# Candidates and their resistors

def candidate(name: str) -> Multiplier:
    if name not in CANDIDATES:
        raise StudyError(f"hingecells.blocks.sizing.CANDIDATES has no candidate {name}")
    sizes = CANDIDATES[name]
    if sizes.topology != "copy_free":
        raise StudyError(f"candidate {name} is a {sizes.topology} topology, not copy_free")
    if sizes.unit_series < 1:
        raise StudyError(f"candidate {name} stacks {sizes.unit_series} units in series")
    if sizes.m1_units != 31:
        raise StudyError(f"candidate {name} has {sizes.m1_units} M1 positions, not the 31 of the bit groups")
    if not 0 < sizes.vlo_ratio < 1:
        raise StudyError(f"candidate {name} has vlo_ratio {sizes.vlo_ratio}, not a ratio of vcm")
    return sizes


def segments(sizes: Multiplier) -> tuple[int, int]:
    """R and its sink as whole and sink segments of one length, from the sink ratio as a small fraction.

    The block draws R1 and R2 as equal segments and each sink as fewer of the same, so that the
    ratio holds at every corner (hingecells/blocks/sizing.py, VLO_RATIO).
    """
    ratio = Fraction(sizes.sink_ratio).limit_denominator(64)
    if not math.isclose(float(ratio), sizes.sink_ratio, rel_tol=1e-9):
        raise StudyError(f"{sizes.name}: the sink ratio {sizes.sink_ratio:.10g} is no fraction of small whole "
                         "numbers, so no common segment draws R and its sink")
    return ratio.denominator, ratio.numerator


def segment_length(sizes: Multiplier) -> float:
    return sizes.resistor_length / segments(sizes)[0]


def sink_length(sizes: Multiplier) -> float:
    """The drawn body length of a sink, its segments end to end."""
    return segments(sizes)[1] * segment_length(sizes)


# Budget

@dataclass
class Point:
    """The budget of one candidate at one corner: its amplifiers, figures and the terms the study reads.

    slope_terms holds the slope row's OTA terms at the behavioural gains, and slope_own the row's terms
    with the budget's own amplifier models, whose OTA B gain at w = 0 differs from that at code 31.
    """

    amplifiers: dict
    figures: dict
    slope_terms: dict
    slope_own: dict
    vlo: float
    r1: float
    sink: float
    vdd: float
    ota_d_noise: list
    stage_c: dict | None = None


def budget_point(budget, sizes: Multiplier, corner: str) -> Point:
    amplifiers = checked_amplifiers(budget.behavioural(corner), corner)
    figures = dict(budget.check_figures(corner, amplifier=amplifiers))
    point = budget.corner(corner)
    sink = budget.sink(point)

    # Take the slope row's OTA terms at the gains the decks simulate
    mirror = budget.loop_gain("C", point, 31, "rest").parameters
    terms = {"OTA D loop gain": 1 / (amplifiers["D"]["gain"] * budget.feedback_d(point, 31)),
             "OTA D at w = -1": 1 / (amplifiers["D"]["gain"] * budget.feedback_d(point, 0)),
             "OTA C at w = -1": 1 / (amplifiers["C"]["gain"] * mirror["gm2"] / mirror["go"]),
             "OTA B at w = 0": (1 + point.r1 / sink) * point.ron1 / point.r1 / amplifiers["B"]["gain"]}

    # Give OTA B one gain, that of code 31, at both weights, as the decks do
    terms["OTA B at w = -1"] = terms["OTA B at w = 0"]

    # Take OTA C's first stage and its low-code capacitor from the budget's loop model at code 0
    stage = budget.loop_gain("C", point, 0, "rest").parameters
    stage_c = {key: float(stage[key]) for key in ("gm1", "gh", "ch", "cc")}
    return Point(amplifiers, figures, terms, dict(budget.slope_row(point).terms), budget.vlo(corner), point.r1,
                 sink, point.vdd, budget.amplifier_noise(sizes.ota_d, corner), stage_c)


def budget_points(names, corners) -> dict[str, dict[str, Point]]:
    """The budget at every candidate and corner; stops when the budget or a data file it reads fails."""
    try:
        from hingecells.analysis import load
        from hingecells.analysis.budget import budget_for
        from hingecells.analysis.data import DataError
    except Exception as error:
        raise StudyError(f"the budget cannot be imported ({type(error).__name__}: {error})") from None
    points = {}
    for name in names:
        sizes = candidate(name)
        try:
            budget = budget_for(load(), sizes)
            points[name] = {corner: budget_point(budget, sizes, corner) for corner in corners}
        except DataError as error:
            raise StudyError(f"the budget of {name} stops on a data file, which may be missing: {error}") from None
        except StudyError:
            raise
        except Exception as error:
            raise StudyError(f"the budget of {name} cannot be evaluated ({type(error).__name__}: {error})") from None
    return points


def checked_amplifiers(table, corner: str) -> dict[str, dict[str, float]]:
    if not isinstance(table, dict):
        raise StudyError(f"behavioural({corner!r}) gave {type(table).__name__}, not a table")
    amplifiers = {}
    for name in AMPLIFIERS:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise StudyError(f"behavioural({corner!r}) holds no entry {name}")
        values = {}
        for key in ("gain", "pole"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise StudyError(f"behavioural({corner!r})[{name!r}][{key!r}] is {value!r}, not a positive number")
            values[key] = float(value)
        amplifiers[name] = values
    return amplifiers


# Behavioural amplifiers

def amplifier(name: str, plus: str, minus: str, values: dict[str, float], outputs: list[tuple[str, str]],
              test_input: str = "") -> str:
    """A one-pole OTA: a state of gain x (plus - minus) over a pole, added to each output's reference.

    The state's 1 S load is a G source, so the model makes no noise. Each output is a B source held
    to the rails, so that no Newton step can settle on a solution far outside them.
    """
    state = f"state_{name.lower()}"
    gain = values["gain"]
    lines = [f"* OTA {name}: gain {gain:.6g}, pole {values['pole']:.6g} Hz",
             f"G{name}_input 0 {state} {plus} {minus} {gain:.8g}"]
    if test_input:
        lines.append(f"G{name}_test 0 {state} {test_input} 0 {gain:.8g}")
    lines += [f"G{name}_load {state} 0 {state} 0 1",
              f"C{name}_pole {state} 0 {1 / (2 * math.pi * values['pole']):.8g}"]
    lines += [f"B{name}_{output} {output} 0 V = min(max(v({reference}) + v({state}), 0), v(vdd))"
              for output, reference in outputs]
    return "\n".join(lines)


def compensated_amplifier(name: str, plus: str, minus: str, stage: dict[str, float], loop_output: str,
                          outputs: list[tuple[str, str]]) -> str:
    """A first stage of gm1 into gh and ch, with cascode compensation of cc from the loop's output node.

    An ideal current buffer carries cc's current into the stage's node, as the common-gate device of
    cascode compensation does, so the sign mirror that follows is the loop's second stage.
    """
    for key in ("gm1", "gh", "ch", "cc"):
        value = stage.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"OTA {name}'s stage {key} is {value!r}, not a positive number")
    state = f"state_{name.lower()}"
    buffer = f"buffer_{name.lower()}"
    lines = [f"* OTA {name}: gm1 {stage['gm1']:.6g} S into {stage['gh']:.6g} S and {stage['ch']:.6g} F, "
             f"gain {stage['gm1'] / stage['gh']:.6g}, cascode compensation of {stage['cc']:.6g} F",
             f"G{name}_input 0 {state} {plus} {minus} {stage['gm1']:.8g}",
             f"G{name}_load {state} 0 {state} 0 {stage['gh']:.8g}",
             f"C{name}_node {state} 0 {stage['ch']:.8g}",
             f"C{name}_compensation {loop_output} {buffer} {stage['cc']:.8g}",
             f"V{name}_buffer {buffer} 0 0",
             f"F{name}_buffer 0 {state} V{name}_buffer 1"]
    lines += [f"B{name}_{output} {output} 0 V = min(max(v({reference}) + v({state}), 0), v(vdd))"
              for output, reference in outputs]
    return "\n".join(lines)


# Codes and the bits they set

def code_bits(code: str) -> tuple[int, list[int]]:
    """The sign b5 and the bits b0 to b4 of a code written b5 first."""
    if not isinstance(code, str) or not re.fullmatch(r"[01]{6}", code):
        raise StudyError(f"code {code!r} is not six bits")
    return int(code[0]), [int(code[5 - bit]) for bit in range(5)]


def code_weight(code: str) -> float:
    sign, bits = code_bits(code)
    return (1 - 2 * sign) * sum(bit << index for index, bit in enumerate(bits)) / 31


def all_codes() -> list[str]:
    """Every code: the positive magnitudes 0 to 31, then the negative ones."""
    return [f"{sign}{magnitude:05b}" for sign in (0, 1) for magnitude in range(32)]


def signed_codes() -> list[str]:
    """The 62 codes of the 31 magnitudes of both signs."""
    return [code for code in all_codes() if code[1:] != "00000"]


def bit_levels(code: str, vdd: float) -> dict[str, float]:
    """The gate of each M2 group takes its bit and not b5, of each M2n group its bit and b5."""
    sign, bits = code_bits(code)
    levels = {}
    for index, bit in enumerate(bits):
        levels[f"g{index}"] = vdd if bit and not sign else 0.0
        levels[f"n{index}"] = vdd if bit and sign else 0.0
    return levels


def switch_values(code: str) -> dict[str, float]:
    """The copy's return into s2 closes and its park at vlo opens while b5 is high."""
    sign, _ = code_bits(code)
    closed, opened = 1.0, 1e12
    return {"return": closed if sign else opened, "park": opened if sign else closed}


def bits_text(code: str, vdd: float) -> str:
    return "\n".join(f"V{node} {node} 0 {level:g}" for node, level in bit_levels(code, vdd).items())


# Deck pieces

def divider_name(sizes: Multiplier, linear: bool = False) -> str:
    return f"copy_free_divider_{sizes.unit_series}" + ("_linear" if linear else "")


def divider_text(sizes: Multiplier, linear: bool = False, unit_resistance: float = 0.0) -> str:
    """M1, M2 and M2n, each position written as unit_series units in series, gates together, body at b.

    In the linear floor deck every unit is an ideal resistor instead.
    """
    unit, series = sizes.unit, sizes.unit_series
    name = divider_name(sizes, linear)
    ports = "d s1 s2 s2n gon g0 g1 g2 g3 g4 n0 n1 n2 n3 n4 b"
    lines = [f"* {name}: M1 of {sizes.m1_units} positions, M2 and M2n of 1, 2, 4, 8 and 16, each position "
             f"{series} {unit.kind} {unit.w:g}/{unit.l:g} units in series, written by studies/copy_free/run.py",
             f".subckt {name} {ports}"]
    groups = [("m1", sizes.m1_units, "s1", "gon")]
    for bit in range(5):
        groups += [(f"m2_b{bit}", 2 ** bit, "s2", f"g{bit}"), (f"m2n_b{bit}", 2 ** bit, "s2n", f"n{bit}")]
    for group, positions, source, gate in groups:
        for position in range(1, positions + 1):
            nodes = ["d", *(f"{group}_{position}_{step}" for step in range(1, series)), source]
            for step in range(series):
                label = f"{group}_{position}_{step + 1}"
                if linear:
                    lines.append(f"R{label} {nodes[step]} {nodes[step + 1]} {unit_resistance:.8g}")
                else:
                    lines.append(f"X{label} {nodes[step]} {gate} {nodes[step + 1]} b sky130_fd_pr__{unit.kind} "
                                 f"w={unit.w:g} l={unit.l:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def cells_text(sizes: Multiplier, linear: bool = False, unit_resistance: float = 0.0) -> str:
    return "\n".join([conveyor.CONVEYOR.read_text(), divider_text(sizes, linear, unit_resistance)])


def resistor_text(label: str, first: str, second: str, sizes: Multiplier, kind: str,
                  linear_value: float | None = None) -> str:
    """A kit resistor as its segments end to end, body at 0 V, or one ideal resistor in the floor deck."""
    if linear_value is not None:
        return f"R{label} {first} {second} {linear_value:.8g}"
    whole, sink = segments(sizes)
    count = whole if kind == "whole" else sink
    nodes = [first, *(f"{label.lower()}_{index}" for index in range(1, count)), second]
    return "\n".join(f"X{label}_{index + 1} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__{sizes.resistor_model} "
                     f"l={segment_length(sizes):.10g}" for index in range(count))


# Guess each resistor's end voltages at rest, as deck expressions
CHAIN_ENDS = {"R1": ("vdd/2", "VLO"), "Rs1": ("VLO", "0"), "R2": ("vdd/2", "VLO"), "Rs2": ("VLO", "0"),
              "Rload": ("vdd/2", "VLO"), "Rpeak": (f"vdd/2+{SWING:g}*vdd", "vdd/2")}


def chain_nodeset(sizes: Multiplier) -> str:
    """A .nodeset of every node inside a resistor's segments, on the straight line between its ends.

    It gives the operating point a first guess near the working branch. By itself it did not keep
    code 110001 of copy_free_60k at tt off the branch with vout at vdd, which the start at vin = vcm did.
    """
    vlo = f"{sizes.vlo_ratio:.10g}*vdd/2"
    whole, sink = segments(sizes)
    guesses = []
    for label, _, _, _, kind in RESISTORS:
        count = whole if kind == "whole" else sink
        first, second = (end.replace("VLO", vlo) for end in CHAIN_ENDS[label])
        guesses += [f"v({label.lower()}_{index})={{{first}+({second}-({first}))*{index}/{count}}}"
                    for index in range(1, count)]
    return "\n".join(".nodeset " + " ".join(guesses[start:start + 6]) for start in range(0, len(guesses), 6))


def noise_text(values: dict[str, float]) -> str:
    """Each kit resistor's thermal noise from thermal_source, since the kit's body is silent in .noise."""
    lines = ["* Add each kit resistor's thermal noise at its value at the operating point"]
    for label, first, second, key, _ in RESISTORS:
        lines += thermal_source(key, first, second, values[key])
    return "\n".join(lines)


def core_text(sizes: Multiplier, corner: Corner, point: Point, code: str, wave: str = "",
              noise: dict[str, float] | None = None, linear: bool = False) -> str:
    """The copy-free core at one code. noise gives the resistor values for the noise sources."""
    ideal = {"whole": point.r1, "sink": point.sink}

    def line(label: str) -> str:
        _, first, second, _, kind = next(entry for entry in RESISTORS if entry[0] == label)
        return resistor_text(label, first, second, sizes, kind, ideal[kind] if linear else None)

    switches = switch_values(code)
    tokens = {
        "VLO_RATIO": f"{sizes.vlo_ratio:.10g}", "SWING": f"{SWING:g}", "WAVE": wave,
        "R1": line("R1"), "SINK1": line("Rs1"), "R2": line("R2"), "SINK2": line("Rs2"),
        "PEAK": line("Rpeak"), "LOAD": line("Rload"),
        "BITS": bits_text(code, corner.vdd), "DIVIDER": divider_name(sizes, linear),
        "RETURN": f"{switches['return']:g}", "PARK": f"{switches['park']:g}",
        "OTA_B": amplifier("B", "vlo", "s1", point.amplifiers["B"], [("d", "vlo")]),
        "OTA_D": amplifier("D", "s1", "s2", point.amplifiers["D"], [("drive", "vcm")], "test_d"),
        "OTA_C": compensated_amplifier("C", "s2n", "s1", point.stage_c or {}, "s2n", [("gn", "rn"), ("gp", "rp")]),
        "BIAS": conveyor.bench_section("Bias cn") + "\n\n" + conveyor.bench_section("Bias cp"),
        "REFERENCES": conveyor.bench_section("Set vgn0"),
        "LOAD_CAPACITANCE": f"{sizes.load_capacitance:g}",
        "NOISE": noise_text(noise) if noise else "",
        "CHAINS": "" if linear else chain_nodeset(sizes),
    }
    return conveyor.fill((HERE / "core.cir").read_text(), tokens, "core.cir")


def deck_text(name: str, tokens: dict[str, str]) -> str:
    return conveyor.fill((HERE / name).read_text(), tokens, name)


def sine_deck(sizes, corner, point, linear: bool = False) -> str:
    wave = f"sin({{vdd/2}} {{{SWING:g}*vdd}} {FREQUENCY:g})"
    step = 1 / (FREQUENCY * POINTS_PER_PERIOD)
    return deck_text("sine.sp", {
        "CODE": CODE_W1, "CORE": core_text(sizes, corner, point, CODE_W1, wave, linear=linear),
        "STEP": f"{step:.10g}", "STOP": f"{3 / FREQUENCY:g}", "START": f"{1 / FREQUENCY:g}",
        "MAXSTEP": f"{step:.10g}", "OPTIONS": SINE_OPTIONS})


def sweep_range(corner: Corner) -> tuple[float, float, float]:
    low, high = corner.vdd / 2 - SWING * corner.vdd, corner.vdd / 2 + SWING * corner.vdd
    return low, high, (high - low) / (SWEEP_POINTS - 1)


def segment_start(index: int) -> float:
    return index * (RAMP_SETTLE + RAMP_TIME)


def pwl(points: list[tuple[float, float]]) -> str:
    pairs = [f"{moment:.10g} {level:.10g}" for moment, level in points]
    return "pwl(" + "\n+ ".join(" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)) + ")"


def ramp_wave(corner: Corner, count: int, from_vcm: bool = False) -> str:
    """vin held at one end for the settling time, then ramped to the other, once for each code.

    With from_vcm, vin starts at vcm and reaches the first end halfway through the settling time.
    """
    low, high, _ = sweep_range(corner)
    points = []
    for index in range(count):
        start, end = (low, high) if index % 2 == 0 else (high, low)
        points += [(segment_start(index), start), (segment_start(index) + RAMP_SETTLE, start),
                   (segment_start(index + 1), end)]
    if from_vcm:
        points[0] = (RAMP_SETTLE / 2, points[0][1])
        points.insert(0, (0.0, corner.vdd / 2))
    return pwl(points)


def ramp_bits(codes: list[str], vdd: float) -> str:
    """Each gate steps to the next code's level in 1 us at the start of that code's segment."""
    lines = []
    levels = [bit_levels(code, vdd) for code in codes]
    for node in levels[0]:
        points = [(0.0, levels[0][node])]
        for index in range(1, len(codes)):
            points += [(segment_start(index), levels[index - 1][node]), (segment_start(index) + EDGE, levels[index][node])]
        lines.append(f"V{node} {node} 0 {pwl(points)}")
    return "\n".join(lines)


def sign_codes(sign: int) -> list[str]:
    return [code for code in all_codes() if int(code[0]) == sign]


def codes_deck(sizes, corner, point, codes: list[str], substeps: int = 1) -> str:
    """The ramps of these codes in turn, with the largest time step at the grid's step over substeps."""
    step = RAMP_TIME / (RAMP_POINTS - 1)
    # Start a single code's ramp from vin = vcm, since at the low end the operating point of some
    # codes settled with vout at vdd and s2 below ground
    core = core_text(sizes, corner, point, codes[0], ramp_wave(corner, len(codes), from_vcm=len(codes) == 1))
    if len(codes) > 1:
        core = core.replace(bits_text(codes[0], corner.vdd), ramp_bits(codes, corner.vdd))
    return deck_text("codes.sp", {"CORE": core, "STEP": f"{step:.10g}", "MAXSTEP": f"{step / substeps:.10g}",
                                  "STOP": f"{segment_start(len(codes)):.10g}"})


def operating_deck(sizes, corner, point) -> str:
    low, high, step = sweep_range(corner)
    return deck_text("operating.sp", {
        "CODE": CODE_W1, "CORE": core_text(sizes, corner, point, CODE_W1),
        "LOW": f"{low:.10g}", "HIGH": f"{high:.10g}", "STEP": f"{step:.10g}"})


def noise_deck(sizes, corner, point, values: dict[str, float]) -> str:
    return deck_text("noise.sp", {
        "CODE": CODE_W1, "CORE": core_text(sizes, corner, point, CODE_W1, "ac 1", noise=values),
        "PER_DECADE": str(NOISE_PER_DECADE), "LOW": f"{NOISE_LOW:g}", "HIGH": f"{NOISE_HIGH:g}"})


# Running ngspice

def simulate(label: str, deck: str, corner: Corner, cells: str, outputs: tuple[str, ...] = (), seed: int = SEED,
             mismatch: bool = False) -> tuple[dict[str, float], dict[str, str], float]:
    """Run one deck as signoff does and return its printed values, its output files and its time."""
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="copy_free_") as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text(conveyor.SPICEINIT)
        (folder / "cells.spice").write_text(cells)
        (folder / "run.sp").write_text(conveyor.assemble(deck, corner, seed, mismatch))
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                  env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=MINUTES * 60)
        except FileNotFoundError:
            raise StudyError(f"{label}: ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise StudyError(f"{label}: ngspice ran longer than {MINUTES} minutes") from None
        log = done.stdout + done.stderr
        if done.returncode != 0:
            raise StudyError(f"{label}: ngspice ended with code {done.returncode}\n{log[-2000:]}")
        problems = [line.strip() for line in log.splitlines() if conveyor.ERRORS.search(line)]
        if problems:
            raise StudyError(f"{label}: ngspice reported\n  " + "\n  ".join(problems[:10]))
        files = {}
        for output in outputs:
            if not (folder / output).is_file():
                raise StudyError(f"{label}: ngspice wrote no {output}\n{log[-2000:]}")
            files[output] = (folder / output).read_text()
    printed = {}
    for key, value in conveyor.VALUE.findall(log):
        try:
            printed[key] = float(value)
        except ValueError:
            raise StudyError(f"{label}: ngspice printed {key} = {value}, which is no number") from None
    return printed, files, time.monotonic() - started


def needed(printed: dict[str, float], names, label: str) -> dict[str, float]:
    missing = [name for name in names if name not in printed]
    if missing:
        raise StudyError(f"{label}: ngspice printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(printed[name])]
    if bad:
        raise StudyError(f"{label}: ngspice printed {', '.join(bad)} as no finite number")
    return {name: printed[name] for name in names}


class RailError(StudyError):
    """A node of a record came within RAIL_MARGIN of a rail."""


def inside_rails(label: str, vdd: float, **vectors: np.ndarray) -> None:
    """Stop when a node reaches the rails, where an amplifier's output has met its clamp."""
    for name, vector in vectors.items():
        low, high = float(np.min(vector)), float(np.max(vector))
        if low < RAIL_MARGIN or high > vdd - RAIL_MARGIN:
            raise RailError(f"{label}: v({name}) runs from {low:.4f} V to {high:.4f} V, within "
                             f"{1e3 * RAIL_MARGIN:g} mV of a rail")


def read_raw(text: str, label: str) -> dict[str, float]:
    """The vectors of an ASCII raw file of one real point, by name."""
    names, values = [], []
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        body = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = [float(word) for word in body[1:]]
    except (StopIteration, ValueError, IndexError):
        raise StudyError(f"{label}: the raw file is not an ASCII raw file of named vectors") from None
    if points != 1 or len(values) != count:
        raise StudyError(f"{label}: the raw file holds {points} points and {len(values)} values for "
                         f"{count} vectors, not one point")
    return dict(zip(names, values))


def device_shares(vectors: dict[str, float], label: str) -> tuple[float, dict[str, float]]:
    """ngspice's integrated input noise, V^2, and each device's share, its generators left out."""
    prefix = "inoise_total"
    if prefix not in vectors:
        raise StudyError(f"{label}: the noise plot holds no inoise_total")
    entries = {name[len(prefix) + 1:]: value for name, value in vectors.items()
               if name.startswith(prefix) and name != prefix}
    devices = {}
    for name, value in entries.items():
        if any(name.startswith(other + separator) for other in entries for separator in (".", "_") if other != name):
            continue
        devices[name] = value
    return vectors[prefix], devices


def group_noise(devices: dict[str, float], label: str = "noise") -> dict[str, float]:
    """Each group's integrated share in V^2; a device of no known group stops the study."""
    groups = {group: 0.0 for group, _ in NOISE_GROUPS}
    unknown = []
    for name, value in devices.items():
        for group, pattern in NOISE_GROUPS:
            if re.match(pattern, name):
                groups[group] += value
                break
        else:
            unknown.append(name)
    if unknown:
        raise StudyError(f"{label}: the noise of {', '.join(sorted(unknown)[:5])} belongs to no group of the study")
    return groups


def density(parts: list[dict], frequency: np.ndarray) -> np.ndarray:
    """The budget's input noise density of an OTA, V^2/Hz: each part's white level and flicker fit."""
    return sum(part["white"] + part["kf"] / frequency ** part["ef"] for part in parts)


def integral(frequency: np.ndarray, values: np.ndarray) -> float:
    """Trapezoids over the logarithm of frequency, which suits a grid of equal steps a decade."""
    return float(np.trapezoid(values * frequency, np.log(frequency)))


# Jobs

def operating_job(sizes, corner, point, label) -> dict:
    printed, files, elapsed = simulate(label, operating_deck(sizes, corner, point), corner, cells_text(sizes),
                                       ("sweep.txt",))
    values = needed(printed, OPERATING, label)
    table = conveyor.columns(files["sweep.txt"], SWEEP_COLUMNS, label)
    inside_rails(label, corner.vdd, vout=table["vout"], d=table["d"])
    if table["vin"].size != SWEEP_POINTS:
        raise StudyError(f"{label}: the sweep holds {table['vin'].size} points, not {SWEEP_POINTS}")

    # Take Ron1 as the central difference of M1's drop over its current at vin = vcm
    middle = SWEEP_POINTS // 2
    drop = table["m1"] - table["d"]
    current = table["current"]
    ron1 = (drop[middle + 1] - drop[middle - 1]) / (current[middle + 1] - current[middle - 1])
    slope = float(np.polyfit(table["vin"], table["vout"], 1)[0])
    return {**values, "ron1": float(ron1), "sweep_slope": slope, "elapsed": elapsed}


def ramp_slices(table: dict[str, np.ndarray], count: int, corner: Corner, label: str) -> list[dict[str, np.ndarray]]:
    """The ramp of each code: the grid points from the end of its settling time to the end of its segment."""
    low, high, _ = sweep_range(corner)
    step = RAMP_TIME / (RAMP_POINTS - 1)
    slices = []
    for index in range(count):
        begin = segment_start(index) + RAMP_SETTLE
        chosen = (table["scale"] >= begin - step / 4) & (table["scale"] <= segment_start(index + 1) + step / 4)
        part = {name: vector[chosen] for name, vector in table.items()}
        ends = sorted((part["vin"][0], part["vin"][-1])) if part["vin"].size else [math.nan, math.nan]
        if part["vin"].size != RAMP_POINTS or abs(ends[0] - low) > 1e-6 or abs(ends[1] - high) > 1e-6:
            raise StudyError(f"{label}: ramp {index + 1} holds {part['vin'].size} points from {ends[0]:.6g} V to "
                             f"{ends[1]:.6g} V, not {RAMP_POINTS} over vcm +- 0.3 vdd")
        slices.append(part)
    return slices


def codes_job(sizes, corner, point, sign, label) -> dict:
    """Each code of one sign in a deck of its own, run again at a shorter time step while it reaches a rail."""
    slopes, ranges, retried, elapsed = {}, {}, {}, 0.0
    for code in sign_codes(sign):
        where = f"{label}, {code}"
        for attempt, substeps in enumerate(RAMP_SUBSTEPS):
            _, files, seconds = simulate(where, codes_deck(sizes, corner, point, [code], substeps), corner,
                                         cells_text(sizes), ("ramps.txt",))
            elapsed += seconds
            table = conveyor.columns(files["ramps.txt"], RAMP_COLUMNS, where)
            try:
                inside_rails(where, corner.vdd, vout=table["vout"], d=table["d"])
                break
            except RailError as error:
                if attempt == len(RAMP_SUBSTEPS) - 1:
                    raise StudyError(f"{error}, at every time step of {RAMP_SUBSTEPS}") from None
                print(f"  {error}; trying a time step of the grid over {RAMP_SUBSTEPS[attempt + 1]}", flush=True)
        if substeps != 1:
            retried[code] = substeps
        part = ramp_slices(table, 1, corner, where)[0]
        slopes[code] = float(np.polyfit(part["vin"], part["vout"], 1)[0])
        ranges[code] = [float(part["d"].min()), float(part["d"].max())]
    return {"slopes": slopes, "vd": ranges, "elapsed": elapsed, "substeps": retried}


def sine_job(sizes, corner, point, label, seed: int = SEED, mismatch: bool = False, linear: bool = False) -> dict:
    cells = cells_text(sizes, linear, point.figures["ron1"] * sizes.m1_units / sizes.unit_series)
    _, files, elapsed = simulate(label, sine_deck(sizes, corner, point, linear), corner, cells, ("sine.txt",),
                                 seed, mismatch)
    table = conveyor.columns(files["sine.txt"], SINE_COLUMNS, label)
    inside_rails(label, corner.vdd, vout=table["vout"], d=table["d"])
    try:
        lines = harmonics(table["scale"], table["vout"], FREQUENCY)
        drive = harmonics(table["scale"], table["vin"], FREQUENCY)
    except MeasureError as error:
        raise StudyError(f"{label}: {error}") from None
    distortion = math.hypot(*lines[1:])
    thd = 20 * math.log10(distortion / lines[0]) if distortion > 0 else -math.inf
    return {"thd_db": thd, "gain": float(lines[0] / drive[0]), "fundamental": float(lines[0]),
            "harmonics": [float(value) for value in lines[1:]],
            "vd": [float(table["d"].min()), float(table["d"].max())], "elapsed": elapsed}


def noise_job(sizes, corner, point, values, label) -> dict:
    printed, files, elapsed = simulate(label, noise_deck(sizes, corner, point, values), corner, cells_text(sizes),
                                       ("noise.raw", "input.txt", "test.txt"))
    total, devices = device_shares(read_raw(files["noise.raw"], label), label)
    if not math.isclose(sum(devices.values()), total, rel_tol=NOISE_SUM):
        raise StudyError(f"{label}: the devices' shares add up to {math.sqrt(sum(devices.values())) * 1e6:.4g} uV, "
                         f"ngspice's inoise_total is {math.sqrt(total) * 1e6:.4g} uV")
    groups = group_noise(devices, label)

    # Refer OTA D's input noise to vin through the simulated gain
    through = {}
    for name in ("input", "test"):
        table = conveyor.columns(files[f"{name}.txt"], ("real", "imag"), label)
        through[name] = (table["scale"], table["real"] + 1j * table["imag"])
    frequency, gain = through["test"][0], through["test"][1] / through["input"][1]
    if not np.array_equal(frequency, through["input"][0]):
        raise StudyError(f"{label}: the two ac runs do not share one frequency grid")
    if frequency.size < 2 or not math.isclose(frequency[0], NOISE_LOW, rel_tol=1e-6):
        raise StudyError(f"{label}: the gain from OTA D's input does not start at {NOISE_LOW:g} Hz")
    spectrum = density(point.ota_d_noise, frequency)
    flat = integral(frequency, spectrum)
    expected = sum(integrated_number(part, NOISE_LOW, NOISE_HIGH) for part in point.ota_d_noise)
    if not math.isclose(flat, expected, rel_tol=SPECTRUM_AGREEMENT):
        raise StudyError(f"{label}: OTA D's noise integrates to {math.sqrt(flat) * 1e6:.4g} uV here and "
                         f"{math.sqrt(expected) * 1e6:.4g} uV in the budget")
    ota_d = integral(frequency, np.abs(gain) ** 2 * spectrum)
    return {"inoise_total_uv": math.sqrt(total) * 1e6,
            "groups_uv": {group: math.sqrt(value) * 1e6 for group, value in groups.items()},
            "ota_d_uv": math.sqrt(ota_d) * 1e6, "gain_d": float(gain[0].real), "gain_d_imag": float(gain[0].imag),
            "gain_d_high": float(abs(gain[-1])), "elapsed": elapsed}


def describe(result: dict) -> str:
    if "sweep_slope" in result:
        text = (f"vin draws {1e6 * result['vin_dc_current']:.3f} uA, OTA D sources "
                f"{1e6 * result['output_dc_current']:.3f} uA, Ron1 {1e-3 * result['ron1']:.3f} kOhm")
    elif "slopes" in result:
        worst = worst_code(result["slopes"])
        text = f"worst slope error {slope_error(result['slopes'], worst):+.5f} at {worst}"
    elif "thd_db" in result:
        text = f"THD {result['thd_db']:.2f} dB"
    else:
        text = (f"{result['inoise_total_uv']:.2f} uV from the devices, OTA D {result['ota_d_uv']:.2f} uV, "
                f"gain from OTA D's input {result['gain_d']:.3f}")
    return f"{text} ({result['elapsed']:.0f} s)"


# Figures

def slope_error(slopes: dict[str, float], code: str) -> float:
    return slopes[code] - code_weight(code)


def worst_code(slopes: dict[str, float]) -> str:
    """The signed nonzero code of the largest |slope - w|; the first in code order among equals."""
    codes = [code for code in signed_codes() if code in slopes]
    if not codes:
        raise StudyError("no slope at any nonzero code")
    return max(codes, key=lambda code: abs(slope_error(slopes, code)))


def worst_sample(samples: dict[int, float]) -> int:
    """The seed of the highest THD; the lowest seed among equals."""
    if not samples:
        raise StudyError("no mismatch samples")
    return max(sorted(samples), key=lambda seed: samples[seed])


def worst_corner(values: dict[str, float], magnitude: bool = False) -> str:
    """The corner of the largest figure, or of the largest magnitude; the first in order among equals."""
    if not values:
        raise StudyError("no corners to choose from")
    return max(values, key=lambda corner: abs(values[corner]) if magnitude else values[corner])


def vd_extremes(ranges: dict[str, list[float]]) -> tuple[float, float]:
    """The lowest and the highest v(d) over the codes' ranges."""
    if not ranges:
        raise StudyError("no range of v(d)")
    return min(low for low, _ in ranges.values()), max(high for _, high in ranges.values())


def sample_estimate(sine_seconds: list[float], samples: int = SAMPLES, workers: int = WORKERS) -> float:
    """Wall minutes of the mismatch samples of every candidate whose tt sine took these seconds."""
    return sum(sine_seconds) * samples / workers / 60


def sampled_candidates(times: dict[str, float], samples: int = SAMPLES) -> tuple[list[str], float, str]:
    """The candidates that get mismatch samples, the estimate and the reason."""
    estimate = sample_estimate(list(times.values()), samples)
    if estimate <= SAMPLE_MINUTES:
        return list(times), estimate, (f"{samples} samples of every candidate take about {estimate:.0f} minutes with "
                                       f"{WORKERS} workers, within {SAMPLE_MINUTES} minutes")
    chosen = REFERENCE if REFERENCE in times else next(iter(times))
    return [chosen], estimate, (f"{samples} samples of every candidate would take about {estimate:.0f} minutes "
                                f"with {WORKERS} workers, more than {SAMPLE_MINUTES}, so only {chosen}"
                                + (", the R of the plan's reference check," if chosen == REFERENCE else "")
                                + " gets them")


# Checks

def ratio_check(simulated: float, budget: float, bounds: tuple[float, float]) -> tuple[float, bool]:
    """The ratio of simulated to budget, and whether it lies within bounds; another sign never does."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (simulated, budget)) \
            or budget == 0:
        return math.nan, False
    ratio = simulated / budget
    return ratio, bounds[0] <= ratio <= bounds[1]


def thd_check(simulated: float, budget: float, floor: float) -> tuple[float, bool, str]:
    """The amplitude ratio of the harmonics, within THD_RANGE, with the floor FLOOR_MARGIN_DB under the figure."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (simulated, budget, floor)):
        return math.nan, False, "a figure is missing"
    ratio = 10 ** ((simulated - budget) / 20)
    if floor > simulated - FLOOR_MARGIN_DB:
        return ratio, False, f"floor {floor:.1f} dB is not {FLOOR_MARGIN_DB:g} dB under the figure"
    return ratio, THD_RANGE[0] <= ratio <= THD_RANGE[1], ""


@dataclass
class Row:
    candidate: str
    corner: str
    figure: str
    simulated: float
    budget: float
    unit: str
    scale: float
    tolerance: str
    ratio: float
    met: bool
    note: str = ""

    def cell(self, value: float) -> str:
        if not math.isfinite(value):
            return "none"
        scaled = self.scale * value
        return f"{scaled:.4g} {self.unit}".rstrip()


def ratio_row(name, corner, figure, simulated, budget, bounds, unit="", scale=1.0, note="") -> Row:
    ratio, met = ratio_check(simulated, budget, bounds)
    return Row(name, corner, figure, simulated, budget, unit, scale, f"ratio {bounds[0]:g} to {bounds[1]:g}",
               ratio, met, note)


def thd_row(name, corner, figure, simulated, budget, floor) -> Row:
    ratio, met, note = thd_check(simulated, budget, floor)
    return Row(name, corner, figure, simulated, budget, "dB", 1.0,
               f"amplitude ratio {THD_RANGE[0]:g} to {THD_RANGE[1]:g}, floor {FLOOR_MARGIN_DB:g} dB under",
               ratio, met, note)


def comparison_rows(figures: dict, points: dict[str, dict[str, Point]]) -> list[Row]:
    rows = []
    for name, entry in ordered(figures):
        for corner, values in ordered_corners(entry):
            point = points[name][corner]
            given = point.figures
            operating, noise, slopes = values["operating"], values["noise"], values["slopes"]

            # Distortion and slope
            rows.append(thd_row(name, corner, "THD at w = 1", values["sine"]["thd_db"], given["thd_db"],
                                values["floor"]["thd_db"]))
            code = worst_code(slopes)
            terms = point.slope_terms
            rows.append(ratio_row(name, corner, "slope error, worst of 62 codes", abs(slope_error(slopes, code)),
                                  worst_weight_error(terms), SLOPE_RANGE,
                                  note=f"at {code}; budget's row less its drawn-array term"))
            rows.append(ratio_row(name, corner, "slope error at w = 1", slope_error(slopes, CODE_W1),
                                  -terms["OTA D loop gain"], SLOPE_RANGE, note="budget: minus its OTA D term"))
            rows.append(ratio_row(name, corner, "slope error at w = -1", slope_error(slopes, CODE_MINUS),
                                  weight_errors(terms)["w = -1"], SLOPE_RANGE,
                                  note="budget: OTA D at code 000000, OTA C, and OTA B twice"))
            rows.append(ratio_row(name, corner, "slope at w = 0", slopes[ZERO_CODES[0]], terms["OTA B at w = 0"],
                                  SLOPE_RANGE, note="code 000000; budget: its OTA B term"))

            # Noise
            total = math.hypot(noise["inoise_total_uv"], noise["ota_d_uv"])
            rows.append(ratio_row(name, corner, "noise, total", total, given["noise_uv"], NOISE_RANGE, "uV"))
            shares = {**noise["groups_uv"], "OTA D": noise["ota_d_uv"]}
            for term in NOISE_TERMS:
                rows.append(ratio_row(name, corner, f"noise, {term}", shares[term], given["noise_terms"][term],
                                      NOISE_RANGE, "uV"))
            rows.append(ratio_row(name, corner, "gain from OTA D's input", noise["gain_d"], given["gain_d"],
                                  GAIN_RANGE))

            # DC currents and the range of v(d)
            rows.append(ratio_row(name, corner, "DC current from vin", operating["vin_dc_current"],
                                  given["vin_dc_current"], CURRENT_RANGE, "uA", 1e6))
            rows.append(ratio_row(name, corner, "DC current from OTA D", operating["output_dc_current"],
                                  given["output_dc_current"], CURRENT_RANGE, "uA", 1e6))
            lowest, highest = vd_extremes(values["codes_vd"])
            for label, simulated, budget in (("lowest v(d)", lowest, given["lowest_vd"]),
                                             ("highest v(d)", highest, given["highest_vd"])):
                ratio, met = ratio_check(simulated - point.vlo, budget - point.vlo, EXCURSION_RANGE)
                rows.append(Row(name, corner, label, simulated, budget, "mV", 1e3,
                                f"excursion from vlo, ratio {EXCURSION_RANGE[0]:g} to {EXCURSION_RANGE[1]:g}",
                                ratio, met, f"vlo {1e3 * point.vlo:.1f} mV"))
        samples = entry.get("samples")
        if samples:
            seeds = {int(seed): value for seed, value in samples.items()}
            seed = worst_sample(seeds)
            row = thd_row(name, "tt", f"THD at w = 1, worst of {len(seeds)} samples", seeds[seed],
                          points[name]["tt"].figures["thd_mismatch_db"], entry["corners"]["tt"]["floor"]["thd_db"])
            row.note = "; ".join(part for part in (f"seed {seed}", row.note) if part)
            rows.append(row)
    return rows


# Data file

def rounded(value):
    """A copy of value as JSON reads it back, every float cut to DIGITS significant digits and -0.0 made 0.0."""
    try:
        text = json.dumps(value, allow_nan=False)
    except (TypeError, ValueError) as error:
        raise StudyError(f"a value of the data file is not a finite number: {error}") from None
    return json.loads(text, parse_float=lambda number: float(f"{float(number):.{DIGITS}g}") + 0.0)


def load_figures(path: Path = FIGURES) -> dict:
    """figures.json, checked for every entry that the comparison reads."""
    where = shown(path)
    if not path.is_file():
        raise StudyError(f"{where} is missing; run {COMMAND}")
    text = path.read_text()
    if not text.strip():
        raise StudyError(f"{where} is empty; run {COMMAND}")
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise StudyError(f"{where} is garbled: {error}") from None
    check_table(table, where)
    return table


def check_table(table, where: str) -> None:
    def item(mapping, key, place):
        if not isinstance(mapping, dict) or key not in mapping:
            raise StudyError(f"{where} is garbled: {place} holds no {key}")
        return mapping[key]

    def number(mapping, key, place) -> float:
        value = item(mapping, key, place)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{where} is garbled: {place}.{key} is {value!r}, not a finite number")
        return value

    if not isinstance(table, dict):
        raise StudyError(f"{where} is garbled: it holds no table")
    for key in ("elapsed_minutes", "ngspice_minutes", "runs"):
        number(table, key, "the file")
    candidates = item(table, "candidates", "the file")
    if not isinstance(candidates, dict) or not candidates:
        raise StudyError(f"{where} is garbled: candidates holds no candidate")
    for name, entry in candidates.items():
        for corner in corners_of(name):
            place = f"candidates.{name}.corners.{corner}"
            values = item(item(entry, "corners", f"candidates.{name}"), corner, f"candidates.{name}.corners")
            for figure in ("amplifiers", "operating", "slopes", "codes_vd", "sine", "floor", "noise"):
                item(values, figure, place)
            for amplifier_name in AMPLIFIERS:
                for key in ("gain", "pole"):
                    number(item(values["amplifiers"], amplifier_name, f"{place}.amplifiers"), key,
                           f"{place}.amplifiers.{amplifier_name}")
            for key in ("vin_dc_current", "output_dc_current", "ron1", "vd", "vout_rest", "peak_current", "r1", "sink1"):
                number(values["operating"], key, f"{place}.operating")
            for code in all_codes():
                number(values["slopes"], code, f"{place}.slopes")
            for code in (CODE_W1, CODE_MINUS):
                pair = item(values["codes_vd"], code, f"{place}.codes_vd")
                if not isinstance(pair, list) or len(pair) != 2 or not all(
                        isinstance(value, (int, float)) and math.isfinite(value) for value in pair):
                    raise StudyError(f"{where} is garbled: {place}.codes_vd.{code} is no pair of voltages")
            number(values["sine"], "thd_db", f"{place}.sine")
            number(values["floor"], "thd_db", f"{place}.floor")
            for key in ("inoise_total_uv", "ota_d_uv", "gain_d"):
                number(values["noise"], key, f"{place}.noise")
            for term in NOISE_TERMS[:-1]:
                number(item(values["noise"], "groups_uv", f"{place}.noise"), term, f"{place}.noise.groups_uv")
        samples = entry.get("samples")
        if samples is not None:
            if not isinstance(samples, dict) or not samples:
                raise StudyError(f"{where} is garbled: candidates.{name}.samples holds no sample")
            for seed in samples:
                if not re.fullmatch(r"\d+", seed):
                    raise StudyError(f"{where} is garbled: candidates.{name}.samples has the seed {seed!r}")
                number(samples, seed, f"candidates.{name}.samples")


# Report

def ordered(figures: dict) -> list[tuple[str, dict]]:
    """The candidates of the figures in the order of NAMES, any others after them."""
    names = sorted(figures["candidates"], key=lambda name: (NAMES.index(name) if name in NAMES else len(NAMES), name))
    return [(name, figures["candidates"][name]) for name in names]


def ordered_corners(entry: dict) -> list[tuple[str, dict]]:
    return [(corner, entry["corners"][corner]) for corner in CORNERS if corner in entry["corners"]]


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
           ["| " + " | ".join(row) + " |" for row in rows] + [""]


def circuit_section(figures: dict) -> list[str]:
    lines = ["## Circuit", "",
             "Each candidate is simulated with its sizes from `hingecells.blocks.sizing.CANDIDATES`. R1, R2, the load "
             "and the peak copy are drawn as the whole number of segments below and each sink as the smaller number "
             "of the same segment, so the sink ratio holds at every corner. The divider's units are kit devices, "
             "each position of M1, M2 and M2n being its units in series. The sign mirror is the drawn "
             "mirror_class_ab of views/spice with the bias of benches/mirror_ab.sp.", ""]
    rows = []
    for name, entry in ordered(figures):
        sizes = entry["sizes"]
        rows.append([name, f"{sizes['resistor_length']:g} um", f"{sizes['whole_segments']} x {sizes['segment_length']:.4f} um",
                     f"{sizes['sink_segments']} segments", f"{sizes['sink_ratio']:.6f}", f"{sizes['vlo_ratio']:.6f}",
                     f"{sizes['unit_series']} x {sizes['unit']}", f"{sizes['divider_devices']}"])
    lines += table(["candidate", "R length", "R drawn as", "sink drawn as", "sink ratio", "vlo over vcm",
                    "divider position", "divider devices"], rows)
    lines += ["The behavioural OTA B and OTA D take the DC gain and the first pole of `budget.behavioural(corner)`. "
              "OTA C is its first stage of the gain below, with cascode compensation of the low-code capacitor from "
              "s2n, from the budget's loop model at code 0, so that the sign mirror is its loop's second stage.", ""]
    rows = []
    for name, entry in ordered(figures):
        for corner, values in ordered_corners(entry):
            amplifiers = values["amplifiers"]
            rows.append([name, corner, *(f"{amplifiers[key]['gain']:.4g}, {amplifiers[key]['pole']:.4g} Hz"
                                         for key in AMPLIFIERS)])
    lines += table(["candidate", "corner", "OTA B gain, pole", "OTA C gain, budget's first pole", "OTA D gain, pole"], rows)
    return lines


def operating_section(figures: dict, points) -> list[str]:
    lines = ["## Operating point", "",
             "At vin = vcm and code 011111. R1 and the sink are the voltage over the current of each at the operating "
             "point. Ron1 is the central difference of M1's drop over its current at the middle of the DC sweep.", ""]
    rows = []
    for name, entry in ordered(figures):
        for corner, values in ordered_corners(entry):
            op = values["operating"]
            point = points[name][corner]
            rows.append([name, corner, f"{1e-3 * op['r1']:.3f} kOhm", f"{op['sink1'] / op['r1']:.5f}",
                         f"{1e6 * op['vin_dc_current']:.3f} uA", f"{1e6 * op['output_dc_current']:.3f} uA",
                         f"{1e3 * op['vout_rest']:.2f} mV", f"{1e3 * op['vd']:.2f} mV", f"{1e3 * point.vlo:.2f} mV",
                         f"{1e-3 * op['ron1']:.3f} kOhm", f"{1e-3 * point.figures['ron1']:.3f} kOhm",
                         f"{1e6 * op['peak_current']:.3f} uA", f"{1e6 * point.figures['peak']:.3f} uA"])
    lines += table(["candidate", "corner", "R1", "sink over R1", "vin draws", "OTA D sources", "vout", "v(d)", "vlo",
                    "Ron1", "Ron1, budget", "peak", "peak, budget"], rows)
    return lines


def retried_codes(values: dict) -> str:
    """Each code whose ramp needed a step shorter than the grid's, as code and divisor."""
    if "ramp_substeps" not in values:
        return "not recorded"
    retried = {code: substeps for sign in ("0", "1")
               for code, substeps in values["ramp_substeps"].get(sign, {}).items()}
    return ", ".join(f"{code} at grid / {retried[code]}" for code in sorted(retried)) or "none"


def slope_section(figures: dict, points) -> list[str]:
    lines = ["## Slope error", "",
             f"Each code's slope is the least-squares fit of vout against vin along a ramp over vcm +- 0.3 vdd in "
             f"{1e3 * RAMP_TIME:g} ms, after vin has gone from vcm to the low end in {0.5e3 * RAMP_SETTLE:g} ms and "
             f"held there for {0.5e3 * RAMP_SETTLE:g} ms, on a grid of {RAMP_POINTS} "
             "points. The error is the slope less the code's weight w. The DC sweep of operating.sp at 011111, "
             f"{SWEEP_POINTS} points, checks the ramp. Each code is ramped in a deck of its own, whose largest time "
             f"step is the grid's step over the first of {', '.join(str(value) for value in RAMP_SUBSTEPS)} that "
             "keeps vout and d inside the rails. The last column names each code that needed more than the "
             "grid's step.", ""]
    rows = []
    for name, entry in ordered(figures):
        for corner, values in ordered_corners(entry):
            slopes = values["slopes"]
            positive = {code: slope for code, slope in slopes.items() if code[0] == "0"}
            negative = {code: slope for code, slope in slopes.items() if code[0] == "1"}
            worst_positive = worst_code(positive)
            worst_negative = worst_code(negative)
            agreement = slopes[CODE_W1] - values["operating"]["sweep_slope"]
            rows.append([name, corner, f"{slope_error(slopes, CODE_W1):+.6f}", f"{slope_error(slopes, CODE_MINUS):+.6f}",
                         f"{slope_error(slopes, worst_positive):+.6f} at {worst_positive}",
                         f"{slope_error(slopes, worst_negative):+.6f} at {worst_negative}",
                         " / ".join(f"{slopes[code]:+.6f}" for code in ZERO_CODES),
                         f"{agreement:+.2e} ({'met' if abs(agreement) <= RAMP_AGREEMENT else 'missed'})",
                         retried_codes(values)])
    lines += table(["candidate", "corner", "error at w = 1", "error at w = -1", "worst positive code",
                    "worst negative code", "slope at 000000 / 100000", f"ramp less DC sweep at 011111, within "
                    f"{RAMP_AGREEMENT:g}", "codes run at a shorter step"], rows)
    lines += ["The budget's slope row adds the divider to the largest of the OTA terms' errors at w = 1, 0 and -1. "
              "At w = 1 that is OTA D's term at code 011111, at w = 0 OTA B's term, and at w = -1 OTA D's term at "
              "code 000000, OTA C's term and OTA B's term twice, since OTA D carries s1's movement onto s2. The "
              "comparison takes the OTA terms at the behavioural gains, and the row's own terms stand beside them.",
              ""]
    rows = []
    for name, entry in ordered(figures):
        for corner, _ in ordered_corners(entry):
            point = points[name][corner]
            own = point.slope_own
            terms = point.slope_terms
            rows.append([name, corner] + [f"{terms[term]:.6f}" for term in SLOPE_TERMS]
                        + [f"{own.get(term, math.nan):.6f}" for term in SLOPE_TERMS]
                        + [f"{own.get('divider ratio', math.nan):.6f}", f"{point.figures['slope_error']:.6f}"])
    lines += table(["candidate", "corner"] + list(SLOPE_TERMS) + [f"{term}, own model" for term in SLOPE_TERMS]
                   + ["drawn-array term", "row"], rows)
    return lines


def range_section(figures: dict) -> list[str]:
    lines = ["## Range of v(d)", "",
             "The lowest and highest v(d) along each ramp at w = +1 and w = -1, and along the 1 kHz sine at w = 1.", ""]
    rows = []
    for name, entry in ordered(figures):
        for corner, values in ordered_corners(entry):
            plus, minus = values["codes_vd"][CODE_W1], values["codes_vd"][CODE_MINUS]
            sine = values["sine"]["vd"]
            rows.append([name, corner, f"{1e3 * plus[0]:.1f} to {1e3 * plus[1]:.1f} mV",
                         f"{1e3 * minus[0]:.1f} to {1e3 * minus[1]:.1f} mV", f"{1e3 * sine[0]:.1f} to {1e3 * sine[1]:.1f} mV"])
    lines += table(["candidate", "corner", "w = +1, ramp", "w = -1, ramp", "w = +1, sine"], rows)
    return lines


def distortion_section(figures: dict) -> list[str]:
    lines = ["## Distortion at w = 1", "",
             f"THD of vout, harmonics 2 to 9, for a {FREQUENCY / 1e3:g} kHz sine of 0.3 vdd peak at vin, two whole "
             f"periods on a grid of {POINTS_PER_PERIOD} points a period after one period of settling, with Gear "
             "integration, the time step held to the grid and ngspice's default tolerances. The floor is the same "
             "deck with every kit resistor and divider unit replaced by an ideal resistor of the budget's value, so "
             "that nothing on the signal path distorts.", ""]
    rows = []
    for name, entry in ordered(figures):
        for corner, values in ordered_corners(entry):
            sine = values["sine"]
            parts = " / ".join(f"{20 * math.log10(value / sine['fundamental']):.1f}" if value > 0 else "none"
                               for value in sine["harmonics"][:3])
            rows.append([name, corner, f"{sine['thd_db']:.2f} dB", f"{values['floor']['thd_db']:.2f} dB",
                         f"{sine['gain']:.5f}", parts])
    lines += table(["candidate", "corner", "THD", "floor", "gain at 1 kHz", "harmonics 2 / 3 / 4 (dBc)"], rows)
    return lines


def mismatch_section(figures: dict) -> list[str]:
    mismatch = figures["mismatch"]
    lines = ["## Mismatch at tt", "",
             f"Decks on section tt_mm with `.option seed=1` to `.option seed={SAMPLES}`, one sample a deck, each the "
             f"1 kHz sine at w = 1. {mismatch['reason']}. The estimate takes each candidate's nominal tt sine time.", ""]
    rows = []
    for name, entry in ordered(figures):
        samples = entry.get("samples")
        if not samples:
            rows.append([name, "none", "", "", ""])
            continue
        seeds = {int(seed): value for seed, value in samples.items()}
        values = np.array(list(seeds.values()))
        seed = worst_sample(seeds)
        rows.append([name, str(len(seeds)), f"{seeds[seed]:.2f} dB at seed {seed}", f"{np.median(values):.2f} dB",
                     f"{values.min():.2f} dB"])
    lines += table(["candidate", "samples", "worst THD", "median THD", "best THD"], rows)
    for name, entry in ordered(figures):
        samples = entry.get("samples")
        if samples:
            seeds = sorted(samples, key=int)
            lines.append(f"THD of each sample of {name}, seed: dB. " +
                         ", ".join(f"{seed}: {samples[seed]:.1f}" for seed in seeds) + ".")
            lines.append("")
    return lines


def noise_section(figures: dict) -> list[str]:
    lines = ["## Noise at w = 1", "",
             f".noise at code 011111 and vin = vcm from {NOISE_LOW:g} Hz to {NOISE_HIGH / 1e3:g} kHz, "
             f"{NOISE_PER_DECADE} points a decade, referred to vin. Each kit resistor carries a thermal_source of "
             "4kT/R at its value at the operating point, and each share is ngspice's integrated input noise of the "
             "devices of a group. The behavioural OTAs make no noise, so OTA D's share is the budget's input noise "
             "density of OTA D times the simulated gain from OTA D's input to vin, squared and integrated. The total "
             "adds that share to ngspice's total in power.", ""]
    rows = []
    for name, entry in ordered(figures):
        for corner, values in ordered_corners(entry):
            noise = values["noise"]
            groups = noise["groups_uv"]
            rest = math.sqrt(sum(value ** 2 for group, value in groups.items() if group not in NOISE_TERMS))
            rows.append([name, corner, *(f"{groups[term]:.2f}" for term in NOISE_TERMS[:-1]), f"{noise['ota_d_uv']:.2f}",
                         f"{rest:.3f}", f"{math.hypot(noise['inoise_total_uv'], noise['ota_d_uv']):.2f}",
                         f"{noise['gain_d']:.4f}", f"{noise['gain_d_high']:.4f}"])
    lines += table(["candidate", "corner", *NOISE_TERMS, "rest", "total", "gain from OTA D's input at 10 Hz",
                    "its magnitude at 100 kHz"], rows)
    lines += ["Shares are in uVrms. The rest holds M2n, the load, the peak copy, the sign mirror, its bias and the "
              "copy switches.", ""]
    return lines


def comparison_section(rows: list[Row]) -> list[str]:
    lines = ["## Comparison with the budget", "",
             "Each figure beside `budget_for(load(), CANDIDATES[name]).check_figures(corner, amplifier)` at the same "
             "candidate and corner, with the amplifier dict of the behavioural OTAs, so that the budget's THD takes the "
             "same loops. The tolerances are those of studies/copy_free/README.md. The ratio is simulated over budget; "
             "for THD it is the ratio of the harmonics' amplitudes, and for v(d) that of the excursions from vlo.", ""]
    lines += table(["candidate", "corner", "figure", "simulated", "budget", "tolerance", "ratio", "verdict", "note"],
                   [[row.candidate, row.corner, row.figure, row.cell(row.simulated), row.cell(row.budget),
                     row.tolerance, f"{row.ratio:.3f}" if math.isfinite(row.ratio) else "none",
                     "met" if row.met else "missed", row.note] for row in rows])
    misses = [row for row in rows if not row.met]
    if misses:
        lines += [f"{len(misses)} of {len(rows)} figures missed:", ""]
        lines += [f"- {row.candidate} at {row.corner}, {row.figure}: simulated {row.cell(row.simulated)}, budget "
                  f"{row.cell(row.budget)}, ratio {row.ratio:.3f}" + (f" ({row.note})" if row.note else "") + "."
                  for row in misses]
        lines.append("")
    else:
        lines += [f"All {len(rows)} figures met their tolerance.", ""]
    return lines


def run_command(figures: dict) -> str:
    """The command that simulates the candidates that the figures hold."""
    names = [name for name, _ in ordered(figures)]
    if names == list(NAMES):
        return COMMAND
    return COMMAND + "".join(f" --candidate {name}" for name in names)


def results_text(figures: dict, points, rows: list[Row]) -> str:
    lines = [f"Generated by `{run_command(figures)}`. Do not edit it by hand.", "",
             "# Transistor-level check of the copy-free core", "",
             "Every figure was printed by ngspice on the SKY130 combined models of PDK_ROOT, with signoff's ngspice "
             f"settings (one thread, ngbehavior=hsa) and `.option seed={SEED}` outside the mismatch samples, or "
             "computed from its output with numpy. The corners are those of signoff/multiplier.toml. "
             "studies/copy_free/figures.json holds the simulated figures to six digits, and "
             f"`{COMMAND} --compare` rewrites this page from it.", ""]
    lines += circuit_section(figures)
    lines += operating_section(figures, points)
    lines += slope_section(figures, points)
    lines += range_section(figures)
    lines += distortion_section(figures)
    lines += mismatch_section(figures)
    lines += noise_section(figures)
    lines += comparison_section(rows)
    lines += [f"The run took {figures['elapsed_minutes']:.1f} minutes, {figures['ngspice_minutes']:.1f} minutes of "
              f"ngspice in {figures['runs']} runs.", ""]
    return "\n".join(lines).rstrip() + "\n"


def compare(figures: dict, corners) -> tuple[str, list[Row]]:
    """The results page and its rows, from the figures and the budget at the same points."""
    names = list(figures["candidates"])
    points = budget_points(names, [corner.name for corner in corners])

    # Check that the budget still gives the amplifiers that were simulated
    for name in names:
        for corner in corners_of(name):
            recorded = figures["candidates"][name]["corners"][corner]["amplifiers"]
            for key in AMPLIFIERS:
                for field in ("gain", "pole"):
                    now = points[name][corner].amplifiers[key][field]
                    if not math.isclose(recorded[key][field], now, rel_tol=RECORD_RELATIVE):
                        raise StudyError(f"the budget now gives OTA {key} of {name} at {corner} a {field} of {now:.6g}, "
                                         f"but the figures were simulated with {recorded[key][field]:.6g}; "
                                         f"re-run {COMMAND}")
    rows = comparison_rows(figures, points)
    return results_text(figures, points, rows), rows


# Main

def corners_checked():
    corners = conveyor.signoff_corners()
    if tuple(corner.name for corner in corners) != CORNERS:
        raise StudyError(f"signoff/multiplier.toml has the corners {', '.join(corner.name for corner in corners)}, "
                         f"not {', '.join(CORNERS)}")
    return corners


def sizes_entry(sizes: Multiplier) -> dict:
    whole, sink = segments(sizes)
    unit = sizes.unit
    devices = (sizes.m1_units + 2 * 31) * sizes.unit_series
    return {"resistor_length": sizes.resistor_length, "whole_segments": whole, "sink_segments": sink,
            "segment_length": segment_length(sizes), "sink_ratio": sizes.sink_ratio, "vlo_ratio": sizes.vlo_ratio,
            "unit_series": sizes.unit_series, "unit": f"{unit.kind} {unit.w:g}/{unit.l:g}",
            "divider_devices": devices}


def run(names: list[str]) -> dict:
    started = time.monotonic()
    corners = corners_checked()
    points = budget_points(names, CORNERS)
    sizes = {name: candidate(name) for name in names}
    for name in names:
        for corner in corners:
            if not math.isclose(points[name][corner.name].vdd, corner.vdd, rel_tol=1e-9):
                raise StudyError(f"the budget's {corner.name} has vdd = {points[name][corner.name].vdd:g} V, "
                                 f"signoff's {corner.vdd:g} V")
        whole, sink = segments(sizes[name])
        print(f"{name}: R of {sizes[name].resistor_length:g} um as {whole} segments, sinks of {sink}, divider "
              f"positions of {sizes[name].unit_series} units", flush=True)

    # Queue the tt sines first, since their time decides the mismatch samples
    jobs = {}
    by_name = {corner.name: corner for corner in corners}
    for name in names:
        jobs[("sine", name, "tt")] = (sine_job, (sizes[name], by_name["tt"], points[name]["tt"],
                                                 f"sine.sp, {name} at tt"))
    for corner in corners:
        for name in names:
            if corner.name not in corners_of(name):
                continue
            point = points[name][corner.name]
            label = f"{name} at {corner.name}"
            jobs[("operating", name, corner.name)] = (operating_job, (sizes[name], corner, point,
                                                                      f"operating.sp, {label}"))
            if corner.name != "tt":
                jobs[("sine", name, corner.name)] = (sine_job, (sizes[name], corner, point, f"sine.sp, {label}"))
            jobs[("floor", name, corner.name)] = (sine_job, (sizes[name], corner, point, f"sine.sp linear, {label}",
                                                             SEED, False, True))
            for sign in (0, 1):
                jobs[("codes", name, corner.name, sign)] = (codes_job, (sizes[name], corner, point, sign,
                                                                        f"codes.sp, {label}, b5 = {sign}"))
    print(f"{len(jobs)} ngspice runs queued, and a noise run after each operating point, {WORKERS} at once",
          flush=True)

    # Queue each noise run after its operating point, and the samples once the tt sines are in
    decision = {}
    noise_queued = set()

    def follow(results: dict) -> dict:
        queued = {}
        for key, result in results.items():
            if key[0] == "operating" and key not in noise_queued:
                noise_queued.add(key)
                name, corner = key[1], by_name[key[2]]
                values = {entry[3]: result[entry[3]] for entry in RESISTORS}
                queued[("noise", name, corner.name)] = (noise_job, (sizes[name], corner, points[name][corner.name],
                                                                    values, f"noise.sp, {name} at {corner.name}"))
        if "samples" not in decision and all(("sine", name, "tt") in results for name in names):
            times = {name: results[("sine", name, "tt")]["elapsed"] for name in names}
            chosen, estimate, reason = sampled_candidates(times)
            decision["samples"] = {"candidates": chosen, "estimate_minutes": estimate, "reason": reason}
            print(f"  mismatch samples: {reason}", flush=True)
            for name in chosen:
                for seed in range(1, SAMPLES + 1):
                    queued[("sample", name, "tt", seed)] = (sine_job, (sizes[name], by_name["tt"], points[name]["tt"],
                                                                       f"sine.sp, {name} at tt_mm, seed {seed}",
                                                                       seed, True))
        return queued

    results = conveyor.run_all(jobs, follow, describe, WORKERS)

    # Check that the samples draw
    sampled = decision["samples"]["candidates"]
    for name in sampled:
        values = {results[("sample", name, "tt", seed)]["thd_db"] for seed in range(1, SAMPLES + 1)}
        if len(values) < 2 or results[("sample", name, "tt", 1)]["thd_db"] == results[("sine", name, "tt")]["thd_db"]:
            raise StudyError(f"{name}: the samples give one THD, or seed 1 gives the nominal one, so the mismatch "
                             "section draws no samples")

    candidates = {}
    for name in names:
        corners_table = {}
        for corner in corners:
            if corner.name not in corners_of(name):
                continue
            key = (name, corner.name)
            operating = results[("operating", *key)]
            codes = {field: {**results[("codes", *key, 0)][field], **results[("codes", *key, 1)][field]}
                     for field in ("slopes", "vd")}
            corners_table[corner.name] = {
                "amplifiers": points[name][corner.name].amplifiers,
                "operating": {field: value for field, value in operating.items() if field != "elapsed"},
                "slopes": codes["slopes"], "codes_vd": {code: codes["vd"][code] for code in (CODE_W1, CODE_MINUS)},
                "ramp_substeps": {str(sign): results[("codes", *key, sign)]["substeps"] for sign in (0, 1)},
                "sine": {field: value for field, value in results[("sine", *key)].items() if field != "elapsed"},
                "floor": {"thd_db": results[("floor", *key)]["thd_db"]},
                "noise": {field: value for field, value in results[("noise", *key)].items() if field != "elapsed"},
            }
        entry = {"sizes": sizes_entry(sizes[name]), "corners": corners_table}
        if name in sampled:
            entry["samples"] = {str(seed): results[("sample", name, "tt", seed)]["thd_db"]
                                for seed in range(1, SAMPLES + 1)}
        candidates[name] = entry
    return {
        "generated": f"Generated by `{run_command({'candidates': dict.fromkeys(names)})}`. Do not edit it by hand.",
        "decks": "studies/copy_free/core.cir with operating.sp, codes.sp, sine.sp and noise.sp",
        "elapsed_minutes": (time.monotonic() - started) / 60,
        "ngspice_minutes": sum(result["elapsed"] for result in results.values()) / 60,
        "runs": len(results), "mismatch": decision["samples"], "candidates": candidates,
    }


def shown(path: Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare", action="store_true",
                        help="rewrite results.md from figures.json and the budget, without ngspice")
    parser.add_argument("--candidate", action="append", choices=NAMES,
                        help="run only this candidate (repeatable); the page then holds only those run")
    arguments = parser.parse_args(argv)
    try:
        corners = corners_checked()
        if not arguments.compare:
            figures = rounded(run(arguments.candidate or list(NAMES)))
            FIGURES.write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
            print(f"wrote {shown(FIGURES)}", flush=True)
        figures = load_figures(FIGURES)
        text, rows = compare(figures, corners)
    except StudyError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    RESULTS.write_text(text)
    print(f"wrote {shown(RESULTS)}", flush=True)
    misses = [row for row in rows if not row.met]
    for row in misses:
        print(f"  missed: {row.candidate} at {row.corner}, {row.figure}: simulated {row.cell(row.simulated)}, "
              f"budget {row.cell(row.budget)}, ratio {row.ratio:.3f} {row.note}".rstrip(), flush=True)
    print(f"{len(rows) - len(misses)} of {len(rows)} figures met their tolerance", flush=True)
    return 2 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
