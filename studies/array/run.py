"""Weight errors of the extracted unit array at every code and corner, for the multiplier budget."""

from __future__ import annotations

import csv
import io
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUTPUT = ROOT / "hingecells" / "analysis" / "array.json"
RESULTS = HERE / "results.md"
COMMAND = ".venv/bin/python studies/array/run.py"
CONFIG = "signoff/primitives.toml"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
BENCH = "array"
ROW = "array_weight_error"
FIGURE = "weight_error_lsb"
RECORD = "array_error.txt"
CODES = 31
DIGITS = 6
MINUTES = 10


class StudyError(Exception):
    pass


def rounded(value: float) -> float:
    return float(f"{value:.{DIGITS}g}")


# Corners of the locked specification

def corners(path: Path = LIMITS) -> list[dict]:
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} is garbled: {error}") from None
    if not entries:
        raise StudyError(f"{path} names no corner")
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise StudyError(f"a corner of {path} has no {', '.join(missing)}")
    return entries


# Running the bench

def simulate(corner: str) -> tuple[Path, str]:
    """Run the array bench at one corner on the extracted cell; return its run folder and signoff's output."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner]
    print(f"running {' '.join(command)}", flush=True)
    started = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{' '.join(command)} ran longer than {MINUTES} minutes") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise StudyError(f"{' '.join(command)} ended with code {done.returncode}\n{output[-2000:]}")
    found = re.search(r"runs in (\S+)", output)
    if not found:
        raise StudyError(f"{' '.join(command)} named no run folder\n{output[-2000:]}")
    if "Extracted netlists" not in output:
        raise StudyError(f"{' '.join(command)} did not run on the extracted netlists\n{output[-2000:]}")
    print(f"  {corner} took {time.monotonic() - started:.1f} s", flush=True)
    return ROOT / found[1], output


def read_record(text: str, where: str) -> list[float]:
    """The error of each code from 1 to 31 in the bench's wrdata record, after checking its decoded bits."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["v-sweep", "v(code)", "bits", "error"]:
        raise StudyError(f"{where} does not start with the columns v-sweep, v(code), bits and error")
    rows = lines[1:]
    if len(rows) != CODES:
        raise StudyError(f"{where} holds {len(rows)} codes, not {CODES}")
    errors = []
    for code, row in enumerate(rows, start=1):
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise StudyError(f"{where}: code {code} is not a row of numbers") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise StudyError(f"{where}: code {code} is not a row of four finite numbers")
        if abs(values[1] - code) > 1e-6:
            raise StudyError(f"{where}: row {code} holds code {values[1]:g}")
        if abs(values[2] - code) > 1e-6:
            raise StudyError(f"{where}: code {code} turned on the bits of {values[2]:g}")
        errors.append(values[3])
    return errors


def read_figure(text: str, corner: str, where: str) -> float:
    """The row's figure at one corner from signoff's values.csv."""
    found = [row for row in csv.DictReader(io.StringIO(text)) if row.get("row") == ROW and row.get("where") == corner]
    if len(found) != 1:
        raise StudyError(f"{where} holds {len(found)} values of {ROW} at {corner}")
    try:
        value = float(found[0]["value"])
    except (TypeError, ValueError):
        raise StudyError(f"{where}: {ROW} at {corner} is {found[0]['value']!r}, not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: {ROW} at {corner} is {value}")
    return value


def measure(corner: dict) -> dict:
    folder, _ = simulate(corner["name"])
    record = folder / BENCH / corner["name"] / RECORD
    values = folder / "values.csv"
    for path in (record, values):
        if not path.is_file():
            raise StudyError(f"the run at {corner['name']} left no {path.relative_to(ROOT)}")
    errors = read_record(record.read_text(), str(record.relative_to(ROOT)))
    figure = read_figure(values.read_text(), corner["name"], str(values.relative_to(ROOT)))
    worst = max(abs(value) for value in errors)
    if not math.isclose(figure, worst, rel_tol=1e-6, abs_tol=1e-12):
        raise StudyError(f"{corner['name']}: signoff's {figure:g} LSB is not the record's worst {worst:g} LSB")
    code = 1 + max(range(CODES), key=lambda index: abs(errors[index]))
    print(f"  {corner['name']}: {FIGURE} = {figure:.4g} LSB at code {code}", flush=True)
    return {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "res": corner.get("res", "typical"), FIGURE: rounded(figure), "worst_code": code,
            "error_lsb": [rounded(value) for value in errors]}


# Records

def record_table(results: dict) -> dict:
    return {"generated": f"Generated by `{COMMAND}`. Do not edit it by hand.",
            "bench": "benches/array.sp",
            "command": f"signoff sim {CONFIG} {BENCH} --corner CORNER",
            "netlist": "unit_array as Magic extracts it with wire resistance (parasitics = \"rc\")",
            "figure": f"{BENCH}.{FIGURE}, the worst |31 I(s2) / I(s1) - code| over the codes 1 to {CODES}",
            "corners": results}


def results_text(table: dict) -> str:
    corners_table = table["corners"]
    names = list(corners_table)
    lines = [table["generated"], "", "# Unit array: weight error at every code", "",
             f"Every figure below comes from `{table['command']}` on {table['netlist']}. The bench holds s1 and s2 "
             "at vlo = 0.3 V and d at 0.35 V, with gon and the bits of each code on at vdd. The error of a code is "
             "31 I(s2) / I(s1) minus the code, in units of one unit's conductance (LSB).", "",
             "| corner | conditions | weight_error_lsb | worst code | error at code 31 |", "|---|---|---|---|---|"]
    for name in names:
        entry = corners_table[name]
        passives = "" if entry["res"] == "typical" else f", {entry['res']} resistors"
        lines.append(f"| {name} | {entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C{passives} | "
                     f"{entry[FIGURE]:.4g} | {entry['worst_code']} | {entry['error_lsb'][-1]:.4g} |")
    lines += ["", "## Error at each code", "", "| code | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    for code in range(1, CODES + 1):
        lines.append(f"| {code} | " + " | ".join(f"{corners_table[name]['error_lsb'][code - 1]:.4g}"
                                                 for name in names) + " |")
    return "\n".join(lines) + "\n"


def main() -> int:
    try:
        results = {corner["name"]: measure(corner) for corner in corners()}
    except StudyError as error:
        print(f"studies/array/run.py: {error}", file=sys.stderr)
        return 1
    table = record_table(results)
    OUTPUT.write_text(json.dumps(table, indent=1) + "\n")
    RESULTS.write_text(results_text(table))
    print(f"wrote {OUTPUT.relative_to(ROOT)} and {RESULTS.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
