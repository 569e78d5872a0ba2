# ------------------------------------------------------------------------------
# spectra.py  SNDR and tone choice of the model's long records
# ------------------------------------------------------------------------------

import numpy as np

from measure.waveform import MeasureError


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
