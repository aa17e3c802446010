import tomllib
from pathlib import Path

import numpy as np
import pytest

from oloroso import skew
from synthetic import SAMPLE_RATE, coherent_frequency, quantize, tone_record

CASES = tomllib.loads((Path(__file__).parent / "cases" / "skew_cases.toml").read_text())
TOLERANCE = 0.10


def _params(table):
    params = []
    for case in CASES[table]:
        marks = ()
        if "known_miss" in case:
            marks = pytest.mark.xfail(strict=True, reason=case["known_miss"])
        params.append(pytest.param(case, id=case["name"], marks=marks))
    return params


def _record(case):
    frequency = case["frequency_mhz"] * 1e6
    if case["coherent"]:
        frequency = coherent_frequency(frequency, case["samples"])
    return tone_record(frequency, case["samples"], case["seed"],
                       skew_b=case["skew_ps"] * 1e-12, phase=case.get("phase"),
                       noise_lsb=case.get("noise_lsb", 0.0))


# RECOVERY

@pytest.mark.parametrize("case", _params("recovery"))
def test_known_skew_is_recovered(case):
    estimate = skew.estimate_skew(_record(case))
    injected = case["skew_ps"] * 1e-12
    assert np.sign(estimate.skew) == np.sign(injected)
    assert abs(estimate.skew - injected) <= TOLERANCE * abs(injected)


@pytest.mark.parametrize("case", _params("marginal"))
def test_marginal_record_is_refused_or_recovered(case):
    injected = case["skew_ps"] * 1e-12
    try:
        estimate = skew.estimate_skew(_record(case))
    except skew.RecordRefused:
        return
    assert abs(estimate.skew - injected) <= TOLERANCE * abs(injected)


def test_marginal_records_are_refused_for_length():
    for case in CASES["marginal"]:
        with pytest.raises(skew.RecordTooShort):
            skew.estimate_skew(_record(case))


# SIGN

def test_late_channel_a_reads_negative():
    frequency = coherent_frequency(24e6, 16384)
    record = tone_record(frequency, 16384, seed=7, skew_a=20e-12)
    assert skew.estimate_skew(record).skew == pytest.approx(-20e-12, rel=TOLERANCE)


@pytest.mark.parametrize("injected", [30e-12, -30e-12])
def test_swapping_channels_flips_sign(injected):
    frequency = coherent_frequency(24e6, 16386)
    record = tone_record(frequency, 16386, seed=8, skew_b=injected)
    straight = skew.estimate_skew(record[:-2]).skew
    swapped = skew.estimate_skew(record[1:-1]).skew
    assert straight == pytest.approx(injected, rel=TOLERANCE)
    assert swapped == pytest.approx(-injected, rel=TOLERANCE)


# DIFFERENTIATOR AND CORRECTION

def test_differentiator_is_antisymmetric_with_25_taps():
    taps = skew.DIFFERENTIATOR_TAPS
    assert len(taps) == 25
    assert np.allclose(taps, -taps[::-1], rtol=0, atol=1e-15)
    assert taps[12] == 0.0


def test_differentiator_response():
    assert abs(skew.differentiator_response(np.pi)) < 1e-12
    low = np.linspace(0.01, 0.8 * np.pi, 200)
    assert np.max(np.abs(skew.differentiator_response(low) / low - 1)) < 0.01
    omega = 2 * np.pi * 24e6 / SAMPLE_RATE
    assert 0.45 < skew.differentiator_response(omega) / omega < 0.55


def test_correction_follows_the_tone():
    frequency = coherent_frequency(24e6, 16384)
    estimate = skew.estimate_skew(tone_record(frequency, 16384, seed=9, skew_b=50e-12))
    omega = 2 * np.pi * frequency / SAMPLE_RATE
    assert estimate.correction == pytest.approx(
        skew.differentiator_response(omega) / omega, abs=1e-3)
    # without the correction the same record reads about twice the skew
    assert estimate.skew / estimate.correction > 1.8 * 50e-12


@pytest.mark.parametrize("injected", [10e-12, -50e-12])
def test_two_tone_record_is_recovered(injected):
    samples = 65536
    high = coherent_frequency(24e6, samples)
    low = coherent_frequency(7e6, samples)
    index = np.arange(samples)
    times = index / SAMPLE_RATE + np.where(index % 2, injected, 0.0)
    volts = (0.4 * np.cos(2 * np.pi * high * times + 0.3)
             + 0.4 * np.cos(2 * np.pi * low * times + 1.1))
    estimate = skew.estimate_skew(quantize(volts))
    assert estimate.skew == pytest.approx(injected, rel=TOLERANCE)

    # equal powers, each weighted by its share of R'(Ts)
    omega = 2 * np.pi * np.array([high, low]) / SAMPLE_RATE
    share = np.sin(omega)
    expected = share @ skew.differentiator_response(omega) / (share @ omega)
    assert estimate.correction == pytest.approx(expected, abs=2e-3)


