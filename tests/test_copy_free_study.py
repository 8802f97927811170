"""The decks, checks and data file of studies/copy_free/run.py, without ngspice."""

from __future__ import annotations

import copy
import json
import math
import re

import numpy as np
import pytest


@pytest.fixture(scope="module")
def study(load_study):
    return load_study("copy_free")


# Codes and bits

def test_the_code_is_written_sign_first(study):
    assert study.code_bits("011111") == (0, [1, 1, 1, 1, 1])
    assert study.code_bits("100001") == (1, [1, 0, 0, 0, 0])
    assert study.code_weight("000001") == pytest.approx(1 / 31)
    assert study.code_weight("110000") == pytest.approx(-16 / 31)
    for code in ("01111", "0111112", 31):
        with pytest.raises(study.StudyError, match="is not six bits"):
            study.code_bits(code)


def test_m2_takes_each_bit_and_not_b5_at_a_positive_code(study):
    levels = study.bit_levels("010110", 1.8)
    assert [levels[f"g{bit}"] for bit in range(5)] == [0.0, 1.8, 1.8, 0.0, 1.8]
    assert [levels[f"n{bit}"] for bit in range(5)] == [0.0] * 5
    assert study.switch_values("010110") == {"return": 1e12, "park": 1.0}


def test_m2n_takes_each_bit_and_b5_at_a_negative_code(study):
    levels = study.bit_levels("110110", 1.8)
    assert [levels[f"g{bit}"] for bit in range(5)] == [0.0] * 5
    assert [levels[f"n{bit}"] for bit in range(5)] == [0.0, 1.8, 1.8, 0.0, 1.8]
    assert study.switch_values("110110") == {"return": 1.0, "park": 1e12}


def test_the_codes_cover_31_magnitudes_of_both_signs(study):
    assert len(study.all_codes()) == 64
    signed = study.signed_codes()
    assert len(signed) == 62
    assert sorted(abs(round(31 * study.code_weight(code))) for code in signed) == sorted(list(range(1, 32)) * 2)
    assert study.sign_codes(1)[0] == "100000" and study.sign_codes(1)[-1] == "111111"


def test_each_code_steps_the_gates_at_the_start_of_its_segment(study):
    text = study.ramp_bits(["000000", "000001"], 1.8)
    line = next(line for line in text.replace("\n+ ", " ").splitlines() if line.startswith("Vg0 "))
    numbers = [float(word) for word in re.findall(r"[-\d.e+]+", line.split("pwl(")[1])]
    start = study.segment_start(1)
    assert numbers == pytest.approx([0.0, 0.0, start, 0.0, start + study.EDGE, 1.8])


# Divider and resistors

@pytest.mark.parametrize("name", ["copy_free_60k", "copy_free_100k", "copy_free_150k", "copy_free_185k"])
def test_the_divider_holds_every_position_as_units_in_series(study, name):
    sizes = study.candidate(name)
    text = study.divider_text(sizes)
    units = [line for line in text.splitlines() if line.startswith("X")]
    assert len(units) == (31 + 2 * 31) * sizes.unit_series
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    first = [line.split() for line in units if line.startswith("Xm1_1_")]
    assert len(first) == sizes.unit_series
    assert first[0][1] == "d" and first[-1][3] == "s1"
    assert all(words[2] == "gon" and words[4] == "b" for words in first)
    assert {words[7] for words in first} == {f"l={sizes.unit.l:g}"}
    print(f"{name}: {len(units)} units of {sizes.unit_series} in series")


def test_the_linear_divider_has_one_resistor_a_unit(study):
    sizes = study.candidate("copy_free_100k")
    text = study.divider_text(sizes, linear=True, unit_resistance=1234.5)
    resistors = [line for line in text.splitlines() if line.startswith("R")]
    assert len(resistors) == 93 * sizes.unit_series
    assert all(line.endswith(" 1234.5") for line in resistors)


