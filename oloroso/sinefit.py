import argparse
import sys
from typing import NamedTuple

import numpy as np


class SineFitError(ValueError):
    """Samples that a sine fit cannot use."""


class SineFit(NamedTuple):
    amplitude: float
    phase: float  # rad, code = amplitude*cos(w*t + phase) + offset
    offset: float
    residual_rms: float


def _check(codes, times, freq):
    codes = np.asarray(codes, dtype=float)
    times = np.asarray(times, dtype=float)
    if codes.ndim != 1 or times.ndim != 1:
        raise SineFitError("codes and times must be one-dimensional")
    if len(codes) != len(times):
        raise SineFitError(f"{len(codes)} codes against {len(times)} times")
    if len(codes) < 4:
        raise SineFitError(f"{len(codes)} samples, a three-parameter fit needs 4 or more")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(times))):
        raise SineFitError("codes or times hold a non-finite value")
    if not (np.isfinite(freq) and freq > 0.0):
        raise SineFitError(f"frequency {freq} Hz must be finite and positive")
    return codes, times


def fit(codes, times, freq):
    """Three-parameter least-squares sine fit at a known frequency.

    Fits code[n] ~ A*cos(w*t[n]) + B*sin(w*t[n]) + C as in IEEE Std 1241 and
    returns a SineFit. residual_rms divides by n - 3, the degrees of freedom left by the fit.
    """
    codes, times = _check(codes, times, freq)

    # times relative to the first one, to keep w*t small for long records
    angle = 2.0 * np.pi * freq * (times - times[0])
    design = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (a, b, c), _, rank, _ = np.linalg.lstsq(design, codes, rcond=None)
    if rank < 3:
        raise SineFitError("the sample times cannot separate a sine from an offset "
                           "at this frequency")

    residual = codes - design @ np.array([a, b, c])
    phase = np.arctan2(-b, a) - 2.0 * np.pi * freq * times[0]
    phase = float(np.angle(np.exp(1j * phase)))
    return SineFit(float(np.hypot(a, b)), phase, float(c),
                   float(np.sqrt(np.sum(residual ** 2) / (len(codes) - 3))))


def code_error(codes, times, freq, ideal_amplitude_lsb):
    """Return (code_error_lsb, gain) of a converted sine.

    code_error_lsb is the rms residual of the fit and gain is the fitted
    amplitude over ideal_amplitude_lsb, the applied amplitude in LSB.
    """
    if not (np.isfinite(ideal_amplitude_lsb) and ideal_amplitude_lsb > 0.0):
        raise SineFitError(f"ideal amplitude {ideal_amplitude_lsb} LSB must be positive")
    result = fit(codes, times, freq)
    return result.residual_rms, result.amplitude / ideal_amplitude_lsb


# COMMAND LINE

def read_record(path):
    """Read a two-column text file of time (s) and code, one sample a line."""
    times = []
    codes = []
    with open(path, encoding="ascii") as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise SineFitError(f"{path}:{number}: {len(fields)} columns, expected 2")
            try:
                time, code = float(fields[0]), float(fields[1])
            except ValueError:
                raise SineFitError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            times.append(time)
            codes.append(code)
    if not codes:
        raise SineFitError(f"{path}: no samples")
    return np.array(times), np.array(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m oloroso.sinefit",
        description="Code error and gain of a converted sine from a file of "
                    "time (s) and code.")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True, help="sine frequency, Hz")
    parser.add_argument("--amplitude", type=float, required=True,
                        help="ideal amplitude, LSB")
    arguments = parser.parse_args(argv)

    try:
        times, codes = read_record(arguments.file)
        error, gain = code_error(codes, times, arguments.freq, arguments.amplitude)
    except (OSError, UnicodeDecodeError, SineFitError) as problem:
        print(f"sinefit: {problem}", file=sys.stderr)
        return 1

    print(f"code_error_lsb = {error:.6g}")
    print(f"gain = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
