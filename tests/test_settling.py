import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("settling_bench", ROOT / "benches" / "settling.py")
settling = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settling)

WEIGHTS = settling.WEIGHTS
NOISE = 0.768
REDUNDANCY = np.array(settling.redundancy(WEIGHTS) + (0,), float)


# STIMULUS

def test_step_wave_rises_and_falls_in_order():
    points = settling.step_wave([5e-9, 1e-9], [3e-9], 1.2)
    times = [t for t, _ in points]
    assert times == sorted(times)
    assert points[-1][1] == 1.2
    assert [v for _, v in points] == [0, 0, 1.2, 1.2, 0, 0, 1.2]


def test_track_opens_on_each_sampling_edge():
    points = settling.track_wave(1, 1.8)
    times = [t for t, _ in points]
    assert times == sorted(times)
    origin, _ = settling.frame_decisions(1, 0)
    assert np.interp(origin - 1e-12, times, [v for _, v in points]) == 1.8
    assert np.interp(origin + 1e-9, times, [v for _, v in points]) == 0.0
    assert np.interp(origin + 13.5 * settling.PERIOD_S, times, [v for _, v in points]) == 1.8


def test_decisions_skip_edge_eight():
    origin, decisions = settling.frame_decisions(0, 0)
    edges = np.round((np.array(decisions) - origin) / settling.PERIOD_S).astype(int)
    assert edges.tolist() == [1, 2, 3, 4, 5, 6, 7, 9, 10, 11, 12]
    origin_b, _ = settling.frame_decisions(1, 0)
    assert origin_b - origin == pytest.approx(8 * settling.PERIOD_S)


def test_driver_sizes_come_from_the_channel():
    assert settling.driver_sizes(1).startswith("wn=")
    assert "wp=" in settling.driver_sizes(10)


# DAC ERROR

def dac_record(lsb_v, unsettled_lsb):
    """Top plates' difference that steps by each weight, down for a p step and up for an n step,
    and is unsettled_lsb short of it at the next decision."""
    table = settling.step_times()
    time = np.linspace(0, table[-1][2] + 1e-9, 200001)
    top = np.zeros_like(time)
    for (start, judged, _), weight, short, side in zip(table, WEIGHTS, unsettled_lsb, settling.step_sides()):
        tau = (judged - start) / np.log(weight / short)
        after = time >= start
        top[after] -= (1 if side == "p" else -1) * weight * lsb_v * (1 - np.exp(-(time[after] - start) / tau))
    return {"time": time, "top": top}


def test_steps_fall_on_the_higher_plate():
    assert settling.step_sides([2, 1, 1, 1]) == ["p", "n", "n", "p"]
    assert settling.step_sides([4, 2, 1, 1]) == ["p", "n", "n", "n"]
    assert settling.step_sides(WEIGHTS) == ["p", "n", "n", "n", "n", "p", "p", "n", "p", "p"]


def test_dac_errors_known_answer():
    unsettled = np.array([3.0, 2.0, 1.0, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05, 0.02])
    errors, lsb = settling.dac_errors(dac_record(1.5e-3, unsettled))
    assert lsb == pytest.approx(1.5e-3, rel=1e-3)
    assert errors == pytest.approx(unsettled, rel=0.02)


def test_dac_errors_refuse_steps_on_the_wrong_plates():
    record = dac_record(1.5e-3, np.full(10, 0.1))
    record["top"] = -record["top"]
    with pytest.raises(settling.BenchError):
        settling.dac_errors(record)


# REFERENCE ERROR

def reference_record(droop_v, decision):
    time = np.linspace(0, 160e-9, 160001)
    wave = {"time": time}
    for name, channel, _ in settling.PAIRS:
        wave[f"vref_{name}"] = np.full_like(time, 0.8)
    _, decisions = settling.frame_decisions(1, settling.FRAMES - 1)
    near = np.abs(time - decisions[decision - 1]) < 0.2e-9
    wave["vref_b"][near] -= droop_v
    return wave


def test_reference_error_known_answer():
    errors = settling.reference_errors(reference_record(0.4e-3, 3), 0.8)
    assert errors[2] == pytest.approx(0.4e-3 * 511 / 0.8, rel=1e-3)
    assert np.count_nonzero(errors) == 1


# BUDGET