@pytest.mark.parametrize("name", ["copy_free_60k", "copy_free_100k", "copy_free_150k", "copy_free_185k"])
def test_the_sink_length_follows_the_sink_ratio(study, name):
    sizes = study.candidate(name)
    whole, sink = study.segments(sizes)
    assert sink / whole == pytest.approx(sizes.sink_ratio, rel=1e-12)
    assert sizes.sink_ratio == pytest.approx(sizes.vlo_ratio / (1 - sizes.vlo_ratio), rel=1e-12)
    assert study.sink_length(sizes) == pytest.approx(sizes.sink_ratio * sizes.resistor_length, rel=1e-12)
    text = study.resistor_text("Rs1", "s1", "sink1", sizes, "sink")
    lengths = [float(value) for value in re.findall(r"l=(\S+)", text)]
    assert len(lengths) == sink
    assert sum(lengths) == pytest.approx(study.sink_length(sizes), rel=1e-9)
    chain = [line.split() for line in text.splitlines()]
    assert chain[0][1] == "s1" and chain[-1][2] == "sink1" and all(words[3] == "0" for words in chain)


def test_a_sink_ratio_of_no_small_fraction_stops(study):
    from dataclasses import replace
    sizes = replace(study.candidate("copy_free_60k"), vlo_ratio=1 / math.pi)
    with pytest.raises(study.StudyError, match="no fraction of small whole numbers"):
        study.segments(sizes)


# Behavioural amplifiers

def test_the_behavioural_amplifier_has_the_budgets_gain_and_pole(study):
    text = study.amplifier("D", "s1", "s2", {"gain": 1337.5, "pole": 188.4}, [("drive", "vcm")], "test_d")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if not line.startswith("*")}
    # The input's transconductance into a 1 S load sets the DC gain of the state
    assert lines["GD_input"][1:5] == ["0", "state_d", "s1", "s2"]
    assert float(lines["GD_input"][5]) / float(lines["GD_load"][5]) == pytest.approx(1337.5)
    assert float(lines["GD_test"][5]) == pytest.approx(1337.5)
    capacitance = float(lines["CD_pole"][3])
    assert 1 / (2 * math.pi * capacitance * float(lines["GD_load"][5])) == pytest.approx(188.4, rel=1e-7)
    assert "v(vcm) + v(state_d)" in " ".join(lines["BD_drive"])


STAGE = {"gm1": 1.75e-5, "gh": 5.8e-9, "ch": 3.7e-12, "cc": 1e-11}


def test_ota_c_has_its_first_stage_and_cascode_compensation(study):
    text = study.compensated_amplifier("C", "s2n", "s1", STAGE, "s2n", [("gn", "rn"), ("gp", "rp")])
    lines = {line.split()[0]: line.split() for line in text.splitlines() if not line.startswith("*")}
    assert lines["GC_input"][1:5] == ["0", "state_c", "s2n", "s1"]
    assert float(lines["GC_input"][5]) / float(lines["GC_load"][5]) == pytest.approx(1.75e-5 / 5.8e-9)
    assert lines["CC_node"][1:3] == ["state_c", "0"] and float(lines["CC_node"][3]) == pytest.approx(3.7e-12)

    # Expect the capacitor's current from s2n to enter the stage's node, so that it closes negative feedback
    assert lines["CC_compensation"][1:3] == ["s2n", "buffer_c"] and float(lines["CC_compensation"][3]) == 1e-11
    assert lines["VC_buffer"][1:4] == ["buffer_c", "0", "0"]
    assert lines["FC_buffer"][1:5] == ["0", "state_c", "VC_buffer", "1"]
    assert "v(rn) + v(state_c)" in " ".join(lines["BC_gn"]) and "v(rp) + v(state_c)" in " ".join(lines["BC_gp"])


@pytest.mark.parametrize("change", [{"cc": 0.0}, {"gh": math.nan}, {"gm1": True}, {"ch": "3p"}, {"cc": None}])
def test_a_missing_or_bad_stage_value_stops(study, change):
    stage = {**STAGE, **change}
    if change.get("cc", 1) is None:
        del stage["cc"]
    with pytest.raises(study.StudyError, match="not a positive number"):
        study.compensated_amplifier("C", "s2n", "s1", stage, "s2n", [("gn", "rn")])


@pytest.mark.parametrize("table, message", [
    ({"B": {"gain": 100, "pole": 1e3}, "C": {"gain": 100, "pole": 1e3}}, "holds no entry D"),
    ({name: {"gain": 100, "pole": 1e3} for name in "BC"} | {"D": {"gain": -1, "pole": 1e3}}, "not a positive number"),
    ({name: {"gain": 100, "pole": math.nan} for name in "BCD"}, "not a positive number"),
    ([], "not a table"),
])
def test_missing_or_bad_amplifiers_stop(study, table, message):
    with pytest.raises(study.StudyError, match=message):
        study.checked_amplifiers(table, "tt")


