"""Hand estimate of a triode unit's on-resistance from the kit's model cards."""

from __future__ import annotations

import argparse
import ast
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROGRAM = "python -m hingecells.analysis.triode"
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
COMBINED = Path("sky130A") / "libs.tech" / "combined"
MODELS = Path("continuous") / "models_fet.spice"
GLOBALS = Path("continuous") / "models_global.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
PERMITTIVITY = 8.8541878128e-12

# The library section sets these before it reads the files; mismatch and Monte Carlo stay off
SWITCHES = {"mc_mm_switch": 0.0, "mc_pr_switch": 0.0, "corner_factor": 1.0, "process_mc_factor": 1.0,
            "mismatch_factor": 1.0}

# Card fields that the estimate reads, and those that are binned in length and width
FIELDS = ("level", "lmin", "lmax", "wmin", "wmax", "binunit", "mobmod", "toxe", "epsrox", "ndep", "phin",
          "lint", "wint", "xl", "xw", "vth0", "k1", "k2", "k3", "k3b", "w0", "u0", "ua", "ub", "uc",
          "tnom", "kt1", "kt1l", "kt2", "ute", "ua1", "ub1", "uc1")
BINNED = ("vth0", "k1", "k2", "k3", "k3b", "w0", "u0", "ua", "ub", "uc", "kt1", "kt1l", "kt2", "ute",
          "ua1", "ub1", "uc1")

# The divider's bias: gate on at vdd, source at vlo, drain 50 mV above it, body at vss
VLO = 0.3
VDS = 0.05


class ModelError(Exception):
    """A kit file that is missing or garbled, or a device, size or bias that the estimate cannot take."""


@dataclass(frozen=True)
class Estimate:
    """The on-resistance at one bias and the figures it is made of."""

    ron: float
    vth: float
    mobility: float
    overdrive: float
    leff: float
    weff: float
    card: str


# Kit files

def kit_folder(root: Path | str | None = None) -> Path:
    """The combined model folder of the kit, under $PDK_ROOT unless given."""
    if root is not None:
        return Path(root)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is not set")
    return Path(pdk) / COMBINED


def read(path: Path) -> str:
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise ModelError(f"{path} is empty")
    return text


