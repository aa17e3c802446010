#!/usr/bin/env python3
"""Held-sample THD and held drift of channel A at 24 MHz, with the bottom plates driven through each conversion."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from core_nets import MissingNet, core_net, read_netlist

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from gen_capdac import redundancy  # noqa: E402

# CONDITIONS
CLOCK_HZ = 400e6
PERIOD = 1 / CLOCK_HZ
FIRST_EDGE = 1.2e-9
FRAME_CYCLES = 16
SETTLE_FRAMES = 1
SAMPLES = 24
SIGNAL_HZ = 25e6 * 23 / 24       # 23.96 MHz, coherent: one period of the alias in 24 samples
FUNDAMENTAL_BIN = 1
HARMONICS = range(2, 11)
AMPLITUDE = 0.4                  # V a side, 1.6 Vpp differential
DRIFT_AMPLITUDE = AMPLITUDE * 10 ** (-1 / 20)   # -1 dBFS
EDGE_S = 50e-12
TRIM_CODE = 32
LSB_V = 1.6 / 1024

# Rising edges of each decision in the frame (decisions 1 to 11), as the logic runs them
DECISION_EDGES = (1, 2, 3, 4, 5, 6, 7, 9, 10, 11, 12)
LATCH_DELAY = 0.35e-9            # comparator and bit latch after the rising edge
SAMPLING_DELAY = 1.0e-9          # clock edge to switch opening, only to pick each conversion's bits
EARLY_READ = 1.0e-9              # after the gate falls through vcm
# The plates go back to vref on the falling edge after decision 10, so that they have settled
# again when the held charge is read just before the next rising edge 13 closes the switch.
RETURN_EDGE = 11.5
AFTER_READ = 13.0

# RECORDS
# reltol 3e-4 moved THD by 0.3 dB against 1e-4 at slow, at 0.7 of its time. The drift record reads
# only differences within one hold, which reltol 3e-3 leaves within 0.02 units of 3e-4 at 0.43 of
# the time. Its plates stay down through decision 11 and return on the falling edge after the
# read, as the logic clears the bits.
THD_RECORD = {"name": "thd", "amplitude": AMPLITUDE, "return_edge": RETURN_EDGE, "reltol": 3e-4}
DRIFT_RECORD = {"name": "drift", "amplitude": DRIFT_AMPLITUDE, "return_edge": 13.5, "reltol": 3e-3}

# HELD DRIFT
EARLY_DECISIONS = 7              # the decisions with redundancy left
STEP_SETTLE = 1.3e-9             # driver input edge to a DAC step settled to about 0.03 units
STEP_GUARD = 0.1e-9              # quiet up to this close to the next driver edge
HOLD_SETTLE = 0.5e-9             # sampling-edge crossing of the gate to a quiet top plate
FIT_POINTS = 41                  # on each side of a step
FIT_SPAN = 1.5e-9                # longest stretch fitted on each side
UNIT_SPREAD = 0.02               # the frames' DAC unit steps agree to this share


class BenchError(Exception):
    pass


def thd_dbc(samples, fundamental_bin=FUNDAMENTAL_BIN):
    """THD of a coherent record: harmonics 2 to 10, folded into the first Nyquist zone."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) != SAMPLES or not np.all(np.isfinite(samples)):
        raise BenchError(f"a record of {SAMPLES} finite samples is needed")
    count = len(samples)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if np.argmax(power[1:]) + 1 != fundamental_bin:
        raise BenchError(f"the largest tone is in bin {np.argmax(power[1:]) + 1}, not in bin {fundamental_bin}")
    bins = set()
    for harmonic in HARMONICS:
        folded = harmonic * fundamental_bin % count
        folded = min(folded, count - folded)
        if folded not in (0, fundamental_bin):
            bins.add(folded)
    distortion = sum(power[b] for b in bins)
    if distortion <= 0:
        raise BenchError("the harmonics hold no power at all, which no simulation gives")
    return 10 * math.log10(distortion / power[fundamental_bin])


