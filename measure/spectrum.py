# ------------------------------------------------------------------------------
# spectrum.py  coherent SFDR on a uniform grid
# ------------------------------------------------------------------------------

import numpy as np
from scipy import optimize

from measure.waveform import MeasureError


def uniform(time, value, start, period, periods, points):
    """Linear interpolation of a waveform onto points per period over whole periods."""
    grid = start + period * np.arange(periods * points) / points
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("record does not cover the window")
    return np.interp(grid, time, value)


def zero_order_hold(codes, points):
    return np.repeat(np.asarray(codes, dtype=float), points)


def sfdr_dbc(record, tone_bin, nyquist_bin):
    """SFDR from the first bin to nyquist_bin, no window, record of whole periods.

    The fundamental sits at tone_bin. DC is left out.
    """
    if not 0 < tone_bin <= nyquist_bin < len(record) // 2 + 1:
        raise MeasureError("tone or Nyquist bin out of range")
    magnitude = np.abs(np.fft.rfft(np.asarray(record, dtype=float)))
    spurs = np.delete(magnitude[1:nyquist_bin + 1], tone_bin - 1)
    worst = spurs.max()
    if magnitude[tone_bin] == 0.0 or worst == 0.0:
        raise MeasureError("no tone or no spur to compare")
    return 20.0 * np.log10(magnitude[tone_bin] / worst)


def fit_zero_order_hold(record, codes, nyquist_bin, points):
    """Gain, offset and delay (in grid points) that best map the hold of codes onto record.

    The fit weighs bins 1 to nyquist_bin, so the shape of each step inside its
    period does not pull it. The delay is sought within one sample either way,
    because a tone delayed by half its period fits as well with the gain negated.
    Returns the fit and the complex residual from DC to nyquist_bin.
    """
    record = np.asarray(record, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 4 or record.shape != (codes.size * points,):
        raise MeasureError("record is not one hold per code")
    if not (np.all(np.isfinite(record)) and np.all(np.isfinite(codes))):
        raise MeasureError("record or codes hold a non-number")
    if not 0 < nyquist_bin < record.size // 2 + 1:
        raise MeasureError("Nyquist bin out of range")

    size = record.size
    measured = np.fft.rfft(record)[:nyquist_bin + 1]
    ideal = np.fft.rfft(zero_order_hold(codes, points))[:nyquist_bin + 1]
    bins = np.arange(nyquist_bin + 1)

    def residual(delay):
        shifted = ideal * np.exp(-2j * np.pi * bins * delay / size)
        gain = np.real(np.vdot(shifted[1:], measured[1:])) / np.real(np.vdot(shifted[1:], shifted[1:]))
        return gain, shifted, measured - gain * shifted

    def energy(delay):
        return float(np.sum(np.abs(residual(delay)[2][1:]) ** 2))

    # coarse search over whole grid points, then refined
    coarse = min(range(-points, points + 1), key=energy)
    delay = optimize.minimize_scalar(energy, bounds=(coarse - 1.0, coarse + 1.0),
                                     method="bounded", options={"xatol": 1e-6}).x
    gain, shifted, remainder = residual(delay)
    if gain <= 0.0:
        raise MeasureError("output falls with the code")

    offset = np.real(measured[0] - gain * shifted[0]) / size
    remainder[0] = 0.0
    return gain, offset, delay, remainder


def excess_spur_dbc(record, codes, tone_bin, nyquist_bin, points):
    """Largest spur, DC to nyquist_bin, of record less the fitted ideal hold of codes.

    In dBc of the record's own tone, so a circuit spur 72 dB below the tone
    reads -72. The tone bin is left out.
    """
    return float(np.nanmax(excess_spectrum_dbc(record, codes, tone_bin, nyquist_bin, points)))


def spectrum_dbc(record, tone_bin, nyquist_bin):
    """Magnitude of bins 0 to nyquist_bin in dB of the tone bin, no window."""
    if not 0 < tone_bin <= nyquist_bin < len(record) // 2 + 1:
        raise MeasureError("tone or Nyquist bin out of range")
    magnitude = np.abs(np.fft.rfft(np.asarray(record, dtype=float)))[:nyquist_bin + 1]
    if magnitude[tone_bin] == 0.0:
        raise MeasureError("no tone")
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(magnitude / magnitude[tone_bin])


# ------------------------------------------------------------------------------
# Grid interval means and bin-by-bin comparison
# ------------------------------------------------------------------------------

def interval_means(time, value, start, period, periods, points):
    """Mean of a piecewise-linear waveform over each of points intervals per period.

    Unlike point samples, the means keep the edges' content above the grid's
    Nyquist frequency out of the low bins.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-number")
    if np.any(np.diff(time) <= 0.0):
        raise MeasureError("time does not rise")
    edges = start + period * np.arange(periods * points + 1) / points
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("record does not cover the window")

    # integral up to each time point, then exactly to each edge inside its segment
    widths = np.diff(time)
    running = np.concatenate([[0.0], np.cumsum(widths * (value[1:] + value[:-1]) / 2.0)])
    segment = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    into = edges - time[segment]
    slope = (value[segment + 1] - value[segment]) / widths[segment]
    integral = running[segment] + value[segment] * into + slope * into ** 2 / 2.0
    return np.diff(integral) * points / period


def excess_spectrum_dbc(record, codes, tone_bin, nyquist_bin, points):
    """Bins 0 to nyquist_bin of record less its fitted ideal hold, in dB of the record's tone.

    DC and the tone bin, which the fit sets, are left out as NaN. A bin with
    nothing in it reads 300 dB below the tone.
    """
    if not 0 < tone_bin <= nyquist_bin:
        raise MeasureError("tone bin out of range")
    _, _, _, remainder = fit_zero_order_hold(record, codes, nyquist_bin, points)
    tone = np.abs(np.fft.rfft(np.asarray(record, dtype=float))[tone_bin])
    if tone == 0.0:
        raise MeasureError("no tone in the record")
    levels = 20.0 * np.log10(np.maximum(np.abs(remainder), tone * 1e-15) / tone)
    levels[[0, tone_bin]] = np.nan
    return levels


def excess_agreement_db(record, reference, codes, tone_bin, nyquist_bin, points, window_db=10.0):
    """Largest difference in dB between the excess spectra of record and reference,
    over the bins where the reference lies within window_db of its own largest spur.

    Returns the difference and the bins compared.
    """
    record = np.asarray(record, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if record.shape != reference.shape:
        raise MeasureError("records differ in length")
    measured = excess_spectrum_dbc(record, codes, tone_bin, nyquist_bin, points)
    expected = excess_spectrum_dbc(reference, codes, tone_bin, nyquist_bin, points)
    largest = np.nanmax(expected)
    if largest <= -290.0:
        raise MeasureError("reference has no excess spur")
    bins = np.flatnonzero(expected >= largest - window_db)
    return float(np.max(np.abs(measured[bins] - expected[bins]))), bins