def statements(text: str) -> list[str]:
    """SPICE statements with their + continuations joined, comments and blank lines dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ModelError("a continuation line opens the file")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}(?:\s*[-+*/]\s*[^=]*?(?=\s+[A-Za-z_]\w*\s*=|$))?|\S+)")


def assignments(text: str) -> dict[str, str]:
    """name = value pairs of one statement, names in lower case and values as written."""
    return {name.lower(): value.strip() for name, value in ASSIGNMENT.findall(text)}


def global_parameters(text: str) -> dict[str, str]:
    """Every .param of a file, unevaluated."""
    table = {}
    for statement in statements(text):
        if statement.lower().startswith(".param"):
            table.update(assignments(statement[len(".param"):]))
    return table


# Expressions

FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs,
             "agauss": lambda mean, *rest: mean, "gauss": lambda mean, *rest: mean}


class Scope:
    """Parameters by name, evaluated when first asked for."""

    def __init__(self, *tables: dict[str, str], values: dict[str, float] | None = None):
        self.tables = tables
        self.values = dict(values or {})
        self.pending: set[str] = set()

    def __getitem__(self, name: str) -> float:
        name = name.lower()
        if name in self.values:
            return self.values[name]
        for table in self.tables:
            if name in table:
                break
        else:
            raise ModelError(f"parameter {name} is not defined")
        if name in self.pending:
            raise ModelError(f"parameter {name} is defined through itself")
        self.pending.add(name)
        try:
            value = evaluate(table[name], self, name)
        finally:
            self.pending.discard(name)
        self.values[name] = value
        return value


def evaluate(text: str, scope: Scope, name: str) -> float:
    """A number or a brace expression of + - * / ** and the kit's functions, nominal draws for random ones."""
    source = text.replace("{", "(").replace("}", ")").replace("'", "").replace('"', "")
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise ModelError(f"{name} = {text} is garbled") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            return scope[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = walk(node.left), walk(node.right)
            try:
                if isinstance(node.op, ast.Add):
                    return left + right
                if isinstance(node.op, ast.Sub):
                    return left - right
                if isinstance(node.op, ast.Mult):
                    return left * right
                if isinstance(node.op, ast.Div):
                    return left / right
                return left ** right
            except ZeroDivisionError:
                raise ModelError(f"{name} = {text} divides by zero") from None
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return float(FUNCTIONS[node.func.id.lower()](*[walk(argument) for argument in node.args]))
        raise ModelError(f"{name} = {text} is garbled")

    value = walk(tree)
    if not isinstance(value, float) or not math.isfinite(value):
        raise ModelError(f"{name} = {text} is not a finite number")
    return value


# Model cards

def subcircuit(text: str, device: str) -> list[str]:
    """The statements of the kit's subcircuit of one device."""
    name = f"sky130_fd_pr__{device}".lower()
    body: list[str] | None = None
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif body is not None and keyword == ".ends":
            return body
        elif body is not None:
            body.append(statement)
    raise ModelError(f"the models hold no complete subcircuit {name}")


def cards(body: list[str]) -> dict[str, dict[str, str]]:
    """Each .model of a subcircuit by name, with its type and fields."""
    table = {}
    for statement in body:
        words = statement.split()
        if words[0].lower() == ".model" and len(words) >= 3:
            fields = assignments(" ".join(words[3:]))
            fields["type"] = words[2].lower()
            table[words[1].lower()] = fields
    return table


def choose(models: dict[str, dict[str, str]], scope: Scope, length: float, width: float) -> str:
    """The one card whose bin holds the drawn length and width, in metres."""
    found = []
    for name, fields in models.items():
        bounds = Scope(fields, *scope.tables, values=SWITCHES)
        try:
            lmin, lmax, wmin, wmax = (bounds[key] for key in ("lmin", "lmax", "wmin", "wmax"))
        except ModelError as error:
            raise ModelError(f"card {name}: {error}") from None
        if lmin <= length < lmax and wmin <= width < wmax:
            found.append(name)
    if len(found) != 1:
        raise ModelError(f"{len(found)} cards hold l = {length * 1e6:g} um and w = {width * 1e6:g} um")
    return found[0]


def instance(body: list[str]) -> dict[str, str]:
    """The instance parameters of the subcircuit's transistor line, such as delvto."""
    for statement in body:
        if statement[0].lower() == "m":
            return assignments(statement)
    raise ModelError("the subcircuit holds no transistor")


def local_parameters(body: list[str]) -> dict[str, str]:
    table = {}
    for statement in body:
        if statement.lower().startswith(".param"):
            table.update(assignments(statement[len(".param"):]))
    return table


# Estimate

def on_resistance(device: str = "nfet_01v8", w: float = 0.5, l: float = 14.0, gate: float = 1.8,
                  drain: float = VLO + VDS, source: float = VLO, body: float = 0.0, process: str = "tt",
                  temp: float = 27.0, root: Path | str | None = None) -> Estimate:
    """Drain-source resistance of one finger of w by l um in strong-inversion triode, from the kit's card.

    The card is the one of the kit's bins that holds the size. Its threshold takes the body effect
    (k1, k2), the narrow-width term (k3, k3b) and the temperature terms (kt1, kt1l, kt2), and its
    mobility the vertical-field terms of mobmod 0 (ua, ub, uc) and ute, ua1, ub1 and uc1. It leaves
    out BSIM4's lower effective oxide capacitance for the depth of the inversion charge, Abulk,
    velocity saturation and series resistance, which all lower the current, and the
    short-channel terms, which are negligible at l = 14 um. It therefore reads a few percent below
    ngspice.
    """
    if process not in PROCESSES:
        raise ModelError(f"process {process!r} is none of {', '.join(PROCESSES)}")
    if w <= 0 or l <= 0:
        raise ModelError(f"w = {w} um and l = {l} um must both be positive")
    folder = kit_folder(root)
    shared = global_parameters(read(folder / f"continuous/parameters_fet_{process}.spice"))
    shared = global_parameters(read(folder / GLOBALS)) | shared
    body_lines = subcircuit(read(folder / MODELS), device)
    local = local_parameters(body_lines) | {"l": str(l), "w": str(w), "nf": "1", "mult": "1"}
    scope = Scope(local, shared, values=SWITCHES)

    # Take the card of the bin that holds the size
    models = cards(body_lines)
    if not models:
        raise ModelError(f"the subcircuit of {device} holds no model card")
    name = choose(models, scope, l * 1e-6, w * 1e-6)
    card = models[name]
    if card["type"] != "nmos":
        raise ModelError(f"card {name} is {card['type']}; the estimate takes nmos cards only")
    values = Scope(card, *scope.tables, values=SWITCHES)
    field = {}
    for key in FIELDS:
        try:
            field[key] = values[key]
        except ModelError as error:
            raise ModelError(f"card {name}, field {key}: {error}") from None
    if field["level"] != 54 or field["mobmod"] != 0:
        raise ModelError(f"card {name} is level {field['level']:g}, mobmod {field['mobmod']:g}; "
                         "the estimate follows BSIM4 with mobmod 0")
    delvto = evaluate(instance(body_lines).get("delvto", "0"), scope, "delvto")

    # Bin the card's fields with the effective length and width
    leff = l * 1e-6 + field["xl"] - 2 * field["lint"]
    weff = w * 1e-6 + field["xw"] - 2 * field["wint"]
    if leff <= 0 or weff <= 0:
        raise ModelError(f"card {name} leaves no effective length or width")
    unit = 1e-6 if field["binunit"] == 1 else 1.0
    for key in BINNED:
        length_term, width_term, both_term = (values[prefix + key] if prefix + key in card else 0.0
                                              for prefix in "lwp")
        field[key] += length_term * unit / leff + width_term * unit / weff + both_term * unit ** 2 / (leff * weff)

    # Set the surface potential at the card's nominal temperature, as BSIM4 does
    nominal = field["tnom"] + KELVIN
    thermal = BOLTZMANN * nominal / CHARGE
    gap = 1.16 - 7.02e-4 * nominal ** 2 / (nominal + 1108.0)
    intrinsic = 1.45e10 * (nominal / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * thermal))
    potential = 0.4 + thermal * math.log(field["ndep"] / intrinsic) + field["phin"]

    # Threshold with the body below the source, the narrow width and the temperature
    vbs = body - source
    if vbs > 0:
        raise ModelError(f"the body sits {vbs:g} V above the source")
    ratio = (temp + KELVIN) / nominal - 1
    vth = (field["vth0"] + delvto + field["k1"] * (math.sqrt(potential - vbs) - math.sqrt(potential))
           - field["k2"] * vbs + (field["k3"] + field["k3b"] * vbs) * field["toxe"] / (weff + field["w0"]) * potential
           + (field["kt1"] + field["kt1l"] / leff + field["kt2"] * vbs) * ratio)

    # Mobility under the vertical field
    vgs, vds = gate - source, drain - source
    overdrive = vgs - vth
    if overdrive < 0.2:
        raise ModelError(f"an overdrive of {overdrive:.3f} V is not strong inversion")
    if not 0 < vds < overdrive / 4:
        raise ModelError(f"vds = {vds:g} V is not deep triode at an overdrive of {overdrive:.3f} V")
    u0 = field["u0"] * ((temp + KELVIN) / nominal) ** field["ute"]
    ua = field["ua"] + field["ua1"] * ratio
    ub = field["ub"] + field["ub1"] * ratio
    uc = field["uc"] + field["uc1"] * ratio
    vertical = (overdrive + 2 * vth) / field["toxe"]
    mobility = u0 / (1 + (ua + uc * vbs) * vertical + ub * vertical ** 2)
    if mobility <= 0:
        raise ModelError(f"card {name} gives no positive mobility")

    # Resistance of the channel at half the drain step
    capacitance = field["epsrox"] * PERMITTIVITY / field["toxe"]
    conductance = mobility * capacitance * weff / leff * (overdrive - vds / 2)
    return Estimate(1 / conductance, vth, mobility, overdrive, leff, weff, name)


