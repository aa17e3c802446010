#!/usr/bin/env python3
"""Whole-macro conversion: oloroso with its logic from power-up, an 11 MHz sine, 16 output codes."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oloroso import sinefit  # noqa: E402

# CONDITIONS
CLOCK_HZ = 400e6
SIGNAL_HZ = 11e6
SAMPLES = 16
BACKOFF_DB = -1.0
GAIN_GUESS = 0.97          # span is 1.6 Vpp x Ct/(Ct+Cp); the fit reports the real gain
FULL_SCALE_VPP = 1.6
LSB_V = FULL_SCALE_VPP / 1024
RESET_RELEASE_NS = 12.0
SETTLE_CODES = 4           # codes dropped after power-up: the trim bias settles through its 1 pF
TRIM_CODE = 32
EDGE_S = 50e-12

# sg13g2_dfrbp_1 CLK to Q rise, 0.0966 ns clock slew and 23.4 fF load, from the kit's Liberty
# (sg13g2_stdcell_typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C)
CLOCK_TO_OUTPUT_S = {"tt": 0.287e-9, "ss": 0.429e-9, "ff": 0.195e-9}


def corner():
    process = os.environ["SIGNOFF_PROCESS"]
    if process not in CLOCK_TO_OUTPUT_S:
        sys.exit(f"adc: no Liberty delay for process {process}")
    return {
        "process": process,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "vcm": float(os.environ["SIGNOFF_VCM"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
    }


def amplitude_per_side(vref):
    return 0.5 * FULL_SCALE_VPP * (vref / 0.8) * GAIN_GUESS * 10 ** (BACKOFF_DB / 20) / 2


def deck(c, stop_s):
    vdd, vref, vcm = c["vdd"], c["vref"], c["vcm"]
    period = 1 / CLOCK_HZ
    first_edge = 2e-9
    amplitude = amplitude_per_side(vref)
    trim = " ".join([f"ta{k}" for k in range(6)] + [f"tb{k}" for k in range(6)])
    dout = " ".join(f"dout{k}" for k in range(9, -1, -1))
    lines = [
        "* oloroso conversion bench",
        f'.include "{c["header"]}"',
        f'.include "{c["netlist"]}"',
        f'.include "{ROOT}/circuit/channel.sp"',
        f'.include "{ROOT}/circuit/oloroso.sp"',
        "",
        "* SUPPLIES FROM POWER-UP",
        f"vvdd vdd 0 pwl(0 0 1n {vdd})",
        f"vref_src vref_bench 0 pwl(0 0 1n {vref})",
        "rref vref_bench vref_wire 5",
        "lref vref_wire vref 1n",
        "",
        "* CLOCK, 50 ohm source",
        f"vclk clk_src 0 pulse(0 {vdd} {first_edge} {EDGE_S} {EDGE_S} {period / 2 - EDGE_S} {period})",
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
        "* MACRO",
        f"xdut vinp vinn clk_in rst_n {trim} vref {dout} dvalid dchan vdd 0 oloroso",
        "* output pins load",
    ]
    for name in dout.split() + ["dvalid", "dchan"]:
        lines.append(f"cl_{name} {name} 0 10f")
    lines += [
        "",
        "* LOGIC MODELS",
        f".model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
        f'.model logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay={CLOCK_TO_OUTPUT_S[c["process"]]}',
        f".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise={EDGE_S} t_fall={EDGE_S}",
        "",
        ".control",
        "set num_threads=1",
        "* ngspice cuts trtol to 1 for the logic's bridges; the logic's events are breakpoints anyway",
        "set xtrtol=7",
        "* uic: every node starts at 0 V and the supplies ramp, which is the power-up",
        f"tran 5p {stop_s} 0 250p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata adc_wave.txt v(dvalid) v(dchan) " + " ".join(f"v({n})" for n in dout.split())
        + " v(vinp) v(vinn) i(vvdd) i(vref_src)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def build_logic(folder):
    sources = [str(ROOT / "rtl" / "sar_channel.sv"), str(ROOT / "rtl" / "sar_logic.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "sar_logic", "-o", str(folder / "logic.vvp"), *sources], check=True)


def read_codes(path, vdd):
    """Codes at the middle of each dvalid pulse, with their channel and the rising edge that opened them."""
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 17:
        sys.exit(f"adc: {path} has an unexpected shape {table.shape}")
    time, valid, channel = table[:, 0], table[:, 1] > vdd / 2, table[:, 2] > vdd / 2
    bits = table[:, 3:13] > vdd / 2
    rises = np.flatnonzero(~valid[:-1] & valid[1:]) + 1
    codes = []
    for start in rises:
        middle = np.searchsorted(time, time[start] + 1.25e-9)
        if middle >= len(time):
            break
        value = int(sum(int(bit) << (9 - k) for k, bit in enumerate(bits[middle])))
        codes.append((time[start], int(channel[middle]), value))
    return codes, table


def average_power_mw(table, start, stop, volts, column):
    """Mean power drawn from one source between two times; ngspice's branch current flows into the source."""
    inside = (table[:, 0] >= start) & (table[:, 0] <= stop)
    if inside.sum() < 10:
        sys.exit("adc: too few time points in the power window")
    time, current = table[inside, 0], table[inside, column]
    return -volts * np.trapezoid(current, time) / (time[-1] - time[0]) * 1e3


