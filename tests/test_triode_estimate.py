"""Hand estimate of the triode unit's on-resistance: its arithmetic, its inputs, and the triode bench at tt."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hingecells.analysis import triode
from hingecells.analysis.triode import ModelError, on_resistance
from hingecells.cells import TriodeUnit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "triode.sp"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
OXIDE = 3.9 * triode.PERMITTIVITY / 4e-9

CARD = """.model nshort_model.{index} {kind}
+ level = 54 lmin = {lmin} lmax = {lmax} wmin = 4.2E-7 wmax = 5.5E-7
+ binunit = 2 mobmod = 0 toxe = 4E-9 epsrox = 3.9 ndep = 1.7E17 phin = 0
+ lint = {{1E-8-sw_polycd}} wint = 0 xl = 0 xw = 0 vth0 = 0.5 lvth0 = {lvth0} k1 = {k1} k2 = 0 k3 = 0 k3b = 0 w0 = 0
+ u0 = {u0} ua = 0 ub = 0 uc = 0 tnom = 27 kt1 = 0 kt1l = 0 kt2 = 0 ute = -1.5 ua1 = 0 ub1 = 0 uc1 = 0
"""


def write_kit(folder: Path, kind: str = "nmos", u0: str = "0.03", k1: str = "0", lvth0: str = "0",
              drop: str = "") -> Path:
    """A small kit in the layout of the combined models: one subcircuit with two bins."""
    cards = CARD.format(index=1, kind=kind, lmin="8E-6", lmax="2.02E-5", u0=u0, k1=k1, lvth0=lvth0)
    cards += CARD.format(index=2, kind=kind, lmin="1E-6", lmax="8E-6", u0="0.02", k1="0", lvth0="0")
    if drop:
        cards = re.sub(rf"\b{drop} = \S+ ", "", cards)
    models = ("* test models\n"
              ".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n"
              ".param l = 1 w = 1 nf = 1\n"
              "+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
              "Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}\n"
              "* + mulu0 = 2\n"
              "+ delvto = {swx_vth*(0.035*7/w+0.965)}\n"
              f"{cards}"
              ".ends sky130_fd_pr__nfet_01v8\n")
    (folder / "continuous").mkdir(parents=True, exist_ok=True)
    (folder / "continuous" / "models_fet.spice").write_text(models)
    (folder / "continuous" / "models_global.spice").write_text(".param\n+ sw_mm_vth0 = 3e-3 ; matching\n")
    for process, shift in (("tt", "0.0"), ("ss", "0.02")):
        (folder / "continuous" / f"parameters_fet_{process}.spice").write_text(
            f".param sw_vth0_sky130_fd_pr__nfet_01v8 = {{0.0+corner_factor*{shift}}}\n"
            ".param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n")
    return folder


def by_hand(vth: float, u0: float = 0.03, w: float = 0.5, l: float = 14.0, vgs: float = 1.5, vds: float = 0.05) -> float:
    leff = l * 1e-6 - 2e-8
    return leff / (u0 * OXIDE * w * 1e-6 * (vgs - vth - vds / 2))


# Arithmetic on a card of round values

def test_a_plain_card_gives_the_square_law(tmp_path):
    estimate = on_resistance(root=write_kit(tmp_path))
    print(f"plain card: {estimate.ron:.5g} ohm from {estimate.card}")
    assert estimate.card == "nshort_model.1"
    assert estimate.vth == pytest.approx(0.5, abs=1e-12)
    assert estimate.ron == pytest.approx(by_hand(0.5), rel=1e-9)


def test_the_length_term_bins_the_threshold(tmp_path):
    estimate = on_resistance(root=write_kit(tmp_path, lvth0="1E-7"))
    shift = 1e-7 / (14e-6 - 2e-8)
    assert estimate.vth == pytest.approx(0.5 + shift, abs=1e-12)
    assert estimate.ron == pytest.approx(by_hand(0.5 + shift), rel=1e-9)


def test_the_slow_corner_shifts_the_threshold_by_its_width_factor(tmp_path):
    estimate = on_resistance(root=write_kit(tmp_path), process="ss")
    assert estimate.vth == pytest.approx(0.5 + 0.02 * (0.035 * 7 / 0.5 + 0.965), abs=1e-12)


def test_the_body_below_the_source_raises_the_threshold(tmp_path):
    kit = write_kit(tmp_path, k1="0.5")
    level = on_resistance(root=kit, source=0.3, drain=0.35, body=0.3)
    below = on_resistance(root=kit, source=0.3, drain=0.35, body=0.0)
    thermal = triode.BOLTZMANN * (27 + triode.KELVIN) / triode.CHARGE
    gap = 1.16 - 7.02e-4 * 300.15 ** 2 / (300.15 + 1108)
    intrinsic = 1.45e10 * math.exp(21.5565981 - gap / (2 * thermal))
    potential = 0.4 + thermal * math.log(1.7e17 / intrinsic)
    assert level.vth == pytest.approx(0.5, abs=1e-12)
    assert below.vth - level.vth == pytest.approx(0.5 * (math.sqrt(potential + 0.3) - math.sqrt(potential)), rel=1e-9)
    assert below.ron > level.ron


def test_mobility_follows_the_temperature_exponent(tmp_path):
    estimate = on_resistance(root=write_kit(tmp_path), temp=85.0)
    assert estimate.mobility == pytest.approx(0.03 * ((85 + 273.15) / 300.15) ** -1.5, rel=1e-12)


def test_the_drain_step_halves_into_the_overdrive(tmp_path):
    kit = write_kit(tmp_path)
    small = on_resistance(root=kit, drain=0.31)
    assert small.ron == pytest.approx(by_hand(0.5, vds=0.01), rel=1e-9)
    assert on_resistance(root=kit).ron > small.ron


# Inputs that are missing or garbled

def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        on_resistance()


@pytest.mark.parametrize("name", ["models_fet.spice", "models_global.spice", "parameters_fet_tt.spice"])
def test_a_missing_model_file_fails(tmp_path, name):
    kit = write_kit(tmp_path)
    (kit / "continuous" / name).unlink()
    with pytest.raises(ModelError, match=f"{name} is missing"):
        on_resistance(root=kit)


def test_an_empty_model_file_fails(tmp_path):
    kit = write_kit(tmp_path)
    (kit / "continuous" / "models_fet.spice").write_text("\n")
    with pytest.raises(ModelError, match="is empty"):
        on_resistance(root=kit)


def test_a_missing_subcircuit_fails(tmp_path):
    kit = write_kit(tmp_path)
    path = kit / "continuous" / "models_fet.spice"
    path.write_text(path.read_text().replace(".ends sky130_fd_pr__nfet_01v8\n", ""))
    with pytest.raises(ModelError, match="no complete subcircuit"):
        on_resistance(root=kit)


def test_a_size_that_no_bin_holds_fails(tmp_path):
    with pytest.raises(ModelError, match="0 cards hold l = 30 um"):
        on_resistance(root=write_kit(tmp_path), l=30.0)


def test_two_bins_that_overlap_fail(tmp_path):
    kit = write_kit(tmp_path)
    path = kit / "continuous" / "models_fet.spice"
    path.write_text(path.read_text().replace("lmax = 8E-6", "lmax = 2.02E-5"))
    with pytest.raises(ModelError, match="2 cards hold"):
        on_resistance(root=kit)


@pytest.mark.parametrize("field", ["u0", "toxe", "k2"])
def test_a_card_short_of_a_field_fails(tmp_path, field):
    with pytest.raises(ModelError, match=f"{field} is not defined"):
        on_resistance(root=write_kit(tmp_path, drop=field))


@pytest.mark.parametrize("value", ["abc", "{0.03*}", "0.03u", "{1/0}"])
def test_a_garbled_value_fails(tmp_path, value):
    with pytest.raises(ModelError, match="u0"):
        on_resistance(root=write_kit(tmp_path, u0=value))


def test_a_pmos_card_is_refused(tmp_path):
    with pytest.raises(ModelError, match="nmos cards only"):
        on_resistance(root=write_kit(tmp_path, kind="pmos"))


def test_an_unknown_process_is_refused(tmp_path):
    with pytest.raises(ModelError, match="process 'xx'"):
        on_resistance(root=write_kit(tmp_path), process="xx")


def test_a_gate_short_of_strong_inversion_is_refused(tmp_path):
    with pytest.raises(ModelError, match="not strong inversion"):
        on_resistance(root=write_kit(tmp_path), gate=0.85)


# The kit's own card against the triode bench

def library_section(folder: Path, name: str) -> list[str]:
    """The lines of one section of the combined library, with whole include paths."""
    text = (folder / "sky130.lib.spice").read_text()
    found = re.search(rf"^\.lib {name}\s*$(.*?)^\.endl", text, re.S | re.M)
    assert found, f"section {name} is missing from the combined library"
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include "):
            lines.append(f".include {folder / line.split()[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def run_bench(tmp_path: Path, process: str, vdd: float, temp: float) -> float:
    """The triode bench on the schematic netlist in plain ngspice with the kit's combined models."""
    assert shutil.which("ngspice"), "ngspice is not on PATH, and the comparison with the bench needs it"
    folder = triode.kit_folder()
    title, _, body = BENCH.read_text().partition("\n")
    netlist = TriodeUnit(device="nfet", w=0.5, l=14.0, fingers=1).spice()
    deck = "\n".join([title, *library_section(folder, process), f".temp {temp:g}", f".param vdd={vdd:g}",
                      netlist, body])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    print(f"running the triode bench at {process}, {vdd:g} V, {temp:g} C", flush=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    values = re.findall(r"^ron_ohm = (\S+)\s*$", log, re.M)
    assert len(values) == 1, f"the bench printed ron_ohm {len(values)} times\n{log[-2000:]}"
    return float(values[0])


def test_the_hand_estimate_meets_the_triode_bench_at_tt(tmp_path):
    simulated = run_bench(tmp_path, "tt", 1.8, 27)
    estimate = on_resistance(gate=1.8, source=triode.VLO, drain=triode.VLO + triode.VDS, body=0.0)
    print(f"triode_unit at tt: {simulated / 1e3:.1f} kOhm in ngspice, {estimate.ron / 1e3:.1f} kOhm by hand "
          f"(vth {estimate.vth:.3f} V, mobility {estimate.mobility * 1e4:.0f} cm2/Vs)")

    # The bench reads the divider's bias, near 158 kOhm, not the 388 kOhm of a gate at vdd/2
    assert 140e3 < simulated < 175e3
    assert estimate.ron == pytest.approx(simulated, rel=0.12)
    assert estimate.ron < simulated, "the terms the estimate leaves out all lower the current"


# The command

def test_the_command_prints_every_corner(capsys):
    assert triode.main([]) == 0
    text = capsys.readouterr().out
    print(text)
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert f"\n{corner} " in text


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("kind = ", "is garbled"), ("kind = 'analog'\n",
                                                                                               "names no corner")])
def test_a_missing_or_garbled_corner_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=message):
        triode.corners(path)
