import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("comparator_bench", ROOT / "benches" / "comparator.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


# BISECTION

def decider(offsets):
    offsets = np.asarray(offsets, dtype=float)

    def decide(trials):
        return np.asarray(trials) > offsets
    return decide


def test_bisection_finds_known_offsets():
    offsets = [3.3, -7.1, 0.02, 25.0]
    found = bench.bisect(decider(offsets), 4, 11, 40.96)
    assert np.all(np.abs(found - offsets) <= 0.04)


def test_bisection_keeps_the_sign():
    found = bench.bisect(decider([5.0, -5.0]), 2, 11, 40.96)
    assert found[0] == pytest.approx(5.0, abs=0.04)
    assert found[1] == pytest.approx(-5.0, abs=0.04)


def test_bisection_refuses_an_offset_beyond_its_span():
    with pytest.raises(ValueError):
        bench.bisect(decider([50.0, 1.0]), 2, 11, 40.96)


def test_bisection_refuses_a_garbled_decision():
    with pytest.raises(ValueError):
        bench.bisect(lambda trials: [True], 3, 11, 40.96)
    with pytest.raises(ValueError):
        bench.bisect(lambda trials: trials, 2, 11, 40.96)
    with pytest.raises(ValueError):
        bench.bisect(decider([1.0]), 1, 0, 40.96)


# OFFSET CHANGES

def offsets_with(changes):
    offsets = np.full(11, 2.0)
    for decision, change in changes.items():
        offsets[decision - 1] += change
    return offsets


def test_offset_ratio_known_answer():
    # 0.3 of decision 3's 14 units is 4.2 LSB
    ratio, at, late, late_at = bench.offset_changes(offsets_with({3: 4.2 * 1.5625}))
    assert ratio == pytest.approx(0.3, rel=1e-9)
    assert at == 3
    assert late == 0


def test_offset_ratio_takes_the_magnitude():
    ratio, at, _, _ = bench.offset_changes(offsets_with({7: -0.6 * 2 * 1.5625}))
    assert ratio == pytest.approx(0.6)
    assert at == 7


def test_offset_ratio_picks_the_worst_in_either_order():
    first = bench.offset_changes(offsets_with({2: 0.5 * 24 * 1.5625, 5: 0.2 * 5 * 1.5625}))
    second = bench.offset_changes(offsets_with({2: 0.2 * 24 * 1.5625, 5: 0.5 * 5 * 1.5625}))
    assert first[:2] == (pytest.approx(0.5), 2)
    assert second[:2] == (pytest.approx(0.5), 5)


def test_late_change_in_lsb_either_order():
    first = bench.offset_changes(offsets_with({8: 0.3125, 10: -0.15625}))
    second = bench.offset_changes(offsets_with({8: 0.15625, 10: -0.3125}))
    assert first[2:] == (pytest.approx(0.2), 8)
    assert second[2:] == (pytest.approx(0.2), 10)


def test_late_change_is_against_decision_11():
    offsets = offsets_with({11: 0.78125})
    _, _, late, _ = bench.offset_changes(offsets)
    assert late == pytest.approx(0.5)


def test_offset_changes_refuse_missing_or_garbled_input():
    with pytest.raises(ValueError):
        bench.offset_changes(np.zeros(10))
    with pytest.raises(ValueError):
        bench.offset_changes([0.0] * 10 + [float("nan")])


def test_decision_common_modes():
    commons = bench.decision_common_modes()
    assert len(commons) == 11
    assert commons[0] == pytest.approx(0.6)
    assert commons[1] == pytest.approx(0.6 - 236 * 0.8 / 1024)
    assert commons[10] == pytest.approx(0.6 - 511 * 0.8 / 1024)


# RESOLVE TIME

def record(wanted_rise, other_rise=None, wanted_fall=None, vdd=1.2):
    time = np.linspace(0, 3e-9, 3001)
    clock = np.where((time > 1e-9) & (time < 2.25e-9), vdd, 0.0)
    wanted = np.where(time > wanted_rise, vdd, 0.0)
    if wanted_fall is not None:
        wanted = np.where(time > wanted_fall, 0.0, wanted)
    other = np.zeros_like(time) if other_rise is None else np.where(time > other_rise, vdd, 0.0)
    return np.column_stack([time, clock, wanted, other])


def test_resolve_time_known_answer():
    assert bench.resolve_time(record(1.4e-9), 1.2, 0.5e-9) == pytest.approx(0.4e-9, abs=2e-12)


def test_resolve_time_refuses_the_wrong_side():
    assert bench.resolve_time(record(1.4e-9, other_rise=1.5e-9), 1.2, 0.5e-9) is None


def test_resolve_time_refuses_a_late_decision():
    assert bench.resolve_time(record(2.4e-9), 1.2, 0.5e-9) is None


def test_resolve_time_refuses_a_bit_that_is_lost():
    assert bench.resolve_time(record(1.4e-9, wanted_fall=2.6e-9), 1.2, 0.5e-9) is None


def test_resolve_time_refuses_a_bit_set_before_the_edge():
    assert bench.resolve_time(record(0.8e-9), 1.2, 0.5e-9) is None


def test_resolve_time_refuses_a_cleared_side_that_creeps():
    creeping = record(1.4e-9)
    creeping[:, 3] = np.where(creeping[:, 0] > 0.6e-9, 0.3 * 1.2, 0.0)
    assert bench.resolve_time(creeping, 1.2, 0.5e-9) is None
    early = record(1.4e-9)
    early[:, 2] = np.where(early[:, 0] < 1.1e-9, 0.3 * 1.2, early[:, 2])
    assert bench.resolve_time(early, 1.2, 0.5e-9) is None


def test_resolve_time_accepts_a_small_coupling_step():
    coupled = record(1.4e-9)
    coupled[:, 3] = np.where(coupled[:, 0] > 1.4e-9, 0.1 * 1.2, 0.0)
    assert bench.resolve_time(coupled, 1.2, 0.5e-9) == pytest.approx(0.4e-9, abs=2e-12)


def test_resolve_time_refuses_a_garbled_record():
    with pytest.raises(ValueError):
        bench.resolve_time(record(1.4e-9)[:, :3], 1.2, 0.5e-9)
    with pytest.raises(ValueError):
        bench.resolve_time(np.zeros((0, 4)), 1.2, 0.5e-9)


def test_worst_in_either_order():
    assert bench.worst([0.5, 0.7], ["a", "b"]) == (0.7, "b")
    assert bench.worst([0.7, 0.5], ["a", "b"]) == (0.7, "a")


def test_worst_lets_a_failed_case_win():
    assert bench.worst([0.5, None, 0.9], ["a", "b", "c"]) == (None, "b")


def test_worst_refuses_missing_or_garbled_values():
    with pytest.raises(ValueError):
        bench.worst([], [])
    with pytest.raises(ValueError):
        bench.worst([0.5], ["a", "b"])
    with pytest.raises(ValueError):
        bench.worst([float("nan"), 0.5], ["a", "b"])


# NOISE

def test_integrated_noise_of_a_flat_density():
    frequency = np.logspace(3, 13, 20001)
    density = np.full_like(frequency, 10e-9)
    window = 0.2e-9
    expected = 10e-9 / np.sqrt(2 * window)
    assert bench.integrated_noise(frequency, density, window) == pytest.approx(expected, rel=0.01)


def test_integrated_noise_falls_with_a_longer_window():
    frequency = np.logspace(3, 13, 20001)
    density = np.full_like(frequency, 10e-9)
    short = bench.integrated_noise(frequency, density, 0.1e-9)
    long = bench.integrated_noise(frequency, density, 0.4e-9)
    assert short / long == pytest.approx(2.0, rel=0.02)


def test_integrated_noise_refuses_garbled_input():
    with pytest.raises(ValueError):
        bench.integrated_noise([1, 2, 3], [1, 2], 1e-9)
    with pytest.raises(ValueError):
        bench.integrated_noise([1, 2, 3], [1, 2, 3], 0)
    with pytest.raises(ValueError):
        bench.integrated_noise([3, 2, 1], [1, 2, 3], 1e-9)


def test_integration_time_rising_and_falling():
    time = np.linspace(0, 3e-9, 3001)
    clock = np.where(time > 1e-9, 1.2, 0.0)
    ramp = np.clip((time - 1.1e-9) * 2e9, 0, 1.2)
    rising = bench.integration_time(time, clock, ramp, ramp, 1.2, True)
    falling = bench.integration_time(time, clock, 1.2 - ramp, 1.2 - ramp, 1.2, False)
    expected = 0.1e-9 + bench.NOISE_SWING / 2e9
    assert rising == pytest.approx(expected, abs=2e-12)
    assert falling == pytest.approx(expected, abs=2e-12)


def test_integration_time_refuses_a_preamp_that_never_moves():
    time = np.linspace(0, 3e-9, 3001)
    clock = np.where(time > 1e-9, 1.2, 0.0)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError):
        bench.integration_time(time, clock, flat, flat, 1.2, True)