def corners(path: Path = LIMITS) -> list[dict]:
    """The corners of the locked specification."""
    try:
        table = tomllib.loads(read(path))
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path} is garbled: {error}") from None
    found = table.get("corner")
    if not isinstance(found, list) or not found:
        raise ModelError(f"{path} names no corner")
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Print the hand estimate of the triode unit's "
                                     "on-resistance at the divider's bias at each corner of "
                                     "signoff/primitives.limits.toml.")
    parser.add_argument("--w", type=float, default=0.5, help="width in um (default 0.5)")
    parser.add_argument("--l", type=float, default=14.0, help="length in um (default 14)")
    arguments = parser.parse_args(argv)
    try:
        lines = []
        for corner in corners():
            vdd = float(corner["vdd"])
            estimate = on_resistance(w=arguments.w, l=arguments.l, gate=vdd, process=corner["process"],
                                     temp=float(corner["temp"]))
            lines.append(f"{corner['name']:<8} ron_ohm = {estimate.ron:.4g}  (vth {estimate.vth:.3f} V, overdrive "
                         f"{estimate.overdrive:.3f} V, mobility {estimate.mobility * 1e4:.1f} cm2/Vs, card "
                         f"{estimate.card})")
    except (ModelError, KeyError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print(f"nfet_01v8 w = {arguments.w:g} um, l = {arguments.l:g} um, gate at vdd, source at {VLO:g} V, "
          f"drain {VDS * 1e3:g} mV above it, body at 0 V")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
