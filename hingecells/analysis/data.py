"""Data of the multiplier budget: devices from studies/devices, the array from studies/array, conveyors from studies/drive."""

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

DEFAULT = Path(__file__).with_name("devices.json")
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_hot_low_res", "ss_cold")
FIELDS = ("id", "vgs", "vth", "gm", "gds", "gmb", "gm_over_id", "cgg", "cgs", "cgd", "cgb", "white", "kf", "ef")
SECTIONS = ("generated", "corners", "density", "points", "mismatch", "resistor", "stages")


class DataError(Exception):
    """A device data file that is missing, empty, garbled or short of a value the budget needs."""


def number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DataError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise DataError(f"{where} is {value}, not a finite number")
    return float(value)


def entry(mapping, key, where: str):
    if not isinstance(mapping, dict):
        raise DataError(f"{where} is not a table")
    if key not in mapping:
        raise DataError(f"{where} has no '{key}'")
    return mapping[key]


class DeviceData:
    """Accessors over the data file, each failing with a DataError that names what is missing."""

    def __init__(self, table: dict, source: Path):
        self.table = table
        self.source = source
        for section in SECTIONS:
            entry(table, section, str(source))

    def where(self, *keys) -> str:
        return f"{self.source.name}: " + ".".join(str(key) for key in keys)

    # Corners
    def corner(self, name: str) -> dict:
        corner = entry(self.table["corners"], name, self.where("corners"))
        return {key: number(entry(corner, key, self.where("corners", name)), self.where("corners", name, key))
                for key in ("vdd", "temp")}

    # Named operating points
    def point(self, name: str, corner: str) -> dict:
        point = entry(self.table["points"], name, self.where("points"))
        values = entry(point, corner, self.where("points", name))
        return {key: number(entry(values, key, self.where("points", name, corner)), self.where("points", name, corner, key))
                for key in FIELDS if key in values} | {"source": values.get("source")}

    def field(self, name: str, corner: str, key: str) -> float:
        point = entry(self.table["points"], name, self.where("points"))
        values = entry(point, corner, self.where("points", name))
        return number(entry(values, key, self.where("points", name, corner)), self.where("points", name, corner, key))

    def raw(self, *keys):
        value = self.table
        for position, key in enumerate(keys):
            value = entry(value, key, self.where(*keys[:position]))
        return value

    def value(self, *keys) -> float:
        return number(self.raw(*keys), self.where(*keys))

    # Current-density sweeps
    def density(self, corner: str, device: str, length: float, current: float) -> dict:
        """Fields of one w = 10 um device of the sweep at this current, by log interpolation between points."""
        points = self.raw("density", corner, device, f"{length:g}")
        if not isinstance(points, list) or len(points) < 2:
            raise DataError(f"{self.where('density', corner, device, length)} holds fewer than two points")
        currents = np.array([number(entry(point, "id", self.where("density", corner, device, length)), "id")
                             for point in points])
        if not np.all(np.diff(currents) > 0):
            raise DataError(f"{self.where('density', corner, device, length)}: currents do not rise")
        if not currents[0] <= current <= currents[-1]:
            raise DataError(f"{self.where('density', corner, device, length)}: {current:.3g} A lies outside "
                            f"{currents[0]:.3g} A to {currents[-1]:.3g} A")
        result = {}
        for key in FIELDS:
            values = np.array([number(entry(point, key, self.where("density", corner, device, length, "point")), key)
                               for point in points])
            if key in ("id", "gm", "gds", "gmb", "white", "kf", "cgg", "cgs", "cgd", "cgb") and np.all(values > 0):
                result[key] = float(np.exp(np.interp(np.log(current), np.log(currents), np.log(values))))
            else:
                result[key] = float(np.interp(np.log(current), np.log(currents), values))
        return result

    def curve(self, corner: str, device: str, length: float) -> tuple[np.ndarray, np.ndarray]:
        """Drain current and |vgs| of one w = 10 um device of the sweep, in rising current."""
        where = self.where("density", corner, device, f"{length:g}")
        points = self.raw("density", corner, device, f"{length:g}")
        if not isinstance(points, list) or len(points) < 3:
            raise DataError(f"{where} holds fewer than three points")
        currents = np.array([number(entry(point, "id", where), where + ".id") for point in points])
        voltages = np.abs(np.array([number(entry(point, "vgs", where), where + ".vgs") for point in points]))
        if not np.all(currents > 0) or not np.all(np.diff(currents) > 0) or not np.all(np.diff(voltages) > 0):
            raise DataError(f"{where}: current and |vgs| do not both rise")
        return currents, voltages

    # Mismatch at tt
    def mismatch(self, name: str, key: str) -> float:
        return self.value("mismatch", name, key)


def read_table(path: Path, what: str, command: str) -> dict:
    """The JSON table of a generated file, refusing one that is missing, empty or garbled."""
    if not path.is_file():
        raise DataError(f"{what} file {path} is missing; run {command}")
    text = path.read_text()
    if not text.strip():
        raise DataError(f"{what} file {path} is empty; run {command}")
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise DataError(f"{what} file {path} is garbled: {error}") from None
    if not isinstance(table, dict):
        raise DataError(f"{what} file {path} is garbled: it holds no table")
    return table


def load(path: Path | str = DEFAULT) -> DeviceData:
    """Read the data file, refusing one that is missing, empty or not the generator's JSON."""
    path = Path(path)
    return DeviceData(read_table(path, "device data", "python3 studies/devices/run.py"), path)


# Weight errors of the unit array bench

ARRAY = Path(__file__).with_name("array.json")
ARRAY_CORNERS = ("tt", "ss_hot", "ff_cold")
ARRAY_CODES = 31
ARRAY_COMMAND = ".venv/bin/python studies/array/run.py"


