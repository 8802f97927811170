"""THD of a coherent record, the wrdata reader and the THD command line."""

import contextlib
import io
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hingecells.measure import WrdataError, read_wrdata, thd
from hingecells.measure.thd import PERIOD_TOLERANCE, ThdError, harmonics, main, thd_db

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "wrdata_harmonics.txt"

FREQUENCY = 1000.0
PEAK = 30e-6

# The fixture's harmonics 2 and 3 at -60 and -70 dB add in power
FIXTURE_THD_DB = 10 * math.log10(1e-6 + 1e-7)


def record(components=(), periods=4, per_period=1000, start=0.0, offset=0.0, closed=False, stretch=1.0):
    """A 30 uA, 1 kHz sine with components {multiple of the fundamental: (dB, phase)}.

    closed adds ngspice's closing sample at the end of the last period, and
    stretch scales the time step, so that the record misses whole periods.
    """
    samples = periods * per_period + (1 if closed else 0)
    time = start + np.arange(samples) * stretch / (FREQUENCY * per_period)
    phase = 2 * np.pi * FREQUENCY * time
    signal = offset + PEAK * np.sin(phase + 0.3)
    for multiple, (level, shift) in dict(components).items():
        signal += PEAK * 10 ** (level / 20) * np.sin(multiple * phase + shift)
    return time, signal


def fitted_thd_db(time, signal, frequency):
    """THD from a least-squares fit of a mean and sines at harmonics 1 to 9, a method apart from the FFT."""
    phase = 2 * np.pi * frequency * (time - time[0])
    columns = [np.ones_like(time)]
    for harmonic in range(1, 10):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    return 20 * math.log10(math.hypot(*amplitudes[1:]) / amplitudes[0])


def write(path, text):
    path.write_text(text)
    return path


def command(*arguments, environment=None, folder=ROOT):
    """Run the command line as signoff would, in its own process."""
    variables = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    variables.update(environment or {})
    return subprocess.run([sys.executable, "-m", "hingecells.measure.thd", *map(str, arguments)],
                          cwd=folder, env=variables, capture_output=True, text=True)


