"""Multiplier sizes, one set for each candidate topology of the budget."""

from __future__ import annotations

from dataclasses import dataclass, field, replace


@dataclass(frozen=True)
class Device:
    """A device drawn as units parallel copies of one w/l, in um."""

    kind: str
    w: float
    l: float
    units: int

    @property
    def width(self) -> float:
        return self.w * self.units

    @property
    def area(self) -> float:
        return self.w * self.l * self.units

    def describe(self) -> str:
        return f"{self.kind} {self.units} x {self.w:g}/{self.l:g}"


@dataclass(frozen=True)
class Amplifier:
    """One OTA of the block: its input pair, current per side, loads, output stage and compensation.

    Each load device has load_resistance (ohm) of res_xhigh_po in its source, which
    cuts its noise at the cost of headroom (0.05 V in OTA A and OTA D, 0.1 V in
    OTA B, 0.5 V in OTA C, whose pfet pair leaves room). gain_stage is the DC voltage gain of the
    first stage. OTA B and OTA D have a class-AB output stage of OUTPUT_N and
    OUTPUT_P biased at output_current, whose transconductance the budget reads from
    the device data; the conveyor pair is the second stage of OTA A and OTA C.
    extra_current is the rest of the OTA's current (bias and cascode branches).
    compensation is the capacitor in F from the loop's output node to the first
    stage's output, compensation_low the one below code low_codes, where a bit
    switches it. With cascode_compensation the capacitor's current reaches the
    first stage through a common-gate buffer, so it has no feed-forward zero.
    output_rating is the peak current that the class-AB output is sized to give.
    buffer_current biases a FOLLOWER between the first stage and the gates that OTA C
    drives, so that the first stage no longer sees the pair's gate capacitance.
    isolated_follower puts that follower in its own p-well over deep n-well with its
    body at its source, which removes its body effect.
    """

    name: str
    pair: Device
    side_current: float
    load: Device
    load_resistance: float
    gain_stage: float
    compensation: float
    extra_current: float
    output_current: float = 0.0
    output_rating: float = 0.0
    compensation_low: float = 0.0
    low_codes: int = 0
    cascode_compensation: bool = False
    buffer_current: float = 0.0
    isolated_follower: bool = False

    @property
    def quiescent(self) -> float:
        return 2 * self.side_current + self.output_current + self.extra_current + self.buffer_current

    def miller(self, code: int) -> float:
        """The compensation capacitor at a code: compensation_low below low_codes."""
        return self.compensation_low if code < self.low_codes else self.compensation


@dataclass(frozen=True)
class Conveyor:
    """A current conveyor: its copies, cascodes, rest current and topology.

    copies_positive and copies_negative count the mirror copies that the two
    half-cycles pass through the straight branch. stacks counts the branches that
    carry the rest current from vdd to vss. A switched conveyor selects its branch
    with sel through transmission gates, as mirror_class_ab does. The output
    conveyor is a straight-only variant without them, because a 5/0.5 gate into
    y at vcm conducts neither way at ss, -40 C, 1.62 V.
    """

    topology: str
    copy_n: Device
    copy_p: Device
    cascode_n: Device
    cascode_p: Device
    rest_current: float
    stacks: int
    copies_positive: int = 2
    copies_negative: int = 2
    noise_devices: int = 8
    switched: bool = True


@dataclass(frozen=True)
class Multiplier:
    """Every size of the multiplier that the budget decides.

    topology is "conveyor" (R1 and R2 at vcm, the current carried by two conveyors)
    or "copy_free" (R1 from vin to s1 and R2 from vout to s2, a sink resistor from each
    of s1 and s2 to vss, and the sign on a second M2 array through input_conveyor).
    A copy-free block has no OTA A and no output conveyor, and its vlo is vlo_ratio
    times vcm at every supply. unit_series stacks that many divider units in series in
    each position of M1 and M2, which raises Ron1 by the same factor.
    """

    name: str
    about: str
    resistor_model: str
    resistor_length: float
    vlo: float
    unit: Device
    m1_units: int
    ota_a: Amplifier | None
    ota_b: Amplifier
    ota_c: Amplifier
    ota_d: Amplifier
    input_conveyor: Conveyor
    output_conveyor: Conveyor | None
    ota_c_reference: str = "s1"
    topology: str = "conveyor"
    unit_series: int = 1
    vlo_ratio: float = 0.0
    bias_current: float = 2e-6
    cascode_bias_current: float = 2e-6
    swing_limit: float = 0.10
    load_capacitance: float = 2e-12
    wiring_capacitance: float = 0.2e-12
    tail_headroom: float = 0.10
    d_floor: float = 0.05
    saturation_ratio: float = 1.5
    peak_rating: float = 30e-6
    attempt: str = ""
    extra: dict = field(default_factory=dict)

    @property
    def sink_ratio(self) -> float:
        """A copy-free block's sink resistor over R, equal to vlo / (vcm - vlo) so that vout rests at vcm."""
        if self.topology != "copy_free":
            return 0.0
        return self.vlo_ratio / (1 - self.vlo_ratio)

    def vlo_at(self, vdd: float) -> float:
        """vlo at a supply: fixed for the conveyors, a ratio of vcm for the copy-free core."""
        if self.topology == "copy_free":
            return self.vlo_ratio * vdd / 2
        return self.vlo


