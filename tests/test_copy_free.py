"""Tests of the copy-free core's budget and of the divider's resizing against hand calculations."""

from __future__ import annotations

import math
from dataclasses import replace

import pytest

from hingecells.analysis import budget as model
from hingecells.analysis.budget import CORNERS, BudgetError, budget_for
from hingecells.analysis.copy_free import CopyFreeBudget
from hingecells.analysis.data import load
from hingecells.blocks.sizing import CANDIDATES, Multiplier

COPY_FREE = ("copy_free_60k", "copy_free_100k", "copy_free_150k")


@pytest.fixture(scope="module")
def data():
    return load()


@pytest.fixture(scope="module")
def core(data):
    return budget_for(data, CANDIDATES["copy_free_100k"])


def test_the_factory_picks_each_topology(data):
    assert isinstance(budget_for(data, CANDIDATES["copy_free_60k"]), CopyFreeBudget)
    assert not isinstance(budget_for(data, CANDIDATES["cascoded"]), CopyFreeBudget)
    with pytest.raises(BudgetError, match="nokit_topology"):
        budget_for(data, replace(CANDIDATES["cascoded"], topology="nokit_topology"))


# Gains and currents by hand
def test_vlo_is_a_ratio_of_vcm_and_the_sink_holds_vout_at_vcm(core):
    sizes = core.sizes
    for corner in ("tt", "ss_hot", "ff_cold"):
        vdd = core.data.corner(corner)["vdd"]
        vlo = core.vlo(corner)
        assert vlo == pytest.approx(8 / 21 * vdd / 2, rel=1e-12)

        # At w = 0 vout = vlo (1 + R / Rs) = vcm
        assert vlo * (1 + 1 / sizes.sink_ratio) == pytest.approx(vdd / 2, rel=1e-12)
    assert core.vlo("ss_hot") == pytest.approx(0.3086, abs=1e-4)


def test_gain_from_ota_d_is_one_plus_r_over_rs_plus_r_over_ron(core):
    corner = core.corner("tt")
    rho = corner.r1 / corner.ron1
    assert core.output_gain(corner) == pytest.approx(1 + 13 / 8 + rho, rel=1e-12)

    # With vlo = vcm / 3 the sink is R / 2, and the plan's 3 + rho appears
    third = budget_for(core.data, replace(core.sizes, vlo_ratio=1 / 3))
    corner = third.corner("tt")
    assert third.output_gain(corner) == pytest.approx(3 + corner.r1 / corner.ron1, rel=1e-12)


def test_input_dc_current_is_vcm_less_vlo_over_r(core):
    corner = core.corner("tt")
    assert corner.r1 == pytest.approx(100e3, rel=0.01)
    hand = (0.9 - 8 / 21 * 0.9) / corner.r1
    assert hand == pytest.approx(5.57e-6, rel=0.01)
    rows = core.rows("tt")
    assert rows["input_dc_current"].value == pytest.approx(hand * 1e6, rel=1e-9)
    assert rows["quiescent_current"].terms["R2 and its sink at rest"] == pytest.approx(hand * 1e6, rel=1e-9)
    assert rows["quiescent_current"].terms["next block's R1 at rest"] == pytest.approx(hand * 1e6, rel=1e-9)
    assert rows["chained_current"].value == pytest.approx(rows["quiescent_current"].value, rel=1e-12)


def test_a_conveyor_block_draws_no_dc_from_vin(data):
    rows = budget_for(data, CANDIDATES["cascoded"], conveyors=None).current_rows(
        budget_for(data, CANDIDATES["cascoded"]).corner("tt"))
    assert rows[0].value == 0
    assert rows[0].limit.information and rows[1].limit.information


def test_noise_with_vlo_at_a_third_is_the_review_formula(core):
    sizes = replace(core.sizes, vlo_ratio=1 / 3)
    third = budget_for(core.data, sizes)
    corner = third.corner("tt")
    rho = corner.r1 / corner.ron1
    thermal = 4 * model.BOLTZMANN * corner.kelvin * (model.HIGH_FREQUENCY - model.LOW_FREQUENCY)
    ota_d = third.amplifier_noise_squared(sizes.ota_d, "tt")
    hand = thermal * corner.r1 * (6 + 2 * rho) + (3 + rho) ** 2 * ota_d
    assert third.noise_row(corner).value == pytest.approx(math.sqrt(hand) * 1e6, rel=1e-9)


