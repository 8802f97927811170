"""Device data for the multiplier budget."""

from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
POINTS = HERE / "points.toml"
OUTPUT = ROOT / "hingecells" / "analysis" / "devices.json"
RESULTS = HERE / "results.md"
COMMAND = "python3 studies/devices/run.py"
CORNER_FILES = ("signoff/multiplier.limits.toml", "signoff/multiplier.toml")
COMBINED = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_SET = "sky130A/libs.tech/ngspice/sky130.lib.spice"
COMBINED_RESISTOR = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
KIT_SET_RESISTOR = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice"
SEED = 1
WORKERS = 3
MINUTES = 10
DIGITS = 6
# Leave out a density point whose current needs more gate drive than this, far past any supply
GATE_SWEEP = 6.0
GATE_STEP = 0.002
SETTLED = 1e-6
BATCH_UNITS = 1600
TOP_FREQUENCY = 1e9
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
QUANTITIES = ("id", "vth", "vdsat", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgb")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|unknown subckt|could not find|too (few|many) parameters|"
                    r"singular matrix|no convergence|no such vector|can't find model|is not available")
VALUE = re.compile(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def describe(self) -> str:
        if self.res == "typ" and self.cap == "typ":
            passives = ""
        elif self.res == self.cap:
            passives = f", {self.res} resistors and capacitors"
        else:
            passives = f", {self.res} resistors, {self.cap} capacitors"
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C{passives}"

    @property
    def thermal_voltage(self) -> float:
        return BOLTZMANN * (self.temp + 273.15) / CHARGE

    def record(self) -> dict:
        return {"process": self.process, "vdd": self.vdd, "temp": self.temp, "res": self.res, "cap": self.cap,
                "conditions": self.describe()}


def read_corners(extra: list[dict]) -> list[Corner]:
    entries = []
    for path in CORNER_FILES:
        entries += tomllib.loads((ROOT / path).read_text()).get("corner", [])
    entries += extra
    corners = []
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise StudyError(f"corner {entry.get('name', '?')} has no {error}") from None
        if (corner.res == "typ") != (corner.cap == "typ"):
            raise StudyError(f"corner {corner.name}: the kit moves resistors and capacitors together")
        corners.append(corner)
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise StudyError(f"a corner is named twice among {', '.join(names)}")
    return corners


# Kit models and the deck header

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    return Path(root)


def section(library: Path, name: str) -> list[str]:
    """The cards of one section of a model library, with whole include paths and called sections written out."""
    if not library.is_file():
        raise StudyError(f"{library} is missing")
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


def passive_swaps(corner: Corner) -> list[tuple[str, str]]:
    if corner.res == "typ":
        return []
    return [("parameters_res_nom", f"parameters_res_{corner.res}"),
            ("parameters_cap_nom", f"parameters_cap_{corner.cap}"),
            ("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")]


def model_lines(corner: Corner, library: str = COMBINED, mismatch: bool = False) -> str:
    name = corner.process + ("_mm" if mismatch else "")
    text = "\n".join(section(pdk_root() / library, name))

    # Swap the passive corner, which the kit only pairs with typical transistors
    for typical, chosen in passive_swaps(corner):
        if typical not in text:
            raise StudyError(f"section {name} of {library} names no {typical} to replace")
        text = text.replace(typical, chosen)
    return text


def section_words(corner: Corner, mismatch: bool = False) -> str:
    name = corner.process + ("_mm" if mismatch else "")
    swaps = passive_swaps(corner)
    if not swaps:
        return name
    return f"{name}, with " + ", ".join(chosen for _, chosen in swaps) + " in place of the typical passives"


# Running ngspice

@dataclass
class Output:
    values: dict[str, float]
    files: dict[str, str]
    log: str


def run_deck(template: str, corner: Corner, tokens: dict[str, str], label: str, *, library: str = COMBINED,
             mismatch: bool = False, seed: int = SEED, files: tuple[str, ...] = ()) -> Output:
    """Fill a deck template, run it in a temporary folder and return what it printed and wrote."""
    text = (HERE / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"%{key}%", value)
    left = re.findall(r"%[A-Z_0-9]+%", text)
    if left:
        raise StudyError(f"{label}: no value for {', '.join(sorted(set(left)))}")
    title, _, body = text.partition("\n")
    deck = "\n".join([title, model_lines(corner, library, mismatch), f".option seed={seed}",
                      f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", body])

    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="devices_") as folder:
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
        written = {}
        for name in files:
            path = folder / name
            if not path.is_file():
                raise StudyError(f"{label}: ngspice wrote no {name}\n{log[-2000:]}")
            written[name] = path.read_text()
    if done.returncode != 0:
        raise StudyError(f"{label}: ngspice ended with code {done.returncode}\n{log[-2000:]}")
    problems = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if problems:
        raise StudyError(f"{label}: ngspice reported\n  " + "\n  ".join(problems[:10]))

    values = {}
    for name, value in VALUE.findall(log):
        if name in values:
            raise StudyError(f"{label}: ngspice printed {name} twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise StudyError(f"{label}: {name} = {value} is not a number") from None
        if not math.isfinite(values[name]):
            raise StudyError(f"{label}: {name} = {value} is not finite")
    print(f"  {label} took {time.monotonic() - started:.1f} s", flush=True)
    return Output(values, written, log)


def wanted(output: Output, names: list[str], label: str) -> list[float]:
    missing = [name for name in names if name not in output.values]
    if missing:
        raise StudyError(f"{label}: ngspice printed no {', '.join(missing[:5])}")
    return [output.values[name] for name in names]


def run_all(tasks: list[tuple]) -> list:
    """Run (function, arguments...) tasks, at most WORKERS at once, and return their results in order."""
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(task[0], *task[1:]) for task in tasks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


# Devices and their biases

@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    units: int = 1

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.kind}"

    @property
    def polarity(self) -> int:
        return 1 if self.kind.startswith("n") else -1

    @property
    def rail(self) -> str:
        return "0" if self.polarity > 0 else "vdd"

    @property
    def rail_words(self) -> str:
        return "0 V" if self.polarity > 0 else "vdd"

    def describe(self) -> str:
        size = f"{self.w:g}/{self.l:g}"
        return f"{self.kind} {size}" if self.units == 1 else f"{self.kind} {self.units} x {size}"

    def instances(self, name: str, drain: str, gate: str, source: str, body: str) -> list[str]:
        return [f"x{name}_{unit} {drain} {gate} {source} {body} {self.model} w={self.w:g} l={self.l:g}"
                for unit in range(1, self.units + 1)]

    def parameter(self, name: str, unit: int, quantity: str, within: str = "") -> str:
        return f"@m.{within}x{name}_{unit}.m{self.model}[{quantity}]"


@dataclass(frozen=True)
class Bias:
    mode: str
    drain: str
    gate: str = ""
    source: str = ""
    body: str = ""
    current: float = 0.0
    vds: float = 0.0


def expression(value) -> str:
    return f"{value:g}" if isinstance(value, (int, float)) else str(value).replace(" ", "")


def volts(value) -> str:
    return f"{value:g} V" if isinstance(value, (int, float)) else str(value)


def amps(value: float) -> str:
    for scale, prefix in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}A"
    return f"{value:.3g} A"


def gate_bias(device: Device, current: float, vds: float) -> Bias:
    drain = f"{vds:g}" if device.polarity > 0 else f"vdd-{vds:g}"
    return Bias("gate", drain, source=device.rail, body=device.rail, current=current, vds=vds)


@dataclass(frozen=True)
class Point:
    name: str
    device: Device
    bias: Bias
    spec: dict = field(hash=False, compare=False)

    def conditions(self) -> str:
        device, bias, spec = self.device, self.bias, self.spec
        if spec["bias"] == "gate":
            return (f"{device.describe()}. A current source sets the drain current to {amps(bias.current)}, and the "
                    f"gate is driven so that |vds| is {spec['vds']:g} V. Source and body sit at {device.rail_words}.")
        if spec["bias"] == "source":
            feed = "from vdd into" if device.polarity < 0 else "out of"
            return (f"{device.describe()}. The gate sits at {volts(spec['gate'])}, the drain at "
                    f"{volts(spec['drain'])} and the body at {device.rail_words}. A current source feeds "
                    f"{amps(bias.current)} {feed} the free source.")
        return (f"{device.describe()}. The gate sits at vdd and the body at 0 V, the source at vlo = "
                f"{spec['vlo']:g} V and the drain {1e3 * spec['vds']:g} mV above it.")

    def record(self) -> dict:
        keys = ("device", "w", "l", "units", "bias", "current", "vds", "gate", "drain", "vlo", "vlo_levels",
                "group_units", "curve_step", "gate_limits")
        return {key: self.spec[key] for key in keys if key in self.spec} | {"conditions": self.conditions()}


def read_point(entry: dict) -> Point:
    name = entry.get("name", "?")
    try:
        device = Device(entry["device"], float(entry["w"]), float(entry["l"]), int(entry["units"]))
        if device.kind not in ("nfet_01v8", "pfet_01v8"):
            raise StudyError(f"point {name}: device {device.kind} is neither nfet_01v8 nor pfet_01v8")
        mode = entry["bias"]
        if mode == "gate":
            bias = gate_bias(device, float(entry["current"]), float(entry["vds"]))
        elif mode == "source":
            bias = Bias("source", expression(entry["drain"]), gate=expression(entry["gate"]), body=device.rail,
                        current=float(entry["current"]))
        elif mode == "divider":
            vlo, vds = float(entry["vlo"]), float(entry["vds"])
            bias = Bias("fixed", f"{vlo + vds:g}", gate="vdd", source=f"{vlo:g}", body="0")
            missing = [key for key in ("vlo_levels", "group_units", "curve_step") if key not in entry]
            if missing:
                raise StudyError(f"point {name} has no {', '.join(missing)}")
        else:
            raise StudyError(f"point {name}: bias {mode} is not gate, source or divider")
    except KeyError as error:
        raise StudyError(f"point {name} has no {error}") from None
    return Point(name, device, bias, entry)


# Operating points and drain current noise

def bias_circuit(name: str, device: Device, bias: Bias) -> list[str]:
    drain, gate, source, body = (f"{terminal}_{name}" for terminal in ("drain", "gate", "source", "body"))
    lines = [f"* {name}: {device.describe()}, mode {bias.mode}", f"vbody_{name} {body} 0 {{{bias.body}}}",
             f"vgate_{name} {gate} 0 {{{bias.gate}}}", f"vdrain_{name} {drain} 0 {{{bias.drain}}}"]
    if bias.mode == "source":
        lines.append(f"ibias_{name} vdd {source} {bias.current!r}" if device.polarity < 0 else
                     f"ibias_{name} {source} 0 {bias.current!r}")
    else:
        lines.append(f"vsource_{name} {source} 0 {{{bias.source}}}")
    return lines + device.instances(name, drain, gate, source, body)


def bias_prints(name: str, device: Device, bias: Bias) -> list[str]:
    names = []
    lines = []
    for terminal in ("drain", "gate", "source", "body"):
        lines.append(f"let {name}_{terminal} = v({terminal}_{name})")
        names.append(f"{name}_{terminal}")
    lines.append(f"let {name}_current = i(vdrain_{name})")
    names.append(f"{name}_current")
    for quantity in QUANTITIES:
        lines.append(f"let {name}_unit_{quantity} = {device.parameter(name, 1, quantity)}")
        names.append(f"{name}_unit_{quantity}")
    return lines + ["print " + " ".join(names)]


def noise_circuit(name: str, device: Device, voltages: dict[str, float]) -> list[str]:
    drain, gate, source, body = (f"{terminal}_{name}" for terminal in ("drain", "gate", "source", "body"))
    return [f"* {name}: {device.describe()}",
            f"vgate_{name} {gate} 0 {voltages['gate']:.12g}",
            f"vsource_{name} {source} 0 {voltages['source']:.12g}",
            f"vbody_{name} {body} 0 {voltages['body']:.12g}",
            f"vdrain_{name} held_{name} 0 {voltages['drain']:.12g}",
            f"vsense_{name} held_{name} {drain} 0",
            f"hnoise_{name} noise_{name} 0 vsense_{name} 1",
            *device.instances(name, drain, gate, source, body)]


def noise_frequencies() -> list[float]:
    return [10.0 ** exponent for exponent in range(1, round(math.log10(TOP_FREQUENCY)) + 1)]


def noise_prints(name: str) -> list[str]:
    count = len(noise_frequencies())
    lines = [f"noise v(noise_{name}) vinput dec 1 10 {TOP_FREQUENCY:g}", "setplot previous"]
    names = []
    for index in range(count):
        lines += [f"let {name}_frequency_{index} = frequency[{index}]",
                  f"let {name}_density_{index} = onoise_spectrum[{index}]"]
        names += [f"{name}_frequency_{index}", f"{name}_density_{index}"]
    return lines + ["print " + " ".join(names)]


def fit_noise(frequencies: np.ndarray, psd: np.ndarray, label: str) -> dict:
    """white, kf and ef of S(f) = white + kf / f^ef.

    kf and ef come from 10 Hz, 100 Hz and 1 kHz. white is the lowest excess over the fitted
    flicker part at 10 kHz or above, where the flicker part is less than half the spectrum.
    """
    low = frequencies <= 1e3
    high = frequencies >= 1e4
    white = float(psd[high].min())
    for _ in range(100):
        excess = psd[low] - white
        if np.any(excess <= 0):
            raise StudyError(f"{label}: the spectrum below 1 kHz does not rise above its white level")
        slope, intercept = np.polyfit(np.log(frequencies[low]), np.log(excess), 1)
        kf, ef = math.exp(intercept), -slope
        flicker = kf / frequencies ** ef
        usable = high & (flicker < psd / 2)
        if not usable.any():
            raise StudyError(f"{label}: the flicker corner lies above {TOP_FREQUENCY:g} Hz")
        remainder = psd - flicker
        index = int(np.flatnonzero(usable)[np.argmin(remainder[usable])])
        settled = abs(remainder[index] - white) <= 1e-10 * white
        white = float(remainder[index])
        if settled:
            break
    else:
        raise StudyError(f"{label}: the noise fit did not settle")
    covered = frequencies <= frequencies[index]
    error = float(np.max(np.abs((white + flicker[covered]) / psd[covered] - 1)))
    return {"white": white, "white_frequency": float(frequencies[index]), "kf": kf, "ef": ef,
            "noise_fit_error": error, "noise": [[float(f), float(s)] for f, s in zip(frequencies, psd)]}


def bias_pass(corner: Corner, device: Device, biases: list[Bias], label: str) -> Output:
    names = [f"c{index}" for index in range(1, len(biases) + 1)]
    circuits, prints = [], []
    for name, bias in zip(names, biases):
        circuits += bias_circuit(name, device, bias) + [""]
        prints += bias_prints(name, device, bias)
    return run_deck("operating.sp", corner, {"CIRCUITS": "\n".join(circuits), "PRINTS": "\n".join(prints)}, label)


def gate_sweep(corner: Corner, device: Device, vds: float, label: str) -> tuple[np.ndarray, np.ndarray]:
    """Drain current against |vgs| from 0 V to GATE_SWEEP, with the drain held |vds| from the source rail."""
    if device.polarity > 0:
        circuit = ["vgate gate 0 0", f"vdrain drain 0 {vds:g}", *device.instances("sweep", "drain", "gate", "0", "0")]
    else:
        circuit = ["vgate vdd gate 0", f"vdrain drain 0 {{vdd-{vds:g}}}",
                   *device.instances("sweep", "drain", "gate", "vdd", "vdd")]
    sweep = [f"dc vgate 0 {GATE_SWEEP:g} {GATE_STEP:g}", "let current = abs(i(vdrain))", "wrdata sweep.txt current"]
    output = run_deck("sweep.sp", corner, {"CIRCUIT": "\n".join(circuit), "SWEEP": "\n".join(sweep)}, label,
                      files=("sweep.txt",))
    data = np.loadtxt(output.files["sweep.txt"].splitlines(), ndmin=2)
    return data[:, 0], data[:, 1]


def settle_gates(corner: Corner, device: Device, biases: list[Bias], label: str,
                 drop: bool) -> tuple[list[Bias], Output, list[float]]:
    """Hold each case of mode gate at the gate voltage where it carries its set current.

    A sweep of the gate gives the first guess, and Newton steps on gm bring each case to its current.
    With drop, a case whose current needs |vgs| beyond GATE_SWEEP is left out and its current returned.
    """
    steps = {bias.vds for bias in biases}
    if len(steps) != 1 or any(bias.mode != "gate" for bias in biases):
        raise StudyError(f"{label}: one run settles cases of mode gate at one vds only")
    voltage, current = gate_sweep(corner, device, steps.pop(), f"sweep.sp, {label}, {corner.name}")
    rising = np.maximum.accumulate(current)
    dropped = [bias.current for bias in biases if bias.current >= rising[-1]]
    if dropped and not drop:
        raise StudyError(f"{label} at {corner.name}: {max(dropped):.3g} A needs |vgs| beyond {GATE_SWEEP:g} V")
    biases = [bias for bias in biases if bias.current < rising[-1]]
    if not biases:
        raise StudyError(f"{label} at {corner.name}: no current is reached with |vgs| up to {GATE_SWEEP:g} V")
    targets = np.array([bias.current for bias in biases])
    first = np.searchsorted(rising, targets.min() / 100)
    gates = np.interp(np.log(targets), np.log(rising[first:]), voltage[first:])

    for iteration in range(1, 9):
        held = [Bias("fixed", bias.drain, gate=f"{gate:.12g}" if device.polarity > 0 else f"vdd-{gate:.12g}",
                     source=bias.source, body=bias.body, current=bias.current, vds=bias.vds)
                for bias, gate in zip(biases, gates)]
        output = bias_pass(corner, device, held, f"operating.sp, {label}, {corner.name}, step {iteration}")
        names = [f"c{index}" for index in range(1, len(biases) + 1)]
        carried = np.abs(wanted(output, [f"{name}_current" for name in names], label))
        gm = np.array(wanted(output, [f"{name}_unit_gm" for name in names], label)) * device.units
        if np.all(np.abs(carried / targets - 1) <= SETTLED):
            return held, output, dropped
        gates = gates + (targets - carried) / gm
    raise StudyError(f"{label} at {corner.name}: the gate voltages did not settle in 8 steps")


def settle_sources(corner: Corner, device: Device, biases: list[Bias], label: str) -> tuple[list[Bias], Output]:
    """Hold each case of mode source at the source voltage where it carries its set current.

    The current-fed bias pass gives the first guess, to within ngspice's voltage tolerance, and Newton
    steps on gm + gmb + gds bring each case to its current with the source held.
    """
    names = [f"c{index}" for index in range(1, len(biases) + 1)]
    fed = bias_pass(corner, device, biases, f"operating.sp, {label}, {corner.name}, fed")
    sources = np.array(wanted(fed, [f"{name}_source" for name in names], label))
    targets = np.array([bias.current for bias in biases])
    for iteration in range(1, 9):
        held = [Bias("fixed", bias.drain, gate=bias.gate, source=f"{source:.12g}", body=bias.body,
                     current=bias.current) for bias, source in zip(biases, sources)]
        output = bias_pass(corner, device, held, f"operating.sp, {label}, {corner.name}, step {iteration}")
        carried = np.abs(wanted(output, [f"{name}_current" for name in names], label))
        if np.all(np.abs(carried / targets - 1) <= SETTLED):
            return held, output
        slope = sum(np.array(wanted(output, [f"{name}_unit_{quantity}" for name in names], label))
                    for quantity in ("gm", "gmbs", "gds")) * device.units
        sources = sources + device.polarity * -1 * (targets - carried) / slope
    raise StudyError(f"{label} at {corner.name}: the source voltages did not settle in 8 steps")


def operating(corner: Corner, device: Device, biases: list[Bias], label: str,
              drop: bool = False) -> tuple[list[dict], list[float]]:
    """Bias each case, then hold its terminals where they settled and take its drain current noise."""

    # Find where each case settles
    dropped = []
    if biases[0].mode == "gate":
        biases, first, dropped = settle_gates(corner, device, biases, label, drop)
    elif biases[0].mode == "source":
        biases, first = settle_sources(corner, device, biases, label)
    else:
        first = bias_pass(corner, device, biases, f"operating.sp, {label}, {corner.name}")
    names = [f"c{index}" for index in range(1, len(biases) + 1)]

    # Hold each case there and take its noise
    voltages = {}
    circuits, prints = [], []
    for name in names:
        voltages[name] = dict(zip(("drain", "gate", "source", "body"),
                                  wanted(first, [f"{name}_{terminal}" for terminal in
                                                 ("drain", "gate", "source", "body")], label)))
        circuits += noise_circuit(name, device, voltages[name]) + [""]
        prints.append(f"let {name}_held_current = i(vsense_{name})")
    prints.append("print " + " ".join(f"{name}_held_current" for name in names))
    for name in names:
        prints += noise_prints(name)
    second = run_deck("noise.sp", corner, {"CIRCUITS": "\n".join(circuits), "PRINTS": "\n".join(prints)},
                      f"noise.sp, {label}, {corner.name}")

    records = []
    count = len(noise_frequencies())
    for name, bias in zip(names, biases):
        where = f"{label}, {corner.name}, case {name}"
        unit = dict(zip(QUANTITIES, wanted(first, [f"{name}_unit_{quantity}" for quantity in QUANTITIES], where)))
        terminal = voltages[name]
        current = abs(wanted(first, [f"{name}_current"], where)[0])
        units, sign = device.units, device.polarity

        # Check the bias against what was asked
        if abs(units * abs(unit["id"]) - current) > 1e-3 * current:
            raise StudyError(f"{where}: {units} units carry {units * abs(unit['id']):.6g} A in their channels, "
                             f"not the drain current {current:.6g} A")
        vds = sign * (terminal["drain"] - terminal["source"])
        if bias.vds and abs(vds - bias.vds) > 1e-9:
            raise StudyError(f"{where}: the drain sits {vds:.6g} V from the source, not at the set vds")
        held = abs(wanted(second, [f"{name}_held_current"], where)[0])
        if abs(held - current) > 1e-6 * current:
            raise StudyError(f"{where}: held at the same voltages, the device carries {held:.6g} A, not {current:.6g} A")

        # Read the spectrum and fit it
        frequencies = np.array(wanted(second, [f"{name}_frequency_{index}" for index in range(count)], where))
        if not np.allclose(frequencies, noise_frequencies(), rtol=1e-9):
            raise StudyError(f"{where}: the noise ran at {frequencies}, not at {noise_frequencies()}")
        density = np.array(wanted(second, [f"{name}_density_{index}" for index in range(count)], where))
        noise = fit_noise(frequencies, density ** 2, where)

        records.append({
            "id": current, "vgs": sign * (terminal["gate"] - terminal["source"]), "vds": vds,
            "vbs": sign * (terminal["body"] - terminal["source"]), "vth": unit["vth"], "vdsat": unit["vdsat"],
            "gm": units * unit["gm"], "gds": units * unit["gds"], "gmb": units * unit["gmbs"],
            "gm_over_id": units * unit["gm"] / current, "cgg": units * unit["cgg"], "cgs": -units * unit["cgs"],
            "cgd": -units * unit["cgd"], "cgb": -units * unit["cgb"], **noise,
            "gate": terminal["gate"], "drain": terminal["drain"], "source": terminal["source"],
            "body": terminal["body"]})
    return records, dropped


def density_currents(spec: dict) -> list[float]:
    decades = math.log10(spec["highest_current"] / spec["lowest_current"])
    steps = round(decades * spec["points_per_decade"])
    if abs(steps - decades * spec["points_per_decade"]) > 1e-9:
        raise StudyError("the density sweep does not span a whole number of steps")
    return [spec["lowest_current"] * 10 ** (step / spec["points_per_decade"]) for step in range(steps + 1)]


def density_task(corner: Corner, kind: str, length: float, spec: dict) -> tuple[list[dict], list[float]]:
    device = Device(kind, float(spec["w"]), float(length))
    biases = [gate_bias(device, current, float(spec["vds"])) for current in density_currents(spec)]
    return operating(corner, device, biases, f"density {device.describe()}", drop=True)


def point_task(corner: Corner, point: Point) -> dict:
    record = operating(corner, point.device, [point.bias], point.name)[0][0]
    if point.bias.mode == "source":
        source = record["source"]
        record["tail_headroom"] = corner.vdd - source if point.device.polarity < 0 else source
    return record


# Divider unit and M1

def divider_task(corner: Corner, point: Point) -> dict:
    spec, device = point.spec, point.device
    vds, step = float(spec["vds"]), float(spec["curve_step"])
    group = Device(device.kind, device.w, device.l, int(spec["group_units"]))
    units, groups, conductances, curves, files = [], [], [], [], []
    for index, vlo in enumerate(spec["vlo_levels"], 1):
        units += [f"vsource_{index} source_{index} 0 {vlo:g}", f"vdrain_{index} drain_{index} 0 {vlo + vds:g}",
                  *device.instances(f"unit_{index}", f"drain_{index}", "vdd", f"source_{index}", "0")]
        groups += [f"vs1_{index} s1_{index} 0 {vlo:g}", f"vterminal_{index} terminal_{index} 0 {vlo:g}",
                   *group.instances(f"group_{index}", f"s1_{index}", "vdd", f"terminal_{index}", "0")]
        conductances += [f"let conductance_{index} = -i(vdrain_{index})/{vds:g}", f"print conductance_{index}"]
        curves += [f"dc vterminal_{index} {vlo:g} 0 {-step:g}", f"let curve_{index} = i(vterminal_{index})",
                   f"wrdata curve_{index}.txt curve_{index}"]
        files.append(f"curve_{index}.txt")
    output = run_deck("divider.sp", corner, {"UNITS": "\n".join(units), "GROUPS": "\n".join(groups),
                                             "CONDUCTANCES": "\n".join(conductances), "CURVES": "\n".join(curves)},
                      f"divider.sp, {corner.name}", files=tuple(files))

    conductance, curve = {}, {}
    for index, vlo in enumerate(spec["vlo_levels"], 1):
        where = f"divider.sp at {corner.name}, vlo = {vlo:g} V"
        value = wanted(output, [f"conductance_{index}"], where)[0]
        if value <= 0:
            raise StudyError(f"{where}: the unit conductance is {value:.6g} S")
        conductance[f"{vlo:g}"] = value
        data = np.loadtxt(output.files[f"curve_{index}.txt"].splitlines(), ndmin=2)
        voltage, current = data[:, 0], data[:, 1]
        expected = np.round(np.arange(round(vlo / step), -1, -1) * step, 9)
        if len(voltage) != len(expected) or not np.allclose(voltage, expected, atol=1e-9):
            raise StudyError(f"{where}: the sweep ran over {len(voltage)} points, not {vlo:g} V to 0 V in {step:g} V")
        allowance = 1e-6 * np.max(np.abs(current))
        if np.any(current < -allowance) or np.any(np.diff(current) < -allowance):
            raise StudyError(f"{where}: the current out of the terminal does not rise as the terminal falls")
        curve[f"{vlo:g}"] = [[float(v), float(i)] for v, i in zip(expected, current)]
    return {"conductance": conductance, "m1_curve": curve}


# Copies with their gate near the far rail

def gate_limit_task(corner: Corner, device: Device, vds: float, steps: tuple[float, ...]) -> dict:
    circuits, prints = [], []
    drain = f"{vds:g}" if device.polarity > 0 else f"vdd-{vds:g}"
    for index, step in enumerate(steps, 1):
        gate = f"vdd-{step:g}" if device.polarity > 0 else f"{step:g}"
        circuits += [f"vgate_{index} gate_{index} 0 {{{gate}}}", f"vdrain_{index} drain_{index} 0 {{{drain}}}",
                     *device.instances(f"copy_{index}", f"drain_{index}", f"gate_{index}", device.rail, device.rail)]
        prints += [f"let current_{index} = abs(i(vdrain_{index}))", f"print current_{index}"]
    label = f"gate_limit.sp, {device.describe()}, {corner.name}"
    output = run_deck("gate_limit.sp", corner, {"CIRCUITS": "\n".join(circuits), "PRINTS": "\n".join(prints)}, label)
    values = wanted(output, [f"current_{index}" for index in range(1, len(steps) + 1)], label)
    return {f"{step:g}": value for step, value in zip(steps, values)}


# Cascoded copy stages

@dataclass(frozen=True)
class Stage:
    name: str
    copy: Device
    cascode: Device

    @property
    def cascode_gate(self) -> str:
        return "cn" if self.copy.polarity > 0 else "cp"

    def instances(self, name: str, drain: str, gate: str) -> list[str]:
        middle = f"{name}_middle"
        return (self.copy.instances(f"{name}_copy", middle, gate, self.copy.rail, self.copy.rail)
                + self.cascode.instances(f"{name}_cascode", drain, self.cascode_gate, middle, self.copy.rail))

    def conditions(self, spec: dict) -> str:
        return (f"{self.copy.describe()} under a cascode of {self.cascode.describe()}, the cascode gates biased as "
                f"{spec['bench']} does. At each current a diode-connected stage sets the gate, and the current of "
                f"a second stage on that gate is read with its cascode's drain at each voltage of the grid.")

    def record(self, spec: dict) -> dict:
        return {"device": self.copy.kind, "w": self.copy.w, "l": self.copy.l, "units": self.copy.units,
                "cascode_w": self.cascode.w, "cascode_l": self.cascode.l, "cascode_units": self.cascode.units,
                "currents": [float(current) for current in spec["currents"]], "conditions": self.conditions(spec)}


def read_stage(entry: dict) -> Stage:
    name = entry.get("name", "?")
    try:
        copy = Device(entry["device"], float(entry["w"]), float(entry["l"]), int(entry["units"]))
        cascode = Device(entry["device"], float(entry["cascode_w"]), float(entry["cascode_l"]),
                         int(entry["cascode_units"]))
    except KeyError as error:
        raise StudyError(f"stage {name} has no {error}") from None
    if copy.kind not in ("nfet_01v8", "pfet_01v8"):
        raise StudyError(f"stage {name}: device {copy.kind} is neither nfet_01v8 nor pfet_01v8")
    return Stage(name, copy, cascode)


def bench_sections(spec: dict) -> str:
    """The cascode bias sections of the bench, each from its comment line to the next blank line."""
    lines = (ROOT / spec["bench"]).read_text().splitlines()
    parts = []
    for label in spec["bias_sections"]:
        starts = [index for index, line in enumerate(lines) if line.startswith(f"* {label}")]
        if len(starts) != 1:
            raise StudyError(f"{spec['bench']} holds {len(starts)} sections '{label}', not one")
        end = starts[0]
        while end < len(lines) and lines[end].strip():
            end += 1
        parts.append("\n".join(lines[starts[0]:end]))
    return "\n\n".join(parts)


def stage_grid(corner: Corner, spec: dict) -> np.ndarray:
    low, step = float(spec["drain_low"]), float(spec["drain_step"])
    count = int(math.floor((corner.vdd - 2 * low) / step + 1e-9)) + 1
    return np.round(low + step * np.arange(count), 9)


def stage_batches(stage: Stage, currents: list[float]) -> list[list[float]]:
    """Currents grouped so that no deck holds more than BATCH_UNITS device instances."""
    per_current = 2 * (stage.copy.units + stage.cascode.units)
    size = max(1, BATCH_UNITS // per_current)
    return [currents[first:first + size] for first in range(0, len(currents), size)]


def stage_task(corner: Corner, stage: Stage, currents: list[float], spec: dict) -> dict:
    grid = stage_grid(corner, spec)
    circuits, prints, sweeps = [], [], []
    for index, current in enumerate(currents, 1):
        diode = f"diode_{index}"
        feed = f"ifeed_{index} vdd {diode} {current!r}" if stage.copy.polarity > 0 else \
            f"ifeed_{index} {diode} 0 {current!r}"
        circuits += [feed, *stage.instances(f"diode_{index}", diode, diode),
                     f"vsense_{index} drain drain_{index} 0", *stage.instances(f"copy_{index}", f"drain_{index}", diode)]
        prints += [f"let gate_{index} = v({diode})", f"print gate_{index}"]
    circuits.append(f"vdrain drain 0 {grid[0]:g}")
    sweeps += [f"dc vdrain {grid[0]:g} {grid[-1]:g} {float(spec['drain_step']):g}",
               "wrdata stage.txt " + " ".join(f"i(vsense_{index})" for index in range(1, len(currents) + 1))]
    label = f"stage.sp, {stage.name}, {corner.name}, {len(currents)} currents"
    output = run_deck("stage.sp", corner, {"BIAS": bench_sections(spec), "CIRCUITS": "\n".join(circuits),
                                           "PRINTS": "\n".join(prints), "SWEEPS": "\n".join(sweeps)},
                      label, files=("stage.txt",))
    diodes = wanted(output, [f"gate_{index}" for index in range(1, len(currents) + 1)], label)
    data = np.loadtxt(output.files["stage.txt"].splitlines(), ndmin=2)
    if data.shape != (len(grid), 2 * len(currents)) or not np.allclose(data[:, 0], grid, atol=1e-9):
        raise StudyError(f"{label}: the sweep wrote {data.shape[0]} rows of {data.shape[1]} columns, not "
                         f"{len(grid)} drain voltages from {grid[0]:g} V to {grid[-1]:g} V")
    curves = []
    for index, current in enumerate(currents):
        values = np.abs(data[:, 2 * index + 1])
        middle = float(np.interp(corner.vdd / 2, grid, values))
        if not 0.8 < middle / current < 1.25:
            raise StudyError(f"{label}: the copy carries {amps(middle)} at vdd/2 against {amps(current)} in its diode")
        curves.append([float(value) for value in values])
    return {"diode": [float(value) for value in diodes], "current": curves}


# Mismatch at tt

def batches(units: int, samples: int) -> list[tuple[int, int]]:
    """(first sample, count) of each batch, so that no deck holds more than BATCH_UNITS device instances.

    The kit's device subcircuits carry their 48 bin models, and ngspice copies them into every instance
    at about 0.85 MB each, so 200 samples of a 40-unit pair in one deck would need about 13 GB.
    """
    count = math.ceil(samples * 2 * units / BATCH_UNITS)
    size = math.ceil(samples / count)
    return [(first, min(size, samples - first)) for first in range(0, samples, size)]


def summed(device: Device, target: str, name: str, quantity: str, within: str) -> list[str]:
    lines = [f"let {target} = {device.parameter(name, 1, quantity, within)}"]
    lines += [f"let {target} = {target} + {device.parameter(name, unit, quantity, within)}"
              for unit in range(2, device.units + 1)]
    return lines


def mirror_batch(corner: Corner, point: Point, count: int, seed: int) -> list[dict]:
    device, current = point.device, point.bias.current
    if device.polarity > 0:
        mirror = [f"iinput vdd input {current!r}", "vinput input gate 0",
                  *device.instances("diode", "gate", "gate", "0", "0"),
                  *device.instances("copy", "output", "gate", "0", "0"),
                  "ehold hold 0 gate 0 1", "voutput hold output 0"]
    else:
        mirror = [f"iinput input 0 {current!r}", "vinput gate input 0",
                  *device.instances("diode", "gate", "gate", "vdd", "vdd"),
                  *device.instances("copy", "output", "gate", "vdd", "vdd"),
                  "ehold hold 0 gate 0 1", "voutput output hold 0"]
    instances = [f"xsample_{index} vdd mirror" for index in range(1, count + 1)]
    prints, names = [], []
    for index in range(1, count + 1):
        within = f"xsample_{index}."
        prints += [f"let error_{index} = i(v.xsample_{index}.voutput)/i(v.xsample_{index}.vinput) - 1"]
        for part in ("diode", "copy"):
            prints += summed(device, f"{part}_vth_{index}", part, "vth", within)
            prints.append(f"let {part}_vth_{index} = {part}_vth_{index}/{device.units}")
        prints += summed(device, f"diode_gm_{index}", "diode", "gm", within)
        prints.append(f"let gm_over_id_{index} = diode_gm_{index}/i(v.xsample_{index}.vinput)")
        names += [f"error_{index}", f"diode_vth_{index}", f"copy_vth_{index}", f"gm_over_id_{index}"]
    prints += [f"print {name}" for name in names]
    label = f"mirror_mismatch.sp, {point.name}, seed {seed}"
    output = run_deck("mirror_mismatch.sp", corner, {"MIRROR": "\n".join(mirror), "INSTANCES": "\n".join(instances),
                                                      "PRINTS": "\n".join(prints)},
                      label, mismatch=True, seed=seed)
    samples = []
    for index in range(1, count + 1):
        error, diode, copy, ratio = wanted(output, [f"error_{index}", f"diode_vth_{index}", f"copy_vth_{index}",
                                                    f"gm_over_id_{index}"], label)
        samples.append({"error": error, "vth": (diode, copy), "gm_over_id": ratio})
    return samples


def pair_batch(corner: Corner, point: Point, count: int, seed: int) -> list[dict]:
    device, bias = point.device, point.bias
    tail = f"itail vdd tail {2 * bias.current!r}" if device.polarity < 0 else f"itail tail 0 {2 * bias.current!r}"
    pair = [tail, f"vgate gate 0 {{{bias.gate}}}", f"vdrain held 0 {{{bias.drain}}}",
            "vsense_first held drain_first 0", "vsense_second held drain_second 0",
            *device.instances("first", "drain_first", "gate", "tail", device.rail),
            *device.instances("second", "drain_second", "gate", "tail", device.rail)]
    instances = [f"xsample_{index} vdd pair" for index in range(1, count + 1)]
    prints, names = [], []
    for index in range(1, count + 1):
        within = f"xsample_{index}."
        for part in ("first", "second"):
            prints.append(f"let {part}_current_{index} = abs(i(v.xsample_{index}.vsense_{part}))")
            prints += summed(device, f"{part}_vth_{index}", part, "vth", within)
            prints.append(f"let {part}_vth_{index} = {part}_vth_{index}/{device.units}")
            prints += summed(device, f"{part}_gm_{index}", part, "gm", within)
        prints += [f"let error_{index} = second_current_{index}/first_current_{index} - 1",
                   f"let offset_{index} = (first_current_{index} - second_current_{index})/"
                   f"((first_gm_{index} + second_gm_{index})/2)",
                   f"let gm_over_id_{index} = first_gm_{index}/first_current_{index}"]
        names += [f"error_{index}", f"first_vth_{index}", f"second_vth_{index}", f"gm_over_id_{index}",
                  f"offset_{index}"]
    prints += [f"print {name}" for name in names]
    label = f"pair_mismatch.sp, {point.name}, seed {seed}"
    output = run_deck("pair_mismatch.sp", corner, {"PAIR": "\n".join(pair), "INSTANCES": "\n".join(instances),
                                                    "PRINTS": "\n".join(prints)},
                      label, mismatch=True, seed=seed)
    samples = []
    for index in range(1, count + 1):
        error, first, second, ratio, offset = wanted(output, [f"error_{index}", f"first_vth_{index}",
                                                              f"second_vth_{index}", f"gm_over_id_{index}",
                                                              f"offset_{index}"], label)
        samples.append({"error": error, "vth": (first, second), "gm_over_id": ratio, "offset": offset})
    return samples


def mismatch_summary(point: Point, parts: list[list[dict]], plan: list[tuple[int, int]]) -> dict:
    samples = [sample for part in parts for sample in part]
    errors = np.array([sample["error"] for sample in samples])
    thresholds = np.array([value for sample in samples for value in sample["vth"]])
    if np.ptp(errors) == 0 or np.ptp(thresholds) == 0:
        raise StudyError(f"{point.name}: the samples did not vary, so the mismatch models were not active")
    if len(np.unique(errors)) != len(errors):
        raise StudyError(f"{point.name}: two samples came out equal, so two batches drew the same numbers")
    sigma_copy = float(np.std(errors, ddof=1))
    sigma_vth = float(np.std(thresholds, ddof=1))
    gm_over_id = float(np.mean([sample["gm_over_id"] for sample in samples]))
    predicted = math.sqrt(2) * gm_over_id * sigma_vth
    summary = {
        "samples": len(samples), "seed": SEED, "batches": len(plan), "samples_per_batch": plan[0][1],
        "sigma_copy": sigma_copy, "sigma_vth": sigma_vth, "mean_copy_error": float(np.mean(errors)),
        "gm_over_id": gm_over_id, "sigma_copy_from_vth": predicted, "copy_over_vth_estimate": sigma_copy / predicted,
        "sigma_beta": math.sqrt(max(0.0, sigma_copy ** 2 / 2 - (gm_over_id * sigma_vth) ** 2)),
        "device": point.device.kind, "w": point.device.w, "l": point.device.l, "units": point.device.units,
        "current": point.bias.current,
    }
    if point.bias.mode == "source":
        offsets = np.array([sample["offset"] for sample in samples])
        summary |= {"sigma_offset": float(np.std(offsets, ddof=1)), "mean_offset": float(np.mean(offsets)),
                    "offset_method": "current difference of the halves divided by the mean gm of one half"}
    return summary


# Resistor

@dataclass(frozen=True)
class ResistorRun:
    corner: Corner
    library: str


def resistor_task(run: ResistorRun, spec: dict) -> dict:
    lengths = spec["lengths"]
    resistors, prints, names = [], [], []
    for index, length in enumerate(lengths, 1):
        resistors += [f"vacross_{index} high_{index} low {{0.3*vdd}}",
                      f"xresistor_{index} high_{index} low 0 {spec['device']} l={length:g}"]
        prints.append(f"let resistance_{index} = (v(high_{index}) - v(low))/(-i(vacross_{index}))")
        names.append(f"resistance_{index}")
    sheet = ""
    if run.library == COMBINED:
        sheet = "vsheet sheet 0 1\nrsheet sheet 0 r={sw_sky130_fd_pr__res_xhigh_po_rs}"
        prints.append("let sheet_resistance = -1/i(vsheet)")
        names.append("sheet_resistance")
    prints.append("print " + " ".join(names))
    set_name = "combined set" if run.library == COMBINED else "kit set"
    label = f"resistor.sp, {set_name}, {run.corner.name}"
    output = run_deck("resistor.sp", run.corner, {"RESISTORS": "\n".join(resistors), "SHEET": sheet,
                                                  "PRINTS": "\n".join(prints)}, label, library=run.library)
    values = wanted(output, names, label)
    nominal = re.findall(r"TNOM = (\S+)", output.log)
    result = {"resistance": values[:len(lengths)], "tnom": float(nominal[-1]) if nominal else math.nan}
    if run.library == COMBINED:
        result["sheet_resistance"] = values[-1]
    return result


def split(lengths: list[float], values: list[float], width: float) -> dict:
    """Body resistance per drawn square and the resistance of one head, from two lengths."""
    (short, long), (low, high) = lengths, values
    per_um = (high - low) / (long - short)
    return {"body_per_square": per_um * width, "head": (low - per_um * short) / 2}


def resistor_mismatch_task(corner: Corner, spec: dict) -> dict:
    count = int(spec["mismatch_samples"])
    instances = [f"xsample_{index} high low pair" for index in range(1, count + 1)]
    prints = [f"let ratio_{index} = i(v.xsample_{index}.vsense_first)/i(v.xsample_{index}.vsense_second) - 1"
              for index in range(1, count + 1)]
    prints += [f"print ratio_{index}" for index in range(1, count + 1)]
    label = f"resistor_mismatch.sp, {corner.name}"
    output = run_deck("resistor_mismatch.sp", corner, {"DEVICE": spec["device"], "LENGTH": f"{spec['mismatch_length']:g}",
                                                       "INSTANCES": "\n".join(instances), "PRINTS": "\n".join(prints)},
                      label, mismatch=True)
    ratios = np.array(wanted(output, [f"ratio_{index}" for index in range(1, count + 1)], label))
    result = {"samples": count, "seed": SEED, "length": spec["mismatch_length"]}
    if np.ptp(ratios) == 0:
        return result | {"sigma_ratio": None, "mean_ratio_error": None,
                         "reason": "the samples did not vary, so the combined set has no active resistor mismatch"}
    return result | {"sigma_ratio": float(np.std(ratios, ddof=1)), "mean_ratio_error": float(np.mean(ratios))}


def combined_coefficients() -> dict:
    """tc1, tc2 and tnom of the res_xhigh_po body model in the combined set, as the file states them."""
    path = pdk_root() / COMBINED_RESISTOR
    body = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s(.*?)^\.ends", path.read_text(), re.S | re.M)
    if not body:
        raise StudyError(f"{COMBINED_RESISTOR} has no sky130_fd_pr__res_xhigh_po")
    found = re.search(rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{(?P<tc1>[^}}]+)\}}\s+tc2\s*=\s*(?P<tc2>{NUMBER})\s+"
                      rf"tnom\s*=\s*(?P<tnom>{NUMBER})\s*$", body[1], re.M | re.I)
    if not found:
        raise StudyError(f"the res_xhigh_po body model in {COMBINED_RESISTOR} has changed")
    linear = re.fullmatch(rf"\s*(?P<constant>{NUMBER})\s*(?P<slope>[-+]\s*{NUMBER})\s*\*\s*(?P<parameter>\w+)\s*",
                          found["tc1"])
    if not linear:
        raise StudyError(f"tc1 = {found['tc1']} of the combined set is not a + b * parameter")
    return {"file": COMBINED_RESISTOR, "tc1_expression": found["tc1"].replace(" ", ""),
            "tc1_constant": float(linear["constant"]), "tc1_slope": float(linear["slope"].replace(" ", "")),
            "tc1_parameter": linear["parameter"], "tc2": float(found["tc2"]), "tnom": float(found["tnom"])}