# Divider unit and resistors
UNIT = Device("nfet_01v8", 0.5, 14, 1)
RESISTOR = "res_xhigh_po_5p73"

# Amplifiers
LOAD_N = Device("nfet_01v8", 10, 8, 2)
LOAD_P = Device("pfet_01v8", 10, 8, 4)
OUTPUT_N = Device("nfet_01v8", 10, 1, 4)
OUTPUT_P = Device("pfet_01v8", 10, 1, 8)
FOLLOWER = Device("nfet_01v8", 10, 1, 4)
OTA_A = Amplifier("A", Device("nfet_01v8", 10, 8, 40), 1.25e-6, LOAD_P, load_resistance=40e3, gain_stage=1000.0,
                  compensation=10e-12, extra_current=1.0e-6, output_rating=5e-6, cascode_compensation=True)
OTA_B = Amplifier("B", Device("pfet_01v8", 10, 2, 2), 1.0e-6, LOAD_N, load_resistance=100e3, gain_stage=300.0,
                  compensation=6e-12, extra_current=1.0e-6, output_current=2.0e-6, output_rating=80e-6)
OTA_C = Amplifier("C", Device("pfet_01v8", 10, 8, 40), 2.5e-6, LOAD_N, load_resistance=200e3, gain_stage=3000.0,
                  compensation=1e-12, extra_current=1.5e-6, output_rating=5e-6, compensation_low=10e-12,
                  low_codes=24, cascode_compensation=True)
OTA_D = Amplifier("D", Device("nfet_01v8", 10, 8, 40), 1.25e-6, LOAD_P, load_resistance=40e3, gain_stage=1000.0,
                  compensation=8e-12, extra_current=0.0, output_current=1.0e-6, output_rating=80e-6)

# Conveyors
CASCODED = Conveyor("class_ab_cascoded",
                    copy_n=Device("nfet_01v8", 10, 2, 16), copy_p=Device("pfet_01v8", 10, 2, 12),
                    cascode_n=Device("nfet_01v8", 10, 1, 32), cascode_p=Device("pfet_01v8", 10, 1, 12),
                    rest_current=0.5e-6, stacks=5)
STRONG = replace(CASCODED, topology="class_ab_strong",
                 copy_n=Device("nfet_01v8", 10, 4, 32), copy_p=Device("pfet_01v8", 10, 10, 10))
CLASS_A = Conveyor("class_a",
                   copy_n=Device("nfet_01v8", 10, 2, 16), copy_p=Device("pfet_01v8", 10, 2, 12),
                   cascode_n=Device("nfet_01v8", 10, 1, 32), cascode_p=Device("pfet_01v8", 10, 1, 12),
                   rest_current=0.0, stacks=4, copies_positive=2, copies_negative=2, noise_devices=8)


def output_side(conveyor: Conveyor) -> Conveyor:
    """The output conveyor: straight only, with no inverting copy and no switches, and 1 uA at rest for OTA C."""
    return replace(conveyor, stacks=conveyor.stacks - 1, rest_current=1.0e-6, switched=False)


CANDIDATES: dict[str, Multiplier] = {}


def candidate(multiplier: Multiplier) -> Multiplier:
    CANDIDATES[multiplier.name] = multiplier
    return multiplier


BASE = candidate(Multiplier(
    name="cascoded",
    about="cascoded class-AB conveyors as drawn in mirror_class_ab, OTA C referenced to s1",
    resistor_model=RESISTOR, resistor_length=67.0, vlo=0.30, unit=UNIT, m1_units=31,
    ota_a=OTA_A, ota_b=OTA_B, ota_c=OTA_C, ota_d=OTA_D,
    input_conveyor=CASCODED, output_conveyor=output_side(CASCODED)))

