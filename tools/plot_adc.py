#!/usr/bin/env python3
"""Plot the adc bench's codes against their three-parameter sine fit."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from oloroso import sinefit  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("codes", help="codes.txt of an adc run: sampling time, channel, code")
    parser.add_argument("output")
    parser.add_argument("--freq", type=float, default=11e6)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    table = np.loadtxt(args.codes, ndmin=2)
    if table.shape[1] != 3:
        sys.exit(f"{args.codes}: three columns expected")
    times, channels, codes = table[:, 0], table[:, 1], table[:, 2]
    result = sinefit.fit(codes, times, args.freq)
    dense = np.linspace(times[0], times[-1], 400)
    curve = result.amplitude * np.cos(2 * np.pi * args.freq * dense + result.phase) + result.offset
    fitted = result.amplitude * np.cos(2 * np.pi * args.freq * times + result.phase) + result.offset

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, height_ratios=[2, 1])
    top.plot(dense * 1e9, curve, color="0.6", linewidth=1, label="sine fit")
    for channel, marker in ((0, "o"), (1, "s")):
        chosen = channels == channel
        top.plot(times[chosen] * 1e9, codes[chosen], marker, markersize=4, linestyle="none", label=f"channel {'AB'[channel]}")
        bottom.plot(times[chosen] * 1e9, codes[chosen] - fitted[chosen], marker, markersize=4, linestyle="none")
    top.set_ylabel("code")
    top.legend(loc="lower left", fontsize=8)
    top.set_title(args.title, fontsize=9)
    bottom.axhline(0, color="0.6", linewidth=1)
    bottom.set_ylabel("residual (LSB)")
    bottom.set_xlabel("sampling time (ns)")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
