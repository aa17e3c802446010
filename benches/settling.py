#!/usr/bin/env python3
"""DAC settling and reference error of the SAR channels against each decision's redundancy."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from gen_capdac import WEIGHTS, redundancy  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))

from core_nets import MissingNet  # noqa: E402
from top_plate import top_plate_load  # noqa: E402

# TIMING
PERIOD_S = 2.5e-9
EDGE_S = 50e-12
# Bit loop at slow_cold: comparator 1.0 ns and bit latch 0.1 ns from the rising edge to the driver's
# input. Every corner takes it, so faster corners are judged with the same margin. The reference's
# ring is also tried with the fastest loop, because its phase at the next decision moves with it.
LOOP_S = 1.1e-9
FAST_LOOP_S = 0.4e-9
LATCH_R = 300.0            # about the bit latch's output inverter
CLEAR_EDGES = 13.5         # bit latches cleared on the falling edge after edge 13
CLEAR_DELAY_S = 0.43e-9    # slowest Liberty clock-to-output of the logic
TRACK_EDGES = 13           # the switch closes on edge 13 and opens on edge 16, the next frame's 0
DECISION_EDGES = (1, 2, 3, 4, 5, 6, 7, 9, 10, 11, 12)
FRAME_EDGES = 16
CHANNEL_B_EDGES = 8

# DAC STEPS ALONE
# The steps-alone DAC tracks vcm until its first step. Each step then falls on the higher plate, as
# monotonic switching of a zero input does, so both plates end near 0.2 V and the switch stays off.
STEP_GAP_S = 10e-9         # each step settles fully before the next one
STEPS_START_S = 3e-9
STEPS_TRACK_S = 2e-9

# REFERENCE
REFERENCE_R = 5.0
REFERENCE_L = 1e-9
FRAMES = 3
FRAMES_START_S = 3e-9

# BUDGET
# The comparator's offset change is booked at 0.3 of each decision's redundancy and the held input's
# coupling at 0.1, each judged by its own rows (comparator and thd benches). Noise is booked at
# 4 sigma of its 300 uV rms budget.
OFFSET_SHARE = 0.3
COUPLING_SHARE = 0.1
EARLY_DECISIONS = 7
NOISE_BOOKED_V = 4 * 300e-6
LSB_V = 1.6 / 1024

SIDES = ("p", "n")

# TOP PLATES
# Each DAC carries its channel's switch and top-plate wiring from the extracted core, and the
# comparator's inputs with clk low, as they stand when it fires.
TOP_PORTS = (("topap", "topan"), ("topbp", "topbn"))

# reference pins: name, channel (0 is A) and the loop time of its steps
PAIRS = (("a", 0, LOOP_S), ("b", 1, LOOP_S), ("c", 0, FAST_LOOP_S), ("d", 1, FAST_LOOP_S))


class BenchError(RuntimeError):
    """A run or a record that the bench cannot judge."""


def edge_time(edge):
    return edge * PERIOD_S


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def step_wave(times_high, times_low, vdd):
    """Points of a driver input that rises at each time of times_high and falls at each of times_low."""
    events = sorted([(t, vdd) for t in times_high] + [(t, 0.0) for t in times_low])
    points = [(0.0, 0.0)]
    level = 0.0
    for t, target in events:
        if target == level:
            continue
        points += [(t, level), (t + EDGE_S, target)]
        level = target
    return points


def dac_instance(name, vref_node, top_ic, vref, lines, channel=0, track="0"):
    lines.append(f"* {name.upper()}")
    for side, port in zip(SIDES, TOP_PORTS[channel]):
        lines.append(f"x{name}load{side} {name}top{side} {track} vcm_src top_{port}")
        bottoms = " ".join(f"{name}b{side}{k}" for k in range(1, len(WEIGHTS) + 1))
        lines.append(f"x{name}dac{side} {name}top{side} {bottoms} 0 capdac")
        for k in range(1, len(WEIGHTS) + 1):
            lines.append(f"x{name}drv{side}{k} {name}d{side}{k} {name}b{side}{k} {vref_node} 0 dac_driver "
                         + driver_sizes(k))
    lines.append(f"x{name}cmp {name}topp {name}topn 0 vdd {name}setp {name}setn vdd 0 comparator_core")
    # start as after tracking, so the first steps see no power-up
    lines.append(f".ic v({name}topp)={top_ic} v({name}topn)={top_ic}")
    for side in SIDES:
        lines.append(".ic " + " ".join(f"v({name}b{side}{k})={vref}" for k in range(1, len(WEIGHTS) + 1)))


def driver_sizes(bit):
    """Driver widths of a bit as the channel netlist gives them."""
    for line in (ROOT / "circuit" / "channel.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == f"xdrvp{bit}":
            return " ".join(f for f in fields if f.startswith(("wn=", "wp=")))
    raise BenchError(f"no driver of bit {bit} in circuit/channel.sp")


def step_sides(weights=WEIGHTS):
    """Side of each step: the plate that has fallen less so far, p on a tie."""
    fallen = {"p": 0, "n": 0}
    sides = []
    for weight in weights:
        side = "p" if fallen["p"] <= fallen["n"] else "n"
        fallen[side] += weight
        sides.append(side)
    return sides


def step_times():
    """Driver input rise of step k (k = 1..10) and the instants at which that step is judged:
    the next decision, and just before the following step (settled)."""
    table = []
    for k in range(1, len(WEIGHTS) + 1):
        start = STEPS_START_S + (k - 1) * STEP_GAP_S
        to_next = edge_time(DECISION_EDGES[k]) - edge_time(DECISION_EDGES[k - 1]) - LOOP_S
        table.append((start, start + to_next, start + STEP_GAP_S - 0.2e-9))
    return table


def frame_decisions(channel, frame):
    """Rising edges (s) of one frame's sampling and its eleven decisions."""
    origin = FRAMES_START_S + (frame * FRAME_EDGES + channel * CHANNEL_B_EDGES) * PERIOD_S
    return origin, [origin + edge_time(e) for e in DECISION_EDGES]