# Tolerances

@pytest.mark.parametrize("bounds_name", ["NOISE_RANGE", "GAIN_RANGE", "CURRENT_RANGE", "EXCURSION_RANGE",
                                         "SLOPE_RANGE"])
def test_each_ratio_is_met_just_inside_and_missed_just_past(study, bounds_name):
    low, high = getattr(study, bounds_name)
    budget = 3.7e-6
    for value, met in ((low * (1 + 1e-6), True), (low * (1 - 1e-6), False),
                       (high * (1 - 1e-6), True), (high * (1 + 1e-6), False)):
        ratio, verdict = study.ratio_check(value * budget, budget, (low, high))
        assert verdict is met, f"{bounds_name} at ratio {ratio}"
    assert study.ratio_check(-budget, budget, (low, high))[1] is False
    assert study.ratio_check(budget, -budget, (low, high))[1] is False


def test_a_tolerance_catches_a_factor_of_two_and_a_swapped_sign(study):
    for bounds in (study.NOISE_RANGE, study.GAIN_RANGE, study.CURRENT_RANGE, study.EXCURSION_RANGE,
                   study.SLOPE_RANGE, study.THD_RANGE):
        assert bounds[0] > 0.5 and bounds[1] < 2
    # Noise is compared in rms, so a factor of 2 in power must fall outside too
    assert study.NOISE_RANGE[0] > 1 / math.sqrt(2) and study.NOISE_RANGE[1] < math.sqrt(2)


def test_a_missing_or_zero_budget_is_missed(study):
    assert study.ratio_check(1.0, 0.0, (0.5, 2))[1] is False
    assert study.ratio_check(1.0, math.nan, (0.5, 2))[1] is False
    assert study.ratio_check(math.inf, 1.0, (0.5, 2))[1] is False


def test_thd_is_met_just_inside_and_missed_just_past(study):
    low, high = study.THD_RANGE
    budget, floor = -82.0, -150.0
    for ratio, met in ((low * (1 + 1e-6), True), (low * (1 - 1e-6), False),
                       (high * (1 - 1e-6), True), (high * (1 + 1e-6), False)):
        simulated = budget + 20 * math.log10(ratio)
        assert study.thd_check(simulated, budget, floor)[1] is met


def test_thd_over_a_floor_too_close_is_missed(study):
    margin = study.FLOOR_MARGIN_DB
    simulated = -90.0
    assert study.thd_check(simulated, simulated, simulated - margin - 1e-6)[1] is True
    ratio, met, note = study.thd_check(simulated, simulated, simulated - margin + 1e-6)
    assert met is False and "floor" in note
    assert study.thd_check(simulated, math.nan, -150.0)[1] is False


# Worst picks

def test_the_worst_sample_is_the_highest_thd_in_either_order(study):
    assert study.worst_sample({1: -80.0, 2: -85.0}) == 1
    assert study.worst_sample({1: -85.0, 2: -80.0}) == 2
    assert study.worst_sample({7: -80.0, 3: -80.0}) == 3
    with pytest.raises(study.StudyError, match="no mismatch samples"):
        study.worst_sample({})


def test_the_worst_code_is_the_largest_magnitude_in_either_order(study):
    ones = {"011111": 1.0, "111111": -1.0}
    first = {"011111": 1.0 - 0.006, "111111": -1.0 + 0.012}
    second = {"011111": 1.0 + 0.012, "111111": -1.0 - 0.006}
    assert study.worst_code(first) == "111111"
    assert study.worst_code(second) == "011111"
    assert study.slope_error(first, "111111") == pytest.approx(0.012)
    # A zero code is never the worst of the 62
    assert study.worst_code({**ones, "000000": 0.5}) == "011111"


def test_the_worst_corner_is_the_largest_in_either_order(study):
    assert study.worst_corner({"tt": -82.0, "ss_hot": -75.0}) == "ss_hot"
    assert study.worst_corner({"tt": -75.0, "ss_hot": -82.0}) == "tt"
    assert study.worst_corner({"tt": -0.002, "ff_cold": 0.001}, magnitude=True) == "tt"
    assert study.worst_corner({"tt": 0.001, "ff_cold": -0.002}, magnitude=True) == "ff_cold"


