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
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from hingecells.blocks.sizing import CANDIDATES, Multiplier  # noqa: E402
from hingecells.measure.thd import ThdError, coherent_record, thd_db  # noqa: E402


def load_conveyor():
    """The conveyor study's driver as a module, for its deck assembly and size guards."""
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
NAMES = ("copy_free_60k", "copy_free_100k", "copy_free_150k")
SEED = 1
SAMPLES = 40
WORKERS = 3
MINUTES = 30
DIGITS = 6

# Signal and records
SWING = 0.3
FREQUENCY = 1e3
POINTS_PER_PERIOD = 1024
MAXSTEP_PER_POINT = 0.25
SINE_OPTIONS = "reltol=1e-5"
SWEEP_POINTS = 41
RON_STEP = 5e-3
NOISE_LOW = 10.0
NOISE_HIGH = 1e5
NOISE_PER_DECADE = 20
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Behavioural OTAs until the budget gives its own
FALLBACK = {"gain": 1e4, "pole": 100.0}
AMPLIFIERS = ("B", "C", "D")

# OTA D's test source: an ideal resistor whose noise voltage sits at OTA D's input
TEST_RESISTANCE = 1e3

# The linear floor deck's divider, at the R/Ron that the plan aims for
FLOOR_RHO = 2.4

# Resistor lengths are drawn on the 5 nm grid
GRID = 0.005

CODE_W1 = "011111"
CODE_NEGATIVE = "111111"

# Comparison tolerances
RATIO_RANGE = (0.6, 1.6)
CURRENT_TOLERANCE = 0.05
VD_TOLERANCE = 0.02
FLOOR_MARGIN_DB = 6.02

# Noise terms of the budget and the devices behind each
NOISE_TERMS = ("R1", "R2", "sink at s1", "sink at s2", "M1 channel", "M2 channel", "OTA D")
RESISTORS = {"R1": ("r1", "vin", "s1"), "sink at s1": ("sink1", "s1", "sink1"),
             "R2": ("r2", "vout", "r2"), "sink at s2": ("sink2", "s2", "sink2"),
             "load": ("load", "vout", "load")}

SINE_COLUMNS = ("vout", "vin", "d", "s1", "s2", "s2n")
SWEEP_COLUMNS = ("vin", "vout", "d", "m1")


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
    return sizes


def resistor_fit(data, corner: str) -> tuple[float, float]:
    """The head and the resistance per um of res_xhigh_po at a corner, fitted through the data's two lengths."""
    try:
        lengths = data.raw("resistor", "lengths")
        values = data.raw("resistor", "simulated", corner)
        (short, long), (r_short, r_long) = [float(value) for value in lengths], [float(value) for value in values]
    except Exception as error:
        raise StudyError(f"devices.json gives no resistor fit at {corner} ({type(error).__name__}: {error})") from None
    if not long > short or not r_long > r_short > 0:
        raise StudyError(f"devices.json's resistor section at {corner} holds no rising pair of lengths and values")
    per_um = (r_long - r_short) / (long - short)
    return r_short - per_um * short, per_um


def resistance(fit: tuple[float, float], length: float) -> float:
    head, per_um = fit
    return head + per_um * length


def sink_length(sizes: Multiplier, data) -> float:
    """The sink resistor's length whose value is sink_ratio x R at tt, on the drawing grid."""
    fit = resistor_fit(data, "tt")
    target = sizes.sink_ratio * resistance(fit, sizes.resistor_length)
    length = round((target - fit[0]) / fit[1] / GRID) * GRID
    if length <= 0:
        raise StudyError(f"{sizes.name}: the sink resistor needs a length of {length:g} um")
    return round(length, 3)


def device_data():
    from hingecells.analysis import DataError, load
    try:
        return load()
    except DataError as error:
        raise StudyError(str(error)) from None


# Behavioural amplifiers

def checked_amplifiers(table, corner: str) -> dict[str, dict[str, float]]:
    if not isinstance(table, dict):
        raise TypeError(f"behavioural({corner!r}) gave {type(table).__name__}, not a dict")
    amplifiers = {}
    for name in AMPLIFIERS:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise TypeError(f"behavioural({corner!r}) holds no entry {name}")
        values = {}
        for key in ("gain", "pole"):
            value = entry.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise TypeError(f"behavioural({corner!r})[{name!r}][{key!r}] is {value!r}, not a positive number")
            values[key] = float(value)
        amplifiers[name] = values
    return amplifiers


def behavioural(sizes: Multiplier, corners: list[str]) -> tuple[dict[str, dict], str]:
    """Each corner's OTA B, C and D from the budget, or the fallback and the reason for it."""
    try:
        from hingecells.analysis import load
        from hingecells.analysis.budget import budget_for
        budget = budget_for(load(), sizes)
        return {corner: checked_amplifiers(budget.behavioural(corner), corner) for corner in corners}, ""
    except Exception as error:  # the budget's behavioural() is written alongside this study
        reason = f"the budget gave no behavioural amplifiers ({type(error).__name__}: {error})"
        fallback = {name: dict(FALLBACK) for name in AMPLIFIERS}
        return {corner: fallback for corner in corners}, reason


