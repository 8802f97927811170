"""Tests of the multiplier budget against hand calculations."""

from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest
import sympy as sp

from hingecells.analysis import budget as model
from hingecells.analysis.__main__ import main, table
from hingecells.analysis.budget import (LIMITS, STEP_THD, WORST_OF_40, Budget, Limit, LoopModel, Row,
                                        integrated_number, step_thd, temperature_factor, thermal_density)
from hingecells.analysis.data import DataError, DeviceData, load
from hingecells.blocks.sizing import CANDIDATES, chosen


# Noise terms
def test_thermal_noise_of_18_kohm_over_the_band_is_5_46_uvrms():
    values = {model.k: model.BOLTZMANN, model.T: 27 + model.KELVIN, model.f1: 10, model.f2: 1e5}
    power = (thermal_density(18e3) * (model.f2 - model.f1)).subs(values)
    assert math.sqrt(float(power)) * 1e6 == pytest.approx(5.46, abs=0.01)


def test_flicker_integral_matches_a_numerical_sum():
    noise = {"white": 1e-24, "kf": 3e-21, "ef": 0.9}
    frequency = np.logspace(1, 5, 200001)
    density = noise["white"] + noise["kf"] / frequency ** noise["ef"]
    numeric = float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))
    assert integrated_number(noise) == pytest.approx(numeric, rel=1e-4)


def test_flicker_integral_of_exponent_one_is_a_logarithm():
    noise = {"white": 0.0, "kf": 1e-20, "ef": 1.0}
    assert integrated_number(noise) == pytest.approx(1e-20 * math.log(1e4), rel=1e-9)


def test_channel_noise_of_a_triode_array_is_a_resistor_of_r1_times_r1_over_ron():
    values = {model.k: model.BOLTZMANN, model.T: 300.15, model.f1: 10, model.f2: 1e5,
              model.R1: 18e3, model.G1: 1 / 4.737e3}
    array = (4 * model.k * model.T * model.G1 * model.R1 ** 2 * (model.f2 - model.f1)).subs(values)
    resistor = (thermal_density(18e3 * 18e3 / 4.737e3) * (model.f2 - model.f1)).subs(values)
    assert float(array) == pytest.approx(float(resistor), rel=1e-9)


# Distortion terms
def test_step_model_gives_a_second_harmonic_of_two_over_three_pi():
    angle = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    difference = 0.01
    signal = np.sin(angle) * np.where(np.sin(angle) >= 0, 1 + difference / 2, 1 - difference / 2)
    spectrum = np.abs(np.fft.rfft(signal)) * 2 / angle.size
    assert spectrum[2] / spectrum[1] / difference == pytest.approx(2 / (3 * math.pi), rel=1e-3)
    harmonics = math.sqrt(float(np.sum(spectrum[2:10] ** 2))) / spectrum[1]
    assert step_thd(difference) == pytest.approx(harmonics, rel=1e-3)
    assert step_thd(-difference) == step_thd(difference)


def test_worst_of_40_is_the_median_of_the_largest_of_40_normal_samples():
    generator = np.random.default_rng(1)
    largest = np.abs(generator.standard_normal((20000, 40))).max(axis=1)
    assert float(np.median(largest)) == pytest.approx(WORST_OF_40, abs=0.03)


# Resistor treatment
def resistor_table(tc1=-1.47e-3, tc2=2.7e-6, tnom=27.0):
    corners = {"cold": {"vdd": 1.8, "temp": -40}, "room": {"vdd": 1.8, "temp": 27}, "hot": {"vdd": 1.8, "temp": 85}}
    return {"generated": "test table", "corners": corners, "density": {}, "points": {}, "mismatch": {},
            "resistor": {"tc1": tc1, "tc2": tc2, "tnom": tnom, "lengths": [20.0, 50.0],
                         "simulated": {name: [7000.0, 17000.0] for name in corners}}, "stages": {}}


@pytest.mark.parametrize("corner, factor", [("cold", 1.110), ("room", 1.0), ("hot", 0.924)])
def test_resistor_simulated_and_silicon_at_three_temperatures(corner, factor, tmp_path):
    data = DeviceData(resistor_table(), tmp_path / "devices.json")
    budget = Budget(data, chosen())
    simulated = budget.resistance(corner, "simulated")
    silicon = budget.resistance(corner, "silicon")

    # Combined models drop the coefficient, so the simulated value does not move
    assert simulated == pytest.approx(7000 + 1000 / 3 * (chosen().resistor_length - 20), rel=1e-9)
    assert silicon / simulated == pytest.approx(factor, abs=0.001)

    # A double correction or a missing one would be off by the factor again
    if corner != "room":
        assert abs(silicon / simulated - factor ** 2) > 0.005
        assert abs(silicon / simulated - 1) > 0.05


def test_temperature_factor_uses_the_kit_nominal(tmp_path):
    data = DeviceData(resistor_table(tnom=25.0), tmp_path / "devices.json")
    assert temperature_factor(data, 25.0) == 1.0
    assert temperature_factor(data, 85.0) == pytest.approx(1 - 1.47e-3 * 60 + 2.7e-6 * 3600, rel=1e-12)


def test_an_unknown_resistor_treatment_is_refused(tmp_path):
    data = DeviceData(resistor_table(), tmp_path / "devices.json")
    with pytest.raises(model.BudgetError, match="neither simulated nor silicon"):
        Budget(data, chosen()).resistance("room", "measured")