class ArrayFigures:
    """The array bench's error at every code and its worst, by corner, checked when read."""

    def __init__(self, table: dict, source: Path):
        self.source = source
        corners = entry(table, "corners", source.name)
        if not isinstance(corners, dict):
            raise DataError(f"{source.name}: corners is not a table")
        self.errors: dict[str, list[float]] = {}
        self.worst_of: dict[str, float] = {}
        for corner in ARRAY_CORNERS:
            values = entry(corners, corner, f"{source.name}: corners")
            where = f"{source.name}: corners.{corner}"
            errors = entry(values, "error_lsb", where)
            if not isinstance(errors, list) or len(errors) != ARRAY_CODES:
                raise DataError(f"{where}.error_lsb does not hold one error for each code from 1 to {ARRAY_CODES}")
            self.errors[corner] = [number(value, f"{where}.error_lsb[{index}]") for index, value in enumerate(errors)]
            worst = number(entry(values, "weight_error_lsb", where), f"{where}.weight_error_lsb")
            largest = max(abs(value) for value in self.errors[corner])
            if not math.isclose(worst, largest, rel_tol=1e-4, abs_tol=1e-9):
                raise DataError(f"{where}.weight_error_lsb is {worst:g}, but the worst code's error is {largest:g}")
            self.worst_of[corner] = worst

    def weight_error(self, corner: str) -> float:
        if corner not in self.worst_of:
            raise DataError(f"{self.source.name} holds no corner {corner}")
        return self.worst_of[corner]

    def worst(self) -> tuple[float, str]:
        """The largest weight error over the corners, and its corner."""
        corner = max(self.worst_of, key=lambda name: self.worst_of[name])
        return self.worst_of[corner], corner


def load_array(path: Path | str = ARRAY) -> ArrayFigures:
    """Read the array bench's figures, refusing a file that is missing, empty or not the study's JSON."""
    path = Path(path)
    return ArrayFigures(read_table(path, "array figures", ARRAY_COMMAND), path)


# Gate drive, own distortion and half-cycle gains of each conveyor with ideal drive

CONVEYORS = Path(__file__).with_name("conveyors.json")
CONVEYOR_CELLS = ("cascoded_input", "cascoded_output", "strong_input", "strong_output")
CONVEYOR_CORNERS = ("tt", "ss_hot", "ff_cold", "ss_hot_low_res")
TREATMENTS = ("simulated", "silicon")
CONVEYOR_HARMONICS = (2, 3, 4, 5, 6, 7, 8, 9)
CONVEYOR_LISTS = ("drive", "own", "own_phase")
CONVEYOR_NUMBERS = ("peak", "drive_fundamental", "own_thd_db", "gain_positive", "gain_negative")
CONVEYORS_COMMAND = ".venv/bin/python studies/drive/run.py"


class ConveyorFigures:
    """Each conveyor's figures by corner and resistor treatment, checked when read."""

    def __init__(self, table: dict, source: Path):
        self.source = source
        name = source.name
        harmonics = entry(table, "harmonics", name)
        if not isinstance(harmonics, list) or len(harmonics) != len(CONVEYOR_HARMONICS):
            raise DataError(f"{name}: harmonics does not hold the {len(CONVEYOR_HARMONICS)} harmonics 2 to 9")
        if [number(value, f"{name}: harmonics[{index}]") for index, value in enumerate(harmonics)] \
                != list(CONVEYOR_HARMONICS):
            raise DataError(f"{name}: harmonics is {harmonics}, not 2 to 9")
        number(entry(table, "frequency", name), f"{name}: frequency")
        cells = entry(table, "cells", name)
        self.figures: dict[tuple[str, str, str], dict] = {}
        for cell in CONVEYOR_CELLS:
            corners = entry(entry(cells, cell, f"{name}: cells"), "corners", f"{name}: cells.{cell}")
            for corner in CONVEYOR_CORNERS:
                treatments = entry(corners, corner, f"{name}: cells.{cell}.corners")
                for treatment in TREATMENTS:
                    where = f"{name}: cells.{cell}.corners.{corner}"
                    values = entry(treatments, treatment, where)
                    self.figures[(cell, corner, treatment)] = self.read_entry(values, f"{where}.{treatment}")

    @staticmethod
    def read_entry(values, where: str) -> dict:
        figure = {key: number(entry(values, key, where), f"{where}.{key}") for key in CONVEYOR_NUMBERS}
        for key in CONVEYOR_LISTS:
            items = entry(values, key, where)
            if not isinstance(items, list):
                raise DataError(f"{where}.{key} is {items!r}, not a list of one value for each of harmonics 2 to 9")
            if len(items) != len(CONVEYOR_HARMONICS):
                raise DataError(f"{where}.{key} holds {len(items)} values, not one for each of the "
                                f"{len(CONVEYOR_HARMONICS)} harmonics 2 to 9")
            figure[key] = np.array([number(item, f"{where}.{key}[{index}]") for index, item in enumerate(items)])
        return figure

    def figure(self, cell: str, corner: str, treatment: str) -> dict:
        """One entry, with drive, own and own_phase as arrays over harmonics 2 to 9."""
        key = (cell, corner, treatment)
        if key not in self.figures:
            raise DataError(f"{self.source.name} holds no cells.{cell}.corners.{corner}.{treatment}")
        return {name: value.copy() if isinstance(value, np.ndarray) else value
                for name, value in self.figures[key].items()}


def load_conveyors(path: Path | str = CONVEYORS) -> ConveyorFigures:
    """Read the conveyors' figures, refusing a file that is missing, empty or not the study's JSON."""
    path = Path(path)
    return ConveyorFigures(read_table(path, "conveyor figures", CONVEYORS_COMMAND), path)
