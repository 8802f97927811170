"""Class-AB mirror: the sign circuit, a cascoded complementary input pair with a straight and an inverting branch."""

from __future__ import annotations

from dataclasses import dataclass

from hingecells.cells.base import Cell, CellError, count, length, size, variant_name
from hingecells.cells.rows import Row, Slot, check_rows, draw_rows, gap, instance_lines, spice_lines
from hingecells.cells.triode_unit import TriodeUnit
from hingecells.layout import Drawing

WIDTH_MAX = 10.0
LENGTH_MIN = 0.5

# The longest copies and cascodes that the conveyor candidates draw, with room to spare; rows.check_rows
# refuses a row longer than 1 mm, so not every field can be at its largest at once
LENGTH_MAX = 10.0
CASCODE_LENGTH_MAX = 4.0
UNITS_MAX = 32
SWITCH_LENGTH = 0.5

# Device k of each side: 1 is the input pair at in, 2 the inverting copy, 3 the straight copy that feeds the
# other side's mirror, 4 that mirror's diode and 5 its copy. Nets of a side: gate, drain of the cascode.
NFET_DEVICES = {1: ("gn", "in"), 2: ("gn", "oinv"), 3: ("gn", "a"), 4: ("c", "c"), 5: ("c", "ostr")}
PFET_DEVICES = {1: ("gp", "in"), 2: ("gp", "oinv"), 3: ("gp", "c"), 4: ("a", "a"), 5: ("a", "ostr")}