def run_main(*arguments):
    """Run the command line in this process and return its status, output and errors."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = main([str(argument) for argument in arguments])
    return status, output.getvalue(), errors.getvalue()


def test_two_harmonics_add_in_power():
    print("harmonic 2 at -60 dB and harmonic 3 at -70 dB give their power sum, -59.586 dB")
    time, signal = record({2: (-60, 0.5), 3: (-70, 1.0)})
    value = thd_db(time, signal, FREQUENCY)
    print(f"  thd_db = {value:.4f}")
    assert value == pytest.approx(-59.59, abs=0.01)
    assert value == pytest.approx(FIXTURE_THD_DB, abs=1e-6)


def test_amplitude_ratio_takes_twenty_log():
    print("one harmonic at 1e-3 of the fundamental reads -60 dB, not -30 dB (10 log10) or -120 dB")
    time, signal = record({2: (-60, 1.2)})
    value = thd_db(time, signal, FREQUENCY)
    print(f"  thd_db = {value:.6f}")
    assert value == pytest.approx(-60.0, abs=1e-6)

    print("the fundamental's amplitude is its peak, 30 uA, and harmonic 2 is 30 nA")
    amplitudes = harmonics(time, signal, FREQUENCY)
    assert amplitudes[0] == pytest.approx(PEAK, rel=1e-9)
    assert amplitudes[1] == pytest.approx(PEAK * 1e-3, rel=1e-6)


def test_only_harmonics_two_to_nine_count():
    print("energy at 2.5 times the fundamental does not count")
    time, signal = record({2.5: (-20, 0.7)})
    value = thd_db(time, signal, FREQUENCY)
    print(f"  thd_db = {value:.1f}")
    assert value < -200

    print("energy at harmonic 9 counts")
    time, signal = record({9: (-50, 0.7)})
    value = thd_db(time, signal, FREQUENCY)
    print(f"  thd_db = {value:.6f}")
    assert value == pytest.approx(-50.0, abs=1e-6)

    print("energy at harmonic 10 does not count")
    time, signal = record({10: (-20, 0.7)})
    value = thd_db(time, signal, FREQUENCY)
    print(f"  thd_db = {value:.1f}")
    assert value < -200


def test_pure_sine_stays_under_the_floor():
    print("a pure sine, also on 100 uA and after 10 ms, reads under -200 dB")
    for start, offset in ((0.0, 0.0), (10e-3, 100e-6)):
        time, signal = record(start=start, offset=offset)
        value = thd_db(time, signal, FREQUENCY)
        print(f"  start {start * 1e3:g} ms, offset {offset * 1e6:g} uA: thd_db = {value:.1f}")
        assert value < -200


def test_offset_changes_nothing():
    print("100 uA of offset leaves the THD as it was")
    plain = thd_db(*record({2: (-60, 0.5), 3: (-70, 1.0)}), FREQUENCY)
    shifted = thd_db(*record({2: (-60, 0.5), 3: (-70, 1.0)}, offset=100e-6), FREQUENCY)
    print(f"  {plain:.9f} dB against {shifted:.9f} dB")
    assert shifted == pytest.approx(plain, abs=1e-6)


def test_closing_sample_is_dropped():
    print("a record with ngspice's closing sample reads as the same record without it")
    components = {2: (-60, 0.5), 3: (-70, 1.0)}
    open_value = thd_db(*record(components), FREQUENCY)
    closed_value = thd_db(*record(components, closed=True), FREQUENCY)
    print(f"  {open_value:.9f} dB open, {closed_value:.9f} dB closed")
    assert closed_value == pytest.approx(open_value, abs=1e-9)


def test_record_of_part_periods_fails():
    print("2.5 periods fail")
    time, signal = record(periods=5, per_period=500)
    time, signal = time[:1250], signal[:1250]
    with pytest.raises(ThdError, match="not a whole number of periods"):
        thd_db(time, signal, FREQUENCY)

    print("a record off whole periods by half the tolerance passes, by twice the tolerance fails")
    for closed in (False, True):
        thd_db(*record(stretch=1 + PERIOD_TOLERANCE / 2, closed=closed), FREQUENCY)
        with pytest.raises(ThdError, match="not a whole number of periods"):
            thd_db(*record(stretch=1 + 2 * PERIOD_TOLERANCE, closed=closed), FREQUENCY)

    print("a record shorter than one period fails")
    time, signal = record(periods=1, per_period=1000)
    with pytest.raises(ThdError, match="not a whole number of periods"):
        thd_db(time[:600], signal[:600], FREQUENCY)


def test_non_uniform_grid_fails():
    time, signal = record()
    step = time[1] - time[0]

    print("one time moved by 1e-3 of a step fails, by 1e-7 of a step passes")
    moved = time.copy()
    moved[1234] += 1e-3 * step
    with pytest.raises(ThdError, match="not uniform"):
        thd_db(moved, signal, FREQUENCY)
    moved = time.copy()
    moved[1234] += 1e-7 * step
    thd_db(moved, signal, FREQUENCY)

    print("a transient's own steps, half and one and a half of the mean, fail")
    steps = np.where(np.arange(time.size - 1) % 2, 0.5, 1.5) * step
    uneven = np.concatenate(([0.0], np.cumsum(steps)))
    with pytest.raises(ThdError, match="not uniform"):
        thd_db(uneven, signal, FREQUENCY)

    print("a time that repeats or falls fails")
    repeated = time.copy()
    repeated[100] = repeated[99]
    with pytest.raises(ThdError, match="does not rise at sample 100"):
        thd_db(repeated, signal, FREQUENCY)
    with pytest.raises(ThdError, match="does not rise"):
        thd_db(time[::-1], signal, FREQUENCY)


def test_too_few_samples_per_period_fail():
    print("18 and 10 samples per period fail, because harmonic 9 sits at or past the Nyquist frequency")
    for per_period in (18, 10):
        time, signal = record(periods=4, per_period=per_period)
        with pytest.raises(ThdError, match="samples per period"):
            thd_db(time, signal, FREQUENCY)

    print("19 samples per period pass and still see harmonic 9")
    time, signal = record({9: (-50, 0.7)}, periods=4, per_period=19)
    assert thd_db(time, signal, FREQUENCY) == pytest.approx(-50.0, abs=1e-6)


@pytest.mark.parametrize("case, time, signal, frequency, message", [
    ("empty", [], [], FREQUENCY, "empty record"),
    ("empty signal", [0.0, 1.0], [], FREQUENCY, "empty record"),
    ("unequal lengths", np.arange(4000) * 1e-6, np.zeros(3999), FREQUENCY, "4000 samples and the signal 3999"),
    ("one sample", [0.0], [1.0], FREQUENCY, "one sample"),
    ("NaN in the signal", np.arange(4000) * 1e-6, np.r_[np.zeros(10), np.nan, np.zeros(3989)], FREQUENCY,
     "signal holds NaN or infinity at sample 10"),
    ("infinity in the time", np.r_[np.arange(3999) * 1e-6, np.inf], np.zeros(4000), FREQUENCY,
     "time holds NaN or infinity at sample 3999"),
    ("two dimensions", np.zeros((2, 2)), np.zeros((2, 2)), FREQUENCY, "one-dimensional"),
    ("text", ["a", "b"], [1.0, 2.0], FREQUENCY, "not an array of numbers"),
    ("zero frequency", np.arange(4000) * 1e-6, np.zeros(4000), 0.0, "positive and finite"),
    ("negative frequency", np.arange(4000) * 1e-6, np.zeros(4000), -1000.0, "positive and finite"),
    ("NaN frequency", np.arange(4000) * 1e-6, np.zeros(4000), float("nan"), "positive and finite"),
])
def test_bad_input_fails(case, time, signal, frequency, message):
    print(f"{case} fails")
    with pytest.raises(ThdError, match=message):
        thd_db(time, signal, frequency)


def test_missing_fundamental_fails():
    time, _ = record()

    print("a constant signal has no fundamental")
    with pytest.raises(ThdError, match="constant"):
        thd_db(time, np.full(time.size, 5e-6), FREQUENCY)

    print("harmonic 2 alone has no fundamental")
    with pytest.raises(ThdError, match="fundamental at 1000 Hz is zero"):
        thd_db(time, PEAK * np.sin(2 * 2 * np.pi * FREQUENCY * time), FREQUENCY)

    print("a 2 kHz sine judged at 1 kHz names its strongest line")
    phase = 2 * np.pi * FREQUENCY * time
    signal = PEAK * (np.sin(2 * phase) + 1e-2 * np.sin(phase))
    with pytest.raises(ThdError, match="strongest line is at 2000 Hz"):
        thd_db(time, signal, FREQUENCY)


@pytest.mark.parametrize("gain, shift", [(0.4, 0.05), (0.06, 0.01)])
def test_fft_agrees_with_a_least_squares_fit(gain, shift):
    print(f"a compressed sine, tanh({gain} sin + {shift}), after 10 ms with its closing sample: "
          f"FFT against a fit of harmonics 1 to 9 within 0.01 dB")
    time, _ = record(start=10e-3, periods=3, per_period=1000, closed=True)
    signal = 20e-6 + PEAK * np.tanh(gain * np.sin(2 * np.pi * FREQUENCY * time) + shift) / gain
    value = thd_db(time, signal, FREQUENCY)
    fitted = fitted_thd_db(time[:-1], signal[:-1], FREQUENCY)
    print(f"  FFT {value:.6f} dB, fit {fitted:.6f} dB")
    assert value == pytest.approx(fitted, abs=0.01)


def test_reader_takes_pairs(tmp_path):
    print("the reader takes the first pair, or the one asked for")
    path = write(tmp_path / "two.txt", " 0.0 1.0 0.0 5.0\n\n 1e-6 2.0 1e-6 6.0\n 2e-6 -3.0e+00 2e-6 7.0\n\n")
    time, value = read_wrdata(path)
    assert time.tolist() == [0.0, 1e-6, 2e-6] and value.tolist() == [1.0, 2.0, -3.0]
    time, value = read_wrdata(path, 2)
    assert value.tolist() == [5.0, 6.0, 7.0]
    with pytest.raises(WrdataError, match="asked for vector 3, the file holds 2"):
        read_wrdata(path, 3)
    with pytest.raises(WrdataError, match="whole number from 1"):
        read_wrdata(path, 0)


def test_reader_refuses_bad_files(tmp_path):
    print("a missing, empty, blank, garbled, odd-column, ragged or binary file fails")
    with pytest.raises(WrdataError, match="no such wrdata file"):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(WrdataError, match="empty wrdata file"):
        read_wrdata(write(tmp_path / "empty.txt", ""))
    with pytest.raises(WrdataError, match="empty wrdata file"):
        read_wrdata(write(tmp_path / "blank.txt", "\n  \n"))
    with pytest.raises(WrdataError, match="line 2 is not numbers"):
        read_wrdata(write(tmp_path / "garbled.txt", "0 1\n1e-6 oops\n"))
    with pytest.raises(WrdataError, match="line 1 is not numbers"):
        read_wrdata(write(tmp_path / "header.txt", "time v(out)\n0 1\n"))
    with pytest.raises(WrdataError, match="3 columns, not time and value pairs"):
        read_wrdata(write(tmp_path / "single.txt", "0 1 2\n1e-6 1 2\n"))
    with pytest.raises(WrdataError, match="line 2 has 3 columns, the first line 2"):
        read_wrdata(write(tmp_path / "ragged.txt", "0 1\n1e-6 1 2\n"))
    binary = tmp_path / "binary.txt"
    binary.write_bytes(b"\x00\xff\xfe garbage")
    with pytest.raises(WrdataError, match="not a text file"):
        read_wrdata(binary)
    with pytest.raises(WrdataError, match="cannot be read"):
        read_wrdata(tmp_path)


def test_ngspice_fixture():
    print("the record that ngspice wrote, with nine-digit times and its closing sample, reads -59.586 dB")
    time, signal = read_wrdata(FIXTURE)
    value = thd_db(time, signal, FREQUENCY)
    print(f"  thd_db = {value:.4f}")
    assert value == pytest.approx(FIXTURE_THD_DB, abs=0.01)

    print("its second vector, a pure sine, stays under -150 dB")
    time, signal = read_wrdata(FIXTURE, 2)
    value = thd_db(time, signal, FREQUENCY)
    print(f"  thd_db = {value:.1f}")
    assert value < -150


def test_command_prints_one_figure():
    print("the command prints exactly one line, thd_db = -59.586, and exits 0")
    run = command(FIXTURE, "--frequency", 1000)
    print(f"  {run.stdout.strip()}")
    assert run.returncode == 0
    assert run.stdout.splitlines() == ["thd_db = -59.586"]
    assert run.stderr == ""


def test_command_names_and_columns():
    print("--name and --column pick the figure's name and the vector")
    status, output, errors = run_main(FIXTURE, "--frequency", 1000, "--column", 2, "--name", "thd_pure_db")
    print(f"  {output.strip()}")
    lines = output.splitlines()
    assert status == 0 and errors == ""
    assert len(lines) == 1 and lines[0].startswith("thd_pure_db = ")
    assert float(lines[0].split(" = ")[1]) < -150


def test_command_reads_inside_signoff_dir(tmp_path):
    print("with SIGNOFF_DIR set, a relative FILE is read inside it, also as $SIGNOFF_DIR/FILE from a relative folder")
    run_folder = tmp_path / "runs" / "tt"
    run_folder.mkdir(parents=True)
    (run_folder / "mirror_ab.txt").write_text(FIXTURE.read_text())
    for folder, argument in ((run_folder, "mirror_ab.txt"), (run_folder, run_folder / "mirror_ab.txt"),
                             (Path("runs/tt"), "runs/tt/mirror_ab.txt"), (Path("runs/tt"), "mirror_ab.txt")):
        run = command(argument, "--frequency", 1000, environment={"SIGNOFF_DIR": str(folder)}, folder=tmp_path)
        print(f"  SIGNOFF_DIR={folder} FILE={argument}: {run.stdout.strip() or run.stderr.strip()}")
        assert run.returncode == 0 and run.stdout.splitlines() == ["thd_db = -59.586"]

    print("the help says so")
    run = command("--help")
    assert run.returncode == 0 and "SIGNOFF_DIR" in run.stdout


def test_command_fails_without_a_figure(tmp_path, monkeypatch):
    print("a bad file or record exits 1 with a message and prints no figure")
    time, signal = record()
    part = write(tmp_path / "part.txt", "".join(f"{t:.9e} {s:.9e}\n" for t, s in zip(time[:1500], signal[:1500])))
    cases = {
        "missing": ((tmp_path / "absent.txt", "--frequency", 1000), "no such wrdata file"),
        "empty": ((write(tmp_path / "empty.txt", ""), "--frequency", 1000), "empty wrdata file"),
        "garbled": ((write(tmp_path / "garbled.txt", "0 1\nnot numbers\n"), "--frequency", 1000),
                    "line 2 is not numbers"),
        "odd columns": ((write(tmp_path / "odd.txt", "0 1 2\n"), "--frequency", 1000), "3 columns"),
        "part periods": ((part, "--frequency", 1000), "not a whole number of periods"),
        "absent column": ((FIXTURE, "--frequency", 1000, "--column", 3), "asked for vector 3"),
        "column zero": ((FIXTURE, "--frequency", 1000, "--column", 0), "whole number from 1"),
        "zero frequency": ((FIXTURE, "--frequency", 0), "positive and finite"),
        "wrong frequency": ((FIXTURE, "--frequency", 500), "fundamental at 500 Hz is zero"),
    }
    for case, (arguments, message) in cases.items():
        status, output, errors = run_main(*arguments)
        print(f"  {case}: exit {status}, {errors.strip()}")
        assert status == 1 and output == "" and message in errors

    print("harmonics that are exactly zero exit 1 rather than print minus infinity")
    monkeypatch.setattr(thd, "thd_db", lambda *arguments: -math.inf)
    status, output, errors = run_main(FIXTURE, "--frequency", 1000)
    assert status == 1 and output == "" and "exactly zero" in errors
    monkeypatch.undo()

    print("the same in its own process, and a bad or missing argument exits 2")
    run = command(tmp_path / "absent.txt", "--frequency", 1000)
    assert run.returncode == 1 and run.stdout == "" and "no such wrdata file" in run.stderr
    run = command(FIXTURE, "--frequency", 1000, "--name", "thd db")
    assert run.returncode == 2 and run.stdout == "" and "not a figure name" in run.stderr
    run = command(FIXTURE)
    assert run.returncode == 2 and run.stdout == "" and "--frequency" in run.stderr