# Limits and the worst pick
def test_a_row_just_past_its_limit_fails():
    assert Row("noise", 60.001, LIMITS["noise"]).met is False
    assert Row("noise", 59.999, LIMITS["noise"]).met is True
    assert Row("phase_margin", 44.99, LIMITS["phase_margin"]).met is False
    assert Row("phase_margin", 45.01, LIMITS["phase_margin"]).met is True
    both = Limit("window", "mV", maximum=10, minimum=-10)
    assert both.margin(10.5) == pytest.approx(-0.5)
    assert both.margin(-10.5) == pytest.approx(-0.5)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_table_picks_the_worst_corner_in_either_order(order):
    figures = {"a": 55.0, "b": 61.0}
    tables = {corner: {"noise": Row("noise", figures[corner], LIMITS["noise"])} for corner in order}
    line = table(tables)[-1]
    assert "MISSED at b" in line
    assert line.split()[-4] == "-1"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_table_picks_the_least_margin_when_both_meet(order):
    figures = {"a": 50.0, "b": 48.0}
    tables = {corner: {"phase_margin": Row("phase_margin", figures[corner], LIMITS["phase_margin"])}
              for corner in order}
    line = table(tables)[-1]
    assert line.endswith("met")
    assert line.split()[-2] == "3"


# Loops
def test_a_two_pole_loop_with_its_second_pole_at_crossover_has_45_degrees():
    # One stage into C_h, a unity-gain second stage, and a pole at the crossover of the first
    gm, capacitance = 1e-4, 1e-12
    crossover = gm / capacitance / (2 * math.pi)
    loop = LoopModel("test", dict(gm1=gm, gh=gm / 1e5, ch=capacitance, gm2=1e-3, go=1e-3, co=1e-18, cc=0.0),
                     poles=(crossover,))
    # The crossover sits where |T| = 1, a little under gm / (2 pi C) because of the pole
    assert loop.phase_margin() == pytest.approx(51.8, abs=0.3)
    single = LoopModel("single", dict(gm1=gm, gh=gm / 1e5, ch=capacitance, gm2=1e-3, go=1e-3, co=1e-18, cc=0.0))
    assert single.phase_margin() == pytest.approx(90, abs=0.2)
    assert single.magnitude(1e3) == pytest.approx(crossover / 1e3, rel=0.015)


def test_the_two_stage_expression_is_the_miller_textbook_form():
    s, gm1, gh, ch, gm2, go, co, cc, phi = (model.s, model.gm1_, model.gh_, model.ch_, model.gm2_, model.go_,
                                            model.co_, model.cc_, model.miller_)
    dc = sp.limit(model.TWO_STAGE, s, 0)
    assert sp.simplify(dc - gm1 * gm2 / (gh * go)) == 0

    # Miller compensation has the right-half-plane zero at gm2 / Cc, cascode compensation none
    miller = sp.numer(sp.together(model.TWO_STAGE.subs(phi, 1)))
    assert sp.solve(miller, s) == [gm2 / cc]
    cascode = sp.numer(sp.together(model.TWO_STAGE.subs(phi, 0)))
    assert sp.solve(cascode, s) == []


def test_miller_compensation_splits_the_poles_as_the_textbook_says():
    # Large second-stage gain: GBW near gm1 / Cc, second pole near gm2 / C_o, zero at gm2 / Cc
    gm1, gm2, cc, co = 50e-6, 500e-6, 2e-12, 5e-12
    loop = LoopModel("miller", dict(gm1=gm1, gh=gm1 / 1e3, ch=0.1e-12, gm2=gm2, go=gm2 / 1e3, co=co, cc=cc,
                                    miller=1.0))
    unity = gm1 / cc / (2 * math.pi)
    second = gm2 / co / (2 * math.pi)
    zero = gm2 / cc / (2 * math.pi)
    expected = 90 - math.degrees(math.atan(unity / second)) - math.degrees(math.atan(unity / zero))
    assert loop.phase_margin() == pytest.approx(expected, abs=3)

    # Cascode compensation removes the zero and so gains its phase back
    cascode = LoopModel("cascode", dict(loop.parameters, miller=0.0))
    assert cascode.phase_margin() > loop.phase_margin() + 5


def test_a_loop_without_gain_is_refused():
    loop = LoopModel("flat", dict(gm1=1e-6, gh=1e-3, ch=1e-12, gm2=1e-6, go=1e-3, co=1e-12, cc=0.0))
    with pytest.raises(model.BudgetError, match="under one"):
        loop.phase_margin()


# Device data file
def test_a_missing_data_file_fails_with_its_name(tmp_path):
    with pytest.raises(DataError, match="missing"):
        load(tmp_path / "devices.json")


def test_an_empty_data_file_fails(tmp_path):
    path = tmp_path / "devices.json"
    path.write_text("  \n")
    with pytest.raises(DataError, match="empty"):
        load(path)


def test_a_garbled_data_file_fails(tmp_path):
    path = tmp_path / "devices.json"
    path.write_text('{"generated": "x", "corners": {')
    with pytest.raises(DataError, match="garbled"):
        load(path)


def test_a_data_file_without_a_section_fails(tmp_path):
    path = tmp_path / "devices.json"
    table = resistor_table()
    del table["mismatch"]
    path.write_text(json.dumps(table))
    with pytest.raises(DataError, match="mismatch"):
        load(path)


def test_a_value_that_is_not_a_number_fails(tmp_path):
    table = resistor_table()
    table["resistor"]["tc1"] = "fast"
    data = DeviceData(table, tmp_path / "devices.json")
    with pytest.raises(DataError, match="tc1"):
        temperature_factor(data, 85)


