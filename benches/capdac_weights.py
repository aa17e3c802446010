#!/usr/bin/env python3
"""Capacitor DAC weights of one side, each bit driven alone in a small-signal run."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from core_nets import MissingNet  # noqa: E402
from top_plate import top_plate_load  # noqa: E402

BITS = 10
UNITS = 511                # the weights besides the dummy unit


class BenchError(Exception):
    pass


def deck(header, netlist, netlist_text, vdd, vcm):
    bottoms = " ".join(f"b{k}" for k in range(1, BITS + 1))
    lines = [
        "* capacitor DAC weights",
        f'.include "{header}"',
        f'.include "{netlist}"',
        top_plate_load(netlist_text, "topap", "top_load"),
        "",
        "* CAPACITOR DAC AND ITS TOP-PLATE LOAD",
        "* the comparator with clk low, as it stands when it fires; the other side's plate is held",
        f"xdac top {bottoms} 0 capdac",
        "xload top 0 vcm top_load",
        "xcmp top vcm 0 vdd setp setn vdd 0 comparator_core",
        "rtop top vcm 1e12",
        f"vdd vdd 0 {vdd}",
        f"vcm vcm 0 {vcm}",
        "",
        "* BOTTOM PLATES",
    ]
    lines += [f"vb{k} b{k} 0 dc 0 ac 0" for k in range(1, BITS + 1)]
    lines += ["", ".control", "set num_threads=1"]
    # each ac run opens a plot of its own, so every response is echoed as it comes
    for k in range(1, BITS + 1):
        lines += [
            f"alter @vb{k}[acmag] = 1",
            "ac lin 1 1meg 1meg",
            "let response = mag(v(top))",
            f'echo "response_{k} = $&response"',
            f"alter @vb{k}[acmag] = 0",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def responses(text):
    found = dict(re.findall(r"(?m)^response_(\d+) = (\S+)", text))
    if sorted(found, key=int) != [str(k) for k in range(1, BITS + 1)]:
        raise BenchError(f"responses of bits {sorted(found, key=int)} in the log, {BITS} wanted")
    values = [float(found[str(k)]) for k in range(1, BITS + 1)]
    if not all(0 < value < 1 for value in values):
        raise BenchError(f"a response outside 0 to 1: {values}")
    return values


def figures(values):
    """Weights in units of 511, the bits' share of the top plate, and the rest of the top plate
    (dummy unit excluded) over the 512 units.

    The top plate sees every unit in series with the rest, so its response to bit k alone is C_k
    over the whole top-plate capacitance, load included."""
    total = sum(values)
    result = {f"weight_{k}": UNITS * value / total for k, value in enumerate(values, start=1)}
    result["bit_share"] = total
    result["top_parasitic_ratio"] = UNITS / (UNITS + 1) / total - 1
    return result


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd, vcm = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"])
        (folder / "capdac_weights.cir").write_text(deck(header, netlist, Path(netlist).read_text(), vdd, vcm))
        run = subprocess.run(["ngspice", "-b", "capdac_weights.cir"], cwd=folder, capture_output=True, text=True)
        text = run.stdout + run.stderr
        (folder / "ngspice.log").write_text(text)
        if run.returncode != 0:
            raise BenchError("ngspice failed:\n" + text[-2000:])
        result = figures(responses(text))
    except (BenchError, MissingNet, OSError, KeyError, ValueError) as error:
        sys.exit(f"capdac_weights: {error}")
    print("figures from the capdac and comparator schematics with the switch and wiring of the extracted core")
    for name, value in result.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
