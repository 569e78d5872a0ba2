# ------------------------------------------------------------------------------
# spectra.py  SNDR, IMD3, noise and tones of the model's records
# ------------------------------------------------------------------------------

from math import gcd

import numpy as np

from measure.waveform import MeasureError

HALF_SCALE = 127.5


def sndr_db(record, tone_bin, nyquist_bin):
    """Tone power over everything else from the first bin to nyquist_bin, whole periods, no window."""
    record = np.asarray(record, dtype=float)
    if not 0 < tone_bin <= nyquist_bin <= len(record) // 2:
        raise MeasureError("tone or Nyquist bin out of range")
    power = np.abs(np.fft.rfft(record)) ** 2
    # a bin below N/2 stands for two of the two-sided spectrum, the bin at N/2 for one
    weight = np.where(np.arange(len(power)) * 2 == len(record), 1.0, 2.0)
    band = (power * weight)[1:nyquist_bin + 1]
    tone = band[tone_bin - 1]
    rest = band.sum() - tone
    if tone == 0.0 or rest == 0.0:
        raise MeasureError("no tone or nothing beside it")
    return 10.0 * np.log10(tone / rest)


def odd_primes(limit):
    """Primes from 3 to limit. 2 shares a factor with a power-of-two record."""
    sieve = np.ones(limit + 1, dtype=bool)
    sieve[:2] = False
    for number in range(2, int(limit ** 0.5) + 1):
        if sieve[number]:
            sieve[number * number::number] = False
    return [int(number) for number in np.flatnonzero(sieve) if number > 2]


def nearest_prime(target, limit):
    primes = odd_primes(limit)
    if not primes:
        raise MeasureError("no odd prime below the limit")
    return min(primes, key=lambda prime: (abs(prime - target), prime))


# ------------------------------------------------------------------------------
# Two-tone intermodulation
# ------------------------------------------------------------------------------

def fold(bins, size):
    """Integer frequencies in bins of a size-point record, folded into 0 to size / 2."""
    bins = np.mod(np.asarray(bins, dtype=int), size)
    return np.minimum(bins, size - bins)


def third_order_products(low, high, size):
    """Bins of 2 f1 - f2 and 2 f2 - f1, folded."""
    return fold([2 * low - high, 2 * high - low], size)


def clean_pair(low, high, size):
    """True if both third-order products stand alone.

    Neither may fall on DC, Nyquist, a tone, the other product, or a harmonic
    or product of second or third order, which would add to it.
    """
    products = [int(bin_) for bin_ in third_order_products(low, high, size)]
    others = fold([0, size // 2, low, high, 2 * low, 2 * high, low + high, high - low,
                   3 * low, 3 * high, 2 * low + high, 2 * high + low], size)
    return products[0] != products[1] and not set(products) & set(others.tolist())


def tone_pairs(samples, limit, spacing, count):
    """count pairs of odd, coprime cycle counts, spaced spacing[0] to spacing[1] bins.

    Their centres step evenly up to limit, each the nearest clean pair to its target.
    """
    low_spacing, high_spacing = spacing
    if not 0 < low_spacing <= high_spacing or count < 1 or limit + high_spacing >= samples // 2:
        raise MeasureError("tone pair spacing, count or limit out of range")
    candidates = [(low, low + step) for step in range(low_spacing, high_spacing + 1)
                  for low in range(1, limit - step // 2 + 1, 2)
                  if step % 2 == 0 and gcd(low, low + step) == 1 and clean_pair(low, low + step, samples)]
    if not candidates:
        raise MeasureError("no clean tone pair")
    pairs = []
    for index in range(1, count + 1):
        target = limit * index / count
        pairs.append(min(candidates, key=lambda pair: (abs(sum(pair) / 2 - target), pair[1] - pair[0], pair[0])))
    return pairs


def two_tone_codes(samples, low, high):
    """Two equal tones of half full scale each (-6 dBFS), codes 0 to 255."""
    phase = 2.0 * np.pi * np.arange(samples) / samples
    level = HALF_SCALE + 0.5 * HALF_SCALE * (np.sin(low * phase) + np.sin(high * phase))
    return np.clip(np.floor(level + 0.5), 0, 255).astype(int)


def imd3_dbc(record, low, high):
    """Larger third-order product, folded, in dBc of the weaker tone, whole periods, no window."""
    record = np.asarray(record, dtype=float)
    size = record.size
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise MeasureError("record is not one row of numbers")
    if not 0 < low < high < size // 2:
        raise MeasureError("tone bins out of range")
    if not clean_pair(low, high, size):
        raise MeasureError(f"a third-order product of bins {low} and {high} falls on another")
    magnitude = np.abs(np.fft.rfft(record))
    if set(np.argsort(magnitude[1:])[-2:] + 1) != {low, high}:
        raise MeasureError(f"bins {low} and {high} are not the record's two largest")
    tone = min(magnitude[low], magnitude[high])
    worst = magnitude[third_order_products(low, high, size)].max()
    return 20.0 * np.log10(max(worst, tone * 1e-15) / tone)


# ------------------------------------------------------------------------------
# Noise density
# ------------------------------------------------------------------------------

def density_dbc_hz(density, amplitude):
    """One-sided density in V^2/Hz against a sine of peak amplitude in V."""
    if not (np.isfinite(density) and np.isfinite(amplitude)) or density <= 0.0 or amplitude <= 0.0:
        raise MeasureError("noise density and tone amplitude must be positive numbers")
    return 10.0 * np.log10(density / (amplitude ** 2 / 2.0))


def quantization_density_dbc_hz(bits, rate):
    """Floor of an ideal converter of bits, spread evenly up to rate / 2, against a full-scale sine.

    The step is full scale over 2^bits, so the noise over the first Nyquist
    zone is 6.02 bits + 1.76 dB below the sine.
    """
    if bits < 1 or not rate > 0.0:
        raise MeasureError("bits and rate must be positive")
    return -10.0 * np.log10(1.5 * 4.0 ** bits) - 10.0 * np.log10(rate / 2.0)
