"""Sympy budget of the multiplier: one expression a row, evaluated at every corner."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np
import sympy as sp

from hingecells.analysis.data import (CONVEYORS_COMMAND, ArrayFigures, ConveyorFigures, DataError, DeviceData,
                                      load_array, load_conveyors)
from hingecells.blocks.sizing import FOLLOWER, OUTPUT_N, OUTPUT_P, Amplifier, Conveyor, Device, Multiplier

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
LOW_FREQUENCY = 10.0
HIGH_FREQUENCY = 1e5
SIGNAL_FREQUENCY = 1e3
DC_FREQUENCY = 1e-3
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_hot_low_res")
CROSSING = "ss_cold"
SWING = 0.3
STEPS = 31

# Step model of a gain difference D between the half-cycles: harmonics 2 to 9
# of |sin| summed in power, over the fundamental, per unit of D (the second
# harmonic alone is 2 / (3 pi) = 0.2122).
STEP_THD = (2 / math.pi) * math.sqrt(sum(1 / (4 * k * k - 1) ** 2 for k in range(1, 5)))

# Harmonics that every THD figure sums, 2 to 9
HARMONICS = list(range(2, 10))
HALF_CYCLE = "half-cycle difference, both conveyors"

# The median of the largest |z| of 40 standard normal samples: (2 Phi(z) - 1)^40 = 1/2
WORST_OF_40 = 2.3826

# Drawn areas of the signed-off cells in um2, from `signoff run signoff/primitives.toml`
DRAWN_AREA = {"mirror_class_ab": 29847.0, "unit_array": 4431.0}

# Gate capacitance of a MOS capacitor in F/um2 (sky130 tox of 4.1 nm), and the width of
# the narrow res_xhigh_po that the load resistors use
MOS_CAPACITANCE = 8.4e-15
RESISTOR_WIDTH = 0.35

# Steps a half-cycle at which the conveyors' gains are fitted, as in the study's 41-point sweep
SLOPE_STEPS = 20

# Conveyor topologies drawn at transistor level, and their cells' prefix in the conveyor figures
DRAWN_CONVEYORS = {"class_ab_cascoded": "cascoded", "class_ab_strong": "strong"}

# Codes and input levels at which every loop is held
CODES = {f"{code:06b}": code for code in range(32)}


@dataclass(frozen=True)
class Limit:
    row: str
    unit: str
    maximum: float | None = None
    minimum: float | None = None
    about: str = ""
    stretch: bool = False

    def margin(self, value: float) -> float:
        """Positive when the figure meets the limit, in the row's unit."""
        margins = []
        if self.maximum is not None:
            margins.append(self.maximum - value)
        if self.minimum is not None:
            margins.append(value - self.minimum)
        return min(margins) if margins else math.inf

    @property
    def information(self) -> bool:
        """A row printed beside another, with no limit of its own."""
        return self.maximum is None and self.minimum is None


LIMITS = {
    "quiescent_current": Limit("quiescent_current", "uA", maximum=30, about="supply_current row"),
    "noise": Limit("noise", "uV", maximum=60, about="noise row, w = 1, 10 Hz to 100 kHz"),
    "slope_error": Limit("slope_error", "", maximum=0.01, about="slope_error row at w = 1"),
    "thd": Limit("thd", "dB", maximum=-60, about="thd row at w = 1"),
    "thd_mismatch": Limit("thd_mismatch", "dB", maximum=-60, about="thd_mismatch row, worst of 40 samples"),
    "offset": Limit("offset", "mV", maximum=10, about="offset_w0 rows, 3 sigma"),
    "phase_margin": Limit("phase_margin", "deg", minimum=45, about="phase_margin row, worst loop, code and level"),
    "loop_gain_c": Limit("loop_gain_c", "", minimum=1000, about="loop_gain_c row, code 011111"),
    "saturation_margin": Limit("saturation_margin", "", minimum=1.5, about="plan: M1 saturation current over the peak"),
    "lowest_vd": Limit("lowest_vd", "V", minimum=0.05, about="plan: OTA B sinks its peak with d at 0.05 V"),
    "vlo_window": Limit("vlo_window", "mV", minimum=0, about="smaller margin of vlo to either edge of its window"),
    "peak_input": Limit("peak_input", "uA", maximum=30, about="mirror_class_ab is rated for 30 uA"),
    "ota_headroom": Limit("ota_headroom", "V", minimum=0.05, about="each OTA input pair keeps 50 mV beyond vdsat"),
    "area": Limit("area", "um2", maximum=20000, about="stretch row area", stretch=True),
    "copy_drive": Limit("copy_drive", "", minimum=1, about="R19: weakest copy's current at ss_cold with its gate "
                        "at OTA A's swing limit, over the peak there"),
    "gate_swing": Limit("gate_swing", "V", minimum=0, about="reach of each loop to its nfet pair's gate at ss_cold "
                        "beyond what the peak there needs"),
    "ota_b_peak": Limit("ota_b_peak", "uA", about="OTA B's output rating"),
    "ota_d_peak": Limit("ota_d_peak", "uA", about="OTA D's output rating"),
    "input_dc_current": Limit("input_dc_current", "uA", about="DC current drawn from vin at vin = vcm"),
    "chained_current": Limit("chained_current", "uA", about="supply current of a block in a chain: its own, plus "
                             "the DC that its vout sources into the next block's input"),
}


class BudgetError(Exception):
    """A budget that cannot be evaluated: a size or corner the data does not hold."""


def budget_for(data: DeviceData, sizes: Multiplier, array: ArrayFigures | None = None,
               conveyors: ConveyorFigures | None = None) -> "Budget":
    """The budget of a candidate's topology."""
    if sizes.topology == "copy_free":
        from hingecells.analysis.copy_free import CopyFreeBudget
        return CopyFreeBudget(data, sizes, array, conveyors)
    if sizes.topology != "conveyor":
        raise BudgetError(f"candidate {sizes.name} has topology {sizes.topology!r}, neither conveyor nor copy_free")
    return Budget(data, sizes, array, conveyors)


@dataclass
class Row:
    """One row at one corner: its figure, its limit and its named terms."""

    name: str
    value: float
    limit: Limit
    terms: dict[str, float] = field(default_factory=dict)
    note: str = ""

    @property
    def margin(self) -> float:
        return self.limit.margin(self.value)

    @property
    def met(self) -> bool:
        return self.margin >= 0


# Symbols of the expressions
k, T, B, f1, f2 = sp.symbols("k T B f_1 f_2", positive=True)
R1, R2, G1, G2 = sp.symbols("R_1 R_2 G_1 G_2", positive=True)
white, kf, ef, f = sp.symbols("S_w k_f e_f f", positive=True)


def thermal_density(resistance):
    """Voltage noise density of a resistor, V^2/Hz."""
    return 4 * k * T * resistance


def integrated(density_white, coefficient, exponent, low=f1, high=f2):
    """Integral of S_w + k_f / f^e_f from f_1 to f_2."""
    flicker = sp.Piecewise((coefficient * sp.log(high / low), sp.Eq(exponent, 1)),
                           (coefficient * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent), True))
    return density_white * (high - low) + flicker


def integrated_number(noise: dict, low: float = LOW_FREQUENCY, high: float = HIGH_FREQUENCY) -> float:
    """Integrated current noise of a density fit, A^2."""
    expression = integrated(white, kf, ef)
    return float(expression.subs({white: noise["white"], kf: noise["kf"], ef: noise["ef"], f1: low, f2: high}))


def step_thd(difference: float) -> float:
    """Harmonic amplitude (2 to 9) of a half-cycle gain difference, relative to the fundamental."""
    return STEP_THD * abs(difference)


def decibel(amplitude: float) -> float:
    return 20 * math.log10(amplitude) if amplitude > 0 else -math.inf


@dataclass
class Corner:
    """The values of one corner under one resistor treatment."""

    name: str
    vdd: float
    temp: float
    treatment: str
    r1: float
    ron1: float
    unit_conductance: float

    @property
    def kelvin(self) -> float:
        return self.temp + KELVIN

    @property
    def vcm(self) -> float:
        return self.vdd / 2

    @property
    def peak(self) -> float:
        return SWING * self.vdd / self.r1


