import importlib.util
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