def track_wave(channel, high):
    """Switch gate of a channel: on from the start until its first sampling edge, then from edge 13 to
    edge 16 of every frame."""
    points = [(0.0, high)]
    for frame in range(FRAMES):
        origin, _ = frame_decisions(channel, frame)
        closing = origin + TRACK_EDGES * PERIOD_S
        points += [(origin, high), (origin + EDGE_S, 0.0), (closing, 0.0), (closing + EDGE_S, high)]
    return points


def deck(c):
    vdd, vref, vcm = c["vdd"], c["vref"], c["vcm"]
    lines = [
        "* DAC settling and reference error",
        f'.include "{c["header"]}"',
        f'.include "{c["netlist"]}"',
        "",
        "",
        "* TOP-PLATE LOADS FROM THE EXTRACTED CORE",
    ]
    for ports in TOP_PORTS:
        lines += [top_plate_load(c["netlist_text"], port, f"top_{port}") for port in ports]
    lines += [
        "",
        "* SOURCES",
        f"vdd vdd 0 {vdd}",
        f"vref_src vref_src 0 {vref}",
    ]
    for name, _, _ in PAIRS:
        lines += [
            f"rref_{name} vref_src vref_{name}_wire {REFERENCE_R}",
            f"lref_{name} vref_{name}_wire vref_{name} {REFERENCE_L}",
            f"xdec{name} vref_{name} 0 vref_decap",
            f".ic v(vref_{name})={vref}",
        ]
    lines.append("")

    # one channel's steps, one at a time, on the reference source itself
    dac_instance("s", "vref_src", vcm, vref, lines, track="strk")
    lines.append(f"vstrk strk 0 {pwl([(0.0, vdd + vcm), (STEPS_TRACK_S, vdd + vcm), (STEPS_TRACK_S + EDGE_S, 0.0)])}")
    for k, ((start, _, _), side) in enumerate(zip(step_times(), step_sides()), start=1):
        other = "n" if side == "p" else "p"
        lines.append(f"vs{k} ss{k} 0 {pwl(step_wave([start], [], vdd))}")
        lines.append(f"rs{k} ss{k} sd{side}{k} {LATCH_R}")
        lines.append(f"vs{other}{k} sd{other}{k} 0 0")

    # both channels converting a full-scale input on their own reference pins, once for each loop
    # time; each tracks vcm between conversions, so its reset draws the charge it draws in the macro
    lines.append(f"vvcm vcm_src 0 {vcm}")
    for name, channel, loop in PAIRS:
        dac_instance(name, f"vref_{name}", vcm, vref, lines, channel, track=f"{name}trk")
        lines.append(f"v{name}trk {name}trk 0 {pwl(track_wave(channel, vdd + vcm))}")
        for k in range(1, len(WEIGHTS) + 1):
            rises, falls = [], []
            for frame in range(FRAMES):
                origin, decisions = frame_decisions(channel, frame)
                rises.append(decisions[k - 1] + loop)
                falls.append(origin + CLEAR_EDGES * PERIOD_S + CLEAR_DELAY_S)
            lines.append(f"v{name}{k} {name}s{k} 0 {pwl(step_wave(rises, falls, vdd))}")
            lines.append(f"r{name}{k} {name}s{k} {name}dp{k} {LATCH_R}")
            lines.append(f"v{name}n{k} {name}dn{k} 0 0")

    stop = max(step_times()[-1][2], frame_decisions(1, FRAMES - 1)[1][-1]) + 1e-9
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.6e} 0 100p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settling_wave.txt v(stopp) v(stopn) " + " ".join(f"v(vref_{name})" for name, _, _ in PAIRS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RECORD