def kit_set_coefficients() -> dict:
    """tc1, tc2 and tnom of the res_xhigh_po body resistor in the kit's other set, as the file states them."""
    path = pdk_root() / KIT_SET_RESISTOR
    found = re.search(rf"^rbody\s[^\n]*\n\+\s*tc1\s*=\s*(?P<tc1>{NUMBER})\s*\n\+\s*tc2\s*=\s*(?P<tc2>{NUMBER})\s*\n"
                      rf"(?P<comment>\*?)\+\s*tnom\s*=\s*(?P<tnom>{NUMBER})", path.read_text(), re.M | re.I)
    if not found:
        raise StudyError(f"the res_xhigh_po body resistor in {KIT_SET_RESISTOR} has changed")
    return {"file": KIT_SET_RESISTOR, "tc1": float(found["tc1"]), "tc2": float(found["tc2"]),
            "tnom_in_file": float(found["tnom"]), "tnom_commented_out": bool(found["comment"])}


def temperature_factor(tc1: float, tc2: float, tnom: float, temp: float) -> float:
    step = temp - tnom
    return 1 + tc1 * step + tc2 * step ** 2


# Hand checks

def hand_checks(corners: dict[str, Corner], density: dict, noise_check: dict) -> dict:
    tt = corners["tt"]
    thermal = tt.thermal_voltage
    four_kt = 4 * BOLTZMANN * (tt.temp + 273.15)

    # Take the slope factor n from the weak-inversion end of the nfet sweep at l = 2
    points = density["tt"]["nfet_01v8"]["2"]
    low, middle, high = points[0], points[1], points[2]
    slope_factor = (high["vgs"] - low["vgs"]) / (math.log(high["id"] / low["id"]) * thermal)
    weak = {"device": "nfet_01v8", "w": 10, "l": 2, "id": middle["id"], "n": slope_factor,
            "gm": middle["gm"], "gm_estimate": middle["id"] / (slope_factor * thermal),
            "white": middle["white"], "white_estimate": four_kt * slope_factor / 2 * middle["gm"],
            "shot_estimate": 2 * CHARGE * middle["id"]}

    # Take a saturated point in strong inversion from the nfet sweep at l = 8
    strong_point = noise_check["point"]
    strong = {"device": "nfet_01v8", "w": 10, "l": 8, "id": strong_point["id"], "vgs": strong_point["vgs"],
              "vth": strong_point["vth"], "vdsat": strong_point["vdsat"], "vds": strong_point["vds"],
              "gm": strong_point["gm"], "white": strong_point["white"],
              "white_estimate": four_kt * 2 / 3 * strong_point["gm"],
              "white_held": noise_check["device_white"], "white_tnoimod_0": noise_check["device_tnoimod_0_white"]}
    reference = {"resistance": 1e3, "white": noise_check["reference_white"], "white_estimate": four_kt / 1e3}
    return {"weak": weak, "strong": strong, "reference": reference}