def amplifier(name: str, plus: str, minus: str, values: dict[str, float], outputs: list[tuple[str, str]],
              test_input: str = "") -> str:
    """A one-pole OTA: a state of gain x (plus - minus) over a pole, added to each output's reference.

    The state's 1 S load is a G source, so the model adds no noise of its own.
    """
    state = f"state_{name.lower()}"
    gain = values["gain"]
    lines = [f"* OTA {name}: gain {gain:g}, pole {values['pole']:g} Hz",
             f"G{name}_input 0 {state} {plus} {minus} {gain:.8g}"]
    if test_input:
        lines.append(f"G{name}_test 0 {state} {test_input} 0 {gain:.8g}")
    lines += [f"G{name}_load {state} 0 {state} 0 1",
              f"C{name}_pole {state} 0 {1 / (2 * math.pi * values['pole']):.8g}"]
    lines += [f"E{name}_{output} {output} {reference} {state} 0 1" for output, reference in outputs]
    return "\n".join(lines)


# Deck pieces

def code_bits(code: str) -> tuple[int, list[int]]:
    if not re.fullmatch(r"[01]{6}", code):
        raise StudyError(f"code {code!r} is not six bits")
    return int(code[0]), [int(code[5 - bit]) for bit in range(5)]


def code_weight(code: str) -> float:
    sign, bits = code_bits(code)
    return (1 - 2 * sign) * sum(bit << index for index, bit in enumerate(bits)) / 31


def bit_levels(code: str, vdd: float) -> dict[str, float]:
    """The gate of each M2 group takes its bit and not b5, of each M2n group its bit and b5."""
    sign, bits = code_bits(code)
    levels = {}
    for index, bit in enumerate(bits):
        levels[f"g{index}"] = vdd if bit and not sign else 0.0
        levels[f"n{index}"] = vdd if bit and sign else 0.0
    levels["b5"] = vdd if sign else 0.0
    levels["b5n"] = vdd - levels["b5"]
    return levels


def bits_text(code: str, vdd: float) -> str:
    return "\n".join(f"V{node} {node} 0 {level:g}" for node, level in bit_levels(code, vdd).items())


def bit_alters(code: str, vdd: float) -> list[str]:
    return [f"alter v{node} dc = {level:g}" for node, level in bit_levels(code, vdd).items()]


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
    groups = [("m1", 0, sizes.m1_units, "s1", "gon")]
    for bit in range(5):
        groups += [(f"m2_b{bit}", bit, 2 ** bit, "s2", f"g{bit}"), (f"m2n_b{bit}", bit, 2 ** bit, "s2n", f"n{bit}")]
    for group, _, positions, source, gate in groups:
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


def resistor_line(name: str, first: str, second: str, sizes: Multiplier, length: float,
                  linear_value: float | None) -> str:
    if linear_value is not None:
        return f"R{name} {first} {second} {linear_value:.8g}"
    return f"X{name} {first} {second} 0 sky130_fd_pr__{sizes.resistor_model} l={length:g}"


def noise_text() -> str:
    """Each resistor's thermal noise as a current of 4kT/R across its terminals, and OTA D's test source.

    The kit's res_xhigh_po body is silent in .noise with the combined models (design review R40), so each
    resistor gets a private ideal resistor, shorted by a 0 V source whose current an F source copies across
    the resistor. The control block sets each private resistor to its resistor's value at the operating point.
    """
    lines = ["* Add each resistor's thermal noise, since the kit's body is silent in .noise"]
    for label, (key, first, second) in RESISTORS.items():
        lines += [f"* {label}",
                  f"Rnoise_{key} noise_{key} 0 1e3",
                  f"Vnoise_{key} noise_{key} 0 0",
                  f"Fnoise_{key} {first} {second} Vnoise_{key} 1"]
    return "\n".join(lines)


def noise_values() -> str:
    lines = ["let r1 = (v(vin) - v(s1)) / -i(vin)", "let sink1 = v(s1) / i(vsink1)",
             "let r2 = (v(vout) - v(s2)) / i(vr2)", "let sink2 = v(s2) / i(vsink2)",
             "let load = (v(vout) - v(vlo)) / i(vload)"]
    for key, _, _ in RESISTORS.values():
        lines += [f"alter rnoise_{key} = {key}", f"print {key}"]
    return "\n".join(lines)


