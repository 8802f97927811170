"""Transistor-level check of the multiplier's chosen conveyor path at w = 1."""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from hingecells.blocks.sizing import Conveyor, Device, Multiplier, chosen  # noqa: E402
from hingecells.measure.thd import coherent_record, thd_db  # noqa: E402

COMMAND = ".venv/bin/python studies/conveyor/run.py"
RESULTS = HERE / "results.md"
CONVEYOR = ROOT / "views/spice/mirror_class_ab.spice"
DIVIDER = ROOT / "views/spice/unit_array.spice"
BENCH = ROOT / "benches/mirror_ab.sp"
CONFIGURATION = ROOT / "signoff/multiplier.toml"

TOPOLOGY = "class_ab_cascoded"
STRAIGHT = "mirror_straight"
OUTPUT_SUFFIX = "_output"
SEED = 1
SAMPLES = 40
WORKERS = 3
MINUTES = 20
GAIN = 1e4
CLOOP_PER_GAIN = 0.5e-12
SWING = 0.3
FREQUENCY = 1e3
POINTS_PER_PERIOD = 1024
SWEEP_POINTS = 41
SWING_POINTS = 21
RAMP_SETTLE = 1e-3
RAMP_TIME = 20e-3
RAMP_POINTS = 201
HARMONICS = range(2, 10)

# Device groups of mirror_class_ab and what the straight-only variant keeps of them
DRAWN_PORTS = ("in", "gn", "gp", "out", "sel", "cn", "cp", "vdd", "vss")
STRAIGHT_PORTS = tuple(port for port in DRAWN_PORTS if port != "sel")
STRAIGHT_GROUPS = ("MN1", "MN3", "MN4", "MN5", "MNC1", "MNC3", "MNC4", "MNC5",
                   "MP1", "MP3", "MP4", "MP5", "MPC1", "MPC3", "MPC4", "MPC5")
INVERTING_GROUPS = ("MN2", "MNC2", "MP2", "MPC2")
SWITCH_GROUPS = ("MNI", "MPI", "MNS", "MPS", "MNV", "MPV")
DROPPED_NODES = {"out", "oinv", "sel", "selb", "n2", "p2"}
DEVICE_PREFIXES = {"copy_n": "MN", "copy_p": "MP", "cascode_n": "MNC", "cascode_p": "MPC"}

# Budget tolerances
RATIO_RANGE = (0.6, 1.6)
VD_TOLERANCE = 0.02
PEAK_TOLERANCE = 0.02
LOWEST_VD = 0.05

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|unknown subckt|could not find|too (few|many) parameters|"
                    r"singular matrix|no convergence|no such vector|out of interval")
VALUE = re.compile(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$")

# Columns of transfer.txt after the scale columns are dropped
TRANSFER_COLUMNS = ("vin", "in1", "out1", "port2", "out2", "vout", "d", "x", "y", "gn1", "gp1", "gn2", "gp2", "vpeak")
SINE_COLUMNS = ("vout", "vin", "in1", "out1", "port2", "out2", "vpeak")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"

    def describe(self) -> str:
        passives = ""
        if self.res != "typical" or self.cap != "typical":
            passives = f", {self.res} resistors, {self.cap} capacitors"
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C{passives}"


CROSSING = Corner("ss_cold", "ss", 1.62, -40, "low", "low")


def signoff_corners() -> tuple[Corner, ...]:
    """The corners of signoff/multiplier.toml, its included limits first."""
    configuration = tomllib.loads(CONFIGURATION.read_text())
    tables = []
    if "include" in configuration:
        tables += tomllib.loads((ROOT / configuration["include"]).read_text()).get("corner", [])
    tables += configuration.get("corner", [])
    corners = tuple(Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]),
                           table.get("res", "typical"), table.get("cap", "typical")) for table in tables)
    if not corners:
        raise StudyError(f"{CONFIGURATION.relative_to(ROOT)} names no corners")
    return corners


# Sizes: the drawn cells against the chosen sizing

def unit_devices(text: str) -> dict[str, Device]:
    """The one-device subcircuits of a netlist: name to (kind, w, l)."""
    found = re.findall(r"(?m)^\.subckt (\S+) d g s b\nXM1 d g s b sky130_fd_pr__(\w+) w=(\S+) l=(\S+)\n\.ends", text)
    return {name: Device(kind, float(width), float(length), 1) for name, kind, width, length in found}


def subcircuit_body(text: str, name: str) -> list[list[str]]:
    found = re.search(rf"(?ms)^\.subckt {name} .*?$(.*?)^\.ends {name}", text)
    if not found:
        raise StudyError(f"no subcircuit {name} in the drawn netlist")
    return [line.split() for line in found[1].splitlines() if line.startswith("X")]


def drawn_groups(text: str, name: str) -> dict[str, list[Device]]:
    """The unit devices of each group of a drawn cell: MN1_1 ... MN1_16 make MN1."""
    units = unit_devices(text)
    groups: dict[str, list[Device]] = {}
    for words in subcircuit_body(text, name):
        if words[-1] not in units:
            raise StudyError(f"{name}: instance {words[0]} uses {words[-1]}, which is no one-device unit")
        groups.setdefault(re.sub(r"_\d+$", "", words[0][1:]), []).append(units[words[-1]])
    return groups


def drawn_device(groups: dict[str, list[Device]], group: str, cell: str = "mirror_class_ab") -> Device:
    """One group as units of a single unit device."""
    members = groups.get(group)
    if not members:
        raise StudyError(f"{cell} has no device group {group}")
    if len(set(members)) != 1:
        raise StudyError(f"{cell} mixes unit sizes in {group}")
    return Device(members[0].kind, members[0].w, members[0].l, len(members))


