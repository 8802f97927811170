"""The figures, benches and guards of studies/drive/run.py, without ngspice."""

from __future__ import annotations

import math

import numpy as np
import pytest


@pytest.fixture(scope="module")
def study(load_study):
    return load_study("drive")


@pytest.fixture(scope="module")
def setups(study):
    return {cell.key: study.prepare(cell) for cell in study.CELLS}


def sine_record(study, periods: int = 2) -> np.ndarray:
    """Times of a record as the sine deck writes it: whole periods after one of settling, closing sample kept."""
    step = 1 / (study.FREQUENCY * study.POINTS_PER_PERIOD)
    return 1 / study.FREQUENCY + step * np.arange(periods * study.POINTS_PER_PERIOD + 1)


# Figures

def test_a_known_harmonic_gives_its_amplitude_and_phase(study):
    moment = sine_record(study)
    angle = 2 * math.pi * study.FREQUENCY * moment
    source = 20e-6 * np.cos(angle)
    copy = source + 20e-6 * (1e-3 * np.cos(3 * angle + 0.5) + 2e-4 * np.cos(2 * angle - 1.0))
    drive = 0.2 * np.sin(angle) + 0.03 * np.sin(3 * angle) + 0.004
    figures = study.sine_figures(moment, source, copy, drive, "synthetic")
    assert figures["own"][:2] == pytest.approx([2e-4, 1e-3], rel=1e-6)
    assert figures["own_phase"][:2] == pytest.approx([math.degrees(-1.0), math.degrees(0.5)], abs=1e-6)
    assert max(figures["own"][2:]) < 1e-12
    assert figures["own_thd_db"] == pytest.approx(20 * math.log10(math.hypot(2e-4, 1e-3)), abs=1e-6)
    assert figures["drive_fundamental"] == pytest.approx(0.2, rel=1e-9)
    assert figures["drive"][1] == pytest.approx(0.03, rel=1e-9)
    print(f"own THD {figures['own_thd_db']:.3f} dB, phases {figures['own_phase'][:2]}")


def test_a_phase_does_not_move_with_time(study):
    moment = sine_record(study)
    shifted = []
    for delay in (0.0, 0.137e-3):
        angle = 2 * math.pi * study.FREQUENCY * (moment + delay)
        source = np.sin(angle)
        copy = source + 1e-3 * np.sin(2 * angle + 0.3)
        shifted.append(study.sine_figures(moment, source, copy, np.sin(angle), "synthetic")["own_phase"][0])
    assert shifted[0] == pytest.approx(shifted[1], abs=1e-6)


def test_a_record_of_no_whole_periods_stops(study):
    moment = sine_record(study)[:-300]
    signal = np.sin(2 * math.pi * study.FREQUENCY * moment)
    with pytest.raises(study.StudyError, match="synthetic: the record is not a whole number of periods"):
        study.sine_figures(moment, signal, signal * 1.001, signal, "synthetic")


def ramp_record(study, peak: float, positive: float, negative: float, sign: float = 1.0):
    moment = study.RAMP_SETTLE + study.RAMP_TIME * np.arange(study.RAMP_POINTS) / (study.RAMP_POINTS - 1)
    source = -peak + 2 * peak * np.arange(study.RAMP_POINTS) / (study.RAMP_POINTS - 1)
    copy = sign * np.where(source > 0, positive * source, negative * source) + 3e-9
    return moment, source, copy


def test_the_half_gains_are_the_slopes_of_each_half(study):
    moment, source, copy = ramp_record(study, 25e-6, 1.0012, 0.9991)
    positive, negative = study.half_gains(moment, source, copy, 25e-6, "synthetic")
    assert positive == pytest.approx(1.0012, abs=1e-9)
    assert negative == pytest.approx(0.9991, abs=1e-9)


def test_a_gain_far_from_one_stops(study):
    moment, source, copy = ramp_record(study, 25e-6, 1.0, 1.0, sign=-1.0)
    with pytest.raises(study.StudyError, match="far from \\+1"):
        study.half_gains(moment, source, copy, 25e-6, "synthetic")


def test_a_short_ramp_stops(study):
    moment, source, copy = ramp_record(study, 25e-6, 1.0, 1.0)
    with pytest.raises(study.StudyError, match="holds 800 points"):
        study.half_gains(moment[1:], source[1:], copy[1:], 25e-6, "synthetic")


# Benches and sizes

