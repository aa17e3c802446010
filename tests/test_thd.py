import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import thd  # noqa: E402

COUNT = thd.SAMPLES


def _tone(harmonics, amplitude=0.8, phase=0.3):
    """Samples of 25 MS/s x 23/24 with the given {harmonic: dBc}, as the bench takes them."""
    k = np.arange(COUNT)
    angle = -2 * math.pi * k / COUNT + phase
    record = amplitude * np.sin(angle)
    for harmonic, level in harmonics.items():
        record += amplitude * 10 ** (level / 20) * np.sin(harmonic * angle + 0.7 * harmonic)
    return record


# THD OF A RECORD
def test_single_harmonic():
    assert thd.thd_dbc(_tone({3: -60})) == pytest.approx(-60, abs=0.01)


def test_two_harmonics_add_in_power():
    expected = 10 * math.log10(10 ** -6 + 10 ** -7)
    assert thd.thd_dbc(_tone({2: -70, 3: -60})) == pytest.approx(expected, abs=0.01)


def test_tenth_harmonic_counts_and_eleventh_does_not():
    assert thd.thd_dbc(_tone({10: -65, 11: -120})) == pytest.approx(-65, abs=0.01)


def test_tone_in_the_wrong_bin_is_refused():
    angle = 2 * math.pi * 3 * np.arange(COUNT) / COUNT
    with pytest.raises(thd.BenchError):
        thd.thd_dbc(np.sin(angle) + 1e-4 * np.sin(2 * angle))


@pytest.mark.parametrize("record", [np.zeros(COUNT - 1), np.full(COUNT, np.nan)])
def test_short_or_unfinished_record_is_refused(record):
    with pytest.raises(thd.BenchError):
        thd.thd_dbc(record)


# WORSE OF THE TWO READS
@pytest.mark.parametrize("early_level, after_level", [(-60, -75), (-75, -60)])
def test_worse_read_is_the_figure(early_level, after_level):
    early, after = _tone({3: early_level}), _tone({3: after_level})
    result = thd.figures(early, np.full(COUNT, 3 * thd.LSB_V), after)
    assert result["thd_early_dbc"] == pytest.approx(early_level, abs=0.01)
    assert result["thd_late_dbc"] == pytest.approx(after_level, abs=0.01)
    assert result["thd_dbc"] == pytest.approx(-60, abs=0.01)
    assert result["residue_max_lsb"] == pytest.approx(3.0)


# CONVERSION SEQUENCE
def test_decisions_follow_monotonic_switching():
    # one unit is 0.8 V / 8 = 0.1 V: +0.3 V is above 0, then 0.4 V lower, then 0.2 V higher
    assert thd.decisions(0.3, [4, 2, 1], 0.8) == [1, 0, 1]
    assert thd.decisions(-0.3, [4, 2, 1], 0.8) == [0, 1, 0]


def test_driver_is_high_only_on_the_side_that_falls():
    waves = thd.driver_waves([0.0], [4, 2, 1], 1.2, 0.8)
    # a sine at t = 1 ns is positive, so the MSB moves the p side
    assert max(level for _, level in waves["p"][0]) == 1.2
    assert max(level for _, level in waves["n"][0]) == 0.0
    rise = next(t for t, level in waves["p"][0] if level == 1.2)
    assert rise == pytest.approx(thd.PERIOD + thd.LATCH_DELAY + thd.EDGE_S)


# NETLISTS
CAPDAC = """
.subckt capdac top b1 b2 vss
xu1_0 top b1 cap_cmim w=1.15u l=1.15u mm_ok=1
xu1_1 top b1 cap_cmim w=1.15u l=1.15u mm_ok=1
xu1_2 top b1 cap_cmim w=1.15u l=1.15u mm_ok=1
xu2_0 top b2 cap_cmim w=1.15u l=1.15u mm_ok=1
xud top vss cap_cmim w=1.15u l=1.15u mm_ok=1
.ends capdac
"""


def test_capdac_weights_are_counted_per_plate():
    assert thd.capdac_weights(CAPDAC) == [3, 1]


def test_missing_capdac_fails():
    with pytest.raises(thd.BenchError):
        thd.capdac_weights(".subckt other a b\n.ends other\n")


