"""Gate drive, own distortion and half-cycle gains of each drawn conveyor with ideal drive."""

from __future__ import annotations

import argparse
import importlib.util
import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from hingecells.analysis.budget import Budget  # noqa: E402
from hingecells.analysis.data import CONVEYORS, DataError, load, load_conveyors  # noqa: E402
from hingecells.blocks.sizing import CANDIDATES, Conveyor, Device, chosen  # noqa: E402
from hingecells.measure import MeasureError  # noqa: E402
from hingecells.measure.thd import coherent_record, harmonics, thd_db  # noqa: E402


def load_conveyor_study():
    """studies/conveyor/run.py as a module, for its deck assembly, its runner and its straight-only variant."""
    spec = importlib.util.spec_from_file_location("conveyor_study", ROOT / "studies/conveyor/run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


conveyor = load_conveyor_study()
StudyError = conveyor.StudyError

COMMAND = ".venv/bin/python studies/drive/run.py"
RESULTS = HERE / "results.md"
CHARACTERISATION = ROOT / "doc/characterisation.md"
MIRROR_STUDY = ROOT / "studies/mirror_ab/results.md"
CONVEYOR_STUDY = ROOT / "studies/conveyor/results.md"

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_hot_low_res")
TREATMENTS = ("simulated", "silicon")
FREQUENCY = conveyor.FREQUENCY
POINTS_PER_PERIOD = conveyor.POINTS_PER_PERIOD
HARMONICS = list(conveyor.HARMONICS)
GAIN = conveyor.GAIN
LOOP_CAPACITANCE = conveyor.GAIN * conveyor.CLOOP_PER_GAIN
# Slow the strong cells' loop ten times, since at 5 nF the sine at tt stops on a time step of 1e-18 s
# within 15 us, which a tenfold Cloop clears
STRONG_LOOP_CAPACITANCE = 10 * LOOP_CAPACITANCE
RAMP_SETTLE = conveyor.RAMP_SETTLE
RAMP_TIME = conveyor.RAMP_TIME
RAMP_POINTS = 801
FIT_POINTS = 21
COMPARISON_PEAK = 30e-6
DIGITS = 6
GAIN_RANGE = (0.9, 1.1)

# Put every fitted current of both halves on a grid point of the ramp
if (RAMP_POINTS - 1) % (2 * (FIT_POINTS - 1)):
    raise SystemExit("RAMP_POINTS - 1 must be a multiple of 2 (FIT_POINTS - 1)")

# Sizes in which a drawn cell differs from its candidate's sizing; the study runs the drawn cell
DRAWN_DIFFERENCES = {"strong": ("cascode_n", "cascode_p")}


@dataclass(frozen=True)
class Cell:
    key: str
    candidate: str
    role: str
    netlist: str
    drawn: str
    loop_capacitance: float = LOOP_CAPACITANCE

    @property
    def subcircuit(self) -> str:
        """The subcircuit the bench runs: the drawn cell, or its straight-only variant for an output conveyor."""
        if self.role == "input":
            return self.drawn
        return conveyor.STRAIGHT + self.drawn.removeprefix("mirror_class_ab")

    @property
    def sizing(self) -> Conveyor:
        sizes = CANDIDATES[self.candidate]
        return sizes.input_conveyor if self.role == "input" else sizes.output_conveyor

    def text(self) -> str:
        drawn = (ROOT / self.netlist).read_text()
        if self.role == "input":
            return drawn
        return drawn + "\n" + conveyor.straight_variant(drawn, self.drawn, self.subcircuit)


CELLS = (
    Cell("cascoded_input", "cascoded", "input", "views/spice/mirror_class_ab.spice", "mirror_class_ab"),
    Cell("cascoded_output", "cascoded", "output", "views/spice/mirror_class_ab.spice", "mirror_class_ab"),
    Cell("strong_input", "strong", "input", "views/spice/mirror_class_ab_max.spice", "mirror_class_ab_max",
         STRONG_LOOP_CAPACITANCE),
    Cell("strong_output", "strong", "output", "views/spice/mirror_class_ab_max.spice", "mirror_class_ab_max",
         STRONG_LOOP_CAPACITANCE),
)


@dataclass(frozen=True)
class Setup:
    """What the bench of one cell is built from: its drawn sizes, its rest current and its text."""

    cell: Cell
    drawn: dict[str, Device]
    differences: tuple[str, ...]
    rest_current: float
    text: str


# Sizes: each drawn cell against its candidate

def drawn_sizes(cell: Cell, text: str) -> dict[str, Device]:
    """The pair devices and cascodes of the simulated subcircuit, one size for each field of Conveyor."""
    groups = conveyor.drawn_groups(text, cell.subcircuit)
    sizes = {}
    for field, prefix in conveyor.DEVICE_PREFIXES.items():
        names = sorted(group for group in groups if re.fullmatch(rf"{prefix}\d+", group))
        if not names:
            raise StudyError(f"{cell.subcircuit} has no {prefix} device groups")
        devices = {conveyor.drawn_device(groups, name, cell.subcircuit) for name in names}
        if len(devices) != 1:
            raise StudyError(f"{cell.subcircuit} draws its {prefix} groups in more than one size: "
                             f"{', '.join(sorted(device.describe() for device in devices))}")
        sizes[field] = devices.pop()
    return sizes


def prepare(cell: Cell) -> Setup:
    """Check one cell against its candidate's sizing and the bench's replicas, and return its setup."""
    sizing = cell.sizing
    if not sizing.topology.startswith("class_ab"):
        raise StudyError(f"{cell.key}: the {cell.candidate} candidate's {cell.role} conveyor is {sizing.topology}, "
                         "not a class-AB conveyor, so the drawn cell is not its circuit")
    if sizing.switched != (cell.role == "input"):
        raise StudyError(f"{cell.key}: the sizing's {cell.role} conveyor is "
                         f"{'switched' if sizing.switched else 'straight-only'}, but the bench runs "
                         f"{cell.subcircuit}")
    if cell.role == "input" and not math.isclose(sizing.rest_current, conveyor.rest_current(), rel_tol=1e-6):
        raise StudyError(f"{cell.key}: the sizing rests the input conveyor at {1e6 * sizing.rest_current:g} uA, "
                         f"but the replicas of benches/mirror_ab.sp set {1e6 * conveyor.rest_current():g} uA")

    # Compare the drawn sizes with the sizing, and hold the known differences to their list
    text = cell.text()
    drawn = drawn_sizes(cell, text)
    differing = [field for field in conveyor.DEVICE_PREFIXES if getattr(sizing, field) != drawn[field]]
    expected = list(DRAWN_DIFFERENCES.get(cell.candidate, ()))
    if differing != expected:
        raise StudyError(f"{cell.key}: {cell.subcircuit} differs from the {cell.candidate} sizing in "
                         f"{', '.join(differing) or 'nothing'}, but the driver's list of known differences names "
                         f"{', '.join(expected) or 'nothing'}; update DRAWN_DIFFERENCES and the README")
    differences = tuple(f"{field}: the sizing gives {getattr(sizing, field).describe()}, {cell.subcircuit} draws "
                        f"{drawn[field].describe()}" for field in differing)
    return Setup(cell, drawn, differences, sizing.rest_current, text)


# Bench

def replicas(copy_n: Device, copy_p: Device, current: float) -> str:
    """The bench's vgn0 and vgp0 replicas, resized to the pair devices and set to the rest current."""
    lines = conveyor.bench_section("Set vgn0").splitlines()
    sources, templates = [], {}
    for line in lines[1:]:
        words = line.split()
        if words[0] in ("Ign", "Igp") and len(words) == 4 and words[-1].endswith("u"):
            sources.append(" ".join([*words[:-1], f"{1e6 * current:.6g}u"]))
        elif re.fullmatch(r"XR[NP]\d+", words[0]) and len(words) == 8:
            templates.setdefault(words[0][:3], words)
        else:
            raise StudyError(f"mirror_ab.sp's replica section holds '{line.strip()}', which this driver does not copy")
    if len(sources) != 2 or sorted(templates) != ["XRN", "XRP"]:
        raise StudyError("mirror_ab.sp's replica section holds not exactly Ign, Igp and the XRN and XRP diodes")

    # Repeat one diode unit of each kind for every unit of the pair device
    body = [f"* Set vgn0 and vgp0 with replicas of Mn1 and Mp1 at {1e6 * current:.6g} uA", *sources]
    for prefix, device in (("XRN", copy_n), ("XRP", copy_p)):
        words = templates[prefix]
        if words[5] != f"sky130_fd_pr__{device.kind}":
            raise StudyError(f"mirror_ab.sp's {prefix} replicas are {words[5]}, not {device.kind}")
        body += [" ".join([f"{prefix}{unit}", *words[1:6], f"w={device.w:g}", f"l={device.l:g}"])
                 for unit in range(1, device.units + 1)]
    return "\n".join(body)


def cascode_bias(cascode_n: Device, cascode_p: Device) -> str:
    """The bench's cn and cp replicas, their diode-connected cascode unit resized to one unit of the cell's."""
    text = conveyor.bench_section("Bias cn") + "\n\n" + conveyor.bench_section("Bias cp")
    for name, device in (("XBC", cascode_n), ("XBCP", cascode_p)):
        pattern = rf"(?m)^({name} \S+ \S+ \S+ \S+ sky130_fd_pr__{device.kind}) w=\S+ l=\S+$"
        text, count = re.subn(pattern, lambda found: f"{found[1]} w={device.w:g} l={device.l:g}", text)
        if count != 1:
            raise StudyError(f"mirror_ab.sp's cascode bias holds no single {name} unit of {device.kind}")
    return text


def check_bench_replicas(setup: Setup) -> None:
    """Stop unless the replicas of the cascoded input conveyor are those of benches/mirror_ab.sp, line for line."""
    bench = conveyor.bench_section("Set vgn0").splitlines()[1:]
    built = replicas(setup.drawn["copy_n"], setup.drawn["copy_p"], setup.rest_current).splitlines()[1:]
    if built != bench:
        raise StudyError(f"{setup.cell.key}: the replicas built for {setup.cell.subcircuit} differ from those of "
                         "benches/mirror_ab.sp, so they are no replicas of its pair devices")
    bias = conveyor.bench_section("Bias cn") + "\n\n" + conveyor.bench_section("Bias cp")
    if cascode_bias(setup.drawn["cascode_n"], setup.drawn["cascode_p"]) != bias:
        raise StudyError(f"{setup.cell.key}: the cascode units of benches/mirror_ab.sp's bias are not those of "
                         f"{setup.cell.subcircuit}")


def bench_text(setup: Setup, wave: str) -> str:
    cell = setup.cell
    vlo = f"{CANDIDATES[cell.candidate].vlo:g}"
    middle = "{vdd/2}"
    if cell.role == "input":
        reference, hold, direction, pins = middle, vlo, "0 x", "in gn gp out 0 cn cp vdd 0"
    else:
        reference, hold, direction, pins = vlo, middle, "x 0", "in gn gp out cn cp vdd 0"
    tokens = {
        "REFERENCE": reference, "HOLD": hold,
        "BIAS": cascode_bias(setup.drawn["cascode_n"], setup.drawn["cascode_p"]),
        "REPLICAS": replicas(setup.drawn["copy_n"], setup.drawn["copy_p"], setup.rest_current),
        "DRIVE": conveyor.gate_drive("", "in", "ref", None), "CLOOP": f"{cell.loop_capacitance:g}",
        "SIGNAL": f"Isig {direction} {wave}", "CELL": f"Xcell {pins} {cell.subcircuit}",
    }
    return conveyor.fill((HERE / "bench.cir").read_text(), tokens, "bench.cir")


def currents(setup: Setup, table: dict[str, np.ndarray]) -> tuple[np.ndarray, np.ndarray]:
    """Input and output current, each counted in the direction it has on the path's positive half-cycle.

    The input conveyor takes current into in and sources it into the held out. The output conveyor
    supplies current out of in and sinks it from the held out.
    """
    sign = 1.0 if setup.cell.role == "input" else -1.0
    return sign * table["port"], sign * table["out"]


# Figures

def spectrum(moment: np.ndarray, signal: np.ndarray, label: str) -> np.ndarray:
    """Complex amplitudes of the fundamental and harmonics 2 to 9 of a coherent record."""
    try:
        values, periods = coherent_record(moment, signal, FREQUENCY)
    except MeasureError as error:
        raise StudyError(f"{label}: {error}") from None
    lines = np.fft.rfft(values - values.mean()) * 2 / values.size
    return lines[[periods * order for order in [1, *HARMONICS]]]


def sine_figures(moment: np.ndarray, source: np.ndarray, copy: np.ndarray, drive: np.ndarray, label: str) -> dict:
    """Gate drive, own distortion and THD of one sine record.

    own holds harmonics 2 to 9 of copy - source over the fundamental of copy, as studies/conveyor's
    own THD takes them. Each phase is that of the harmonic less k times that of copy's fundamental,
    so that a shift in time leaves it unchanged.
    """
    fundamental = spectrum(moment, copy, label)[0]
    errors = spectrum(moment, copy - source, label)[1:]
    own = np.abs(errors) / abs(fundamental)
    phase = np.degrees(np.angle(errors) - np.array(HARMONICS) * np.angle(fundamental))
    phase = (phase + 180.0) % 360.0 - 180.0
    own_db = 20 * math.log10(math.sqrt(float(np.sum(own ** 2))))

    # Hold the complex spectrum to studies/conveyor's own THD of the same record
    reference = conveyor.own_thd(moment, copy, source)
    if abs(reference - own_db) > 1e-6:
        raise StudyError(f"{label}: own THD {own_db:.6f} dB differs from studies/conveyor's {reference:.6f} dB")

    try:
        lines = harmonics(moment, drive, FREQUENCY)
        output_db = thd_db(moment, copy, FREQUENCY)
        input_db = thd_db(moment, source, FREQUENCY)
    except MeasureError as error:
        raise StudyError(f"{label}: {error}") from None
    return {"drive_fundamental": float(lines[0]), "drive": [float(value) for value in lines[1:]],
            "own": [float(value) for value in own], "own_phase": [float(value) for value in phase],
            "own_thd_db": own_db, "output_thd_db": output_db, "input_thd_db": input_db,
            "amplitude": float(abs(fundamental))}


def half_gains(moment: np.ndarray, source: np.ndarray, copy: np.ndarray, peak: float,
               label: str) -> tuple[float, float]:
    """Least-squares slopes with offset of copy against source over 21 currents from 0 to each peak.

    The ramp's source passes each of those currents on a grid point, where the record is read.
    """
    if moment.size != RAMP_POINTS:
        raise StudyError(f"{label}: the ramp holds {moment.size} points, not {RAMP_POINTS}")
    fed = -peak + 2 * peak * (moment - RAMP_SETTLE) / RAMP_TIME
    middle = (RAMP_POINTS - 1) // 2
    stride = middle // (FIT_POINTS - 1)
    slopes = []
    for direction in (1, -1):
        rows = middle + direction * stride * np.arange(FIT_POINTS)
        wanted = direction * peak * np.arange(FIT_POINTS) / (FIT_POINTS - 1)
        if not np.allclose(fed[rows], wanted, rtol=0, atol=1e-6 * peak):
            raise StudyError(f"{label}: the ramp's grid does not pass the {FIT_POINTS} fitted currents")
        slopes.append(float(np.polyfit(source[rows], copy[rows], 1)[0]))
    for name, slope in zip(("positive", "negative"), slopes):
        if not GAIN_RANGE[0] <= slope <= GAIN_RANGE[1]:
            raise StudyError(f"{label}: the gain on the {name} half is {slope:.6g}, far from +1, so a current "
                             "direction of the bench or the cell is wrong")
    return slopes[0], slopes[1]


# Jobs

def sine_job(setup: Setup, corner, peak: float, label: str) -> dict:
    step = 1 / (FREQUENCY * POINTS_PER_PERIOD)
    tokens = {"BENCH": bench_text(setup, f"sin(0 {peak:.10g} {FREQUENCY:g})"), "STEP": f"{step:.10g}",
              "STOP": f"{3 / FREQUENCY:g}", "START": f"{1 / FREQUENCY:g}"}
    _, files, elapsed = conveyor.run_deck("sine.sp", corner, tokens, label, ("sine.txt",), decks=HERE,
                                          cells=setup.text)
    table = conveyor.columns(files["sine.txt"], ("port", "out", "gn", "rn"), label)
    source, copy = currents(setup, table)
    figures = sine_figures(table["scale"], source, copy, table["gn"] - table["rn"], label)
    return {**figures, "peak": peak, "elapsed": elapsed}


def ramp_job(setup: Setup, corner, peak: float, label: str) -> dict:
    stop = RAMP_SETTLE + RAMP_TIME
    # Start from no current and reach minus the peak in half the settling time, since an operating
    # point taken at minus the peak leaves the output conveyor's gates at kilovolts at ss_hot_low_res
    wave = (f"pwl(0 0 {RAMP_SETTLE / 2:g} {-peak:.10g} {RAMP_SETTLE:g} {-peak:.10g} {stop:g} {peak:.10g})")
    tokens = {"BENCH": bench_text(setup, wave), "STEP": f"{RAMP_TIME / (RAMP_POINTS - 1):.10g}",
              "STOP": f"{stop:g}", "START": f"{RAMP_SETTLE:g}"}
    _, files, elapsed = conveyor.run_deck("ramp.sp", corner, tokens, label, ("ramp.txt",), decks=HERE,
                                          cells=setup.text)
    table = conveyor.columns(files["ramp.txt"], ("port", "out"), label)
    source, copy = currents(setup, table)
    positive, negative = half_gains(table["scale"], source, copy, peak, label)
    return {"gain_positive": positive, "gain_negative": negative, "peak": peak, "elapsed": elapsed}


def describe(result: dict) -> str:
    if "gain_positive" in result:
        text = f"gains {result['gain_positive']:.6f} / {result['gain_negative']:.6f}"
    else:
        text = (f"own THD {result['own_thd_db']:.2f} dB, drive {1e3 * result['drive_fundamental']:.1f} mV, "
                f"harmonic 2 {1e3 * result['drive'][0]:.2f} mV, 3 {1e3 * result['drive'][1]:.2f} mV")
    return f"{text} ({result['elapsed']:.0f} s)"


def peak_label(peak: float) -> str:
    return f"{1e6 * peak:.4f} uA"


# Data file

def rounded(value):
    """A copy of value as JSON reads it back, every float cut to DIGITS significant digits and -0.0 made 0.0."""
    try:
        text = json.dumps(value, allow_nan=False)
    except (TypeError, ValueError) as error:
        raise StudyError(f"a value of the data file is not a finite number: {error}") from None
    return json.loads(text, parse_float=lambda number: float(f"{float(number):.{DIGITS}g}") + 0.0)


def device_entry(device: Device) -> dict:
    return {"kind": device.kind, "w": float(device.w), "l": float(device.l), "units": device.units}


def data_table(setups: dict[str, Setup], corners, peaks: dict, results: dict) -> dict:
    cells = {}
    for key, setup in setups.items():
        cell = setup.cell
        entries = {}
        for corner in corners:
            entries[corner.name] = {}
            for treatment in TREATMENTS:
                peak = peaks[(corner.name, treatment)]
                sine = results[("sine", key, corner.name, peak_label(peak))]
                ramp = results[("ramp", key, corner.name, peak_label(peak))]
                entries[corner.name][treatment] = {
                    "peak": peak, "drive_fundamental": sine["drive_fundamental"], "drive": sine["drive"],
                    "own": sine["own"], "own_phase": sine["own_phase"], "own_thd_db": sine["own_thd_db"],
                    "gain_positive": ramp["gain_positive"], "gain_negative": ramp["gain_negative"]}
        derived = "" if cell.role == "input" else f", derived from {cell.drawn} by studies/conveyor/run.py"
        cells[key] = {
            "netlist": cell.netlist, "cell": cell.subcircuit + derived,
            "branch": "straight, sel = 0" if cell.role == "input" else "straight only",
            "candidate": cell.candidate, "rest_current": setup.rest_current,
            "loop_capacitance": cell.loop_capacitance,
            "sizes": {field: device_entry(device) for field, device in setup.drawn.items()},
            "sizing_differences": list(setup.differences), "corners": entries}
    return {
        "generated": f"Generated by `{COMMAND}`. Do not edit it by hand.",
        "bench": "studies/drive/bench.cir with sine.sp and ramp.sp",
        "frequency": int(FREQUENCY), "harmonics": HARMONICS, "cells": cells,
    }


# Figures recorded elsewhere, for the comparison

def markdown_rows(path: Path, columns: tuple[str, ...]) -> list[dict[str, str]]:
    """The rows of the first table of a document whose header holds every named column."""
    if not path.is_file():
        raise StudyError(f"{path.relative_to(ROOT)} is missing")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        header = [word.strip() for word in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if not all(column in header for column in columns):
            continue
        rows = []
        for row in lines[index + 2:]:
            if not row.startswith("|"):
                break
            rows.append(dict(zip(header, (word.strip() for word in row.strip().strip("|").split("|")))))
        return rows
    raise StudyError(f"{path.relative_to(ROOT)} holds no table with the columns {', '.join(columns)}")


def decibels(text: str, where: str) -> float:
    found = re.fullmatch(r"(-?\d+(?:\.\d+)?) dB", text)
    if not found:
        raise StudyError(f"{where} reads '{text}', not a figure in dB")
    return float(found[1])


def recorded_figures() -> dict[str, dict[str, float]]:
    """mirror_ab's straight-branch THD and studies/conveyor's own THD, by corner."""
    figures: dict[str, dict[str, float]] = {"characterisation": {}, "mirror_study": {}, "conveyor_input": {},
                                            "conveyor_output": {}}
    for row in markdown_rows(CHARACTERISATION, ("corner", "thd_db, straight")):
        figures["characterisation"][row["corner"]] = decibels(row["thd_db, straight"], "doc/characterisation.md")
    for row in markdown_rows(MIRROR_STUDY, ("corner", "branch", "own THD")):
        if row["branch"] == "straight":
            figures["mirror_study"][row["corner"]] = decibels(row["own THD"], "studies/mirror_ab/results.md")
    for row in markdown_rows(CONVEYOR_STUDY, ("corner", "own THD, input conveyor", "own THD, output conveyor")):
        where = "studies/conveyor/results.md"
        figures["conveyor_input"][row["corner"]] = decibels(row["own THD, input conveyor"], where)
        figures["conveyor_output"][row["corner"]] = decibels(row["own THD, output conveyor"], where)
    for name, values in figures.items():
        if "tt" not in values:
            raise StudyError(f"the recorded figures {name} hold no row at tt")
    return figures


def generator(path: Path) -> str:
    """The command that a generated document names on its first line."""
    found = re.match(r"Generated by `([^`]+)`", path.read_text())
    if not found:
        raise StudyError(f"{path.relative_to(ROOT)} names no command that generated it")
    return found[1]


# Report

def sizes_section(setups: dict[str, Setup]) -> list[str]:
    rows = [
        "## Cells", "",
        "Each input conveyor is the drawn cell with sel at 0 V, so its straight branch drives out. Each output "
        "conveyor is the straight-only variant that studies/conveyor/run.py derives from the same drawn cell.", "",
        "| key | netlist | subcircuit | candidate | pair devices | cascodes | rest current a pair device | Cloop |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for key, setup in setups.items():
        drawn = setup.drawn
        rows.append(f"| {key} | {setup.cell.netlist} | {setup.cell.subcircuit} | {setup.cell.candidate} | "
                    f"{drawn['copy_n'].describe()}, {drawn['copy_p'].describe()} | "
                    f"{drawn['cascode_n'].describe()}, {drawn['cascode_p'].describe()} | "
                    f"{1e6 * setup.rest_current:.2f} uA | {1e9 * setup.cell.loop_capacitance:g} nF |")
    rows.append("")
    differing = [(key, setup) for key, setup in setups.items() if setup.differences]
    if differing:
        rows += ["The drawn cells differ from hingecells/blocks/sizing.py in these sizes, and the study runs the "
                 "drawn cells.", ""]
        rows += [f"- {key}: {difference}." for key, setup in differing for difference in setup.differences]
    else:
        rows.append("Every drawn size equals the sizing's.")
    rows += ["", "The replicas of each bench repeat those of benches/mirror_ab.sp, with the vgn0 and vgp0 diodes "
             "resized to the cell's pair devices and fed with its rest current, and with the diode-connected "
             "cascode unit of the cn and cp replicas resized to one unit of the cell's cascodes. For "
             "cascoded_input they are the bench's own, line for line.", ""]
    return rows


def peaks_section(corners, peaks: dict) -> list[str]:
    rows = [
        "## Peak currents", "",
        "`Budget(load(), chosen()).corner(corner, treatment).peak`, 0.3 vdd over R1 as simulated and with the "
        "kit's temperature coefficients. Where both treatments give the same peak, one run serves both.", "",
        "| corner | conditions | simulated | silicon |", "|---|---|---|---|",
    ]
    for corner in corners:
        rows.append(f"| {corner.name} | {corner.describe()} | {1e6 * peaks[(corner.name, 'simulated')]:.3f} uA | "
                    f"{1e6 * peaks[(corner.name, 'silicon')]:.3f} uA |")
    rows.append("")
    return rows


def harmonic_tables(data: dict, corners, columns: tuple[str, ...], row) -> list[str]:
    """A table a cell and a row a corner and treatment: the given columns, then harmonics 2 to 9."""
    heading = " | ".join(["corner", "treatment", *columns, *(str(order) for order in HARMONICS)])
    lines = []
    for key, cell in data["cells"].items():
        lines += [f"### {key}", "", f"| {heading} |", "|" + "---|" * (2 + len(columns) + len(HARMONICS))]
        lines += [f"| {corner.name} | {treatment} | {row(cell['corners'][corner.name][treatment])} |"
                  for corner in corners for treatment in TREATMENTS]
        lines.append("")
    return lines


def drive_row(entry: dict) -> str:
    values = " | ".join(f"{1e6 * value:.1f}" for value in entry["drive"])
    return f"{1e6 * entry['peak']:.3f} uA | {1e3 * entry['drive_fundamental']:.2f} | {values}"


def own_row(entry: dict) -> str:
    values = " | ".join(f"{20 * math.log10(value):.1f}" if value > 0 else "none" for value in entry["own"])
    return f"{entry['own_thd_db']:.2f} dB | {values}"


def figure_sections(data: dict, corners) -> list[str]:
    lines = [
        "## Gate drive", "",
        "The drive v(gn) - vgn0, which equals A (v(in) - vref), along the 1 kHz sine of the peak current. The "
        "fundamental is in mV and harmonics 2 to 9 in uV, as amplitudes.", "",
    ]
    lines += harmonic_tables(data, corners, ("peak", "fundamental"), drive_row)
    lines += [
        "## Own distortion", "",
        "Harmonics 2 to 9 of the output current less the current that reaches the in pin, over the output's "
        "fundamental, in dB, and their power sum as own THD. conveyors.json also holds each harmonic's phase.", "",
    ]
    lines += harmonic_tables(data, corners, ("own THD",), own_row)
    lines += [
        "## Half-cycle gains", "",
        f"Least-squares slope with offset of the output current against the input current over {FIT_POINTS} "
        f"currents from 0 to each peak, read from a ramp of {1e3 * RAMP_TIME:g} ms after {1e3 * RAMP_SETTLE:g} ms "
        "at minus the peak. D is the positive half's gain less the negative half's.", "",
        "| cell | corner | treatment | gain, positive half | gain, negative half | D |", "|---|---|---|---|---|---|",
    ]
    for key, cell in data["cells"].items():
        for corner in corners:
            for treatment in TREATMENTS:
                entry = cell["corners"][corner.name][treatment]
                difference = entry["gain_positive"] - entry["gain_negative"]
                lines.append(f"| {key} | {corner.name} | {treatment} | {entry['gain_positive']:.6f} | "
                             f"{entry['gain_negative']:.6f} | {100 * difference:+.4f} % |")
    lines.append("")
    return lines


def comparison_section(corners, data: dict, comparison: dict, recorded: dict) -> list[str]:
    def figure(values: dict, corner: str) -> str:
        return f"{values[corner]:.1f} dB" if corner in values else "none recorded"

    lines = [
        "## Comparison with mirror_ab", "",
        f"cascoded_input run once more at each corner with a sine of {1e6 * COMPARISON_PEAK:g} uA peak, as "
        "signoff's mirror_ab bench drives mirror_class_ab, beside that bench's straight branch. doc/characterisation.md "
        "gives the bench's thd_db of the output current, from `signoff sim signoff/primitives.toml mirror_ab "
        "--corner NAME` on the extracted cell. studies/mirror_ab/results.md gives the own THD of the straight "
        f"branch, from `{generator(MIRROR_STUDY)}` on that study's own netlist of the cell, whose switches are "
        "10/0.5 against the drawn 5/0.5. Neither records ss_hot_low_res, which signoff/primitives.toml has no "
        "corner for.", "",
        "| corner | own THD, this bench | output THD, this bench | thd_db, straight (doc/characterisation.md) | "
        "own THD, straight (studies/mirror_ab) | time |", "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        result = comparison[corner.name]
        lines.append(f"| {corner.name} | {result['own_thd_db']:.1f} dB | {result['output_thd_db']:.1f} dB | "
                     f"{figure(recorded['characterisation'], corner.name)} | "
                     f"{figure(recorded['mirror_study'], corner.name)} | {result['elapsed']:.0f} s |")
    lines += [
        "", "## Comparison with studies/conveyor", "",
        "The own THD of each cascoded conveyor at the corner's simulated peak here, with ideal drive, beside its "
        f"own THD in the signal path of studies/conveyor/results.md (`{generator(CONVEYOR_STUDY)}`), where "
        "behavioural OTAs of the same gain drive both conveyors and R1 sets the input current.", "",
        "| corner | cascoded_input | input conveyor, studies/conveyor | cascoded_output | "
        "output conveyor, studies/conveyor |", "|---|---|---|---|---|",
    ]
    for corner in corners:
        here = {key: data["cells"][key]["corners"][corner.name]["simulated"]["own_thd_db"]
                for key in ("cascoded_input", "cascoded_output")}
        lines.append(f"| {corner.name} | {here['cascoded_input']:.1f} dB | "
                     f"{figure(recorded['conveyor_input'], corner.name)} | {here['cascoded_output']:.1f} dB | "
                     f"{figure(recorded['conveyor_output'], corner.name)} |")
    lines.append("")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    started = time.monotonic()
    try:
        # Check every cell and read the corners and peaks
        setups = {cell.key: prepare(cell) for cell in CELLS}
        check_bench_replicas(setups["cascoded_input"])
        for setup in setups.values():
            for difference in setup.differences:
                print(f"note: {setup.cell.key} runs the drawn cell, {difference}", flush=True)
        corners = conveyor.signoff_corners()
        if tuple(corner.name for corner in corners) != CORNERS:
            raise StudyError(f"signoff/multiplier.toml has the corners {', '.join(c.name for c in corners)}, "
                             f"not {', '.join(CORNERS)}")
        recorded = recorded_figures()
        try:
            budget = Budget(load(), chosen())
            peaks = {(corner.name, treatment): budget.corner(corner.name, treatment).peak
                     for corner in corners for treatment in TREATMENTS}
            supplies = {corner.name: budget.corner(corner.name).vdd for corner in corners}
        except (DataError, ValueError, KeyError) as error:
            raise StudyError(f"the budget gives no peak current: {error}") from None
        for corner in corners:
            if not math.isclose(supplies[corner.name], corner.vdd, rel_tol=1e-9):
                raise StudyError(f"the budget's {corner.name} has vdd = {supplies[corner.name]:g} V, "
                                 f"signoff's {corner.vdd:g} V")

        # Queue one sine and one ramp a cell, corner and distinct peak, and the comparison sines
        jobs = {}
        for key, setup in setups.items():
            for corner in corners:
                for peak in sorted({peaks[(corner.name, treatment)] for treatment in TREATMENTS}):
                    label = f"{key} at {corner.name}, {peak_label(peak)}"
                    jobs[("sine", key, corner.name, peak_label(peak))] = (
                        sine_job, (setup, corner, peak, f"sine.sp, {label}"))
                    jobs[("ramp", key, corner.name, peak_label(peak))] = (
                        ramp_job, (setup, corner, peak, f"ramp.sp, {label}"))
        for corner in corners:
            jobs[("sine", "cascoded_input", corner.name, peak_label(COMPARISON_PEAK))] = (
                sine_job, (setups["cascoded_input"], corner, COMPARISON_PEAK,
                           f"sine.sp, cascoded_input at {corner.name}, {peak_label(COMPARISON_PEAK)}"))
        print(f"{len(jobs)} ngspice runs over {len(setups)} cells and {len(corners)} corners, "
              f"{conveyor.WORKERS} at once", flush=True)
        results = conveyor.run_all(jobs, describe=describe)

        # Write the data file and read it back as the budget will
        data = rounded(data_table(setups, corners, peaks, results))
        CONVEYORS.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        try:
            load_conveyors(CONVEYORS)
        except DataError as error:
            raise StudyError(f"the data file just written does not load: {error}") from None
        print(f"wrote {CONVEYORS.relative_to(ROOT)}", flush=True)

        comparison = {corner.name: results[("sine", "cascoded_input", corner.name, peak_label(COMPARISON_PEAK))]
                      for corner in corners}
        lines = [
            f"Generated by `{COMMAND}`. Do not edit it by hand.", "",
            "# Conveyors with ideal drive: simulated figures", "",
            "Every figure was printed by ngspice on the SKY130 combined models of PDK_ROOT, with signoff's ngspice "
            "settings (one thread, ngbehavior=hsa) and `.option seed=1`, or computed from its output with numpy. "
            "The corners are those of signoff/multiplier.toml. hingecells/analysis/conveyors.json holds the same "
            "figures to six digits.", "",
        ]
        lines += sizes_section(setups)
        lines += peaks_section(corners, peaks)
        lines += figure_sections(data, corners)
        lines += comparison_section(corners, data, comparison, recorded)
    except StudyError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1

    elapsed = (time.monotonic() - started) / 60
    runs = sum(result["elapsed"] for result in results.values()) / 60
    lines += [f"The run took {elapsed:.1f} minutes, {runs:.1f} minutes of ngspice in {len(results)} runs.", ""]
    RESULTS.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {RESULTS.relative_to(ROOT)} in {elapsed:.1f} min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