def noise_check_task(corner: Corner, point: dict) -> dict:
    device = Device("nfet_01v8", 10, 8)
    circuit = [f"vgate check_gate 0 {point['vgs']:.12g}", f"vdrain check_held 0 {point['vds']:.12g}",
               "vsense check_held check_drain 0", "hcheck check_noise 0 vsense 1",
               *device.instances("check", "check_drain", "check_gate", "0", "0")]
    prints = []
    count = 4
    for label, output in (("reference", "reference_noise"), ("device", "check_noise"), ("device_tnoimod_0", "check_noise")):
        if label == "device_tnoimod_0":
            prints.append(f"altermod m.xcheck_1.m{device.model} tnoimod = 0")
        prints += [f"noise v({output}) vinput dec 1 1e5 1e8", "setplot previous"]
        prints += [f"let {label}_{index} = onoise_spectrum[{index}]" for index in range(count)]
        prints.append("print " + " ".join(f"{label}_{index}" for index in range(count)))
    output = run_deck("noise_check.sp", corner, {"CIRCUIT": "\n".join(circuit), "PRINTS": "\n".join(prints)},
                      f"noise_check.sp, {corner.name}")
    result = {"point": point}
    for label in ("reference", "device", "device_tnoimod_0"):
        values = np.array(wanted(output, [f"{label}_{index}" for index in range(count)], "noise_check.sp")) ** 2
        result[f"{label}_white"] = float(values.min())
    return result