def test_budget_known_answer():
    dac = np.zeros(10)
    dac[0] = 4.8           # decision 2, 0.2 of its 24 units
    dac[8] = 0.1           # decision 10
    reference = np.zeros(11)
    reference[6] = 0.2     # decision 7
    figures = settling.budget(dac, reference, NOISE)
    assert figures["dac_ratio"] == pytest.approx(4.8 / 24)
    assert figures["dac_late_lsb"] == pytest.approx(0.1)
    assert figures["ref_error_lsb"] == pytest.approx(0.2)
    assert figures["ref_late_lsb"] == 0
    # offset change 0.3 and coupling 0.1 of the 2 units of decision 7, noise and its reference error
    assert figures["budget_ratio"] == pytest.approx((0.2 + 0.3 * 2 + 0.1 * 2 + NOISE) / 2)


def test_budget_books_coupling_at_every_early_decision():
    # with no DAC or reference error, decision 7 is the worst: (0.4 * 2 + noise) / 2
    figures = settling.budget(np.zeros(10), np.zeros(11), NOISE)
    assert figures["budget_ratio"] == pytest.approx(0.4 + NOISE / 2)
    assert settling.budget(np.zeros(10), np.zeros(11), 0.0)["budget_ratio"] == pytest.approx(0.4)


def test_budget_adds_the_measured_errors_of_one_decision():
    # 20 LSB of reference error at decision 1 (40 units) counts for decision 1 alone
    dac, reference = np.zeros(10), np.zeros(11)
    reference[0] = 20.0
    figures = settling.budget(dac, reference, 0.0)
    assert figures["budget_ratio"] == pytest.approx(0.4 + 20.0 / 40)


@pytest.mark.parametrize("first,second", [(7, 10), (10, 7)])
def test_late_reference_error_picks_the_worst_in_both_orders(first, second):
    reference = np.zeros(11)
    reference[first] = 0.08
    reference[second] = 0.03
    reference[6] = 0.5     # decision 7 counts for the early rows only
    figures = settling.budget(np.zeros(10), reference, NOISE)
    assert figures["ref_late_lsb"] == pytest.approx(0.08)
    assert figures["ref_error_lsb"] == pytest.approx(0.5)


def test_budget_refuses_a_missing_figure():
    reference = np.zeros(11)
    reference[9] = np.nan
    with pytest.raises(settling.BenchError):
        settling.budget(np.zeros(10), reference, NOISE)


@pytest.mark.parametrize("first,second", [(0, 5), (5, 0)])
def test_budget_picks_the_worst_in_both_orders(first, second):
    dac = np.zeros(10)
    dac[first] = 0.3 * REDUNDANCY[first + 1]
    dac[second] = 0.1 * REDUNDANCY[second + 1]
    assert settling.budget(dac, np.zeros(11), NOISE)["dac_ratio"] == pytest.approx(0.3)


def test_budget_refuses_short_inputs():
    with pytest.raises(settling.BenchError):
        settling.budget(np.zeros(9), np.zeros(11), NOISE)


def test_a_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "settling_wave.txt"
    path.write_text("time top\n0 0.6\n1e-9 nan\n")
    with pytest.raises(settling.BenchError):
        settling.read_wave(path)


CORE = """
.subckt sampling_core vinp vinn topap topan topbp topbn vss
X1 topap ga vinp wa sg13_lv_nmos w=5u l=0.13u m=4
X2 topan gb vinn wb sg13_lv_nmos w=5u l=0.13u m=4
X3 topbp gc vinp wc sg13_lv_nmos w=5u l=0.13u m=4
X4 topbn gd vinn wd sg13_lv_nmos w=5u l=0.13u m=4
C1 topap vinp 4.4e-15
.ends
"""


def test_every_dac_carries_the_core_load_and_a_comparator():
    corner = {"vdd": 1.2, "vref": 0.8, "vcm": 0.6, "header": "h.spice", "netlist": "n.spice", "netlist_text": CORE}
    text = settling.deck(corner)
    instances = [line.split() for line in text.splitlines() if line[:1] == "x"]
    comparators = [fields for fields in instances if fields[-1] == "comparator_core"]
    assert sorted(fields[1] for fields in comparators) == ["atopp", "btopp", "ctopp", "dtopp", "stopp"]
    loads = {fields[1]: fields[-1] for fields in instances if fields[-1].startswith("top_")}
    assert loads["atopp"] == "top_topap" and loads["btopn"] == "top_topbn" and loads["stopn"] == "top_topan"
    assert len(loads) == 10
    assert ".subckt top_topbp top gate input" in text
    assert "cparasitic" not in text


def test_deck_without_the_extracted_core_fails():
    corner = {"vdd": 1.2, "vref": 0.8, "vcm": 0.6, "header": "h.spice", "netlist": "n.spice",
              "netlist_text": ".subckt capdac top b1 vss\n.ends\n"}
    with pytest.raises(settling.MissingNet):
        settling.deck(corner)