def straight_variant(text: str, cell: str = "mirror_class_ab", name: str = STRAIGHT) -> str:
    """mirror_straight: the drawn mirror_class_ab without its inverting copy and switches, ostr renamed out.

    The dummies stay, so the variant carries the parasitic load of the drawn cell. cell and name
    derive the same variant, under another name, from another cell of mirror_class_ab's topology.
    """
    found = re.search(rf"(?ms)^\.subckt {cell} (.*?)$(.*?)^\.ends {cell}\b", text)
    if not found:
        raise StudyError(f"no subcircuit {cell} in the drawn netlist")
    if found[1].split() != list(DRAWN_PORTS):
        raise StudyError(f"{cell} has the ports {found[1].strip()}, not {' '.join(DRAWN_PORTS)}, "
                         f"so {name} cannot be derived from it")

    # Sort each instance into the straight path, the dropped devices or the dummies
    counts: dict[str, int] = {}
    kept = []
    for line in found[2].splitlines():
        words = line.split()
        if not words:
            continue
        if not words[0].startswith("X") or len(words) != 6:
            raise StudyError(f"{cell} holds '{line.strip()}', which is no four-terminal unit instance, "
                             f"so {name} cannot be derived from it")
        group = re.sub(r"_\d+$", "", words[0][1:])
        nodes = words[1:5]
        counts[group] = counts.get(group, 0) + 1
        if group in INVERTING_GROUPS + SWITCH_GROUPS:
            continue
        dummy = len(set(nodes)) == 1 and nodes[0] in ("vdd", "vss")
        if group not in STRAIGHT_GROUPS and not dummy:
            raise StudyError(f"{cell} draws {words[0]} in group {group}, which is neither a straight-path "
                             f"device nor a dummy, so {name} cannot be derived from it")
        dropped = sorted(set(nodes) & DROPPED_NODES)
        if dropped:
            raise StudyError(f"{cell} ties the kept device {words[0]} to {', '.join(dropped)}, "
                             f"so {name} cannot be derived from it")
        kept.append((group, [words[0], *("out" if node == "ostr" else node for node in nodes), words[5]]))

    # Check that every expected group is drawn and the straight copies end on ostr
    missing = [group for group in STRAIGHT_GROUPS + INVERTING_GROUPS + SWITCH_GROUPS if group not in counts]
    if missing:
        raise StudyError(f"{cell} draws no {', '.join(missing)}, so {name} cannot be derived from it")
    drains = {words[1] for group, words in kept if group in ("MNC5", "MPC5")}
    if drains != {"out"}:
        raise StudyError(f"{cell}'s straight copies MNC5 and MPC5 drain into {', '.join(sorted(drains))}, "
                         f"not ostr, so {name} cannot be derived from it")
    return "\n".join([f"* {name}: {cell} without the inverting copy, the sel inverter and the switches, "
                      "derived by studies/conveyor/run.py",
                      f".subckt {name} {' '.join(STRAIGHT_PORTS)}",
                      *(" ".join(words) for _, words in kept),
                      f".ends {name}"]) + "\n"


def check_conveyor(conveyor: Conveyor, role: str, drawn: dict[str, list[Device]],
                   cell: str = "mirror_class_ab") -> None:
    """Stop unless the conveyor is the cascoded topology with the sizes of the simulated cell."""
    if conveyor.topology != TOPOLOGY:
        raise StudyError(f"the chosen {role} conveyor is {conveyor.topology}, not {TOPOLOGY}, so {cell} "
                         f"is not its circuit; this check simulates only the drawn cascoded conveyor")
    for field, prefix in DEVICE_PREFIXES.items():
        wanted = getattr(conveyor, field)
        groups = sorted(group for group in drawn if re.fullmatch(rf"{prefix}\d+", group))
        if not groups:
            raise StudyError(f"{cell} has no {prefix} device groups")
        for group in groups:
            device = drawn_device(drawn, group, cell)
            if (device.kind, device.w, device.l, device.units) != (wanted.kind, wanted.w, wanted.l, wanted.units):
                raise StudyError(f"the chosen {role} conveyor has {field} = {wanted.describe()}, but {cell} "
                                 f"draws {group} as {device.describe()}; the check would simulate the wrong circuit")


def check_variant(conveyor: Conveyor, role: str, switched: bool, current: float, source: str) -> None:
    """Stop unless the conveyor has the switches and the rest current that the deck gives it."""
    if conveyor.switched != switched:
        chosen_kind = "switched" if conveyor.switched else "straight-only"
        simulated = "switched" if switched else "straight-only"
        raise StudyError(f"the chosen {role} conveyor is {chosen_kind}, but the deck simulates it {simulated}")
    if not math.isclose(conveyor.rest_current, current, rel_tol=1e-6):
        raise StudyError(f"the chosen {role} conveyor rests at {1e6 * conveyor.rest_current:g} uA a device, but "
                         f"{source} sets {1e6 * current:g} uA")


def check_divider(sizes: Multiplier, text: str) -> None:
    """Stop unless unit_array draws M1 with the chosen unit and number of units, and M2 at code 011111 equal to it."""
    units = unit_devices(text)
    m1, m2 = [], []
    for words in subcircuit_body(text, "unit_array"):
        terminal = words[3]
        if words[1:4] == ["d", "gon", "s1"]:
            m1.append(units[words[-1]])
        elif terminal == "s2" and words[1] == "d":
            m2.append(units[words[-1]])
    unit = sizes.unit
    for name, members in (("M1", m1), ("M2", m2)):
        wrong = [member for member in members if (member.kind, member.w, member.l) != (unit.kind, unit.w, unit.l)]
        if wrong:
            raise StudyError(f"unit_array draws {name} units as {wrong[0].describe()}, the sizing's unit is {unit.describe()}")
    if len(m1) != sizes.m1_units:
        raise StudyError(f"unit_array draws M1 with {len(m1)} units, the chosen sizing has {sizes.m1_units}")
    if len(m2) != len(m1):
        raise StudyError(f"unit_array draws M2 with {len(m2)} units at code 011111 against {len(m1)} in M1")


def check_sizes() -> tuple[Multiplier, dict[str, list[Device]], dict[str, list[Device]]]:
    sizes = chosen()
    conveyor_text = CONVEYOR.read_text()
    drawn = drawn_groups(conveyor_text, "mirror_class_ab")
    straight = drawn_groups(conveyor_text + "\n" + straight_variant(conveyor_text), STRAIGHT)
    if sizes.ota_c_reference not in ("s1", "vlo"):
        raise StudyError(f"OTA C's reference {sizes.ota_c_reference!r} is neither s1 nor vlo")

    # Compare each conveyor with its cell and with the replica currents of the path deck
    deck = path_text(sizes, "")
    check_conveyor(sizes.input_conveyor, "input", drawn)
    check_variant(sizes.input_conveyor, "input", True, replica_current(deck, "Ign", "path.cir"), "path.cir's Ign")
    check_conveyor(sizes.output_conveyor, "output", straight, STRAIGHT)
    output_source = f"Ign{OUTPUT_SUFFIX}"
    check_variant(sizes.output_conveyor, "output", False, replica_current(deck, output_source, "path.cir"),
                  f"path.cir's {output_source}")
    check_divider(sizes, DIVIDER.read_text())
    return sizes, drawn, straight


# Kit models and the deck header that signoff writes

def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise StudyError("the combined SKY130 library is not under PDK_ROOT")
    return library


def model_lines(corner: Corner, mismatch: bool) -> str:
    """The cards of one section of the combined library with whole paths, passives swapped to the corner's."""
    library = kit_library()
    section = corner.process + ("_mm" if mismatch else "")
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise StudyError(f"section {section} is missing from the combined library")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include"):
            lines.append(f".include {library.parent / line.split()[1].strip(chr(34))}")
        elif line.startswith(".lib"):
            raise StudyError(f"section {section} calls another section, which this driver does not expand")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)

    # Swap the passive corner, which the kit only pairs with typical transistors
    if corner.res != "typical" or corner.cap != "typical":
        for typical, chosen_name in (("parameters_res_nom", f"parameters_res_{corner.res}"),
                                     ("parameters_cap_nom", f"parameters_cap_{corner.cap}"),
                                     ("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")):
            if typical not in text:
                raise StudyError(f"section {section} names no {typical} to replace")
            text = text.replace(typical, chosen_name)
    return text


