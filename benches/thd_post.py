#!/usr/bin/env python3
"""Held-sample THD from the samples that benches/thd.sp writes into $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

SAMPLES = 32
FUNDAMENTAL_BIN = 1        # 25 MS/s x 31/32 aliases to one cycle in 32 samples
HARMONICS = range(2, 11)


class GarbledSamples(Exception):
    pass


def read_samples(path):
    """Return (early, late) from a wrdata file of index, early, index, late."""
    path = Path(path)
    if not path.is_file():
        raise GarbledSamples(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise GarbledSamples(f"{path} is not a table of numbers: {error}") from None
    if table.shape != (SAMPLES, 4):
        raise GarbledSamples(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, not {SAMPLES} of 4")
    if not np.all(np.isfinite(table)):
        raise GarbledSamples(f"{path} holds a value that is not finite")
    index = np.arange(SAMPLES)
    if not (np.array_equal(table[:, 0], index) and np.array_equal(table[:, 2], index)):
        raise GarbledSamples(f"{path} does not number its rows 0 to {SAMPLES - 1}")
    return table[:, 1], table[:, 3]


def thd_dbc(samples, fundamental_bin=FUNDAMENTAL_BIN):
    """THD of a coherent record: harmonics 2 to 10, folded into the first Nyquist zone."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if np.argmax(power[1:]) + 1 != fundamental_bin:
        raise GarbledSamples(f"the largest tone is in bin {np.argmax(power[1:]) + 1}, not in bin {fundamental_bin}")
    bins = set()
    for harmonic in HARMONICS:
        folded = harmonic * fundamental_bin % count
        folded = min(folded, count - folded)
        if folded not in (0, fundamental_bin):
            bins.add(folded)
    distortion = sum(power[b] for b in bins)
    if distortion <= 0:
        raise GarbledSamples("the harmonics hold no power at all, which no simulation gives")
    return 10 * math.log10(distortion / power[fundamental_bin])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("thd_post: SIGNOFF_DIR is not set")
    try:
        early, late = read_samples(Path(folder) / "thd_samples.txt")
        early_dbc, late_dbc = thd_dbc(early), thd_dbc(late)
    except GarbledSamples as error:
        sys.exit(f"thd_post: {error}")
    print(f"thd_early_dbc = {early_dbc:.3f}")
    print(f"thd_late_dbc = {late_dbc:.3f}")
    print(f"thd_dbc = {max(early_dbc, late_dbc):.3f}")


if __name__ == "__main__":
    main()