@pytest.mark.parametrize("content", [None, "", "[1, 2]", "{\"generated\": 1"])
def test_make_budget_exits_non_zero_on_bad_data(content, tmp_path, capsys):
    path = tmp_path / "devices.json"
    if content is not None:
        path.write_text(content)
    assert main(["--data", str(path)]) == 1
    assert "python -m hingecells.analysis" in capsys.readouterr().err


def test_step_constant_is_close_to_the_second_harmonic_alone():
    assert STEP_THD == pytest.approx(0.2174, abs=0.0005)


# Terms against hand calculations on the committed device data
@pytest.fixture(scope="module")
def chosen_budget():
    return Budget(load(), chosen())


def band_integral(white_density, coefficient, exponent, low=10.0, high=1e5):
    flicker = coefficient * math.log(high / low) if exponent == 1 else \
        coefficient * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return white_density * (high - low) + flicker


def test_amplifier_noise_is_pair_and_degenerated_load_over_gm(chosen_budget):
    amplifier = chosen_budget.sizes.ota_c
    pair = chosen_budget.copy_point(amplifier.pair, "tt", amplifier.side_current)
    load = chosen_budget.copy_point(amplifier.load, "tt", amplifier.side_current)
    shrink = (1 + load["gm"] * amplifier.load_resistance) ** 2
    resistor = 4 * model.BOLTZMANN * (27 + model.KELVIN) / amplifier.load_resistance
    expected = 2 / pair["gm"] ** 2 * (band_integral(pair["white"], pair["kf"], pair["ef"])
                                      + band_integral(load["white"] / shrink + resistor, load["kf"] / shrink, load["ef"]))
    assert chosen_budget.amplifier_noise_squared(amplifier, "tt") == pytest.approx(expected, rel=1e-6)


def test_noise_row_refers_ota_c_through_r1_over_ron1(chosen_budget):
    corner = chosen_budget.corner("tt")
    row = chosen_budget.noise_row(corner)
    own = math.sqrt(chosen_budget.amplifier_noise_squared(chosen_budget.sizes.ota_c, "tt")) * 1e6
    assert row.terms["OTA C"] == pytest.approx(own * corner.r1 / corner.ron1, rel=1e-6)
    assert row.terms["OTA B, first order"] == 0
    assert row.value == pytest.approx(math.sqrt(sum(term ** 2 for term in row.terms.values())), rel=1e-9)


def test_second_order_of_ota_b_is_the_f_squared_integral(chosen_budget):
    corner = chosen_budget.corner("tt")
    parts = chosen_budget.amplifier_noise(chosen_budget.sizes.ota_b, "tt")
    weight = (2 * math.pi * corner.r1 * chosen_budget.sizes.wiring_capacitance) ** 2
    expected = 0.0
    for part in parts:
        expected += weight * part["white"] * (1e15 - 1e3) / 3
        exponent = 3 - part["ef"]
        expected += weight * part["kf"] * (1e5 ** exponent - 10 ** exponent) / exponent
    assert chosen_budget.second_order_b(corner) == pytest.approx(expected, rel=1e-6)


def test_conveyor_noise_counts_eight_devices_at_rest(chosen_budget):
    conveyor = chosen_budget.sizes.input_conveyor
    total = 0.0
    for device in (conveyor.copy_n, conveyor.copy_p):
        point = chosen_budget.copy_point(device, "tt", conveyor.rest_current)
        total += 4 * band_integral(point["white"], point["kf"], point["ef"])
    assert chosen_budget.conveyor_noise_squared(conveyor, "tt") == pytest.approx(total, rel=1e-6)


# Cascoded stages on a made-up table whose copy current rises linearly with the drain
STAGE_CURRENTS = [1e-6, 10e-6, 30e-6]
STAGE_DRAIN = [0.05 + 0.05 * step for step in range(34)]


def stage_table(slope_n=0.002, slope_p=-0.001, growth=0.0, corner="room"):
    """A data table with both stages of the chosen input conveyor at one corner.

    At current i the copy carries i (1 + slope (1 + growth i / 30 uA) v) with its drain at v, and the
    diode nodes sit at 0.5 V (nfet) and 1.2 V (pfet).
    """
    table = resistor_table()
    conveyor = chosen().input_conveyor
    for name, copy, cascode, slope, diode in (("n", conveyor.copy_n, conveyor.cascode_n, slope_n, 0.5),
                                              ("p", conveyor.copy_p, conveyor.cascode_p, slope_p, 1.2)):
        curves = [[current * (1 + slope * (1 + growth * current / 30e-6) * drain) for drain in STAGE_DRAIN]
                  for current in STAGE_CURRENTS]
        table["stages"][f"stage_{name}"] = {
            "device": copy.kind, "w": copy.w, "l": copy.l, "units": copy.units, "cascode_w": cascode.w,
            "cascode_l": cascode.l, "cascode_units": cascode.units, "currents": STAGE_CURRENTS,
            corner: {"drain": STAGE_DRAIN, "diode": [diode] * len(STAGE_CURRENTS), "current": curves}}
    return table


def room_corner() -> model.Corner:
    return model.Corner("room", 1.8, 27.0, "simulated", r1=20e3, ron1=5e3, unit_conductance=1 / 155e3)


def stage_budget(tmp_path, **options) -> Budget:
    return Budget(DeviceData(stage_table(**options), tmp_path / "devices.json"), chosen())


def test_copy_error_is_the_ratio_along_one_curve(tmp_path):
    budget = stage_budget(tmp_path)
    conveyor = chosen().input_conveyor
    error = budget.copy_error(conveyor.copy_n, conveyor.cascode_n, "room", 10e-6, 1.2, 0.9)
    assert error == pytest.approx((1 + 0.002 * 1.2) / (1 + 0.002 * 0.9) - 1, rel=1e-9)

    # Swapping the two drains swaps the sign
    swapped = budget.copy_error(conveyor.copy_n, conveyor.cascode_n, "room", 10e-6, 0.9, 1.2)
    assert swapped == pytest.approx(-error, rel=1e-2)


