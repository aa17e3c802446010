import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from oloroso import sinefit

ROOT = Path(__file__).resolve().parent.parent
CASES = tomllib.loads((Path(__file__).parent / "cases" / "sinefit_files.toml").read_text())

RATE = 50e6
SAMPLES = 1024
CYCLES = 13  # coherent, so a square wave at fs/8 is orthogonal to the fit
FREQUENCY = CYCLES * RATE / SAMPLES


def _times(start=3.7e-6):
    return start + np.arange(SAMPLES) / RATE


def _sine(amplitude=400.0, phase=0.9, offset=511.5, times=None):
    times = _times() if times is None else times
    return amplitude * np.cos(2 * np.pi * FREQUENCY * times + phase) + offset


# FIT

@pytest.mark.parametrize("amplitude,phase,offset", [(400.0, 0.9, 511.5), (12.5, -2.8, 300.0)])
def test_known_sine_is_recovered(amplitude, phase, offset):
    result = sinefit.fit(_sine(amplitude, phase, offset), _times(), FREQUENCY)
    assert result.amplitude == pytest.approx(amplitude, rel=1e-6)
    assert result.phase == pytest.approx(phase, rel=1e-6)
    assert result.offset == pytest.approx(offset, rel=1e-6)
    assert result.residual_rms < 1e-6 * amplitude


def test_noncoherent_sine_is_recovered():
    frequency = 11.0137e6
    times = np.arange(3000) / RATE
    codes = 450.0 * np.cos(2 * np.pi * frequency * times - 1.3) + 520.0
    amplitude, phase, offset, residual = sinefit.fit(codes, times, frequency)
    assert (amplitude, phase, offset) == pytest.approx((450.0, -1.3, 520.0), rel=1e-6)
    assert residual < 1e-6


# the fit leaves n - 3 degrees of freedom
DOF = np.sqrt(SAMPLES / (SAMPLES - 3))


def test_square_wave_error_gives_its_rms():
    square = np.where(np.arange(SAMPLES) % 8 < 4, 1.0, -1.0)
    error, gain = sinefit.code_error(_sine() + square, _times(), FREQUENCY, 400.0)
    assert error == pytest.approx(DOF, rel=1e-9)
    assert gain == pytest.approx(1.0, rel=1e-9)


def test_unequal_square_wave_gives_its_rms():
    # +2 for a quarter of the samples and -2/3 for the rest has zero mean
    square = np.where(np.arange(SAMPLES) % 8 < 2, 2.0, -2.0 / 3.0)
    error, _ = sinefit.code_error(_sine() + square, _times(), FREQUENCY, 400.0)
    assert error == pytest.approx(DOF * np.sqrt((4.0 + 3 * 4.0 / 9.0) / 4), rel=1e-9)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_gain_catches_a_factor_of_two(scale):
    error, gain = sinefit.code_error(_sine(400.0 * scale), _times(), FREQUENCY, 400.0)
    assert gain == pytest.approx(scale, rel=1e-9)
    assert error < 1e-6


def test_rms_divides_by_n_minus_three():
    # four samples leave one degree of freedom, so the rms is the residual's root sum of squares
    times = np.array([0.0, 0.3, 0.55, 0.9])
    frequency = 0.4
    residual = np.array([1.0, -1.0, 1.0, -1.0])
    angle = 2 * np.pi * frequency * times
    design = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    residual = residual - design @ np.linalg.lstsq(design, residual, rcond=None)[0]
    result = sinefit.fit(3.0 * np.cos(angle) + 5.0 + residual, times, frequency)
    assert result.residual_rms == pytest.approx(np.sqrt(np.sum(residual ** 2)), rel=1e-9)