def test_probe_core_brings_out_the_preamp():
    text = ".subckt comparator_core inp inn clk en setp setn vdd vss\nxa a b c d m\n.ends comparator_core\n"
    probe = bench.probe_core(text)
    assert probe.startswith(".subckt comparator_probe dq1 dq2 di1 di2 inp inn")
    assert probe.rstrip().endswith(".ends comparator_probe")
    with pytest.raises(ValueError):
        bench.probe_core(".subckt other a b\n.ends other\n")


# DECISIONS OF THE OFFSET RUN

def decision_table(path, levels):
    time = np.linspace(0, 5e-9, 5001)
    positive = np.zeros_like(time)
    negative = np.zeros_like(time)
    for edge, (high, low) in zip((1e-9, 3.5e-9), levels):
        inside = (time > edge + 0.5e-9) & (time < edge + 1.25e-9)
        positive[inside] = high
        negative[inside] = low
    np.savetxt(path, np.column_stack([time, np.zeros_like(time), positive, negative]))


def test_read_decisions_both_signs(tmp_path):
    decision_table(tmp_path / "d.txt", [(1.2, 0.0), (0.0, 1.2)])
    calls = bench.read_decisions(tmp_path / "d.txt", [1e-9, 3.5e-9], 1.2)
    assert list(calls) == [True, False]


