import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("adc_bench", ROOT / "benches" / "adc.py")
adc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(adc)

PERIOD = adc.PERIOD_S
VDD = 1.2


def ramp_wave(time, starts, low, high, width):
    """Signal at low that ramps to high over width at each start and back after half a period."""
    signal = np.full_like(time, low)
    for start in starts:
        rising = np.clip((time - start) / width, 0, 1)
        falling = np.clip((time - start - PERIOD / 2) / width, 0, 1)
        signal += (high - low) * (rising - falling)
    return signal


# CROSSINGS

def test_crossings_interpolate_both_directions():
    time = np.linspace(0, 10, 11)
    signal = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 4], dtype=float)
    assert adc.crossings(time, signal, 1.5, rising=True) == pytest.approx([1.5, 7.5])
    assert adc.crossings(time, signal, 1.5, rising=False) == pytest.approx([4.5])


# SAMPLING EDGES

def edge_record(delays, gate_start_v=1.8):
    time = np.arange(0, 12 * PERIOD, 1e-12)
    launches = [PERIOD * (1 + 2 * k) for k in range(len(delays))]
    clock = ramp_wave(time, [t - 25e-12 for t in np.arange(0, 12 * PERIOD, PERIOD)], 0, VDD, 50e-12)
    gate = np.zeros_like(time)
    for launch, delay in zip(launches, delays):
        # high while tracking, falls over 40 ps so that it crosses 0.45 V over the input at the delay
        fall = launch + delay - 40e-12 * (gate_start_v - 0.45) / gate_start_v
        rising = np.clip((time - (launch - 1.5e-9)) / 40e-12, 0, 1)
        falling = np.clip((time - fall) / 40e-12, 0, 1)
        gate += gate_start_v * (rising - falling) * (time < fall + 40e-12)
    wave = {"time": time, "clk_in": clock, "gate_a": gate, "vinp": np.zeros_like(time)}
    return wave, np.array(launches) + 0.3e-9


def test_edge_delays_and_their_spread():
    delays = [1.1e-9, 1.1002e-9, 1.0999e-9, 1.1001e-9]
    wave, launches = edge_record(delays)
    measured = adc.edge_delays(wave, "gate_a", VDD, launches)
    assert measured == pytest.approx(delays, abs=0.02e-12)
    assert adc.edge_spread_ps(measured) == pytest.approx(0.3, abs=0.03)


@pytest.mark.parametrize("delays", [[1.0e-9, 1.0005e-9], [1.0005e-9, 1.0e-9]])
def test_edge_spread_in_both_orders(delays):
    wave, launches = edge_record(delays)
    assert adc.edge_spread_ps(adc.edge_delays(wave, "gate_a", VDD, launches)) == pytest.approx(0.5, abs=0.03)


def test_phase_is_timed_at_half_supply():
    delays = [1.05e-9, 1.0502e-9]
    wave, launches = edge_record(delays, gate_start_v=VDD)
    wave["phase_a"] = wave["gate_a"]
    # a 40 ps fall from vdd passes vdd/2 5 ps before it passes 0.45 V over a 0 V input
    measured = adc.edge_delays(wave, "phase_a", VDD, launches, phase=True)
    assert measured - np.array(delays) == pytest.approx([-40e-12 * (0.6 - 0.45) / 1.2] * 2, abs=0.02e-12)


def test_edge_without_a_turn_off_fails():
    wave, launches = edge_record([1.1e-9, 1.1e-9])
    wave["gate_a"] = np.zeros_like(wave["time"])
    with pytest.raises(adc.BenchError):
        adc.edge_delays(wave, "gate_a", VDD, launches)


def test_spread_of_one_sample_fails():
    with pytest.raises(adc.BenchError):
        adc.edge_spread_ps(np.array([1e-9]))


# CODES

def code_record(codes):
    time = np.arange(0, (len(codes) + 2) * 8 * PERIOD, 10e-12)
    wave = {"time": time, "dvalid": np.zeros_like(time), "dchan": np.zeros_like(time)}
    for k in range(10):
        wave[f"dout{k}"] = np.zeros_like(time)
    for n, (channel, code) in enumerate(codes):
        inside = (time >= (n + 1) * 8 * PERIOD) & (time < (n + 1) * 8 * PERIOD + PERIOD)
        wave["dvalid"][inside] = VDD
        wave["dchan"][inside] = VDD * channel
        for k in range(10):
            wave[f"dout{k}"][inside] = VDD * ((code >> k) & 1)
    return wave


def test_codes_are_read_with_their_channel_and_bit_order():
    codes = [(0, 1), (1, 512), (0, 1023), (1, 0), (0, 341)]
    read = adc.read_codes(code_record(codes), VDD)
    assert [(channel, value) for _, channel, value in read] == codes
    assert read[1][0] == pytest.approx(2 * 8 * PERIOD, abs=20e-12)


def test_codes_are_fitted_on_the_launching_clock_edges():
    # dvalid rises a clock-to-output delay after the registering edge, moved a little by the step
    registering = adc.FIRST_EDGE_S + np.array([30, 38, 46]) * PERIOD
    rises = registering + np.array([0.287e-9, 0.291e-9, 0.283e-9])
    edges = adc.launch_edges(rises)
    assert edges == pytest.approx(registering - adc.LATENCY_EDGES * PERIOD, abs=1e-15)
    assert edges[1] - edges[0] == pytest.approx(8 * PERIOD, abs=1e-15)


