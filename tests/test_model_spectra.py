# ------------------------------------------------------------------------------
# test_model_spectra.py  IMD3, noise density and the model sweep's figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import schedule
from measure.waveform import MeasureError
from model import bench, spectra

SIZE = 4096
RATE = 1 / schedule.PERIOD


def two_tones(low, high, amplitude=0.5, size=SIZE):
    phase = 2 * np.pi * np.arange(size) / size
    return amplitude * (np.cos(low * phase) + np.cos(high * phase))


def cosine(bin_, amplitude, size=SIZE):
    return amplitude * np.cos(2 * np.pi * bin_ * np.arange(size) / size)


# ------------------------------------------------------------------------------
# IMD3
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a3", [0.01, 0.02, -0.01])
def test_cubic_gives_three_quarters_a3_a_squared(a3):
    # y = x + a3 x^3 on two tones of A: each product is 3/4 a3 A^3 and each
    # tone A + 9/4 a3 A^3
    amplitude = 0.5
    x = two_tones(101, 121, amplitude)
    expected = 20 * np.log10(abs(0.75 * a3 * amplitude ** 2 / (1 + 2.25 * a3 * amplitude ** 2)))
    assert spectra.imd3_dbc(x + a3 * x ** 3, 101, 121) == pytest.approx(expected, abs=1e-6)


def test_doubled_cubic_reads_six_db_more():
    # less the tones' own compression, 1 + 9/4 a3 A^2
    x = two_tones(301, 323)
    single = spectra.imd3_dbc(x + 0.01 * x ** 3, 301, 323)
    double = spectra.imd3_dbc(x + 0.02 * x ** 3, 301, 323)
    compression = 20 * np.log10((1 + 2.25 * 0.02 * 0.25) / (1 + 2.25 * 0.01 * 0.25))
    assert double - single == pytest.approx(20 * np.log10(2) - compression, abs=1e-6)


@pytest.mark.parametrize("lower, upper, worst", [(1e-3, 3e-4, 1e-3), (3e-4, 1e-3, 1e-3)])
def test_larger_product_is_taken_in_either_order(lower, upper, worst):
    # 2 x 7 - 27 = -13 folds to bin 13, 2 x 27 - 7 = 47
    record = two_tones(7, 27) + cosine(13, lower) + cosine(47, upper)
    assert spectra.imd3_dbc(record, 7, 27) == pytest.approx(20 * np.log10(worst / 0.5), abs=1e-6)


def test_product_beyond_nyquist_is_folded():
    # 2 x 2040 - 2020 = 2060 folds to 4096 - 2060 = 2036
    record = two_tones(2020, 2040) + cosine(2036, 1e-3)
    assert spectra.imd3_dbc(record, 2020, 2040) == pytest.approx(20 * np.log10(1e-3 / 0.5), abs=1e-6)


@pytest.mark.parametrize("weak", ["low", "high"])
def test_products_are_against_the_weaker_tone(weak):
    phase = 2 * np.pi * np.arange(SIZE) / SIZE
    levels = {"low": 0.5, "high": 0.5}
    levels[weak] = 0.25
    record = levels["low"] * np.cos(101 * phase) + levels["high"] * np.cos(121 * phase) + cosine(81, 1e-3)
    assert spectra.imd3_dbc(record, 101, 121) == pytest.approx(20 * np.log10(1e-3 / 0.25), abs=1e-6)