def test_driver_sizes_are_read_per_bit():
    text = ("xdrvp2 dp2 bp2 vref vss dac_driver wn=1u wp=2u $ 2 units\n"
            "xdrvn1 dn1 bn1 vref vss dac_driver wn=7u wp=8u\n"
            "xdrvp1 dp1 bp1 vref vss dac_driver wn=3u wp=4u\n")
    assert thd.driver_sizes(text, 2) == ["wn=3u wp=4u", "wn=1u wp=2u"]
    with pytest.raises(thd.BenchError):
        thd.driver_sizes(text, 3)


# READS
def _table(edges, held, gate_fall_after=1.0e-9):
    time = np.arange(0, edges[-1] + 40e-9, 10e-12)
    gate = np.full_like(time, 1.5)
    for edge in edges:
        gate[(time > edge + gate_fall_after) & (time < edge + 12 * thd.PERIOD)] = 0.0
    voltage = np.zeros_like(time)
    for edge, value in zip(edges, held):
        voltage[time > edge] = value
    return np.column_stack([time, 0.6 + voltage / 2, 0.6 - voltage / 2, gate])


def test_reads_take_each_frame_after_its_edge():
    edges = [40e-9, 80e-9]
    early, decision, after = thd.reads(_table(edges, [0.25, -0.5]), edges, 1.05)
    assert early == pytest.approx([0.25, -0.5], abs=1e-9)
    assert after == pytest.approx([0.25, -0.5], abs=1e-9)


def test_missing_sampling_edge_fails():
    edges = [40e-9, 80e-9]
    table = _table(edges, [0.25, -0.5])
    table[:, 3] = 1.5
    with pytest.raises(thd.BenchError):
        thd.reads(table, edges, 1.05)


def test_garbled_table_fails():
    with pytest.raises(thd.BenchError):
        thd.reads(np.zeros((500, 3)), [40e-9], 1.05)


def test_bench_without_its_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCHES / "thd.py")], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr


# HELD DRIFT
WEIGHTS = [236, 126, 68, 37, 20, 11, 6, 4, 2, 1]
UNIT = 1.5e-3
EDGE = 40e-9
OMEGA = 2 * math.pi * thd.SIGNAL_HZ


def _held(bits, coupling_v, phase=0.4, tau=0.1e-9, edge=EDGE):
    """Held differential of one frame: DAC steps that settle with tau, plus a coupled sine."""
    time = np.arange(edge, edge + 14 * thd.PERIOD, 5e-12)
    held = 0.05 + coupling_v * np.sin(OMEGA * time + phase)
    for start, bit, weight in zip(thd.step_instants(edge, len(WEIGHTS)), bits, WEIGHTS):
        start += 0.05e-9
        after = time > start
        held[after] -= (2 * bit - 1) * weight * UNIT * (1 - np.exp(-(time[after] - start) / tau))
    return time, held


def _expected(coupling_v, phase=0.4, edge=EDGE):
    instants = np.array(thd.decision_instants(edge))
    moved = coupling_v * (np.sin(OMEGA * instants[-1] + phase) - np.sin(OMEGA * instants + phase))
    return moved[:-1] / UNIT


BITS = [1, 0, 0, 1, 1, 0, 1, 0, 0, 1]


def test_drift_known_answer():
    time, held = _held(BITS, 3e-3)
    drift, unit = thd.frame_drift(time, held, EDGE + 1.65e-9, EDGE, BITS, WEIGHTS)
    assert unit == pytest.approx(UNIT, rel=1e-3)
    assert drift == pytest.approx(_expected(3e-3), abs=0.01)
    assert abs(drift[6]) > 1.0


def test_drift_follows_the_sign_of_the_coupling():
    time, held = _held(BITS, -3e-3)
    drift, _ = thd.frame_drift(time, held, EDGE + 1.65e-9, EDGE, BITS, WEIGHTS)
    assert drift == pytest.approx(_expected(-3e-3), abs=0.01)


def test_drift_without_coupling_is_zero():
    time, held = _held(BITS, 0.0)
    drift, _ = thd.frame_drift(time, held, EDGE + 1.65e-9, EDGE, BITS, WEIGHTS)
    assert np.max(np.abs(drift)) < 0.01


def test_drift_refuses_a_step_on_the_wrong_side():
    time, held = _held(BITS, 3e-3)
    swapped = [1 - bit for bit in BITS]
    with pytest.raises(thd.BenchError):
        thd.frame_drift(time, held, EDGE + 1.65e-9, EDGE, swapped, WEIGHTS)