def main():
    c = corner()
    folder = c["folder"]
    build_logic(folder)
    period = 1 / CLOCK_HZ
    first_edge = 2e-9
    # reset leaves the synchroniser 2 edges after its release; a code leaves 13 edges after its sampling
    # edge, and the first usable code is channel B's, sampled on edge 8 of the first frame
    stop = first_edge + RESET_RELEASE_NS * 1e-9 + (2 + 8 + 13 + 8 * (SETTLE_CODES + SAMPLES - 2) + 3) * period
    (folder / "adc.cir").write_text(deck(c, stop))
    run = subprocess.run(["ngspice", "-b", "adc.cir"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    text = run.stdout + run.stderr
    if run.returncode != 0 or "rror" in text and "simulation(s) aborted" in text or "Timestep too small" in text:
        print(text[-3000:])
        sys.exit("adc: ngspice failed")
    codes, table = read_codes(folder / "adc_wave.txt", c["vdd"])
    if len(codes) < SETTLE_CODES + SAMPLES:
        sys.exit(f"adc: only {len(codes)} codes came out, {SETTLE_CODES + SAMPLES} needed")
    kept = codes[SETTLE_CODES:SETTLE_CODES + SAMPLES]
    # A code leaves the register 13 rising edges after its sampling edge (edge 0 to edge 13 of its frame).
    sample_times = np.array([t - 13 * period for t, _, _ in kept])
    values_lsb = np.array([v for _, _, v in kept], dtype=float)
    with open(folder / "codes.txt", "w") as out:
        for (t, ch, v), ts in zip(kept, sample_times):
            out.write(f"{ts:.6e} {ch} {v}\n")
    ideal_amplitude = 2 * amplitude_per_side(c["vref"]) / GAIN_GUESS / LSB_V
    error, gain = sinefit.code_error(values_lsb, sample_times, SIGNAL_HZ, ideal_amplitude)
    channels = sorted({ch for _, ch, _ in kept})
    if channels != [0, 1]:
        sys.exit(f"adc: codes came from channels {channels}, both expected")
    print("figures from the schematic netlist of every block, logic in Icarus through d_cosim")
    print(f"code_error_lsb = {error:.4f}")
    print(f"gain = {gain:.4f}")
    window = (sample_times[0], sample_times[0] + SAMPLES / (CLOCK_HZ / 8))
    supply = average_power_mw(table, *window, c["vdd"], 15)
    reference = average_power_mw(table, *window, c["vref"], 16)
    print(f"supply_mw = {supply:.4f}")
    print(f"reference_mw = {reference:.4f}")
    print(f"transistor_mw = {supply + reference:.4f}")


if __name__ == "__main__":
    main()
