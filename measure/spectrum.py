# ------------------------------------------------------------------------------
# spectrum.py  coherent SFDR on a uniform grid
# ------------------------------------------------------------------------------

import numpy as np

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


def spectrum_dbc(record, tone_bin, nyquist_bin):
    """Magnitude of bins 0 to nyquist_bin in dB of the tone bin, no window."""
    if not 0 < tone_bin <= nyquist_bin < len(record) // 2 + 1:
        raise MeasureError("tone or Nyquist bin out of range")
    magnitude = np.abs(np.fft.rfft(np.asarray(record, dtype=float)))[:nyquist_bin + 1]
    if magnitude[tone_bin] == 0.0:
        raise MeasureError("no tone")
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(magnitude / magnitude[tone_bin])
