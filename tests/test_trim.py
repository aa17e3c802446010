import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from oloroso import trim
from oloroso.skew import RecordRefused, WeakSignal
from synthetic import coherent_frequency, tone_record

CASES = tomllib.loads((Path(__file__).parent / "cases" / "trim_cases.toml").read_text())


class Plant:
    """Channel B's skew moves linearly with its code, read through 24 MHz records."""

    def __init__(self, step_ps, start_skew_ps, samples, seed, noise_lsb=0.0):
        self.step = step_ps * 1e-12
        self.start_skew = start_skew_ps * 1e-12
        self.samples = samples
        self.seed = seed
        self.noise = noise_lsb
        self.frequency = coherent_frequency(24e6, samples)
        self.codes = []

    def skew(self, code_b):
        return self.start_skew + self.step * (code_b - trim.CODE_A)

    def __call__(self, code_b):
        assert trim.CODE_MIN <= code_b <= trim.CODE_MAX
        self.codes.append(code_b)
        return tone_record(self.frequency, self.samples, self.seed + len(self.codes),
                           skew_b=self.skew(code_b), noise_lsb=self.noise)


def _params(expect):
    params = []
    for case in CASES["trim"]:
        if case["expect"] != expect:
            continue
        marks = ()
        if "known_miss" in case:
            marks = pytest.mark.xfail(strict=True, reason=case["known_miss"])
        params.append(pytest.param(case, id=case["name"], marks=marks))
    return params


def _plant(case):
    return Plant(case["step_ps"], case["start_skew_ps"], case["samples"], case["seed"],
                 case.get("noise_lsb", 0.0))


# CLOSED LOOP

@pytest.mark.parametrize("case", _params("converged"))
def test_loop_converges(case):
    plant = _plant(case)
    result = trim.trim(plant)
    assert result.status == trim.CONVERGED
    assert result.moves <= 8
    assert abs(plant.skew(result.code_b)) <= 3e-12
    assert result.history[-1][0] == result.code_b
    assert abs(result.history[-1][1] - plant.skew(result.code_b)) < 0.5e-12
    assert result.gain == pytest.approx(case["step_ps"] * 1e-12, rel=0.1)


@pytest.mark.parametrize("case", _params("rail"))
def test_rail_is_reported(case):
    plant = _plant(case)
    with pytest.raises(trim.TrimFailure) as caught:
        trim.trim(plant)
    result = caught.value.result
    assert result.status == trim.RAIL
    assert result.code_b in (trim.CODE_MIN, trim.CODE_MAX)
    assert abs(plant.skew(result.code_b)) > 2e-12


# SCRIPTED SKEWS

def _scripted(skews):
    """A measure and an estimate that replay skews by code, in ps."""
    calls = []

    def measure(code_b):
        calls.append(code_b)
        return code_b

    def estimate(code_b):
        return SimpleNamespace(skew=skews(code_b) * 1e-12)

    return measure, estimate, calls


def test_probe_goes_down_near_the_top_rail():
    measure, estimate, calls = _scripted(lambda code: 3.0 * (code - 58))
    result = trim.trim(measure, start_code=60, estimate=estimate)
    assert calls[:2] == [60, 52]
    assert result.code_b == 58


def test_secant_gain_handles_a_falling_plant():
    measure, estimate, _ = _scripted(lambda code: -3.0 * (code - 20))
    result = trim.trim(measure, estimate=estimate)
    assert result.gain == pytest.approx(-3e-12)
    assert result.code_b == 20


def test_moves_are_damped_and_rounded():
    measure, estimate, _ = _scripted(lambda code: 2.0 * (code - 12))
    result = trim.trim(measure, estimate=estimate)
    codes = [code for code, _ in result.history]
    # 0.6 of 20 codes, then 0.6 of 8, then 0.6 of 3, then 0.6 of 1 rounds to 1
    assert codes == [32, 20, 15, 13, 12]


def test_no_gain_is_reported():
    measure, estimate, _ = _scripted(lambda code: 40.0 + 0.01 * code)
    with pytest.raises(trim.TrimFailure) as caught:
        trim.trim(measure, estimate=estimate)
    assert caught.value.result.status == trim.NO_GAIN


def test_two_sign_changes_are_reported():
    # the probe reads a gain 32 times too small, so every move overshoots
    measure, estimate, _ = _scripted(lambda code: 10.0 if code == 40 else 8.0 * (code - 31))
    with pytest.raises(trim.TrimFailure) as caught:
        trim.trim(measure, estimate=estimate)
    result = caught.value.result
    assert result.status == trim.OSCILLATION
    codes = [code for code, _ in result.history]
    assert codes == [32, 13, 63]


def test_refused_record_ends_the_loop():
    def measure(code_b):
        return code_b

    def estimate(code_b):
        if code_b != 32:
            raise WeakSignal("no signal")
        return SimpleNamespace(skew=20e-12)

    with pytest.raises(trim.TrimFailure) as caught:
        trim.trim(measure, estimate=estimate)
    assert caught.value.result.status == trim.REFUSED
    assert isinstance(caught.value.__cause__, RecordRefused)


def test_move_limit_is_reported():
    measure, estimate, _ = _scripted(lambda code: 2.0 * (code - 12))
    with pytest.raises(trim.TrimFailure) as caught:
        trim.trim(measure, estimate=estimate, max_moves=2)
    result = caught.value.result
    assert result.status == trim.NO_CONVERGENCE
    assert [code for code, _ in result.history] == [32, 20, 15]


def test_non_finite_skew_ends_the_loop():
    measure, estimate, _ = _scripted(lambda code: float("nan") if code == 40 else 20.0)
    with pytest.raises(trim.TrimFailure) as caught:
        trim.trim(measure, estimate=estimate)
    assert caught.value.result.status == trim.REFUSED


def test_failure_is_never_a_result():
    measure, estimate, _ = _scripted(lambda code: 200.0 + 1.0 * (code - 32))
    with pytest.raises(trim.TrimFailure) as caught:
        trim.trim(measure, estimate=estimate)
    assert caught.value.result.status != trim.CONVERGED
    assert "rail" in str(caught.value)
