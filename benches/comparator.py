#!/usr/bin/env python3

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np


# CONVERSION
WEIGHTS = (236, 126, 68, 37, 20, 11, 6, 4, 2, 1)
REDUNDANCY = (40, 24, 14, 8, 5, 3, 2)      # units after decisions 1 to 7
UNIT_V = 0.8 / 1024                        # one unit of the DAC, input-referred
LSB_MV = 1.5625
CLOCK_PERIOD = 2.5e-9
EDGE = 50e-12

# RESOLVE
RESOLVE_COMMON_MODES = (0.2, 0.3, 0.4, 0.5, 0.52, 0.54, 0.56, 0.6)
RESOLVE_MV = 1.0
STEP_UNITS = 8                            # bottom-plate step between the two decisions of a case
DAC_UNIT_FF = 2.1
DAC_SIDE_UNITS = 512
DAC_GATE_FF_PER_UNIT = 0.15
CLEARED_FRACTION = 0.2                    # of vdd; a cleared side above this has begun to flip
# sg13g2_dfrbp_1 clock to output, from the kit's Liberty (typical, slow and fast), as the adc bench
BRIDGE_DELAY = {"tt": 0.287e-9, "ss": 0.429e-9, "ff": 0.195e-9}

# OFFSETS
OFFSET_SPAN_MV = 20.48
OFFSET_STEPS = 10                          # 0.04 mV at the end
SETTLED_FRACTION = 0.9                     # of vdd, for a decision read at the end of the high phase

# HOLD
# Alternating decisions leave every cleared side beside a stack whose middle node a decision has
# emptied, which is where a floating latch node loses its charge.
HOLD_MV = 20.0
HOLD_PATTERNS = {
    "alternate_up": (1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1),
    "alternate_down": (-1, 1, -1, 1, -1, 1, -1, 1, -1, 1, -1),
}

# NOISE
NOISE_SWING = 0.5                          # preamp output movement up to the latch taking over
NOISE_COMMON_MODES = {"pmos": 0.2, "nmos": 0.6}
BOLTZMANN = 1.380649e-23
GAIN_STEP_MV = 1.0                         # differential input of the gain runs, both signs
INJECTED_CHARGE = 30e-18                   # differential charge on di1/di2 after reset, about 2 mV
INJECTION_START = 1.06e-9                  # once the reset PMOS are off, the clock edge being at 1 ns
INJECTION_LENGTH = 10e-12
INJECTION_READ = INJECTION_START + INJECTION_LENGTH + 5e-12
LETGO_FRACTION = 0.8                       # of vdd; the latch has let go once its common mode is below this

# INPUT CAPACITANCE
CIN_COMMON_MODES = (0.2, 0.4, 0.6)
CIN_STEP_MV = 20.0
CIN_SPLIT_MV = 10.0                        # inp above inn throughout, so the latch keeps its side
CIN_WINDOW = 0.3e-9


def decision_common_modes():
    """Input common mode at each of the eleven decisions of a monotonic conversion."""
    sums = np.concatenate(([0], np.cumsum(WEIGHTS)))
    return tuple(0.6 - UNIT_V * s for s in sums)


def bisect(decide, count, steps, span):
    """Offsets by bisection, for count inputs at once.

    decide(trials) takes one trial input for each and returns True where the comparator called it
    positive. The offset is the input at which the decision flips, so a positive call moves the upper
    bound down. Returns the middles of the last intervals.
    """
    if count < 1 or steps < 1 or span <= 0:
        raise ValueError("bisection needs an input, a step and a positive span")
    low = np.full(count, -float(span))
    high = np.full(count, float(span))
    for _ in range(steps):
        trial = (low + high) / 2
        positive = np.asarray(decide(trial))
        if positive.shape != trial.shape or positive.dtype != bool:
            raise ValueError("a bisection step came back without one decision per input")
        high = np.where(positive, trial, high)
        low = np.where(positive, low, trial)
    middle = (low + high) / 2
    if np.any(np.abs(middle) >= span * (1 - 2.0 ** -steps) - 1e-12):
        raise ValueError("an offset lies at the end of the bisection span")
    return middle


def offset_changes(offsets_mv):
    """Offset changes against decision 11: largest share of redundancy over 1 to 7, largest in LSB over 8 to 11."""
    offsets = np.asarray(offsets_mv, dtype=float)
    if offsets.shape != (11,) or not np.all(np.isfinite(offsets)):
        raise ValueError("eleven finite offsets are needed, one for each decision")
    change = offsets - offsets[10]
    ratios = np.abs(change[:7]) / (np.array(REDUNDANCY) * LSB_MV)
    late = np.abs(change[7:11]) / LSB_MV
    return float(ratios.max()), int(ratios.argmax()) + 1, float(late.max()), int(late.argmax()) + 8


