#!/usr/bin/env python3
"""Whole-macro conversion: oloroso with its logic from power-up, an 11 MHz sine, 16 output codes."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from oloroso import sinefit  # noqa: E402
from core_nets import core_net  # noqa: E402

# CONDITIONS
CLOCK_HZ = 400e6
PERIOD_S = 1 / CLOCK_HZ
SIGNAL_HZ = 11e6
SAMPLES = 16
BACKOFF_DB = -1.0
SPAN_GUESS = 0.97          # keeps -1 dBFS inside a span shrunk by Cp; the gain is fitted against what is applied
FULL_SCALE_VPP = 1.6
FIRST_EDGE_S = 2e-9
RESET_RELEASE_NS = 12.0
SETTLE_CODES = 7           # two codes after reset were never sampled; the trim bias settles over five more at slow_cold
TRIM_CODE = 32
EDGE_S = 50e-12
LATENCY_EDGES = 14         # sampling edge to the output register, in rising edges
RELTOL = 3e-4

# SAMPLING-EDGE PACING
# Channel B takes its first sample on clk_in edge 13, counted from FIRST_EDGE_S, and the first two
# codes after reset were never sampled. The kept samples' edges follow every 8 edges from there.
FIRST_SAMPLING_EDGE = 13
PACING_HZ = 25e9
PACING_START_S = -40e-12   # before the clk_in edge, so the clock buffer's input edge is paced too
PACING_STOP_S = {"tt": 1.20e-9, "ss": 1.76e-9, "ff": 1.20e-9}

# PACKAGE AND SOURCES
SUPPLY_R = 0.5
SUPPLY_L = 1e-9
REFERENCE_R = 5.0
REFERENCE_L = 1e-9

# The logic is not in the netlist, so its supply current is drawn by the bench. The estimate is the
# logic's 2 mW budget at 1.2 V and 400 MHz, about 100 flip-flops and their clock tree, drawn while
# the clock is high. Its edges are the clock source's own, so it sets no breakpoints of its own.
LOGIC_ESTIMATE_W = 2e-3

# p-side switch gate of each channel; its fall past the input's level is the sampling instant. The
# phase that drives the switches is timed as well, to tell the clock path from the switch.
GATE_INSTANCES = {"a": "xswap", "b": "xswbp"}
PHASE_NODES = {"a": "xdut.phia", "b": "xdut.phib"}
GATE_OVER_INPUT_V = 0.45   # about the switch's threshold, so the input's level cancels

# sg13g2_dfrbp_1 CLK to Q rise, 0.0966 ns clock slew and 23.4 fF load, from the kit's Liberty
# (sg13g2_stdcell_typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C)
CLOCK_TO_OUTPUT_S = {"tt": 0.287e-9, "ss": 0.429e-9, "ff": 0.195e-9}

COLUMNS = ["dvalid", "dchan"] + [f"dout{k}" for k in range(9, -1, -1)] + [
    "vinp", "vinn", "clk_in", "gate_a", "gate_b", "phase_a", "phase_b", "vdd", "vddc", "vref_a", "vref_b", "i_vdd", "i_vddc", "i_vref"]


class BenchError(RuntimeError):
    """A run or a record that the bench cannot judge."""


def corner():
    process = os.environ["SIGNOFF_PROCESS"]
    if process not in CLOCK_TO_OUTPUT_S:
        raise BenchError(f"no Liberty delay for process {process}")
    return {
        "process": process,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "vcm": float(os.environ["SIGNOFF_VCM"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
    }


def lsb_v(vref):
    return FULL_SCALE_VPP * (vref / 0.8) / 1024


def applied_amplitude_v(vref):
    """Differential peak of the applied sine."""
    return 0.5 * FULL_SCALE_VPP * (vref / 0.8) * SPAN_GUESS * 10 ** (BACKOFF_DB / 20)


def logic_mean_a(vdd):
    return LOGIC_ESTIMATE_W / vdd


def stop_time_s():
    # reset leaves the synchroniser 2 edges after its release; channel B's first sample is on edge 8
    # of the first frame and reaches the pins LATENCY_EDGES later, one code each 8 edges after it
    edges = 2 + 8 + LATENCY_EDGES + 8 * (SETTLE_CODES + SAMPLES - 2) + 3
    return FIRST_EDGE_S + RESET_RELEASE_NS * 1e-9 + edges * PERIOD_S


def kept_sampling_edges_s():
    first = FIRST_SAMPLING_EDGE + 8 * (SETTLE_CODES - 2)
    return FIRST_EDGE_S + (first + 8 * np.arange(SAMPLES)) * PERIOD_S


def pacing_source(edges, stop_s, hz=PACING_HZ):
    """A sine on a capacitor of its own, only from PACING_START_S before each kept sampling edge to
    stop_s after it. Its truncation error holds the step near 0.05 / hz there."""
    origin = edges[0] + PACING_START_S
    frame = edges[1] - edges[0]
    if not np.allclose(np.diff(edges), frame, rtol=0, atol=1e-15) or stop_s - PACING_START_S >= frame:
        raise BenchError("the paced windows must be evenly spaced and shorter than their spacing")
    since = f"(time - {origin:.12e})"
    phase = f"({since} - {frame:.12e} * floor({since} / {frame:.12e}))"
    inside = f"{since} > 0 && {since} < {len(edges) * frame:.12e} && {phase} < {stop_s - PACING_START_S:.12e}"
    return [f"bpace pace 0 v = ({inside}) ? sin({2 * np.pi * hz:.9e} * {phase}) : 0", "cpace pace 0 1p"]


def deck(c, stop_s, options=""):
    vdd, vref, vcm = c["vdd"], c["vref"], c["vcm"]
    amplitude = applied_amplitude_v(vref) / 2
    trim = " ".join([f"ta{k}" for k in range(6)] + [f"tb{k}" for k in range(6)])
    dout = " ".join(f"dout{k}" for k in range(9, -1, -1))
    logic_high = 2 * logic_mean_a(vdd)
    lines = [
        "* oloroso conversion bench",
        f'.include "{c["header"]}"',
        f'.include "{c["netlist"]}"',
        f'.include "{ROOT}/circuit/channel.sp"',
        f'.include "{ROOT}/circuit/oloroso.sp"',
        "",
        "* reltol 3e-4 gave the same 16 codes as 1e-4 in a typical run, at 0.68 of its time. A later",
        "* .options line overrides the header's.",
        f".options klu reltol={RELTOL}",
        "",
        "* SUPPLIES FROM POWER-UP, each pin through its package",
        f"vvdd vdd_src 0 pwl(0 0 1n {vdd})",
        f"rvdd vdd_src vdd_wire {SUPPLY_R}",
        f"lvdd vdd_wire vdd {SUPPLY_L}",
        f"vvddc vddc_src 0 pwl(0 0 1n {vdd})",
        f"rvddc vddc_src vddc_wire {SUPPLY_R}",
        f"lvddc vddc_wire vddc {SUPPLY_L}",
        "",
        "* REFERENCE, one source and a bond wire to each pin",
        f"vref_src vref_src 0 pwl(0 0 1n {vref})",
        f"rref_a vref_src vref_a_wire {REFERENCE_R}",
        f"lref_a vref_a_wire vref_a {REFERENCE_L}",
        f"rref_b vref_src vref_b_wire {REFERENCE_R}",
        f"lref_b vref_b_wire vref_b {REFERENCE_L}",
        "",
        "* LOGIC SUPPLY CURRENT ESTIMATE",
        f"ilogic vdd 0 pulse(0 {logic_high:.6g} {FIRST_EDGE_S} {EDGE_S} {EDGE_S} {PERIOD_S / 2 - EDGE_S} {PERIOD_S})",
        "",
        "* CLOCK, 50 ohm source",
        f"vclk clk_src 0 pulse(0 {vdd} {FIRST_EDGE_S} {EDGE_S} {EDGE_S} {PERIOD_S / 2 - EDGE_S} {PERIOD_S})",
        "rclk clk_src clk_in 50",
        "",
        "* RESET",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.05}n {vdd})",
        "",
        "* INPUT, 25 ohm a side",
        f"vinp inp_src 0 sin({vcm} {amplitude} {SIGNAL_HZ})",
        f"vinn inn_src 0 sin({vcm} {-amplitude} {SIGNAL_HZ})",
        "rinp inp_src vinp 25",
        "rinn inn_src vinn 25",
        "",
        "* TRIM CODES",
    ]
    for prefix in ("ta", "tb"):
        for k in range(6):
            level = vdd if (TRIM_CODE >> k) & 1 else 0
            lines.append(f"v{prefix}{k} {prefix}{k} 0 {level}")
    lines += [
        "",
        "* STEP PACING",
        "* The bench's step moves a single sampling edge by 1 to 4 ps. A sine that drives nothing but",
        "* its own capacitor keeps the step short around each kept sampling edge, and a B source sets",
        "* no breakpoints, whose first-order restarts would cost three times as many steps.",
        *pacing_source(kept_sampling_edges_s(), PACING_STOP_S[c["process"]]),
        "",
        "* MACRO",
        f"xdut vinp vinn clk_in rst_n {trim} vref_a vref_b {dout} dvalid dchan vddc vdd 0 oloroso",
        "",
        "* OUTPUT PIN LOADS",
    ]
    for name in dout.split() + ["dvalid", "dchan"]:
        lines.append(f"cl_{name} {name} 0 10f")
    netlist_text = Path(c["netlist"]).read_text()
    gates = {side: "xdut.xcore." + core_net(netlist_text, instance, "g") for side, instance in GATE_INSTANCES.items()}
    probes = ["v(dvalid)", "v(dchan)"] + [f"v({n})" for n in dout.split()] + [
        "v(vinp)", "v(vinn)", "v(clk_in)", f"v({gates['a']})", f"v({gates['b']})",
        f"v({PHASE_NODES['a']})", f"v({PHASE_NODES['b']})", "v(vdd)", "v(vddc)", "v(vref_a)", "v(vref_b)",
        "i(vvdd)", "i(vvddc)", "i(vref_src)"]
    saves = [p[2:-1] + "#branch" if p.startswith("i(") else p for p in probes]
    lines += [
        "",
        "* LOGIC MODELS",
        f".model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
        f'.model logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay={CLOCK_TO_OUTPUT_S[c["process"]]}',
        f".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise={EDGE_S} t_fall={EDGE_S}",
        f".model logic_out_inverted dac_bridge out_low={vdd} out_high=0 t_rise={EDGE_S} t_fall={EDGE_S}",
        "",
        ".control",
        "set num_threads=1",
        "* ngspice cuts trtol to 1 for the logic's bridges, whose events are breakpoints anyway. With a",
        "* reference pin a channel, trtol 1 and 7 gave the same codes at typ.",
        "set xtrtol=7",
        options,
        "* only the vectors written below are kept; a full save holds every node at every step",
        "save " + " ".join(saves),
        "* uic: every node starts at 0 V and the supplies ramp, which is the power-up",
        f"tran 5p {stop_s} 0 250p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata adc_wave.txt " + " ".join(probes),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def build_logic(folder):
    sources = [str(ROOT / "rtl" / "sar_channel.sv"), str(ROOT / "rtl" / "sar_logic.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "sar_logic", "-o", str(folder / "logic.vvp"), *sources], check=True)


# RECORD

def read_wave(path):
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) + 1 or len(table) < 10:
        raise BenchError(f"{path} has an unexpected shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a non-finite value")
    wave = {"time": table[:, 0]}
    wave.update({name: table[:, k + 1] for k, name in enumerate(COLUMNS)})
    return wave


def read_codes(wave, vdd):
    """(time of the dvalid rise, channel, code) for each dvalid pulse, read in its middle."""
    time = wave["time"]
    valid = wave["dvalid"] > vdd / 2
    channel = wave["dchan"] > vdd / 2
    bits = np.column_stack([wave[f"dout{k}"] for k in range(9, -1, -1)]) > vdd / 2
    rises = np.flatnonzero(~valid[:-1] & valid[1:]) + 1
    codes = []
    for start in rises:
        middle = np.searchsorted(time, time[start] + PERIOD_S / 2)
        if middle >= len(time):
            break
        value = int(sum(int(bit) << (9 - k) for k, bit in enumerate(bits[middle])))
        codes.append((float(time[start]), int(channel[middle]), value))
    return codes


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_delays(wave, gate, vdd, launches, phase=False):
    """Delay from each launching clk_in edge to the switch's turn-off, the gate falling through
    GATE_OVER_INPUT_V above the input, or with phase set, to the switch phase falling through vdd/2.
    A launch is a time up to half a period after its clk_in edge, and each edge must be followed by
    exactly one turn-off within a period."""
    clock = crossings(wave["time"], wave["clk_in"], vdd / 2, rising=True)
    if phase:
        offs = crossings(wave["time"], wave[gate], vdd / 2, rising=False)
    else:
        offs = crossings(wave["time"], wave[gate] - wave["vinp"], GATE_OVER_INPUT_V, rising=False)
    delays = []
    for launch in launches:
        before = clock[(clock <= launch) & (clock > launch - PERIOD_S / 2)]
        if len(before) != 1:
            raise BenchError(f"no clk_in edge within half a period before {launch * 1e9:.3f} ns")
        edge = before[0]
        after = offs[(offs > edge) & (offs < edge + PERIOD_S)]
        if len(after) != 1:
            raise BenchError(f"{len(after)} switch turn-offs within a period of the clk_in edge at {edge * 1e9:.3f} ns")
        delays.append(after[0] - edge)
    return np.array(delays)


def launch_edges(valid_rises, most_s=PERIOD_S / 2):
    """The clock source's rising edge that launched each code, LATENCY_EDGES before the edge that
    registered it. The sine is fitted on these times, not on the dvalid crossings, which the time
    step moves by a few picoseconds."""
    valid_rises = np.asarray(valid_rises, dtype=float)
    registered = FIRST_EDGE_S + np.floor((valid_rises - FIRST_EDGE_S) / PERIOD_S) * PERIOD_S
    late = valid_rises - registered
    if np.any(late > most_s):
        raise BenchError(f"dvalid rose {late.max() * 1e9:.3f} ns after a clock edge, more than the clock-to-output delay")
    return registered - LATENCY_EDGES * PERIOD_S


def check_paced(launches, delays, stop_s):
    """Every kept launch must be a paced clk_in edge and its turn-off must fall inside its window."""
    launches = np.asarray(launches, dtype=float)
    paced = kept_sampling_edges_s()
    if len(launches) != len(paced) or np.any(np.abs(np.sort(launches) - paced) > PERIOD_S / 4):
        raise BenchError("the kept samples were not launched on the paced clk_in edges")
    # delays run from the clk_in crossing, half an edge after the source's edge that the window follows
    ends = np.asarray(delays, dtype=float) + EDGE_S / 2
    if np.any(ends >= stop_s) or np.any(ends <= 0):
        raise BenchError(f"a turn-off fell outside its paced window, which ends {stop_s * 1e12:.0f} ps after the edge")


def edge_spread_ps(delays):
    if len(delays) < 2:
        raise BenchError("an edge spread needs two samples or more")
    return float(np.ptp(delays) * 1e12)


def cp_mismatch_pct(gain_a, gain_b):
    """The two channels' top-plate parasitics apart, in percent of their mean, from gains 1 + Cp/Ct."""
    excess = np.array([gain_a, gain_b], dtype=float) - 1
    if not np.all(np.isfinite(excess)) or np.any(excess <= 0):
        raise BenchError(f"gains {gain_a}, {gain_b} hold no top-plate parasitic")
    return float(abs(excess[0] - excess[1]) / excess.mean() * 100)