def test_copy_error_is_interpolated_in_current(tmp_path):
    budget = stage_budget(tmp_path, growth=1.0)
    conveyor = chosen().input_conveyor

    def hand(current):
        slope = 0.002 * (1 + current / 30e-6)
        return (1 + slope * 1.2) / (1 + slope * 0.3) - 1

    middle = budget.copy_error(conveyor.copy_n, conveyor.cascode_n, "room", 20e-6, 1.2, 0.3)
    assert middle == pytest.approx((hand(10e-6) + hand(30e-6)) / 2, rel=1e-9)


def test_path_gain_of_an_error_growing_with_current_is_its_value_at_the_peak(tmp_path, monkeypatch):
    budget = stage_budget(tmp_path)
    corner = room_corner()

    # An error of k i gives i + k i^2, whose least-squares slope over 0 to the peak is 1 + k peak
    monkeypatch.setattr(Budget, "path_errors", lambda self, conveyor, corner, a, b, current: (500 * current, 0.0))
    nfet, pfet = budget.path_gains(chosen().input_conveyor, corner, 0.9, 0.3, 20e-6)
    assert nfet == pytest.approx(500 * 20e-6, rel=1e-9)
    assert pfet == pytest.approx(0.0, abs=1e-15)


def test_path_errors_follow_the_mirror_nodes(tmp_path):
    budget = stage_budget(tmp_path)
    corner = room_corner()
    nfet, pfet = budget.path_errors(chosen().input_conveyor, corner, 0.9, 0.3, 10e-6)

    # nfet copy from x (0.9 V) to the pfet diode (1.2 V), pfet copy from its diode to s1 (0.3 V)
    expected_nfet = ((1 + 0.002 * 1.2) / (1 + 0.002 * 0.9) - 1) + ((1 - 0.001 * 0.3) / (1 - 0.001 * 1.2) - 1)
    # pfet copy from x to the nfet diode (0.5 V), nfet copy from its diode to s1
    expected_pfet = ((1 - 0.001 * 0.5) / (1 - 0.001 * 0.9) - 1) + ((1 + 0.002 * 0.3) / (1 + 0.002 * 0.5) - 1)
    assert nfet == pytest.approx(expected_nfet, rel=1e-9)
    assert pfet == pytest.approx(expected_pfet, rel=1e-9)
    assert nfet > 0


@pytest.mark.parametrize("gains", [(0.01, 0.02), (0.02, 0.01)])
def test_the_output_conveyors_positive_half_is_its_pfet_path(gains, tmp_path, monkeypatch):
    budget = stage_budget(tmp_path)
    monkeypatch.setattr(Budget, "path_gains", lambda self, conveyor, corner, a, b, peak: gains)
    errors = budget.model_errors(room_corner())
    assert errors["input"] == gains
    assert errors["output"] == gains[::-1]


def test_a_stage_the_data_lacks_is_refused(tmp_path):
    table = stage_table()
    del table["stages"]["stage_p"]
    budget = Budget(DeviceData(table, tmp_path / "devices.json"), chosen())
    conveyor = chosen().input_conveyor
    with pytest.raises(model.BudgetError, match="stages of devices.json hold no pfet_01v8"):
        budget.copy_error(conveyor.copy_p, conveyor.cascode_p, "room", 10e-6, 0.5, 0.9)


@pytest.mark.parametrize("damage", ["short row", "negative", "falling currents", "text"])
def test_a_garbled_stage_fails(damage, tmp_path):
    table = stage_table()
    entry = table["stages"]["stage_n"]
    if damage == "short row":
        entry["room"]["current"][1] = entry["room"]["current"][1][:-1]
    elif damage == "negative":
        entry["room"]["current"][0][3] = -1e-6
    elif damage == "falling currents":
        entry["currents"] = [30e-6, 10e-6, 1e-6]
    else:
        entry["room"]["diode"] = "half a volt"
    budget = Budget(DeviceData(table, tmp_path / "devices.json"), chosen())
    conveyor = chosen().input_conveyor
    with pytest.raises(DataError, match="stage_n"):
        budget.copy_error(conveyor.copy_n, conveyor.cascode_n, "room", 10e-6, 1.2, 0.9)


@pytest.mark.parametrize("current, drain", [(31e-6, 0.9), (10e-6, 1.9), (10e-6, 0.01)])
def test_a_current_or_drain_past_the_stage_data_is_refused(current, drain, tmp_path):
    budget = stage_budget(tmp_path)
    conveyor = chosen().input_conveyor
    with pytest.raises(model.BudgetError, match="stage data|up to 30"):
        budget.copy_error(conveyor.copy_n, conveyor.cascode_n, "room", current, drain, 0.9)


def test_gate_drive_at_small_signal_is_the_current_over_both_devices_gm(chosen_budget):
    conveyor = chosen_budget.sizes.input_conveyor
    rest = conveyor.rest_current
    gm = sum(chosen_budget.device(device, "tt", rest)["gm"] for device in (conveyor.copy_n, conveyor.copy_p))
    current = np.array([-0.02, 0.02]) * rest
    drive = chosen_budget.pair_drive(conveyor, "tt", current)
    assert drive == pytest.approx(current / gm, rel=0.05)


