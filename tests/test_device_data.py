"""The committed device data of studies/devices: its shape, finite values and physical bounds."""

import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "hingecells" / "analysis" / "devices.json"

SECTIONS = ("generated", "models", "corners", "density", "density_omitted", "points", "mismatch", "resistor",
            "stages")
CORNERS = {"tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.62, 85), "ff_cold": ("ff", 1.98, -40),
           "ss_hot_low_res": ("ss", 1.62, 85), "ss_cold": ("ss", 1.62, -40)}
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = ("0.5", "1", "2", "4", "8", "10")
DENSITY_POINTS = 13
FIELDS = ("id", "vgs", "vth", "vdsat", "gm", "gds", "gmb", "gm_over_id", "cgg", "cgs", "cgd", "cgb",
          "white", "kf", "ef")
POINT_FIELDS = FIELDS + ("vds", "vbs", "gate", "drain", "source", "body")
COPIES = ("copy_n_10_2x16", "copy_p_10_2x12", "copy_n_10_4x32", "copy_p_10_10x10", "copy_p_10_6x20",
          "cascode_n_10_1x32", "cascode_p_10_1x12")
PAIRS = ("pair_p_400_8", "pair_p_400_8_1u0", "pair_p_400_8_5u0", "pair_p_20_2",
         "pair_n_400_8", "pair_n_400_8_0u625", "pair_n_400_8_2u5")
POINTS = ("divider_unit",) + PAIRS + tuple(f"{copy}_{label}" for copy in COPIES for label in ("0u5", "30u"))
MISMATCH = tuple(f"{copy}_{label}" for copy in COPIES if copy.startswith("copy") for label in ("0u5", "30u")) + \
    ("pair_p_400_8", "pair_n_400_8")
MISMATCH_FIELDS = ("samples", "seed", "sigma_copy", "sigma_vth", "mean_copy_error", "gm_over_id", "sigma_beta")
VLO_LEVELS = ("0.15", "0.2", "0.25", "0.3", "0.35", "0.4")
GATE_STEPS = ("0.1", "0.15", "0.2")
STAGES = ("stage_n_10_2x16", "stage_p_10_2x12", "stage_n_10_4x32", "stage_p_10_10x10")


@pytest.fixture(scope="module")
def data():
    print(f"reading {DATA.relative_to(ROOT)}", flush=True)
    return json.loads(DATA.read_text())


def finite(value, where):
    assert isinstance(value, (int, float)) and not isinstance(value, bool), f"{where} is {value!r}, not a number"
    assert math.isfinite(value), f"{where} is {value}"
    return value


def test_sections_in_order(data):
    assert tuple(data) == SECTIONS


def test_generated_note(data):
    assert "python3 studies/devices/run.py" in data["generated"]
    assert "by hand" in data["generated"]


