from dataclasses import dataclass

import numpy as np

SAMPLE_RATE = 50e6  # aggregate, Hz
CODE_MAX = 1023
QUANTIZATION_FLOOR = 1.0 / 12.0  # LSB^2
MINIMUM_SNR_DB = 20.0
MINIMUM_LENGTH = 1024
TONE_SHARE = 0.25  # least share of the power in the dominant tone's main lobe
MAIN_LOBE_BINS = 4  # half width of the 4-term Blackman-Harris main lobe
SEGMENTS = 2
SPREAD_LIMIT = 1e-12  # s
RESIDUAL_LIMIT = 1e-3  # of R'(Ts)
RESIDUAL_SKEW = 0.05e-12  # s
NOISE_LIMIT = 0.2e-12  # s, standard error from the quantization floor

DIFFERENTIATOR_HALF = 12  # 25 taps
DIFFERENTIATOR_BAND = 0.9  # fitted band, fraction of fs/2


# REFUSALS

class RecordRefused(ValueError):
    """A record that the estimator will not judge."""


class NonFiniteRecord(RecordRefused):
    """The record holds a NaN or an infinity."""


class NonNumericRecord(RecordRefused):
    """The record holds something other than numbers, such as text."""


class CodeOutOfRange(RecordRefused):
    """A code lies outside 0 to 1023."""


class TruncatedRecord(RecordRefused):
    """The record is odd in length or shorter than MINIMUM_LENGTH."""


class WeakSignal(RecordRefused):
    """The signal is less than 20 dB above the quantization floor."""


class RecordTooShort(RecordRefused):
    """The record is too short for its dominant frequency."""


class NoDominantTone(RecordRefused):
    """No tone stands out of the record's spectrum, so no length rule applies."""


class SegmentSpread(RecordRefused):
    """The skew differs between segments of the record by more than 1 ps."""


# DIFFERENTIATOR

def _design_differentiator():
    # Least squares on the relative error G/omega - 1, because the plain
    # criterion G - omega buys the band edge with a 5% error at 1 MHz.
    omega = np.linspace(1e-3, DIFFERENTIATOR_BAND * np.pi, 4000)
    lags = np.arange(1, DIFFERENTIATOR_HALF + 1)
    basis = -2.0 * np.sin(np.outer(omega, lags)) / omega[:, None]
    half, *_ = np.linalg.lstsq(basis, np.ones_like(omega), rcond=None)
    return np.concatenate([-half[::-1], [0.0], half])


DIFFERENTIATOR_TAPS = _design_differentiator()  # h[m] for m = -12 .. 12


def differentiator_response(omega):
    """G(omega) of the centred 25-tap differentiator, whose response is j*G.

    omega is in radians per sample, and the ideal differentiator has
    G = omega. G is zero at omega = pi.
    """
    omega = np.asarray(omega, dtype=float)
    response = np.zeros_like(omega)
    for lag in range(1, DIFFERENTIATOR_HALF + 1):
        tap = DIFFERENTIATOR_TAPS[DIFFERENTIATOR_HALF + lag]
        response -= 2.0 * tap * np.sin(lag * omega)
    return response


def _differentiate(x):
    # d[n] = sum_m h[m] x[n - m] for n = 12 .. len(x) - 13
    return np.convolve(x, DIFFERENTIATOR_TAPS, mode="valid")


# WINDOWS

def _hann(length):
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(length) / (length - 1))


def _blackman_harris(length):
    phase = 2.0 * np.pi * np.arange(length) / length
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


# LENGTH RULE

def _quarter_distance(frequency, sample_rate):
    quarter = sample_rate / 4.0
    return abs(frequency - quarter * np.round(frequency / quarter))


def _required_bins(frequency, sample_rate):
    omega = 2.0 * np.pi * frequency / sample_rate
    cotangent = abs(np.cos(omega) / np.sin(omega))
    residual = min(2.0 * np.pi * frequency * RESIDUAL_SKEW,
                   RESIDUAL_LIMIT / max(1.0, cotangent))
    roots = np.roots([np.pi, 0.0, -np.pi, -1.0 / residual])
    return float(max(root.real for root in roots if abs(root.imag) < 1e-9))