def test_read_decisions_refuses_an_unsettled_latch(tmp_path):
    decision_table(tmp_path / "d.txt", [(1.2, 0.0), (0.6, 0.6)])
    with pytest.raises(ValueError):
        bench.read_decisions(tmp_path / "d.txt", [1e-9, 3.5e-9], 1.2)


def test_read_decisions_refuses_a_garbled_file(tmp_path):
    (tmp_path / "d.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(ValueError):
        bench.read_decisions(tmp_path / "d.txt", [1e-9], 1.2)


# HOLD OVER A CONVERSION

SIGNS = (1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1)


def hold_table(path, signs, vdd=1.2, changes=()):
    """Bits as decided from 1 ns on; changes are (column, level, from time) overrides."""
    time = np.linspace(0, 40e-9, 401)
    columns = [time]
    for side in (1, -1):
        for sign in signs:
            columns.append(np.where(time > 1e-9, vdd if sign == side else 0.0, 0.0))
    table = np.column_stack(columns)
    for column, level, start in changes:
        table[time >= start, column] = level
    np.savetxt(path, table)


def test_hold_all_latches_as_decided(tmp_path):
    hold_table(tmp_path / "h.txt", SIGNS)
    errors, cleared = bench.hold_errors(tmp_path / "h.txt", SIGNS, 35e-9, 1.2, [2e-9] * 11)
    assert errors == 0
    assert cleared == pytest.approx(0.0)


def test_hold_counts_a_latch_with_both_sides_set(tmp_path):
    # decision 2 went to dn2; its dp2 (column 2) flips at 20 ns
    hold_table(tmp_path / "h.txt", SIGNS, changes=[(2, 1.2, 20e-9)])
    errors, cleared = bench.hold_errors(tmp_path / "h.txt", SIGNS, 35e-9, 1.2, [2e-9] * 11)
    assert errors == 1
    assert cleared == pytest.approx(1.0)


def test_hold_counts_a_lost_bit_on_either_side(tmp_path):
    # dp1 lost (column 1), then dn2 lost (column 13)
    for column in (1, 13):
        hold_table(tmp_path / "h.txt", SIGNS, changes=[(column, 0.0, 20e-9)])
        errors, _ = bench.hold_errors(tmp_path / "h.txt", SIGNS, 35e-9, 1.2, [2e-9] * 11)
        assert errors == 1


def test_hold_takes_the_highest_cleared_level_in_either_order(tmp_path):
    for first, second in ((0.12, 0.3), (0.3, 0.12)):
        # cleared sides of decision 1 (dn1, column 12) and decision 2 (dp2, column 2)
        hold_table(tmp_path / "h.txt", SIGNS, changes=[(12, first, 10e-9), (2, second, 10e-9)])
        errors, cleared = bench.hold_errors(tmp_path / "h.txt", SIGNS, 35e-9, 1.2, [2e-9] * 11)
        assert errors == 0
        assert cleared == pytest.approx(0.25)


def test_hold_ignores_a_cleared_side_before_its_decision(tmp_path):
    hold_table(tmp_path / "h.txt", SIGNS, changes=[(12, 0.6, 0.0), (12, 0.0, 5e-9)])
    _, cleared = bench.hold_errors(tmp_path / "h.txt", SIGNS, 35e-9, 1.2, [6e-9] * 11)
    assert cleared == pytest.approx(0.0)


def test_hold_refuses_garbled_input(tmp_path):
    hold_table(tmp_path / "h.txt", SIGNS)
    with pytest.raises(ValueError):
        bench.hold_errors(tmp_path / "h.txt", SIGNS, 50e-9, 1.2)
    with pytest.raises(ValueError):
        bench.hold_errors(tmp_path / "h.txt", SIGNS[:10], 35e-9, 1.2)
    with pytest.raises(ValueError):
        bench.hold_errors(tmp_path / "h.txt", (0,) * 11, 35e-9, 1.2)
    (tmp_path / "bad.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(ValueError):
        bench.hold_errors(tmp_path / "bad.txt", SIGNS, 35e-9, 1.2)
    with pytest.raises((ValueError, OSError)):
        bench.hold_errors(tmp_path / "missing.txt", SIGNS, 35e-9, 1.2)


# RESET NOISE

KT_85C = 1.380649e-23 * 358.15


def test_reset_noise_known_answer():
    # 15 fF on each dq node at 85 C leaves 0.81 mV of difference
    rms = bench.reset_noise(85, (15e-15, 15e-15), (15e-15, 15e-15), 1.0, 0.0)
    assert rms == pytest.approx(math.sqrt(2 * KT_85C / 15e-15), rel=1e-9)
    assert rms == pytest.approx(0.813e-3, rel=0.01)


def test_reset_noise_divides_by_the_gain_and_adds_di():
    alone = bench.reset_noise(85, (15e-15, 15e-15), (15e-15, 15e-15), 4.0, 0.0)
    assert alone == pytest.approx(0.813e-3 / 4, rel=0.01)
    # di at half the capacitance, carried over whole, triples the variance
    both = bench.reset_noise(85, (15e-15, 15e-15), (7.5e-15, 7.5e-15), 4.0, 1.0)
    assert both == pytest.approx(alone * math.sqrt(3), rel=1e-9)


def test_reset_noise_unequal_nodes_in_either_order():
    first = bench.reset_noise(27, (10e-15, 40e-15), (20e-15, 5e-15), 3.0, 0.5)
    second = bench.reset_noise(27, (40e-15, 10e-15), (5e-15, 20e-15), 3.0, 0.5)
    kt = 1.380649e-23 * 300.15
    expected = math.sqrt(kt / 10e-15 + kt / 40e-15 + 0.25 * (kt / 20e-15 + kt / 5e-15)) / 3.0
    assert first == pytest.approx(expected, rel=1e-9)
    assert second == pytest.approx(expected, rel=1e-9)


def test_reset_noise_refuses_garbled_input():
    with pytest.raises(ValueError):
        bench.reset_noise(27, (15e-15,), (15e-15, 15e-15), 4.0, 0.1)
    with pytest.raises(ValueError):
        bench.reset_noise(27, (15e-15, -1e-15), (15e-15, 15e-15), 4.0, 0.1)
    with pytest.raises(ValueError):
        bench.reset_noise(27, (15e-15, 15e-15), (15e-15, float("nan")), 4.0, 0.1)
    with pytest.raises(ValueError):
        bench.reset_noise(27, (15e-15, 15e-15), (15e-15, 15e-15), 0.0, 0.1)
    with pytest.raises(ValueError):
        bench.reset_noise(-300, (15e-15, 15e-15), (15e-15, 15e-15), 4.0, 0.1)


def test_total_noise_in_either_order():
    assert bench.total_noise({"pmos": (3.0, 4.0), "nmos": (1.0, 1.0)}) == (pytest.approx(5.0), "pmos")
    assert bench.total_noise({"pmos": (1.0, 1.0), "nmos": (4.0, 3.0)}) == (pytest.approx(5.0), "nmos")


def test_total_noise_refuses_garbled_input():
    with pytest.raises(ValueError):
        bench.total_noise({})
    with pytest.raises(ValueError):
        bench.total_noise({"pmos": (1.0,)})
    with pytest.raises(ValueError):
        bench.total_noise({"pmos": (1.0, float("nan"))})


def gain_record(dq_difference, di_difference=0.0, letgo=1.3e-9, vdd=1.2, di_at=None):
    """dq and di spread linearly apart from the edge at 1 ns; the latch falls from vdd at letgo."""
    time = np.linspace(0, 2e-9, 2001)
    clock = np.where(time > 1e-9, vdd, 0.0)
    ramp = np.clip((time - 1e-9) / (letgo - 1e-9), 0, None)
    dq_common = 0.5 * ramp
    dq1 = dq_common + dq_difference * ramp / 2
    dq2 = dq_common - dq_difference * ramp / 2
    spread = di_difference if di_at is None else np.where(time > di_at, di_difference, 0.0)
    di1 = vdd + spread / 2 + 0 * time
    di2 = vdd - spread / 2 + 0 * time
    latch = np.where(time < letgo, vdd, vdd - (time - letgo) * 4e9)
    return np.column_stack([time, clock, dq1, dq2, di1, di2, latch, latch])


def test_takeover_reads_the_differences_where_the_latch_lets_go():
    # the latch common mode reaches 0.8 vdd 60 ps after letgo
    moment, dq, di = bench.takeover(gain_record(4e-3, 2e-3), 1.2)
    assert moment == pytest.approx(1.36e-9, abs=2e-12)
    assert dq == pytest.approx(4e-3 * 0.36 / 0.3, rel=0.01)
    assert di == pytest.approx(2e-3, rel=1e-6)


def test_takeover_refuses_a_latch_that_holds_or_a_garbled_record():
    held = gain_record(4e-3)
    held[:, 6:] = 1.2
    with pytest.raises(ValueError):
        bench.takeover(held, 1.2)
    with pytest.raises(ValueError):
        bench.takeover(gain_record(4e-3)[:, :7], 1.2)


def test_takeover_gains_known_answer_and_sign():
    # +-1 mV at the input gives -+4.8 mV of dq at takeover: a gain of 4.8 by magnitude
    plus = gain_record(-4e-3)
    minus = gain_record(4e-3)
    injected_plus = gain_record(1e-3, 2e-3, di_at=1.05e-9)
    injected_minus = gain_record(-1e-3, -2e-3, di_at=1.05e-9)
    gain, transfer = bench.takeover_gains(plus, minus, injected_plus, injected_minus, 1e-3, 1.075e-9, 1.2)
    assert gain == pytest.approx(4.8, rel=0.01)
    assert transfer == pytest.approx(1.2e-3 / 2e-3, rel=0.01)
    swapped = bench.takeover_gains(minus, plus, injected_minus, injected_plus, 1e-3, 1.075e-9, 1.2)
    assert swapped == (pytest.approx(gain), pytest.approx(transfer))


def test_takeover_gains_refuse_a_missing_injection_or_step():
    plus, minus = gain_record(-4e-3), gain_record(4e-3)
    flat = gain_record(0.0)
    with pytest.raises(ValueError):
        bench.takeover_gains(plus, minus, flat, flat, 1e-3, 1.075e-9, 1.2)
    with pytest.raises(ValueError):
        bench.takeover_gains(plus, minus, plus, minus, 0.0, 1.075e-9, 1.2)
    with pytest.raises(ValueError):
        bench.takeover_gains(flat, flat, gain_record(1e-3, 2e-3), gain_record(-1e-3, -2e-3), 1e-3, 1.075e-9, 1.2)


def test_read_printed_values():
    log = "noise\ncap_dq1 = 3.07e-14\n cap_dq2 = 3.1e-14\ncap_di1 = 1.5e-14\n"
    values = bench.read_printed(log, ["cap_dq1", "cap_dq2", "cap_di1"])
    assert values["cap_dq2"] == pytest.approx(3.1e-14)
    with pytest.raises(ValueError):
        bench.read_printed(log, ["cap_dq1", "cap_di2"])


# INPUT CAPACITANCE

def charging_current(capacitance, start, step=0.01, ramp=0.1e-9, leak=0.0):
    """Current of an ideal source into a capacitor, in ngspice's sign, for a step ramped from start."""
    time = np.linspace(0, 13e-9, 13001)
    current = np.where((time > start) & (time < start + ramp), -capacitance * step / ramp, 0.0)
    return time, current - leak


def test_step_capacitance_known_answer_with_leakage():
    time, current = charging_current(30e-15, 2.5e-9, leak=2e-9)
    assert bench.step_capacitance(time, current, 2.5e-9, 0.01, 0.3e-9) == pytest.approx(30e-15, rel=0.01)


def test_step_capacitance_refuses_an_unsettled_input():
    time, current = charging_current(30e-15, 2.5e-9)
    _, decision = charging_current(30e-15, 2.3e-9, step=0.5)
    with pytest.raises(ValueError):
        bench.step_capacitance(time, current + decision, 2.5e-9, 0.01, 0.3e-9)


def test_step_capacitance_refuses_garbled_input():
    time, current = charging_current(30e-15, 2.5e-9)
    with pytest.raises(ValueError):
        bench.step_capacitance(time, current[:-1], 2.5e-9, 0.01, 0.3e-9)
    with pytest.raises(ValueError):
        bench.step_capacitance(time, current, 12.9e-9, 0.01, 0.3e-9)
    with pytest.raises(ValueError):
        bench.step_capacitance(time, current, 2.5e-9, 0.0, 0.3e-9)


def test_input_capacitance_takes_the_larger_side_in_either_order(tmp_path):
    for first, second in ((20e-15, 50e-15), (50e-15, 20e-15)):
        time, high_p = charging_current(first, 6.0e-9)
        _, high_n = charging_current(second, 6.7e-9)
        _, low_p = charging_current(second / 2, 11.0e-9)
        _, low_n = charging_current(first / 2, 11.7e-9)
        np.savetxt(tmp_path / "c.txt", np.column_stack([time, high_p + low_p, high_n + low_n]))
        result = bench.input_capacitance(tmp_path / "c.txt")
        assert result["high"] == pytest.approx(50e-15, rel=0.01)
        assert result["low"] == pytest.approx(25e-15, rel=0.01)


def test_input_capacitance_refuses_a_garbled_file(tmp_path):
    (tmp_path / "c.txt").write_text("0 1\n1 2\n")
    with pytest.raises(ValueError):
        bench.input_capacitance(tmp_path / "c.txt")