def test_the_range_of_vd_takes_the_extremes_of_both_codes_in_either_order(study):
    assert study.vd_extremes({"011111": [0.25, 0.44], "111111": [0.26, 0.45]}) == (0.25, 0.45)
    assert study.vd_extremes({"011111": [0.26, 0.45], "111111": [0.25, 0.44]}) == (0.25, 0.45)


def test_samples_go_to_the_reference_candidate_when_all_would_take_too_long(study):
    quick = {name: 10.0 for name in study.NAMES}
    chosen, estimate, reason = study.sampled_candidates(quick)
    assert chosen == list(study.NAMES) and estimate == pytest.approx(len(study.NAMES) * 10.0 * 40 / study.WORKERS / 60)
    # Take each candidate's sine time just under and just over the limit
    edge = study.SAMPLE_MINUTES * 60 * study.WORKERS / (len(study.NAMES) * study.SAMPLES)
    chosen, estimate, reason = study.sampled_candidates({name: 0.99 * edge for name in study.NAMES})
    assert chosen == list(study.NAMES)
    slow = {name: 1.01 * edge for name in study.NAMES}
    chosen, estimate, reason = study.sampled_candidates(slow)
    assert chosen == [study.REFERENCE] and estimate > study.SAMPLE_MINUTES and study.REFERENCE in reason


# Noise output

RAW = """Title: * noise
Date: today
Plotname: Integrated Noise
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tinoise_total\tvoltage^2
\t1\tinoise_total.m.xdivider.xm1_1_1.msky130_fd_pr__nfet_01v8\tvoltage^2
\t2\tinoise_total.m.xdivider.xm1_1_1.msky130_fd_pr__nfet_01v8.id\tvoltage^2
\t3\tinoise_total_rthermal_r1\tvoltage^2
\t4\tinoise_total_rthermal_r1_thermal\tvoltage^2
\t5\tinoise_total_r.xr1_10.x0.rend1\tvoltage^2
Values:
 0\t3.0e-10
\t1.0e-10
\t1.0e-10
\t1.9e-10
\t1.9e-10
\t1.0e-11
"""


def test_the_noise_shares_leave_out_each_devices_generators(study):
    total, devices = study.device_shares(study.read_raw(RAW, "raw"), "raw")
    assert total == pytest.approx(3.0e-10)
    assert sorted(devices) == ["m.xdivider.xm1_1_1.msky130_fd_pr__nfet_01v8", "r.xr1_10.x0.rend1", "rthermal_r1"]
    groups = study.group_noise(devices)
    assert groups["R1"] == pytest.approx(2.0e-10)
    assert groups["M1 channel"] == pytest.approx(1.0e-10)
    assert sum(groups.values()) == pytest.approx(total)


def test_a_device_of_no_group_stops(study):
    with pytest.raises(study.StudyError, match="belongs to no group"):
        study.group_noise({"m.xstray.msky130_fd_pr__nfet_01v8": 1e-12})


def test_a_garbled_raw_file_stops(study):
    with pytest.raises(study.StudyError, match="not an ASCII raw file"):
        study.read_raw("Title: nothing\n", "raw")
    with pytest.raises(study.StudyError, match="not one point"):
        study.read_raw(RAW.replace("No. Points: 1", "No. Points: 2"), "raw")


def test_the_integral_of_a_flicker_and_white_density_matches_the_budgets(study):
    from hingecells.analysis.budget import integrated_number
    import numpy as np
    frequency = 10 ** np.linspace(1, 5, 81)
    parts = [{"white": 4e-16, "kf": 2e-13, "ef": 1.0}, {"white": 1e-16, "kf": 3.5e-14, "ef": 0.84}]
    numeric = study.integral(frequency, study.density(parts, frequency))
    exact = sum(integrated_number(part, 10.0, 1e5) for part in parts)
    assert numeric == pytest.approx(exact, rel=study.SPECTRUM_AGREEMENT)


# Comparison and data file