def crossing(time, value, level, start, stop):
    """First time in (start, stop) at which value rises through level, or None."""
    inside = np.flatnonzero((time > start) & (time < stop))
    if len(inside) < 2:
        raise ValueError("no waveform points in the window")
    above = value[inside] > level
    if above[0]:
        return time[inside[0]]
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if len(rises) == 0:
        return None
    k = inside[rises[0]]
    return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def resolve_time(table, vdd, edge_start):
    """Time from the rising clock edge after edge_start to the wanted output, or None when late or wrong.

    table columns: time, clk, wanted output, other output. The wanted output must cross vdd/2 while clk
    is high and stay high until the end of the record. The wanted output at the edge, and the other one
    throughout, must stay below CLEARED_FRACTION of vdd.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 10:
        raise ValueError("a resolve record needs time, clk, wanted and other columns")
    time, clock, wanted, other = table.T
    half = vdd / 2
    rise = crossing(time, clock, half, edge_start, time[-1])
    if rise is None:
        raise ValueError("no rising clock edge in the record")
    fall = crossing(time, -clock, -half, rise, time[-1])
    if fall is None:
        raise ValueError("the clock does not fall after its edge")
    cleared = CLEARED_FRACTION * vdd
    if np.interp(rise, time, wanted) > cleared:
        return None
    settled = crossing(time, wanted, half, rise, fall)
    if settled is None or wanted[-1] < half:
        return None
    if np.any(other[time > edge_start] > cleared):
        return None
    return settled - rise


def worst(values, labels):
    """Largest value and its label; None stands for a failed case and wins."""
    if len(values) == 0 or len(values) != len(labels):
        raise ValueError("one label for each value is needed")
    for value, label in zip(values, labels):
        if value is None:
            return None, label
        if not math.isfinite(value):
            raise ValueError(f"a non-finite value at {label}")
    k = int(np.argmax(values))
    return values[k], labels[k]


# SIMULATION

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_CORNER")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        sys.exit("comparator: not set: " + " ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
    }


def ngspice(folder, name, text):
    (folder / f"{name}.cir").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ("Timestep too small", "simulation(s) aborted", "Error:", "ERROR", "singular matrix")
    if run.returncode != 0 or any(b in log for b in bad):
        print(log[-3000:])
        sys.exit(f"comparator: ngspice failed in {name}")
    return log


def cap_side(unit_count):
    """cap_cmim of a square area holding about unit_count DAC units."""
    area = unit_count * DAC_UNIT_FF / 1.5
    return math.sqrt(area)


def bit_loads():
    """Each bit latch's output load: its DAC driver's gates and wire, or a logic buffer for decision 11."""
    lines = []
    for k, weight in enumerate(WEIGHTS, start=1):
        load = DAC_GATE_FF_PER_UNIT * weight + (6.0 if k == 1 else 3.0)
        lines.append(f"xlp{k} dp{k} 0 cparasitic c={load:.2f}f")
        lines.append(f"xln{k} dn{k} 0 cparasitic c={load:.2f}f")
    return lines + ["xlp11 dp11 0 cparasitic c=5f", "xln11 dn11 0 cparasitic c=5f"]


def resolve_deck(env, cases, step_v):
    vdd, vref = env["vdd"], env["vref"]
    if env["process"] not in BRIDGE_DELAY:
        sys.exit(f"comparator: no Liberty delay for process {env['process']}")
    move = 2.25e-9 + BRIDGE_DELAY[env["process"]]
    step_side = cap_side(STEP_UNITS)
    main_side = cap_side(DAC_SIDE_UNITS - STEP_UNITS)
    lines = [
        "* comparator resolve bench",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        ".param samplep=0.6 samplen=0.6 stepp=0 stepn=0",
        "",
        "* SUPPLIES",
        "* The comparator has its own source, so that its current is measured alone.",
        f"vdd vdd 0 {vdd}",
        f"vbuf vbuf 0 {vdd}",
        f"vref vref 0 {vref}",
        "",
        "* CLOCK",
        "* 400 MHz from 50 ohm through two inverters; rising edges at 1.0 and 3.5 ns",
        f"vclk clocksource 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE} {CLOCK_PERIOD})",
        "rclk clocksource clockin 50",
        "xcb1 clockmid clockin 0 0 sg13_lv_nmos w=2u l=0.13u",
        "xcb2 clockmid clockin vbuf vbuf sg13_lv_pmos w=4u l=0.13u",
        "xcb3 clk clockmid 0 0 sg13_lv_nmos w=4u l=0.13u",
        "xcb4 clk clockmid vbuf vbuf sg13_lv_pmos w=8u l=0.13u",
        "xwclk clk 0 cparasitic c=20f",
        "",
        "* CONTROLS",
        "* clr at power-up, sel11 for the first decision and sel1 for the second, changed on the falling",
        "* edge between them and as late as the logic's bridges are at this corner. The sources are the",
        "* inverse of each control, as the macro's bridges drive its single-inverter buffers.",
        f"vclr clrsource 0 pwl(0 0 0.3n 0 0.35n {vdd})",
        "ven ensource 0 0",
        f"vsel11 sel11source 0 pwl(0 0 {move:.4e} 0 {move + EDGE:.4e} {vdd})",
        f"vsel1 sel1source 0 pwl(0 {vdd} {move:.4e} {vdd} {move + EDGE:.4e} 0)",
        f"vseloff seloffsource 0 {vdd}",
        "xbclr clrsource clr vbuf 0 logic_buffer",
        "xben ensource en vbuf 0 logic_buffer",
        "xbsel11 sel11source sel11 vbuf 0 logic_buffer",
        "xbsel1 sel1source sel1 vbuf 0 logic_buffer",
        "xbseloff seloffsource seloff vbuf 0 logic_buffer",
        "",
        "* FLOATING DAC",
        "* Each top plate is sampled through a transmission gate that opens at 0.5 ns, and then floats on",
        "* a capacitor of the DAC's size. The step capacitor's bottom plate falls after the first",
        "* decision, as a DAC bit would, and moves that side down by step_v.",
    ]
    for side in ("p", "n"):
        top = f"in{side}"
        lines += [
            f"vsample{side} sample{side} 0 {{sample{side}}}",
            f"rsample{side} sample{side} feed{side} 60",
            f"xtgn{side} feed{side} track {top} 0 sg13_lv_nmos w=4u l=0.13u",
            f"xtgp{side} feed{side} trackb {top} vbuf sg13_lv_pmos w=8u l=0.13u",
            f"xmain{side} {top} bottom{side} cap_cmim w={main_side:.3f}u l={main_side:.3f}u",
            f"rmain{side} vref bottom{side} 5",
            f"xstep{side} {top} stepbottom{side} cap_cmim w={step_side:.3f}u l={step_side:.3f}u",
            f"vstep{side} stepdrive{side} 0 pwl(0 {vref} 2.0n {vref} 2.05n {{{vref}-step{side}*{vref}}})",
            f"rstep{side} stepdrive{side} stepbottom{side} 200",
        ]
    lines += [
        f"vtrack track 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)",
        f"vtrackb trackb 0 pwl(0 0 0.5n 0 0.55n {vdd})",
        "",
        "* COMPARATOR AND ITS LOADS",
        "xdut inp inn clk en clr sel1 seloff seloff seloff seloff seloff seloff seloff seloff seloff sel11",
        "+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 vdd 0 comparator",
    ]
    lines += bit_loads() + [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for k, case in enumerate(cases):
        lines += [
            f"alterparam samplep={case['samplep']:.7f}",
            f"alterparam samplen={case['samplen']:.7f}",
            f"alterparam stepp={case['stepp']}",
            f"alterparam stepn={case['stepn']}",
            "reset",
            "tran 20p 5.2n 0 50p",
            f"wrdata resolve{k}.txt v(clk) v(dp1) v(dn1) v(dp11) v(dn11) v(inp) v(inn) i(vdd) "
            "v(xdut.xcore.dq1) v(xdut.xcore.dq2) v(xdut.xcore.di1) v(xdut.xcore.di2)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resolve_cases(step_v):
    """Both signs at each common mode, each after a first decision of the opposite sign."""
    cases = []
    for common in RESOLVE_COMMON_MODES:
        for sign in (1, -1):
            first = -sign * (step_v - RESOLVE_MV * 1e-3)
            before = common + step_v / 2
            cases.append({
                "common": common, "sign": sign,
                "samplep": before + first / 2, "samplen": before - first / 2,
                "stepp": 1 if sign < 0 else 0, "stepn": 1 if sign > 0 else 0,
            })
    return cases


def step_voltage(env):
    """Top-plate step from the step capacitor, measured on the floating DAC at 0.4 V.

    Two runs differ only in the step, after the same first decision, so the kickback that the
    decision leaves on the top plates drops out of the difference.
    """
    probe = [{"common": 0.4, "sign": 1, "samplep": 0.395, "samplen": 0.405, "stepp": 0, "stepn": step}
             for step in (0, 1)]
    deck = resolve_deck(env, probe, 0.0).replace("tran 20p 5.2n 0 50p", "tran 20p 3.5n 0 50p")
    ngspice(env["folder"], "step", deck)
    differences = []
    for k in range(2):
        table = np.loadtxt(env["folder"] / f"resolve{k}.txt")
        differences.append(np.interp(3.45e-9, table[:, 0], table[:, 6] - table[:, 7]))
    step = differences[1] - differences[0]
    if not 0.005 < step < 0.03:
        sys.exit(f"comparator: the DAC step measured {step * 1e3:.2f} mV, outside its expected range")
    return step


def run_resolve(env):
    folder, vdd = env["folder"], env["vdd"]
    step_v = step_voltage(env)
    cases = resolve_cases(step_v)
    # Equal inputs leave the symmetric schematic balanced for most of a cycle, as a decision that
    # comes too late would. Its bit latches may take one side or none, never both.
    cases.append({"common": 0.4, "sign": 0, "samplep": 0.4, "samplen": 0.4, "stepp": 0, "stepn": 0})
    ngspice(folder, "resolve", resolve_deck(env, cases, step_v))
    times, labels, inputs, powers, windows = [], [], [], [], {}
    late = np.loadtxt(folder / f"resolve{len(cases) - 1}.txt")
    both = [(late[:, 2] > vdd / 2) & (late[:, 3] > vdd / 2), (late[:, 4] > vdd / 2) & (late[:, 5] > vdd / 2)]
    exclusive = not any(np.any(b) for b in both)
    cases.pop()
    for k, case in enumerate(cases):
        table = np.loadtxt(folder / f"resolve{k}.txt")
        if table.ndim != 2 or table.shape[1] != 13:
            sys.exit(f"comparator: resolve{k}.txt has an unexpected shape")
        time = table[:, 0]
        columns = {"clk": 1, "dp1": 2, "dn1": 3, "dp11": 4, "dn11": 5, "inp": 6, "inn": 7, "ivdd": 8}
        wanted, other = ("dp1", "dn1") if case["sign"] > 0 else ("dn1", "dp1")
        first = "dn11" if case["sign"] > 0 else "dp11"
        label = f"{case['common']:.2f} V, {'+' if case['sign'] > 0 else '-'}{RESOLVE_MV:g} mV"
        opposite = np.interp(2.2e-9, time, table[:, columns[first]]) > vdd / 2
        applied = np.interp(3.45e-9, time, table[:, columns["inp"]] - table[:, columns["inn"]]) * 1e3
        # Kickback left on the floating top plates by the first decision may shrink the input, which
        # only makes the test harder. A case that ends up far from 1 mV counts as failed.
        fair = 0.85 * RESOLVE_MV < case["sign"] * applied < 1.02 * RESOLVE_MV
        record = table[:, [0, columns["clk"], columns[wanted], columns[other]]]
        record = record[time > 3.2e-9]
        value = resolve_time(record, vdd, 3.3e-9) if opposite and fair else None
        times.append(None if value is None else value * 1e9)
        labels.append(label)
        inputs.append(applied)
        # one whole period around the first decision, its reset included
        window = (time > 0.95e-9) & (time < 0.95e-9 + CLOCK_PERIOD)
        charge = -np.trapezoid(table[window, columns["ivdd"]], time[window])
        powers.append(charge * vdd / CLOCK_PERIOD)
        if case["sign"] > 0 and case["common"] in (0.2, 0.6):
            path = "pmos" if case["common"] == 0.2 else "nmos"
            later = time > 3.2e-9
            first, second = (9, 10) if path == "pmos" else (11, 12)
            windows[path] = integration_time(time[later], table[later, 1], table[later, first],
                                             table[later, second], vdd, path == "pmos")
    return times, labels, inputs, powers, exclusive, windows


# NOISE

def probe_core(netlist_text):
    """The netlist's comparator core with its preamp outputs brought out as ports, for .noise only."""
    start = netlist_text.find(".subckt comparator_core ")
    end = netlist_text.find(".ends comparator_core", start)
    if start < 0 or end < 0:
        raise ValueError("no comparator_core in the netlist")
    body = netlist_text[start:end].split("\n")
    body[0] = body[0].replace(".subckt comparator_core ", ".subckt comparator_probe dq1 dq2 di1 di2 ", 1)
    return "\n".join(body) + "\n.ends comparator_probe\n"