def test_gate_drive_has_even_harmonics_from_the_two_devices(chosen_budget):
    conveyor = chosen_budget.sizes.input_conveyor
    corner = chosen_budget.corner("tt")
    spectrum = chosen_budget.gate_spectrum(conveyor, corner, corner.peak)
    assert spectrum[1] > spectrum[0] > 0.05 * spectrum[1], "the third harmonic leads, and the second is not nil"

    # Swap the halves: a pair of two equal devices would have no even harmonics
    twin = replace(conveyor, copy_p=replace(conveyor.copy_n, kind="nfet_01v8"))
    same = chosen_budget.gate_spectrum(twin, corner, corner.peak)
    assert same[0] < 1e-3 * same[1]


def test_gate_drive_error_takes_each_harmonic_at_its_own_frequency(chosen_budget):
    conveyor = chosen_budget.sizes.input_conveyor
    corner = chosen_budget.corner("tt")
    spectrum = chosen_budget.gate_spectrum(conveyor, corner, corner.peak)

    # An integrating loop of gain 1000 at 1 kHz passes harmonic k with a gain k times lower
    def integrator(frequency):
        return 1 / (1000 * 1e3 / frequency) / 20e3

    value = chosen_budget.gate_drive_distortion(conveyor, corner, integrator)
    hand = math.sqrt(sum((amplitude * order / 1000 / 20e3) ** 2
                         for order, amplitude in zip(range(2, 10), spectrum))) / corner.peak
    assert value == pytest.approx(hand, rel=1e-9)
    flat = chosen_budget.gate_drive_distortion(conveyor, corner, model.behavioural_admittance(1000.0, 20e3, 0.0))
    assert flat == pytest.approx(chosen_budget.gate_harmonics(conveyor, corner, corner.peak) / (1000 * 20e3 * corner.peak),
                                 rel=1e-9)
    assert value > 3 * flat

    # A node capacitance of 1 / (2 pi 3 kHz R) doubles the third harmonic's current in power
    capacitance = 1 / (2 * math.pi * 3e3 * 20e3)
    admittance = model.behavioural_admittance(1000.0, 20e3, capacitance)
    third = chosen_budget.gate_drive_distortion(conveyor, corner,
                                                lambda frequency: admittance(frequency) if frequency == 3e3 else 0.0)
    assert third == pytest.approx(math.sqrt(2) * spectrum[1] / (1000 * 20e3 * corner.peak), rel=1e-9)


def forward_deck(parameters: dict, frequency: float, buffer: tuple[float, float] | None = None) -> str:
    """An ac deck of the loop model's first stage with the loop's node held, reading the driven gates.

    Without a buffer the gates are h. A follower is a gain into one RC pole, read at g.
    """
    lines = ["* forward gain of the budget's two-stage model with the loop node held",
             "Vx x 0 dc 0 ac 1",
             f"Gfirst 0 h x 0 {parameters['gm1']:.9g}",
             f"Rh h 0 {1 / parameters['gh']:.9g}",
             f"Ch h 0 {parameters['ch']:.9g}"]
    if parameters.get("miller", 1.0):
        lines.append(f"Cc x h {parameters['cc']:.9g}")
    else:
        # Pass the capacitor's current into h through a zero-volt source, as a common-gate buffer does
        lines += [f"Cc x k {parameters['cc']:.9g}", "Vk k 0 0", "Fbuffer 0 h Vk 1"]
    node = "h"
    if buffer is not None:
        gain, pole = buffer
        lines += [f"Efollower f 0 h 0 {gain:.9g}", "Rfollower f g 1e3", f"Cfollower g 0 {1 / (2 * math.pi * 1e3 * pole):.9g}"]
        node = "g"
    lines += [".control", f"ac lin 1 {frequency:g} {frequency:g}", f"print vm({node})", ".endc", ".end", ""]
    return "\n".join(lines)


def ngspice_magnitude(deck: str, folder) -> float:
    assert shutil.which("ngspice"), "ngspice is not on PATH, and the loop model's check needs it"
    (folder / "forward.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "forward.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"vm\([hg]\)\s*=\s*([-+0-9.eE]+)", done.stdout)
    assert found, f"ngspice printed no vm(h) or vm(g):\n{done.stdout}"
    return float(found.group(1))


@pytest.mark.parametrize("loop", ["A", "C"])
def test_forward_gain_follows_the_compensation_against_an_ac_deck(loop, chosen_budget, tmp_path):
    corner = chosen_budget.corner("tt")
    cascode = chosen_budget.loop_gain(loop, corner, 31, "rest")
    assert cascode.parameters["miller"] == 0.0, "sizing.py gives OTA A and OTA C cascode compensation"
    miller = model.LoopModel("miller", dict(cascode.parameters, miller=1.0), buffer=cascode.buffer)
    for name, case in (("cascode", cascode), ("miller", miller)):
        simulated = ngspice_magnitude(forward_deck(case.parameters, 3e3, case.buffer), tmp_path)
        print(f"OTA {loop} at 3 kHz, {name}: {simulated:.1f} in ngspice, {case.forward_magnitude(3e3):.1f} in the budget")
        assert case.forward_magnitude(3e3) == pytest.approx(simulated, rel=1e-3)

    # A Miller capacitor on h would add C_c to C_h, more than a factor of 2 for OTA A
    p = cascode.parameters
    omega = 2 * math.pi * 3e3
    ratio = cascode.forward_magnitude(3e3) / miller.forward_magnitude(3e3)
    assert ratio == pytest.approx(abs(p["gh"] + 1j * omega * (p["ch"] + p["cc"])) / abs(p["gh"] + 1j * omega * p["ch"]),
                                  rel=1e-9)
    if loop == "A":
        assert ratio > 2