def point(study, **changes):
    figures = {"thd_db": -82.0, "thd_mismatch_db": -80.0, "slope_error": 0.007, "noise_uv": 73.0,
               "noise_terms": {"R1": 10.0, "R2": 10.0, "sink at s1": 12.7, "sink at s2": 12.7, "M1 channel": 23.4,
                               "M2 channel": 23.4, "OTA D": 58.0},
               "gain_d": 8.3, "vin_dc_current": 9.3e-6, "output_dc_current": 18.6e-6, "lowest_vd": 0.254,
               "highest_vd": 0.443, "peak": 9.0e-6, "ron1": 10500.0}
    figures.update(changes)
    amplifiers = {name: {"gain": 100.0, "pole": 500.0} for name in "BCD"}
    terms = {"OTA D loop gain": 0.006, "OTA D at w = -1": 0.002, "OTA C at w = -1": 0.0015, "OTA B at w = -1": 0.004,
             "OTA B at w = 0": 0.004}
    return study.Point(amplifiers, figures, terms,
                       {"divider ratio": 1e-4}, 0.342857, 60000.0, 36923.0, 1.8, [])


def simulated(study, given: dict) -> dict:
    """One corner's figures equal to the budget's."""
    slopes = {code: study.code_weight(code) for code in study.all_codes()}
    slopes["011111"] -= 0.006
    slopes["111111"] += 0.0115
    slopes["000000"] = slopes["100000"] = 0.004
    noise = dict(given["noise_terms"])
    ota_d = noise.pop("OTA D")
    groups = {group: 0.0 for group, _ in study.NOISE_GROUPS} | noise
    return {
        "amplifiers": {name: {"gain": 100.0, "pole": 500.0} for name in "BCD"},
        "operating": {"vin_dc_current": given["vin_dc_current"], "output_dc_current": given["output_dc_current"],
                      "ron1": given["ron1"], "vd": 0.3428, "vout_rest": 0.9, "peak_current": given["peak"],
                      "r1": 60000.0, "sink1": 36923.0, "sweep_slope": 0.994},
        "slopes": slopes,
        "codes_vd": {"011111": [given["lowest_vd"], given["highest_vd"]],
                     "111111": [given["lowest_vd"] + 0.001, given["highest_vd"] - 0.001]},
        "sine": {"thd_db": given["thd_db"], "gain": 1.0, "fundamental": 0.54, "harmonics": [1e-5] * 8,
                 "vd": [0.25, 0.44]},
        "floor": {"thd_db": -150.0},
        "noise": {"inoise_total_uv": math.sqrt(sum(value ** 2 for value in noise.values())), "groups_uv": groups,
                  "ota_d_uv": ota_d, "gain_d": given["gain_d"], "gain_d_imag": 0.0, "gain_d_high": given["gain_d"]},
    }


def figures_table(study, corner_values: dict, samples: dict | None = None) -> dict:
    entry = {"corners": {corner: copy.deepcopy(corner_values) for corner in study.CORNERS}}
    if samples:
        entry["samples"] = samples
    return {"elapsed_minutes": 1.0, "ngspice_minutes": 2.0, "runs": 3, "candidates": {"copy_free_60k": entry}}


def test_figures_equal_to_the_budget_meet_every_row(study):
    given = point(study)
    figures = figures_table(study, simulated(study, given.figures), {"1": -80.0, "2": -81.0})
    points = {"copy_free_60k": {corner: given for corner in study.CORNERS}}
    rows = study.comparison_rows(figures, points)
    assert len(rows) == 4 * 18 + 1
    missed = [(row.corner, row.figure, row.ratio) for row in rows if not row.met]
    assert not missed, missed
    print(f"{len(rows)} rows met")


def test_a_doubled_noise_share_and_a_swapped_gain_are_missed(study):
    given = point(study)
    values = simulated(study, given.figures)
    values["noise"]["groups_uv"]["M1 channel"] *= math.sqrt(2)
    values["noise"]["gain_d"] *= -1
    rows = study.comparison_rows(figures_table(study, values), {"copy_free_60k": {c: given for c in study.CORNERS}})
    missed = {row.figure for row in rows if not row.met}
    assert missed == {"noise, M1 channel", "gain from OTA D's input"}


@pytest.mark.parametrize("error", [-0.0115, 0.023, 0.0035, 0.0068])
def test_a_wrong_sign_or_size_at_w_minus_1_is_missed(study, error):
    given = point(study)
    values = simulated(study, given.figures)
    values["slopes"]["111111"] = -1.0 + error
    rows = study.comparison_rows(figures_table(study, values), {"copy_free_60k": {c: given for c in study.CORNERS}})
    missed = {row.figure for row in rows if not row.met}
    assert "slope error at w = -1" in missed
    assert missed <= {"slope error at w = -1", "slope error, worst of 62 codes"}


