"""Budget of the copy-free core: a resistive level shift, with a second M2 array for the sign."""

from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import sympy as sp

from hingecells.analysis.budget import (BOLTZMANN, CODES, CROSSING, DC_FREQUENCY, DRAWN_AREA, HARMONICS,
                                        HIGH_FREQUENCY, LIMITS, LOW_FREQUENCY, MOS_CAPACITANCE, RESISTOR_WIDTH,
                                        SIGNAL_FREQUENCY, STEPS, SWING, WORST_OF_40, Budget, BudgetError, Corner,
                                        LoopModel, R1, R2, Row, T, decibel, f1, f2, k, thermal_density)
from hingecells.blocks.sizing import Amplifier, Conveyor

# Symbols of the noise expression: the sink resistor and M1's conductance
Rs, G = sp.symbols("R_s G", positive=True)

# The vlo string's allocation inside "bias and vlo", and its resistors' area in um2
STRING_CURRENT = 1.0e-6
STRING_AREA = 3000.0


def weight_errors(terms: dict[str, float]) -> dict[str, float]:
    """The OTA terms' error at w = 1, 0 and -1.

    OTA B's error moves s1, and OTA D carries that movement onto s2. At w = 1 the two cancel, at
    w = 0 s1's movement alone reaches vout, and at w = -1 both add, so OTA B counts (1 - w) times,
    each time at the gain it has with the code's load on d.
    """
    return {"w = 1": terms["OTA D loop gain"],
            "w = 0": terms["OTA B at w = 0"],
            "w = -1": terms["OTA D at w = -1"] + terms["OTA C at w = -1"] + 2 * terms["OTA B at w = -1"]}


def worst_weight_error(terms: dict[str, float]) -> float:
    """The largest of the OTA terms' errors at w = 1, 0 and -1."""
    return max(weight_errors(terms).values())


