"""Landing points of OTA B and OTA C on the unit array's buses: the slope error of each, on the extracted cell."""

from __future__ import annotations

import itertools
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
GDS = ROOT / "build" / "gds" / "unit_array.gds"
BENCH = ROOT / "benches" / "array.sp"
ARRAY = ROOT / "hingecells" / "analysis" / "array.json"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
RESULTS = HERE / "sense.md"
COMMAND = ".venv/bin/python studies/array/sense.py"
CELL = "unit_array"
PORTS = ("d", "s1", "s2", "gon", "g0", "g1", "g2", "g3", "g4", "b")
BUSES = ("d", "s1", "s2")
PLACES = ("west", "middle", "east")
KEYS = ("d", "s1_feed", "s1_sense", "s2_feed", "s2_sense")
METAL2 = (69, 20)
PIN = 16
LABEL_LAYERS = ((69, 5), (68, 5))
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
COMBINED = "sky130A/libs.tech/combined/sky130.lib.spice"
PROBLEMS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|singular matrix|"
                      r"no convergence|unknown subckt|could not find|no such vector|can't find model")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
CODES = 31
VLO = 0.3
VDS = 0.05
GAIN = 1e5
# A worst case runs again at a tenth of the gain, and every code must agree this closely, in LSB
AGREEMENT = 1e-4
WORKERS = 2
MINUTES = 10
# The end labels sit this far inside each end of a bus, in um
INSET = 0.02
# The slope budget's share for the layout's series resistance (architecture, Budgets table)
SHARE = 0.001


class StudyError(Exception):
    pass


# Layout with a label at each end of the current buses

def flatten(source: Path, target: Path) -> dict[str, tuple[float, float, float]]:
    """Write the cell flat with its own labels only; return each bus's west end, east end and height in um."""
    if not source.is_file():
        raise StudyError(f"{source} is missing; run make")
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(CELL)
    if top is None:
        raise StudyError(f"{source} holds no cell {CELL}")
    labels = []
    for layer in LABEL_LAYERS:
        index = layout.layer(*layer)
        labels += [(index, shape.text.dup()) for shape in top.shapes(index).each() if shape.is_text()]
    names = sorted(text.string for _, text in labels)
    if names != sorted(PORTS):
        raise StudyError(f"{source} labels {', '.join(names)}, not the ports {', '.join(PORTS)}")
    top.flatten(-1, True)

    # Drop the units' labels, and the pin shapes, which Magic reads apart from their metal
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == PIN:
            top.shapes(index).clear()
            continue
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)
    for index, text in labels:
        top.shapes(index).insert(text)

    # Find the met2 bus under each current label
    metal = db.Region(top.shapes(layout.layer(*METAL2))).merged()
    ends = {}
    for _, text in labels:
        if text.string not in BUSES:
            continue
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        found = [polygon.bbox() for polygon in metal.interacting(db.Region(point)).each()]
        if len(found) != 1 or found[0].width() < 50 * found[0].height():
            raise StudyError(f"the label {text.string} does not sit on one long met2 bus")
        box = found[0]
        scale = layout.dbu
        ends[text.string] = (box.left * scale, box.right * scale, text.y * scale)
        if abs(text.x - box.center().x) > box.width() / 50:
            raise StudyError(f"the label {text.string} is not at the middle of its bus")
    layout.write(str(target))
    return ends


def extraction_script(gds: Path, ends: dict) -> str:
    """Magic's extraction with wire resistance, as for the pex check, and a plain label at each bus end.

    The end labels are added after port makeall, so that they name nodes of their nets and are not
    ports. Two ports on one net stop extresist.
    """
    marks = []
    for bus, (left, right, height) in ends.items():
        for place, x in (("west", left + INSET), ("east", right - INSET)):
            marks.append(f"set x [expr {{round({x} / $unit)}}]\nset y [expr {{round({height} / $unit)}}]\n"
                         f"box [expr {{$x - 2}}] [expr {{$y - 2}}] [expr {{$x + 2}}] [expr {{$y + 2}}]\n"
                         f"label {bus}_{place} c met2")
    return "\n".join([
        "crashbackups stop",
        "if {[catch {",
        "drc off",
        f'gds read "{gds}"',
        f'load "{CELL}"',
        "select top cell",
        "expand",
        "set unit [cif scale out]",
        "extract do local",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "extresist simplify off",
        "port makeall",
        "snap internal",
        *marks,
        "extract all",
        "extresist threshold 0",
        "extresist tolerance 1e-6",
        "extresist all",
        "ext2spice extresist on",
        f"ext2spice -o {CELL}.spice",
        '} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }',
        "quit -noprompt", ""])