def assemble(deck: str, corner: Corner, seed: int, mismatch: bool) -> str:
    """The deck as signoff runs it: title, models, seed, temperature, vdd, cells, then the deck's body."""
    title, _, body = deck.partition("\n")
    return "\n".join([title, model_lines(corner, mismatch), f".option seed={seed}", f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}", ".include cells.spice", body])


# Pieces of the bench that the path reuses

def bench_section(label: str) -> str:
    lines = BENCH.read_text().splitlines()
    for start, line in enumerate(lines):
        if line.startswith(f"* {label}"):
            end = start
            while end < len(lines) and lines[end].strip():
                end += 1
            return "\n".join(lines[start:end])
    raise StudyError(f"mirror_ab.sp has no section '{label}'")


def replica_current(text: str, name: str, source: str) -> float:
    """The current of the replica source name, written as Ign vdd rn 0.5u."""
    found = re.findall(rf"(?m)^{name} vdd \S+ (\S+)u$", text)
    if len(found) != 1:
        raise StudyError(f"{source} sets no single replica current {name}")
    return float(found[0]) * 1e-6


def rest_current() -> float:
    return replica_current(BENCH.read_text(), "Ign", "mirror_ab.sp")


def output_references(current: float) -> str:
    """The bench's vgn0 and vgp0 replicas, renamed for OTA C and set to the output conveyor's rest current."""
    lines = bench_section("Set vgn0").splitlines()
    renamed = [f"* Set OTA C's vgn0 and vgp0 with replicas of the output conveyor's Mn1 and Mp1 at "
               f"{1e6 * current:.6g} uA"]
    sources = 0
    for line in lines[1:]:
        words = line.split()
        if words[0][0] not in "IX":
            raise StudyError(f"mirror_ab.sp's replica section holds '{line.strip()}', which this driver does not copy")
        words = [words[0] + OUTPUT_SUFFIX, *(word + OUTPUT_SUFFIX if word in ("rn", "rp") else word
                                             for word in words[1:])]
        if words[0] in (f"Ign{OUTPUT_SUFFIX}", f"Igp{OUTPUT_SUFFIX}"):
            if not words[-1].endswith("u"):
                raise StudyError(f"mirror_ab.sp sets {words[0]} as {words[-1]}, not in uA")
            words[-1] = f"{1e6 * current:.6g}u"
            sources += 1
        renamed.append(" ".join(words))
    if sources != 2:
        raise StudyError("mirror_ab.sp's replica section holds not exactly the two sources Ign and Igp")
    return "\n".join(renamed)


def gate_drive(tag: str, node: str, reference: str, clamp: float | None, suffix: str = "") -> str:
    """The gate sources of one behavioural OTA: gn = vgn0 + A e and gp = vgp0 + A e, e = v(node) - v(reference)."""
    if clamp is None:
        return "\n".join(f"E{gate}{tag} {gate}{tag} r{gate[1]}{suffix} {node} {reference} {GAIN:g}"
                         for gate in ("gn", "gp"))
    lines = []
    for gate in ("gn", "gp"):
        level = f"v(r{gate[1]}{suffix}) + {GAIN:g} * (v({node}) - v({reference}))"
        lines.append(f"B{gate}{tag} {gate}{tag} 0 V = min(max({level}, {clamp:g}), v(vdd) - {clamp:g})")
    return "\n".join(lines)


def path_text(sizes: Multiplier, wave: str, clamp: float | None = None) -> str:
    reference = sizes.ota_c_reference
    tokens = {
        "VLO": f"{sizes.vlo:g}", "RESISTOR": f"sky130_fd_pr__{sizes.resistor_model}",
        "LENGTH": f"{sizes.resistor_length:g}", "SWING": f"{SWING:g}", "WAVE": wave, "GAIN": f"{GAIN:g}",
        "CLOOP": f"{GAIN * CLOOP_PER_GAIN:g}", "REFERENCE": reference,
        "BIAS": bench_section("Bias cn") + "\n\n" + bench_section("Bias cp"),
        "REFERENCES": bench_section("Set vgn0"),
        "OUTPUT_REFERENCES": output_references(sizes.output_conveyor.rest_current),
        "OTA_A": gate_drive("1", "x", "vcm", clamp),
        "OTA_C": gate_drive("2", "s2", reference, clamp, OUTPUT_SUFFIX),
    }
    return fill((HERE / "path.cir").read_text(), tokens, "path.cir")


def cells_text() -> str:
    """The cells of every deck: the drawn conveyor, its straight-only variant and the divider."""
    conveyor = CONVEYOR.read_text()
    return "\n".join([conveyor, straight_variant(conveyor), DIVIDER.read_text()])


def fill(text: str, tokens: dict[str, str], label: str) -> str:
    for key, value in tokens.items():
        text = text.replace(f"%{key}%", value)
    left = re.findall(r"%[A-Z_0-9]+%", text)
    if left:
        raise StudyError(f"{label}: no value for {', '.join(sorted(set(left)))}")
    return text


# Running ngspice

def run_deck(name: str, corner: Corner, tokens: dict[str, str], label: str, outputs: tuple[str, ...] = (),
             seed: int = SEED, mismatch: bool = False, decks: Path = HERE,
             cells: str | None = None) -> tuple[dict[str, float], dict[str, str], float]:
    """Run deck name of the folder decks with the given cells, this study's cells unless given."""
    text = fill((decks / name).read_text(), tokens, label)
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="conveyor_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "cells.spice").write_text(cells_text() if cells is None else cells)
        (folder / "run.sp").write_text(assemble(text, corner, seed, mismatch))
        environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                  text=True, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{label}: ngspice ran longer than {MINUTES} minutes") from None
        log = done.stdout + done.stderr
        files = {}
        for output in outputs:
            path = folder / output
            if not path.is_file():
                raise StudyError(f"{label}: ngspice wrote no {output}\n{log[-2000:]}")
            files[output] = path.read_text()
    if done.returncode != 0:
        raise StudyError(f"{label}: ngspice ended with code {done.returncode}\n{log[-2000:]}")
    problems = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if problems:
        raise StudyError(f"{label}: ngspice reported\n  " + "\n  ".join(problems[:10]))
    figures = {}
    for key, value in VALUE.findall(log):
        try:
            figures[key] = float(value)
        except ValueError:
            raise StudyError(f"{label}: {key} = {value} is not a number") from None
    return figures, files, time.monotonic() - started


def columns(text: str, names: tuple[str, ...], label: str) -> dict[str, np.ndarray]:
    """The vectors of a wrdata file by name, with the first scale column as time or sweep."""
    data = np.loadtxt(text.splitlines(), ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise StudyError(f"{label}: {data.shape[1]} columns, not {2 * len(names)}")
    table = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    if not all(np.all(np.isfinite(vector)) for vector in table.values()):
        raise StudyError(f"{label}: the record holds values that are not finite")
    return table


# Figures

def half_gains(source: np.ndarray, copy: np.ndarray) -> tuple[float, float]:
    """Least-squares slopes of copy against source over the positive and the negative half of source."""
    slopes = []
    for half in (source > 0, source < 0):
        if np.count_nonzero(half) < 3:
            raise StudyError("a half of the sweep holds fewer than 3 points")
        slopes.append(float(np.polyfit(source[half], copy[half], 1)[0]))
    return slopes[0], slopes[1]


def gain_difference(source: np.ndarray, copy: np.ndarray) -> float:
    positive, negative = half_gains(source, copy)
    return positive - negative


def static_thd(level: np.ndarray, response: np.ndarray, centre: float, amplitude: float) -> float:
    """THD of a transfer sampled along one period of a sine, by linear interpolation on the sweep grid."""
    order = np.argsort(level)
    level, response = level[order], response[order]
    tolerance = 1e-6 * amplitude
    if level[0] > centre - amplitude + tolerance or level[-1] < centre + amplitude - tolerance:
        raise StudyError(f"the transfer covers {level[0]:.6g} V to {level[-1]:.6g} V, not the sine's "
                         f"{centre - amplitude:.6g} V to {centre + amplitude:.6g} V")
    steps = np.arange(POINTS_PER_PERIOD)
    samples = np.interp(centre + amplitude * np.sin(2 * np.pi * steps / POINTS_PER_PERIOD), level, response)
    return thd_db(steps / (POINTS_PER_PERIOD * FREQUENCY), samples, FREQUENCY)


def own_thd(time_axis: np.ndarray, copy: np.ndarray, source: np.ndarray) -> float:
    """Harmonics 2 to 9 of copy - source over the fundamental of copy: the distortion a conveyor adds itself."""
    values, periods = coherent_record(time_axis, copy, FREQUENCY)
    error, _ = coherent_record(time_axis, copy - source, FREQUENCY)
    spectrum = np.abs(np.fft.rfft(values - values.mean()))
    error_spectrum = np.abs(np.fft.rfft(error - error.mean()))
    harmonics = error_spectrum[[periods * order for order in HARMONICS]]
    return 20 * math.log10(math.sqrt(float(np.sum(harmonics ** 2))) / spectrum[periods])


def transfer_figures(table: dict[str, np.ndarray], vdd: float) -> dict:
    """D of each conveyor and of the path, static THD and extremes, from a transfer over the peak.

    Every current is taken in the direction it has on the positive half, where i enters x: conveyor 1 takes it
    at in and sources it into s1, M2 draws it from s2, which conveyor 2 supplies, and conveyor 2 sinks it from y.
    """
    centre = vdd / 2
    input_in, input_out = table["in1"], table["out1"]
    output_in, output_out = -table["port2"], table["out2"]
    level, vout = table["vin"] - centre, table["vout"] - centre
    figures = {
        "d_input": gain_difference(input_in, input_out),
        "d_output": gain_difference(output_in, output_out),
        "d_path": gain_difference(level, vout),
        "gains_input": half_gains(input_in, input_out),
        "gains_output": half_gains(output_in, output_out),
        "gains_path": half_gains(level, vout),
        "static_thd": static_thd(table["vin"], table["vout"], centre, SWING * vdd),
        "peak": float(np.mean(-table["vpeak"])),
        "reach": (float(input_in.max()), float(input_in.min())),
        "lowest_vd": float(table["d"].min()),
        "highest_vd": float(table["d"].max()),
        "x_range": (float(table["x"].min() - centre), float(table["x"].max() - centre)),
    }
    return figures


def gate_extremes(table: dict[str, np.ndarray]) -> dict[str, tuple[float, float]]:
    return {gate: (float(table[gate].min()), float(table[gate].max())) for gate in ("gn1", "gp1", "gn2", "gp2")}


# Jobs

def sweep_tokens(sizes: Multiplier, corner: Corner, clamp: float | None = None) -> dict[str, str]:
    low, high = corner.vdd / 2 - SWING * corner.vdd, corner.vdd / 2 + SWING * corner.vdd
    step = (high - low) / ((SWEEP_POINTS if clamp is None else SWING_POINTS) - 1)
    return {"PATH": path_text(sizes, "", clamp), "LOW": f"{low:.10g}", "HIGH": f"{high:.10g}", "STEP": f"{step:.10g}"}


def ramp_tokens(sizes: Multiplier, corner: Corner) -> dict[str, str]:
    low, high = corner.vdd / 2 - SWING * corner.vdd, corner.vdd / 2 + SWING * corner.vdd
    stop = RAMP_SETTLE + RAMP_TIME
    wave = f"pwl(0 {low:.10g} {RAMP_SETTLE:g} {low:.10g} {stop:g} {high:.10g})"
    step = RAMP_TIME / (RAMP_POINTS - 1)
    return {"PATH": path_text(sizes, wave), "STEP": f"{step:.10g}", "STOP": f"{stop:g}", "START": f"{RAMP_SETTLE:g}"}


def sine_tokens(sizes: Multiplier, corner: Corner) -> dict[str, str]:
    wave = f"sin({{vdd/2}} {{{SWING:g}*vdd}} {FREQUENCY:g})"
    step = 1 / (FREQUENCY * POINTS_PER_PERIOD)
    return {"PATH": path_text(sizes, wave), "STEP": f"{step:.10g}", "STOP": f"{3 / FREQUENCY:g}",
            "START": f"{1 / FREQUENCY:g}"}


def transfer_job(sizes: Multiplier, corner: Corner, label: str, deck: str = "transfer.sp", seed: int = SEED,
                 mismatch: bool = False, clamp: float | None = None) -> dict:
    tokens = sweep_tokens(sizes, corner, clamp) if deck == "transfer.sp" else ramp_tokens(sizes, corner)
    _, files, elapsed = run_deck(deck, corner, tokens, label, ("transfer.txt",), seed, mismatch)
    table = columns(files["transfer.txt"], TRANSFER_COLUMNS, label)
    result = transfer_figures(table, corner.vdd)
    result.update({"gates": gate_extremes(table), "table": table, "elapsed": elapsed})
    return result


def sine_job(sizes: Multiplier, corner: Corner, label: str, seed: int = SEED, mismatch: bool = False) -> dict:
    _, files, elapsed = run_deck("sine.sp", corner, sine_tokens(sizes, corner), label, ("sine.txt",), seed, mismatch)
    table = columns(files["sine.txt"], SINE_COLUMNS, label)
    moment = table["scale"]
    input_in, input_out = table["in1"], table["out1"]
    output_in, output_out = -table["port2"], table["out2"]
    centre = corner.vdd / 2
    values, periods = coherent_record(moment, table["vout"] - centre, FREQUENCY)
    drive, _ = coherent_record(moment, table["vin"] - centre, FREQUENCY)
    gain = abs(np.fft.rfft(values)[periods]) / abs(np.fft.rfft(drive)[periods])
    return {"thd": thd_db(moment, table["vout"], FREQUENCY), "thd_input": thd_db(moment, input_in, FREQUENCY),
            "own_input": own_thd(moment, input_out, input_in), "own_output": own_thd(moment, output_out, output_in),
            "gain": float(gain), "periods": periods, "elapsed": elapsed}


def divider_job(sizes: Multiplier, corner: Corner, label: str) -> dict:
    tokens = {"VLO": f"{sizes.vlo:g}", "RESISTOR": f"sky130_fd_pr__{sizes.resistor_model}",
              "LENGTH": f"{sizes.resistor_length:g}", "SWING": f"{SWING:g}"}
    figures, _, elapsed = run_deck("divider.sp", corner, tokens, label)
    names = ("peak", "m1_at_zero", "m2_at_zero", "lowest_vd", "m1_at_end", "m2_at_end")
    missing = [name for name in names if name not in figures]
    if missing:
        raise StudyError(f"{label}: ngspice printed no {', '.join(missing)}")
    return {**{name: figures[name] for name in names}, "elapsed": elapsed}


def run_all(jobs: dict[tuple, tuple], follow=None, describe=None, workers: int = WORKERS) -> dict[tuple, dict]:
    """Run (function, arguments) jobs, workers ngspice runs at once, and report each as it ends.

    follow, when given, is called with the results after each job and returns further jobs to queue.
    describe, when given, replaces summary in the line printed for each result.
    """
    results = {}
    with ThreadPoolExecutor(workers) as pool:
        pending = {pool.submit(function, *arguments): key for key, (function, arguments) in jobs.items()}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                key = pending.pop(future)
                try:
                    results[key] = future.result()
                except StudyError:
                    for other in pending:
                        other.cancel()
                    raise
                print(f"  {' '.join(str(part) for part in key)}: {(describe or summary)(results[key])}", flush=True)
            if follow:
                try:
                    queued = follow(results)
                except StudyError:
                    for other in pending:
                        other.cancel()
                    raise
                for key, (function, arguments) in queued.items():
                    pending[pool.submit(function, *arguments)] = key
    return results


def summarise(results: dict[tuple, dict], count: int) -> dict:
    """Mean, sigma and worst D over the samples, the sample of worst static THD, and a check that the seeds draw."""
    samples = {seed: results[("ramp", "tt_mm", seed)] for seed in range(1, count + 1)}
    figures = {"samples": samples}
    names = ("d_path", "d_input", "d_output")
    figures["mean"] = {name: float(np.mean([samples[seed][name] for seed in samples])) for name in names}
    figures["sigma"] = {name: float(np.std([samples[seed][name] for seed in samples], ddof=1)) for name in names}
    figures["worst"] = {name: max((samples[seed][name] for seed in samples), key=abs) for name in names}
    first, second = samples[1]["table"]["out2"], samples[2]["table"]["out2"]
    figures["seed_difference"] = float(np.max(np.abs(first - second)))
    figures["nominal_difference"] = float(np.max(np.abs(first - results[("ramp", "tt")]["table"]["out2"])))
    if figures["seed_difference"] < 1e-12 or figures["nominal_difference"] < 1e-12:
        raise StudyError("seeds 1 and 2, or seed 1 and the nominal deck, give the same transfer, "
                         "so the mismatch section draws no samples")
    figures["worst_sample"] = max(samples, key=lambda seed: samples[seed]["static_thd"])
    return figures


def summary(result: dict) -> str:
    parts = []
    if "d_path" in result:
        parts.append(f"D {100 * result['d_input']:+.4f} % / {100 * result['d_output']:+.4f} % / "
                     f"{100 * result['d_path']:+.4f} %, static THD {result['static_thd']:.1f} dB")
    if "own_input" in result:
        parts.append(f"THD {result['thd']:.2f} dB")
    if "lowest_vd" in result and "m1_at_zero" in result:
        parts.append(f"lowest v(d) {result['lowest_vd']:.3f} V")
    return ", ".join(parts) + f" ({result['elapsed']:.0f} s)"


# Budget comparison

def budget_figures(corners: tuple[Corner, ...]) -> tuple[dict[str, dict] | None, str]:
    """check_figures of the budget at each corner, or None and the reason it could not be had."""
    try:
        from hingecells.analysis import check_figures
    except Exception as error:  # the budget is written alongside this study
        return None, f"hingecells.analysis.check_figures cannot be imported ({type(error).__name__}: {error})"
    # Give the budget this study's behavioural OTA A and OTA C, so that its THD is taken with the same loops
    amplifier = {"gain": GAIN, "capacitance": GAIN * CLOOP_PER_GAIN}
    figures = {}
    for corner in corners:
        try:
            figures[corner.name] = dict(check_figures(corner.name, amplifier=amplifier))
        except Exception as error:
            return None, f"check_figures({corner.name!r}) failed ({type(error).__name__}: {error})"
    return figures, ""


def ratio_verdict(simulated: float, budget, signed: bool) -> tuple[str, bool]:
    if not isinstance(budget, (int, float)) or not math.isfinite(budget):
        return "miss: the budget gives no figure", False
    if budget == 0:
        return ("agrees" if simulated == 0 else "miss: the budget gives 0"), simulated == 0
    ratio = simulated / budget
    if signed and ratio < 0:
        return f"miss: sign differs (ratio {ratio:.2f})", False
    if RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        return f"agrees (ratio {ratio:.2f})", True
    return f"miss: ratio {ratio:.2f}", False


def thd_verdict(simulated: float, budget) -> tuple[str, bool]:
    if not isinstance(budget, (int, float)) or not math.isfinite(budget):
        return "miss: the budget gives no figure", False
    ratio = 10 ** ((simulated - budget) / 20)
    if RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        return f"agrees (amplitude ratio {ratio:.2f})", True
    return f"miss: amplitude ratio {ratio:.2f}", False


def difference_verdict(simulated: float, budget, tolerance: float, unit: str, scale: float) -> tuple[str, bool]:
    if not isinstance(budget, (int, float)) or not math.isfinite(budget):
        return "miss: the budget gives no figure", False
    difference = simulated - budget
    text = f"{scale * difference:+.1f} {unit}"
    return (f"agrees ({text})", True) if abs(difference) <= tolerance else (f"miss: {text}", False)


def comparison_rows(corners: tuple[Corner, ...], main: dict, mismatch: dict, divider: dict,
                    budget: dict[str, dict]) -> tuple[list[str], list[str]]:
    rows, misses = [], []

    def add(corner: str, figure: str, simulated: str, budget_text: str, verdict: tuple[str, bool]) -> None:
        rows.append(f"| {corner} | {figure} | {simulated} | {budget_text} | {verdict[0]} |")
        if not verdict[1]:
            misses.append(f"{figure} at {corner}: simulated {simulated}, budget {budget_text}, {verdict[0]}")

    def number(value, scale: float, digits: int, unit: str, signed: bool = False) -> str:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            return "none"
        return f"{scale * value:{'+' if signed else ''}.{digits}f} {unit}"

    for corner in corners:
        given = budget[corner.name]
        transfer = main[("transfer", corner.name)]
        sine = main[("sine", corner.name)]
        for key, label in (("d_input", "D, input conveyor"), ("d_output", "D, output conveyor")):
            add(corner.name, label, number(transfer[key], 100, 4, "%", True), number(given.get(key), 100, 4, "%", True),
                ratio_verdict(transfer[key], given.get(key), True))
        add(corner.name, "THD at 1 kHz", number(sine["thd"], 1, 1, "dB"), number(given.get("thd_db"), 1, 1, "dB"),
            thd_verdict(sine["thd"], given.get("thd_db")))
        peak = given.get("peak")
        verdict = ("miss: the budget gives no figure", False)
        if isinstance(peak, (int, float)) and math.isfinite(peak) and peak:
            ratio = transfer["peak"] / peak
            agrees = abs(ratio - 1) <= PEAK_TOLERANCE
            verdict = (f"agrees (ratio {ratio:.4f})" if agrees else f"miss: ratio {ratio:.4f}", agrees)
        add(corner.name, "peak current", number(transfer["peak"], 1e6, 2, "uA"), number(peak, 1e6, 2, "uA"), verdict)

    typical = budget["tt"]
    count = len(mismatch["samples"])
    sigma = mismatch["sigma"]["d_path"]
    add("tt", f"sigma of D, path, {count} samples", number(sigma, 100, 4, "%"),
        number(typical.get("sigma_d"), 100, 4, "%"), ratio_verdict(sigma, typical.get("sigma_d"), False))
    add("tt", f"THD at 1 kHz, worst of {count}", number(mismatch["worst_sine"]["thd"], 1, 1, "dB"),
        number(typical.get("thd_mismatch_db"), 1, 1, "dB"),
        thd_verdict(mismatch["worst_sine"]["thd"], typical.get("thd_mismatch_db")))
    low = budget["ss_hot_low_res"]
    add("ss_hot_low_res", "lowest v(d), held terminals", number(divider["lowest_vd"], 1e3, 1, "mV"),
        number(low.get("lowest_vd"), 1e3, 1, "mV"),
        difference_verdict(divider["lowest_vd"], low.get("lowest_vd"), VD_TOLERANCE, "mV", 1e3))
    return rows, misses


# Report

def percent(value: float, signed: bool = True) -> str:
    return f"{100 * value:{'+' if signed else ''}.4f} %"


def circuit_section(sizes: Multiplier, drawn: dict[str, list[Device]], straight: dict[str, list[Device]],
                    corners: tuple[Corner, ...], main: dict) -> list[str]:
    conveyor = sizes.input_conveyor
    output = sizes.output_conveyor
    kept = sum(len(members) for members in straight.values())
    drawn_count = sum(len(members) for members in drawn.values())
    rows = [
        "## Circuit", "",
        f"Sizes from `hingecells.blocks.sizing.chosen()` ({sizes.name}): R1, R2 and the load are "
        f"sky130_fd_pr__{sizes.resistor_model} of l = {sizes.resistor_length:g} um with the body at 0 V, vlo = "
        f"{sizes.vlo:g} V, M1 of {sizes.m1_units} units of {sizes.unit.describe()}, and OTA C referenced to "
        f"{sizes.ota_c_reference}. Both conveyors are {conveyor.topology} with "
        f"{drawn_device(drawn, 'MN1').describe()} and {drawn_device(drawn, 'MP1').describe()} under cascodes of "
        f"{drawn_device(drawn, 'MNC1').describe()} and {drawn_device(drawn, 'MPC1').describe()}.", "",
        f"The input conveyor is the drawn mirror_class_ab with sel at 0 V. The replicas of mirror_ab.sp rest each "
        f"of its pair devices at {1e6 * rest_current():.2f} uA, and the sizing's input rest current is "
        f"{1e6 * conveyor.rest_current:.2f} uA. The output conveyor is {STRAIGHT}, which the driver derives from "
        f"mirror_class_ab by dropping the inverting copy, the sel inverter and both switches, so it keeps "
        f"{kept} of the {drawn_count} unit instances, every dummy among them. Its own replicas rest each of its "
        f"pair devices at the sizing's output rest current, {1e6 * output.rest_current:.2f} uA. Both conveyors "
        "share the cascode bias cn and cp.", "",
        "| corner | conditions | peak current 0.3 vdd / R1 | R1 at that voltage |", "|---|---|---|---|",
    ]
    for corner in corners:
        peak = main[("transfer", corner.name)]["peak"]
        rows.append(f"| {corner.name} | {corner.describe()} | {1e6 * peak:.2f} uA | "
                    f"{1e-3 * SWING * corner.vdd / peak:.2f} kOhm |")
    rows.append("")
    return rows


def difference_section(corners: tuple[Corner, ...], main: dict) -> list[str]:
    rows = [
        "## Half-cycle gain difference", "",
        f"DC sweep of vin over vcm +- 0.3 vdd in {SWEEP_POINTS} points. Each gain is the least-squares slope of a "
        "conveyor's output current against its input current over one half, and D is the gain over the positive "
        "half (current entering x) less the gain over the negative half. The path's D takes vout - vcm against "
        "vin - vcm.", "",
        "| corner | D, input conveyor | D, output conveyor | D, path | gains of the path, + / - | lowest v(d) | "
        "highest v(d) | time |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        result = main[("transfer", corner.name)]
        positive, negative = result["gains_path"]
        rows.append(f"| {corner.name} | {percent(result['d_input'])} | {percent(result['d_output'])} | "
                    f"{percent(result['d_path'])} | {positive:.5f} / {negative:.5f} | {result['lowest_vd']:.3f} V | "
                    f"{result['highest_vd']:.3f} V | {result['elapsed']:.0f} s |")
    rows.append("")
    return rows


def distortion_section(corners: tuple[Corner, ...], main: dict) -> list[str]:
    rows = [
        "## Distortion at w = 1", "",
        f"THD of vout, harmonics 2 to 9, for a {FREQUENCY / 1e3:g} kHz sine of 0.3 vdd peak at vin, two whole "
        f"periods on a grid of {POINTS_PER_PERIOD} points a period after one period of settling, read with "
        "hingecells.measure.thd. The static THD samples the DC transfer along the same sine. A conveyor's own "
        "THD takes the harmonics of its output current less its input current over its output's fundamental, and "
        "the input THD is that of the current that reaches the input conveyor.", "",
        "| corner | THD at 1 kHz | static THD | own THD, input conveyor | own THD, output conveyor | input THD | "
        "gain at 1 kHz | time |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        sine = main[("sine", corner.name)]
        static = main[("transfer", corner.name)]["static_thd"]
        rows.append(f"| {corner.name} | {sine['thd']:.2f} dB | {static:.2f} dB | {sine['own_input']:.2f} dB | "
                    f"{sine['own_output']:.2f} dB | {sine['thd_input']:.2f} dB | {sine['gain']:.5f} | "
                    f"{sine['elapsed']:.0f} s |")
    rows.append("")
    return rows


def mismatch_section(mismatch: dict, nominal_ramp: dict, nominal: dict, samples: int) -> list[str]:
    results = mismatch["samples"]
    rows = [
        "## Mismatch at tt", "",
        f"{samples} decks on section tt_mm, `.option seed=1` to `.option seed={samples}`, one sample a deck. "
        f"Each deck ramps vin from vcm - 0.3 vdd to vcm + 0.3 vdd in {1e3 * RAMP_TIME:g} ms after "
        f"{1e3 * RAMP_SETTLE:g} ms at the low end and keeps {RAMP_POINTS} points of the ramp. D and the static "
        "THD are taken from that transfer as from the DC sweep.", "",
        "| figure | path | input conveyor | output conveyor |", "|---|---|---|---|",
    ]
    for label, key in (("mean of D", "mean"), ("sigma of D", "sigma"), ("worst D", "worst")):
        signed = key != "sigma"
        rows.append(f"| {label} | {percent(mismatch[key]['d_path'], signed)} | "
                    f"{percent(mismatch[key]['d_input'], signed)} | {percent(mismatch[key]['d_output'], signed)} |")
    worst = mismatch["worst_sample"]
    rows += [
        "",
        f"The worst static THD is {results[worst]['static_thd']:.2f} dB, at seed {worst}. The 1 kHz run of that "
        f"sample gives a THD of {mismatch['worst_sine']['thd']:.2f} dB (own THD {mismatch['worst_sine']['own_input']:.2f} dB "
        f"in the input conveyor and {mismatch['worst_sine']['own_output']:.2f} dB in the output conveyor).",
        "",
        f"Seeds 1 and 2 differ by {1e9 * mismatch['seed_difference']:.1f} nA at most in the output conveyor's current, "
        f"and seed 1 differs from the nominal deck by {1e9 * mismatch['nominal_difference']:.1f} nA, so each seed "
        "draws its own sample.",
        "",
        "The ramp stands in for the DC sweep because ngspice's DC sweep of this path falls back to gmin stepping at "
        "every point, on the diode node of whichever mirror carries almost no current, and takes about 7 s a point. "
        "On the nominal tt deck the two methods give:", "",
        "| method | D, path | D, input conveyor | D, output conveyor | static THD |", "|---|---|---|---|---|",
        f"| DC sweep, {SWEEP_POINTS} points | {percent(nominal['d_path'])} | {percent(nominal['d_input'])} | "
        f"{percent(nominal['d_output'])} | {nominal['static_thd']:.2f} dB |",
        f"| ramp, {RAMP_POINTS} points | {percent(nominal_ramp['d_path'])} | {percent(nominal_ramp['d_input'])} | "
        f"{percent(nominal_ramp['d_output'])} | {nominal_ramp['static_thd']:.2f} dB |",
        "",
        "| seed | D, path | D, input conveyor | D, output conveyor | static THD |", "|---|---|---|---|---|",
    ]
    for seed in sorted(results):
        result = results[seed]
        rows.append(f"| {seed} | {percent(result['d_path'])} | {percent(result['d_input'])} | "
                    f"{percent(result['d_output'])} | {result['static_thd']:.2f} dB |")
    rows.append("")
    return rows


def swing_section(result: dict, clamp: float) -> list[str]:
    corner = CROSSING
    peak = result["peak"]
    table = result["table"]
    vdd = corner.vdd
    rows = [
        "## Design review R19: peak current with OTA A's real swing", "",
        f"At {corner.name} ({corner.describe()}) the gate sources of OTA A and OTA C are B sources clamped to "
        f"{clamp:g} V from each rail, because an E source cannot clamp. The DC sweep runs vin over vcm +- 0.3 vdd in "
        f"{SWING_POINTS} points, so the input current reaches the peak of this corner, {1e6 * peak:.2f} uA, unless a "
        "clamp stops it. The copy error is the conveyor's output over its input less 1 at each end of the sweep.", "",
        "| conveyor | largest current, + half | largest current, - half | share of the peak | copy error at + peak | "
        "copy error at - peak | D | gn range | gp range | clamp reached |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, source, copy, tag in (("input", table["in1"], table["out1"], "1"),
                                    ("output", -table["port2"], table["out2"], "2")):
        low_gn, high_gn = result["gates"][f"gn{tag}"]
        low_gp, high_gp = result["gates"][f"gp{tag}"]
        touched = []
        for gate, low, high in ((f"gn{tag}", low_gn, high_gn), (f"gp{tag}", low_gp, high_gp)):
            if low <= clamp + 1e-4:
                touched.append(f"{gate} at {clamp:g} V")
            if high >= vdd - clamp - 1e-4:
                touched.append(f"{gate} at {vdd - clamp:g} V")
        share = min(copy.max(), -copy.min()) / peak
        top, bottom = int(np.argmax(source)), int(np.argmin(source))
        rows.append(f"| {name} | {1e6 * copy.max():+.2f} uA | {1e6 * copy.min():+.2f} uA | {100 * share:.2f} % | "
                    f"{100 * (copy[top] / source[top] - 1):+.3f} % | {100 * (copy[bottom] / source[bottom] - 1):+.3f} % | "
                    f"{percent(result['d_' + name])} | {low_gn:.3f} V to {high_gn:.3f} V | "
                    f"{low_gp:.3f} V to {high_gp:.3f} V | {', '.join(touched) if touched else 'no'} |")
        result[f"share_{name}"] = share
        result[f"touched_{name}"] = touched
    carried = all(not result[f"touched_{name}"] and result[f"share_{name}"] >= 0.99 for name in ("input", "output"))
    verdict = ("Every copy carries the peak of this corner to within 1 %, with every gate inside its clamp."
               if carried else "A copy falls short of the peak of this corner by more than 1 %, or a gate reached "
                               "its clamp.")
    rows += ["", f"{verdict} The path's D here is {percent(result['d_path'])} and its static THD "
                 f"{result['static_thd']:.2f} dB.", ""]
    result["carried"] = carried
    return rows


def divider_section(result: dict, corner: Corner, path: dict) -> list[str]:
    peak = result["peak"]
    return [
        "## Divider with held terminals", "",
        f"At {corner.name} ({corner.describe()}), s1 and s2 held at vlo, gon and g0 to g4 at vdd, b at 0 V. A current "
        f"source draws up to twice the peak out of d, so that M1 and M2 each carry the peak, {1e6 * peak:.2f} uA. "
        "A second array holds d at 0 V for M1's current there.", "",
        "| figure | value |", "|---|---|",
        f"| lowest v(d), M1 and M2 at the peak each | {result['lowest_vd']:.4f} V |",
        f"| M1 and M2 current at that point | {1e6 * result['m1_at_end']:.2f} uA, {1e6 * result['m2_at_end']:.2f} uA |",
        f"| M1 current with d at 0 V | {1e6 * result['m1_at_zero']:.2f} uA |",
        f"| its ratio to the peak | {result['m1_at_zero'] / peak:.3f} |",
        f"| lowest v(d) in the path sweep at this corner | {path['lowest_vd']:.4f} V |",
        "",
        f"The plan needs d above {LOWEST_VD:g} V: "
        f"{'met' if result['lowest_vd'] > LOWEST_VD else 'missed'} with held terminals.",
        "",
    ]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples (default {SAMPLES})")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be at least 2, so that two samples can be compared")

    started = time.monotonic()
    try:
        sizes, drawn, straight = check_sizes()
        corners = signoff_corners()
        names = [corner.name for corner in corners]
        for needed in ("tt", "ss_hot_low_res"):
            if needed not in names:
                raise StudyError(f"{CONFIGURATION.relative_to(ROOT)} has no corner {needed}")
        typical = corners[names.index("tt")]
        low_resistors = corners[names.index("ss_hot_low_res")]
        print(f"sizing {sizes.name}: R1 {sizes.resistor_model} l={sizes.resistor_length:g}, vlo {sizes.vlo:g} V, "
              f"M1 {sizes.m1_units} units, input conveyor mirror_class_ab at "
              f"{1e6 * sizes.input_conveyor.rest_current:g} uA, output conveyor {STRAIGHT} at "
              f"{1e6 * sizes.output_conveyor.rest_current:g} uA", flush=True)
        _, reason = budget_figures(corners)
        if reason:
            print(f"note: {reason}; the comparison is tried again at the end", flush=True)

        print(f"corners {', '.join(names)}, crossing {CROSSING.name}, divider, and {arguments.samples} mismatch "
              f"samples, {WORKERS} ngspice runs at once", flush=True)
        jobs = {("swing", CROSSING.name): (transfer_job, (sizes, CROSSING, f"transfer.sp at {CROSSING.name}, clamped",
                                                          "transfer.sp", SEED, False, sizes.swing_limit))}
        jobs[("ramp", "tt")] = (transfer_job, (sizes, typical, "ramp.sp at tt", "ramp.sp"))
        for seed in range(1, arguments.samples + 1):
            jobs[("ramp", "tt_mm", seed)] = (transfer_job, (sizes, typical, f"ramp.sp at tt_mm, seed {seed}",
                                                             "ramp.sp", seed, True))
        for corner in corners:
            jobs[("transfer", corner.name)] = (transfer_job, (sizes, corner, f"transfer.sp at {corner.name}"))
            jobs[("sine", corner.name)] = (sine_job, (sizes, corner, f"sine.sp at {corner.name}"))
        jobs[("divider", low_resistors.name)] = (divider_job, (sizes, low_resistors, f"divider.sp at {low_resistors.name}"))

        # Queue the worst sample's sine as soon as every sample is in
        mismatch = {}

        def follow(results: dict[tuple, dict]) -> dict[tuple, tuple]:
            if "worst_sample" in mismatch:
                return {}
            if any(("ramp", "tt_mm", seed) not in results for seed in range(1, arguments.samples + 1)):
                return {}
            if ("ramp", "tt") not in results:
                return {}
            mismatch.update(summarise(results, arguments.samples))
            worst = mismatch["worst_sample"]
            print(f"  samples differ by {1e9 * mismatch['seed_difference']:.1f} nA; worst static THD at seed {worst}, "
                  f"its 1 kHz sine queued", flush=True)
            return {("sine", "tt_mm", worst): (sine_job, (sizes, typical, f"sine.sp at tt_mm, seed {worst}", worst, True))}

        main_results = run_all(jobs, follow)
        mismatch["worst_sine"] = main_results[("sine", "tt_mm", mismatch["worst_sample"])]
    except StudyError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1

    budget, reason = budget_figures(corners)
    lines = [
        f"Generated by `{COMMAND}`. Do not edit it by hand.",
        "",
        "# Transistor-level check of the chosen conveyor: simulated figures",
        "",
        "Every figure was printed by ngspice on the SKY130 combined models of PDK_ROOT, with signoff's ngspice "
        f"settings (one thread, ngbehavior=hsa) and `.option seed={SEED}` outside the mismatch samples, or computed "
        "from its output with numpy. The corners are those of signoff/multiplier.toml, and ss_cold is the crossing "
        "ss, -40 C, 1.62 V with low resistors and capacitors.",
        "",
    ]
    lines += circuit_section(sizes, drawn, straight, corners, main_results)
    lines += difference_section(corners, main_results)
    lines += distortion_section(corners, main_results)
    lines += mismatch_section(mismatch, main_results[("ramp", "tt")], main_results[("transfer", "tt")],
                              arguments.samples)
    swing = main_results[("swing", CROSSING.name)]
    lines += swing_section(swing, sizes.swing_limit)
    divider = main_results[("divider", low_resistors.name)]
    lines += divider_section(divider, low_resistors, main_results[("transfer", low_resistors.name)])

    lines += ["## Comparison with the budget", ""]
    misses = []
    if budget is None:
        lines += [f"Not made: {reason}.", ""]
    else:
        rows, misses = comparison_rows(corners, main_results, mismatch, divider, budget)
        lines += [
            "Figures beside `hingecells.analysis.check_figures(corner)`. D and sigma of D agree when their ratio "
            f"lies from {RATIO_RANGE[0]:g} to {RATIO_RANGE[1]:g} with the same sign, a THD when its amplitude ratio "
            f"does, the lowest v(d) within {1e3 * VD_TOLERANCE:g} mV, and the peak current within "
            f"{100 * PEAK_TOLERANCE:g} %.", "",
            "| corner | figure | simulated | budget | verdict |", "|---|---|---|---|---|",
        ] + rows + [""]
    elapsed = (time.monotonic() - started) / 60
    lines += [f"The run took {elapsed:.1f} minutes.", ""]
    RESULTS.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {RESULTS.relative_to(ROOT)} in {elapsed:.1f} min", flush=True)

    if budget is None:
        print(f"FAILED: the comparison with the budget could not be made: {reason}", file=sys.stderr)
        return 1
    if misses:
        print(f"{len(misses)} figures disagree with the budget:", flush=True)
        for miss in misses:
            print(f"  miss: {miss}", flush=True)
    else:
        print("every figure agrees with the budget", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