class Budget:
    """Every row of one candidate at every corner."""

    def __init__(self, data: DeviceData, sizes: Multiplier, array: ArrayFigures | None = None,
                 conveyors: ConveyorFigures | None = None):
        self.data = data
        self.sizes = sizes
        self._array = array
        self._conveyors = conveyors
        self._stages: dict = {}

    @property
    def conveyor_figures(self) -> ConveyorFigures:
        """The transistor-level figures of the drawn conveyors, the committed ones unless given."""
        if self._conveyors is None:
            self._conveyors = load_conveyors()
        return self._conveyors

    def record(self, conveyor: Conveyor, side: str, corner: Corner) -> dict | None:
        """The drawn conveyor's transistor-level figures at this corner and treatment, or None for one not drawn.

        The record must be taken at this corner's peak, since distortion and the half gains move with it.
        """
        prefix = DRAWN_CONVEYORS.get(conveyor.topology)
        if prefix is None:
            return None
        figure = self.conveyor_figures.figure(f"{prefix}_{side}", corner.name, corner.treatment)
        if abs(figure["peak"] / corner.peak - 1) > 0.01:
            raise BudgetError(f"{prefix}_{side} at {corner.name}, {corner.treatment}: the record's peak of "
                              f"{figure['peak'] * 1e6:.4g} uA is not the budget's {corner.peak * 1e6:.4g} uA; "
                              f"re-run {CONVEYORS_COMMAND}")
        return figure

    @property
    def array(self) -> ArrayFigures:
        """The array bench's figures, the committed ones unless given."""
        if self._array is None:
            self._array = load_array()
        return self._array

    # Resistors
    def resistance(self, corner: str, treatment: str = "simulated") -> float:
        """R1 at a corner. 'silicon' applies the kit's tc1 and tc2 once, to a simulated value that lacks them."""
        lengths = self.data.raw("resistor", "lengths")
        values = self.data.raw("resistor", "simulated", corner)
        if len(lengths) != 2 or len(values) != 2:
            raise DataError(f"{self.data.where('resistor')}: two lengths and two values needed")
        (l_short, l_long), (r_short, r_long) = lengths, values
        per_um = (r_long - r_short) / (l_long - l_short)
        simulated = r_short + per_um * (self.sizes.resistor_length - l_short)
        if treatment == "simulated":
            return simulated
        if treatment != "silicon":
            raise BudgetError(f"resistor treatment {treatment!r} is neither simulated nor silicon")
        return simulated * temperature_factor(self.data, self.data.corner(corner)["temp"])

    # Divider
    def unit_conductance(self, corner: str, vlo: float | None = None) -> float:
        vlo = self.vlo(corner) if vlo is None else vlo
        table = self.data.raw("points", "divider_unit", corner, "conductance")
        levels = sorted(float(level) for level in table)
        values = [self.data.value("points", "divider_unit", corner, "conductance", key) for key in
                  sorted(table, key=float)]
        if not levels[0] <= vlo <= levels[-1]:
            raise BudgetError(f"vlo {vlo} V lies outside the data's {levels[0]} V to {levels[-1]} V")
        return float(np.interp(vlo, levels, values))

    def corner(self, name: str, treatment: str = "simulated") -> Corner:
        values = self.data.corner(name)
        unit = self.unit_conductance(name)
        return Corner(name, values["vdd"], values["temp"], treatment, self.resistance(name, treatment),
                      self.sizes.unit_series / (self.sizes.m1_units * unit), unit)

    def vlo(self, corner: str) -> float:
        """vlo at a corner's supply."""
        return self.sizes.vlo_at(self.data.corner(corner)["vdd"])

    def m1_curve(self, corner: str, vlo: float) -> tuple[np.ndarray, np.ndarray]:
        """Current of M1 out of d as d falls below s1 at vlo, scaled from the data's 31 units."""
        curves = self.data.raw("points", "divider_unit", corner, "m1_curve")
        levels = sorted(curves, key=float)
        numbers = [float(level) for level in levels]
        if not numbers[0] <= vlo <= numbers[-1]:
            raise BudgetError(f"vlo {vlo} V lies outside the M1 curves' {numbers[0]} V to {numbers[-1]} V")
        upper = next(index for index, level in enumerate(numbers) if level >= vlo - 1e-12)
        lower = max(upper - 1, 0) if numbers[upper] > vlo + 1e-12 else upper
        shares = []
        for index in {lower, upper}:
            pairs = np.array(curves[levels[index]], dtype=float)
            if pairs.ndim != 2 or pairs.shape[1] != 2 or len(pairs) < 3 or not np.all(np.isfinite(pairs)):
                raise DataError(f"{self.data.where('points', 'divider_unit', corner, 'm1_curve', levels[index])} "
                                "is not a list of [voltage, current] pairs")
            order = np.argsort(pairs[:, 0])
            shares.append((numbers[index], pairs[order, 0] - numbers[index], pairs[order, 1]))
        # A stack of n units in series carries 1/n of one unit's current at the same drop, as one
        # unit n times as long would; the stack's inner nodes sit above vlo, so this reads a little high
        scale = self.sizes.m1_units / 31 / self.sizes.unit_series
        if len(shares) == 1:
            _, drop, current = shares[0]
            return vlo + drop, np.abs(current) * scale
        (low_level, low_drop, low_current), (high_level, high_drop, high_current) = sorted(shares)
        weight = (vlo - low_level) / (high_level - low_level)
        drop = np.linspace(max(low_drop.min(), high_drop.min()), 0, 64)
        current = ((1 - weight) * np.interp(drop, low_drop, np.abs(low_current))
                   + weight * np.interp(drop, high_drop, np.abs(high_current)))
        return vlo + drop, current * scale

    def lowest_vd(self, corner: str, vlo: float, peak: float) -> tuple[float, float]:
        """v(d) at which M1 carries the peak, and M1's current with d at 0 V over the peak."""
        voltage, current = self.m1_curve(corner, vlo)
        order = np.argsort(current)
        saturation = float(current.max())
        if peak >= saturation:
            return float(voltage.min()), saturation / peak
        return float(np.interp(peak, current[order], voltage[order])), saturation / peak

    # Devices
    def device(self, device: Device, corner: str, current: float) -> dict:
        """Fields of a device of units copies at a total current: the sweep's unit at current / units, scaled."""
        if device.w != 10:
            raise BudgetError(f"{device.describe()}: the sweep holds w = 10 um units only")
        unit = self.data.density(corner, device.kind, device.l, current / device.units)
        scaled = dict(unit)
        for key in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "white", "kf"):
            scaled[key] = unit[key] * device.units
        return scaled

    def find(self, section: str, device: Device, current: float, tolerance: float = 2.0) -> str:
        """The entry of a data section measured at this size whose current is nearest, within a factor of tolerance."""
        best, distance = None, math.inf
        for name, entry in self.data.raw(section).items():
            if not isinstance(entry, dict):
                continue
            if (entry.get("device"), entry.get("w"), entry.get("l"), entry.get("units")) != \
                    (device.kind, device.w, device.l, device.units):
                continue
            measured = entry.get("current")
            if not isinstance(measured, (int, float)) or measured <= 0:
                continue
            gap = abs(math.log(measured / current))
            if gap < distance:
                best, distance = name, gap
        if best is None or distance > math.log(tolerance) + 1e-9:
            raise BudgetError(f"{section} of {self.data.source.name} holds no {device.describe()} near "
                              f"{current * 1e6:.3g} uA; add a point to studies/devices/points.toml and re-run it")
        return best

    def device_at(self, device: Device, corner: str, current: float) -> dict:
        """Fields at this exact current from the sweep where it holds the size, else the nearest measured point."""
        lengths = self.data.raw("density", corner, device.kind)
        if device.w == 10 and f"{device.l:g}" in lengths:
            return self.device(device, corner, current)
        return self.copy_point(device, corner, current)

    def copy_point(self, device: Device, corner: str, current: float) -> dict:
        """Fields of a measured point of this size within 20 % of the current, else the sweep, else the nearest point."""
        try:
            name = self.find("points", device, current, tolerance=1.2)
        except BudgetError:
            lengths = self.data.raw("density", corner, device.kind)
            if device.w == 10 and f"{device.l:g}" in lengths:
                return self.device(device, corner, current)
            name = self.find("points", device, current)
        return self.data.point(name, corner)

    def copy_sigma(self, device: Device, current: float, key: str = "sigma_copy") -> float:
        """A mismatch figure of this size, interpolated in log current between the measured currents.

        A pair's offset voltage is the threshold spread and hardly moves with the current in weak
        inversion, so sigma_offset is taken at the nearest measured current within a factor of 2.5.
        """
        if key == "sigma_offset":
            return self.data.mismatch(self.find("mismatch", device, current, tolerance=2.5), key)
        entries = [(float(entry["current"]), name) for name, entry in self.data.raw("mismatch").items()
                   if isinstance(entry, dict) and (entry.get("device"), entry.get("w"), entry.get("l"),
                                                   entry.get("units")) == (device.kind, device.w, device.l, device.units)
                   and isinstance(entry.get("current"), (int, float)) and entry["current"] > 0]
        if not entries:
            raise BudgetError(f"mismatch of {self.data.source.name} holds no {device.describe()}; add it to "
                              "studies/devices/points.toml and re-run it")
        entries.sort()
        currents = np.log([value for value, _ in entries])
        values = [self.data.mismatch(name, key) for _, name in entries]
        if len(entries) == 1 or not currents[0] - math.log(1.2) <= math.log(current) <= currents[-1] + math.log(1.2):
            if len(entries) == 1 and abs(math.log(current) - currents[0]) <= math.log(1.2):
                return values[0]
            raise BudgetError(f"mismatch of {self.data.source.name} holds {device.describe()} only from "
                              f"{entries[0][0] * 1e6:.3g} uA to {entries[-1][0] * 1e6:.3g} uA, not at {current * 1e6:.3g} uA")
        return float(np.interp(math.log(current), currents, values))

    # Amplifier noise
    def amplifier_noise(self, amplifier: Amplifier, corner: str) -> list[dict]:
        """Input-referred noise fits of an OTA, V^2/Hz: both pair devices and both loads over the pair's gm.

        A load degenerated by a source resistor Rs passes its device's noise divided by
        (1 + gm Rs)^2 and adds the resistor's 4 k T / Rs.
        """
        pair = self.copy_point(amplifier.pair, corner, amplifier.side_current)
        load = dict(self.copy_point(amplifier.load, corner, amplifier.side_current))
        if amplifier.load_resistance > 0:
            kelvin = self.data.corner(corner)["temp"] + KELVIN
            shrink = (1 + load["gm"] * amplifier.load_resistance) ** 2
            load = {"white": load["white"] / shrink + 4 * BOLTZMANN * kelvin / amplifier.load_resistance,
                    "kf": load["kf"] / shrink, "ef": load["ef"]}
        scale = 2 / pair["gm"] ** 2
        return [{"white": scale * part["white"], "kf": scale * part["kf"], "ef": part["ef"]} for part in (pair, load)]

    def amplifier_noise_squared(self, amplifier: Amplifier, corner: str) -> float:
        return sum(integrated_number(part) for part in self.amplifier_noise(amplifier, corner))

    def output_gm(self, amplifier: Amplifier, corner: str) -> float:
        """The class-AB output stage's transconductance at its rest current, both devices conducting."""
        if amplifier.output_current <= 0:
            raise BudgetError(f"OTA {amplifier.name} has no output stage")
        return (self.device_at(OUTPUT_N, corner, amplifier.output_current)["gm"]
                + self.device_at(OUTPUT_P, corner, amplifier.output_current)["gm"])

    def headroom(self, amplifier: Amplifier, corner: str) -> float:
        """Drain-source voltage left to the input pair beyond its vdsat, with its gates at their common mode.

        A pfet pair (OTA B and OTA C, gates at vlo) drains into its nfet loads, whose
        diode sits vgs plus the source resistor's drop above vss. An nfet pair (OTA A
        and OTA D, gates at vcm) drains into pfet loads hanging the same way from vdd.
        The pair's source voltage comes from the data at 0.3 V or vdd/2 on the gates.
        """
        name = self.find("points", amplifier.pair, amplifier.side_current, tolerance=1.2)
        source = self.data.field(name, corner, "source")
        vdsat = abs(self.data.field(name, corner, "vdsat"))
        load = self.device_at(amplifier.load, corner, amplifier.side_current)
        stack = abs(load["vgs"]) + amplifier.side_current * amplifier.load_resistance
        if amplifier.pair.kind.startswith("pfet"):
            source += self.vlo(corner) - self.data.value("points", name, "gate")
            return source - vdsat - stack
        vdd = self.data.corner(corner)["vdd"]
        return vdd - stack - source - vdsat

    # Conveyors
    def conveyor_current(self, conveyor: Conveyor) -> float:
        """Rest current a device: class A carries a bias of 1.1 times the largest peak of any corner."""
        if conveyor.topology != "class_a":
            return conveyor.rest_current
        peaks = [self.corner(name, treatment).peak for name in CORNERS for treatment in ("simulated", "silicon")]
        return 1.1 * max(peaks)

    def conveyor_noise_squared(self, conveyor: Conveyor, corner: str) -> float:
        """Output current noise of a conveyor's straight branch at rest: every device's drain noise at unity gain."""
        current = self.conveyor_current(conveyor)
        total = 0.0
        for device in (conveyor.copy_n, conveyor.copy_p):
            noise = self.copy_point(device, corner, current)
            total += conveyor.noise_devices / 2 * integrated_number(noise)
        return total

    def stage_entry(self, copy: Device, cascode: Device) -> str:
        """The name of the data's cascoded stage of this copy and cascode size."""
        size = (copy.kind, copy.w, copy.l, copy.units, cascode.w, cascode.l, cascode.units)
        for name, entry in self.data.raw("stages").items():
            if isinstance(entry, dict) and tuple(entry.get(key) for key in (
                    "device", "w", "l", "units", "cascode_w", "cascode_l", "cascode_units")) == size:
                return name
        raise BudgetError(f"stages of {self.data.source.name} hold no {copy.describe()} under {cascode.describe()}; "
                          "add it to studies/devices/points.toml and re-run it")

    def stage_curves(self, copy: Device, cascode: Device, corner: str) -> tuple[np.ndarray, ...]:
        """Currents, drain grid, diode nodes and the current matrix of one stage at one corner."""
        key = (copy, cascode, corner)
        if key not in self._stages:
            self._stages[key] = self.read_stage(copy, cascode, corner)
        return self._stages[key]

    def read_stage(self, copy: Device, cascode: Device, corner: str) -> tuple[np.ndarray, ...]:
        name = self.stage_entry(copy, cascode)
        where = self.data.where("stages", name, corner)
        try:
            currents = np.array(self.data.raw("stages", name, "currents"), dtype=float)
            values = self.data.raw("stages", name, corner)
            drain = np.array(values["drain"], dtype=float)
            diode = np.array(values["diode"], dtype=float)
            matrix = np.array(values["current"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise DataError(f"{where} is not a stage table of drain, diode and current") from None
        if (currents.ndim != 1 or len(currents) < 2 or not np.all(np.diff(currents) > 0)
                or drain.ndim != 1 or len(drain) < 3 or not np.all(np.diff(drain) > 0)
                or diode.shape != currents.shape or matrix.shape != (len(currents), len(drain))
                or not np.all(np.isfinite(matrix)) or not np.all(matrix > 0) or not np.all(np.isfinite(diode))):
            raise DataError(f"{where} does not hold one positive curve over the drain grid for each rising current")
        return currents, drain, diode, matrix

    def copy_error(self, copy: Device, cascode: Device, corner: str, current: float, copy_drain: float,
                   main_drain: float) -> float:
        """A copy's current over its main device's, less 1, with the two cascodes' drains at the given nodes.

        Both stages share the gate, so the ratio is read along one measured curve at each current
        and interpolated linearly in current. Below the lowest measured current the lowest curve stands.
        """
        currents, drain, _, matrix = self.stage_curves(copy, cascode, corner)
        if current > currents[-1] * (1 + 1e-9):
            raise BudgetError(f"the stages hold {copy.describe()} up to {currents[-1] * 1e6:.3g} uA, "
                              f"not {current * 1e6:.3g} uA")
        for node in (copy_drain, main_drain):
            if not drain[0] <= node <= drain[-1]:
                raise BudgetError(f"a drain of {node:.3f} V lies outside the stage data's {drain[0]:g} V to {drain[-1]:g} V")
        errors = [np.interp(copy_drain, drain, row) / np.interp(main_drain, drain, row) - 1 for row in matrix]
        return float(np.interp(current, currents, errors))

    def diode_node(self, copy: Device, cascode: Device, corner: str, current: float) -> float:
        """The node voltage of a diode-connected stage at a current."""
        currents, _, diode, _ = self.stage_curves(copy, cascode, corner)
        return float(np.interp(current, currents, diode))

    def path_errors(self, conveyor: Conveyor, corner: Corner, input_node: float, output_node: float,
                    current: float) -> tuple[float, float]:
        """Copy errors of the nfet path and the pfet path of a straight branch at one current.

        The nfet path passes the nfet copy (main at input_node, copy at the pfet diode a) and the pfet
        mirror (diode at a, copy at output_node). The pfet path passes the pfet copy (main at input_node,
        copy at the nfet diode c) and the nfet mirror (diode at c, copy at output_node).
        """
        n, p = (conveyor.copy_n, conveyor.cascode_n), (conveyor.copy_p, conveyor.cascode_p)
        name = corner.name
        a = self.diode_node(*p, name, current)
        c = self.diode_node(*n, name, current)
        nfet = self.copy_error(*n, name, current, a, input_node) + self.copy_error(*p, name, current, output_node, a)
        pfet = self.copy_error(*p, name, current, c, input_node) + self.copy_error(*n, name, current, output_node, c)
        return nfet, pfet

    def path_gains(self, conveyor: Conveyor, corner: Corner, input_node: float, output_node: float,
                   peak: float) -> tuple[float, float]:
        """Gain errors of the nfet and pfet paths as the least-squares slope over a half-cycle up to the peak.

        Each half is sampled at SLOPE_STEPS + 1 evenly spaced currents from 0 to the peak and fitted with
        an offset, as studies/conveyor fits its DC sweep.
        """
        currents = peak * np.arange(SLOPE_STEPS + 1) / SLOPE_STEPS
        errors = np.array([(0.0, 0.0)] + [self.path_errors(conveyor, corner, input_node, output_node, current)
                                          for current in currents[1:]])
        design = np.vstack([currents, np.ones_like(currents)]).T
        slopes = []
        for column in range(2):
            output = currents * (1 + errors[:, column])
            slopes.append(float(np.linalg.lstsq(design, output, rcond=None)[0][0]) - 1)
        return slopes[0], slopes[1]

    def conveyor_errors(self, corner: Corner) -> dict:
        """Gain errors of the path's positive and negative half-cycle through each conveyor at w = 1.

        A drawn conveyor's gains come from its transistor-level record, since the stage model
        missed the output conveyor at the ss corners; other conveyors take the stage model.
        """
        result = self.model_errors(corner)
        for side in ("input", "output"):
            figure = self.record(getattr(self.sizes, f"{side}_conveyor"), side, corner)
            if figure is not None:
                result[side] = (figure["gain_positive"] - 1, figure["gain_negative"] - 1)
        return result

    def model_errors(self, corner: Corner) -> dict:
        """Gain errors of each conveyor's half-cycles from the stage model.

        On the path's positive half, current enters x and M2 draws it from s2. The input conveyor
        sinks it from x with its nfet pair device, but the output conveyor supplies s2 with its pfet
        pair device. So the input conveyor's positive half is its nfet path and the output conveyor's
        is its pfet path, and their systematic differences partly cancel. A class-A conveyor carries
        both halves in one device at its bias, so its two halves share one error.
        """
        sizes = self.sizes
        result = {}
        for name, conveyor, input_node, output_node in (
                ("input", sizes.input_conveyor, corner.vcm, self.vlo(corner.name)),
                ("output", sizes.output_conveyor, self.vlo(corner.name), corner.vcm)):
            if conveyor.topology == "class_a":
                current = self.conveyor_current(conveyor)
                error = sum(self.path_errors(conveyor, corner, input_node, output_node, current)) / 2
                result[name] = (error, error)
                continue
            nfet, pfet = self.path_gains(conveyor, corner, input_node, output_node, corner.peak)
            result[name] = (nfet, pfet) if name == "input" else (pfet, nfet)
        return result

    def device_voltage(self, device: Device, corner: str, currents: np.ndarray) -> np.ndarray:
        """|vgs| of a device of units w = 10 um copies at each total current, from the sweep's curve.

        Below the sweep's lowest current the curve goes on at the subthreshold slope of its two
        lowest points, which is where the pair's idle half sits at the peak.
        """
        if device.w != 10:
            raise BudgetError(f"{device.describe()}: the sweep holds w = 10 um units only")
        unit, voltage = self.data.curve(corner, device.kind, device.l)
        share = np.log(np.maximum(currents, 1e-30) / device.units)
        logarithm = np.log(unit)
        if np.any(share > logarithm[-1]):
            raise BudgetError(f"{device.describe()} at {corner}: {np.exp(share.max()) * 1e6:.3g} uA a unit lies past "
                              f"the sweep's {unit[-1] * 1e6:.3g} uA")
        slope = (voltage[1] - voltage[0]) / (logarithm[1] - logarithm[0])
        below = voltage[0] + slope * (share - logarithm[0])
        return np.where(share < logarithm[0], below, np.interp(share, logarithm, voltage))

    def pair_drive(self, conveyor: Conveyor, corner: str, currents: np.ndarray) -> np.ndarray:
        """Gate drive in V from rest that makes the pair sink each current, from each device's own curve.

        A class-AB pair moves both gates by the same v: the nfet's vgs rises by v and the pfet's
        |vgs| falls by v, and the pair sinks the nfet's current less the pfet's. A class-A
        device carries its bias plus the current alone.
        """
        rest = self.conveyor_current(conveyor)
        n_rest = float(self.device_voltage(conveyor.copy_n, corner, np.array([rest]))[0])
        if conveyor.topology == "class_a":
            if np.any(rest + currents <= 0):
                raise BudgetError("a class-A conveyor's bias is smaller than its peak current")
            return self.device_voltage(conveyor.copy_n, corner, rest + currents) - n_rest
        p_rest = float(self.device_voltage(conveyor.copy_p, corner, np.array([rest]))[0])
        # Span the drive over what both curves hold
        n_top = self.data.curve(corner, conveyor.copy_n.kind, conveyor.copy_n.l)[1][-1]
        p_top = self.data.curve(corner, conveyor.copy_p.kind, conveyor.copy_p.l)[1][-1]
        drive = np.linspace(p_rest - p_top + 1e-9, n_top - n_rest - 1e-9, 4801)
        n_current = self.device_current(conveyor.copy_n, corner, n_rest + drive)
        p_current = self.device_current(conveyor.copy_p, corner, p_rest - drive)
        sunk = n_current - p_current
        if not np.all(np.diff(sunk) > 0) or currents.min() < sunk[0] or currents.max() > sunk[-1]:
            raise BudgetError(f"the pair of {conveyor.topology} at {corner} does not reach "
                              f"{np.abs(currents).max() * 1e6:.3g} uA within the device data")
        return np.interp(currents, sunk, drive)

    def device_current(self, device: Device, corner: str, voltages: np.ndarray) -> np.ndarray:
        """Total current of a device at each |vgs|, the inverse of device_voltage."""
        unit, voltage = self.data.curve(corner, device.kind, device.l)
        logarithm = np.log(unit)
        slope = (voltage[1] - voltage[0]) / (logarithm[1] - logarithm[0])
        below = logarithm[0] + (voltages - voltage[0]) / slope
        inside = np.interp(voltages, voltage, logarithm, right=math.inf)
        if np.any(np.isinf(inside)):
            raise BudgetError(f"{device.describe()} at {corner}: a |vgs| of {voltages.max():.3f} V lies past the sweep")
        return device.units * np.exp(np.where(voltages < voltage[0], below, inside))

    def gate_spectrum(self, conveyor: Conveyor, corner: Corner, peak: float) -> np.ndarray:
        """Amplitudes of harmonics 2 to 9 of the pair's gate drive along a sine of the peak current, in V."""
        angle = np.linspace(0, 2 * math.pi, 1024, endpoint=False)
        drive = self.pair_drive(conveyor, corner.name, peak * np.sin(angle))
        spectrum = np.abs(np.fft.rfft(drive)) * 2 / angle.size
        return spectrum[HARMONICS]

    def gate_harmonics(self, conveyor: Conveyor, corner: Corner, peak: float) -> float:
        """Harmonics 2 to 9 of the pair's gate drive summed in power, in V."""
        return float(np.sqrt(np.sum(self.gate_spectrum(conveyor, corner, peak) ** 2)))

    def gate_drive_distortion(self, conveyor: Conveyor, corner: Corner, admittance) -> float:
        """Harmonic current error of a loop that drives the pair's gates, relative to the peak current.

        admittance(f) is the current that the loop misses at its node for each volt of gate drive
        at frequency f: the node's own admittance over the forward gain from the node to the gates,
        and with Miller compensation the capacitor's current as well (LoopModel.drive_error).
        """
        peak = corner.peak
        spectrum = self.gate_spectrum(conveyor, corner, peak)
        errors = [amplitude * admittance(order * SIGNAL_FREQUENCY) for order, amplitude in zip(HARMONICS, spectrum)]
        return float(np.sqrt(np.sum(np.square(errors)))) / peak

    # Figures for the transistor-level check
    def check_figures(self, corner_name: str, amplifier: dict | None = None) -> dict:
        """D of each conveyor, sigma of D, THD and the lowest v(d), as studies/conveyor measures them.

        amplifier, a dict of gain and capacitance, evaluates the THD with the study's behavioural
        OTA A and OTA C instead of the budget's loop models.
        """
        corner = self.corner(corner_name)
        errors = self.conveyor_errors(corner)
        sigma, _ = self.mismatch_sigma(corner)
        low = self.corner("ss_hot_low_res")
        lowest, _ = self.lowest_vd("ss_hot_low_res", self.vlo("ss_hot_low_res"), low.peak)
        return {"d_input": errors["input"][0] - errors["input"][1],
                "d_output": errors["output"][0] - errors["output"][1],
                "sigma_d": sigma, "thd_db": self.thd_row(corner, amplifier).value,
                "thd_mismatch_db": self.thd_mismatch_row(corner, amplifier).value,
                "lowest_vd": lowest, "peak": corner.peak}

    # Loops
    def loop_gain(self, loop: str, corner: Corner, code: int, level: str) -> LoopModel:
        return loop_model(self, loop, corner, code, level)

    # Rows
    def rows(self, corner_name: str, treatment: str = "simulated") -> dict[str, Row]:
        corner = self.corner(corner_name, treatment)
        return {row.name: row for row in (
            self.quiescent_row(corner), *self.current_rows(corner), self.noise_row(corner), self.slope_row(corner), self.thd_row(corner),
            self.thd_mismatch_row(corner), self.offset_row(corner), self.phase_margin_row(corner),
            self.loop_gain_c_row(corner), *self.divider_rows(corner), self.vlo_row(corner),
            self.peak_input_row(corner), self.copy_drive_row(), self.gate_swing_row(corner), *self.peak_rows(corner),
            self.headroom_row(corner), self.area_row())}

    def dc_currents(self, corner: Corner) -> dict[str, float]:
        """DC drawn from vin and sourced by vout into the next block's input at rest: none, both sit at vcm."""
        return {"input": 0.0, "output": 0.0}

    def current_rows(self, corner: Corner) -> tuple[Row, Row]:
        """The DC drawn from vin, and the current of a block in a chain.

        The quiescent row already counts what vout sources into the bench's load, a copy of
        the next block's input, so a chained block draws the quiescent figure.
        """
        currents = self.dc_currents(corner)
        return (Row("input_dc_current", currents["input"] * 1e6, LIMITS["input_dc_current"]),
                Row("chained_current", self.quiescent_row(corner).value, LIMITS["chained_current"],
                    {"DC sourced by vout into the next block's input": currents["output"] * 1e6}))

    def quiescent_row(self, corner: Corner) -> Row:
        sizes = self.sizes
        terms = {"bias and vlo": sizes.bias_current, "cascode bias": sizes.cascode_bias_current}
        for amplifier in (sizes.ota_a, sizes.ota_b, sizes.ota_c, sizes.ota_d):
            terms[f"OTA {amplifier.name}"] = amplifier.quiescent
        for name, conveyor in (("input conveyor", sizes.input_conveyor), ("output conveyor", sizes.output_conveyor)):
            terms[name] = conveyor.stacks * self.conveyor_current(conveyor)
        symbols = sp.symbols(" ".join(f"I_{index}" for index in range(len(terms))), positive=True)
        expression = sp.Add(*symbols)
        value = float(expression.subs(dict(zip(symbols, terms.values()))))
        return Row("quiescent_current", value * 1e6, LIMITS["quiescent_current"],
                   {name: term * 1e6 for name, term in terms.items()})

    def noise_row(self, corner: Corner) -> Row:
        sizes = self.sizes
        values = {k: BOLTZMANN, T: corner.kelvin, f1: LOW_FREQUENCY, f2: HIGH_FREQUENCY, R1: corner.r1,
                  R2: corner.r1, G1: 1 / corner.ron1, G2: 1 / corner.ron1}
        band = f2 - f1
        gain_c = R1 * G1
        terms = {
            "R1": thermal_density(R1) * band,
            "R2": thermal_density(R2) * band,
            "M1 channel": 4 * k * T * G1 * R1 ** 2 * band,
            "M2 channel": 4 * k * T * G2 * R1 ** 2 * band,
        }
        numbers = {name: float(expression.subs(values)) for name, expression in terms.items()}

        # Conveyors, referred to the input through R1
        for name, conveyor in (("input conveyor", sizes.input_conveyor), ("output conveyor", sizes.output_conveyor)):
            numbers[name] = corner.r1 ** 2 * self.conveyor_noise_squared(conveyor, corner.name)

        # Amplifiers
        gain = float(gain_c.subs(values))
        numbers["OTA A"] = self.amplifier_noise_squared(sizes.ota_a, corner.name)
        numbers["OTA D"] = self.amplifier_noise_squared(sizes.ota_d, corner.name)
        numbers["OTA C"] = gain ** 2 * self.amplifier_noise_squared(sizes.ota_c, corner.name)
        if sizes.ota_c_reference == "s1":
            numbers["OTA B, first order"] = 0.0
            numbers["OTA B, second order"] = self.second_order_b(corner)
        else:
            numbers["OTA B, first order"] = gain ** 2 * self.amplifier_noise_squared(sizes.ota_b, corner.name)
            numbers["OTA B, second order"] = 0.0
        total = math.sqrt(sum(numbers.values()))
        return Row("noise", total * 1e6, LIMITS["noise"], {name: math.sqrt(value) * 1e6 for name, value in numbers.items()},
                   note="terms in uVrms, summed in power")

    def second_order_b(self, corner: Corner) -> float:
        """OTA B's residual with OTA C on s1: a current j w (C_s2 - w C_s1) e_B reaches the input through R1."""
        imbalance = self.sizes.wiring_capacitance
        weight = (2 * math.pi * corner.r1 * imbalance) ** 2
        expression = weight * (white * (f2 ** 3 - f1 ** 3) / 3 + integrated(0, kf, ef - 2))
        return sum(float(expression.subs({white: part["white"], kf: part["kf"], ef: part["ef"],
                                          f1: LOW_FREQUENCY, f2: HIGH_FREQUENCY}))
                   for part in self.amplifier_noise(self.sizes.ota_b, corner.name))

    def slope_row(self, corner: Corner) -> Row:
        errors = self.conveyor_errors(corner)

        # Take the array bench's worst code at its worst corner, since it has no ss_hot_low_res
        worst, _ = self.array.worst()
        terms = {"divider ratio": worst / STEPS}
        for name, (positive, negative) in errors.items():
            terms[f"{name} conveyor"] = (positive + negative) / 2
        # Take each loop's gain near DC, since the dc bench fits a DC sweep
        for loop in ("A", "C", "D"):
            model = self.loop_gain(loop, corner, 31, "rest")
            terms[f"OTA {loop} loop gain"] = 1 / model.magnitude(DC_FREQUENCY)
        value = abs(terms["divider ratio"]) + abs(sum(value for name, value in terms.items() if "conveyor" in name)) \
            + sum(value for name, value in terms.items() if "loop" in name)
        return Row("slope_error", value, LIMITS["slope_error"], terms,
                   note="conveyor terms signed and summed, the others added by magnitude")

    def distortion_terms(self, corner: Corner, amplifier: dict | None = None) -> dict[str, float]:
        """Harmonic amplitudes at w = 1 relative to the fundamental, all taken in phase.

        amplifier replaces OTA A's and OTA C's loop models by a flat gain into the gates and a
        capacitance at the loop's node, as studies/conveyor models them behaviourally.
        """
        sizes = self.sizes
        records = {side: self.record(getattr(sizes, f"{side}_conveyor"), side, corner)
                   for side in ("input", "output")}

        # Take a drawn conveyor's own distortion from its record, which holds its half-cycle step
        # as well, and the half-cycle model only for a conveyor that is not drawn
        terms = {}
        if any(figure is None for figure in records.values()):
            terms[HALF_CYCLE] = step_thd(self.modelled_difference(corner))
        for side, figure in records.items():
            if figure is not None:
                terms[f"{side} conveyor's own"] = float(np.sqrt(np.sum(figure["own"] ** 2)))
        for loop, conveyor, resistance in (("A", sizes.input_conveyor, corner.r1),
                                           ("C", sizes.output_conveyor, corner.ron1)):
            if amplifier is None:
                admittance = self.loop_gain(loop, corner, 31, "rest").drive_error
            else:
                admittance = behavioural_admittance(amplifier["gain"], resistance, amplifier["capacitance"])
            terms[f"OTA {loop} gate drive"] = self.gate_drive_distortion(conveyor, corner, admittance)
        return terms

    def modelled_difference(self, corner: Corner) -> float:
        """The half-cycle difference D of the conveyors that are not drawn, from the stage model."""
        errors = self.model_errors(corner)
        sizes = self.sizes
        return sum(errors[side][0] - errors[side][1] for side in ("input", "output")
                   if self.record(getattr(sizes, f"{side}_conveyor"), side, corner) is None)

    def thd_row(self, corner: Corner, amplifier: dict | None = None) -> Row:
        terms = self.distortion_terms(corner, amplifier)
        value = decibel(sum(terms.values()))
        return Row("thd", value, LIMITS["thd"], {name: decibel(term) for name, term in terms.items()},
                   note="terms in dB, summed as amplitudes")

    def mismatch_sigma(self, corner: Corner) -> tuple[float, dict]:
        """Sigma of the half-cycle difference D over both conveyors, from the copies' sigma at the peak."""
        sizes = self.sizes
        sigmas = {}
        total = 0.0
        for name, conveyor in (("input", sizes.input_conveyor), ("output", sizes.output_conveyor)):
            if conveyor.topology == "class_a":
                sigmas[name] = 0.0
                continue
            part = 0.0
            for device in (conveyor.copy_n, conveyor.copy_p):
                sigma = self.copy_sigma(device, corner.peak)
                part += 2 * sigma ** 2
            sigmas[name] = math.sqrt(part)
            total += part
        return math.sqrt(total), sigmas

    def thd_mismatch_row(self, corner: Corner, amplifier: dict | None = None) -> Row:
        terms = self.distortion_terms(corner, amplifier)
        sigma, parts = self.mismatch_sigma(corner)
        difference = self.modelled_difference(corner)
        worst = STEP_THD * (abs(difference) + WORST_OF_40 * sigma)
        divider = self.divider_distortion(corner, WORST_OF_40 * self.divider_sigma())
        amplitude = worst + divider + sum(value for name, value in terms.items() if name != HALF_CYCLE)
        return Row("thd_mismatch", decibel(amplitude), LIMITS["thd_mismatch"],
                   {"sigma of D": sigma, "worst D of 40": abs(difference) + WORST_OF_40 * sigma,
                    **{f"sigma of D, {name} conveyor": value for name, value in parts.items()},
                    "divider threshold mismatch, worst of 40, dB": decibel(divider)},
                   note="D as a fraction; the worst of 40 samples is taken in phase with the systematic "
                        "distortion, which a drawn conveyor's own term holds")

    def divider_sigma(self) -> float:
        """Sigma of the threshold difference between M1 and M2, by Pelgrom's area law from the nfet pair's sigma_vth.

        A position of n units in series acts as one device of n times the area.
        """
        reference = Device("nfet_01v8", 10, 8, 40)
        sigma = self.data.mismatch(self.find("mismatch", reference, 1.25e-6, tolerance=4), "sigma_vth")
        area = self.sizes.unit.area * self.sizes.unit_series
        return sigma * math.sqrt(reference.area / area) * math.sqrt(2 / self.sizes.m1_units)

    def divider_fit(self, corner: Corner) -> tuple[float, float]:
        """M1's conductance G and the voltage V_e over which it falls, from I = G x + G x^2 / (2 V_e) at drop x."""
        vlo = self.vlo(corner.name)
        voltage, current = self.m1_curve(corner.name, vlo)
        drop = vlo - voltage
        reach = min(max(2 * corner.peak * corner.ron1, 0.05), float(drop.max()))
        chosen = (drop > 1e-3) & (drop <= reach)
        if chosen.sum() < 3:
            raise BudgetError(f"M1's curve at {corner.name} holds too few points below {reach:.3f} V of drop")
        slope, conductance = np.polyfit(drop[chosen], current[chosen] / drop[chosen], 1)
        if conductance <= 0 or slope <= 0:
            raise BudgetError(f"M1's curve at {corner.name} does not steepen with its drop")
        return float(conductance), float(conductance / (2 * slope))

    def divider_distortion(self, corner: Corner, threshold: float) -> float:
        """Harmonics 2 to 9 of M2's current over its fundamental at w = 1 for a threshold difference to M1.

        With a conductance that falls linearly with the terminal voltage, M1 carries G (x + x^2 / 2 V_e)
        at a drop x = vlo - v(d), and a threshold shift dVt moves M2's current by -dVt G x / V_e,
        so the ratio of the arrays is 1 - (dVt / V_e) / (1 + x / 2 V_e) and bends with x.
        """
        conductance, span = self.divider_fit(corner)
        angle = np.linspace(0, 2 * math.pi, 1024, endpoint=False)
        current = corner.peak * np.sin(angle)
        root = 1 + 2 * current / (conductance * span)
        if np.any(root <= 0):
            raise BudgetError(f"M1 at {corner.name} cannot carry the peak in the quadratic model")
        drop = span * (np.sqrt(root) - 1)
        output = current * (1 - threshold / span / (1 + drop / (2 * span)))
        spectrum = np.abs(np.fft.rfft(output)) * 2 / angle.size
        return float(np.sqrt(np.sum(spectrum[HARMONICS] ** 2)) / spectrum[1])

    def offset_row(self, corner: Corner) -> Row:
        sizes = self.sizes
        conveyor = sizes.output_conveyor
        pair = sizes.ota_d
        offset_sigma = self.copy_sigma(pair.pair, pair.side_current, "sigma_offset")
        current = self.conveyor_current(conveyor)
        copy_sigma = math.sqrt(sum(2 * self.copy_sigma(device, current) ** 2
                                   for device in (conveyor.copy_n, conveyor.copy_p)))
        conveyor_sigma = corner.r1 * current * copy_sigma
        mean = corner.r1 * current * abs(self.copy_sigma(conveyor.copy_n, current, "mean_copy_error")
                                         - self.copy_sigma(conveyor.copy_p, current, "mean_copy_error"))
        sigma = math.sqrt(offset_sigma ** 2 + conveyor_sigma ** 2)
        value = mean + 3 * sigma
        return Row("offset", value * 1e3, LIMITS["offset"],
                   {"OTA D pair, sigma": offset_sigma * 1e3, "output conveyor rest current through R2, sigma":
                    conveyor_sigma * 1e3, "mean copy error through R2": mean * 1e3},
                   note="mismatch at tt, R2 at this corner; terms in mV")

    def phase_margin_row(self, corner: Corner) -> Row:
        terms = {}
        for loop in ("A", "B", "C", "D"):
            for code_name, code in CODES.items():
                for level in ("rest", "peak"):
                    model = self.loop_gain(loop, corner, code, level)
                    terms[f"{loop} {code_name} {level}"] = model.phase_margin()
        worst = min(terms, key=terms.get)
        return Row("phase_margin", terms[worst], LIMITS["phase_margin"], terms, note=f"worst: loop {worst}")

    def loop_gain_c_row(self, corner: Corner) -> Row:
        model = self.loop_gain("C", corner, 31, "rest")
        return Row("loop_gain_c", model.magnitude(SIGNAL_FREQUENCY), LIMITS["loop_gain_c"])

    def divider_rows(self, corner: Corner) -> tuple[Row, Row]:
        lowest, saturation = self.lowest_vd(corner.name, self.vlo(corner.name), corner.peak)
        return (Row("saturation_margin", saturation, LIMITS["saturation_margin"]),
                Row("lowest_vd", lowest, LIMITS["lowest_vd"]))

    def vlo_window(self) -> dict[str, float]:
        """Both edges of the vlo window: the pfet pairs' tails at ss_cold and the floor of d at ss_hot_low_res.

        OTA C's gates sit at s1, vlo plus OTA B's offset, and OTA B's at vlo itself.
        """
        sizes = self.sizes
        crossing = self.data.corner(CROSSING)
        edges = {}
        for amplifier, shift in self.window_pairs():
            name = self.find("points", amplifier.pair, amplifier.side_current, tolerance=1.2)
            source = self.data.field(name, CROSSING, "source")
            gate = self.data.value("points", name, "gate")
            edges[amplifier.name] = gate + crossing["vdd"] - source - sizes.tail_headroom - shift
        lower = self.vlo_floor("ss_hot_low_res", "silicon")
        return {"upper": min(edges.values()), "edges": edges, "lower": lower, "offset_b": 3 * self.offset_sigma_b()}

    def window_pairs(self) -> list[tuple[Amplifier, float]]:
        """The pfet pairs that sit at vlo, each with the shift of its gates above vlo."""
        return [(self.sizes.ota_c, 3 * self.offset_sigma_b()), (self.sizes.ota_b, 0.0)]

    def offset_sigma_b(self) -> float:
        """OTA B's offset sigma, scaled from the measured 400/8 pair by the root of the gate area."""
        reference = self.sizes.ota_c.pair
        sigma = self.copy_sigma(reference, self.sizes.ota_c.side_current, "sigma_offset")
        return sigma * math.sqrt(reference.area / self.sizes.ota_b.pair.area)

    def vlo_floor(self, corner: str, treatment: str) -> float:
        """The lowest vlo at which d stays above its floor at the peak current."""
        levels = sorted(float(level) for level in self.data.raw("points", "divider_unit", corner, "m1_curve"))
        grid = np.linspace(levels[0], levels[-1], 41)
        margins = []
        for vlo in grid:
            peak = self.corner(corner, treatment).peak
            lowest, _ = self.lowest_vd(corner, float(vlo), peak)
            margins.append(lowest - self.sizes.d_floor)
        margins = np.array(margins)
        if margins[0] >= 0:
            return float(grid[0])
        if margins[-1] < 0:
            return math.inf
        index = int(np.argmax(margins >= 0))
        return float(np.interp(0, margins[index - 1:index + 1], grid[index - 1:index + 1]))

    def vlo_row(self, corner: Corner) -> Row:
        window = self.vlo_window()
        # Both crossings sit at 1.62 V, where a ratio vlo is lowest
        vlo = self.sizes.vlo_at(self.data.corner(CROSSING)["vdd"])
        below = (vlo - window["lower"]) * 1e3
        above = (window["upper"] - vlo) * 1e3
        return Row("vlo_window", min(below, above), LIMITS["vlo_window"],
                   {"vlo at 1.62 V": vlo, "lowest vlo, ss_hot_low_res with silicon resistors": window["lower"],
                    **{f"highest vlo for OTA {name}'s pair, ss_cold": edge for name, edge in window["edges"].items()},
                    "OTA B offset, 3 sigma": window["offset_b"]},
                   note="the same window is printed at every corner; it is taken at its two crossings")

    def conveyors(self) -> list[tuple[str, Conveyor]]:
        return [("input", self.sizes.input_conveyor), ("output", self.sizes.output_conveyor)]

    def copy_drive_row(self) -> Row:
        """Design review R19: every copy carries the peak at ss, -40 C, 1.62 V from OTA A's real swing."""
        sizes = self.sizes
        peak = max(self.corner(CROSSING, treatment).peak for treatment in ("simulated", "silicon"))
        terms = {}
        for name, conveyor in self.conveyors():
            for device in (conveyor.copy_n, conveyor.copy_p):
                point = self.find("points", device, 30e-6)
                limits = self.data.raw("points", point, CROSSING, "current_at_gate_limit")
                current = self.gate_limit_current(limits, sizes.swing_limit, point)
                terms[f"{name} conveyor, {device.describe()}"] = current / peak
        worst = min(terms.values())
        return Row("copy_drive", worst, LIMITS["copy_drive"], terms,
                   note=f"peak at {CROSSING} {peak * 1e6:.3g} uA; gate {sizes.swing_limit:g} V from the rail")

    def gate_drivers(self) -> list[tuple[str, Conveyor, Amplifier]]:
        return [("input", self.sizes.input_conveyor, self.sizes.ota_a),
                ("output", self.sizes.output_conveyor, self.sizes.ota_c)]

    def stage_top(self, amplifier: Amplifier, corner: str) -> float:
        """The highest voltage a first stage's output reaches.

        A pfet pair's output sits below the pair's source less its vdsat and the swing limit
        of its cascode, with the gates at vlo. An nfet pair's output reaches vdd less the swing limit.
        """
        if not amplifier.pair.kind.startswith("pfet"):
            return self.data.corner(corner)["vdd"] - self.sizes.swing_limit
        name = self.find("points", amplifier.pair, amplifier.side_current, tolerance=1.2)
        source = self.data.field(name, corner, "source") + self.vlo(corner) - self.data.value("points", name, "gate")
        return source - abs(self.data.field(name, corner, "vdsat")) - self.sizes.swing_limit

    def gate_swing_row(self, corner: Corner) -> Row:
        """The highest nfet gate voltage each loop reaches, less what the peak needs, here and at ss, -40 C, 1.62 V.

        A follower takes its vgs off its first stage's top. One on the substrate also has its
        threshold raised by gmb/gm times its source voltage, which overstates the body effect
        since the threshold grows with the root of that voltage. The pfet gate's low end is not
        held, because a follower's output can fall below its input.
        """
        crossing = max(self.corner(CROSSING, treatment).peak for treatment in ("simulated", "silicon"))
        terms = {}
        for where, peak in ((corner.name, corner.peak), (CROSSING, crossing)):
            for name, conveyor, amplifier in self.gate_drivers():
                current = self.conveyor_current(conveyor)
                rest = self.device_voltage(conveyor.copy_n, where, np.array([current]))[0]
                if conveyor.topology == "class_a":
                    drive = self.pair_drive(conveyor, where, np.array([peak]))[0]
                else:
                    drive = max(self.pair_drive(conveyor, where, np.array([peak, -peak])))
                need = rest + drive
                reach = self.stage_top(amplifier, where)
                if amplifier.buffer_current > 0:
                    reach -= self.device_voltage(FOLLOWER, where, np.array([amplifier.buffer_current]))[0]
                    if not amplifier.isolated_follower:
                        follower = self.device_at(FOLLOWER, where, amplifier.buffer_current)
                        reach -= follower["gmb"] / follower["gm"] * need
                terms[f"{name} conveyor from OTA {amplifier.name} at {where}, gate needed"] = need
                terms[f"{name} conveyor from OTA {amplifier.name} at {where}, margin"] = reach - need
        worst = min(value for key, value in terms.items() if key.endswith("margin"))
        return Row("gate_swing", worst, LIMITS["gate_swing"], terms,
                   note=f"V; peak at {CROSSING} {crossing * 1e6:.3g} uA")

    def gate_limit_current(self, limits, step: float, point: str) -> float:
        """The drain current at a gate step from the far rail, from the data's list or table of steps."""
        if isinstance(limits, dict):
            table = {float(key): value for key, value in limits.items()}
        elif isinstance(limits, list):
            table = {float(pair[0]): pair[1] for pair in limits}
        else:
            raise DataError(f"{self.data.where('points', point, CROSSING, 'current_at_gate_limit')} is not a table")
        for key, value in table.items():
            if abs(key - step) < 1e-9:
                return abs(float(value))
        raise DataError(f"{self.data.where('points', point, CROSSING, 'current_at_gate_limit')} has no step of {step} V")

    def headroom_row(self, corner: Corner) -> Row:
        """The least drain-source margin of the four OTAs' input pairs at this corner and at ss_cold."""
        terms = {}
        for amplifier in (self.sizes.ota_a, self.sizes.ota_b, self.sizes.ota_c, self.sizes.ota_d):
            for where in (corner.name, CROSSING):
                terms[f"OTA {amplifier.name} at {where}"] = self.headroom(amplifier, where)
        return Row("ota_headroom", min(terms.values()), LIMITS["ota_headroom"], terms,
                   note="V beyond the pair's vdsat, with the loads' source resistors")

    def area_row(self) -> Row:
        """Drawn and gate area of the block, a stretch row: cells as signed off, pairs, loads, capacitors and resistors."""
        sizes = self.sizes
        terms = {"input conveyor": self.conveyor_area(sizes.input_conveyor, 5),
                 "output conveyor": self.conveyor_area(sizes.output_conveyor, 4),
                 "unit_array (drawn, times the units in series)": DRAWN_AREA["unit_array"] * sizes.unit_series}
        for amplifier in (sizes.ota_a, sizes.ota_b, sizes.ota_c, sizes.ota_d):
            gates = 2 * (amplifier.pair.area + amplifier.load.area)
            capacitors = max(amplifier.compensation, amplifier.compensation_low) / MOS_CAPACITANCE
            terms[f"OTA {amplifier.name} pair, loads and capacitors"] = gates + capacitors
        squares = self.data.value("resistor", "split", "tt", "body_per_square")
        width = self.data.value("resistor", "w")
        terms["R1 and R2"] = 2 * width * sizes.resistor_length
        terms["load resistors"] = sum(2 * amplifier.load_resistance / squares * RESISTOR_WIDTH ** 2
                                      for amplifier in (sizes.ota_a, sizes.ota_b, sizes.ota_c, sizes.ota_d))
        return Row("area", sum(terms.values()), LIMITS["area"], terms,
                   note="um2; active and drawn areas only, no routing")

    def conveyor_area(self, conveyor: Conveyor, stacks: int) -> float:
        """The drawn mirror_class_ab's area, scaled by this conveyor's gate area over the drawn cell's."""
        def gates(side: Conveyor, count: int) -> float:
            return count * (side.copy_n.area + side.copy_p.area + side.cascode_n.area + side.cascode_p.area)
        drawn = Conveyor("drawn", Device("nfet_01v8", 10, 2, 16), Device("pfet_01v8", 10, 2, 12),
                         Device("nfet_01v8", 10, 1, 32), Device("pfet_01v8", 10, 1, 12), 0.5e-6, 5)
        return DRAWN_AREA["mirror_class_ab"] * gates(conveyor, stacks) / gates(drawn, 5)

    def peak_input_row(self, corner: Corner) -> Row:
        return Row("peak_input", corner.peak * 1e6, LIMITS["peak_input"])

    def peak_rows(self, corner: Corner) -> tuple[Row, Row]:
        sizes = self.sizes
        peak = corner.peak
        swing = SWING * corner.vdd
        ota_d = swing / corner.r1 + swing / corner.r1 + 2 * math.pi * SIGNAL_FREQUENCY * sizes.load_capacitance * swing
        ota_b = (1 + 1) * peak
        return (Row("ota_b_peak", ota_b * 1e6, replace(LIMITS["ota_b_peak"], maximum=sizes.ota_b.output_rating * 1e6)),
                Row("ota_d_peak", ota_d * 1e6, replace(LIMITS["ota_d_peak"], maximum=sizes.ota_d.output_rating * 1e6)))


def behavioural_admittance(gain: float, resistance: float, capacitance: float):
    """Missed current per volt of gate drive of a flat gain into the gates and an R C loop node."""
    def admittance(frequency: float) -> float:
        return abs(1 / resistance + 2j * math.pi * frequency * capacitance) / gain
    return admittance


def temperature_factor(data: DeviceData, temp: float) -> float:
    """The kit's 1 + tc1 dT + tc2 dT^2 for the res_xhigh_po body."""
    tc1 = data.value("resistor", "tc1")
    tc2 = data.value("resistor", "tc2")
    tnom = data.value("resistor", "tnom")
    step = temp - tnom
    return 1 + tc1 * step + tc2 * step ** 2


# Loop models
s = sp.symbols("s")
gm1_, gh_, ch_, gm2_, go_, co_, cc_ = sp.symbols("g_m1 g_h C_h g_m2 G_o C_o C_c", positive=True)
miller_ = sp.symbols("phi", nonnegative=True)


def two_stage_expression():
    """v_o / v_in of a transconductor into node h (g_h, C_h) and a second one into node o (G_o, C_o), compensated by C_c.

    With phi = 1, C_c is a Miller capacitor from o to h. With phi = 0 its current
    reaches h through a common-gate buffer (cascode compensation), which removes
    the feed-forward path and so the right-half-plane zero at g_m2 / C_c.
    """
    vh, vo = sp.symbols("v_h v_o")
    first = sp.Eq(gm1_ + (gh_ + s * ch_) * vh + s * cc_ * (miller_ * vh - vo), 0)
    second = sp.Eq(gm2_ * vh + (go_ + s * co_) * vo + s * cc_ * (vo - miller_ * vh), 0)
    solution = sp.solve([first, second], [vh, vo], dict=True)[0]
    return sp.simplify(solution[vo])


TWO_STAGE = two_stage_expression()
TWO_STAGE_FUNCTION = sp.lambdify((s, gm1_, gh_, ch_, gm2_, go_, co_, cc_, miller_), TWO_STAGE, "numpy")


@dataclass
class LoopModel:
    """A loop as a two-stage transfer times a feedback factor and extra real poles (in Hz), evaluated numerically."""

    name: str
    parameters: dict
    poles: tuple[float, ...] = ()
    factor: float = 1.0
    buffer: tuple[float, float] | None = None

    def buffered(self, frequency) -> complex:
        """The gain of a follower between h and the driven gates, its gain over its one pole (Hz); 1 without one."""
        if self.buffer is None:
            return 1.0
        gain, pole = self.buffer
        return gain / (1 + 1j * np.asarray(frequency, dtype=float) / pole)

    def response(self, frequency):
        values = np.atleast_1d(np.asarray(frequency, dtype=float))
        laplace = 2j * math.pi * values
        p = self.parameters
        gain = TWO_STAGE_FUNCTION(laplace, p["gm1"], p["gh"], p["ch"], p["gm2"] * self.buffered(values), p["go"],
                                  p["co"], p["cc"], p.get("miller", 1.0))
        for pole in self.poles:
            gain = gain / (1 + 1j * values / pole)
        return gain * self.factor

    def magnitude(self, frequency: float) -> float:
        return float(np.abs(self.response(frequency))[0])

    def amplifier(self, frequency: float) -> complex:
        """The two-stage transfer alone, without the feedback factor and the extra poles."""
        p = self.parameters
        laplace = 2j * math.pi * frequency
        return complex(TWO_STAGE_FUNCTION(laplace, p["gm1"], p["gh"], p["ch"], p["gm2"] * self.buffered(frequency),
                                          p["go"], p["co"], p["cc"], p.get("miller", 1.0)))

    def forward(self, frequency: float) -> complex:
        """The gain from the loop's node to the driven gates with the loop closed, v_h / v_o.

        The first stage sees the node at its input, and the capacitor takes its current from
        the node: a Miller capacitor also loads h, while cascode compensation returns that
        current into h through a common-gate buffer and loads h with C_h alone.
        """
        p = self.parameters
        laplace = 2j * math.pi * frequency
        miller = p.get("miller", 1.0)
        return (p["gm1"] + laplace * p["cc"]) / (p["gh"] + laplace * (p["ch"] + miller * p["cc"])) \
            * complex(self.buffered(frequency))

    def forward_magnitude(self, frequency: float) -> float:
        return float(abs(self.forward(frequency)))

    def drive_error(self, frequency: float) -> float:
        """Current that the loop's node takes from the signal for each volt of gate drive at a frequency.

        The node's error v_h / forward drives its own conductance and capacitance and the
        compensation capacitor, and a Miller capacitor also passes -s C_c v_h.
        """
        p = self.parameters
        laplace = 2j * math.pi * frequency
        miller = p.get("miller", 1.0)
        node = p["go"] + laplace * (p["co"] + p["cc"])
        buffered = complex(self.buffered(frequency))
        return float(abs(node / self.forward(frequency) - miller * laplace * p["cc"] / buffered))

    def phase_margin(self) -> float:
        frequency = np.logspace(-3, 10, 5201)
        response = self.response(frequency)
        magnitude = np.abs(response)
        if magnitude[0] <= 1:
            raise BudgetError(f"loop {self.name} has a gain of {magnitude[0]:.3g} at 1 mHz, under one")
        if response[0].real <= 0:
            raise BudgetError(f"loop {self.name} feeds back positively at 1 mHz")
        crossing = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
        if crossing.size == 0:
            raise BudgetError(f"loop {self.name} does not cross unity gain below 10 GHz")
        index = crossing[0]

        # Interpolate the crossover in log frequency and the phase, unwrapped from its value at 1 mHz
        phase = np.unwrap(np.angle(response))
        share = (math.log(magnitude[index])) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
        at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
        return float(180 + math.degrees(at_crossing))


def loop_model(budget: Budget, loop: str, corner: Corner, code: int, level: str) -> LoopModel:
    """The loop of OTA A (x), B (s1), C (s2) or D (y) at a code (0 to 31) and input level (rest or peak)."""
    sizes = budget.sizes
    data = budget.data
    name = corner.name
    weight = code / STEPS
    peak = corner.peak
    unit = data.point("divider_unit", name)
    unit_gate = unit["cgg"]
    array_side = sizes.m1_units * sizes.unit_series * unit_gate / 2
    g2 = code * corner.unit_conductance

    def pair_gm(conveyor: Conveyor, current: float) -> float:
        """The pair's gm at rest, or the conducting device's at the level's current, the larger of the two kinds."""
        rest = budget.conveyor_current(conveyor)
        if conveyor.topology == "class_a":
            carried = rest + (current if level == "peak" else 0.0)
            return budget.device_at(conveyor.copy_n, name, carried)["gm"]
        if level == "rest" or current <= rest:
            return (budget.device_at(conveyor.copy_n, name, rest)["gm"]
                    + budget.device_at(conveyor.copy_p, name, rest)["gm"])
        return max(budget.device_at(conveyor.copy_n, name, current)["gm"],
                   budget.device_at(conveyor.copy_p, name, current)["gm"])

    def gates(conveyor: Conveyor, copies: int) -> float:
        current = budget.conveyor_current(conveyor)
        return copies * budget.copy_point(conveyor.copy_n, name, current)["cgg"]

    def amplifier(amp: Amplifier) -> tuple[float, float]:
        pair = budget.copy_point(amp.pair, name, amp.side_current)
        return pair["gm"], pair["cgs"] / 2 + pair["cgb"] + pair["cgd"]

    gm_a, gate_a = amplifier(sizes.ota_a)
    gm_b, gate_b = amplifier(sizes.ota_b)
    gm_c, gate_c = amplifier(sizes.ota_c)
    gm_d, gate_d = amplifier(sizes.ota_d)
    wiring = sizes.wiring_capacitance
    c_s1 = gate_c + array_side + wiring + (gate_b if sizes.ota_c_reference == "s1" else gate_b)
    c_s2 = gate_c + array_side * weight + wiring
    c_d = 2 * array_side + wiring

    if loop == "A":
        stage = sizes.ota_a
        parameters = dict(gm1=gm_a, gh=gm_a / stage.gain_stage, ch=gates(sizes.input_conveyor, 3),
                          gm2=pair_gm(sizes.input_conveyor, peak), go=1 / corner.r1, co=gate_a + wiring,
                          cc=stage.miller(code), miller=0.0 if stage.cascode_compensation else 1.0)
        return LoopModel("A", parameters)
    if loop == "B":
        stage = sizes.ota_b
        parameters = dict(gm1=gm_b, gh=gm_b / stage.gain_stage, ch=wiring,
                          gm2=budget.output_gm(stage, name), go=g2 + 1e-9, co=c_d, cc=stage.miller(code))
        return LoopModel("B", parameters, poles=(1 / (2 * math.pi * corner.ron1 * c_s1),))
    if loop == "C":
        stage = sizes.ota_c
        load = gates(sizes.output_conveyor, 2)
        buffer = None
        if stage.buffer_current > 0:
            # A follower drives the pair's gates, so h sees only the follower's gate
            follower = budget.device_at(FOLLOWER, name, stage.buffer_current)
            body = 0.0 if stage.isolated_follower else follower["gmb"]
            buffer = (follower["gm"] / (follower["gm"] + body), (follower["gm"] + body) / (2 * math.pi * load))
            load = follower["cgg"]
        parameters = dict(gm1=gm_c, gh=gm_c / stage.gain_stage, ch=load + wiring,
                          gm2=pair_gm(sizes.output_conveyor, weight * peak), go=g2 + 1e-9, co=c_s2,
                          cc=stage.miller(code), miller=0.0 if stage.cascode_compensation else 1.0)
        return LoopModel("C", parameters, buffer=buffer)
    if loop == "D":
        stage = sizes.ota_d
        c_y = gate_d + wiring
        parameters = dict(gm1=gm_d, gh=gm_d / stage.gain_stage, ch=wiring,
                          gm2=budget.output_gm(stage, name), go=2 / corner.r1, co=sizes.load_capacitance + wiring,
                          cc=stage.miller(code))
        return LoopModel("D", parameters, poles=(1 / (2 * math.pi * corner.r1 * c_y),))
    raise BudgetError(f"no loop {loop!r}; the loops are A, B, C and D")