def test_the_worst_code_is_held_against_the_worse_sign(study):
    given = point(study)
    given.slope_terms["OTA D at w = -1"] = 0.009
    values = simulated(study, given.figures)
    values["slopes"]["011111"] = 1.0
    values["slopes"]["111111"] = -1.0 + 0.0185
    rows = study.comparison_rows(figures_table(study, values), {"copy_free_60k": {c: given for c in study.CORNERS}})
    worst = [row for row in rows if row.figure == "slope error, worst of 62 codes"]
    assert worst[0].budget == pytest.approx(0.009 + 0.0015 + 2 * 0.004) and "at 111111" in worst[0].note
    assert {row.figure for row in rows if not row.met} == {"slope error at w = 1"}


def test_the_slope_terms_at_the_behavioural_gains_keep_the_budgets_own(study):
    point = study.budget_points(["copy_free_60k"], ["tt"])["copy_free_60k"]["tt"]
    terms, own = point.slope_terms, point.slope_own
    print("behavioural:", {name: f"{value:.5f}" for name, value in terms.items()})
    print("own model:", {name: f"{value:.5f}" for name, value in own.items()})
    for name in ("OTA D loop gain", "OTA C at w = -1", "OTA B at w = -1"):
        assert terms[name] == pytest.approx(own[name], rel=1e-9)

    # Expect OTA D's own gain to rise at code 000000, where its output stage sees the sink alone
    assert own["OTA D at w = -1"] < terms["OTA D at w = -1"] < 1.25 * own["OTA D at w = -1"]
    assert terms["OTA D at w = -1"] < terms["OTA D loop gain"]


def test_a_range_of_vd_on_the_wrong_side_of_vlo_is_missed(study):
    given = point(study)
    values = simulated(study, given.figures)
    low = given.figures["lowest_vd"]
    values["codes_vd"]["011111"][0] = 2 * given.vlo - low
    values["codes_vd"]["111111"][0] = 2 * given.vlo - low
    rows = study.comparison_rows(figures_table(study, values), {"copy_free_60k": {c: given for c in study.CORNERS}})
    assert {row.figure for row in rows if not row.met} == {"lowest v(d)"}


def test_the_worst_sample_is_compared_with_the_budgets_mismatch_thd(study):
    given = point(study, thd_mismatch_db=-80.0)
    figures = figures_table(study, simulated(study, given.figures), {"1": -80.0, "2": -60.0})
    rows = study.comparison_rows(figures, {"copy_free_60k": {c: given for c in study.CORNERS}})
    row = rows[-1]
    assert row.figure.startswith("THD at w = 1, worst of 2") and "seed 2" in row.note and not row.met


def test_a_missing_empty_or_garbled_data_file_stops(study, tmp_path):
    path = tmp_path / "figures.json"
    with pytest.raises(study.StudyError, match="figures.json is missing; run"):
        study.load_figures(path)
    path.write_text("  \n")
    with pytest.raises(study.StudyError, match="figures.json is empty; run"):
        study.load_figures(path)
    path.write_text("{\"candidates\": ")
    with pytest.raises(study.StudyError, match="figures.json is garbled"):
        study.load_figures(path)
    path.write_text("[1, 2]")
    with pytest.raises(study.StudyError, match="holds no table"):
        study.load_figures(path)


def test_a_data_file_lacking_a_figure_stops(study, tmp_path):
    given = point(study)
    table = figures_table(study, simulated(study, given.figures))
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(table))
    assert study.load_figures(path)["runs"] == 3
    del table["candidates"]["copy_free_60k"]["corners"]["ss_hot"]["noise"]["gain_d"]
    path.write_text(json.dumps(table))
    with pytest.raises(study.StudyError, match="ss_hot.noise holds no gain_d"):
        study.load_figures(path)
    table["candidates"]["copy_free_60k"]["corners"]["ss_hot"]["noise"]["gain_d"] = "8.3"
    path.write_text(json.dumps(table))
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.load_figures(path)


def test_the_data_file_is_cut_to_six_digits(study):
    assert study.rounded({"a": [1.23456789, -0.0]}) == {"a": [1.23457, 0.0]}
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.rounded({"a": math.nan})


# Ramp decks that reach a rail