def test_a_code_registered_too_late_after_its_edge_fails():
    with pytest.raises(adc.BenchError):
        adc.launch_edges([adc.FIRST_EDGE_S + 30 * PERIOD + 0.6 * PERIOD])


def test_a_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "adc_wave.txt"
    path.write_text("time dvalid\n0 0\n1e-9 1.2\n")
    with pytest.raises(adc.BenchError):
        adc.read_wave(path)


def test_a_missing_wave_file_fails(tmp_path):
    with pytest.raises(OSError):
        adc.read_wave(tmp_path / "absent.txt")


# POWER AND SOURCES

def test_power_of_a_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    wave = {"time": time, "i_vdd": np.full_like(time, -1e-3)}
    assert adc.average_power_mw(wave, 10e-9, 90e-9, 1.2, "i_vdd") == pytest.approx(1.2)
    wave["i_vdd"] = -wave["i_vdd"]
    assert adc.average_power_mw(wave, 10e-9, 90e-9, 1.2, "i_vdd") == pytest.approx(-1.2)


def test_logic_estimate_draws_its_budget():
    assert adc.logic_mean_a(1.2) * 1.2 == pytest.approx(2e-3)
    assert adc.logic_mean_a(1.08) * 1.08 == pytest.approx(2e-3)


def test_gain_is_judged_against_the_applied_amplitude():
    # -1 dBFS of a 0.97 span, so an ideal 1.6 Vpp converter reads exactly that many LSB
    amplitude_lsb = adc.applied_amplitude_v(0.8) / adc.lsb_v(0.8)
    assert amplitude_lsb == pytest.approx(512 * 0.97 * 10 ** (-1 / 20))


# STEP PACING

def pacing_level(line, time):
    """Value of the pacing B source at one time, its expression read as Python."""
    expression = line.split("v = ", 1)[1]
    condition, value = expression.rsplit(" : 0", 1)[0].split(" ? ")
    names = {"time": time, "floor": np.floor, "sin": np.sin}
    if eval(condition.replace("&&", "and"), {}, names):
        return eval(value, {}, names)
    return 0.0


def test_kept_samples_are_paced_from_channel_b_first_edge():
    edges = adc.kept_sampling_edges_s()
    assert len(edges) == adc.SAMPLES
    assert edges[0] == pytest.approx(134.5e-9, abs=1e-15)
    assert np.diff(edges) == pytest.approx([8 * PERIOD] * (adc.SAMPLES - 1), abs=1e-15)


def test_pacing_runs_only_inside_the_windows():
    edges = adc.kept_sampling_edges_s()
    source = adc.pacing_source(edges, 1.16e-9, hz=25e9)[0]
    quarter = 0.25 / 25e9
    # a quarter period into a window the sine is at its peak
    assert pacing_level(source, edges[3] + adc.PACING_START_S + quarter) == pytest.approx(1.0, abs=1e-6)
    assert pacing_level(source, edges[3] + 1.0e-9 + quarter) == pytest.approx(1.0, abs=1e-6)
    for time in (edges[3] + 1.2e-9, edges[3] - 0.1e-9, edges[0] - 1e-9, edges[-1] + 8 * PERIOD + 0.5e-9):
        assert pacing_level(source, time) == 0.0


def test_pacing_of_uneven_or_overlapping_windows_fails():
    edges = adc.kept_sampling_edges_s()
    with pytest.raises(adc.BenchError):
        adc.pacing_source(np.append(edges, edges[-1] + 9 * PERIOD), 1.16e-9)
    with pytest.raises(adc.BenchError):
        adc.pacing_source(edges, 8 * PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_paced_launches_pass_in_either_order(order):
    launches = adc.kept_sampling_edges_s()[::order]
    adc.check_paced(launches, np.full(len(launches), 1.1e-9), 1.16e-9)


def test_a_launch_off_the_paced_edges_fails():
    launches = adc.kept_sampling_edges_s().copy()
    launches[5] += PERIOD
    with pytest.raises(adc.BenchError):
        adc.check_paced(launches, np.full(len(launches), 1.1e-9), 1.16e-9)


def test_a_turn_off_after_its_window_fails():
    launches = adc.kept_sampling_edges_s()
    delays = np.full(len(launches), 1.1e-9)
    delays[-1] = 1.15e-9
    with pytest.raises(adc.BenchError):
        adc.check_paced(launches, delays, 1.16e-9)


def test_cp_mismatch_of_known_gains():
    # Cp/Ct of 5% and 4%: 1 point apart over a mean of 4.5
    assert adc.cp_mismatch_pct(1.05, 1.04) == pytest.approx(100 / 4.5)
    assert adc.cp_mismatch_pct(1.04, 1.05) == pytest.approx(100 / 4.5)
    assert adc.cp_mismatch_pct(1.03, 1.03) == 0


@pytest.mark.parametrize("gains", [(1.0, 1.03), (0.99, 1.02), (float("nan"), 1.03)])
def test_cp_mismatch_without_a_parasitic_fails(gains):
    with pytest.raises(adc.BenchError):
        adc.cp_mismatch_pct(*gains)