# LENGTH RULE

def test_length_rule():
    power = (0.8 * 10 ** (-1 / 20) / (1.6 / 1024)) ** 2 / 2
    assert skew.minimum_length(12.5e6, power) is None
    assert skew.minimum_length(25e6, power) is None
    assert skew.minimum_length(24e6, power) <= 16384
    assert skew.minimum_length(12.6e6, power) > 4096
    assert skew.minimum_length(24e6, power) > 1024
    assert skew.minimum_length(12.49e6, power) > skew.minimum_length(12.45e6, power)
    assert skew.minimum_length(24.9e6, power) > skew.minimum_length(24.5e6, power)
    assert skew.minimum_length(11e6, power / 100) > skew.minimum_length(11e6, power)


@pytest.mark.parametrize("frequency", [12.45e6, 12.6e6, 24.8e6])
@pytest.mark.parametrize("phase", [0.0, 0.8, 1.6, 2.4])
def test_noise_free_record_just_above_the_minimum_length(frequency, phase):
    # 1% above the rule, because the tone is found from the record itself
    amplitude = 0.8 * 10 ** (-1 / 20) / (1.6 / 1024)
    samples = int(1.01 * skew.minimum_length(frequency, amplitude ** 2 / 2)) // 2 * 2
    index = np.arange(samples)
    times = index / SAMPLE_RATE + np.where(index % 2, 10e-12, 0.0)
    codes = 511.5 + amplitude * np.cos(2 * np.pi * frequency * times + phase)
    estimate = skew.estimate_skew(codes)
    assert abs(estimate.skew - 10e-12) < 0.1e-12
    assert max(abs(part - 10e-12) for part in estimate.segment_skews) < 0.1e-12


# REFUSALS

def _refusal_record(case):
    if case["kind"] == "constant":
        return np.full(16384, 512)
    if case["kind"] == "noise":
        rng = np.random.default_rng(301)
        return quantize(case["noise_lsb"] * (1.6 / 1024) * rng.standard_normal(16384))
    record = tone_record(coherent_frequency(24e6, 16384), 16384, seed=302,
                         skew_b=10e-12).astype(float)
    if case["kind"] == "drop_last":
        return record[:-1]
    if case["kind"] == "keep_first":
        return record[:case["keep"]]
    if case["kind"] == "replace":
        record[1001] = float(case["value"])
        return record
    if case["kind"] == "text":
        codes = [int(code) for code in record]
        codes[1001] = str(codes[1001])
        return codes
    raise ValueError(case["kind"])


@pytest.mark.parametrize("case", _params("refusal"))
def test_record_is_refused(case):
    error = getattr(skew, case["error"])
    with pytest.raises(error) as caught:
        skew.estimate_skew(_refusal_record(case))
    assert isinstance(caught.value, skew.RecordRefused)
    assert str(caught.value)


def test_refusals_are_distinct_classes():
    names = ["NonFiniteRecord", "NonNumericRecord", "CodeOutOfRange", "TruncatedRecord",
             "WeakSignal", "NoDominantTone", "RecordTooShort", "SegmentSpread"]
    classes = [getattr(skew, name) for name in names]
    assert len(set(classes)) == len(classes)
    assert all(issubclass(kind, skew.RecordRefused) for kind in classes)


def test_segment_spread_is_refused():
    # channel B's skew steps from 0 to 10 ps halfway through the record
    samples = 16384
    frequency = coherent_frequency(24e6, samples)
    first = tone_record(frequency, samples, seed=303, phase=0.4)
    second = tone_record(frequency, samples, seed=303, phase=0.4, skew_b=10e-12)
    record = np.concatenate([first[:samples // 2], second[samples // 2:]])
    with pytest.raises(skew.SegmentSpread):
        skew.estimate_skew(record)


def test_clean_record_passes_its_segments():
    frequency = coherent_frequency(24e6, 16384)
    estimate = skew.estimate_skew(tone_record(frequency, 16384, seed=10, skew_b=10e-12))
    assert len(estimate.segment_skews) == skew.SEGMENTS
    assert estimate.spread <= skew.SPREAD_LIMIT