def test_ota_a_forward_gain_matches_the_audit_figures(chosen_budget):
    loop = chosen_budget.loop_gain("A", chosen_budget.corner("tt"), 31, "rest")
    figures = [loop.forward_magnitude(frequency) for frequency in (3e3, 5e3, 9e3)]
    assert figures == pytest.approx([435, 278, 159], rel=0.01)


def test_drive_error_of_a_held_node_by_hand():
    parameters = dict(gm1=1e-5, gh=1e-8, ch=1e-12, gm2=1e-5, go=1e-4, co=2e-12, cc=4e-12, miller=0.0)
    loop = model.LoopModel("hand", parameters)
    laplace = 2j * math.pi * 5e3
    forward = (1e-5 + laplace * 4e-12) / (1e-8 + laplace * 1e-12)
    assert loop.drive_error(5e3) == pytest.approx(abs((1e-4 + laplace * 6e-12) / forward), rel=1e-12)
    miller = model.LoopModel("hand", dict(parameters, miller=1.0))
    forward = (1e-5 + laplace * 4e-12) / (1e-8 + laplace * 5e-12)
    assert miller.drive_error(5e3) == pytest.approx(abs((1e-4 + laplace * 6e-12) / forward - laplace * 4e-12),
                                                    rel=1e-12)


# Divider mismatch
def test_divider_sigma_follows_pelgrom_from_the_nfet_pair(chosen_budget):
    sigma = chosen_budget.data.mismatch("pair_n_400_8", "sigma_vth")
    hand = sigma * math.sqrt(3200 / 7) * math.sqrt(2 / 31)
    assert chosen_budget.divider_sigma() == pytest.approx(hand, rel=1e-9)
    stacked = Budget(chosen_budget.data, replace(chosen_budget.sizes, unit_series=4))
    assert stacked.divider_sigma() == pytest.approx(hand / 2, rel=1e-9)


def test_divider_distortion_is_the_bend_of_the_ratio_by_hand(chosen_budget):
    corner = chosen_budget.corner("tt")
    conductance, span = chosen_budget.divider_fit(corner)
    assert conductance == pytest.approx(1 / corner.ron1, rel=0.05)
    assert chosen_budget.divider_distortion(corner, 0.0) < 1e-12

    # The ratio 1 - (dVt / V_e)(1 - x / 2 V_e) bends by dVt x / 2 V_e^2, whose second harmonic is half that over 2
    threshold = 1e-3
    drop = corner.peak * corner.ron1
    hand = threshold * drop / (4 * span ** 2)
    assert chosen_budget.divider_distortion(corner, threshold) == pytest.approx(hand, rel=0.15)


def test_mismatch_sigma_of_d_sums_eight_copies(chosen_budget):
    corner = chosen_budget.corner("tt")
    sigma, parts = chosen_budget.mismatch_sigma(corner)
    conveyor = chosen_budget.sizes.input_conveyor
    one = 2 * (chosen_budget.copy_sigma(conveyor.copy_n, corner.peak) ** 2
               + chosen_budget.copy_sigma(conveyor.copy_p, corner.peak) ** 2)
    assert parts["input"] == pytest.approx(math.sqrt(one), rel=1e-9)
    assert sigma == pytest.approx(math.sqrt(2 * one), rel=1e-9)


def test_offset_row_is_mean_plus_three_sigma(chosen_budget):
    corner = chosen_budget.corner("tt")
    row = chosen_budget.offset_row(corner)
    pair = row.terms["OTA D pair, sigma"]
    conveyor = row.terms["output conveyor rest current through R2, sigma"]
    mean = row.terms["mean copy error through R2"]
    assert row.value == pytest.approx(mean + 3 * math.sqrt(pair ** 2 + conveyor ** 2), rel=1e-9)
    assert pair == pytest.approx(chosen_budget.copy_sigma(chosen_budget.sizes.ota_d.pair, 1.25e-6, "sigma_offset") * 1e3)


def test_lowest_vd_reads_the_m1_curve_at_the_peak(chosen_budget):
    voltage, current = chosen_budget.m1_curve("tt", 0.30)
    order = np.argsort(current)
    peak = 20e-6
    lowest, saturation = chosen_budget.lowest_vd("tt", 0.30, peak)
    assert lowest == pytest.approx(float(np.interp(peak, current[order], voltage[order])), abs=1e-9)
    assert saturation == pytest.approx(current.max() / peak)

    # A larger peak pulls d lower
    assert chosen_budget.lowest_vd("tt", 0.30, 2 * peak)[0] < lowest


def test_peak_currents_of_ota_b_and_ota_d(chosen_budget):
    corner = chosen_budget.corner("tt")
    ota_b, ota_d = chosen_budget.peak_rows(corner)
    swing = 0.3 * 1.8
    assert ota_b.value == pytest.approx(2 * swing / corner.r1 * 1e6, rel=1e-9)
    capacitor = 2 * math.pi * 1e3 * 2e-12 * swing
    assert ota_d.value == pytest.approx((2 * swing / corner.r1 + capacitor) * 1e6, rel=1e-9)


def test_quiescent_row_sums_its_terms(chosen_budget):
    row = chosen_budget.quiescent_row(chosen_budget.corner("tt"))
    assert row.value == pytest.approx(sum(row.terms.values()), rel=1e-12)
    assert row.terms["input conveyor"] == pytest.approx(5 * 0.5)
    assert row.terms["output conveyor"] == pytest.approx(4 * 1.0)