def test_noise_shares_of_the_resistors_by_hand(core):
    corner = core.corner("tt")
    terms = core.noise_row(corner).terms
    thermal = 4 * model.BOLTZMANN * corner.kelvin * (model.HIGH_FREQUENCY - model.LOW_FREQUENCY)
    assert terms["R1"] == pytest.approx(math.sqrt(thermal * corner.r1) * 1e6, rel=1e-9)
    assert terms["sink at s1"] == pytest.approx(math.sqrt(thermal * corner.r1 * 13 / 8) * 1e6, rel=1e-9)
    assert terms["M1 channel"] == pytest.approx(math.sqrt(thermal * corner.r1 ** 2 / corner.ron1) * 1e6, rel=1e-9)


def test_offset_passes_the_pairs_with_one_plus_r_over_rs(core):
    corner = core.corner("tt")
    row = core.offset_row(corner)
    sigma_d = core.copy_sigma(core.sizes.ota_d.pair, core.sizes.ota_d.side_current, "sigma_offset")
    assert row.terms["OTA D pair, sigma"] == pytest.approx((1 + 13 / 8) * sigma_d * 1e3, rel=1e-9)
    assert row.value == pytest.approx(3 * math.sqrt(sum(value ** 2 for value in row.terms.values())), rel=1e-9)


def test_ota_d_peak_carries_r2_and_the_load_returned_to_vlo(core):
    corner = core.corner("ff_cold")
    _, ota_d = core.peak_rows(corner)
    vlo = core.vlo("ff_cold")
    top = 1.98 / 2 + 0.3 * 1.98 - vlo
    capacitor = 2 * math.pi * 1e3 * 2e-12 * 0.3 * 1.98
    assert ota_d.value == pytest.approx((2 * top / corner.r1 + capacitor) * 1e6, rel=1e-9)


def test_loop_d_sees_the_sink_and_m2_against_r2(core):
    corner = core.corner("tt")
    sink = core.sink(corner)
    assert sink == pytest.approx(8 / 13 * corner.r1, rel=1e-12)
    assert core.feedback_d(corner, 0) == pytest.approx(sink / (corner.r1 + sink), rel=1e-12)
    below = 1 / (1 / sink + 1 / corner.ron1)
    assert core.feedback_d(corner, 31) == pytest.approx(below / (corner.r1 + below), rel=1e-9)
    assert core.loop_gain("D", corner, 31, "rest").factor == pytest.approx(core.feedback_d(corner, 31))


def test_loop_b_sees_m1_against_r1_and_the_sink(core):
    corner = core.corner("tt")
    loop = core.loop_gain("B", corner, 31, "rest")
    conductance = 1 / corner.ron1
    around = conductance + 1 / corner.r1 + 1 / core.sink(corner)
    assert loop.factor == pytest.approx(conductance / around, rel=1e-12)


def test_loop_c_row_takes_the_smaller_of_the_two_codes(core):
    row = core.loop_gain_c_row(core.corner("tt"))
    assert row.value == min(row.terms.values())
    assert len(row.terms) == 2


def test_an_unknown_loop_is_refused(core):
    with pytest.raises(BudgetError, match="loops are B, C and D"):
        core.loop_gain("A", core.corner("tt"), 31, "rest")


def test_behavioural_gain_and_pole_describe_one_pole(core):
    figures = core.behavioural("tt")
    for loop in ("B", "D"):
        model_loop = core.loop_gain(loop, core.corner("tt"), 31, "rest")
        gain, pole = figures[loop]["gain"], figures[loop]["pole"]
        assert abs(model_loop.amplifier(pole)) == pytest.approx(gain / math.sqrt(2), rel=0.02)


