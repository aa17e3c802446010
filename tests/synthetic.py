import numpy as np

SAMPLE_RATE = 50e6
SPAN = 1.6  # V peak to peak
LSB = SPAN / 1024


def _is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, int(number ** 0.5) + 1))


def coherent_frequency(nominal, samples):
    """Frequency nearest `nominal` with a prime number of cycles in the record.

    A tone at a simple fraction of fs (24 MHz is 12/25 of it) visits a few
    dozen phases, so its quantization error repeats and never averages.
    """
    cycles = int(round(nominal * samples / SAMPLE_RATE))
    for distance in range(samples):
        for candidate in (cycles - distance, cycles + distance):
            if _is_prime(candidate) and 2 * candidate < samples:
                return candidate * SAMPLE_RATE / samples
    raise ValueError(f"no prime cycle count near {nominal} Hz")


def quantize(volts):
    return np.clip(np.floor(volts / LSB) + 512, 0, 1023).astype(np.int64)


def tone_record(frequency, samples, seed, skew_b=0.0, skew_a=0.0, phase=None,
                level_dbfs=-1.0, noise_lsb=0.0):
    """Interleaved codes of an ideal 10-bit converter, channel A on even samples."""
    rng = np.random.default_rng(seed)
    if phase is None:
        phase = rng.uniform(0.0, 2.0 * np.pi)
    index = np.arange(samples)
    times = index / SAMPLE_RATE + np.where(index % 2, skew_b, skew_a)
    amplitude = SPAN / 2 * 10 ** (level_dbfs / 20)
    volts = amplitude * np.cos(2 * np.pi * frequency * times + phase)
    volts = volts + noise_lsb * LSB * rng.standard_normal(samples)
    return quantize(volts)