def figures(early, decision, after):
    """The bench's figures from the three reads of every held sample, in volts."""
    early_dbc, after_dbc = thd_dbc(early), thd_dbc(after)
    return {
        "thd_early_dbc": early_dbc,
        "thd_late_dbc": after_dbc,
        "thd_dbc": max(early_dbc, after_dbc),
        "residue_max_lsb": float(np.max(np.abs(decision)) / LSB_V),
        "charge_loss_max_lsb": float(np.max(np.abs(np.asarray(after) - np.asarray(early))) / LSB_V),
    }


def corner():
    try:
        return {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "vcm": float(os.environ["SIGNOFF_VCM"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None


def capdac_weights(netlist_text):
    """Units on each bottom plate of the capdac subcircuit, in port order."""
    found = re.search(r"(?ims)^\.subckt\s+capdac\s+(.*?)$(.*?)^\.ends", netlist_text)
    if not found:
        raise BenchError("the netlist holds no capdac subcircuit")
    ports = found.group(1).split()
    plates = ports[1:-1]
    units = {plate: 0 for plate in plates}
    for line in found.group(2).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("x") and "cap_cmim" in (f.lower() for f in fields):
            if fields[2] in units:
                units[fields[2]] += 1
    weights = [units[plate] for plate in plates]
    if not weights or min(weights) == 0:
        raise BenchError(f"capdac plates without units: {units}")
    return weights


def driver_sizes(channel_text, count):
    """The size parameters of the p-side driver of each bit in the channel netlist."""
    sizes = {}
    for bit, params in re.findall(r"(?im)^x\S*\s+dp(\d+)\s+\S+\s+\S+\s+\S+\s+dac_driver((?:\s+\w+=\S+)+)", channel_text):
        sizes[int(bit)] = " ".join(params.split())
    if sorted(sizes) != list(range(1, count + 1)):
        raise BenchError(f"the channel drives bits {sorted(sizes)}, the capdac has {count}")
    return [sizes[bit] for bit in range(1, count + 1)]


def decisions(held_volts, weights, vref):
    """Monotonic switching: 1 where the p side is above the n side, and that side's plate falls."""
    unit = vref / (sum(weights) + 1)
    residue = held_volts
    bits = []
    for weight in weights:
        bit = 1 if residue > 0 else 0
        bits.append(bit)
        residue -= (2 * bit - 1) * weight * unit
    return bits


def sampling_edges():
    return [FIRST_EDGE + FRAME_CYCLES * (frame + 1) * PERIOD for frame in range(SETTLE_FRAMES + SAMPLES)]


def held_input(time, amplitude=AMPLITUDE):
    return 2 * amplitude * math.sin(2 * math.pi * SIGNAL_HZ * time)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def driver_waves(edges, weights, vdd, vref, amplitude=AMPLITUDE, return_edge=RETURN_EDGE):
    """Driver inputs of each side: high from the decision that moves that plate until the return."""
    sides = {"p": [[(0.0, 0.0)] for _ in weights], "n": [[(0.0, 0.0)] for _ in weights]}
    for edge in edges:
        bits = decisions(held_input(edge + SAMPLING_DELAY, amplitude), weights, vref)
        back = edge + return_edge * PERIOD + LATCH_DELAY
        for index, bit in enumerate(bits):
            side = "p" if bit else "n"
            start = edge + DECISION_EDGES[index] * PERIOD + LATCH_DELAY
            wave = sides[side][index]
            wave += [(start, 0.0), (start + EDGE_S, vdd), (back, vdd), (back + EDGE_S, 0.0)]
    for waves in sides.values():
        for wave in waves:
            wave.append((1.0, 0.0))
    return sides


def track_request(edges, vdd):
    """Request of channel A, inverted by the bench's own driver; it changes on falling edges."""
    points = [(0.0, 0.0)]
    for edge in edges:
        stop = edge - 0.5 * PERIOD
        points += [(stop - EDGE_S, 0.0), (stop, vdd)]
        restart = edge + (FRAME_CYCLES - 3.5) * PERIOD
        points += [(restart - EDGE_S, vdd), (restart, 0.0)]
    return points


def deck(c, weights, sizes, stop, gate, record=THD_RECORD, core="sampling_core"):
    vdd, vref, vcm = c["vdd"], c["vref"], c["vcm"]
    amplitude = record["amplitude"]
    edges = sampling_edges()
    waves = driver_waves(edges, weights, vdd, vref, amplitude, record["return_edge"])
    count = len(weights)
    trim = []
    for _prefix in ("a", "b"):
        trim += ["code_high" if (TRIM_CODE >> k) & 1 else "code_low" for k in range(6)]
    lines = [
        "* held-sample THD bench",
        f'.include "{c["header"]}"',
        f'.include "{c["netlist"]}"',
        "",
        f".options reltol={record['reltol']:g}",
        "",
        "* SUPPLIES AND CLOCK",
        f"vdd vdd 0 {vdd}",
        f"vddc vddc 0 {vdd}",
        f"vref vref 0 {vref}",
        f"vclk clock_source 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE_S} {EDGE_S} {PERIOD / 2 - EDGE_S} {PERIOD})",
        "rclk clock_source clk_in 50",
        "",
        "* TRACK REQUESTS",
        f"vreqa request_a 0 {pwl(track_request(edges, vdd))}",
        "xbna track_a request_a 0 0 sg13_lv_nmos w=1u l=0.13u",
        "xbpa track_a request_a vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "xbnb track_b vdd 0 0 sg13_lv_nmos w=1u l=0.13u",
        "xbpb track_b vdd vdd vdd sg13_lv_pmos w=2u l=0.13u",
        ".ic v(xdut.qa)=0 v(xdut.qb)=0",
        f".ic v(topap)={vcm} v(topan)={vcm} v(topbp)={vcm} v(topbn)={vcm}",
        f"vcode_high code_high 0 {vdd}",
        "vcode_low code_low 0 0",
        "",
        "* INPUT FROM 25 OHM A SIDE",
        f"vinp source_p 0 sin({vcm} {amplitude:.6g} {SIGNAL_HZ})",
        f"vinn source_n 0 sin({vcm} {-amplitude:.6g} {SIGNAL_HZ})",
        "rinp source_p vinp 25",
        "rinn source_n vinn 25",
        "",
        "* CHANNEL A'S CAPACITOR DAC AND DRIVERS",
        "xdacap topap " + " ".join(f"bp{k}" for k in range(1, count + 1)) + " 0 capdac",
        "xdacan topan " + " ".join(f"bn{k}" for k in range(1, count + 1)) + " 0 capdac",
    ]
    for k, size in enumerate(sizes, start=1):
        for side in ("p", "n"):
            lines.append(f"v{side}{k} d{side}{k} 0 {pwl(waves[side][k - 1])}")
            lines.append(f"xdrv{side}{k} d{side}{k} b{side}{k} vref 0 dac_driver {size}")
    lines += [
        "xcmpap topap 0 cparasitic c=15f",
        "xcmpan topan 0 cparasitic c=15f",
        "",
        "* CHANNEL B HOLDS",
        "xloadbp topbp 0 cap_cmim w=26.9u l=26.9u",
        "xloadbn topbn 0 cap_cmim w=26.9u l=26.9u",
        "xclkload clkb 0 cparasitic c=30f",
        "",
        "xdut clk_in track_a track_b " + " ".join(trim),
        f"+ vinp vinn topap topan topbp topbn clkb phia phib vddc vdd 0 {core}",
        "",
        ".control",
        "set num_threads=1",
        f"save v(topap) v(topan) v(xdut.{gate})",
        f"tran 50p {stop:.5e}",
        "set wr_singlescale",
        f"wrdata {record['name']}_wave.txt v(topap) v(topan) v(xdut.{gate})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def falling_crossings(time, wave, level):
    above = wave > level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def reads(table, edges, level):
    """Held differential voltage of each frame: early, at decision 10, and after the plates return."""
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 100:
        raise BenchError(f"the waveform table has shape {table.shape}")
    time, held, gate = table[:, 0], table[:, 1] - table[:, 2], table[:, 3]
    crossings = falling_crossings(time, gate, level)
    early, decision, after = [], [], []
    for edge in edges:
        own = crossings[(crossings > edge) & (crossings < edge + 3 * PERIOD)]
        if len(own) != 1:
            raise BenchError(f"{len(own)} sampling edges follow the clock edge at {edge * 1e9:.2f} ns")
        early.append(np.interp(own[0] + EARLY_READ, time, held))
        decision.append(np.interp(edge + DECISION_EDGES[9] * PERIOD, time, held))
        after.append(np.interp(edge + AFTER_READ * PERIOD - 0.1e-9, time, held))
    return np.array(early), np.array(decision), np.array(after)


def decision_instants(edge):
    return [edge + e * PERIOD for e in DECISION_EDGES]


def step_instants(edge, count):
    """Driver input edges of the bits' steps, each just after its own decision."""
    return [edge + e * PERIOD + LATCH_DELAY for e in DECISION_EDGES[:count]]


def step_size(time, held, before, after, instant):
    """Height of a DAC step at instant, from one cubic with a jump fitted to the quiet stretches
    either side of it, so that what the input couples in meanwhile is not taken for the step."""
    (first, last), (resume, stop) = before, after
    first, stop = max(first, last - FIT_SPAN), min(stop, resume + FIT_SPAN)
    if not (time[0] <= first and stop <= time[-1] and last - first >= 0.3e-9 and stop - resume >= 0.3e-9):
        raise BenchError(f"no quiet stretches around the DAC step at {instant * 1e9:.2f} ns")
    grid = np.concatenate([np.linspace(first, last, FIT_POINTS), np.linspace(resume, stop, FIT_POINTS)])
    offset = (grid - instant) / 1e-9
    model = np.column_stack([offset ** 0, offset, offset ** 2, offset ** 3, (offset > 0).astype(float)])
    solution, *_ = np.linalg.lstsq(model, np.interp(grid, time, held), rcond=None)
    return solution[-1]


def frame_drift(time, held, hold_start, edge, bits, weights):
    """Movement of the held differential from each decision to decision 11 with the DAC's own steps
    taken out, in DAC units, and that unit (V) as the same frame's steps show it."""
    count = len(weights)
    if len(bits) != count or len(DECISION_EDGES) != count + 1:
        raise BenchError(f"{len(bits)} bits for {count} weights")
    steps = step_instants(edge, count)
    instants = decision_instants(edge)
    if not (time[0] <= instants[0] and instants[-1] <= time[-1]):
        raise BenchError(f"the record does not hold the conversion after {edge * 1e9:.2f} ns")
    starts = [hold_start + HOLD_SETTLE] + [step + STEP_SETTLE for step in steps]
    ends = [step - STEP_GUARD for step in steps] + [instants[-1] + STEP_GUARD + 0.3e-9]
    stretches = list(zip(starts, ends))
    jumps = np.array([step_size(time, held, stretches[k], stretches[k + 1], steps[k]) for k in range(count)])
    falls = np.array([1 if bit else -1 for bit in bits])
    if np.any(np.sign(jumps) != -falls):
        raise BenchError(f"a DAC step went the wrong way: {np.round(jumps * 1e3, 3)} mV for bits {bits}")
    unit = float(np.sum(np.abs(jumps)) / np.sum(weights))
    held_at = np.interp(instants, time, held)
    drift = [(held_at[-1] - held_at[j] - np.sum(jumps[j:])) / unit for j in range(count)]
    return np.array(drift), unit


def drift_figures(drifts, units, weights):
    """Worst drift of decisions 1 to 7 over their redundancy, and of decisions 8 on in LSB."""
    drifts = np.abs(np.asarray(drifts, dtype=float))
    units = np.asarray(units, dtype=float)
    early = EARLY_DECISIONS
    spare = np.array(redundancy(weights)[:early], dtype=float)
    if len(weights) <= early or not np.all(spare > 0):
        raise BenchError(f"weights {weights} leave no redundancy to decisions 1 to {early}")
    if drifts.ndim != 2 or drifts.shape[1] != len(weights) or len(units) != len(drifts) or not np.all(np.isfinite(drifts)):
        raise BenchError(f"drift table of shape {drifts.shape} for {len(units)} frames and {len(weights)} weights")
    if not np.all(units > 0) or units.max() > (1 + UNIT_SPREAD) * units.min():
        raise BenchError(f"the DAC unit steps of the frames disagree: {units.min() * 1e3:.4f} to {units.max() * 1e3:.4f} mV")
    worst = drifts.max(axis=0)
    result = {
        "held_early_ratio": float(np.max(worst[:early] / spare)),
        "held_late_lsb": float(np.max(worst[early:])),
        "held_unit_mv": float(np.mean(units) * 1e3),
    }
    for decision, value in enumerate(worst, start=1):
        result[f"held_drift_{decision}"] = float(value)
    return result


def drift_reads(table, edges, level, weights, vref, amplitude=DRIFT_AMPLITUDE):
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 100:
        raise BenchError(f"the waveform table has shape {table.shape}")
    time, held, gate = table[:, 0], table[:, 1] - table[:, 2], table[:, 3]
    crossings = falling_crossings(time, gate, level)
    drifts, units = [], []
    for edge in edges:
        own = crossings[(crossings > edge) & (crossings < edge + 3 * PERIOD)]
        if len(own) != 1:
            raise BenchError(f"{len(own)} sampling edges follow the clock edge at {edge * 1e9:.2f} ns")
        bits = decisions(held_input(edge + SAMPLING_DELAY, amplitude), weights, vref)
        drift, unit = frame_drift(time, held, own[0], edge, bits, weights)
        drifts.append(drift)
        units.append(unit)
    return drift_figures(drifts, units, weights)


def simulate(c, weights, sizes, gate, record, core="sampling_core"):
    edges = sampling_edges()
    stop = edges[-1] + (AFTER_READ + 0.2) * PERIOD
    folder = c["folder"]
    name = record["name"]
    (folder / f"{name}.cir").write_text(deck(c, weights, sizes, stop, gate, record, core))
    run = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(text)
    if run.returncode != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise BenchError(f"ngspice failed on {name}.cir:\n" + text[-2000:])
    return np.loadtxt(folder / f"{name}_wave.txt", ndmin=2)


def arguments(argv):
    """The core's subcircuit and the records to run: --core NAME, --records thd,drift."""
    options = {"core": "sampling_core", "records": ["thd", "drift"]}
    words = list(argv)
    while words:
        key = words.pop(0)
        if key not in ("--core", "--records") or not words:
            raise BenchError(f"usage: thd.py [--core NAME] [--records thd,drift], not {argv}")
        value = words.pop(0)
        if key == "--core":
            options["core"] = value
        else:
            options["records"] = value.split(",")
            if not options["records"] or set(options["records"]) - {"thd", "drift"}:
                raise BenchError(f"records are thd and drift, not {value}")
    return options


def main():
    try:
        options = arguments(sys.argv[1:])
        c = corner()
        netlist = read_netlist(c["netlist"])
        weights = capdac_weights(netlist)
        sizes = driver_sizes((ROOT / "circuit" / "channel.sp").read_text(), len(weights))
        gate = core_net(netlist, "xswap", "g", options["core"])
        edges = sampling_edges()[SETTLE_FRAMES:]
        # With the wells added back the boosted gate stands only about 0.82 V above a 0.2 V input at
        # slow, under vcm + 0.45 V, so the sampling edge is taken where the gate falls through vcm.
        level = c["vcm"]

        result = {}
        if "thd" in options["records"]:
            table = simulate(c, weights, sizes, gate, THD_RECORD, options["core"])
            result.update(figures(*reads(table, edges, level)))
        if "drift" in options["records"]:
            table = simulate(c, weights, sizes, gate, DRIFT_RECORD, options["core"])
            result.update(drift_reads(table, edges, level, weights, c["vref"]))
    except (BenchError, MissingNet, OSError, ValueError) as error:
        sys.exit(f"thd: {error}")
    print(f"figures from {options['core']} with channel A's capdac and drivers")
    for name, value in result.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