def test_garbled_record_or_bins_fail():
    record = two_tones(101, 121)
    broken = record.copy()
    broken[7] = np.nan
    with pytest.raises(MeasureError):
        spectra.imd3_dbc(broken, 101, 121)
    with pytest.raises(MeasureError):
        spectra.imd3_dbc(record.reshape(2, -1), 101, 121)
    with pytest.raises(MeasureError):
        spectra.imd3_dbc(record, 121, 101)
    with pytest.raises(MeasureError):
        spectra.imd3_dbc(record, 101, SIZE // 2)
    # 2 x 10 - 20 lands on DC
    with pytest.raises(MeasureError):
        spectra.imd3_dbc(two_tones(10, 20), 10, 20)
    with pytest.raises(MeasureError):
        spectra.imd3_dbc(cosine(101, 0.5), 101, 121)


def test_products_that_meet_a_harmonic_are_not_clean():
    # 3 x 1009 = 3027 folds to 1069 = 2 x 1039 - 1009
    assert not spectra.clean_pair(1009, 1039, SIZE)
    assert not spectra.clean_pair(10, 20, SIZE)
    assert spectra.clean_pair(101, 121, SIZE)


def test_two_tone_codes_hold_two_tones_at_minus_six_dbfs():
    codes = spectra.two_tone_codes(SIZE, 101, 121)
    assert codes.min() >= 0 and codes.max() <= 255
    magnitude = np.abs(np.fft.rfft(codes)) / (SIZE / 2)
    assert magnitude[101] == pytest.approx(63.75, abs=0.1)
    assert magnitude[121] == pytest.approx(63.75, abs=0.1)


def test_tone_pairs_are_odd_coprime_clean_and_spaced():
    pairs = spectra.tone_pairs(SIZE, SIZE // 3, (17, 32), 64)
    assert len(pairs) == 64
    centres = [(low + high) / 2 for low, high in pairs]
    assert max(centres) <= SIZE // 3 and max(centres) >= SIZE // 3 - 2
    assert centres == sorted(centres)
    for low, high in pairs:
        assert low % 2 == 1 and high % 2 == 1 and np.gcd(low, high) == 1
        assert 17 <= high - low <= 32
        assert spectra.clean_pair(low, high, SIZE)
    with pytest.raises(MeasureError):
        spectra.tone_pairs(SIZE, SIZE // 3, (32, 17), 64)
    with pytest.raises(MeasureError):
        spectra.tone_pairs(SIZE, SIZE // 2, (17, 32), 64)


def test_bench_pairs_are_one_to_two_megahertz_apart_up_to_fu3():
    pairs = bench.tone_pairs()
    spacing = [(high - low) * RATE / SIZE for low, high in pairs]
    assert min(spacing) >= 1e6 and max(spacing) <= 2e6
    centre = max(low + high for low, high in pairs) / 2 * RATE / SIZE
    assert 83.0e6 <= centre <= RATE / 3


# ------------------------------------------------------------------------------
# Noise density
# ------------------------------------------------------------------------------

def test_white_noise_of_known_density_reads_its_dbc_per_hz():
    density, amplitude, tone_bin = 4e-12, 0.1, 1021
    noise = np.sqrt(density * RATE / 2) * np.random.default_rng(20261224).standard_normal(SIZE)
    record = cosine(tone_bin, amplitude) + noise
    power = 2 * np.abs(np.fft.rfft(record)) ** 2 / SIZE ** 2
    tone = power[tone_bin]
    floor = np.mean(np.delete(power[1:SIZE // 2], tone_bin - 1)) * SIZE / RATE
    measured = 10 * np.log10(floor / tone)
    assert spectra.density_dbc_hz(density, amplitude) == pytest.approx(measured, abs=0.2)
    assert spectra.density_dbc_hz(density, amplitude) == pytest.approx(10 * np.log10(density / 5e-3), abs=1e-9)
    assert spectra.density_dbc_hz(2 * density, amplitude) - spectra.density_dbc_hz(density, amplitude) == \
        pytest.approx(10 * np.log10(2), abs=1e-9)
    assert spectra.density_dbc_hz(density, 2 * amplitude) - spectra.density_dbc_hz(density, amplitude) == \
        pytest.approx(-20 * np.log10(2), abs=1e-9)


def test_quantization_floor_is_that_of_an_ideal_eight_bit_tone():
    cycles = 1021
    codes = schedule.tone_codes(samples=SIZE, cycles=cycles).astype(float)
    power = np.abs(np.fft.rfft(codes)) ** 2
    floor = (np.sum(power[1:SIZE // 2 + 1]) - power[cycles]) / (RATE / 2)
    measured = 10 * np.log10(floor / power[cycles])
    assert spectra.quantization_density_dbc_hz(8, RATE) == pytest.approx(measured, abs=0.3)
    assert spectra.quantization_density_dbc_hz(8, RATE) == pytest.approx(-130.89, abs=0.01)
    assert spectra.quantization_density_dbc_hz(9, RATE) - spectra.quantization_density_dbc_hz(8, RATE) == \
        pytest.approx(-20 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("density, amplitude", [(-1e-18, 0.1), (0.0, 0.1), (np.nan, 0.1), (1e-18, 0.0),
                                                (1e-18, np.inf)])
def test_garbled_density_fails(density, amplitude):
    with pytest.raises(MeasureError):
        spectra.density_dbc_hz(density, amplitude)


def test_quantization_floor_refuses_nonsense():
    with pytest.raises(MeasureError):
        spectra.quantization_density_dbc_hz(0, RATE)
    with pytest.raises(MeasureError):
        spectra.quantization_density_dbc_hz(8, 0.0)


def range_parameters(density):
    return {"i_unit": 0.1 / 25.0 / 255, "r_load": [24.0, 26.0], "noise_density": density}


@pytest.mark.parametrize("low, high", [(1e-18, 4e-18), (4e-18, 1e-18)])
def test_noise_figures_take_the_worse_range_in_either_order(low, high):
    figures = bench.noise_figures({0: range_parameters(low), 1: range_parameters(high)})
    assert figures["nsd_lo_dbc_hz"] == pytest.approx(10 * np.log10(low / 5e-3), abs=1e-9)
    assert figures["nsd_hi_dbc_hz"] == pytest.approx(10 * np.log10(high / 5e-3), abs=1e-9)
    assert figures["nsd_dbc_hz"] == pytest.approx(10 * np.log10(4e-18 / 5e-3), abs=1e-9)
    assert figures["nsd_quantization_dbc_hz"] == pytest.approx(-130.89, abs=0.01)


def test_noise_figures_of_one_range_give_no_worst():
    figures = bench.noise_figures({1: range_parameters(1e-18)})
    assert "nsd_dbc_hz" not in figures and "nsd_hi_dbc_hz" in figures


def test_noise_figures_fail_without_a_density():
    with pytest.raises(KeyError):
        bench.noise_figures({1: {"i_unit": 1e-5, "r_load": [25.0, 25.0]}})
    with pytest.raises(MeasureError):
        bench.noise_figures({1: range_parameters(-1e-18)})


# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------

def tone_row(hi, dem, sfdr, sndr):
    return {"hi": hi, "dem": dem, "tones": 1, "sfdr_dbc": sfdr, "sndr_db": sndr, "imd3_dbc": None}


def pair_row(hi, dem, imd3):
    return {"hi": hi, "dem": dem, "tones": 2, "sfdr_dbc": None, "sndr_db": None, "imd3_dbc": imd3}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_imd3_is_the_largest_in_either_order(order):
    rows = [tone_row(0, 0, 63.0, 48.5), tone_row(0, 1, 61.0, 49.0),
            pair_row(0, 0, -66.0), pair_row(1, 1, -61.5), pair_row(1, 0, -70.0), pair_row(0, 1, -64.0)][::order]
    assert bench.stretch_figures(rows)["imd3_dbc"] == -61.5


@pytest.mark.parametrize("dem", [0, 1])
def test_stretch_figures_need_pairs_with_both_settings_of_dem(dem):
    rows = [tone_row(0, 0, 63.0, 48.5), tone_row(0, 1, 61.0, 49.0), pair_row(0, dem, -66.0)]
    with pytest.raises(MeasureError):
        bench.stretch_figures(rows)


def test_ideal_sweep_reads_the_codes_own_imd3():
    parameters = {
        "i_unit": 15.686e-6, "r_load": [25.0, 25.0], "c_out": [1e-18, 1e-18],
        "gm_cas": 3e-4, "gmb_cas": 3e-5, "gds_cas": 0.0, "gds_src": 0.0, "c_mid": 1e-18,
        "c_tail": [1e-18] * 19, "switch_unary": {"gm": 2e-4, "gmb": 2e-5, "gds": 0.0},
        "switch_binary": {"gm": 2e-4, "gmb": 2e-5, "gds": 0.0},
        "delay_holds": [1], "delay_up": [0.0] * 19, "delay_down": [0.0] * 19,
        "feedthrough_on": [0.0] * 19, "feedthrough_off": [0.0] * 19, "sigma_u": 0.0, "noise_density": 0.0,
    }
    pairs = [(101, 121), (1349, 1381)]
    rows = bench.sweep(parameters, [1021], pairs)
    assert [(row["dem"], row["tones"]) for row in rows] == [(0, 1), (0, 2), (0, 2), (1, 1), (1, 2), (1, 2)]
    for row in rows[1:3] + rows[4:]:
        low, high = row["cycles"], row["cycles_second"]
        own = spectra.imd3_dbc(spectra.two_tone_codes(SIZE, low, high), low, high)
        assert row["imd3_dbc"] == pytest.approx(own, abs=0.01)
        assert row["frequency_hz"] == pytest.approx((low + high) / 2 * RATE / SIZE)
    assert bench.ideal_imd3_dbc(pairs) == pytest.approx(max(row["imd3_dbc"] for row in rows[1:3]), abs=0.01)