def ramp_record(study, corner, code: str, railed: bool) -> str:
    """A wrdata record of one code's ramp, with vout at w (vin - vcm) about vcm, railed at the end when asked."""
    low, high, _ = study.sweep_range(corner)
    step = study.RAMP_TIME / (study.RAMP_POINTS - 1)
    time = np.arange(0, study.segment_start(1) + step / 2, step)
    vin = np.interp(time, [0.0, study.RAMP_SETTLE, study.segment_start(1)], [low, low, high])
    vout = corner.vdd / 2 + study.code_weight(code) * (vin - corner.vdd / 2)
    if railed:
        vout[-5:] = 0.0
    return "\n".join(f"{t:.9e} {a:.9e} {t:.9e} {b:.9e} {t:.9e} 0.3" for t, a, b in zip(time, vin, vout))


def code_of(deck: str) -> str:
    return deck.split()[0]


def test_a_ramp_deck_at_a_rail_is_run_again_at_the_next_step(study, monkeypatch):
    corner = study.Corner("tt", "tt", 1.8, 27.0)
    decks = []

    def simulate(label, deck, corner_, cells, outputs=(), seed=1, mismatch=False):
        decks.append(deck)
        return {}, {"ramps.txt": ramp_record(study, corner, code_of(deck), railed=len(decks) == 3)}, 1.0

    monkeypatch.setattr(study, "simulate", simulate)
    monkeypatch.setattr(study, "codes_deck", lambda sizes, corner_, point, codes, substeps=1:
                        f"{codes[0]} over {substeps}")
    result = study.codes_job(study.candidate("copy_free_60k"), corner, None, 1, "codes.sp, test")
    print("first decks run:", decks[:4])
    assert decks[:4] == ["100000 over 1", "100001 over 1", "100010 over 1", "100010 over 5"]
    assert len(decks) == 33 and result["elapsed"] == 33.0
    assert result["substeps"] == {"100010": 5}
    assert result["slopes"]["111111"] == pytest.approx(-1.0, abs=1e-9)
    assert result["slopes"]["100010"] == pytest.approx(-2 / 31, abs=1e-9)


def test_a_ramp_deck_at_a_rail_at_every_step_stops(study, monkeypatch):
    corner = study.Corner("tt", "tt", 1.8, 27.0)
    monkeypatch.setattr(study, "simulate", lambda label, deck, *arguments, **keywords:
                        ({}, {"ramps.txt": ramp_record(study, corner, code_of(deck), railed=True)}, 1.0))
    monkeypatch.setattr(study, "codes_deck", lambda sizes, corner_, point, codes, substeps=1: f"{codes[0]} deck")
    with pytest.raises(study.StudyError, match="000000: v.vout. runs .* within 10 mV of a rail, at every time step"):
        study.codes_job(study.candidate("copy_free_60k"), corner, None, 0, "codes.sp, test")


def test_the_page_names_each_code_run_at_a_shorter_step(study):
    values = {"ramp_substeps": {"0": {}, "1": {"101101": 5, "100011": 3}}}
    assert study.retried_codes(values) == "100011 at grid / 3, 101101 at grid / 5"
    assert study.retried_codes({"ramp_substeps": {"0": {}, "1": {}}}) == "none"
    assert study.retried_codes({}) == "not recorded"


def test_a_single_codes_ramp_starts_at_vcm_and_reaches_the_low_end_before_it_settles(study):
    corner = study.Corner("tt", "tt", 1.8, 27.0)
    low, high, _ = study.sweep_range(corner)
    text = study.ramp_wave(corner, 1, from_vcm=True)
    values = [float(value) for value in re.findall(r"[-+0-9.e]+", text[len("pwl("):])]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, pytest.approx(0.9))
    assert points[1] == (pytest.approx(study.RAMP_SETTLE / 2), pytest.approx(low))
    assert points[2] == (pytest.approx(study.RAMP_SETTLE), pytest.approx(low))
    assert points[3] == (pytest.approx(study.segment_start(1)), pytest.approx(high))
    assert study.ramp_wave(corner, 1).startswith(f"pwl(0 {low:.10g}")


def test_the_page_names_the_command_of_the_candidates_it_holds(study):
    two = {"candidates": {"copy_free_100k": {}, "copy_free_60k": {}}}
    assert study.run_command(two) == (".venv/bin/python studies/copy_free/run.py --candidate copy_free_60k "
                                      "--candidate copy_free_100k")
    every = {"candidates": {name: {} for name in study.NAMES}}
    assert study.run_command(every) == ".venv/bin/python studies/copy_free/run.py"