class CopyFreeBudget(Budget):
    """Every row of the copy-free core at every corner.

    R1 runs from vin to s1 and R2 from vout to s2, and a sink of R vlo / (vcm - vlo) from each
    of s1 and s2 to vss takes the DC. OTA B holds s1 at vlo by driving d, and OTA D holds s2
    at s1 by driving vout. M2's gates take each bit AND NOT b5, and M2n, with each bit AND b5,
    carries the negative weights into s2n, which OTA C holds at s1 through the sign mirror.
    """

    # Gains
    def sink(self, corner: Corner) -> float:
        return self.sizes.sink_ratio * corner.r1

    def output_gain(self, corner: Corner, weight: float = 1.0) -> float:
        """Gain from OTA D's input to vout, 1 + R2/Rs + w R2/Ron1 (3 + R/Ron at vlo = vcm/3)."""
        return 1 + corner.r1 / self.sink(corner) + weight * corner.r1 / corner.ron1

    def dc_currents(self, corner: Corner) -> dict[str, float]:
        """vin and vout each pass (vcm - vlo) / R at rest, since s1 and s2 sit at vlo."""
        current = (corner.vcm - self.vlo(corner.name)) / corner.r1
        return {"input": current, "output": current}

    # Rows
    def rows(self, corner_name: str, treatment: str = "simulated") -> dict[str, Row]:
        corner = self.corner(corner_name, treatment)
        return {row.name: row for row in (
            self.quiescent_row(corner), *self.current_rows(corner), self.noise_row(corner), self.slope_row(corner), self.thd_row(corner),
            self.thd_mismatch_row(corner), self.offset_row(corner), self.phase_margin_row(corner),
            self.loop_gain_c_row(corner), *self.divider_rows(corner), self.vlo_row(corner),
            self.peak_input_row(corner), self.copy_drive_row(), self.gate_swing_row(corner), *self.peak_rows(corner),
            self.headroom_row(corner), self.area_row())}

    def quiescent_row(self, corner: Corner) -> Row:
        """Bias, OTAs and the sign mirror, and the DC that OTA D sources into R2 and into the bench's R1 at vlo."""
        sizes = self.sizes
        currents = self.dc_currents(corner)
        terms = {"bias and vlo": sizes.bias_current, "cascode bias": sizes.cascode_bias_current}
        for amplifier in (sizes.ota_b, sizes.ota_c, sizes.ota_d):
            terms[f"OTA {amplifier.name}"] = amplifier.quiescent
        terms["sign mirror"] = sizes.input_conveyor.stacks * self.conveyor_current(sizes.input_conveyor)
        terms["R2 and its sink at rest"] = currents["output"]
        terms["next block's R1 at rest"] = currents["output"]
        return Row("quiescent_current", sum(terms.values()) * 1e6, LIMITS["quiescent_current"],
                   {name: term * 1e6 for name, term in terms.items()})

    def noise_expressions(self) -> dict:
        """Each source's input-referred power at w = 1, with rho = R / Ron1."""
        band = f2 - f1
        return {"R1": thermal_density(R1) * band,
                "R2": thermal_density(R2) * band,
                "sink at s1": 4 * k * T / Rs * R1 ** 2 * band,
                "sink at s2": 4 * k * T / Rs * R2 ** 2 * band,
                "M1 channel": 4 * k * T * G * R1 ** 2 * band,
                "M2 channel": 4 * k * T * G * R2 ** 2 * band}

    def noise_row(self, corner: Corner) -> Row:
        values = {k: BOLTZMANN, T: corner.kelvin, f1: LOW_FREQUENCY, f2: HIGH_FREQUENCY, R1: corner.r1,
                  R2: corner.r1, Rs: self.sink(corner), G: 1 / corner.ron1}
        numbers = {name: float(expression.subs(values)) for name, expression in self.noise_expressions().items()}
        numbers["OTA D"] = self.output_gain(corner) ** 2 * self.amplifier_noise_squared(self.sizes.ota_d, corner.name)

        # OTA B and vlo move s1, s2 and d together, which cancels at w = 1, and the sign mirror is off
        numbers["OTA B and vlo, first order"] = 0.0
        total = math.sqrt(sum(numbers.values()))
        terms = {name: math.sqrt(value) * 1e6 for name, value in numbers.items()}
        terms["gain from OTA D's input"] = self.output_gain(corner)
        return Row("noise", total * 1e6, LIMITS["noise"], terms,
                   note="terms in uVrms, summed in power, and OTA D's gain 1 + R/Rs + R/Ron1")

    def slope_row(self, corner: Corner) -> Row:
        """The divider's residual and the largest of the OTA terms' errors at w = 1, 0 and -1.

        At w = 1 only OTA D's loop gain counts. At w = -1 M2 is off, so OTA D's loop sees the sink
        alone, the current passes the sign mirror, whose loop through OTA C adds its own error, and
        OTA B's term counts twice, at its gain with all of M2n on d.
        """
        worst, _ = self.array.worst()
        ota_b = {code: (1 + corner.r1 / self.sink(corner)) * corner.ron1 / corner.r1
                 / abs(self.loop_gain("B", corner, code, "rest").amplifier(DC_FREQUENCY)) for code in (0, 31)}
        terms = {"divider ratio": worst / STEPS,
                 "OTA D loop gain": 1 / self.loop_gain("D", corner, 31, "rest").magnitude(DC_FREQUENCY),
                 "OTA D at w = -1": 1 / self.loop_gain("D", corner, 0, "rest").magnitude(DC_FREQUENCY),
                 "OTA C at w = -1": 1 / self.loop_gain("C", corner, 31, "rest").magnitude(DC_FREQUENCY),
                 "OTA B at w = 0": ota_b[0], "OTA B at w = -1": ota_b[31]}
        value = terms["divider ratio"] + worst_weight_error(terms)
        return Row("slope_error", value, LIMITS["slope_error"], terms,
                   note="divider and the worst of w = 1, 0 and -1, added by magnitude; the array's residual is that of "
                        "the drawn unit_array")

    def d_spectrum(self, corner: Corner) -> np.ndarray:
        """Harmonics 2 to 9 of v(d) in V along a sine of the peak in M1, from the quadratic fit of its curve."""
        conductance, span = self.divider_fit(corner)
        angle = np.linspace(0, 2 * math.pi, 1024, endpoint=False)
        current = corner.peak * np.sin(angle)
        drop = span * (np.sqrt(1 + 2 * current / (conductance * span)) - 1)
        spectrum = np.abs(np.fft.rfft(-drop)) * 2 / angle.size
        return spectrum[HARMONICS]

    def distortion_terms(self, corner: Corner, amplifier: dict | None = None) -> dict[str, float]:
        """OTA B's error at each harmonic of v(d), which reaches vout only where OTA D fails to copy it onto s2.

        amplifier, a dict of OTA B's and OTA D's behavioural gain and pole, replaces their models.
        """
        spectrum = self.d_spectrum(corner)
        loop_b = self.loop_gain("B", corner, 31, "rest")
        loop_d = self.loop_gain("D", corner, 31, "rest")
        gain = self.output_gain(corner)
        parts = []
        for order, amplitude in zip(HARMONICS, spectrum):
            frequency = order * SIGNAL_FREQUENCY
            if amplifier is None:
                open_b = abs(loop_b.amplifier(frequency))
                tracking = abs(1 + loop_d.response(frequency)[0])
            else:
                open_b = abs(amplifier["B"]["gain"] / (1 + 1j * frequency / amplifier["B"]["pole"]))
                tracking = abs(1 + amplifier["D"]["gain"] * self.feedback_d(corner, 31)
                               / (1 + 1j * frequency / amplifier["D"]["pole"]))
            parts.append(amplitude / open_b * gain / tracking)
        fundamental = SWING * corner.vdd
        return {"OTA B error through OTA D": float(np.sqrt(np.sum(np.square(parts)))) / fundamental}

    def thd_row(self, corner: Corner, amplifier: dict | None = None) -> Row:
        terms = self.distortion_terms(corner, amplifier)
        return Row("thd", decibel(sum(terms.values())), LIMITS["thd"],
                   {name: decibel(term) for name, term in terms.items()}, note="terms in dB, summed as amplitudes")

    def thd_mismatch_row(self, corner: Corner, amplifier: dict | None = None) -> Row:
        """The threshold difference between M1 and M2 bends their ratio with v(d); the worst of 40 is 2.38 sigma."""
        terms = self.distortion_terms(corner, amplifier)
        sigma = self.divider_sigma()
        divider = self.divider_distortion(corner, WORST_OF_40 * sigma)
        amplitude = divider + sum(terms.values())
        return Row("thd_mismatch", decibel(amplitude), LIMITS["thd_mismatch"],
                   {"sigma of the M1 to M2 threshold difference, mV": sigma * 1e3,
                    "divider threshold mismatch, worst of 40, dB": decibel(divider),
                    **{f"{name}, dB": decibel(value) for name, value in terms.items()}},
                   note="positive weights pass no copy, so no half-cycle difference")

    def resistor_sigma(self, length: float) -> float:
        """Sigma of one res_xhigh_po of this length over its mean, by area from the data's ratio of two."""
        entry = self.data.raw("resistor", "mismatch")
        sigma = self.data.value("resistor", "mismatch", "sigma_ratio") / math.sqrt(2)
        reference = float(entry["length"])
        return sigma * math.sqrt(reference / length)

    def offset_row(self, corner: Corner) -> Row:
        """At w = 0 vout is s2 (1 + R2/Rs), so OTA B's and OTA D's offsets and vlo's error reach it with 1 + R/Rs.

        R2 and its sink are drawn from one segment, so their ratio errs only by mismatch, which moves
        vout by (vcm - vlo) times that error. vlo comes from a string of equal segments on vdd.
        """
        sizes = self.sizes
        gain = 1 + 1 / sizes.sink_ratio
        vlo = self.vlo(corner.name)
        sigma_b = self.copy_sigma(sizes.ota_b.pair, sizes.ota_b.side_current, "sigma_offset")
        sigma_d = self.copy_sigma(sizes.ota_d.pair, sizes.ota_d.side_current, "sigma_offset")
        ratio = math.hypot(self.resistor_sigma(sizes.resistor_length),
                           self.resistor_sigma(sizes.resistor_length * sizes.sink_ratio))
        terms = {"OTA B pair, sigma": gain * sigma_b, "OTA D pair, sigma": gain * sigma_d,
                 "R2 to sink ratio, sigma": (corner.vcm - vlo) * ratio,
                 "vlo string ratio, sigma": gain * vlo * ratio}
        sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
        return Row("offset", 3 * sigma * 1e3, LIMITS["offset"], {name: value * 1e3 for name, value in terms.items()},
                   note="3 sigma at tt; terms in mV; the vlo string is taken with the sink's segments")

    def conveyors(self) -> list[tuple[str, Conveyor]]:
        return [("sign", self.sizes.input_conveyor)]

    def gate_drivers(self) -> list[tuple[str, Conveyor, Amplifier]]:
        return [("sign", self.sizes.input_conveyor, self.sizes.ota_c)]

    def window_pairs(self) -> list[tuple[Amplifier, float]]:
        """OTA C's and OTA D's gates sit at s1 or s2, vlo plus OTA B's offset, and OTA B's at vlo."""
        offset = 3 * self.offset_sigma_b()
        return [(self.sizes.ota_c, offset), (self.sizes.ota_d, offset), (self.sizes.ota_b, 0.0)]

    def offset_sigma_b(self) -> float:
        return self.copy_sigma(self.sizes.ota_b.pair, self.sizes.ota_b.side_current, "sigma_offset")

    # Loops
    def feedback_d(self, corner: Corner, code: int) -> float:
        """The share of vout that reaches s2: the sink and M2 against R2."""
        conductance = 1 / self.sink(corner) + code * corner.unit_conductance / self.sizes.unit_series
        below = 1 / conductance
        return below / (corner.r1 + below)

    def loop_gain(self, loop: str, corner: Corner, code: int, level: str) -> LoopModel:
        """OTA B at s1, OTA C at s2n with M2n at the code and b5 high, and OTA D at s2 through R2."""
        sizes = self.sizes
        name = corner.name
        unit_gate = self.data.point("divider_unit", name)["cgg"]
        array_side = sizes.m1_units * sizes.unit_series * unit_gate / 2
        g1 = 1 / corner.ron1
        g2 = code * corner.unit_conductance / sizes.unit_series
        wiring = sizes.wiring_capacitance
        sink = 1 / self.sink(corner)

        def gate(amplifier: Amplifier) -> float:
            pair = self.copy_point(amplifier.pair, name, amplifier.side_current)
            return pair["cgs"] / 2 + pair["cgb"] + pair["cgd"]

        gm = {amplifier.name: self.copy_point(amplifier.pair, name, amplifier.side_current)["gm"]
              for amplifier in (sizes.ota_b, sizes.ota_c, sizes.ota_d)}
        if loop == "B":
            stage = sizes.ota_b
            around = g1 + 1 / corner.r1 + sink
            c_s1 = gate(sizes.ota_b) + gate(sizes.ota_c) + gate(sizes.ota_d) + array_side + wiring
            parameters = dict(gm1=gm["B"], gh=gm["B"] / stage.gain_stage, ch=wiring, gm2=self.output_gm(stage, name),
                              go=2 * g2 + g1 * (around - g1) / around + 1e-9, co=3 * array_side + wiring,
                              cc=stage.miller(code))
            return LoopModel("B", parameters, poles=(around / (2 * math.pi * c_s1),), factor=g1 / around)
        if loop == "C":
            stage = sizes.ota_c
            conveyor = sizes.input_conveyor
            rest = self.conveyor_current(conveyor)
            current = code / STEPS * corner.peak
            if level == "rest" or current <= rest:
                pair = (self.device_at(conveyor.copy_n, name, rest)["gm"]
                        + self.device_at(conveyor.copy_p, name, rest)["gm"])
            else:
                pair = max(self.device_at(conveyor.copy_n, name, current)["gm"],
                           self.device_at(conveyor.copy_p, name, current)["gm"])
            gates = 3 * self.copy_point(conveyor.copy_n, name, rest)["cgg"]
            parameters = dict(gm1=gm["C"], gh=gm["C"] / stage.gain_stage, ch=gates + wiring, gm2=pair, go=g2 + 1e-9,
                              co=gate(stage) + array_side * code / STEPS + wiring, cc=stage.miller(code),
                              miller=0.0 if stage.cascode_compensation else 1.0)
            return LoopModel("C", parameters)
        if loop == "D":
            stage = sizes.ota_d
            below = 1 / (sink + g2)
            c_s2 = gate(stage) + array_side * code / STEPS + wiring
            parallel = corner.r1 * below / (corner.r1 + below)
            parameters = dict(gm1=gm["D"], gh=gm["D"] / stage.gain_stage, ch=wiring, gm2=self.output_gm(stage, name),
                              go=1 / (corner.r1 + below) + 1 / corner.r1, co=sizes.load_capacitance + wiring,
                              cc=stage.miller(code))
            return LoopModel("D", parameters, poles=(1 / (2 * math.pi * parallel * c_s2),),
                             factor=self.feedback_d(corner, code))
        raise BudgetError(f"no loop {loop!r} in the copy-free core; its loops are B, C and D")

    def phase_margin_row(self, corner: Corner) -> Row:
        terms = {}
        for loop in ("B", "C", "D"):
            for code_name, code in CODES.items():
                for level in ("rest", "peak"):
                    terms[f"{loop} {code_name} {level}"] = self.loop_gain(loop, corner, code, level).phase_margin()
        worst = min(terms, key=terms.get)
        return Row("phase_margin", terms[worst], LIMITS["phase_margin"], terms, note=f"worst: loop {worst}")

    def loop_gain_c_row(self, corner: Corner) -> Row:
        """OTA C at 1 kHz, at code 011111 (M2n off) and at 111111, where it carries the weight; the smaller."""
        terms = {"code 011111, M2n off": self.loop_gain("C", corner, 0, "rest").magnitude(SIGNAL_FREQUENCY),
                 "code 111111": self.loop_gain("C", corner, 31, "rest").magnitude(SIGNAL_FREQUENCY)}
        return Row("loop_gain_c", min(terms.values()), LIMITS["loop_gain_c"], terms)

    def peak_rows(self, corner: Corner) -> tuple[Row, Row]:
        """OTA B carries M1 and one M2 array, and OTA D the peak of R2 and of the bench's R1 returned to vlo."""
        sizes = self.sizes
        swing = SWING * corner.vdd
        top = corner.vcm + swing - self.vlo(corner.name)
        ota_d = 2 * top / corner.r1 + 2 * math.pi * SIGNAL_FREQUENCY * sizes.load_capacitance * swing
        ota_b = 2 * corner.peak
        return (Row("ota_b_peak", ota_b * 1e6, replace(LIMITS["ota_b_peak"], maximum=sizes.ota_b.output_rating * 1e6)),
                Row("ota_d_peak", ota_d * 1e6, replace(LIMITS["ota_d_peak"], maximum=sizes.ota_d.output_rating * 1e6)))

    def headroom_row(self, corner: Corner) -> Row:
        terms = {}
        for amplifier in (self.sizes.ota_b, self.sizes.ota_c, self.sizes.ota_d):
            for where in (corner.name, CROSSING):
                terms[f"OTA {amplifier.name} at {where}"] = self.headroom(amplifier, where)
        return Row("ota_headroom", min(terms.values()), LIMITS["ota_headroom"], terms,
                   note="V beyond the pair's vdsat, with the loads' source resistors")

    def area_row(self) -> Row:
        sizes = self.sizes
        width = self.data.value("resistor", "w")
        terms = {"sign mirror": self.conveyor_area(sizes.input_conveyor, 5),
                 "unit_array and M2n (drawn, times the units in series)":
                     1.5 * DRAWN_AREA["unit_array"] * sizes.unit_series,
                 "R1, R2 and both sinks": (2 + 2 * sizes.sink_ratio) * width * sizes.resistor_length,
                 "vlo string": STRING_AREA}
        for amplifier in (sizes.ota_b, sizes.ota_c, sizes.ota_d):
            gates = 2 * (amplifier.pair.area + amplifier.load.area)
            capacitors = max(amplifier.compensation, amplifier.compensation_low) / MOS_CAPACITANCE
            terms[f"OTA {amplifier.name} pair, loads and capacitors"] = gates + capacitors
        squares = self.data.value("resistor", "split", "tt", "body_per_square")
        terms["load resistors"] = sum(2 * amplifier.load_resistance / squares * RESISTOR_WIDTH ** 2
                                      for amplifier in (sizes.ota_b, sizes.ota_c, sizes.ota_d))
        return Row("area", sum(terms.values()), LIMITS["area"], terms, note="um2; active and drawn areas only")

    # Figures for the transistor-level check
    def behavioural(self, corner_name: str) -> dict:
        """Each OTA's DC gain and dominant pole, for a behavioural model of one pole.

        OTA B and OTA D include their output stages, since the model drives their node directly.
        OTA C's gain is its first stage alone, because the study simulates the sign mirror, whose
        pair is the second stage of OTA C's loop, and would otherwise count that stage twice.
        """
        corner = self.corner(corner_name)
        result = {}
        for loop in ("B", "C", "D"):
            model = self.loop_gain(loop, corner, 31, "rest")
            gain = abs(model.amplifier(DC_FREQUENCY))
            first = model.parameters["gm1"] / model.parameters["gh"]
            frequency = np.logspace(-2, 8, 2001)
            magnitude = np.array([abs(model.amplifier(value)) for value in frequency])
            below = np.flatnonzero(magnitude < gain / math.sqrt(2))
            if below.size == 0:
                raise BudgetError(f"OTA {loop} at {corner_name} has no pole below 100 MHz")
            result[loop] = {"gain": first if loop == "C" else gain, "pole": float(frequency[below[0]])}
        return result

    def check_figures(self, corner_name: str, amplifier: dict | None = None) -> dict:
        """The figures that studies/copy_free simulates, from the budget at the same point."""
        corner = self.corner(corner_name)
        noise = self.noise_row(corner)
        vlo = self.vlo(corner_name)
        conductance, span = self.divider_fit(corner)
        drops = [span * (math.sqrt(1 + 2 * sign * corner.peak / (conductance * span)) - 1) for sign in (1, -1)]
        currents = self.dc_currents(corner)
        return {"thd_db": self.thd_row(corner, amplifier).value,
                "thd_mismatch_db": self.thd_mismatch_row(corner, amplifier).value,
                "slope_error": self.slope_row(corner).value,
                "noise_uv": noise.value,
                "noise_terms": {name: value for name, value in noise.terms.items()
                                if name in ("R1", "R2", "sink at s1", "sink at s2", "M1 channel", "M2 channel", "OTA D")},
                "gain_d": self.output_gain(corner),
                "vin_dc_current": currents["input"],
                "output_dc_current": 2 * currents["output"],
                "lowest_vd": vlo - drops[0], "highest_vd": vlo - drops[1],
                "peak": corner.peak, "ron1": corner.ron1}

