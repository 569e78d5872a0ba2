# ------------------------------------------------------------------------------
# test_spectrum.py  SFDR on known spectra
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import schedule
from measure.spectrum import (excess_agreement_db, excess_spectrum_dbc, excess_spur_dbc, interval_means, sfdr_dbc,
                              spectrum_dbc, uniform, zero_order_hold)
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


# ------------------------------------------------------------------------------
# Excess spur over the ideal hold
# ------------------------------------------------------------------------------

CODES = schedule.tone_codes()
HOLD = zero_order_hold(CODES, schedule.GRID_POINTS)
SIZE = HOLD.size


def delayed(record, delay):
    """Record delayed by a fractional number of grid points, periodically."""
    bins = np.arange(SIZE // 2 + 1)
    return np.fft.irfft(np.fft.rfft(record) * np.exp(-2j * np.pi * bins * delay / SIZE), SIZE)


def spur(bin_, amplitude):
    return amplitude * np.cos(2 * np.pi * bin_ * np.arange(SIZE) / SIZE + 0.4)


def level_dbc(record, amplitude):
    """A cosine of amplitude against the record's own tone."""
    return 20 * np.log10(amplitude * SIZE / 2 / np.abs(np.fft.rfft(record)[5]))


def test_excess_spur_reads_an_added_spur_through_gain_offset_and_delay():
    record = 2e-3 * delayed(HOLD, 12.6) + 0.45 + spur(11, 2e-3 * 0.1)
    expected = level_dbc(record, 2e-3 * 0.1)
    assert expected == pytest.approx(-62.0, abs=1.0)
    assert excess_spur_dbc(record, CODES, 5, 32, schedule.GRID_POINTS) == pytest.approx(expected, abs=0.05)


def test_excess_spur_of_a_delayed_ideal_hold_is_nothing():
    for delay in (37.0, -37.0, 60.3):
        assert excess_spur_dbc(delayed(HOLD, delay), CODES, 5, 32, schedule.GRID_POINTS) < -150


def test_excess_spur_takes_the_larger_of_two_in_either_order():
    first = HOLD + spur(3, 0.1) + spur(20, 0.01)
    second = HOLD + spur(3, 0.01) + spur(20, 0.1)
    assert excess_spur_dbc(first, CODES, 5, 32, schedule.GRID_POINTS) == pytest.approx(level_dbc(first, 0.1), abs=0.05)
    assert excess_spur_dbc(second, CODES, 5, 32, schedule.GRID_POINTS) == pytest.approx(level_dbc(second, 0.1), abs=0.05)


def test_excess_spur_ignores_the_tone_bin_and_bins_above_nyquist():
    record = 1.01 * HOLD + spur(5, 0.5) + spur(40, 1.0)
    assert excess_spur_dbc(record, CODES, 5, 32, schedule.GRID_POINTS) < -80


def test_excess_spur_refuses_falling_short_or_garbled_records():
    with pytest.raises(MeasureError, match="falls"):
        excess_spur_dbc(-HOLD, CODES, 5, 32, schedule.GRID_POINTS)
    with pytest.raises(MeasureError):
        excess_spur_dbc(HOLD[:-1], CODES, 5, 32, schedule.GRID_POINTS)
    garbled = HOLD.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        excess_spur_dbc(garbled, CODES, 5, 32, schedule.GRID_POINTS)
    with pytest.raises(MeasureError):
        excess_spur_dbc(HOLD, CODES, 40, 32, schedule.GRID_POINTS)


def test_spectrum_gives_each_bin_in_dbc_of_the_tone():
    record = tone([(5, 1.0), (11, 10 ** (-60 / 20)), (3, 10 ** (-35 / 20))])
    level = spectrum_dbc(record, 5, 32)
    assert level.size == 33
    assert level[5] == pytest.approx(0.0, abs=1e-9)
    assert level[11] == pytest.approx(-60.0, abs=1e-6)
    assert level[3] == pytest.approx(-35.0, abs=1e-6)
    assert level[7] < -200
    with pytest.raises(MeasureError):
        spectrum_dbc(record, 40, 32)


# ------------------------------------------------------------------------------
# Interval means and bin-by-bin agreement
# ------------------------------------------------------------------------------

def test_interval_means_integrate_the_piecewise_linear_waveform():
    # a ramp's interval means are its values at the intervals' centres, and a
    # parabola through points at every 0.1 ns is integrated as straight pieces
    time = np.linspace(0.0, 10e-9, 101)
    assert interval_means(time, 3e8 * time, 1e-9, 2e-9, 2, 4) == pytest.approx(3e8 * (1.25e-9 + 0.5e-9 * np.arange(8)))
    square = interval_means(time, (time / 1e-9) ** 2, 0.0, 1e-9, 1, 1)
    assert square[0] == pytest.approx(1 / 3 + 0.1 ** 2 / 6, rel=1e-9)


def test_interval_means_keep_a_short_pulse_area_that_point_samples_miss():
    time = np.array([0.0, 1.00e-9, 1.01e-9, 1.03e-9, 1.04e-9, 4e-9])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    means = interval_means(time, value, 0.0, 4e-9, 1, 64)
    assert np.sum(means) * 4e-9 / 64 == pytest.approx(30e-12, rel=1e-9)
    assert np.all(uniform(time, value, 0.0, 4e-9, 1, 64) == 0.0)


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1e-9]), np.array([0.0, 1.0])),
    (np.array([0.0, 2e-9, 1e-9, 5e-9]), np.zeros(4)),
    (np.linspace(0.0, 5e-9, 11), np.where(np.arange(11) == 4, np.nan, 0.0)),
    (np.linspace(0.0, 5e-9, 11), np.zeros(10)),
])
def test_interval_means_refuse_short_unordered_or_garbled_waveforms(time, value):
    with pytest.raises(MeasureError):
        interval_means(time, value, 0.5e-9, 1e-9, 3, 4)