@pytest.mark.parametrize("order", [("cascoded_vlo", "cascoded"), ("cascoded", "cascoded_vlo")])
def test_the_side_by_side_summary_keeps_each_candidates_worst(order):
    from hingecells.analysis.__main__ import report
    from hingecells.blocks.sizing import CANDIDATES
    data = load()
    budgets = {name: Budget(data, CANDIDATES[name]) for name in order}
    lines, misses = report(budgets, "cascoded")
    assert any(line.startswith("noise ") for line in lines)
    assert "noise" in misses["cascoded_vlo"]
    assert "noise" not in misses["cascoded"]


def test_vlo_window_edges(chosen_budget):
    sizes = chosen_budget.sizes
    window = chosen_budget.vlo_window()
    data = chosen_budget.data
    offset = 3 * chosen_budget.offset_sigma_b()
    edges = []
    for amplifier, shift in ((sizes.ota_c, offset), (sizes.ota_b, 0.0)):
        name = chosen_budget.find("points", amplifier.pair, amplifier.side_current)
        source = data.field(name, "ss_cold", "source")
        edges.append(data.value("points", name, "gate") + 1.62 - source - sizes.tail_headroom - shift)
    assert window["edges"]["C"] == pytest.approx(edges[0], abs=1e-9)
    assert window["edges"]["B"] == pytest.approx(edges[1], abs=1e-9)
    assert window["upper"] == min(edges)

    # At the lower edge d sits on its floor at the silicon peak of ss_hot_low_res
    peak = chosen_budget.corner("ss_hot_low_res", "silicon").peak
    lowest, _ = chosen_budget.lowest_vd("ss_hot_low_res", window["lower"], peak)
    assert lowest == pytest.approx(sizes.d_floor, abs=2e-3)


def test_ota_b_offset_scales_with_the_root_of_gate_area(chosen_budget):
    sizes = chosen_budget.sizes
    reference = chosen_budget.copy_sigma(sizes.ota_c.pair, sizes.ota_c.side_current, "sigma_offset")
    ratio = math.sqrt(sizes.ota_c.pair.area / sizes.ota_b.pair.area)
    assert chosen_budget.offset_sigma_b() == pytest.approx(reference * ratio, rel=1e-12)
    assert ratio == pytest.approx(math.sqrt(3200 / 40))


def test_copy_drive_is_the_gate_limited_current_over_the_peak(chosen_budget):
    row = chosen_budget.copy_drive_row()
    conveyor = chosen_budget.sizes.input_conveyor
    name = chosen_budget.find("points", conveyor.copy_p, 30e-6)
    limits = chosen_budget.data.raw("points", name, "ss_cold", "current_at_gate_limit")
    current = abs(float(limits["0.1"]))
    peak = max(chosen_budget.corner("ss_cold", treatment).peak for treatment in ("simulated", "silicon"))
    assert row.terms[f"input conveyor, {conveyor.copy_p.describe()}"] == pytest.approx(current / peak, rel=1e-9)
    assert row.value == min(row.terms.values())


def test_headroom_of_an_nfet_pair_by_hand(chosen_budget):
    amplifier = chosen_budget.sizes.ota_a
    name = chosen_budget.find("points", amplifier.pair, amplifier.side_current)
    data = chosen_budget.data
    load = chosen_budget.device_at(amplifier.load, "ss_cold", amplifier.side_current)
    expected = (1.62 - abs(load["vgs"]) - amplifier.side_current * amplifier.load_resistance
                - data.field(name, "ss_cold", "source") - abs(data.field(name, "ss_cold", "vdsat")))
    assert chosen_budget.headroom(amplifier, "ss_cold") == pytest.approx(expected, abs=1e-9)

    # A larger source resistor eats the headroom one for one
    from dataclasses import replace
    heavier = replace(amplifier, load_resistance=amplifier.load_resistance + 100e3)
    assert chosen_budget.headroom(heavier, "ss_cold") == pytest.approx(expected - 0.125, abs=1e-9)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_the_worst_loop_is_the_least_margin_in_either_order(order, chosen_budget, monkeypatch):
    margins = iter([order[0], order[1]] + [90.0] * 1000)
    monkeypatch.setattr(LoopModel, "phase_margin", lambda self: next(margins))
    row = chosen_budget.phase_margin_row(chosen_budget.corner("tt"))
    assert row.value == 1.0
    assert row.met is False


# Gate drive and own distortion against the transistor-level records

@pytest.mark.parametrize("side", ["input", "output"])
@pytest.mark.parametrize("corner_name", ["tt", "ss_hot", "ff_cold", "ss_hot_low_res"])
@pytest.mark.parametrize("treatment", ["simulated", "silicon"])
def test_gate_drive_matches_the_recorded_transient_harmonic_by_harmonic(side, corner_name, treatment, chosen_budget):
    corner = chosen_budget.corner(corner_name, treatment)
    record = chosen_budget.conveyor_figures.figure(f"cascoded_{side}", corner_name, treatment)
    conveyor = getattr(chosen(), f"{side}_conveyor")
    spectrum = chosen_budget.gate_spectrum(conveyor, corner, record["peak"])
    ratios = spectrum / record["drive"]
    print(f"{side} at {corner_name}, {treatment}: budget over transient, harmonics 2 to 9: {np.round(ratios, 3)}")
    assert np.all(np.abs(ratios - 1) < 0.15)
    assert np.linalg.norm(spectrum) / np.linalg.norm(record["drive"]) == pytest.approx(1, abs=0.05)


def test_drawn_conveyors_take_their_own_distortion_in_place_of_the_half_cycle_model(chosen_budget):
    corner = chosen_budget.corner("tt")
    terms = chosen_budget.distortion_terms(corner)
    assert model.HALF_CYCLE not in terms
    for side in ("input", "output"):
        own = chosen_budget.conveyor_figures.figure(f"cascoded_{side}", "tt", "simulated")["own"]
        assert terms[f"{side} conveyor's own"] == pytest.approx(math.sqrt(float(np.sum(own ** 2))), rel=1e-12)

    # Add the two conveyors and the two gate drives as amplitudes
    row = chosen_budget.thd_row(corner)
    assert row.value == pytest.approx(20 * math.log10(sum(terms.values())), abs=1e-9)