def test_behavioural_ota_c_leaves_the_sign_mirror_to_the_deck(core):
    corner = core.corner("tt")
    model_loop = core.loop_gain("C", corner, 31, "rest")
    parameters = model_loop.parameters
    figures = core.behavioural("tt")["C"]
    print(f"OTA C: first stage {figures['gain']:.4g}, loop at DC {model_loop.magnitude(1e-2):.4g}")
    assert figures["gain"] == pytest.approx(parameters["gm1"] / parameters["gh"], rel=1e-12)
    through_mirror = figures["gain"] * parameters["gm2"] / parameters["go"]
    assert through_mirror == pytest.approx(model_loop.magnitude(1e-2), rel=1e-6)
    assert abs(model_loop.amplifier(figures["pole"])) == pytest.approx(through_mirror / math.sqrt(2), rel=0.02)


def test_the_slope_row_takes_the_worst_weight(core):
    corner = core.corner("tt")
    row = core.slope_row(corner)
    terms = row.terms
    negative = terms["OTA D at w = -1"] + terms["OTA C at w = -1"] + 2 * terms["OTA B at w = -1"]
    assert terms["OTA B at w = -1"] > terms["OTA B at w = 0"]
    assert terms["OTA C at w = -1"] == pytest.approx(1 / core.loop_gain("C", corner, 31, "rest").magnitude(1e-2))
    assert terms["OTA D at w = -1"] < terms["OTA D loop gain"]
    worst = max(terms["OTA D loop gain"], terms["OTA B at w = 0"], negative)
    assert row.value == pytest.approx(terms["divider ratio"] + worst, rel=1e-12)


def test_check_figures_hold_every_key_the_study_reads(core):
    figures = core.check_figures("tt")
    assert set(figures) >= {"thd_db", "thd_mismatch_db", "slope_error", "noise_uv", "noise_terms", "gain_d",
                            "vin_dc_current", "output_dc_current", "lowest_vd", "highest_vd", "peak", "ron1"}
    assert figures["lowest_vd"] < core.vlo("tt") < figures["highest_vd"]
    assert figures["output_dc_current"] == pytest.approx(2 * figures["vin_dc_current"], rel=1e-12)


# Divider resizing
def saturation(data, sizes: Multiplier) -> float:
    budget = budget_for(data, sizes)
    return min(budget.lowest_vd(name, budget.vlo(name), budget.corner(name, treatment).peak)[1]
               for name in CORNERS for treatment in ("simulated", "silicon"))


@pytest.mark.parametrize("name", COPY_FREE + ("class_a",))
def test_each_resized_divider_stacks_the_most_units_that_keep_the_saturation_margin(name, data):
    sizes = CANDIDATES[name]
    assert saturation(data, sizes) >= 1.5
    assert saturation(data, replace(sizes, unit_series=sizes.unit_series + 1)) < 1.5


def test_units_in_series_raise_ron1_and_scale_the_curve(data):
    single = budget_for(data, CANDIDATES["cascoded"])
    stacked = budget_for(data, replace(CANDIDATES["cascoded"], unit_series=3))
    assert stacked.corner("tt").ron1 == pytest.approx(3 * single.corner("tt").ron1, rel=1e-12)
    _, one = single.m1_curve("tt", 0.3)
    _, three = stacked.m1_curve("tt", 0.3)
    assert three == pytest.approx(one / 3, rel=1e-12)


def test_class_a_noise_is_its_conveyors_bias_noise(data):
    row = budget_for(data, CANDIDATES["class_a"]).noise_row(budget_for(data, CANDIDATES["class_a"]).corner("tt"))
    assert row.terms["input conveyor"] == pytest.approx(456, rel=0.05)
    assert row.terms["R1"] == pytest.approx(35.0, rel=0.02)
    assert row.terms["OTA C"] < 60


# Expect OTA B's term twice at w = -1, so that counting it once reads 0.004 in the second case
@pytest.mark.parametrize("positive, negative, ota_b, expected", [(0.006, 0.001, 0.001, 0.006),
                                                                 (0.003, 0.001, 0.002, 0.006)])
def test_the_worst_weight_error_takes_either_sign_in_either_order(positive, negative, ota_b, expected):
    from hingecells.analysis.copy_free import weight_errors, worst_weight_error
    terms = {"OTA D loop gain": positive, "OTA D at w = -1": negative, "OTA C at w = -1": 0.001, "OTA B at w = 0": 0.0005,
             "OTA B at w = -1": ota_b}
    assert worst_weight_error(terms) == pytest.approx(expected)
    assert weight_errors(terms)["w = 0"] == 0.0005