def average_power_mw(wave, start, stop, volts, column):
    """Mean power drawn from one source between two times; ngspice's branch current flows into the source."""
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise BenchError("too few time points in the power window")
    current = wave[column][inside]
    return -volts * np.trapezoid(current, time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3


def simulate(c, options=""):
    folder = c["folder"]
    build_logic(folder)
    (folder / "adc.cir").write_text(deck(c, stop_time_s(), options))
    run = subprocess.run(["ngspice", "-b", "adc.cir"], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(text)
    if run.returncode != 0 or "simulation(s) aborted" in text or "Timestep too small" in text \
            or not (folder / "adc_wave.txt").exists():
        print(text[-3000:])
        raise BenchError("ngspice failed")
    return read_wave(folder / "adc_wave.txt")


def judge(wave, c):
    vdd = c["vdd"]
    codes = read_codes(wave, vdd)
    if len(codes) < SETTLE_CODES + SAMPLES:
        raise BenchError(f"only {len(codes)} codes came out, {SETTLE_CODES + SAMPLES} needed")
    kept = codes[SETTLE_CODES:SETTLE_CODES + SAMPLES]
    channels = np.array([ch for _, ch, _ in kept])
    if sorted(set(channels.tolist())) != [0, 1] or np.any(channels[1:] == channels[:-1]):
        raise BenchError(f"codes came from channels {channels.tolist()}, alternating A and B expected")

    # CODES
    rises = np.array([t for t, _, _ in kept])
    launches = rises - LATENCY_EDGES * PERIOD_S
    edges = launch_edges(rises)
    values = np.array([v for _, _, v in kept], dtype=float)
    lsb = lsb_v(c["vref"])
    fit = sinefit.fit(values, edges, SIGNAL_HZ)
    error, gain = sinefit.code_error(values, edges, SIGNAL_HZ, applied_amplitude_v(c["vref"]) / lsb)
    residual = values - (fit.amplitude * np.cos(2 * np.pi * SIGNAL_HZ * edges + fit.phase) + fit.offset)

    # EACH CHANNEL'S GAIN
    # Top-plate sampling makes each channel's gain 1 + Cp/Ct, so the two channels' Cp compare as
    # their gains less one. The comparator's kickback adds to both.
    gains = [sinefit.code_error(values[channels == channel], edges[channels == channel], SIGNAL_HZ,
                                applied_amplitude_v(c["vref"]) / lsb)[1] for channel in (0, 1)]

    # SAMPLING EDGES
    spreads, phases, offs = {}, {}, []
    for channel, name in enumerate("ab"):
        chosen = channels == channel
        delays = edge_delays(wave, f"gate_{name}", vdd, launches[chosen])
        offs.append(delays)
        spreads[name] = edge_spread_ps(delays)
        phases[name] = edge_spread_ps(edge_delays(wave, f"phase_{name}", vdd, launches[chosen], phase=True))
    check_paced(edges, np.concatenate(offs), PACING_STOP_S[c["process"]])

    # POWER
    window = (launches[0], launches[0] + SAMPLES * 2 * PERIOD_S * 4)
    logic = LOGIC_ESTIMATE_W * 1e3
    supply = average_power_mw(wave, *window, vdd, "i_vdd") + average_power_mw(wave, *window, vdd, "i_vddc") - logic
    reference = average_power_mw(wave, *window, c["vref"], "i_vref")
    return {
        "codes": list(zip(edges, channels, values.astype(int))),
        "code_error_lsb": error,
        "gain": gain,
        "gain_a": gains[0],
        "gain_b": gains[1],
        "cp_mismatch_pct": cp_mismatch_pct(*gains),
        "largest_residual_lsb": float(np.max(np.abs(residual))),
        "edge_spread_a_ps": spreads["a"],
        "edge_spread_b_ps": spreads["b"],
        "edge_spread_ps": max(spreads.values()),
        "phase_spread_a_ps": phases["a"],
        "phase_spread_b_ps": phases["b"],
        "supply_mw": supply,
        "reference_mw": reference,
        "transistor_mw": supply + reference,
        "logic_estimate_mw": logic,
    }


def main():
    try:
        c = corner()
        result = judge(simulate(c), c)
    except BenchError as problem:
        sys.exit(f"adc: {problem}")
    with open(c["folder"] / "codes.txt", "w") as out:
        for time, channel, value in result.pop("codes"):
            out.write(f"{time:.6e} {channel} {value}\n")
    print("figures from the schematic netlist of every block, logic in Icarus through d_cosim")
    print("supply_mw leaves out the logic's estimated current, which the bench draws from vdd")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