def test_models_name_the_library_and_sections(data):
    models = data["models"]
    assert models["library"] == "sky130A/libs.tech/combined/sky130.lib.spice"
    assert models["mismatch_section"] == "tt_mm"
    assert models["kit_set"]["library"] == "sky130A/libs.tech/ngspice/sky130.lib.spice"
    assert set(models["sections"]) == set(CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_corner(data, corner):
    process, vdd, temp = CORNERS[corner]
    record = data["corners"][corner]
    assert (record["process"], record["vdd"], record["temp"]) == (process, vdd, temp)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner", CORNERS)
def test_density_sweep(data, corner, device):
    omitted = data["density_omitted"]["points"]
    for length in LENGTHS:
        where = f"density.{corner}.{device}.{length}"
        points = data["density"][corner][device][length]
        left_out = [entry for entry in omitted
                    if (entry["corner"], entry["device"], f"{entry['l']:g}") == (corner, device, length)]
        assert len(points) + len(left_out) == DENSITY_POINTS, where
        assert len(points) >= 10, where
        for index, point in enumerate(points):
            for field in FIELDS:
                finite(point[field], f"{where}[{index}].{field}")
            assert point["vds"] == pytest.approx(0.5, abs=1e-6), where
        currents = [point["id"] for point in points]
        assert currents[0] == pytest.approx(10e-9, rel=1e-4), where
        assert all(later > earlier for earlier, later in zip(currents, currents[1:])), where
        for entry in left_out:
            assert entry["id"] > currents[-1], where


@pytest.mark.parametrize("name", POINTS)
def test_point(data, name):
    point = data["points"][name]
    for key in ("w", "l", "units"):
        finite(point[key], f"points.{name}.{key}")
    assert point["conditions"]
    for corner in CORNERS:
        values = point[corner]
        for field in POINT_FIELDS:
            finite(values[field], f"points.{name}.{corner}.{field}")
        assert values["id"] > 0 and values["gm"] > 0 and values["cgg"] > 0, f"points.{name}.{corner}"
        assert values["white"] > 0 and values["kf"] > 0, f"points.{name}.{corner}"


@pytest.mark.parametrize("corner", CORNERS)
def test_divider_unit(data, corner):
    values = data["points"]["divider_unit"][corner]
    assert set(values["conductance"]) == set(VLO_LEVELS)
    for level in VLO_LEVELS:
        assert finite(values["conductance"][level], f"conductance {level}") > 0
        curve = values["m1_curve"][level]
        voltages = [pair[0] for pair in curve]
        currents = [finite(pair[1], f"m1_curve {level}") for pair in curve]
        assert voltages[0] == pytest.approx(float(level)) and voltages[-1] == pytest.approx(0, abs=1e-9)
        assert len(curve) == round(float(level) / 0.01) + 1
        assert currents[-1] > 10 * abs(currents[0])
        assert all(later >= earlier for earlier, later in zip(currents, currents[1:]))


@pytest.mark.parametrize("name", [f"{copy}_{label}" for copy in COPIES for label in ("0u5", "30u")])
def test_current_at_gate_limit(data, name):
    for corner in CORNERS:
        limits = data["points"][name][corner]["current_at_gate_limit"]
        currents = [finite(limits[step], f"{name}.{corner}.{step}") for step in GATE_STEPS]
        assert all(current > 0 for current in currents)
        assert currents[0] > currents[1] > currents[2], f"{name}.{corner}: less gate drive carries more current"


@pytest.mark.parametrize("name", PAIRS)
def test_pair_source(data, name):
    point = data["points"][name]
    for corner in CORNERS:
        values = point[corner]
        vdd = data["corners"][corner]["vdd"]
        headroom = finite(values["tail_headroom"], f"{name}.{corner}.tail_headroom")
        assert 0 < headroom < vdd
        if point["device"] == "pfet_01v8":
            assert values["gate"] < values["source"] < vdd
        else:
            assert 0 < values["source"] < values["gate"]


@pytest.mark.parametrize("name", MISMATCH)
def test_mismatch(data, name):
    summary = data["mismatch"][name]
    for field in MISMATCH_FIELDS:
        finite(summary[field], f"mismatch.{name}.{field}")
    assert summary["samples"] == 200 and summary["seed"] == 1
    assert 0 < summary["sigma_copy"] < 0.05
    assert 0.8 < summary["copy_over_vth_estimate"] < 1.2, "sigma_copy strays from sqrt(2) gm/Id sigma_vth"
    if name.startswith("pair"):
        assert 0 < finite(summary["sigma_offset"], f"mismatch.{name}.sigma_offset") < 5e-3


def test_resistor_shape(data):
    resistor = data["resistor"]
    assert resistor["lengths"] == [20, 50]
    for corner in CORNERS:
        assert len(resistor["simulated"][corner]) == 2
        for value in resistor["simulated"][corner]:
            assert finite(value, f"resistor.simulated.{corner}") > 0
        for key in ("body_per_square", "head"):
            finite(resistor["split"][corner][key], f"resistor.split.{corner}.{key}")
    for temp in ("-40", "27", "85"):
        for key in ("kit_set", "combined_temperature"):
            assert len(resistor[key][temp]) == 2
            for value in resistor[key][temp]:
                assert finite(value, f"resistor.{key}.{temp}") > 0
    for key in ("tc1", "tc2", "tnom"):
        finite(resistor[key], f"resistor.{key}")
    for name in ("combined", "kit_set"):
        assert resistor["coefficients"][name]["file"].startswith("sky130A/")
    mismatch = resistor["mismatch"]
    if mismatch["sigma_ratio"] is None:
        assert mismatch["reason"]
    else:
        assert 0 < finite(mismatch["sigma_ratio"], "resistor.mismatch.sigma_ratio") < 0.05


def test_gm_over_id_below_40(data):
    worst = 0.0
    for corner in CORNERS:
        for device in DEVICES:
            for length in LENGTHS:
                for point in data["density"][corner][device][length]:
                    worst = max(worst, point["gm_over_id"])
        for name in POINTS:
            worst = max(worst, data["points"][name][corner]["gm_over_id"])
    print(f"highest gm/Id {worst:.2f} /V", flush=True)
    assert 0 < worst < 40


def test_nfet_threshold_at_tt(data):
    thresholds = [point["vth"] for length in LENGTHS for point in data["density"]["tt"]["nfet_01v8"][length]]
    thresholds += [data["points"][name]["tt"]["vth"] for name in POINTS
                   if data["points"][name]["device"] == "nfet_01v8"]
    print(f"nfet vth at tt from {min(thresholds):.3f} V to {max(thresholds):.3f} V", flush=True)
    assert all(0.3 < vth < 1.0 for vth in thresholds)


def test_resistor_at_tt_follows_its_sheet(data):
    resistor = data["resistor"]
    head = resistor["split"]["tt"]["head"]
    for length, value in zip(resistor["lengths"], resistor["simulated"]["tt"]):
        expected = 2000 * length / resistor["w"] + 2 * head
        print(f"l = {length:g} um: {value:.1f} ohm against {expected:.1f} ohm", flush=True)
        assert value == pytest.approx(expected, rel=0.2)


@pytest.mark.parametrize("name", STAGES)
def test_stage(data, name):
    stage = data["stages"][name]
    currents = [finite(current, f"stages.{name}.currents") for current in stage["currents"]]
    assert currents == sorted(currents) and currents[0] <= 0.25e-6 and currents[-1] >= 32e-6
    sign = 1 if stage["device"] == "nfet_01v8" else -1
    for corner, (_, vdd, _) in CORNERS.items():
        values = stage[corner]
        drain = values["drain"]
        assert drain[0] == pytest.approx(0.05) and drain[-1] == pytest.approx(vdd - 0.05, abs=0.025)
        assert len(values["diode"]) == len(currents) == len(values["current"])
        diodes = [finite(node, f"stages.{name}.{corner}.diode") for node in values["diode"]]
        assert all(sign * (later - earlier) > 0 for earlier, later in zip(diodes, diodes[1:])), \
            f"stages.{name}.{corner}: the diode node does not move with more current"
        for current, curve in zip(currents, values["current"]):
            assert len(curve) == len(drain)
            middle = min(range(len(drain)), key=lambda index: abs(drain[index] - vdd / 2))
            assert 0.8 < curve[middle] / current < 1.25, f"stages.{name}.{corner} at {current:.3g} A"

            # Take the saturated stretch, where the current moves with the drain the way its type does
            inner = curve[middle - 8:middle + 9]
            assert all(sign * (later - earlier) >= 0 for earlier, later in zip(inner, inner[1:])), \
                f"stages.{name}.{corner} at {current:.3g} A"