def test_drift_refuses_a_record_that_stops_early():
    time, held = _held(BITS, 3e-3)
    keep = time < EDGE + 11.5 * thd.PERIOD
    with pytest.raises(thd.BenchError):
        thd.frame_drift(time[keep], held[keep], EDGE + 1.65e-9, EDGE, BITS, WEIGHTS)


def _drift_table(early_worst, late_worst):
    drifts = np.full((3, 10), 0.01)
    drifts[early_worst[0], early_worst[1]] = early_worst[2]
    drifts[late_worst[0], late_worst[1]] = late_worst[2]
    return drifts


def test_drift_figures_known_answer():
    # 1.2 units at decision 6 (3 units of redundancy) and -0.3 LSB at decision 9
    result = thd.drift_figures(_drift_table((1, 5, 1.2), (2, 8, -0.3)), [UNIT] * 3, WEIGHTS)
    assert result["held_early_ratio"] == pytest.approx(0.4)
    assert result["held_late_lsb"] == pytest.approx(0.3)
    assert result["held_drift_6"] == pytest.approx(1.2)
    assert result["held_unit_mv"] == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [((0, 0, 8.0), (1, 6, 0.5)), ((1, 6, 0.5), (0, 0, 8.0))])
def test_drift_figures_pick_the_worst_share_in_both_orders(first, second):
    drifts = np.full((3, 10), 0.01)
    for frame, index, value in (first, second):
        drifts[frame, index] = value
    # 8 units of 40 is 0.2, 0.5 units of 2 is 0.25
    assert thd.drift_figures(drifts, [UNIT] * 3, WEIGHTS)["held_early_ratio"] == pytest.approx(0.25)


@pytest.mark.parametrize("first, second", [(0.12, 0.4), (0.4, 0.12)])
def test_drift_figures_pick_the_worst_late_decision_in_both_orders(first, second):
    drifts = np.full((2, 10), 0.01)
    drifts[0, 7], drifts[1, 9] = first, second
    assert thd.drift_figures(drifts, [UNIT] * 2, WEIGHTS)["held_late_lsb"] == pytest.approx(0.4)


@pytest.mark.parametrize("drifts, units", [
    (np.full((3, 9), 0.1), [UNIT] * 3),
    (np.full((3, 10), np.nan), [UNIT] * 3),
    (np.full((3, 10), 0.1), [UNIT] * 2),
    (np.full((3, 10), 0.1), [UNIT, UNIT, 1.1 * UNIT]),
    (np.full((3, 10), 0.1), [UNIT, 0.0, UNIT]),
])
def test_garbled_drift_table_fails(drifts, units):
    with pytest.raises(thd.BenchError):
        thd.drift_figures(drifts, units, WEIGHTS)


def test_drift_record_is_one_db_below_full_scale():
    assert 2 * thd.DRIFT_RECORD["amplitude"] == pytest.approx(0.7130, abs=1e-4)
    assert thd.SIGNAL_HZ * thd.SAMPLES / 25e6 == pytest.approx(23)


def test_garbled_drift_record_fails():
    with pytest.raises(thd.BenchError):
        thd.drift_reads(np.zeros((500, 3)), [40e-9], 1.05, WEIGHTS, 0.8)


# ARGUMENTS
def test_arguments_default_to_the_core_and_both_records():
    assert thd.arguments([]) == {"core": "sampling_core", "records": ["thd", "drift"]}


def test_arguments_name_the_wells_view_and_one_record():
    assert thd.arguments(["--records", "thd"]) == {"core": "sampling_core", "records": ["thd"]}
    assert thd.arguments(["--core", "sampling_core_wells", "--records", "drift"]) == {
        "core": "sampling_core_wells", "records": ["drift"]}


@pytest.mark.parametrize("argv", [["--core"], ["--records", "thd,noise"], ["--records", ""], ["--speed", "2"]])
def test_garbled_arguments_fail(argv):
    with pytest.raises(thd.BenchError):
        thd.arguments(argv)


def test_deck_instantiates_the_named_core():
    c = {"vdd": 1.2, "vref": 0.8, "vcm": 0.6, "header": "h.spice", "netlist": "n.spice"}
    text = thd.deck(c, [4, 2, 1], ["wp=1 wn=1"] * 3, 1e-8, "xswap_g", core="sampling_core_wells")
    assert "vdd 0 sampling_core_wells\n" in text