def noise_deck(env, common, path):
    """Input-referred noise density of one preamp, its outputs held halfway through their swing."""
    vdd = env["vdd"]
    middle = NOISE_SWING / 2
    dq_level, di_level = (middle, vdd) if path == "pmos" else (middle, vdd - middle)
    sense = "vdq" if path == "pmos" else "vdi"
    lines = [
        "* comparator preamp noise",
        f'.include "{env["header"]}"',
        probe_core(Path(env["netlist"]).read_text()),
        f"vdd vdd 0 {vdd}",
        f"vclk clk 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vinp inp 0 dc {common} ac 1",
        f"vinn inn 0 {common}",
        "xdut dq1 dq2 di1 di2 inp inn clk en setp setn vdd 0 comparator_probe",
        f"vdq1 dq1 0 {dq_level}",
        f"vdq2 dq2 0 {dq_level}",
        f"vdi1 di1 0 {di_level}",
        f"vdi2 di2 0 {di_level}",
        "* the held outputs' currents, read as a differential voltage",
        f"hsense1 sense1 0 {sense}1 1k",
        f"hsense2 sense2 0 {sense}2 1k",
        ".control",
        "set num_threads=1",
        "noise v(sense1,sense2) vinp dec 10 1meg 1t",
        "setplot noise1",
        f"wrdata noise_{path}.txt inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def integrated_noise(frequency, density, window):
    """rms of an input-referred density (V/sqrt(Hz)) seen through an integration of length window (s)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 3:
        raise ValueError("one density for each frequency is needed")
    if window <= 0 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("a positive window and finite densities at rising frequencies are needed")
    shape = np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * shape, frequency)))


def integration_time(time, clock, first, second, vdd, rising):
    """Time from the clock edge until the preamp's common mode has moved by NOISE_SWING."""
    edge = crossing(time, clock, vdd / 2, time[0], time[-1])
    if edge is None:
        raise ValueError("no clock edge in the record")
    common = (np.asarray(first) + np.asarray(second)) / 2
    start = common[0]
    if rising:
        moved = crossing(time, common, start + NOISE_SWING, edge, time[-1])
    else:
        moved = crossing(time, -common, -(start - NOISE_SWING), edge, time[-1])
    if moved is None:
        raise ValueError("the preamp never moved by its swing")
    return moved - edge


def run_noise(env, windows):
    results = {}
    for path, common in NOISE_COMMON_MODES.items():
        ngspice(env["folder"], f"noise_{path}", noise_deck(env, common, path))
        table = np.loadtxt(env["folder"] / f"noise_{path}.txt")
        if table.ndim != 2 or table.shape[1] != 2:
            sys.exit(f"comparator: noise_{path}.txt has an unexpected shape")
        results[path] = integrated_noise(table[:, 0], table[:, 1], windows[path])
    return results


# RESET NOISE

def node_capacitance_deck(env, common):
    """Each preamp output's capacitance in reset, from the imaginary part of its admittance."""
    vdd = env["vdd"]
    lines = [
        "* comparator preamp node capacitance in reset",
        f'.include "{env["header"]}"',
        probe_core(Path(env["netlist"]).read_text()),
        ".param ac1=0 ac2=0 ac3=0 ac4=0",
        f"vdd vdd 0 {vdd}",
        "vclk clk 0 0",
        f"ven en 0 {vdd}",
        f"vinp inp 0 {common}",
        f"vinn inn 0 {common}",
        "xdut dq1 dq2 di1 di2 inp inn clk en setp setn vdd 0 comparator_probe",
        "xsetp setp 0 cparasitic c=18f",
        "xsetn setn 0 cparasitic c=18f",
        "* held at their reset levels, one at a time driven",
        "vdq1 dq1 0 dc 0 ac {ac1}",
        "vdq2 dq2 0 dc 0 ac {ac2}",
        f"vdi1 di1 0 dc {vdd} ac {{ac3}}",
        f"vdi2 di2 0 dc {vdd} ac {{ac4}}",
        ".control",
        "set num_threads=1",
    ]
    for k, node in enumerate(("dq1", "dq2", "di1", "di2"), start=1):
        lines += [
            "alterparam ac1=0", "alterparam ac2=0", "alterparam ac3=0", "alterparam ac4=0",
            f"alterparam ac{k}=1",
            "reset",
            "ac lin 1 100meg 100meg",
            f"let cap_{node} = -imag(i(v{node}))/(2*pi*100e6)",
            f"print cap_{node}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_printed(log, names):
    """Values printed by ngspice as 'name = value', one for each name."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            values[parts[0].strip()] = float(parts[1].split()[0])
    missing = [n for n in names if n not in values]
    if missing:
        raise ValueError("not printed: " + " ".join(missing))
    return values


def gain_deck(env, common):
    """Four decisions at one common mode: the input at +GAIN_STEP_MV and -GAIN_STEP_MV, then a
    differential charge of both signs put on di1/di2 just after their reset lets go."""
    vdd = env["vdd"]
    half = GAIN_STEP_MV * 1e-3 / 2
    pulse = INJECTED_CHARGE / INJECTION_LENGTH
    lines = [
        "* comparator preamp gain at latch takeover",
        f'.include "{env["header"]}"',
        probe_core(Path(env["netlist"]).read_text()),
        ".param step=0 charge=0",
        f"vdd vdd 0 {vdd}",
        f"vclk clk 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE} {CLOCK_PERIOD})",
        f"ven en 0 {vdd}",
        f"vinp inp 0 {{{common}+step*{half}}}",
        f"vinn inn 0 {{{common}-step*{half}}}",
        "xdut dq1 dq2 di1 di2 inp inn clk en setp setn vdd 0 comparator_probe",
        "xsetp setp 0 cparasitic c=18f",
        "xsetn setn 0 cparasitic c=18f",
        "* current into di1 and out of di2 once clk is high",
        f"iinject1 0 di1 pulse(0 {{charge*{pulse}}} {INJECTION_START:.4e} 1p 1p {INJECTION_LENGTH:.4e} 1)",
        f"iinject2 di2 0 pulse(0 {{charge*{pulse}}} {INJECTION_START:.4e} 1p 1p {INJECTION_LENGTH:.4e} 1)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for k, (step, charge) in enumerate(((1, 0), (-1, 0), (0, 1), (0, -1))):
        lines += [
            f"alterparam step={step}",
            f"alterparam charge={charge}",
            "reset",
            "tran 5p 2.2n 0 5p",
            f"wrdata gain{k}.txt v(clk) v(dq1) v(dq2) v(di1) v(di2) v(xdut.lp) v(xdut.ln)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def takeover(table, vdd):
    """Time at which the latch lets go (its common mode falls below LETGO_FRACTION of vdd after the
    clock edge) and the dq and di differences there. table: time, clk, dq1, dq2, di1, di2, lp, ln."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 8 or len(table) < 10 or not np.all(np.isfinite(table)):
        raise ValueError("a gain record needs time, clk, dq1, dq2, di1, di2, lp and ln columns")
    time = table[:, 0]
    edge = crossing(time, table[:, 1], vdd / 2, time[0], time[-1])
    if edge is None:
        raise ValueError("no clock edge in the gain record")
    latch = (table[:, 6] + table[:, 7]) / 2
    moment = crossing(time, -latch, -LETGO_FRACTION * vdd, edge, time[-1])
    if moment is None:
        raise ValueError("the latch never let go")
    dq = np.interp(moment, time, table[:, 2] - table[:, 3])
    di = np.interp(moment, time, table[:, 4] - table[:, 5])
    return moment, dq, di


def takeover_gains(plus, minus, injected_plus, injected_minus, step_v, inject_at, vdd):
    """Preamp gain at takeover, and how much of an offset left on di reaches dq by then.

    plus and minus are gain records at +step_v and -step_v of input, injected_plus and
    injected_minus at zero input with a differential charge of both signs on di. Returns the
    input-to-dq gain and the di-to-dq transfer, each by magnitude.
    """
    if step_v <= 0:
        raise ValueError("a positive input step is needed")
    _, dq_plus, _ = takeover(plus, vdd)
    _, dq_minus, _ = takeover(minus, vdd)
    gain = abs(dq_plus - dq_minus) / (2 * step_v)
    offsets = []
    for table in (injected_plus, injected_minus):
        table = np.asarray(table, dtype=float)
        _, dq, _ = takeover(table, vdd)
        di = np.interp(inject_at, table[:, 0], table[:, 4] - table[:, 5])
        offsets.append((dq, di))
    di_step = offsets[0][1] - offsets[1][1]
    if abs(di_step) < 1e-6:
        raise ValueError("the injected charge left no offset on di")
    transfer = abs(offsets[0][0] - offsets[1][0]) / abs(di_step)
    if gain <= 0:
        raise ValueError("the input moved nothing at dq by the takeover")
    return gain, transfer


def reset_noise(temperature_c, dq_caps, di_caps, gain, transfer):
    """Input-referred rms of the kT/C that reset leaves on dq1/dq2 and di1/di2.

    Each node's kT/C is independent. dq's difference reaches the latch as it is and di's through
    transfer, and both are divided by the input-to-dq gain.
    """
    caps = list(dq_caps) + list(di_caps)
    if len(dq_caps) != 2 or len(di_caps) != 2 or not all(math.isfinite(c) and c > 0 for c in caps):
        raise ValueError("two positive capacitances for dq and two for di are needed")
    if not (math.isfinite(gain) and gain > 0 and math.isfinite(transfer) and transfer >= 0):
        raise ValueError("a positive gain and a transfer of at least zero are needed")
    if temperature_c < -273.15:
        raise ValueError("a temperature above absolute zero is needed")
    thermal = BOLTZMANN * (temperature_c + 273.15)
    variance = sum(thermal / c for c in dq_caps) + transfer ** 2 * sum(thermal / c for c in di_caps)
    return math.sqrt(variance) / gain


def total_noise(parts):
    """Largest root-sum-square over the paths. parts: {path: (preamp rms, reset rms)}."""
    if not parts:
        raise ValueError("no noise path")
    totals = {}
    for path, values in parts.items():
        if len(values) != 2 or not all(math.isfinite(v) and v >= 0 for v in values):
            raise ValueError(f"a garbled noise figure for {path}")
        totals[path] = math.hypot(*values)
    path = max(totals, key=totals.get)
    return totals[path], path


def run_reset_noise(env):
    """Reset kT/C of the preamp outputs at each path's common mode, input-referred."""
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        sys.exit("comparator: SIGNOFF_TEMP is not set")
    results = {}
    for path, common in NOISE_COMMON_MODES.items():
        log = ngspice(env["folder"], f"nodes_{path}", node_capacitance_deck(env, common))
        names = ["cap_dq1", "cap_dq2", "cap_di1", "cap_di2"]
        caps = read_printed(log, names)
        ngspice(env["folder"], f"gain_{path}", gain_deck(env, common))
        records = []
        for k in range(4):
            source = env["folder"] / f"gain{k}.txt"
            records.append(np.loadtxt(source))
            source.rename(env["folder"] / f"gain_{path}{k}.txt")
        gain, transfer = takeover_gains(*records, GAIN_STEP_MV * 1e-3, INJECTION_READ, env["vdd"])
        dq_caps = (caps["cap_dq1"], caps["cap_dq2"])
        di_caps = (caps["cap_di1"], caps["cap_di2"])
        results[path] = {
            "dq_ff": [1e15 * c for c in dq_caps], "di_ff": [1e15 * c for c in di_caps],
            "gain": gain, "transfer": transfer,
            "rms": reset_noise(temperature, dq_caps, di_caps, gain, transfer),
        }
    return results


# INPUT CAPACITANCE

def cin_deck(env):
    """Core with ideal inputs, inp CIN_SPLIT_MV above inn, clk high from 1 to 8 ns. Each input steps
    up by CIN_STEP_MV once in the high phase and once in the low phase, inp first."""
    vdd = env["vdd"]
    step = CIN_STEP_MV * 1e-3
    split = CIN_SPLIT_MV * 1e-3
    rise = 100e-12
    p_high, n_high = CIN_STEPS["high"]["inp"], CIN_STEPS["high"]["inn"]
    p_low, n_low = CIN_STEPS["low"]["inp"], CIN_STEPS["low"]["inn"]
    lines = [
        "* comparator input capacitance",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        ".param common=0.4",
        f"vdd vdd 0 {vdd}",
        f"vclk clk 0 pwl(0 0 1n 0 {1e-9 + EDGE:.4e} {vdd} {CIN_CLOCK_FALL:.4e} {vdd} {CIN_CLOCK_FALL + EDGE:.4e} 0)",
        f"ven en 0 {vdd}",
        f"vinp inp 0 pwl(0 {{common+{split / 2}}} {p_high:.4e} {{common+{split / 2}}} {p_high + rise:.4e} "
        f"{{common+{split / 2 + step}}} {p_low:.4e} {{common+{split / 2 + step}}} {p_low + rise:.4e} "
        f"{{common+{split / 2 + 2 * step}}})",
        f"vinn inn 0 pwl(0 {{common-{split / 2}}} {n_high:.4e} {{common-{split / 2}}} {n_high + rise:.4e} "
        f"{{common-{split / 2 - step}}} {n_low:.4e} {{common-{split / 2 - step}}} {n_low + rise:.4e} "
        f"{{common-{split / 2 - 2 * step}}})",
        "xdut inp inn clk en setp setn vdd 0 comparator_core",
        "xsetp setp 0 cparasitic c=18f",
        "xsetn setn 0 cparasitic c=18f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for k, common in enumerate(CIN_COMMON_MODES):
        lines += [
            f"alterparam common={common}",
            "reset",
            f"tran 5p {n_low + 3 * CIN_WINDOW:.4e} 0 5p",
            f"wrdata cin{k}.txt i(vinp) i(vinn)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# the high phase's steps come after the decision has settled
CIN_CLOCK_FALL = 8e-9
CIN_STEPS = {"high": {"inp": 6.0e-9, "inn": 6.7e-9}, "low": {"inp": 11.0e-9, "inn": 11.7e-9}}


def step_capacitance(time, current, start, step_v, window):
    """Capacitance that takes the charge of a voltage step starting at start, from the current of
    its ideal source. The mean current of a window before the step and of one after it is taken
    off, for leakage and slow drift, and that drift must carry less than half the step's charge,
    or the comparator had not settled."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 10 or not np.all(np.isfinite(current)):
        raise ValueError("one current for each time is needed")
    if step_v == 0 or window <= 0 or start - window < time[0] or start + 2 * window > time[-1]:
        raise ValueError("a nonzero step and windows inside the record are needed")

    def charge(begin, end):
        inside = (time > begin) & (time < end)
        grid = np.concatenate(([begin], time[inside], [end]))
        return np.trapezoid(np.interp(grid, time, current), grid)

    # an ngspice source's current flows into its positive node from outside, so the charge it
    # delivers is minus the integral
    drift = -(charge(start - window, start) + charge(start + window, start + 2 * window)) / 2
    delivered = -charge(start, start + window) - drift
    if abs(drift) > 0.5 * abs(delivered):
        raise ValueError(f"the input current had not settled around the step at {start * 1e9:.2f} ns")
    return delivered / step_v


def input_capacitance(path):
    """Largest capacitance per side for each clock phase, from one cin record."""
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 10:
        raise ValueError(f"{path} has an unexpected shape")
    time = table[:, 0]
    currents = {"inp": table[:, 1], "inn": table[:, 2]}
    result = {}
    for phase, starts in CIN_STEPS.items():
        result[phase] = max(step_capacitance(time, currents[side], start, CIN_STEP_MV * 1e-3, CIN_WINDOW)
                            for side, start in starts.items())
    return result


def run_cin(env):
    ngspice(env["folder"], "cin", cin_deck(env))
    return {common: input_capacitance(env["folder"] / f"cin{k}.txt")
            for k, common in enumerate(CIN_COMMON_MODES)}


# HOLD OVER A CONVERSION

def conversion_edges():
    """Rising edges of decisions 1 to 11, after one cycle of clear; cycle 8 of the frame has no comparison."""
    first_edge = 1.0e-9 + CLOCK_PERIOD
    return [first_edge + k * CLOCK_PERIOD for k in range(7)] + [first_edge + (8 + k) * CLOCK_PERIOD for k in range(4)]


def control_pulse(start, stop, vdd):
    """Source of an inverted control that is high from start to stop, for a single-inverter buffer."""
    return f"pwl(0 {vdd} {start:.4e} {vdd} {start + EDGE:.4e} 0 {stop:.4e} 0 {stop + EDGE:.4e} {vdd})"


def hold_deck(env, signs):
    """The comparator and its bit latches through a whole conversion, decision k at sign k and HOLD_MV.

    Each control changes one bridge delay after a falling edge, as the logic drives it. The bits are
    read one cycle after decision 11, where the logic reads them.
    """
    vdd = env["vdd"]
    if env["process"] not in BRIDGE_DELAY:
        sys.exit(f"comparator: no Liberty delay for process {env['process']}")
    late = BRIDGE_DELAY[env["process"]]
    half = CLOCK_PERIOD / 2
    edges = conversion_edges()
    points_p, points_n = [], []
    for k, (edge, common, sign) in enumerate(zip(edges, decision_common_modes(), signs)):
        change = edge - half
        for points, side in ((points_p, 1), (points_n, -1)):
            value = common + side * sign * HOLD_MV * 1e-3 / 2
            if k == 0:
                points.append(f"0 {value:.7f}")
            else:
                points.append(f"{change:.4e} {points[-1].split()[-1]} {change + EDGE:.4e} {value:.7f}")
    lines = [
        "* comparator and bit latches over one conversion",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f"vdd vdd 0 {vdd}",
        f"vbuf vbuf 0 {vdd}",
        f"vclk clk 0 pulse(0 {vdd} {edges[0]} {EDGE} {EDGE} {half - EDGE} {CLOCK_PERIOD})",
        f"vp sourcep 0 pwl({' '.join(points_p)})",
        f"vn sourcen 0 pwl({' '.join(points_n)})",
        "rp sourcep inp 60",
        "rn sourcen inn 60",
        "xcp inp 0 cap_cmim w=26.5u l=26.5u",
        "xcn inn 0 cap_cmim w=26.5u l=26.5u",
        "",
        "* CONTROLS",
        f"vclr clrsource 0 pwl(0 0 {edges[0] - half + late:.4e} 0 {edges[0] - half + late + EDGE:.4e} {vdd})",
        f"ven ensource 0 pwl(0 {vdd} {edges[0] - half + late:.4e} {vdd} {edges[0] - half + late + EDGE:.4e} 0 "
        f"{edges[6] + half + late:.4e} 0 {edges[6] + half + late + EDGE:.4e} {vdd} "
        f"{edges[7] - half + late:.4e} {vdd} {edges[7] - half + late + EDGE:.4e} 0 "
        f"{edges[10] + half + late:.4e} 0 {edges[10] + half + late + EDGE:.4e} {vdd})",
        "xbclr clrsource clr vbuf 0 logic_buffer",
        "xben ensource en vbuf 0 logic_buffer",
    ]
    for k, edge in enumerate(edges, start=1):
        lines += [
            f"vsel{k} sel{k}source 0 {control_pulse(edge - half + late, edge + half + late, vdd)}",
            f"xbsel{k} sel{k}source sel{k} vbuf 0 logic_buffer",
        ]
    bits = " ".join(f"dp{k}" for k in range(1, 12)) + " " + " ".join(f"dn{k}" for k in range(1, 12))
    lines += [
        "",
        "xdut inp inn clk en clr " + " ".join(f"sel{k}" for k in range(1, 12)) + f" {bits} vdd 0 comparator",
    ]
    lines += bit_loads() + [
        ".control",
        "set num_threads=1",
        f"tran 20p {edges[10] + CLOCK_PERIOD + half:.4e} 0 50p",
        "set wr_singlescale",
        "wrdata hold.txt " + " ".join(f"v({b})" for b in bits.split()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", edges[10] + CLOCK_PERIOD + 0.2e-9


def hold_errors(path, signs, read_at, vdd, decided_at=None):
    """Bit latches that do not hold exactly their own decision's side at read_at, and the highest level
    a cleared side reached, as a fraction of vdd, from its decision's end (decided_at) to read_at."""
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 23 or len(table) < 10 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} has an unexpected shape or value")
    if len(signs) != 11 or any(sign not in (1, -1) for sign in signs):
        raise ValueError("eleven decision signs of +1 or -1 are needed")
    if not table[0, 0] <= read_at <= table[-1, 0]:
        raise ValueError("the read time lies outside the record")
    time = table[:, 0]
    decided_at = [time[0]] * 11 if decided_at is None else list(decided_at)
    if len(decided_at) != 11 or any(t > read_at for t in decided_at):
        raise ValueError("eleven decision times before the read are needed")
    errors, cleared_max = 0, 0.0
    for k, sign in enumerate(signs):
        positive = np.interp(read_at, time, table[:, 1 + k]) > vdd / 2
        negative = np.interp(read_at, time, table[:, 12 + k]) > vdd / 2
        if (positive, negative) != (sign > 0, sign < 0):
            errors += 1
        cleared = table[:, 12 + k] if sign > 0 else table[:, 1 + k]
        window = (time >= decided_at[k]) & (time <= read_at)
        cleared_max = max(cleared_max, float(cleared[window].max()) / vdd)
    return errors, cleared_max


def run_hold(env):
    total, highest = 0, 0.0
    decided_at = [edge + CLOCK_PERIOD / 2 for edge in conversion_edges()]
    for name, signs in HOLD_PATTERNS.items():
        deck, read_at = hold_deck(env, signs)
        ngspice(env["folder"], f"hold_{name}", deck)
        (env["folder"] / "hold.txt").rename(env["folder"] / f"hold_{name}.txt")
        errors, cleared = hold_errors(env["folder"] / f"hold_{name}.txt", signs, read_at, env["vdd"], decided_at)
        total += errors
        highest = max(highest, cleared)
    return total, highest


# OFFSETS

def offsets_deck(env, trials):
    """One transient with the decisions of a conversion in order, each at its own trial input."""
    vdd = env["vdd"]
    commons = decision_common_modes()
    first_edge = 1.0e-9
    # cycle 8 of the frame has no comparison, so decision 8 follows an idle cycle as in the macro
    edges = [first_edge + k * CLOCK_PERIOD for k in range(7)] + [first_edge + (8 + k) * CLOCK_PERIOD for k in range(4)]
    stop = edges[-1] + CLOCK_PERIOD
    points_p, points_n = [], []
    for k, (edge, common, trial) in enumerate(zip(edges, commons, trials)):
        change = edge - 1.0e-9
        for points, sign in ((points_p, 1), (points_n, -1)):
            value = common + sign * trial * 1e-3 / 2
            if k == 0:
                points.append(f"0 {value:.7f}")
            else:
                points.append(f"{change:.4e} {points[-1].split()[-1]} {change + EDGE:.4e} {value:.7f}")
    enable = (f"pwl(0 {vdd} {edges[6] + 1.3e-9:.4e} {vdd} {edges[6] + 1.35e-9:.4e} 0 "
              f"{edges[7] - 1.2e-9:.4e} 0 {edges[7] - 1.15e-9:.4e} {vdd})")
    lines = [
        "* comparator offsets over one conversion",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f"vdd vdd 0 {vdd}",
        f"vclk clk 0 pulse(0 {vdd} {first_edge} {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE} {CLOCK_PERIOD})",
        f"ven en 0 {enable}",
        f"vp sourcep 0 pwl({' '.join(points_p)})",
        f"vn sourcen 0 pwl({' '.join(points_n)})",
        "* the top plates through the sampling switch's resistance",
        "rp sourcep inp 60",
        "rn sourcen inn 60",
        "xcp inp 0 cap_cmim w=26.5u l=26.5u",
        "xcn inn 0 cap_cmim w=26.5u l=26.5u",
        "xdut inp inn clk en setp setn vdd 0 comparator_core",
        "* eleven set stacks and their wire",
        "xsetp setp 0 cparasitic c=18f",
        "xsetn setn 0 cparasitic c=18f",
        ".control",
        "set num_threads=1",
        f"tran 50p {stop:.4e}",
        "set wr_singlescale",
        "wrdata offsets.txt v(clk) v(setp) v(setn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", edges


def read_decisions(path, edges, vdd):
    """Sign of each decision near the end of its high phase; a decision that has not settled fails."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 4:
        raise ValueError(f"{path} has an unexpected shape")
    time, positive, negative = table[:, 0], table[:, 2], table[:, 3]
    calls = []
    for edge in edges:
        at = edge + 1.15e-9
        high = np.interp(at, time, positive)
        low = np.interp(at, time, negative)
        if max(high, low) < SETTLED_FRACTION * vdd:
            raise ValueError(f"no decision had settled {1.15:.2f} ns after the edge at {edge * 1e9:.2f} ns")
        calls.append(high > low)
    return np.array(calls)


def run_offsets(env):
    folder = env["folder"]
    state = {"step": 0}

    def decide(trials):
        deck, edges = offsets_deck(env, trials)
        name = f"offsets{state['step']}"
        ngspice(folder, name, deck)
        (folder / "offsets.txt").rename(folder / f"{name}.txt")
        state["step"] += 1
        return read_decisions(folder / f"{name}.txt", edges, env["vdd"])

    return bisect(decide, 11, OFFSET_STEPS, OFFSET_SPAN_MV)


def main():
    env = environment()
    if env["seed"]:
        offsets = run_offsets(env)
        ratio, ratio_at, late, late_at = offset_changes(offsets)
        print("figures from the schematic netlist of the comparator core, mismatch sample " + env["seed"])
        for k, (common, value) in enumerate(zip(decision_common_modes(), offsets), start=1):
            print(f"decision {k} at {common:.4f} V: offset {value:+.2f} mV")
        print(f"offset_mv = {offsets[10]:.3f}")
        print(f"offset_ratio = {ratio:.4f}")
        print(f"offset_ratio_decision = {ratio_at}")
        print(f"late_offset_lsb = {late:.4f}")
        print(f"late_offset_decision = {late_at}")
        return
    times, labels, inputs, powers, exclusive, windows = run_resolve(env)
    noise = run_noise(env, windows)
    resets = run_reset_noise(env)
    held, cleared = run_hold(env)
    capacitances = run_cin(env)
    print("figures from the schematic netlist of the comparator, its bit latches and the bench's floating DAC")
    for label, value, applied in zip(labels, times, inputs):
        print(f"{label} ({applied:+.3f} mV at the inputs): " + ("late or wrong, or the first decision or the input was" if value is None else f"{value:.3f} ns"))
    print("equal inputs: " + ("no bit latch had both sides set" if exclusive else "a bit latch had both sides set"))
    print(f"power_uw = {1e6 * np.mean(powers):.2f}")
    print("noise: an estimate. The preamp's own noise comes from .noise with each preamp held halfway")
    print("through its integration and seen through that integration's window, because ngspice's devices")
    print("make no noise in transient. The reset noise is the kT/C of dq1/dq2 and di1/di2 on their")
    print("capacitance in reset (.ac), divided by the input-to-dq gain where the latch lets go (transient")
    print("at +-1 mV), with di's part carried to dq by the transfer of a charge put on di after reset.")
    parts = {}
    for path, common in NOISE_COMMON_MODES.items():
        reset = resets[path]
        parts[path] = (noise[path], reset["rms"])
        print(f"{path} pair at {common} V: {1e6 * noise[path]:.1f} uV rms over {1e9 * windows[path]:.3f} ns")
        print(f"  reset: dq {reset['dq_ff'][0]:.1f}/{reset['dq_ff'][1]:.1f} fF, di {reset['di_ff'][0]:.1f}/"
              f"{reset['di_ff'][1]:.1f} fF, gain {reset['gain']:.2f}, di to dq {reset['transfer']:.3f}, "
              f"{1e6 * reset['rms']:.1f} uV rms")
        print(f"  together {1e6 * math.hypot(*parts[path]):.1f} uV rms")
    total, path = total_noise(parts)
    print(f"noise_uv = {1e6 * total:.1f}")
    print(f"noisier path: {path}")
    print(f"input capacitance per side from a {CIN_STEP_MV:g} mV step of each input, clk high settled and clk low:")
    for common, phases in capacitances.items():
        print(f"{common} V: clk high {1e15 * phases['high']:.1f} fF, clk low {1e15 * phases['low']:.1f} fF")
    highest = {phase: max(c[phase] for c in capacitances.values()) for phase in ("high", "low")}
    print(f"cin_high_ff = {1e15 * highest['high']:.1f}")
    print(f"cin_low_ff = {1e15 * highest['low']:.1f}")
    print(f"cin_ff = {1e15 * max(highest.values()):.1f}")
    print("hold: two conversions of alternating decisions, the bits read one cycle after decision 11;")
    print("hold_cleared_max is the highest level of a cleared side after its decision, a fraction of vdd")
    print(f"hold_errors = {held}")
    print(f"hold_cleared_max = {cleared:.4f}")
    value, label = worst(times, labels)
    if not exclusive:
        print("resolve_ns = 99")
        print("a balanced comparator set both sides of a bit latch")
        return
    if value is None:
        print(f"resolve_ns = 99")
        print(f"the decision at {label} came late or wrong")
        return
    print(f"resolve_ns = {value:.4f}")
    print(f"slowest case: {label}")


if __name__ == "__main__":
    main()
