"""ADC measurements"""

from dataclasses import dataclass

import numpy as np

HARMONIC_ORDERS = (2, 3, 4, 5)


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    sfdr_db: float
    enob_bits: float
    signal_bin: int
    power: np.ndarray
    harmonic_bins: dict
    harmonic_dbc: dict


@dataclass(frozen=True)
class SineFit:
    amplitude: float
    phase: float
    offset: float
    residual_rms: float


@dataclass(frozen=True)
class Linearity:
    dnl_lsb: np.ndarray
    inl_lsb: np.ndarray
    dnl_max_lsb: float
    inl_max_lsb: float


def _finite_record(values, minimum_length, what):
    record = np.asarray(values, dtype=float)
    if record.ndim != 1 or record.size < minimum_length:
        raise ValueError(f"{what} needs a 1-D record of at least {minimum_length} values")
    if not np.all(np.isfinite(record)):
        raise ValueError(f"{what} got a non-finite value")
    return record


def power_spectrum(samples):
    """Mean-square power of each bin from DC to Nyquist, rectangular window."""
    record = _finite_record(samples, 4, "power_spectrum")
    length = record.size
    power = np.abs(np.fft.rfft(record)) ** 2 / length**2

    # fold the negative frequencies in, except at DC and an even record's Nyquist bin
    power[1:] *= 2
    if length % 2 == 0:
        power[-1] /= 2
    return power


def alias_bin(frequency_bin, length):
    """Bin onto which a tone at frequency_bin falls after sampling."""
    folded = frequency_bin % length
    return min(folded, length - folded)


def spectrum(samples, signal_bin=None):
    """SNDR, SFDR and harmonics of a coherent record; the DC bin is excluded."""
    power = power_spectrum(samples)
    length = len(samples)
    last_bin = power.size - 1

    # find the carrier
    if signal_bin is None:
        signal_bin = 1 + int(np.argmax(power[1:]))
    if not 1 <= signal_bin <= last_bin:
        raise ValueError(f"signal bin {signal_bin} is outside 1..{last_bin}")
    signal = power[signal_bin]
    if signal <= 0:
        raise ValueError("the record has no power at the signal bin")

    # split noise and distortion from the carrier
    others = np.delete(power, [0, signal_bin])
    noise_and_distortion = others.sum()
    largest_spur = others.max()

    # locate the aliased harmonics
    harmonic_bins = {}
    harmonic_dbc = {}
    for order in HARMONIC_ORDERS:
        index = alias_bin(order * signal_bin, length)
        harmonic_bins[order] = index
        if index in (0, signal_bin):
            # a harmonic on DC or on the carrier can't be told apart
            harmonic_dbc[order] = float("nan")
        else:
            harmonic_dbc[order] = _decibels(power[index] / signal)

    sndr_db = _decibels(signal / noise_and_distortion)
    return Spectrum(
        sndr_db=sndr_db,
        sfdr_db=_decibels(signal / largest_spur),
        enob_bits=(sndr_db - 1.76) / 6.02,
        signal_bin=signal_bin,
        power=power,
        harmonic_bins=harmonic_bins,
        harmonic_dbc=harmonic_dbc,
    )


def sine_fit(samples, cycles_per_sample):
    """Least-squares fit of A sin(2 pi f n + phase) + offset at a known frequency f (cycles a sample)."""
    record = _finite_record(samples, 4, "sine_fit")
    if not 0 < cycles_per_sample < 0.5:
        raise ValueError("the fit frequency must lie between 0 and half the sample rate")
    angle = 2 * np.pi * cycles_per_sample * np.arange(record.size)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(record.size)])
    (sine_part, cosine_part, offset), *_ = np.linalg.lstsq(basis, record, rcond=None)
    amplitude = float(np.hypot(sine_part, cosine_part))
    if not amplitude > 1e-9 * max(1.0, float(np.max(np.abs(record)))):
        raise ValueError("the record holds no tone at the fit frequency")
    residual = record - basis @ np.array([sine_part, cosine_part, offset])
    return SineFit(
        amplitude=amplitude,
        phase=float(np.arctan2(cosine_part, sine_part)),
        offset=float(offset),
        residual_rms=float(np.sqrt(np.mean(residual**2))),
    )


def code_full_scale(input_amplitude, code_amplitude, n_bits):
    """Full scale, peak to peak in the input's unit, of a converter whose codes show code_amplitude
    (in LSB) for a sine of input_amplitude (peak): 2**n_bits LSB."""
    if not input_amplitude > 0 or not code_amplitude > 0:
        raise ValueError("both amplitudes must be positive")
    return 2**n_bits * input_amplitude / code_amplitude


def _decibels(ratio):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(ratio))


def dnl_inl_transitions(transition_levels, lsb=None):
    """DNL and INL from code transition levels T[1] .. T[M], indexed by code.

    Transition T[k] is the lower edge of code k, so the codes run from 0 to M.
    The reference line passes through T[1] with slope lsb, which defaults to
    the end-point slope (T[M] - T[1]) / (M - 1). The end codes have no width,
    so their DNL is NaN, and so is the INL of code 0.
    """
    levels = _finite_record(transition_levels, 3, "dnl_inl_transitions")
    count = levels.size
    if lsb is None:
        lsb = (levels[-1] - levels[0]) / (count - 1)
    if not lsb > 0:
        raise ValueError("the LSB must be positive; are the transitions in rising order?")

    dnl = np.full(count + 1, np.nan)
    dnl[1:-1] = np.diff(levels) / lsb - 1

    inl = np.full(count + 1, np.nan)
    inl[1:] = (levels - levels[0]) / lsb - np.arange(count)

    return Linearity(
        dnl_lsb=dnl,
        inl_lsb=inl,
        dnl_max_lsb=float(np.nanmax(np.abs(dnl))),
        inl_max_lsb=float(np.nanmax(np.abs(inl))),
    )


def sine_transition_levels(codes, n_bits):
    """Transition levels of a sine-wave code histogram in units of its amplitude.

    T[k] = -cos(pi * H_c[k-1] / S), where H_c is the cumulative histogram and
    S the number of samples. The offset and amplitude of the sine cancel in
    DNL and INL, so they are left out.
    """
    codes = np.asarray(codes)
    code_count = 2**n_bits
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("the histogram needs a 1-D record of codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be whole numbers")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= code_count:
        raise ValueError(f"codes must lie in 0..{code_count - 1}")

    # require both end codes, because the sine must overdrive the range
    histogram = np.bincount(codes, minlength=code_count)
    if histogram[0] == 0 or histogram[-1] == 0:
        raise ValueError("the sine does not reach both end codes")

    cumulative = np.cumsum(histogram)[:-1]
    return -np.cos(np.pi * cumulative / codes.size)


def dnl_inl_histogram(codes, n_bits):
    """DNL and INL from a sine-wave code histogram, end codes dropped."""
    return dnl_inl_transitions(sine_transition_levels(codes, n_bits))


def step_spread(steps):
    """Sample standard deviation (ddof = 1) over the mean."""
    steps = _finite_record(steps, 2, "step_spread")
    mean = steps.mean()
    if not mean > 0:
        raise ValueError("the mean step must be positive")
    return float(steps.std(ddof=1) / mean)


def worst(values):
    """Value of largest magnitude, with its sign."""
    values = _finite_record(values, 1, "worst")
    return float(values[np.argmax(np.abs(values))])