def minimum_length(frequency, power, sample_rate=SAMPLE_RATE):
    """Shortest record accepted for a tone at `frequency`, or None.

    power is the record's power in LSB^2 with the channel means removed. The
    record must meet two rules, and at least MINIMUM_LENGTH samples.

    The lag and cross products of a tone carry a term at twice its
    frequency, which over the sample pairs sits 4*df/fs cycles from zero. df
    is the distance of the tone from the nearest multiple of fs/4 (0, fs/4 or
    fs/2), so the term never averages out at those three points. A
    Hann-weighted average leaves at most r = 1/(pi*n*(n^2 - 1)) of a term n
    bins away. That residual moves the skew by r/omega and R'(Ts) by
    r*|cot(omega*Ts)| of itself, because R'(Ts) falls as sin(omega*Ts)
    towards 0 and fs/2. Each segment must therefore place the term n bins
    away, with r <= omega*0.05 ps and r*max(1, |cot(omega*Ts)|) <= 1e-3. A
    segment holds len/(2*SEGMENTS) pairs, so len >= SEGMENTS*n*fs/(2*df).

    The quantization floor q^2/12 alone leaves a standard error of
    2*sigma*sqrt(3/len)/(A*omega) in the skew for a tone of amplitude
    A = sqrt(2*power), so len >= 6*sigma^2/(power*omega^2*NOISE_LIMIT^2)
    keeps it under 0.2 ps, a fifth of the segment spread allowed.
    """
    distance = _quarter_distance(frequency, sample_rate)
    if distance <= 0.0 or power <= 0.0:
        return None
    bins = _required_bins(frequency, sample_rate)
    averaging = SEGMENTS * bins * sample_rate / (2.0 * distance)

    omega = 2.0 * np.pi * frequency
    noise = 6.0 * QUANTIZATION_FLOOR / (power * omega ** 2 * NOISE_LIMIT ** 2)

    samples = int(np.ceil(max(averaging, noise) / 2.0)) * 2
    return max(samples, MINIMUM_LENGTH)


# ESTIMATE

@dataclass(frozen=True)
class SkewEstimate:
    skew: float  # s, positive when channel B samples late
    difference: float  # D, LSB^2
    derivative: float  # corrected R'(Ts), LSB^2/s
    correction: float  # differentiator response over the ideal, weighted
    frequency: float  # dominant tone, Hz
    power: float  # LSB^2, channel means removed
    segment_skews: tuple  # s

    @property
    def spread(self):
        return max(self.segment_skews) - min(self.segment_skews)


def _remove_channel_means(x):
    x = x.copy()
    x[0::2] -= x[0::2].mean()
    x[1::2] -= x[1::2].mean()
    return x


def _mixing_terms(record):
    x = _remove_channel_means(record)
    slope = _differentiate(x)
    edge = DIFFERENTIATOR_HALF

    # pairs k whose samples 2k+1 and 2k+2 have a full differentiator output
    first = (edge + 1) // 2
    last = (len(x) - edge - 4) // 2
    pairs = np.arange(first, last + 1)
    a_before = x[2 * pairs]
    b = x[2 * pairs + 1]
    a_after = x[2 * pairs + 2]
    b_slope = slope[2 * pairs + 1 - edge]
    a_slope = slope[2 * pairs + 2 - edge]

    # A Hann taper rather than a plain mean, because its transform falls as
    # 1/n^3 instead of 1/n and the 2*omega terms then need far shorter records.
    weights = _hann(len(pairs))
    weights /= weights.sum()

    lag_late = np.dot(weights, a_before * b)  # R(Ts + dT)
    lag_early = np.dot(weights, b * a_after)  # R(Ts - dT)
    cross_late = np.dot(weights, a_before * b_slope)  # R'(Ts + dT)
    cross_early = np.dot(weights, b * a_slope)  # R'(Ts - dT)
    return lag_late - lag_early, 0.5 * (cross_late + cross_early)


def _spectrum(x, sample_rate):
    power = np.abs(np.fft.rfft(x * _blackman_harris(len(x)))) ** 2
    frequency = np.fft.rfftfreq(len(x), 1.0 / sample_rate)
    return frequency, power


def _dominant_frequency(frequency, power):
    peak = int(np.argmax(power[1:])) + 1
    shift = 0.0
    if peak < len(power) - 1:
        left, centre, right = np.log(power[peak - 1:peak + 2] + 1e-300)
        curvature = left - 2.0 * centre + right
        if curvature < 0.0:
            shift = 0.5 * (left - right) / curvature
    return frequency[peak] + shift * (frequency[1] - frequency[0])


def _correction(frequency, power, sample_rate):
    # Each bin is weighted by its share of R'(Ts), power*omega*sin(omega*Ts),
    # so the correction is exact for any mix of tones, not for one alone.
    omega = 2.0 * np.pi * frequency / sample_rate
    share = power * np.sin(omega)
    return float(np.dot(share, differentiator_response(omega))
                 / np.dot(share, omega))


