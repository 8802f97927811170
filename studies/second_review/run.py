"""Second review of the multiplier plan: short ngspice checks of five cases."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
RESULTS = HERE / "results.md"
SAMPLES = 40
SEED = 1
MINUTES = 2


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typical"

    def describe(self) -> str:
        passives = "" if self.passives == "typical" else f", {self.passives} resistors and capacitors"
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C{passives}"


TT = Corner("tt", "tt", 1.8, 27)
SS_HOT = Corner("ss_hot", "ss", 1.62, 85, "high")
SS_HOT_LOW = Corner("ss_hot_low", "ss", 1.62, 85, "low")
FF_COLD = Corner("ff_cold", "ff", 1.98, -40, "low")
FF_HOT_LOW = Corner("ff_hot_low", "ff", 1.98, 85, "low")

ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|unknown subckt|could not find|too (few|many) parameters|"
                    r"singular matrix|no convergence")
VALUE = re.compile(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$")


def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise StudyError("the combined SKY130 library is not under PDK_ROOT")
    return library


def model_lines(corner: Corner, mismatch: bool = False) -> str:
    """The cards of one section of the combined library, with whole paths."""
    library = kit_library()
    section = corner.process + ("_mm" if mismatch else "")
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise StudyError(f"section {section} is missing from the combined library")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if line.startswith(".include"):
            lines.append(f".include {library.parent / words[1].strip(chr(34))}")
        elif line.startswith(".lib"):
            raise StudyError(f"section {section} calls another section, which this driver does not expand")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)

    # Swap the passive corner, which the kit only pairs with typical transistors
    if corner.passives != "typical":
        short = corner.passives
        for typical, chosen in (("parameters_res_nom", f"parameters_res_{short}"),
                                ("parameters_cap_nom", f"parameters_cap_{short}"),
                                ("res_typical__cap_typical", f"res_{short}__cap_{short}")):
            if typical not in text:
                raise StudyError(f"section {section} names no {typical} to replace")
            text = text.replace(typical, chosen)
    return text


def run_deck(template: str, corner: Corner, names: list[str], mismatch: bool = False, **tokens: str) -> dict[str, float]:
    """Fill a deck template, run it in a temporary folder and return its printed figures."""
    text = (HERE / template).read_text()
    fills = {"MODELS": model_lines(corner, mismatch), "TEMP": f"{corner.temp:g}", "VDD": f"{corner.vdd:g}",
             "SEED": str(SEED), **tokens}
    for key, value in fills.items():
        text = text.replace(f"%{key}%", value)
    left = re.findall(r"%[A-Z_0-9]+%", text)
    if left:
        raise StudyError(f"{template}: no value for {', '.join(sorted(set(left)))}")

    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="second_review_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "deck.sp").write_text(text)
        environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                  text=True, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{template} at {corner.name}: ngspice ran longer than {MINUTES} minutes") from None
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise StudyError(f"{template} at {corner.name}: ngspice ended with code {done.returncode}\n{log[-2000:]}")
    problems = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if problems:
        raise StudyError(f"{template} at {corner.name}: ngspice reported\n  " + "\n  ".join(problems[:10]))

    figures = {}
    for name, value in VALUE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            raise StudyError(f"{template} at {corner.name}: {name} = {value} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise StudyError(f"{template} at {corner.name}: ngspice printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise StudyError(f"{template} at {corner.name}: {', '.join(bad)} is not finite")
    print(f"  {template} at {corner.name} ({corner.describe()}) took {time.monotonic() - started:.1f} s", flush=True)
    return figures


def second_harmonic(gain_step: float, points: int = 4096) -> tuple[float, float]:
    """H2/H1 and THD (harmonics 2 to 9) of a sine whose halves have gains 1 + D/2 and 1 - D/2."""
    phase = 2 * np.pi * np.arange(points) / points
    sine = np.sin(phase)
    signal = np.where(sine >= 0, 1 + gain_step / 2, 1 - gain_step / 2) * sine
    spectrum = np.abs(np.fft.rfft(signal))
    harmonics = spectrum[2:10] / spectrum[1]
    return float(harmonics[0]), float(np.sqrt(np.sum(harmonics ** 2)))


def decibels(ratio: float) -> float:
    return 20 * math.log10(ratio)


def case_mirror() -> list[str]:
    print(f"case 1: 1:1 nfet_01v8 80/2 mirror at 27 uA, {SAMPLES} mismatch samples, seed {SEED}", flush=True)
    instances = "\n".join(f"x{index} vdd current mirror" for index in range(1, SAMPLES + 1))
    prints = []
    for index in range(1, SAMPLES + 1):
        prints += [f"let gain = i(v.x{index}.vout)/i(v.x{index}.vin)",
                   f'echo "gain_{index} = $&gain"']
        for device in ("diode", "copy"):
            prints += [f"let shift = @m.x{index}.x{device}.msky130_fd_pr__nfet_01v8[delvto]",
                       f'echo "shift_{device}_{index} = $&shift"']
    gains = [f"gain_{index}" for index in range(1, SAMPLES + 1)]
    shifts = [f"shift_{device}_{index}" for index in range(1, SAMPLES + 1) for device in ("diode", "copy")]
    figures = run_deck("mirror_mismatch.sp", TT, ["input_current", "gm_over_id", *gains, *shifts], mismatch=True,
                       INSTANCES=instances, PRINTS="\n".join(prints))

    # Reduce the samples
    gain = np.array([figures[name] for name in gains])
    shift = np.array([figures[name] for name in shifts])
    if np.ptp(gain) == 0 or np.ptp(shift) == 0:
        raise StudyError("mirror_mismatch.sp: the samples did not vary, so the mismatch models were not active")
    gain_sigma = float(np.std(gain - 1, ddof=1))
    shift_sigma = float(np.std(shift, ddof=1))
    gm_over_id = figures["gm_over_id"]
    predicted_sigma = gm_over_id * math.sqrt(2) * shift_sigma
    half_sigma = 2 * gain_sigma
    step_sigma = math.sqrt(2) * half_sigma

    # Check the 0.21 D rule on a sampled sine
    claim_ratio, claim_thd = second_harmonic(0.018)
    measured_ratio, measured_thd = second_harmonic(step_sigma)
    coefficient = claim_ratio / 0.018
    budget_step = 10 ** (-64 / 20) / coefficient
    print(f"  copy gain sigma {100 * gain_sigma:.3f} %, H2 {decibels(measured_ratio):.1f} dB at one sigma", flush=True)

    return [
        "## Case 1: class-AB half-cycle mismatch",
        "",
        f"A 1:1 nfet_01v8 mirror of 80/2 devices carries {1e6 * figures['input_current']:.2f} uA at tt "
        f"(section tt_mm, 1.8 V, 27 C). The copy drain is held at the diode voltage. "
        f"{SAMPLES} mirrors in one deck give {SAMPLES} samples, with `.option seed={SEED}`.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| mean copy gain - 1 | {100 * float(np.mean(gain - 1)):+.3f} % |",
        f"| sigma of the copy gain | {100 * gain_sigma:.3f} % |",
        f"| sigma of the threshold shift (delvto) a device, {len(shift)} devices | {1e3 * shift_sigma:.3f} mV |",
        f"| gm/Id of a diode device at this current | {gm_over_id:.2f} /V |",
        f"| gm/Id x sqrt(2) x threshold sigma | {100 * predicted_sigma:.3f} % |",
        f"| half-cycle sigma, 4 mirrors (2 x mirror sigma) | {100 * half_sigma:.3f} % |",
        f"| sigma of the difference D of the two half-cycles | {100 * step_sigma:.3f} % |",
        "",
        "The step model below gives the positive half of a sampled sine (4096 points a period) a gain of 1 + D/2 "
        "and the negative half a gain of 1 - D/2.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| H2/H1 divided by D (numpy) | {coefficient:.4f} |",
        f"| 2/(3 pi), the Fourier coefficient of the step | {2 / (3 * math.pi):.4f} |",
        f"| H2 at D = 1.8 % | {decibels(claim_ratio):.1f} dB |",
        f"| THD (harmonics 2 to 9) at D = 1.8 % | {decibels(claim_thd):.1f} dB |",
        f"| H2 at the measured one-sigma D of {100 * step_sigma:.2f} % | {decibels(measured_ratio):.1f} dB |",
        f"| THD (harmonics 2 to 9) at the measured one-sigma D | {decibels(measured_thd):.1f} dB |",
        f"| D that gives the -64 dB THD budget | {100 * budget_step:.3f} % |",
        f"| mirror sigma that gives that D at one sigma (D / sqrt(8)) | {100 * budget_step / math.sqrt(8):.3f} % |",
        f"| W L a device for that mirror sigma, scaled from 80/2 as 1/sigma squared | "
        f"{160 * (gain_sigma / (budget_step / math.sqrt(8))) ** 2:.0f} um2 |",
        "",
    ]


def case_pair() -> list[str]:
    print("case 2: pfet_01v8 400/8 at 2.5 uA, gate at 0.3 V, tt", flush=True)
    names = ["oxide_cgg"] + [f"{device}_{figure}" for device in ("well", "tied")
                             for figure in ("source_v", "id", "gm", "vth", "cgg", "cgs", "cgd", "cgb")]
    figures = run_deck("pair_capacitance.sp", TT, names)

    # Take the input capacitance of one gate of a differential pair
    # The common source moves by half the input, so what couples to it counts half.
    inputs = {"well": figures["well_cgs"] / 2 + figures["well_cgb"],
              "tied": (figures["tied_cgs"] + figures["tied_cgb"]) / 2}
    pair_gm, crossover = 30e-6, 7.3e6
    limit = pair_gm / (2 * math.pi * crossover)
    lowest = min(inputs.values())
    allowed_crossover = pair_gm / (2 * math.pi * lowest)
    print(f"  cgg {1e12 * figures['well_cgg']:.2f} pF with the well at vdd, limit on C_s2 {1e12 * limit:.2f} pF", flush=True)

    rows = [
        "## Case 2: gate capacitance of OTA C's input pair",
        "",
        "One pfet_01v8 w=400 l=8 carries 2.5 uA from a current source into its source, with the gate at 0.3 V "
        "and the drain at 0.5 V, at tt, 1.8 V, 27 C. One copy has its well at vdd, one has its well at its source. "
        "A third copy with vsg = 1.8 V and vds = 0 gives the oxide capacitance.",
        "",
        "| figure | well at vdd | well at source |",
        "|---|---|---|",
    ]
    for figure, label, scale, unit in (("source_v", "source voltage", 1, "V"), ("id", "drain current", 1e6, "uA"),
                                       ("gm", "gm", 1e6, "uS"), ("vth", "vth", 1, "V"), ("cgg", "cgg", 1e12, "pF"),
                                       ("cgs", "cgs", 1e12, "pF"), ("cgb", "cgb", 1e12, "pF"),
                                       ("cgd", "cgd", 1e15, "fF")):
        rows.append(f"| {label} | {scale * figures['well_' + figure]:.3f} {unit} | "
                    f"{scale * figures['tied_' + figure]:.3f} {unit} |")
    rows += [
        f"| one gate of a pair, cgs/2 + cgb (well at vdd) or (cgs + cgb)/2 (well at source) | "
        f"{1e12 * inputs['well']:.2f} pF | {1e12 * inputs['tied']:.2f} pF |",
        "",
        "| figure | value |",
        "|---|---|",
        f"| cgg in strong inversion (oxide capacitance) | {1e12 * figures['oxide_cgg']:.2f} pF |",
        f"| plan limit on C_s2, gm / (2 pi fu) at 30 uS and 7.3 MHz | {1e12 * limit:.3f} pF |",
        f"| smallest pair input capacitance over the limit | {lowest / limit:.1f} times |",
        f"| fu that 30 uS allows with that capacitance alone | {1e-6 * allowed_crossover:.2f} MHz |",
        f"| one-pole loop gain at 1 kHz with that fu | {allowed_crossover / 1e3:.0f} |",
        "",
    ]
    return rows


def kit_temperature_coefficients() -> tuple[float, float, float, float]:
    """tc1 = a + b rs, tc2 and tnom of the res_xhigh_po body, as the kit's model file states them."""
    models = kit_library().parent / "continuous/models_resistors.spice"
    number = r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)"
    found = re.search(rf"^\.model resbody r tc1 = \{{{number}-{number}\*sw_sky130_fd_pr__res_xhigh_po_rs\}} "
                      rf"tc2 = {number} tnom = {number}\s*$", models.read_text(), re.M | re.I)
    if not found:
        raise StudyError("the res_xhigh_po body model in models_resistors.spice has changed")
    return float(found[1]), -float(found[2]), float(found[3]), float(found[4])