# Data file and results

def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(value[key]) for key in sorted(value)}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    if isinstance(value, bool) or value is None or isinstance(value, (int, str)):
        return value
    if isinstance(value, float):
        if not math.isfinite(value):
            raise StudyError(f"a value of the data file is {value}")
        return float(f"{value:.{DIGITS}g}") + 0.0
    raise StudyError(f"a value of the data file has type {type(value).__name__}")


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
           ["| " + " | ".join(row) + " |" for row in rows] + [""]


def results_text(data: dict, checks: dict, ngspice: str) -> str:
    corners = list(data["corners"])
    points = data["points"]
    lines = [f"Generated by `{COMMAND}`. Do not edit it by hand.", "",
             "# Device data: simulated figures", "",
             f"Every figure was printed by {ngspice} on the SKY130 models of PDK_ROOT, or computed from its output "
             "with numpy, and the same values stand in hingecells/analysis/devices.json.", "",
             "## Corners", ""]
    lines += table(["corner", "conditions", "section of the combined library"],
                   [[name, data["corners"][name]["conditions"], data["models"]["sections"][name]] for name in corners])

    # Tabulate the points at every corner
    lines += ["## Operating points", "",
              "Each table gives every named point at one corner. Currents, gm and capacitances are those of the "
              "whole device (all units). The white noise and kf are those of its drain current.", ""]
    for corner in corners:
        rows = []
        for name, point in points.items():
            values = point[corner]
            rows.append([name, f"{point['units']} x {point['w']:g}/{point['l']:g}", amps(values["id"]),
                         f"{values['vgs']:.3f}", f"{values['vth']:.3f}", f"{values['vdsat']:.3f}",
                         f"{values['vds']:.3f}", f"{values['vbs']:.3f}", f"{values['gm_over_id']:.2f}",
                         f"{1e6 * values['gm']:.3g}", f"{1e12 * values['cgg']:.3g}", f"{values['white']:.3g}",
                         f"{values['kf']:.3g}", f"{values['ef']:.3f}"])
        lines += [f"### {corner} ({data['corners'][corner]['conditions']})", ""]
        lines += table(["point", "units x w/l", "id", "vgs (V)", "vth (V)", "vdsat (V)", "vds (V)", "vbs (V)",
                        "gm/id (1/V)", "gm (uS)", "cgg (pF)", "white (A2/Hz)", "kf", "ef"], rows)

    # Tabulate the pair sources and tail headroom
    pairs = [name for name, point in points.items() if point["bias"] == "source"]
    lines += ["## Pair sources and tail headroom", "",
              "The source voltage of each pair point and the headroom it leaves its tail, vdd minus the source "
              "for a pfet pair and the source itself for an nfet pair.", ""]
    lines += table(["point"] + [f"{corner} source (V)" for corner in corners] + [f"{corner} headroom (V)"
                                                                                    for corner in corners],
                   [[name] + [f"{points[name][corner]['source']:.3f}" for corner in corners] +
                    [f"{points[name][corner]['tail_headroom']:.3f}" for corner in corners] for name in pairs])
    lines += table(["point", "gate capacitance cgg at tt (pF)", "cgs (pF)", "cgb (pF)", "cgd (fF)"],
                   [[name, f"{1e12 * points[name]['tt']['cgg']:.3f}", f"{1e12 * points[name]['tt']['cgs']:.3f}",
                     f"{1e12 * points[name]['tt']['cgb']:.3f}", f"{1e15 * points[name]['tt']['cgd']:.3f}"]
                    for name in pairs])

    # Tabulate the divider
    divider = points["divider_unit"]
    levels = list(divider["tt"]["conductance"])
    lines += ["## Divider unit", "",
              f"Conductance of one {divider['w']:g}/{divider['l']:g} unit, drain current over "
              f"{1e3 * divider['vds']:g} mV, with its source at vlo, and the current of the {divider['group_units']} "
              "units of M1 out of their other terminal when it sits at 0 V.", ""]
    lines += table(["corner"] + [f"G at vlo = {level} V (uS)" for level in levels] +
                   [f"M1 current at 0 V, vlo = {level} V (uA)" for level in levels],
                   [[corner] + [f"{1e6 * divider[corner]['conductance'][level]:.4f}" for level in levels] +
                    [f"{1e6 * divider[corner]['m1_curve'][level][-1][1]:.2f}" for level in levels]
                    for corner in corners])

    # Tabulate the gate limits
    copies = [name for name, point in points.items() if "gate_limits" in point and name.endswith("_30u")]
    lines += ["## Copies with the gate near the far rail", "",
              "Drain current of each copy and cascode at its vds with its gate 0.10, 0.15 or 0.20 V from the far "
              "rail (the nfet gate at vdd minus the step, the pfet gate at the step).", ""]
    rows = []
    for name in copies:
        for step in points[name]["tt"]["current_at_gate_limit"]:
            rows.append([name.removesuffix("_30u"), step] +
                        [f"{1e6 * points[name][corner]['current_at_gate_limit'][step]:.2f}" for corner in corners])
    lines += table(["device", "step (V)"] + [f"{corner} (uA)" for corner in corners], rows)

    # Tabulate the mismatch
    lines += ["## Mismatch at tt", "",
              "sigma_copy is the standard deviation of the copy current over the diode current (of the second "
              "half's current over the first for a pair). sigma_vth is that of one whole device's threshold, the "
              "mean over its units. The estimate is sqrt(2) gm/Id sigma_vth.", ""]
    rows = []
    for name, summary in data["mismatch"].items():
        offset = f"{1e3 * summary['sigma_offset']:.4f}" if "sigma_offset" in summary else ""
        rows.append([name, f"{summary['samples']} in {summary['batches']}", f"{100 * summary['sigma_copy']:.4f}",
                     f"{100 * summary['mean_copy_error']:+.4f}", f"{1e3 * summary['sigma_vth']:.4f}",
                     f"{summary['gm_over_id']:.2f}", f"{100 * summary['sigma_copy_from_vth']:.4f}",
                     f"{summary['copy_over_vth_estimate']:.3f}", f"{100 * summary['sigma_beta']:.4f}", offset])
    lines += table(["point", "samples in batches", "sigma_copy (%)", "mean error (%)", "sigma_vth (mV)",
                    "gm/id (1/V)", "estimate (%)", "sigma_copy / estimate", "sigma_beta (%)", "sigma_offset (mV)"],
                   rows)

    # Tabulate the resistor
    resistor = data["resistor"]
    lengths = resistor["lengths"]
    lines += ["## Resistor", "",
              f"{resistor['device']} (w = {resistor['w']:g} um) at l = {lengths[0]:g} and {lengths[1]:g} um, "
              "with one end at vdd/2 and 0.3 vdd across it. Body per square and head come from the two lengths, "
              "the body by drawn squares.", ""]
    lines += table(["corner", "rs parameter (ohm)"] + [f"R at l = {length:g} (ohm)" for length in lengths] +
                   ["body per square (ohm)", "one head (ohm)", "R / R(tt) at l = 50"],
                   [[corner, f"{resistor['split'][corner]['sheet_parameter']:.0f}"] +
                    [f"{value:.1f}" for value in resistor["simulated"][corner]] +
                    [f"{resistor['split'][corner]['body_per_square']:.1f}", f"{resistor['split'][corner]['head']:.1f}",
                     f"{resistor['simulated'][corner][1] / resistor['simulated']['tt'][1]:.4f}"]
                    for corner in corners])
    combined = resistor["coefficients"]["combined"]
    kit = resistor["coefficients"]["kit_set"]
    rows = []
    for temp in resistor["combined_temperature"]:
        stated = temperature_factor(combined["tc1"]["tt"], combined["tc2"], combined["tnom"], float(temp)) / \
            temperature_factor(combined["tc1"]["tt"], combined["tc2"], combined["tnom"], 27.0)
        rows.append([temp] + [f"{value:.1f}" for value in resistor["combined_temperature"][temp]] +
                    [f"{resistor['combined_temperature_ratio'][temp][1]:.4f}"] +
                    [f"{value:.1f}" for value in resistor["kit_set"][temp]] +
                    [f"{resistor['kit_set_ratio'][temp][1]:.4f}",
                     f"{temperature_factor(kit['tc1'], kit['tc2'], kit['tnom'], float(temp)):.4f}",
                     f"{stated:.4f}"])
    lines += ["The same resistors at tt process and typical passives, with both model sets. The kit set's "
              f"tc column is 1 + tc1 dT + tc2 dT^2 with its tc1 = {kit['tc1']:g}, tc2 = {kit['tc2']:g} and "
              f"tnom = {kit['tnom']:g} C. The last column applies the combined set's stated body coefficient "
              f"(tc1 = {combined['tc1']['tt']:.4g} at tt, tnom = {combined['tnom']:g} C), which ngspice does not "
              "apply, relative to 27 C.", ""]
    lines += table(["temp (C)"] + [f"combined, l = {length:g} (ohm)" for length in lengths] +
                   ["combined ratio to 27 C, l = 50"] + [f"kit set, l = {length:g} (ohm)" for length in lengths] +
                   ["kit set ratio to 27 C, l = 50", "kit set tc", "combined set's stated tc"], rows)
    mismatch = resistor["mismatch"]
    if mismatch["sigma_ratio"] is None:
        lines += [f"R2/R1 mismatch: {mismatch['reason']}.", ""]
    else:
        lines += table(["figure", "value"], [
            ["samples, seed", f"{mismatch['samples']}, {mismatch['seed']}"],
            [f"sigma of R2/R1, two l = {mismatch['length']:g} resistors", f"{100 * mismatch['sigma_ratio']:.4f} %"],
            ["mean of R2/R1 - 1", f"{100 * mismatch['mean_ratio_error']:+.4f} %"],
            ["kit body coefficient 4.64 % / sqrt(w l) x sqrt(2)",
             f"{100 * 0.0464 / math.sqrt(resistor['w'] * mismatch['length']) * math.sqrt(2):.4f} %"]])

    # Tabulate gm/Id of the sweep at tt
    # Tabulate the cascoded stages at 24 uA
    lines += ["## Cascoded copy stages", "",
              "The copy error of each stage at 24 uA: its current with the cascode's drain at the voltage of the "
              "column over its current with the drain at vdd/2, less 1. The diode column is the gate that a "
              "diode-connected stage takes at that current, the node a conveyor's mirror holds its copy's main "
              "device at.", ""]
    rows = []
    for name, stage in data["stages"].items():
        index = stage["currents"].index(24e-6)
        for corner in corners:
            values = stage[corner]
            drain, current = np.array(values["drain"]), np.array(values["current"][index])
            middle = np.interp(data["corners"][corner]["vdd"] / 2, drain, current)
            errors = [100 * (np.interp(level, drain, current) / middle - 1)
                      for level in (0.2, 0.3, 0.6, data["corners"][corner]["vdd"] - 0.3)]
            rows.append([name, corner, f"{values['diode'][index]:.3f}"] + [f"{error:+.4f} %" for error in errors])
    lines += table(["stage", "corner", "diode (V)", "drain 0.2 V", "drain 0.3 V", "drain 0.6 V", "drain vdd - 0.3 V"],
                   rows)

    lines += ["## gm/Id of the density sweep at tt", "",
              "One w = 10 um device at |vds| = 0.5 V. Columns are lengths in um.", ""]
    for kind in data["density"]["tt"]:
        sweep = data["density"]["tt"][kind]
        lengths = sorted(sweep, key=float)
        longest = max(sweep.values(), key=len)
        rows = [[amps(longest[index]["id"])] + [f"{sweep[length][index]['gm_over_id']:.2f}"
                                                if index < len(sweep[length]) else "left out"
                                                for length in lengths]
                for index in range(len(longest))]
        lines += [f"### {kind}", ""] + table(["id"] + [f"l = {length}" for length in lengths], rows)

    # Tabulate the hand checks
    weak, strong, reference = checks["weak"], checks["strong"], checks["reference"]
    lines += ["## Hand checks", "",
              f"Weak inversion, nfet_01v8 10/{weak['l']:g} at tt. The slope of vgs against ln(id) over the first "
              f"three points of the sweep gives n = {weak['n']:.3f}.", ""]
    lines += table(["figure", "simulated", "hand", "ratio"], [
        [f"gm at {amps(weak['id'])}, id / (n kT/q)", f"{weak['gm']:.4g} S", f"{weak['gm_estimate']:.4g} S",
         f"{weak['gm'] / weak['gm_estimate']:.3f}"],
        ["white drain noise, 4 k T (n/2) gm", f"{weak['white']:.4g} A2/Hz", f"{weak['white_estimate']:.4g} A2/Hz",
         f"{weak['white'] / weak['white_estimate']:.3f}"],
        ["white drain noise, 2 q id", f"{weak['white']:.4g} A2/Hz", f"{weak['shot_estimate']:.4g} A2/Hz",
         f"{weak['white'] / weak['shot_estimate']:.3f}"]])
    lines += [f"Strong inversion, nfet_01v8 10/{strong['l']:g} at tt and {amps(strong['id'])}, vgs = "
              f"{strong['vgs']:.3f} V, vth = {strong['vth']:.3f} V, vdsat = {strong['vdsat']:.3f} V at "
              f"vds = {strong['vds']:.2f} V. noise_check.sp holds the same device at the same voltages, measures a "
              "1 kOhm resistor through the same sense, and then switches the device's thermal noise model to "
              "tnoimod = 0 with altermod.", ""]
    lines += table(["figure", "simulated", "hand", "ratio"], [
        ["white drain noise, 4 k T (2/3) gm", f"{strong['white']:.4g} A2/Hz", f"{strong['white_estimate']:.4g} A2/Hz",
         f"{strong['white'] / strong['white_estimate']:.3f}"],
        ["same, held in noise_check.sp", f"{strong['white_held']:.4g} A2/Hz", f"{strong['white_estimate']:.4g} A2/Hz",
         f"{strong['white_held'] / strong['white_estimate']:.3f}"],
        ["same with tnoimod = 0", f"{strong['white_tnoimod_0']:.4g} A2/Hz", f"{strong['white_estimate']:.4g} A2/Hz",
         f"{strong['white_tnoimod_0'] / strong['white_estimate']:.3f}"],
        ["1 kOhm resistor, 4 k T / R", f"{reference['white']:.5g} A2/Hz", f"{reference['white_estimate']:.5g} A2/Hz",
         f"{reference['white'] / reference['white_estimate']:.5f}"]])
    return "\n".join(lines).rstrip() + "\n"