def extract(folder: Path) -> tuple[str, dict]:
    """Extract the flat cell with its end labels; return the netlist of its landing nodes and their places."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StudyError("PDK_ROOT is not set")
    ends = flatten(GDS, folder / "flat.gds")
    (folder / "extract.tcl").write_text(extraction_script(folder / "flat.gds", ends))
    print("extracting unit_array with wire resistance and end labels", flush=True)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk) / MAGICRC), "extract.tcl"],
                              cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise StudyError("magic is not on PATH") from None
    log = done.stdout + done.stderr
    if done.returncode != 0 or "SCRIPT FINISHED" not in log or "Error:" in log:
        raise StudyError(f"magic failed\n{log[-2000:]}")
    return netlist(folder), ends


@dataclass(frozen=True)
class Node:
    name: str
    x: float
    y: float


def node_name(name: str) -> str:
    return name.replace(".", "_")


def netlist(folder: Path) -> str:
    """The extracted cell as a subcircuit whose ports are the landing nodes of each bus and the other ports.

    ext2spice writes a net's end labels under the net's own name and so shorts them to the middle,
    so the resistors are taken from extresist's own file, where every node keeps its name.
    """
    resistances = folder / f"{CELL}.res.ext"
    spice = folder / f"{CELL}.spice"
    for path in (resistances, spice):
        if not path.is_file():
            raise StudyError(f"magic wrote no {path.name}")
    nodes, resistors = {}, []
    for line in resistances.read_text().splitlines():
        words = line.split()
        if words[:1] == ["rnode"]:
            nodes[words[1].strip('"')] = Node(words[1].strip('"'), float(words[4]), float(words[5]))
        elif words[:1] == ["resist"]:
            resistors.append((words[1].strip('"'), words[2].strip('"'), float(words[3])))
    wanted = [f"{bus}_{place}" for bus in BUSES for place in ("west", "east")] + list(BUSES)
    missing = [name for name in wanted if name not in nodes]
    if missing:
        raise StudyError(f"extresist made no node for {', '.join(missing)}")
    devices = [line for line in spice.read_text().splitlines() if line.startswith("X")]
    if len(devices) != 99:
        raise StudyError(f"the extracted cell holds {len(devices)} devices, not 99")
    ports = [node_name(landing(bus, place)) for bus in BUSES for place in PLACES] + list(PORTS[3:])
    lines = [f"* {CELL} extracted by magic with a plain label at each end of d, s1 and s2",
             f".subckt {CELL}_landings {' '.join(ports)}"]
    for device in devices:
        words = device.split()
        lines.append(" ".join([words[0]] + [node_name(word) for word in words[1:5]] + words[5:]))
    for index, (first, second, value) in enumerate(resistors):
        lines.append(f"R{index} {node_name(first)} {node_name(second)} {value:g}")
    lines.append(f".ends {CELL}_landings")
    print(f"  {len(devices)} devices and {len(resistors)} wire resistors", flush=True)
    return "\n".join(lines) + "\n"


def landing(bus: str, place: str) -> str:
    return bus if place == "middle" else f"{bus}_{place}"


# Decks

def corners() -> list[dict]:
    entries = tomllib.loads(LIMITS.read_text()).get("corner", [])
    if not entries:
        raise StudyError(f"{LIMITS} names no corner")
    return entries


def library(process: str) -> list[str]:
    """The process section of the combined library with whole include paths, as signoff's header holds it."""
    path = Path(os.environ["PDK_ROOT"]) / COMBINED
    found = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise StudyError(f"section {process} is missing from {path}")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include "):
            lines.append(f".include {path.parent / line.split()[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def header(corner: dict, cell: str) -> str:
    return "\n".join([*library(corner["process"]), ".option seed=1", f".temp {corner['temp']:g}",
                      f".param vdd={corner['vdd']:g}", cell])


def bits() -> list[str]:
    """The code sweep of benches/array.sp: bit k of the code on at vdd."""
    lines = ["Vcode code 0 1"]
    for bit in range(5):
        lines.append(f"Bbit{bit} g{bit} 0 V = {{vdd}} * (floor((v(code) + 0.5) / {2 ** bit}) - "
                     f"2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
    return lines


def bench_deck(corner: dict, cell: str) -> str:
    """benches/array.sp itself, with unit_array's ports on the middle of each bus as the pin labels put them."""
    title, _, body = BENCH.read_text().partition("\n")
    wrapper = [f".subckt {CELL} {' '.join(PORTS)}",
               "Xlandings " + " ".join(node_name(landing(bus, place)) for bus in BUSES for place in PLACES)
               + f" {' '.join(PORTS[3:])} {CELL}_landings", f".ends {CELL}"]
    return "\n".join([title, header(corner, cell), *wrapper, body])


def landing_deck(corner: dict, cell: str, case: dict[str, str], gain: float = GAIN) -> str:
    """OTA B holds d, the input conveyor feeds s1 and OTA C feeds s2, each at its landing point.

    An ideal amplifier sets the current at s1's feed so that s1's sense point sits at vlo, with d held
    vds above it, and another sets the current at s2's feed so that s2's sense point follows s1's.
    Each amplifier's output rests on vlo, so that its gain of 1e5 leaves under 1e-8 V at its inputs. A gain
    of 1e7 left ngspice's branch currents within its tolerance of 1e-3 and gave false errors of 1 LSB.
    """
    nets = {f"{bus}_{place}": f"{bus}_{place}" for bus in BUSES for place in PLACES}
    instance = "Xdut " + " ".join(nets.values()) + f" gon {' '.join(f'g{bit}' for bit in range(5))} b {CELL}_landings"
    return "\n".join([
        f"* landing points {case}",
        header(corner, cell),
        instance,
        f"Vdrive d_{case['d']} 0 {VLO + VDS:g}",
        f"Vreference reference 0 {VLO:g}",
        f"Einput s1_{case['s1_feed']} rest1 reference s1_{case['s1_sense']} {gain:g}",
        f"Vrest1 rest1 0 {VLO:g}",
        f"Eoutput s2_{case['s2_feed']} rest2 s1_{case['s1_sense']} s2_{case['s2_sense']} {gain:g}",
        f"Vrest2 rest2 0 {VLO:g}",
        "Von gon 0 {vdd}",
        "Vbody b 0 0",
        *bits(),
        ".control",
        "dc vcode 1 31 1",
        "let error = 31 * i(eoutput) / i(einput) - v(code)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata landing.txt v(code) error",
        ".endc",
        ".end", ""])


def run(deck: str, label: str, record: str) -> list[float]:
    """Run a deck in a folder of its own and return the error column of the record it writes."""
    with tempfile.TemporaryDirectory(prefix="landing_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=MINUTES * 60, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
        except FileNotFoundError:
            raise StudyError("ngspice is not on PATH") from None
        log = done.stdout + done.stderr
        if done.returncode != 0 or PROBLEMS.search(log):
            raise StudyError(f"{label}: ngspice failed\n{log[-2000:]}")
        path = folder / record
        if not path.is_file():
            raise StudyError(f"{label}: ngspice wrote no {record}\n{log[-2000:]}")
        rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    if len(rows) != CODES or any(abs(float(row[1]) - code) > 1e-6 for code, row in enumerate(rows, start=1)):
        raise StudyError(f"{label}: {record} does not hold the codes 1 to {CODES}")
    errors = [float(row[-1]) for row in rows]
    if not all(math.isfinite(value) for value in errors):
        raise StudyError(f"{label}: an error is not finite")
    return errors


# Figures of one case

def slope(errors: list[float]) -> float:
    """The slope error at w = 1, code 31, where M2 matches M1."""
    return errors[-1] / CODES


def worst_gain(errors: list[float]) -> float:
    """The largest relative weight error |error / code| over the codes."""
    return max(abs(value) / code for code, value in enumerate(errors, start=1))


def worst_lsb(errors: list[float]) -> float:
    return max(abs(value) for value in errors)


def cases() -> list[dict[str, str]]:
    return [dict(zip(KEYS, places)) for places in itertools.product(PLACES, repeat=len(KEYS))]


def describe(case: dict[str, str]) -> str:
    return (f"d {case['d']}; s1 fed {case['s1_feed']}, sensed {case['s1_sense']}; "
            f"s2 fed {case['s2_feed']}, sensed {case['s2_sense']}")


def study(corner: dict, cell: str) -> dict:
    """The bench against signoff's figures, then every combination of landing points, at one corner."""
    name = corner["name"]
    started = time.monotonic()
    bench = run(bench_deck(corner, cell), f"array bench at {name}", "array_error.txt")
    print(f"{name}: the array bench on this netlist reads {worst_lsb(bench):.5g} LSB", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {tuple(case.values()): pool.submit(run, landing_deck(corner, cell, case),
                                                     f"{describe(case)} at {name}", "landing.txt")
                   for case in cases()}
        results = {key: future.result() for key, future in futures.items()}
    print(f"{name}: {len(results)} combinations of landing points in {time.monotonic() - started:.0f} s", flush=True)

    # Refuse a false solution, then run the worst case again at a tenth of the gain
    for key, errors in results.items():
        if worst_lsb(errors) > 0.5:
            raise StudyError(f"{describe(dict(zip(KEYS, key)))} at {name} reads {worst_lsb(errors):.3g} LSB, "
                             "a false solution")
    worst = max(results, key=lambda key: abs(slope(results[key])))
    check = run(landing_deck(corner, cell, dict(zip(KEYS, worst)), GAIN / 10), f"gain check at {name}", "landing.txt")
    difference = max(abs(first - second) for first, second in zip(check, results[worst]))
    if difference > AGREEMENT:
        raise StudyError(f"{describe(dict(zip(KEYS, worst)))} at {name} moves by {difference:.3g} LSB at a tenth "
                         "of the gain")
    return {"bench": bench, "cases": results, "gain_check": difference}


# Report

def signed(value: float) -> str:
    return f"{value:+.2e}".replace("e-0", "e-").replace("e+0", "e+")


def report(figures: dict, ends: dict, signoff: dict) -> str:
    names = list(figures)
    keys = KEYS
    lines = [f"Generated by `{COMMAND}`. Do not edit it by hand.", "",
             "# Unit array: where OTA B and OTA C land on the buses", "",
             "The d, s1 and s2 buses of unit_array are met2, 1 um wide and pinned at their full length, so a router "
             "may join OTA B, the input conveyor and OTA C anywhere along them. This study extracts the cell with "
             "wire resistance under the commands that `signoff extract` runs, with a plain label at each end of each bus, and holds the "
             "extracted array between ideal amplifiers landed at the west end, the middle (where the pin labels "
             "sit) or the east end of each bus.", "",
             "| bus | west end (um) | east end (um) | height (um) |", "|---|---|---|---|"]
    for bus, (left, right, height) in ends.items():
        lines.append(f"| {bus} | {left + INSET:.2f} | {right - INSET:.2f} | {height:.2f} |")
    lines += ["", "OTA B holds d at vlo + 50 mV at its landing point. The input conveyor feeds s1 at one point and "
              "OTA C senses s1 at another, and an ideal amplifier sets the fed current so that the sense point "
              "sits at vlo = 0.3 V. OTA C's output pair feeds s2 at one point, and an ideal amplifier sets that "
              "current so that s2's sense point follows s1's. The error of a code is 31 I(s2) / I(s1) minus the "
              "code, in LSB, and the slope error at w = 1 is the error at code 31 over 31.", "",
              "## The bench on this netlist", "",
              "With every landing point at the middle of its bus, the deck is benches/array.sp itself. It reads the "
              "same figure as signoff on its own extraction, which shows that the two netlists agree.", "",
              "| corner | this netlist (LSB) | array.json from signoff (LSB) |", "|---|---|---|"]
    for name in names:
        lines.append(f"| {name} | {worst_lsb(figures[name]['bench']):.5g} | "
                     f"{signoff.get(name, math.nan):.5g} |")
    lines += ["", "## Every landing point at the middle", "",
              "This is where the bench holds the array and where the pin labels sit. The relative weight error of "
              "a code is its error over the code.", "",
              "| corner | slope error at w = 1 | worst relative weight error | its code | worst weight error (LSB) |",
              "|---|---|---|---|---|"]
    for name in names:
        errors = figures[name]["cases"][("middle",) * 5]
        code = 1 + max(range(CODES), key=lambda index: abs(errors[index]) / (index + 1))
        lines.append(f"| {name} | {signed(slope(errors))} | {worst_gain(errors):.2e} | {code} | "
                     f"{worst_lsb(errors):.3g} |")
    lines += ["", "## The worst combination", "",
              f"Each corner runs all {len(cases())} combinations of three places for the five landing points. The "
              f"share of the slope budget for the layout's series resistance is {SHARE:g}. The worst case runs "
              f"again with amplifiers of a tenth of the gain, and the last column gives the largest change of any "
              f"code.", "",
              "| corner | worst slope error at w = 1 | its landing points | worst weight error of any case (LSB) | "
              "change at a tenth of the gain (LSB) |", "|---|---|---|---|---|"]
    for name in names:
        results = figures[name]["cases"]
        worst = max(results, key=lambda key: abs(slope(results[key])))
        lines.append(f"| {name} | {signed(slope(results[worst]))} | {describe(dict(zip(keys, worst)))} | "
                     f"{max(worst_lsb(value) for value in results.values()):.3g} | "
                     f"{figures[name]['gain_check']:.1e} |")

    # Show each landing point moved alone from the middle
    lines += ["", "## One landing point moved from the middle", "",
              "Each row moves one landing point to an end and keeps the others at the middle. The figure is the "
              "slope error at w = 1.", "", "| landing point | place | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for index, key in enumerate(keys):
        for place in ("west", "east"):
            case = ["middle"] * 5
            case[index] = place
            lines.append(f"| {key.replace('_', ' ')} | {place} | "
                         + " | ".join(signed(slope(figures[name]['cases'][tuple(case)])) for name in names) + " |")

    # Show the sense and the feed of each bus together
    lines += ["", "## Sense and feed of s1 and s2 at the same place", "",
              "Each row lands the feed and the sense of s1 at one place and those of s2 at another, with d at the "
              "middle. The figure is the slope error at w = 1.", "",
              "| s1 | s2 | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for first in PLACES:
        for second in PLACES:
            key = ("middle", first, first, second, second)
            lines.append(f"| {first} | {second} | "
                         + " | ".join(signed(slope(figures[name]['cases'][key])) for name in names) + " |")
    return "\n".join(lines) + "\n"


def signoff_figures() -> dict:
    import json
    if not ARRAY.is_file():
        raise StudyError(f"{ARRAY} is missing; run .venv/bin/python studies/array/run.py")
    table = json.loads(ARRAY.read_text())
    return {name: entry["weight_error_lsb"] for name, entry in table["corners"].items()}


def main() -> int:
    try:
        signoff = signoff_figures()
        with tempfile.TemporaryDirectory(prefix="sense_") as folder:
            cell, ends = extract(Path(folder))
        figures = {}
        for corner in corners():
            figures[corner["name"]] = study(corner, cell)
            bench = worst_lsb(figures[corner["name"]]["bench"])
            if not math.isclose(bench, signoff[corner["name"]], rel_tol=0.01):
                raise StudyError(f"{corner['name']}: the bench reads {bench:.5g} LSB on this netlist against "
                                 f"{signoff[corner['name']]:.5g} LSB from signoff, so the netlists differ")
    except StudyError as error:
        print(f"studies/array/sense.py: {error}", file=sys.stderr)
        return 1
    RESULTS.write_text(report(figures, ends, signoff))
    print(f"wrote {RESULTS.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