@pytest.mark.parametrize("span_vpp", [1.55, 1.6, 1.65])
def test_gain_against_a_known_span(span_vpp):
    # an ideal quantizer of a 1.55 Vpp span gives 1.6/1.55 times the codes of a 1.6 Vpp one
    applied_vpp = 1.4
    volts = 0.5 * applied_vpp * np.cos(2 * np.pi * FREQUENCY * _times() + 0.4)
    codes = np.clip(np.floor(volts / span_vpp * 1024 + 512), 0, 1023)
    error, gain = sinefit.code_error(codes, _times(), FREQUENCY, 0.5 * applied_vpp / (1.6 / 1024))
    assert gain == pytest.approx(1.6 / span_vpp, rel=2e-3)
    assert error == pytest.approx(np.sqrt(1 / 12), rel=0.1)


def test_sign_swap_is_caught():
    codes = _sine()
    inverted = 2 * 511.5 - codes
    straight = sinefit.fit(codes, _times(), FREQUENCY)
    swapped = sinefit.fit(inverted, _times(), FREQUENCY)
    difference = np.angle(np.exp(1j * (swapped.phase - straight.phase)))
    assert abs(abs(difference) - np.pi) < 1e-6


def test_time_swap_is_caught():
    times = _times()
    swapped = times.copy()
    swapped[0::2], swapped[1::2] = times[1::2], times[0::2]
    error, _ = sinefit.code_error(_sine(), swapped, FREQUENCY, 400.0)
    assert error > 10.0
    reversed_result = sinefit.fit(_sine(), times[::-1], FREQUENCY)
    assert abs(reversed_result.phase - 0.9) > 0.1


# REFUSALS

@pytest.mark.parametrize("codes,times,frequency", [
    ([1.0, 2.0, 3.0], [0.0, 1.0, 2.0], 0.1),
    ([1.0, np.nan, 3.0, 4.0], [0.0, 1.0, 2.0, 3.0], 0.1),
    ([1.0, 2.0, 3.0, 4.0], [0.0, np.inf, 2.0, 3.0], 0.1),
    ([1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 2.0], 0.1),
    ([1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 2.0, 3.0], 0.0),
    ([1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 2.0, 3.0], -0.1),
    ([1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 2.0, 3.0], np.nan),
    ([1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 2.0, 3.0], 1.0),
], ids=["three_samples", "nan_code", "infinite_time", "lengths_differ", "zero_frequency",
        "negative_frequency", "nan_frequency", "frequency_at_sample_rate"])
def test_fit_refuses(codes, times, frequency):
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(codes, times, frequency)


@pytest.mark.parametrize("ideal", [0.0, -400.0, np.nan])
def test_code_error_refuses_a_bad_ideal_amplitude(ideal):
    with pytest.raises(sinefit.SineFitError):
        sinefit.code_error(_sine(), _times(), FREQUENCY, ideal)


# COMMAND LINE

def _run(path, frequency=FREQUENCY, amplitude=400.0):
    return subprocess.run(
        [sys.executable, "-m", "oloroso.sinefit", str(path), "--freq", repr(frequency),
         "--amplitude", repr(amplitude)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_prints_both_figures(tmp_path):
    square = np.where(np.arange(SAMPLES) % 8 < 4, 1.0, -1.0)
    path = tmp_path / "record.txt"
    np.savetxt(path, np.column_stack([_times(), _sine(800.0) + square]), fmt="%.17g")
    run = _run(path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(figures) == {"code_error_lsb", "gain"}
    assert float(figures["code_error_lsb"]) == pytest.approx(DOF, rel=1e-5)
    assert float(figures["gain"]) == pytest.approx(2.0, rel=1e-5)


def test_command_fails_on_a_missing_file(tmp_path):
    run = _run(tmp_path / "absent.txt")
    assert run.returncode != 0
    assert "code_error_lsb" not in run.stdout
    assert run.stderr


@pytest.mark.parametrize("case", CASES["garbled"], ids=[case["name"] for case in CASES["garbled"]])
def test_command_fails_on_a_garbled_file(tmp_path, case):
    path = tmp_path / "record.txt"
    path.write_text(case["text"])
    run = _run(path, frequency=1e6)
    assert run.returncode != 0
    assert "code_error_lsb" not in run.stdout
    assert "gain" not in run.stdout
    assert run.stderr