def ngspice_version() -> str:
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    found = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    return found[0] if found else "ngspice"


def main() -> int:
    started = time.monotonic()
    try:
        configuration = tomllib.loads(POINTS.read_text())
        corners = read_corners(configuration.get("corner", []))
        by_name = {corner.name: corner for corner in corners}
        if "tt" not in by_name:
            raise StudyError("no corner is named tt")
        tt = by_name["tt"]
        points = [read_point(entry) for entry in configuration["point"]]
        named = {point.name: point for point in points}
        if len(named) != len(points):
            raise StudyError("a point is named twice in points.toml")
        density_spec = configuration["density"]
        mismatch_spec = configuration["mismatch"]
        resistor_spec = configuration["resistor"]
        for name in mismatch_spec["points"]:
            if name not in named or named[name].bias.mode not in ("gate", "source"):
                raise StudyError(f"mismatch point {name} is not a point of mode gate or source")
        print(f"device data at {len(corners)} corners: {', '.join(corner.describe() for corner in corners)}",
              flush=True)

        # Plan every run, the longest first
        tasks, keys = [], []
        kit_runs = [ResistorRun(Corner(f"tt_{temp:g}c", "tt", tt.vdd, temp), KIT_SET)
                    for temp in resistor_spec["temperatures"]]
        for run in kit_runs:
            tasks.append((resistor_task, run, resistor_spec))
            keys.append(("kit_set", run.corner.temp))
        plans = {}
        for name in mismatch_spec["points"]:
            point = named[name]
            plans[name] = batches(point.device.units, int(mismatch_spec["samples"]))
            for number, (_, count) in enumerate(plans[name], 1):
                function = mirror_batch if point.bias.mode == "gate" else pair_batch
                tasks.append((function, tt, point, count, SEED + number - 1))
                keys.append(("mismatch", name, number))
        for corner in corners:
            for kind in density_spec["devices"]:
                for length in density_spec["lengths"]:
                    tasks.append((density_task, corner, kind, length, density_spec))
                    keys.append(("density", corner.name, kind, f"{float(length):g}"))
        limits = {}
        for corner in corners:
            for point in points:
                tasks.append((point_task, corner, point))
                keys.append(("point", corner.name, point.name))
                if point.bias.mode == "fixed":
                    tasks.append((divider_task, corner, point))
                    keys.append(("divider", corner.name, point.name))
                if "gate_limits" in point.spec:
                    size = (point.device, float(point.spec["vds"]), tuple(map(float, point.spec["gate_limits"])))
                    limits.setdefault((corner.name, size), []).append(point.name)
        for (corner_name, size), _ in limits.items():
            tasks.append((gate_limit_task, by_name[corner_name], *size))
            keys.append(("limit", corner_name, size))
        for corner in corners:
            tasks.append((resistor_task, ResistorRun(corner, COMBINED), resistor_spec))
            keys.append(("simulated", corner.name))
        temperature_corners = [Corner(f"tt_{temp:g}c", "tt", tt.vdd, temp) for temp in resistor_spec["temperatures"]]
        for corner in temperature_corners:
            tasks.append((resistor_task, ResistorRun(corner, COMBINED), resistor_spec))
            keys.append(("combined_temperature", corner.temp))
        tasks.append((resistor_mismatch_task, tt, resistor_spec))
        keys.append(("resistor_mismatch",))
        stage_spec = configuration["stage"]
        stages = [read_stage(entry) for entry in stage_spec["size"]]
        if len({stage.name for stage in stages}) != len(stages):
            raise StudyError("a stage is named twice in points.toml")
        stage_currents = [float(current) for current in stage_spec["currents"]]
        if sorted(stage_currents) != stage_currents or len(set(stage_currents)) != len(stage_currents):
            raise StudyError("the stage currents do not rise")
        for corner in corners:
            for stage in stages:
                for number, group in enumerate(stage_batches(stage, stage_currents)):
                    tasks.append((stage_task, corner, stage, group, stage_spec))
                    keys.append(("stage", corner.name, stage.name, number))
        print(f"running {len(tasks)} tasks, {WORKERS} at a time", flush=True)
        results = dict(zip(keys, run_all(tasks)))

        # Assemble the density sweeps and the points
        density, omitted = {}, []
        for corner in corners:
            for kind in density_spec["devices"]:
                for length in density_spec["lengths"]:
                    key = f"{float(length):g}"
                    records, dropped = results[("density", corner.name, kind, key)]
                    density.setdefault(corner.name, {}).setdefault(kind, {})[key] = records
                    omitted += [{"corner": corner.name, "device": kind, "l": float(length), "id": current}
                                for current in dropped]
        if omitted:
            print(f"density: {len(omitted)} points need |vgs| beyond {GATE_SWEEP:g} V and are left out", flush=True)
        point_data = {}
        for point in points:
            entry = point.record()
            for corner in corners:
                values = dict(results[("point", corner.name, point.name)])
                if point.bias.mode == "fixed":
                    values |= results[("divider", corner.name, point.name)]
                if "gate_limits" in point.spec:
                    size = (point.device, float(point.spec["vds"]), tuple(map(float, point.spec["gate_limits"])))
                    values["current_at_gate_limit"] = results[("limit", corner.name, size)]
                entry[corner.name] = values
            point_data[point.name] = entry

        # Reduce the mismatch samples
        mismatch = {}
        for name in mismatch_spec["points"]:
            parts = [results[("mismatch", name, number)] for number in range(1, len(plans[name]) + 1)]
            mismatch[name] = mismatch_summary(named[name], parts, plans[name])
        print("mismatch: " + ", ".join(f"{name} {100 * summary['sigma_copy']:.3f} %"
                                        for name, summary in mismatch.items()), flush=True)

        # Gather the resistor figures
        lengths = [float(length) for length in resistor_spec["lengths"]]
        width = float(resistor_spec["w"])
        combined = combined_coefficients()
        kit = kit_set_coefficients()
        kit_nominal = {results[("kit_set", temp)]["tnom"] for temp in resistor_spec["temperatures"]}
        if len(kit_nominal) != 1 or not all(math.isfinite(value) for value in kit_nominal):
            raise StudyError("the kit set runs gave no single TNOM")
        kit["tnom"] = kit_nominal.pop()
        kit["note"] = ("tc1 and tc2 stand on the body resistor's instance line. The file's tnom line is commented out, "
                       f"so ngspice applies them about its default TNOM of {kit['tnom']:g} C, as the kit set runs "
                       "print.") if kit["tnom_commented_out"] else "tnom as the file states it."
        sheets = {corner.name: results[("simulated", corner.name)]["sheet_resistance"] for corner in corners}
        combined["tc1"] = {name: combined["tc1_constant"] + combined["tc1_slope"] * sheet
                           for name, sheet in sheets.items()}
        combined["note"] = (f"tc1 depends on {combined['tc1_parameter']}, the sheet resistance parameter of the "
                            "corner, and is evaluated here at each corner's value. ngspice drops these coefficients "
                            "because the body resistor's value is written as a function of node voltages, so the "
                            "combined set's simulated values carry no temperature coefficient.")
        temperature_key = {temp: f"{float(temp):g}" for temp in resistor_spec["temperatures"]}
        kit_values = {temperature_key[temp]: results[("kit_set", temp)]["resistance"]
                      for temp in resistor_spec["temperatures"]}
        combined_values = {temperature_key[temp]: results[("combined_temperature", float(temp))]["resistance"]
                           for temp in resistor_spec["temperatures"]}
        if "27" not in kit_values:
            raise StudyError("the resistor temperatures leave out 27 C, the reference of the ratios")
        resistor = {
            "device": resistor_spec["device"], "w": width, "lengths": lengths,
            "conditions": "One end at vdd/2, the other at vdd/2 + 0.3 vdd, substrate at 0 V. R is the voltage "
                          "across the resistor over its current.",
            "simulated": {corner.name: results[("simulated", corner.name)]["resistance"] for corner in corners},
            "split": {corner.name: split(lengths, results[("simulated", corner.name)]["resistance"], width) |
                      {"sheet_parameter": sheets[corner.name]} for corner in corners},
            "combined_temperature": combined_values,
            "combined_temperature_ratio": {key: [value / reference for value, reference in
                                                 zip(values, combined_values["27"])]
                                           for key, values in combined_values.items()},
            "kit_set": kit_values,
            "kit_set_ratio": {key: [value / reference for value, reference in zip(values, kit_values["27"])]
                              for key, values in kit_values.items()},
            "kit_set_split": {key: split(lengths, values, width) for key, values in kit_values.items()},
            "tc1": kit["tc1"], "tc2": kit["tc2"], "tnom": kit["tnom"],
            "tc_source": "kit_set, the coefficients that ngspice applies in the kit's other model set",
            "coefficients": {"combined": combined, "kit_set": kit},
            "mismatch": results[("resistor_mismatch",)],
        }

        # Join the stage batches
        stage_data = {}
        for stage in stages:
            entry = stage.record(stage_spec)
            for corner in corners:
                parts = [results[("stage", corner.name, stage.name, number)]
                         for number in range(len(stage_batches(stage, stage_currents)))]
                entry[corner.name] = {"drain": [float(value) for value in stage_grid(corner, stage_spec)],
                                      "diode": [value for part in parts for value in part["diode"]],
                                      "current": [curve for part in parts for curve in part["current"]]}
            stage_data[stage.name] = entry

        # Hand-check the weak- and strong-inversion ends
        strong = density["tt"]["nfet_01v8"]["8"]
        point = min(strong, key=lambda values: abs(values["id"] - 10e-6))
        noise_check = noise_check_task(tt, point)
        checks = hand_checks(by_name, density, noise_check)

        seconds = time.monotonic() - started
        ngspice = ngspice_version()
        models = {
            "pdk_root": "the PDK_ROOT environment variable",
            "library": COMBINED,
            "sections": {corner.name: section_words(corner) for corner in corners},
            "mismatch_section": section_words(tt, mismatch=True),
            "kit_set": {"library": KIT_SET, "section": "tt", "use": "the resistor only, at tt with typical passives"},
            "simulator": ngspice,
            "settings": "one ngspice thread a run, ngbehavior=hsa, .option seed=1, and .option seed=k in batch k "
                        "of a mismatch point",
        }
        data = {
            "generated": f"Generated by `{COMMAND}`. Do not edit it by hand.",
            "models": rounded(models),
            "corners": rounded({corner.name: corner.record() for corner in corners}),
            "density": rounded(density),
            "density_omitted": rounded({"vgs_limit": GATE_SWEEP, "points": omitted}),
            "points": rounded(point_data),
            "mismatch": rounded(mismatch),
            "resistor": rounded(resistor),
            "stages": rounded(stage_data),
        }
        OUTPUT.parent.mkdir(parents=True, exist_ok=True)
        OUTPUT.write_text(json.dumps(data, indent=1) + "\n")
        RESULTS.write_text(results_text(data, rounded(checks), ngspice))
    except StudyError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    print(f"wrote {OUTPUT.relative_to(ROOT)} and {RESULTS.relative_to(ROOT)} in {seconds / 60:.1f} minutes",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
