"""Rule tables and their typed loader."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_FOLDER = Path(__file__).resolve().parent


class KitError(ValueError):
    """A rule table that is missing, unreadable or wrong."""


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    source: str
    about: str


@dataclass(frozen=True)
class Kit:
    name: str
    grid: float
    dbu: float
    devices: dict[str, str]
    resistor_widths: tuple[float, ...]
    layers: dict[str, Layer]
    rules: dict[str, Rule]

    def rule(self, name: str) -> float:
        try:
            return self.rules[name].value
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{name}'") from None

    def layer(self, name: str) -> Layer:
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def on_grid(self, value: float) -> bool:
        steps = value / self.grid
        return abs(steps - round(steps)) < 1e-6


def _number(path: Path, key: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{path}: '{key}' must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{path}: '{key}' must be a positive number, not {value!r}")
    return float(value)


def _text(path: Path, key: str, value: object) -> str:
    if not isinstance(value, str) or not value.strip():
        raise KitError(f"{path}: '{key}' must be a non-empty string")
    return value


def load_file(path: Path) -> Kit:
    """Read one rule table and check every entry."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"rule table {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: not readable TOML: {error}") from None

    for section in ("kit", "grid", "dbu", "devices", "layers", "rules"):
        if section not in data:
            raise KitError(f"{path}: missing '{section}'")

    name = _text(path, "kit", data["kit"])
    grid = _number(path, "grid", data["grid"])
    dbu = _number(path, "dbu", data["dbu"])

    devices = {}
    for key, value in data["devices"].items():
        if key == "res_xhigh_po_widths":
            continue
        devices[key] = _text(path, f"devices.{key}", value)
    widths = data["devices"].get("res_xhigh_po_widths", [])
    if not isinstance(widths, list) or not widths:
        raise KitError(f"{path}: 'devices.res_xhigh_po_widths' must be a non-empty list")
    resistor_widths = tuple(_number(path, "devices.res_xhigh_po_widths", width) for width in widths)

    layers = {}
    for key, value in data["layers"].items():
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(number, int) and not isinstance(number, bool) and 0 <= number < 256 for number in value)):
            raise KitError(f"{path}: layer '{key}' must be [layer, datatype] with numbers from 0 to 255, not {value!r}")
        layers[key] = Layer(key, value[0], value[1])

    rules = {}
    for key, entry in data["rules"].items():
        if not isinstance(entry, dict):
            raise KitError(f"{path}: rule '{key}' must be a table with value, source and about")
        unknown = set(entry) - {"value", "source", "about"}
        if unknown:
            raise KitError(f"{path}: rule '{key}' has unknown keys {sorted(unknown)}")
        if "value" not in entry or "source" not in entry:
            raise KitError(f"{path}: rule '{key}' needs a value and a source")
        value = _number(path, f"rules.{key}.value", entry["value"])
        rules[key] = Rule(key, value, _text(path, f"rules.{key}.source", entry["source"]),
                          str(entry.get("about", "")))

    kit = Kit(name, grid, dbu, devices, resistor_widths, layers, rules)

    # Check lengths against the drawing grid
    for rule in rules.values():
        if "(um2)" in rule.about:
            continue
        if not kit.on_grid(rule.value):
            raise KitError(f"{path}: rule '{rule.name}' = {rule.value} is off the {grid} um grid")
    return kit


def load(name: str) -> Kit:
    """Load the rule table of a kit by its name."""
    if not isinstance(name, str) or not name:
        raise KitError(f"kit name must be a non-empty string, not {name!r}")
    path = KIT_FOLDER / f"{name}.toml"
    if not path.is_file():
        known = sorted(entry.stem for entry in KIT_FOLDER.glob("*.toml"))
        raise KitError(f"no rule table for kit '{name}' (known: {', '.join(known)})")
    kit = load_file(path)
    if kit.name != name:
        raise KitError(f"{path}: names kit '{kit.name}', expected '{name}'")
    return kit