def _validate(codes):
    raw = np.asarray(codes)
    if raw.dtype.kind not in "iuf":
        raise NonNumericRecord(f"record holds values of type {raw.dtype}, not numbers")
    x = np.array(raw, dtype=float)
    if x.ndim != 1:
        raise RecordRefused(f"record must be one-dimensional, not of shape {x.shape}")
    finite = np.isfinite(x)
    if not finite.all():
        where = int(np.flatnonzero(~finite)[0])
        raise NonFiniteRecord(f"sample {where} is {x[where]}, not a code")
    outside = (x < 0) | (x > CODE_MAX)
    if outside.any():
        where = int(np.flatnonzero(outside)[0])
        raise CodeOutOfRange(
            f"sample {where} holds code {x[where]:g}, outside 0 to {CODE_MAX}")
    if len(x) % 2:
        raise TruncatedRecord(
            f"record has an odd length ({len(x)}), so one channel lost a sample")
    if len(x) < MINIMUM_LENGTH:
        raise TruncatedRecord(
            f"record has {len(x)} samples, fewer than {MINIMUM_LENGTH}")
    return x


def estimate_skew(codes, sample_rate=SAMPLE_RATE):
    """Timing skew of channel B against channel A from an interleaved record.

    codes holds 10-bit output codes with channel A on the even samples and
    channel B on the odd ones. The skew is in seconds and is positive when
    channel B samples late, so B's sample n is taken at n*Ts + skew.

    The method is the bilateral digital-mixing estimator of M. Guo et al., "A
    5 GS/s 29 mW Interleaved SAR ADC With 48.5 dB SNDR Using Digital-Mixing
    Background Timing-Skew Calibration for Direct Sampling Applications",
    IEEE Access, 2020, section III. D = R(Ts + dT) - R(Ts - dT) comes from the
    lag products of each B sample with the A samples before and after it.
    R'(Ts) is the mean of two cross products: each A sample with the
    differentiator's output at the B sample after it, and each B sample with
    the output at the A sample after it. Then dT = D / (2 R'(Ts)).

    The 25-tap differentiator reads low near fs/2 (about half the ideal at
    24 MHz), so R'(Ts) is divided by its response over the ideal, averaged
    over the record's own spectrum.

    Raises a subclass of RecordRefused for a record it cannot judge.
    """
    x = _validate(codes)
    sample_period = 1.0 / sample_rate

    centred = _remove_channel_means(x)
    power = float(np.mean(centred ** 2))
    snr_db = 10.0 * np.log10(power / QUANTIZATION_FLOOR) if power > 0.0 else -np.inf
    if snr_db < MINIMUM_SNR_DB:
        raise WeakSignal(
            f"signal is {snr_db:.1f} dB above the quantization floor, "
            f"{MINIMUM_SNR_DB:.0f} dB are needed")

    bins, spectrum = _spectrum(centred, sample_rate)
    peak = int(np.argmax(spectrum[1:])) + 1
    lobe = spectrum[max(peak - MAIN_LOBE_BINS, 1):peak + MAIN_LOBE_BINS + 1].sum()
    share = lobe / spectrum[1:].sum()
    if share < TONE_SHARE:
        raise NoDominantTone(
            f"the strongest tone holds {100 * share:.1f}% of the record's power, "
            f"{100 * TONE_SHARE:.0f}% are needed")
    tone = _dominant_frequency(bins, spectrum)
    needed = minimum_length(tone, power, sample_rate)
    if needed is None:
        raise RecordTooShort(
            f"dominant tone at {tone / 1e6:.4f} MHz is a multiple of fs/4, "
            "where no record length averages the lag products")
    if len(x) < needed:
        raise RecordTooShort(
            f"dominant tone at {tone / 1e6:.4f} MHz needs {needed} samples, "
            f"the record has {len(x)}")

    correction = _correction(bins, spectrum, sample_rate)

    def skew_of(record):
        difference, slope = _mixing_terms(record)
        derivative = slope / sample_period / correction
        with np.errstate(divide="ignore", invalid="ignore"):
            return difference / (2.0 * derivative), difference, derivative

    skew, difference, derivative = skew_of(x)
    if not np.isfinite(skew):
        raise WeakSignal("R'(Ts) vanishes, so the skew is undefined")

    # Two segments, because the range of four refuses good 16384-sample
    # records on noise alone (doc/failures/skew_segment_refusals.rst).
    length = len(x) // SEGMENTS // 2 * 2
    segment_skews = tuple(
        float(skew_of(x[i * length:(i + 1) * length])[0]) for i in range(SEGMENTS))
    estimate = SkewEstimate(float(skew), float(difference), float(derivative),
                            correction, float(tone), power, segment_skews)
    if not estimate.spread <= SPREAD_LIMIT:
        raise SegmentSpread(
            f"skew differs by {estimate.spread * 1e12:.2f} ps between the "
            f"record's {SEGMENTS} segments, more than "
            f"{SPREAD_LIMIT * 1e12:.0f} ps")
    return estimate