def core_text(sizes: Multiplier, corner: Corner, lengths: dict[str, float], amplifiers: dict[str, dict],
              code: str, wave: str = "", noise: bool = False, linear: dict[str, float] | None = None) -> str:
    """The copy-free core at one code. linear gives ideal resistor values for the floor deck."""
    values = linear or {}
    resistor, sink = lengths["resistor"], lengths["sink"]

    def line(name: str, first: str, second: str, length: float, key: str) -> str:
        return resistor_line(name, first, second, sizes, length, values.get(key) if linear else None)

    tokens = {
        "VLO_RATIO": f"{sizes.vlo_ratio:.10g}", "SWING": f"{SWING:g}", "WAVE": wave,
        "R1": line("R1", "vin", "s1", resistor, "r1"), "SINK1": line("Rs1", "s1", "sink1", sink, "sink"),
        "R2": line("R2", "vout", "r2", resistor, "r1"), "SINK2": line("Rs2", "s2", "sink2", sink, "sink"),
        "PEAK": line("Rpeak", "peak", "vcm", resistor, "r1"), "LOAD": line("Rload", "vout", "load", resistor, "r1"),
        "BITS": bits_text(code, corner.vdd), "DIVIDER": divider_name(sizes, bool(linear)),
        "OTA_B": amplifier("B", "vlo", "s1", amplifiers["B"], [("d", "vlo")]),
        "OTA_D": amplifier("D", "s1", "s2", amplifiers["D"], [("drive", "vcm")], "test_d"),
        "OTA_C": amplifier("C", "s2n", "s1", amplifiers["C"], [("gn", "rn"), ("gp", "rp")]),
        "BIAS": conveyor.bench_section("Bias cn") + "\n\n" + conveyor.bench_section("Bias cp"),
        "REFERENCES": conveyor.bench_section("Set vgn0"),
        "LOAD_CAPACITANCE": f"{sizes.load_capacitance:g}",
        "NOISE": (noise_text() if noise else "") + f"\n* OTA D's test source\nRtest_d test_d 0 {TEST_RESISTANCE:g}",
    }
    return conveyor.fill((HERE / "core.cir").read_text(), tokens, "core.cir")


def deck_text(name: str, tokens: dict[str, str]) -> str:
    return conveyor.fill((HERE / name).read_text(), tokens, name)


def sine_deck(sizes, corner, lengths, amplifiers, linear=None) -> str:
    wave = f"sin({{vdd/2}} {{{SWING:g}*vdd}} {FREQUENCY:g})"
    step = 1 / (FREQUENCY * POINTS_PER_PERIOD)
    return deck_text("sine.sp", {
        "CODE": CODE_W1, "CORE": core_text(sizes, corner, lengths, amplifiers, CODE_W1, wave, linear=linear),
        "STEP": f"{step:.10g}", "STOP": f"{3 / FREQUENCY:g}", "START": f"{1 / FREQUENCY:g}",
        "MAXSTEP": f"{MAXSTEP_PER_POINT * step:.10g}", "OPTIONS": SINE_OPTIONS})


def sweep_range(corner: Corner) -> tuple[float, float, float]:
    low, high = corner.vdd / 2 - SWING * corner.vdd, corner.vdd / 2 + SWING * corner.vdd
    return low, high, (high - low) / (SWEEP_POINTS - 1)


def codes_deck(sizes, corner, lengths, amplifiers, codes: list[str]) -> str:
    low, high, step = sweep_range(corner)
    sweeps = []
    for code in codes:
        sweeps += [f"* Code {code}", *bit_alters(code, corner.vdd), f"dc vin {low:.10g} {high:.10g} {step:.10g}",
                   f"wrdata transfer_{code}.txt v(vin) v(vout) v(d) i(vm1)", ""]
    return deck_text("codes.sp", {"CORE": core_text(sizes, corner, lengths, amplifiers, codes[0]),
                                  "SWEEPS": "\n".join(sweeps).rstrip()})


def operating_deck(sizes, corner, lengths, amplifiers) -> str:
    centre = corner.vdd / 2
    return deck_text("operating.sp", {
        "CODE": CODE_W1, "CORE": core_text(sizes, corner, lengths, amplifiers, CODE_W1),
        "LOW": f"{centre - RON_STEP:.10g}", "HIGH": f"{centre + RON_STEP:.10g}", "STEP": f"{RON_STEP:.10g}"})


def noise_deck(sizes, corner, lengths, amplifiers) -> str:
    return deck_text("noise.sp", {
        "CODE": CODE_W1, "CORE": core_text(sizes, corner, lengths, amplifiers, CODE_W1, "ac 1", noise=True),
        "VALUES": noise_values(), "PER_DECADE": str(NOISE_PER_DECADE), "LOW": f"{NOISE_LOW:g}",
        "HIGH": f"{NOISE_HIGH:g}"})


# Running ngspice

def simulate(label: str, deck: str, corner: Corner, cells: str, outputs: tuple[str, ...] = (), seed: int = SEED,
             mismatch: bool = False, keep: Path | None = None) -> tuple[dict[str, float], dict[str, str], float]:
    """Run one deck as signoff does and return its printed values, its output files and its time."""
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="copy_free_") as scratch:
        folder = keep or Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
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