def test_a_conveyor_not_drawn_keeps_the_half_cycle_model():
    budget = Budget(load(), CANDIDATES["class_a"])
    corner = budget.corner("tt")
    terms = budget.distortion_terms(corner)
    errors = budget.model_errors(corner)
    difference = sum(positive - negative for positive, negative in errors.values())
    assert terms[model.HALF_CYCLE] == pytest.approx(model.step_thd(difference), rel=1e-12)
    assert not any("own" in name for name in terms)


def test_a_record_taken_at_another_peak_is_refused(chosen_budget):
    corner = chosen_budget.corner("tt")
    moved = replace(corner, r1=corner.r1 / 1.02)
    with pytest.raises(model.BudgetError, match="is not the budget's .* re-run .*studies/drive/run.py"):
        chosen_budget.record(chosen().input_conveyor, "input", moved)
    assert chosen_budget.record(chosen().input_conveyor, "input", replace(corner, r1=corner.r1 / 1.009))


def test_a_missing_conveyor_file_stops_the_thd_row(tmp_path, monkeypatch):
    from hingecells.analysis import data
    monkeypatch.setattr(model, "load_conveyors", lambda: data.load_conveyors(tmp_path / "conveyors.json"))
    budget = Budget(load(), chosen())
    with pytest.raises(DataError, match="conveyor figures file .* is missing; run .*studies/drive/run.py"):
        budget.thd_row(budget.corner("tt"))


# Gate swing and loops at every code

def test_gate_swing_takes_the_followers_vgs_off_the_pfet_stages_top(chosen_budget):
    from hingecells.blocks.sizing import FOLLOWER
    corner = chosen_budget.corner("tt")
    row = chosen_budget.gate_swing_row(corner)
    peak = max(chosen_budget.corner("ss_cold", treatment).peak for treatment in ("simulated", "silicon"))
    conveyor = chosen().output_conveyor

    # The nfet carries about the whole peak there, so its gate sits near its vgs at the peak
    need = row.terms["output conveyor from OTA C at ss_cold, gate needed"]
    alone = chosen_budget.device_voltage(conveyor.copy_n, "ss_cold", np.array([peak]))[0]
    assert need == pytest.approx(alone, abs=0.005)

    # Take OTA C's pfet pair's source, its vdsat and the swing limit, then the isolated follower's vgs
    data = chosen_budget.data
    amplifier = chosen().ota_c
    name = chosen_budget.find("points", amplifier.pair, amplifier.side_current, tolerance=1.2)
    source = data.field(name, "ss_cold", "source") + chosen_budget.vlo("ss_cold") - data.value("points", name, "gate")
    top = source - abs(data.field(name, "ss_cold", "vdsat")) - 0.10
    vgs = chosen_budget.device_voltage(FOLLOWER, "ss_cold", np.array([2e-6]))[0]
    hand = top - vgs - need
    print(f"stage top {top:.4f} V, follower vgs {vgs:.4f} V, gate needed {need:.4f} V, margin {hand:.4f} V")
    assert row.terms["output conveyor from OTA C at ss_cold, margin"] == pytest.approx(hand, abs=1e-9)

    # Let OTA A's nfet pair reach vdd less the swing limit and drive its gates directly
    direct = row.terms["input conveyor from OTA A at ss_cold, gate needed"]
    assert row.terms["input conveyor from OTA A at ss_cold, margin"] == pytest.approx(1.62 - 0.10 - direct, abs=1e-9)


def test_a_follower_on_the_substrate_keeps_its_body_effect_and_fails_the_swing_row(chosen_budget):
    from dataclasses import replace as change
    from hingecells.blocks.sizing import FOLLOWER
    corner = chosen_budget.corner("tt")
    isolated = chosen_budget.gate_swing_row(corner)
    substrate = change(chosen(), ota_c=change(chosen().ota_c, isolated_follower=False))
    row = Budget(load(), substrate).gate_swing_row(corner)
    need = row.terms["output conveyor from OTA C at ss_cold, gate needed"]
    follower = chosen_budget.device_at(FOLLOWER, "ss_cold", 2e-6)
    shift = follower["gmb"] / follower["gm"] * need
    assert row.terms["output conveyor from OTA C at ss_cold, margin"] == pytest.approx(
        isolated.terms["output conveyor from OTA C at ss_cold, margin"] - shift, abs=1e-9)
    print(f"isolated {isolated.value:.4f} V, on the substrate {row.value:.4f} V")
    assert isolated.met and row.value < 0 and not row.met


def test_the_phase_margin_row_holds_every_code_of_every_loop(chosen_budget):
    row = chosen_budget.phase_margin_row(chosen_budget.corner("tt"))
    for loop in ("A", "B", "C", "D"):
        for code in range(32):
            for level in ("rest", "peak"):
                assert f"{loop} {code:06b} {level}" in row.terms

    # Switch OTA C's capacitor at code 4, as the first sizes did, and the loop at 000100 fails
    from dataclasses import replace as change
    early = change(chosen(), ota_c=change(chosen().ota_c, low_codes=4))
    margin = Budget(load(), early).loop_gain("C", chosen_budget.corner("tt"), 4, "rest").phase_margin()
    print(f"loop C at 000100 with the capacitor switched at code 4: {margin:.1f} degrees")
    assert margin < 45