def read_wave(path):
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 3 + len(PAIRS) or len(table) < 10:
        raise BenchError(f"{path} has an unexpected shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path} holds a non-finite value or unordered times")
    wave = {"time": table[:, 0], "top": table[:, 1] - table[:, 2]}
    wave.update({f"vref_{name}": table[:, 3 + k] for k, (name, _, _) in enumerate(PAIRS)})
    return wave


def at(wave, name, time):
    if not wave["time"][0] <= time <= wave["time"][-1]:
        raise BenchError(f"{time * 1e9:.3f} ns lies outside the record")
    return float(np.interp(time, wave["time"], wave[name]))


def dac_errors(wave):
    """Unsettled error of each step at the next decision, in LSB of the top plate's own steps.
    Index j - 2 holds decision j's error, from step j - 1 (decisions 2..11)."""
    table = step_times()
    settled = np.array([at(wave, "top", table[0][0] - 0.2e-9)] + [at(wave, "top", end) for _, _, end in table])
    moves = np.diff(settled)
    falls = np.array([1 if side == "p" else -1 for side in step_sides()])
    if np.any(np.sign(moves) != -falls):
        raise BenchError(f"a DAC step moved the wrong plate: {np.round(moves * 1e3, 3)} mV")
    lsb = float(np.sum(np.abs(moves)) / sum(WEIGHTS))
    errors = [abs(at(wave, "top", judged) - settled[k + 1]) / lsb for k, (_, judged, _) in enumerate(table)]
    return np.array(errors), lsb


def reference_errors(wave, vref):
    """Worst reference error over both channels and loop times at each decision of the last frame, in
    LSB, against the reference at that frame's sampling edge. A unit's bottom plate moving by vref is
    one LSB, and up to 511 units can sit at vref on one side only."""
    worst = np.zeros(len(DECISION_EDGES))
    for name, channel, _ in PAIRS:
        origin, decisions = frame_decisions(channel, FRAMES - 1)
        start = at(wave, f"vref_{name}", origin)
        for j, instant in enumerate(decisions):
            error = abs(at(wave, f"vref_{name}", instant) - start) * (sum(WEIGHTS) / vref)
            worst[j] = max(worst[j], error)
    return worst


def budget(dac_lsb, reference_lsb, noise_lsb, redundancy_units=None):
    """Figures of decisions 1..11 from the DAC error of decisions 2..11 and the reference error of 1..11."""
    redundancy_units = np.array(redundancy(WEIGHTS) + (0,) if redundancy_units is None else redundancy_units, float)
    if len(dac_lsb) != 10 or len(reference_lsb) != 11 or len(redundancy_units) != 11:
        raise BenchError("ten DAC errors and eleven reference errors are needed")
    dac = np.concatenate([[0.0], dac_lsb])
    reference = np.asarray(reference_lsb, dtype=float)
    if not (np.all(np.isfinite(dac)) and np.all(np.isfinite(reference))):
        raise BenchError("a DAC or reference error is not a number")
    count = EARLY_DECISIONS
    early = redundancy_units[:count]
    if np.any(early <= 0):
        raise BenchError(f"decisions 1 to {count} need redundancy")
    booked = (OFFSET_SHARE + COUPLING_SHARE) * early + noise_lsb
    return {
        "dac_ratio": float(np.max(dac[1:count] / early[1:])),
        "dac_late_lsb": float(np.max(dac[count:])),
        "budget_ratio": float(np.max((dac[:count] + reference[:count] + booked) / early)),
        "ref_error_lsb": float(np.max(reference)),
        "ref_late_lsb": float(np.max(reference[count:])),
    }


def corner():
    return {
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "vcm": float(os.environ["SIGNOFF_VCM"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
    }


def main():
    try:
        c = corner()
        c["netlist_text"] = Path(c["netlist"]).read_text()
        folder = c["folder"]
        (folder / "settling.cir").write_text(deck(c))
        run = subprocess.run(["ngspice", "-b", "settling.cir"], cwd=folder, capture_output=True, text=True)
        text = run.stdout + run.stderr
        (folder / "ngspice.log").write_text(text)
        if run.returncode != 0 or "simulation(s) aborted" in text or not (folder / "settling_wave.txt").exists():
            print(text[-3000:])
            raise BenchError("ngspice failed")
        wave = read_wave(folder / "settling_wave.txt")
        dac, lsb = dac_errors(wave)
        reference = reference_errors(wave, c["vref"])
        figures = budget(dac, reference, NOISE_BOOKED_V / LSB_V)
    except (BenchError, MissingNet, OSError, KeyError) as problem:
        sys.exit(f"settling: {problem}")
    print("figures from the schematic netlists of the capacitor DAC, its drivers, the reference decap and the")
    print("comparator, with the switch and top-plate wiring of the extracted core")
    print(f"top_plate_lsb_mv = {lsb * 1e3:.4f}")
    for j in range(2, 12):
        print(f"dac_error_{j}_lsb = {dac[j - 2]:.4f}")
    for j in range(1, 12):
        print(f"ref_error_{j}_lsb = {reference[j - 1]:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