def test_the_cascoded_input_bench_has_the_replicas_of_mirror_ab(study, setups):
    study.check_bench_replicas(setups["cascoded_input"])


def test_the_strong_replicas_are_resized(study, setups):
    setup = setups["strong_input"]
    lines = study.replicas(setup.drawn["copy_n"], setup.drawn["copy_p"], 0.5e-6).splitlines()
    nfets = [line for line in lines if line.startswith("XRN")]
    pfets = [line for line in lines if line.startswith("XRP")]
    assert len(nfets) == 32 and all(line.endswith("nfet_01v8 w=10 l=4") for line in nfets)
    assert len(pfets) == 10 and all(line.endswith("pfet_01v8 w=10 l=10") for line in pfets)
    bias = study.cascode_bias(setup.drawn["cascode_n"], setup.drawn["cascode_p"])
    assert "XBC cn cn bn 0 sky130_fd_pr__nfet_01v8 w=10 l=4" in bias
    assert "XBCP cp cp bp vdd sky130_fd_pr__pfet_01v8 w=10 l=4" in bias


@pytest.mark.parametrize("key, reference, hold, signal, instance", [
    ("cascoded_input", "Vref ref 0 {vdd/2}", "Vout out 0 0.3", "Isig 0 x", "in gn gp out 0 cn cp vdd 0 mirror_class_ab"),
    ("cascoded_output", "Vref ref 0 0.3", "Vout out 0 {vdd/2}", "Isig x 0", "in gn gp out cn cp vdd 0 mirror_straight"),
    ("strong_input", "Vref ref 0 {vdd/2}", "Vout out 0 0.3", "Isig 0 x",
     "in gn gp out 0 cn cp vdd 0 mirror_class_ab_max"),
    ("strong_output", "Vref ref 0 0.3", "Vout out 0 {vdd/2}", "Isig x 0",
     "in gn gp out cn cp vdd 0 mirror_straight_max"),
])
def test_each_bench_holds_its_nodes_and_drives_its_direction(study, setups, key, reference, hold, signal, instance):
    text = study.bench_text(setups[key], "sin(0 20u 1k)")
    lines = text.splitlines()
    assert reference in lines and hold in lines
    assert f"{signal} sin(0 20u 1k)" in lines
    assert f"Xcell {instance}" in lines
    assert "Egn gn rn in ref 10000" in lines and "Egp gp rp in ref 10000" in lines
    assert ("Cloop x ref 5e-08" if key.startswith("strong") else "Cloop x ref 5e-09") in lines
    assert f".subckt {instance.split()[-1]} " in setups[key].text


def test_only_the_strong_cascodes_differ_from_the_sizing(setups):
    for key, setup in setups.items():
        fields = [difference.split(":")[0] for difference in setup.differences]
        assert fields == (["cascode_n", "cascode_p"] if key.startswith("strong") else [])
        print(f"{key}: {'; '.join(setup.differences) or 'as sized'}")


def test_an_unlisted_difference_stops(study, monkeypatch):
    monkeypatch.setattr(study, "DRAWN_DIFFERENCES", {})
    with pytest.raises(study.StudyError, match="differs from the strong sizing in cascode_n, cascode_p"):
        study.prepare(study.CELLS[2])


def test_a_listed_difference_that_is_gone_stops(study, monkeypatch):
    monkeypatch.setattr(study, "DRAWN_DIFFERENCES", {"cascoded": ("cascode_n",), "strong": ("cascode_n", "cascode_p")})
    with pytest.raises(study.StudyError, match="differs from the cascoded sizing in nothing"):
        study.prepare(study.CELLS[0])


# Recorded figures and the data file

def test_the_recorded_figures_are_read(study):
    recorded = study.recorded_figures()
    for name in ("characterisation", "mirror_study", "conveyor_input", "conveyor_output"):
        assert set(recorded[name]) >= {"tt", "ss_hot", "ff_cold"}
        print(f"{name}: {recorded[name]}")


def test_a_missing_table_stops(study, tmp_path):
    path = study.ROOT / "README.md"
    with pytest.raises(study.StudyError, match="holds no table with the columns corner, no such column"):
        study.markdown_rows(path, ("corner", "no such column"))


def test_rounding_keeps_six_digits_and_no_negative_zero(study):
    assert study.rounded({"b": 1.23456789e-5, "a": [-0.0, 2.0000004]}) == {"a": [0.0, 2.0], "b": 1.23457e-5}
    assert str(study.rounded(-0.0)) == "0.0"
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.rounded([math.nan])