@dataclass(frozen=True)
class MirrorClassAB(Cell):
    """Cascoded class-AB mirror with a straight and an inverting output branch, selected by sel.

    gn and gp drive the gates of the complementary input pair, whose cascoded
    drains meet at in, so that OTA A can hold in at its level while a current
    i enters it. The inverting branch copies both devices into oinv, which then
    sinks i. The straight branch copies them into a cascoded pfet and a
    cascoded nfet mirror, whose copies meet at ostr, which then sources i.
    sel = 0 passes ostr to out and sel = 1 passes oinv, through CMOS
    transmission gates. cn and cp bias every nfet and pfet cascode, so that
    each main device and its copy drain at the same voltage. Each device is
    units parallel one-finger units of w by l, and its cascode is
    cascode_units units of the same w at its own length. The nfet devices
    and their cascodes sit in two rows, each in a p+ ring at vss, and the pfet
    devices with their cascodes in one row in an n+ ring at vdd, all with
    dummies on every side. The switches and the inverter close the nfet
    cascode row and the pfet row, each past a full-size dummy slot that keeps
    them off the mirror units. The inverter's pfet is twice its nfet's width.
    """

    nfet_w: float = 10.0
    nfet_l: float = 2.0
    nfet_cascode_l: float = 1.0
    nfet_units: int = 16
    nfet_cascode_units: int = 32
    pfet_w: float = 10.0
    pfet_l: float = 2.0
    pfet_cascode_l: float = 1.0
    pfet_units: int = 12
    pfet_cascode_units: int = 12
    switch_w: float = 5.0
    inverter_w: float = 1.0
    variant: str = ""

    def __post_init__(self) -> None:
        kit = self.kit
        name = variant_name("mirror_class_ab", self.variant)
        for field, device in (("nfet_w", "nfet"), ("pfet_w", "pfet"), ("switch_w", "nfet"), ("inverter_w", "nfet")):
            self.settle(field, length(name, field, getattr(self, field), kit, kit.rule(f"{device}.w_min"), WIDTH_MAX))
        for field in ("nfet_l", "nfet_cascode_l", "pfet_l", "pfet_cascode_l"):
            longest = CASCODE_LENGTH_MAX if "cascode" in field else LENGTH_MAX
            self.settle(field, length(name, field, getattr(self, field), kit, LENGTH_MIN, longest))
        for field in ("nfet_units", "pfet_units", "nfet_cascode_units", "pfet_cascode_units"):
            value = count(name, field, getattr(self, field), 2, UNITS_MAX)
            if value % 2:
                raise CellError(f"{name}: {field} = {value} is odd; each device's units lie in mirrored halves")
            self.settle(field, value)
        if self.pfet_cascode_units != self.pfet_units:
            raise CellError(f"{name}: pfet_cascode_units must equal pfet_units, since each sits beside its device")
        check_rows(name, self.rows())

    @property
    def name(self) -> str:
        return variant_name("mirror_class_ab", self.variant)

    @property
    def ports(self) -> list[str]:
        return ["in", "gn", "gp", "out", "sel", "cn", "cp", "vdd", "vss"]

    def unit(self, device: str, w: float, l: float) -> TriodeUnit:
        variant = f"w{size(w).replace('.', 'p')}_l{size(l).replace('.', 'p')}_f1"
        return TriodeUnit(device=device, w=w, l=l, fingers=1, ring=False, variant=variant)

    def devices(self, device: str, cascode: bool) -> tuple[Slot, ...]:
        """One side's five devices, or their cascodes, interleaved so each device's centroid is the row's middle."""
        nfet = device == "nfet"
        prefix = ("N" if nfet else "P") + ("C" if cascode else "")
        w = self.nfet_w if nfet else self.pfet_w
        if cascode:
            l = self.nfet_cascode_l if nfet else self.pfet_cascode_l
            units = self.nfet_cascode_units if nfet else self.pfet_cascode_units
        else:
            l = self.nfet_l if nfet else self.pfet_l
            units = self.nfet_units if nfet else self.pfet_units
        unit = self.unit(device, w, l)
        table = NFET_DEVICES if nfet else PFET_DEVICES
        half = []
        for round_number in range(units // 2):
            half += [1, 2, 3, 4, 5] if round_number % 2 == 0 else [5, 4, 3, 2, 1]
        slots = []
        seen = {k: 0 for k in table}
        for k in half + half[::-1]:
            seen[k] += 1
            gate, drain = table[k]
            node = f"{device[0]}{k}"
            name = f"M{prefix}{k}_{seen[k]}"
            if cascode:
                slots.append(Slot(name, unit, drain, "cn" if nfet else "cp", node, flip=not nfet))
            else:
                slots.append(Slot(name, unit, node, gate, "vss" if nfet else "vdd"))
        return tuple(slots)

    def rows(self) -> tuple[Row, ...]:
        """The nfet devices, then their cascodes with the nfet switches, then the pfet devices and cascodes.

        The switches and the inverter stand at the right end of their row, past
        a dummy slot of the last mirror unit's size, so that the end units of
        each row's mirror see a full dummy on both sides, as the ring's end
        dummy on the left. Each row runs its sources down and its drains and
        gates up, save the flipped pfet cascodes and nfet switches, so that the
        node between a device and its cascode reaches one field of buses only.
        """
        switch_n = self.unit("nfet", self.switch_w, SWITCH_LENGTH)
        switch_p = self.unit("pfet", self.switch_w, SWITCH_LENGTH)
        inverter_n = self.unit("nfet", self.inverter_w, SWITCH_LENGTH)
        inverter_p = self.unit("pfet", 2 * self.inverter_w, SWITCH_LENGTH)

        # Pass ostr while sel is low and oinv while it is high
        nfet_logic = (Slot("MNS", switch_n, "out", "selb", "ostr", flip=True),
                      Slot("MNV", switch_n, "out", "sel", "oinv", flip=True),
                      Slot("MNI", inverter_n, "selb", "sel", "vss", flip=True))
        pfet_logic = (Slot("MPS", switch_p, "out", "sel", "ostr"),
                      Slot("MPV", switch_p, "out", "selb", "oinv"),
                      Slot("MPI", inverter_p, "selb", "sel", "vdd"))
        cascodes = self.devices("nfet", cascode=True)
        pfets = self.interleave(self.devices("pfet", False), self.devices("pfet", True))
        return (Row("nfet", "vss", self.devices("nfet", cascode=False)),
                Row("nfet", "vss", cascodes + (gap(cascodes[-1].unit, "vss"),) + nfet_logic),
                Row("pfet", "vdd", pfets + (gap(pfets[-1].unit, "vdd"),) + pfet_logic))

    @staticmethod
    def interleave(devices: tuple[Slot, ...], cascodes: tuple[Slot, ...]) -> tuple[Slot, ...]:
        """Put each cascode next to its device, after it in the first half and before it in the second."""
        slots = []
        for index, (device, cascode) in enumerate(zip(devices, cascodes)):
            slots += [device, cascode] if index < len(devices) // 2 else [cascode, device]
        return tuple(slots)

    def spice(self) -> str:
        rows = self.rows()
        lines = [f"* {self.name}: class-AB mirror, nfet devices {self.nfet_units} units of w={size(self.nfet_w)} "
                 f"l={size(self.nfet_l)} under cascodes of l={size(self.nfet_cascode_l)}, pfet devices "
                 f"{self.pfet_units} units of w={size(self.pfet_w)} l={size(self.pfet_l)} under cascodes of "
                 f"l={size(self.pfet_cascode_l)}, sel = 0 passes the straight branch",
                 *spice_lines(rows),
                 f".subckt {self.name} {' '.join(self.ports)}",
                 *instance_lines(rows),
                 f".ends {self.name}"]
        return "\n".join(lines) + "\n"

    def draw(self) -> Drawing:
        drawing = Drawing(self.kit, self.name)
        draw_rows(drawing, self.name, self.rows(), self.ports)
        return drawing