def case_resistors() -> list[str]:
    print("cases 3 and 4: res_xhigh_po temperature coefficient and the 0p35 resistor at five corners", flush=True)

    # Show whether ngspice applies a model tc to a voltage-dependent resistor
    check = {}
    for temp in (25, 85):
        corner = Corner(f"tt_{temp}c", "tt", 1.8, temp)
        check[temp] = run_deck("resistor_temperature.sp", corner, ["constant", "dependent"])
    constant_change = check[85]["constant"] / check[25]["constant"] - 1
    dependent_change = check[85]["dependent"] / check[25]["dependent"] - 1

    # Run the kit resistor at each corner
    names = ["peak_voltage", "peak_current", "resistance", "sheet_resistance"]
    corners = (TT, SS_HOT, SS_HOT_LOW, FF_COLD, FF_HOT_LOW)
    figures = {corner.name: run_deck("resistor_corner.sp", corner, names) for corner in corners}

    # Apply the kit's stated body coefficient by hand
    # The heads, about 1 % of R, keep their own smaller coefficient, which ngspice does apply.
    first, slope, second, nominal_temp = kit_temperature_coefficients()
    corrected = {}
    for corner in corners:
        figure = figures[corner.name]
        tc1 = first + slope * figure["sheet_resistance"]
        rise = corner.temp - nominal_temp
        factor = 1 + tc1 * rise + second * rise ** 2
        corrected[corner.name] = (tc1, factor, figure["resistance"] * factor,
                                  figure["peak_voltage"] / (figure["resistance"] * factor))
    nominal = figures["tt"]["resistance"]
    nominal_corrected = corrected["tt"][2]

    rows = [
        "## Cases 3 and 4: resistor corners and peak currents",
        "",
        "ngspice drops a model's tc1 and tc2 when a resistor's value depends on a node voltage, and the kit's "
        "res_xhigh_po body is such a resistor. Two 1 kOhm resistors share one model with tc1 = -2.5e-3 and "
        "tnom = 25, one constant and one written as a function of its own voltage.",
        "",
        "| resistor | R at 25 C | R at 85 C | change |",
        "|---|---|---|---|",
        f"| constant | {check[25]['constant']:.1f} Ohm | {check[85]['constant']:.1f} Ohm | {100 * constant_change:+.2f} % |",
        f"| voltage-dependent | {check[25]['dependent']:.1f} Ohm | {check[85]['dependent']:.1f} Ohm | "
        f"{100 * dependent_change:+.2f} % |",
        "",
        "One res_xhigh_po_0p35 of l = 2.74 um (about 20 kOhm at tt) holds 0.3 vdd across it, with one end at vdd/2 "
        "and the substrate at 0 V. The peak current is the current it then carries, 0.3 vdd / R. The columns "
        f"with the kit tc apply tc1 = {first:g} - {-slope:g} rs, tc2 = {second:g} and tnom = {nominal_temp:g} C "
        "from the kit's body model to the whole of R, by hand.",
        "",
        "| corner | conditions | rs | R, ngspice | R / R(tt), ngspice | peak current, ngspice | tc1 | R, kit tc | "
        "R / R(tt), kit tc | peak current, kit tc |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        figure = figures[corner.name]
        tc1, factor, resistance, current = corrected[corner.name]
        rows.append(f"| {corner.name} | {corner.describe()} | {figure['sheet_resistance']:.0f} Ohm | "
                    f"{1e-3 * figure['resistance']:.2f} kOhm | {figure['resistance'] / nominal:.3f} | "
                    f"{1e6 * figure['peak_current']:.2f} uA | {1e3 * tc1:.3f}e-3 | {1e-3 * resistance:.2f} kOhm | "
                    f"{resistance / nominal_corrected:.3f} | {1e6 * current:.2f} uA |")

    # Compare with the claims
    def peaks(name: str) -> tuple[float, float]:
        return 1e6 * figures[name]["peak_current"], 1e6 * corrected[name][3]

    hot, hot_low, cold, worst = peaks("ss_hot"), peaks("ss_hot_low"), peaks("ff_cold"), peaks("ff_hot_low")
    rows += [
        "",
        "| figure | claim | ngspice | kit tc |",
        "|---|---|---|---|",
        f"| peak current at ss_hot (high resistors) | 21 uA | {hot[0]:.1f} uA | {hot[1]:.1f} uA |",
        f"| peak current at ss, 85 C, 1.62 V, low resistors | 28.5 uA | {hot_low[0]:.1f} uA | {hot_low[1]:.1f} uA |",
        f"| ratio of the two | {28.5 / 21:.2f} | {hot_low[0] / hot[0]:.2f} | {hot_low[1] / hot[1]:.2f} |",
        f"| saturation margin of arrays sized for 1.5 x 28.6 uA, at that low-resistor peak | 1.50 | "
        f"{1.5 * 28.6 / hot_low[0]:.2f} | {1.5 * 28.6 / hot_low[1]:.2f} |",
        f"| R1 at ff_cold | 17 kOhm | {1e-3 * figures['ff_cold']['resistance']:.1f} kOhm | "
        f"{1e-3 * corrected['ff_cold'][2]:.1f} kOhm |",
        f"| peak current in R2 at ff_cold | 35 uA | {cold[0]:.1f} uA | {cold[1]:.1f} uA |",
        f"| OTA D peak current at ff_cold, R2 and the next R1 | 70 uA | {2 * cold[0]:.1f} uA | {2 * cold[1]:.1f} uA |",
        f"| OTA D peak current at ff, 85 C, 1.98 V, low resistors | not stated | {2 * worst[0]:.1f} uA | "
        f"{2 * worst[1]:.1f} uA |",
        "",
    ]
    print(f"  peak current at ss, 85 C, low resistors {hot_low[0]:.1f} uA in ngspice, {hot_low[1]:.1f} uA with the kit tc",
          flush=True)
    return rows


def case_triode() -> list[str]:
    print("case 5: nfet_01v8 0.5/14 triode unit with its gate 50 mV below vdd", flush=True)
    names = ["full_conductance", "low_conductance", "full_gds", "low_gds"]
    rows = [
        "## Case 5: weight inputs 50 mV below vdd",
        "",
        "One nfet_01v8 w=0.5 l=14 has its source at 0.3 V, its drain at 0.35 V and its bulk at 0 V. "
        "The conductance is the drain current over 50 mV, and gds is the small-signal output conductance.",
        "",
        "| corner | conditions | G, gate at vdd | G, gate at vdd - 50 mV | change of G | change of gds | change of G per mV |",
        "|---|---|---|---|---|---|---|",
    ]
    changes = {}
    for corner in (SS_HOT, TT):
        figure = run_deck("triode_gate.sp", corner, names)
        change = figure["low_conductance"] / figure["full_conductance"] - 1
        gds_change = figure["low_gds"] / figure["full_gds"] - 1
        changes[corner.name] = change
        rows.append(f"| {corner.name} | {corner.describe()} | {1e6 * figure['full_conductance']:.3f} uS | "
                    f"{1e6 * figure['low_conductance']:.3f} uS | {100 * change:+.2f} % | {100 * gds_change:+.2f} % | "
                    f"{100 * change / 50:+.3f} % |")

    # Size the gate level difference against the divider's slope budget
    per_volt = abs(changes["ss_hot"]) / 0.05
    rows += [
        "",
        f"The divider ratio share of the slope budget is 0.002, so at ss_hot an on unit's gate may sit at most "
        f"{1e3 * 0.002 / per_volt:.1f} mV below the M1 gates at w = 31/31.",
        "",
    ]
    print(f"  conductance change {100 * changes['ss_hot']:+.2f} % at ss_hot, {100 * changes['tt']:+.2f} % at tt", flush=True)
    return rows


def main() -> int:
    started = time.monotonic()
    try:
        sections = [case_mirror(), case_pair(), case_resistors(), case_triode()]
    except StudyError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    lines = [
        "Generated by python3 studies/second_review/run.py. Do not edit it by hand.",
        "",
        "# Second review: simulated figures",
        "",
        "Every figure below was printed by ngspice on the SKY130 models of PDK_ROOT, or computed from those figures. "
        f"Mismatch samples use the fixed seed {SEED}.",
        "",
    ]
    for section in sections:
        lines += section
    RESULTS.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {RESULTS.relative_to(HERE.parent.parent)} in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
