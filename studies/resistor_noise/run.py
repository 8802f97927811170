"""Thermal noise of one res_xhigh_po resistor in .noise, alone and with an added source."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from hingecells.analysis.noise import thermal_source

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
DECK = HERE / "noise.sp"
RESULTS = HERE / "results.md"
COMMAND = ".venv/bin/python studies/resistor_noise/run.py"
COMBINED = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESS = "tt"
SEED = 1
TEMP = 27.0
VDD = 1.8
DEVICE = "sky130_fd_pr__res_xhigh_po_5p73"
LENGTH = 67.0
LOW = 10.0
HIGH = 100e3
POINTS = 10
MINUTES = 5
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# R40 holds while the kit resistor alone stays under this share of 4kTRB
ALONE_LIMIT = 0.10
ADDED_TOLERANCE = 0.02
# The added source must leave the DC value alone to this relative step
UNLOADED = 1e-9

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|unknown subckt|could not find|too (few|many) parameters|"
                    r"singular matrix|no convergence|no such vector|can't find model|is not available")
VALUE = re.compile(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$")
FIGURES = ("resistance", "noise_current")


class StudyError(Exception):
    pass


# Kit models and the deck

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set, so the kit's combined library cannot be found")
    return Path(root)


def section(library: Path, name: str) -> list[str]:
    """The cards of one section of a model library, with whole include paths and called sections written out."""
    if not library.is_file():
        raise StudyError(f"the kit's library {library} is missing")
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise StudyError(f"section {name} is missing from {library}")
    lines = []
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def deck_text(noise_source: list[str]) -> str:
    """The deck of one case, with the tt section of the combined library and the given noise source lines."""
    text = DECK.read_text()
    tokens = {"DEVICE": DEVICE, "LENGTH": f"{LENGTH:g}", "POINTS": str(POINTS), "LOW": f"{LOW:g}",
              "HIGH": f"{HIGH:g}", "NOISE_SOURCE": "\n".join(noise_source) or "* none"}
    for key, value in tokens.items():
        text = text.replace(f"%{key}%", value)
    left = re.findall(r"%[A-Z_0-9]+%", text)
    if left:
        raise StudyError(f"{DECK.name}: no value for {', '.join(sorted(set(left)))}")
    title, _, body = text.partition("\n")
    models = "\n".join(section(pdk_root() / COMBINED, PROCESS))
    return "\n".join([title, models, f".option seed={SEED}", f".temp {TEMP:g}", f".param vdd={VDD:g}", body])


# Running ngspice

def read_values(log: str, label: str) -> dict[str, float]:
    """The figures that the deck prints, each once and each a finite number."""
    values = {}
    for name, text in VALUE.findall(log):
        if name in values:
            raise StudyError(f"{label}: ngspice printed {name} twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise StudyError(f"{label}: {name} = {text} is not a number") from None
        if not math.isfinite(values[name]):
            raise StudyError(f"{label}: {name} = {text} is not finite")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise StudyError(f"{label}: ngspice printed no {', '.join(missing)}\n{log[-2000:]}")

    # Check that every analysis ran at the deck's temperature
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not temperatures or any(abs(value - TEMP) > 1e-6 for value in temperatures):
        raise StudyError(f"{label}: ngspice ran at {temperatures or 'no stated'} C, not at {TEMP:g} C")
    return values


def run_deck(deck: str, label: str) -> dict[str, float]:
    if not shutil.which("ngspice"):
        raise StudyError("ngspice is not on PATH, and the resistor noise deck needs it")
    print(f"running {label}", flush=True)
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="resistor_noise_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                  text=True, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{label}: ngspice ran longer than {MINUTES} minutes") from None
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise StudyError(f"{label}: ngspice ended with code {done.returncode}\n{log[-2000:]}")
    problems = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if problems:
        raise StudyError(f"{label}: ngspice reported\n  " + "\n  ".join(problems[:10]))
    values = read_values(log, label)
    print(f"  {label} took {time.monotonic() - started:.1f} s", flush=True)
    return values


def ngspice_version() -> str:
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    found = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if not found:
        raise StudyError("ngspice -v named no version")
    return found[0]


# Figures

def bandwidth() -> float:
    return HIGH - LOW


def by_hand(resistance: float) -> float:
    """4kTRB as an rms voltage, at the deck's temperature over the deck's band."""
    return math.sqrt(4 * BOLTZMANN * (TEMP + KELVIN) * resistance * bandwidth())


@dataclass(frozen=True)
class Reading:
    case: str
    resistance: float
    noise_current: float

    @property
    def noise_voltage(self) -> float:
        """The short-circuit noise current times the DC value, the open-circuit noise of a linear resistor."""
        return self.noise_current * self.resistance

    @property
    def hand(self) -> float:
        return by_hand(self.resistance)

    @property
    def ratio(self) -> float:
        return self.noise_voltage / self.hand


def simulate(case: str, noise_source: list[str]) -> Reading:
    values = run_deck(deck_text(noise_source), case)
    if values["resistance"] <= 0:
        raise StudyError(f"{case}: the resistor reads {values['resistance']:g} ohm")
    return Reading(case, values["resistance"], values["noise_current"])


def measure() -> tuple[Reading, Reading, list[str]]:
    """The kit resistor alone, then with thermal_source at the value it read alone."""
    alone = simulate("kit resistor alone", [])
    lines = thermal_source("resistor", "high", "sense", alone.resistance)
    added = simulate("kit resistor with thermal_source", lines)
    return alone, added, lines


def checks(alone: Reading, added: Reading) -> list[tuple[str, str, str, bool]]:
    step = added.resistance / alone.resistance - 1
    return [
        ("kit resistor alone against 4kTRB", f"under {100 * ALONE_LIMIT:g} %", f"{100 * alone.ratio:.2f} %",
         alone.ratio < ALONE_LIMIT),
        ("kit resistor with thermal_source against 4kTRB", f"within {100 * ADDED_TOLERANCE:g} %",
         f"{100 * (added.ratio - 1):+.3f} %", abs(added.ratio - 1) <= ADDED_TOLERANCE),
        ("DC value with thermal_source against the value alone", f"within {UNLOADED:g}", f"{step:+.2e}",
         abs(step) <= UNLOADED),
    ]


# Results

def table(header: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
           ["| " + " | ".join(row) + " |" for row in rows] + [""]


def results_text(alone: Reading, added: Reading, lines: list[str], ngspice: str) -> str:
    text = [f"Generated by `{COMMAND}`. Do not edit it by hand.", "",
            "# Resistor noise in .noise", "",
            f"The deck studies/resistor_noise/noise.sp holds one {DEVICE} of l = {LENGTH:g} um. Its r1 end sits at "
            "vdd/2 through a 0 V source and nothing else, its r0 end 0.3 vdd above, and its body at 0 V, as R1 "
            "sits in the multiplier. The 0 V source's current, read at 1 V/A, is the noise output, so .noise gives "
            "the resistor's short-circuit noise current.", "",
            f"The models are section {PROCESS} of $PDK_ROOT/{COMBINED}, with `.option seed={SEED}`, "
            f"`.temp {TEMP:g}` and `.param vdd={VDD:g}`. {ngspice} ran `ngspice -b` with one thread and "
            f"ngbehavior=hsa, at {POINTS} points a decade from {LOW:g} Hz to {HIGH / 1e3:g} kHz.", "",
            "## Figures", "",
            "The noise voltage is the integrated noise current times R, the DC value of the same run (voltage over "
            f"current). 4kTRB takes T = {TEMP + KELVIN:.2f} K, B = {bandwidth():g} Hz and that R. The ratio is "
            "that of the rms voltages.", ""]
    text += table(["case", "R (kOhm)", "noise current (pA rms)", "noise voltage (uV rms)", "4kTRB by hand (uV rms)",
                   "ratio"],
                  [[reading.case, f"{reading.resistance / 1e3:.4f}", f"{reading.noise_current * 1e12:.4f}",
                    f"{reading.noise_voltage * 1e6:.4f}", f"{reading.hand * 1e6:.4f}", f"{reading.ratio:.4f}"]
                   for reading in (alone, added)])
    text += ["The kit resistor's heads still make their noise in the second case, so it reads "
             f"sqrt(1 + {alone.ratio:.4f}^2) = {math.hypot(1, alone.ratio):.4f} of 4kTRB if the added source is "
             "exact.", ""]
    text += ["## Checks", ""]
    text += table(["check", "limit", "figure", "verdict"],
                  [[name, limit, figure, "met" if passed else "missed"]
                   for name, limit, figure, passed in checks(alone, added)])
    text += ["## Added source", "",
             "The second case adds these lines, which `thermal_source(\"resistor\", \"high\", \"sense\", R)` from "
             "hingecells/analysis/noise.py gave for the R of the first case.", "", "```", *lines, "```"]
    return "\n".join(text) + "\n"


def main() -> int:
    try:
        alone, added, lines = measure()
        ngspice = ngspice_version()
    except StudyError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    RESULTS.write_text(results_text(alone, added, lines, ngspice))
    for reading in (alone, added):
        print(f"{reading.case}: R = {reading.resistance / 1e3:.4f} kOhm, {reading.noise_voltage * 1e6:.4f} uV rms "
              f"against {reading.hand * 1e6:.4f} uV rms by hand, ratio {reading.ratio:.4f}", flush=True)
    print(f"wrote {RESULTS.relative_to(ROOT)}", flush=True)
    missed = [name for name, _, _, passed in checks(alone, added) if not passed]
    if missed:
        print("FAILED: " + ", ".join(missed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