candidate(replace(BASE, name="strong",
                  about="class-AB conveyors with longer copies, in strong inversion where the headroom allows",
                  input_conveyor=STRONG, output_conveyor=output_side(STRONG)))

# class A raises R1 to 740 kOhm, so its divider stacks 34 units in series to keep R1/Ron1 near 4.4
candidate(replace(BASE, name="class_a",
                  about="class-A conveyors biased at the peak current, with R1 raised to keep the bias inside the "
                  "current row and the divider resized to it",
                  resistor_length=2100.0, unit_series=34, input_conveyor=CLASS_A,
                  output_conveyor=replace(CLASS_A, stacks=3, switched=False)))

# Third attempt at loop_gain_c. A 2 uA follower drives the output conveyor's gates, so OTA C's
# first stage sees its own node alone, and a cascoded first stage of gain 1e4 keeps the 1 kHz
# gain from being capped at gm1/gh. Its bias comes out of OTA C's other branches. The follower
# sits in an isolated p-well with its body at its source, because on the substrate its body
# effect leaves it short of the nfet gate at ss, -40 C, 1.62 V (row gate_swing).
candidate(replace(BASE, name="cascoded_follower",
                  about="as cascoded, with a 2 uA follower driving the output conveyor's gates from OTA C",
                  ota_c=replace(OTA_C, gain_stage=10000.0, compensation=2.5e-12, extra_current=0.5e-6,
                                buffer_current=2.0e-6, isolated_follower=True)))

FOLLOWER_C = CANDIDATES["cascoded_follower"].ota_c

# Third attempt at thd_mismatch in a conveyor: the follower candidate with strong's longer copies,
# about four times the nfet and the pfet gate area of the drawn cell
candidate(replace(BASE, name="strong_follower",
                  about="as cascoded_follower, with strong's longer copies for matching",
                  ota_c=FOLLOWER_C, input_conveyor=STRONG, output_conveyor=output_side(STRONG)))

candidate(replace(BASE, name="cascoded_vlo",
                  about="as cascoded, with OTA C referenced to vlo instead of s1",
                  ota_c_reference="vlo"))

# Copy-free core (architecture, Copy-free alternative; design review R33 to R37). OTA B and
# OTA D pass their offset to vout with a gain of 1 + R/Rs at w = 0, so both pairs are large.
# OTA D sits at s2 near vlo, so its pair is a pfet pair sized for noise. OTA C only drives
# the sign mirror on negative weights, so its pair is small.
OTA_B_COPY_FREE = replace(OTA_B, pair=Device("pfet_01v8", 10, 8, 40), compensation=10e-12)
OTA_C_COPY_FREE = replace(OTA_C, pair=Device("pfet_01v8", 10, 2, 2), side_current=1.0e-6, load_resistance=100e3)
OTA_D_COPY_FREE = Amplifier("D", Device("pfet_01v8", 10, 8, 40), 2.5e-6, LOAD_N, load_resistance=200e3,
                            gain_stage=1000.0, compensation=16e-12, extra_current=1.0e-6, output_current=1.0e-6,
                            output_rating=80e-6)

# vlo is 8/21 of vcm, 0.309 V at 1.62 V. The block draws R1 and R2 as 13 equal segments and
# each sink as 8 of them, so that the sink ratio of 8/13 holds at every corner.
VLO_RATIO = 8 / 21


def copy_free(name: str, length: float, series: int, about: str) -> Multiplier:
    return Multiplier(
        name=name, about=about, resistor_model=RESISTOR, resistor_length=length, vlo=0.31, unit=UNIT, m1_units=31,
        ota_a=None, ota_b=OTA_B_COPY_FREE, ota_c=OTA_C_COPY_FREE, ota_d=OTA_D_COPY_FREE,
        input_conveyor=CASCODED, output_conveyor=None, topology="copy_free", unit_series=series,
        vlo_ratio=VLO_RATIO)


# R at 60, 100, 150 and 185 kOhm at tt, each with the most units in series that keep M1's saturation
# current 1.5 times the peak at every corner. 185 kOhm is near the least R whose quiescent current,
# R2's and the next block's R1's DC included, meets its row at ff_cold.
for resistance, length, series in ((60, 170.0, 2), (100, 284.0, 4), (150, 426.0, 6), (185, 526.0, 8)):
    candidate(copy_free(f"copy_free_{resistance}k", length, series,
                        f"copy-free core, R of {resistance} kOhm, {series} divider units in series"))

CHOSEN = "cascoded_follower"


def chosen() -> Multiplier:
    return CANDIDATES[CHOSEN]
