# ------------------------------------------------------------------------------
# test_spectrum.py  SFDR on known spectra
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import schedule
from measure.spectrum import sfdr_dbc, uniform, zero_order_hold
from measure.waveform import MeasureError

POINTS = 4096


def tone(bins_and_amplitudes):
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    return sum(amplitude * np.cos(bin_ * phase + 0.3) for bin_, amplitude in bins_and_amplitudes)


def test_single_spur_gives_its_level():
    record = tone([(5, 1.0), (15, 10 ** (-60 / 20))])
    assert sfdr_dbc(record, 5, 32) == pytest.approx(60.0, abs=1e-6)


def test_largest_of_two_spurs_counts_in_either_order():
    first = tone([(5, 1.0), (3, 1e-3), (20, 1e-2)])
    second = tone([(5, 1.0), (3, 1e-2), (20, 1e-3)])
    assert sfdr_dbc(first, 5, 32) == pytest.approx(40.0, abs=1e-6)
    assert sfdr_dbc(second, 5, 32) == pytest.approx(40.0, abs=1e-6)


def test_dc_and_bins_above_nyquist_are_ignored():
    record = tone([(5, 1.0), (40, 0.5)]) + 3.0
    assert sfdr_dbc(record, 5, 32) > 200


def test_spur_larger_than_tone_is_negative():
    record = tone([(5, 0.5), (7, 1.0)])
    assert sfdr_dbc(record, 5, 32) == pytest.approx(-6.0206, abs=1e-3)


def test_ideal_converter_on_the_tone_is_55_dbc():
    # The plan states 55 dBc for an ideal 8-bit converter on this tone, largest spur at bin 3.
    record = zero_order_hold(schedule.tone_codes(), schedule.GRID_POINTS)
    assert sfdr_dbc(record, 5, 32) == pytest.approx(54.9, abs=0.2)


def test_uniform_grid_interpolates_and_refuses_short_records():
    time = np.linspace(0, 10e-9, 11)
    value = 2 * time / 1e-9
    grid = uniform(time, value, 1e-9, 2e-9, 2, 4)
    assert grid[0] == pytest.approx(2.0)
    assert grid[1] == pytest.approx(3.0)
    assert grid.size == 8
    with pytest.raises(MeasureError):
        uniform(time, value, 5e-9, 2e-9, 4, 4)


def test_bad_bins_fail():
    with pytest.raises(MeasureError):
        sfdr_dbc(tone([(5, 1.0)]), 40, 32)