def test_excess_spectrum_reads_each_bin_and_leaves_out_dc_and_the_tone():
    record = HOLD + spur(3, 2e-2) + spur(20, 2e-3) + 0.3
    levels = excess_spectrum_dbc(record, CODES, 5, 32, schedule.GRID_POINTS)
    assert levels.size == 33
    assert np.isnan(levels[0]) and np.isnan(levels[5])
    assert levels[3] == pytest.approx(level_dbc(record, 2e-2), abs=0.05)
    assert levels[20] == pytest.approx(level_dbc(record, 2e-3), abs=0.05)
    assert levels[11] < -100


SPURS = [(3, 1e-2), (20, 5e-3), (11, 1e-4)]


def with_spurs(gains):
    return HOLD + sum(spur(bin_, amplitude * gain) for (bin_, amplitude), gain in zip(SPURS, gains))


@pytest.mark.parametrize("gains, expected", [((10 ** (1 / 20), 10 ** (-2.5 / 20), 1.0), 2.5),
                                             ((10 ** (-2.5 / 20), 10 ** (1 / 20), 1.0), 2.5),
                                             ((1.0, 1.0, 100.0), 0.0)])
def test_agreement_is_the_worst_bin_within_10_db_of_the_largest_spur(gains, expected):
    # bins 3 and 20 lie 6 dB apart, bin 11 40 dB below, so bin 11 is not compared
    difference, bins = excess_agreement_db(with_spurs(gains), with_spurs((1, 1, 1)), CODES, 5, 32,
                                           schedule.GRID_POINTS)
    assert list(bins) == [3, 20]
    assert difference == pytest.approx(expected, abs=0.05)


def test_agreement_is_not_symmetric_in_its_bins():
    # the reference picks the bins: swapped, bin 11 (40 dB down in the other) is compared
    model, reference = with_spurs((1, 1, 1)), with_spurs((1, 1, 1000))
    difference, bins = excess_agreement_db(model, reference, CODES, 5, 32, schedule.GRID_POINTS)
    assert 11 in bins
    assert difference == pytest.approx(60.0, abs=0.1)


def test_agreement_fails_on_a_missing_bin_or_garbled_record():
    reference = with_spurs((1, 1, 1))
    with pytest.raises(MeasureError):
        excess_agreement_db(reference[:-64], reference, CODES, 5, 32, schedule.GRID_POINTS)
    with pytest.raises(MeasureError):
        excess_agreement_db(reference[:-64], reference[:-64], CODES, 5, 32, schedule.GRID_POINTS)
    garbled = reference.copy()
    garbled[77] = np.inf
    with pytest.raises(MeasureError):
        excess_agreement_db(garbled, reference, CODES, 5, 32, schedule.GRID_POINTS)
    with pytest.raises(MeasureError, match="no excess spur"):
        excess_agreement_db(reference, HOLD, CODES, 5, 32, schedule.GRID_POINTS)


def test_a_model_without_the_spur_is_far_from_agreement():
    difference, _ = excess_agreement_db(HOLD, with_spurs((1, 1, 1)), CODES, 5, 32, schedule.GRID_POINTS)
    assert difference > 100
