# ------------------------------------------------------------------------------
# test_model.py  error model against known answers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import schedule
from measure.spectrum import sfdr_dbc, zero_order_hold
from measure.waveform import MeasureError
from model import bench, prdem, spectra, statespace
from model.dac import CELL_UNITS, Model, patterns, periods_since_step

PERIOD = schedule.PERIOD
RECORD = 4096


def parameters(**changes):
    """A converter with 25 ohm loads, no capacitance, no skew and an ideal unit."""
    switch = {"gm": 2e-4, "gmb": 2e-5, "gds": 0.0}
    base = {
        "i_unit": 15.686e-6, "r_load": [25.0, 25.0], "c_out": [0.0, 0.0],
        "gm_cas": 3e-4, "gmb_cas": 3e-5, "gds_cas": 0.0, "gds_src": 0.0, "c_mid": 0.0,
        "c_tail": [0.0] * 19, "switch_unary": dict(switch), "switch_binary": dict(switch),
        "delay_holds": [1], "delay_up": [0.0] * 19, "delay_down": [0.0] * 19, "feedthrough_on": [0.0] * 19,
        "feedthrough_off": [0.0] * 19, "sigma_u": 0.0, "noise_density": 0.0,
    }
    base.update(changes)
    return base


def ideal(**flags):
    settings = dict(mismatch=False, noise=False, skew=True, dynamic=False)
    settings.update(flags)
    return Model(parameters(), PERIOD, **settings)


# ------------------------------------------------------------------------------
# Quantization
# ------------------------------------------------------------------------------

def test_ideal_eight_bit_sndr_is_six_n_plus_one_point_seven_six():
    cycles = 1021
    record = ideal().period_means(schedule.tone_codes(samples=RECORD, cycles=cycles))
    assert spectra.sndr_db(record, cycles, RECORD // 2) == pytest.approx(6.02 * 8 + 1.76, abs=0.3)


def test_ideal_model_gives_the_ideal_hold_sfdr_exactly():
    codes = schedule.tone_codes()
    record = ideal().waveform(codes, schedule.GRID_POINTS)
    expected = sfdr_dbc(zero_order_hold(codes, schedule.GRID_POINTS), 5, 32)
    assert sfdr_dbc(record, 5, 32) == pytest.approx(expected, abs=1e-9)


def test_segmentation_puts_every_unit_on_one_side():
    flags = patterns(np.arange(256))
    units = flags.astype(int) @ np.array(CELL_UNITS)
    assert np.array_equal(units, np.arange(256))
    with pytest.raises(ValueError):
        patterns([256])


# ------------------------------------------------------------------------------
# Finite output resistance
# ------------------------------------------------------------------------------

def test_second_harmonic_of_one_side_matches_closed_form():
    # One side carries y(X) = R_L I X / (1 + a X), a = R_L / R_unit. With
    # X = X0 + A sin(theta), c = 1 + a X0 and b = a A,
    #   1 / (c + b sin) = (1 / sqrt(c^2 - b^2)) (1 + 2 sum_k (-r)^k cos(k (theta - pi/2)))
    # with r = (c - sqrt(c^2 - b^2)) / b, so every harmonic is r times the one
    # below it and HD2 = r.
    leaky = {"gm": 1e-4, "gmb": 0.0, "gds": 1e-4}
    p = parameters(switch_unary=leaky, switch_binary=leaky, gm_cas=1e-4, gmb_cas=0.0, gds_cas=1e-4, gds_src=1e-4)
    model = Model(p, PERIOD, mismatch=False, noise=False, dynamic=False)
    cell = model.cells[15]
    a = 25.0 * statespace.unit_conductance(cell)
    c, b = 1.0 + a * 127.5, a * 127.5
    expected = 20 * np.log10((c - np.sqrt(c * c - b * b)) / b)

    cycles = 1021
    codes = schedule.tone_codes(samples=RECORD, cycles=cycles)
    drop, _ = model.static(patterns(codes))
    spectrum = np.abs(np.fft.rfft(drop[0]))
    measured = 20 * np.log10(spectrum[2 * cycles] / spectrum[cycles])
    assert measured == pytest.approx(expected, abs=0.2)
    assert -40 < expected < -25


def test_unit_conductance_is_the_series_cascode_chain():
    cell = {"gm_cas": 1e-4, "gmb_cas": 0.0, "gds_cas": 1e-5, "gds_src": 1e-5,
            "gm_sw": 1e-4, "gmb_sw": 0.0, "gds_sw": 1e-5}
    cascode = 1e-5 * 1e-5 / (1e-4 + 2e-5)
    assert statespace.unit_conductance(cell) == pytest.approx(1e-5 * cascode / (1.1e-4 + cascode))


# ------------------------------------------------------------------------------
# Skew and dynamics
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("late", [100e-12, 200e-12])
def test_a_late_cell_loses_step_area_in_proportion(late):
    delays = [0.0] * 19
    delays[18] = late
    model = Model(parameters(delay_up=delays, delay_down=delays), PERIOD,
                  mismatch=False, noise=False, skew=True, dynamic=False)
    codes = np.array([0, 8] * 8)
    means = model.period_means(codes)
    lsb = 25.0 * 15.686e-6 * 2
    low, step = -255 * lsb / 2, 8 * lsb
    # the 8-unit cell rises late in odd periods and falls late in even ones
    assert means[1] == pytest.approx(low + step * (1 - late / PERIOD), rel=1e-9)
    assert means[2] == pytest.approx(low + step - step * (1 - late / PERIOD), rel=1e-9)

    # each grid value is its interval's mean, so the step lands partly in one
    width = PERIOD / 64
    grid = model.waveform(codes, 64).reshape(len(codes), 64)
    first = int(late // width)
    assert np.all(grid[1, :first] == pytest.approx(low, rel=1e-12))
    assert grid[1, first] == pytest.approx(low + step * ((first + 1) * width - late) / width, rel=1e-9)
    assert np.all(grid[1, first + 1:] == pytest.approx(low + step, rel=1e-12))


def test_periods_since_each_step_wrap_round_the_record():
    # steps at 0 (from the record's end), 1, 3 and 6 of seven samples
    flags = np.array([0, 1, 1, 0, 0, 0, 1], dtype=bool)[:, None]
    since = periods_since_step(flags)[:, 0]
    assert list(since[[0, 1, 3, 6]]) == [1, 1, 2, 3]
    assert np.all(since[[2, 4, 5]] == 0)


@pytest.mark.parametrize("direction", ["delay_up", "delay_down"])
def test_a_step_takes_the_delay_of_its_hold(direction):
    # The 8-unit cell steps at 1, 4 and 10, after holds of 1, 2 and 5 periods,
    # and back in between. The table has 100 ps at a hold of 1 and 300 ps at 3.
    delays = {"delay_up": [[0.0, 0.0]] * 19, "delay_down": [[0.0, 0.0]] * 19}
    delays[direction] = [[0.0, 0.0]] * 18 + [[100e-12, 300e-12]]
    model = Model(parameters(delay_holds=[1, 3], **delays), PERIOD, mismatch=False, noise=False, dynamic=False)
    flags = np.array([0, 1, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1])
    rise = direction == "delay_up"
    codes = 8 * (flags if rise else 1 - flags)
    means = model.period_means(codes)
    start = model.period_means(np.full(2, codes[0]))[0]
    step = (8 if rise else -8) * 25.0 * 15.686e-6 * 2
    for index, delay in ((1, 100e-12), (4, 200e-12), (10, 300e-12)):
        assert means[index] - start == pytest.approx(step * (1 - delay / PERIOD), rel=1e-9)


def test_output_pole_shapes_the_step_and_sets_e_rel():
    tiny = {"c_mid": 1e-18, "c_tail": [1e-18] * 19}
    p = parameters(c_out=[1.6e-12, 1.6e-12], **tiny)
    model = Model(p, PERIOD, mismatch=False, noise=False)
    tau = 25.0 * 1.6e-12
    width = PERIOD / 64
    codes = np.array([0, 255] * 4)
    grid = model.waveform(codes, 64).reshape(len(codes), 64)
    swing = grid[1, -1] - grid[0, -1]
    fraction = (grid[1, 1] - grid[0, -1]) / swing
    # mean of 1 - e^(-t / tau) from one grid step to two
    expected = 1 - tau / width * (np.exp(-width / tau) - np.exp(-2 * width / tau))
    assert fraction == pytest.approx(expected, rel=1e-3)
    assert np.max(np.abs(model.e_rel)) < 1e-9

    slow = Model(parameters(c_out=[PERIOD / 25.0, PERIOD / 25.0], **tiny), PERIOD, mismatch=False, noise=False)
    assert slow.e_rel[0, 255, 0] == pytest.approx(np.exp(-1.0), rel=1e-6)


def test_period_means_are_the_means_of_the_grid():
    delays = [300e-12 + 2e-12 * index for index in range(19)]
    p = parameters(c_out=[1.6e-12, 1.7e-12], c_mid=2e-14, c_tail=[3e-13] * 15 + [3e-14] * 4,
                   delay_up=delays, delay_down=delays[::-1], feedthrough_on=[1e-15] * 19,
                   feedthrough_off=[2e-15] * 19, switch_unary={"gm": 2e-4, "gmb": 2e-5, "gds": 2e-6})
    model = Model(p, PERIOD, mismatch=True, noise=False)
    codes = schedule.tone_codes(cycles=21)
    grid = model.waveform(codes, 64).reshape(len(codes), 64)
    assert np.allclose(grid.mean(axis=1), model.period_means(codes), rtol=0, atol=1e-12)


# ------------------------------------------------------------------------------
# State-space transient inside the period
# ------------------------------------------------------------------------------

def hand_system(first, second, coupling, offset):
    """x1' = -a x1, x2' = b x1 - c x2 with the output x2, as one side at one code."""
    conductance = np.array([[-first, 0.0], [coupling, -second]])
    return [[(None, conductance, np.ones(2), None)]] * 2, [[np.array(offset, dtype=float)[:, None]]] * 2


@pytest.mark.parametrize("delay", [0.0, 0.7e-9])
def test_two_state_transient_and_its_mean_match_the_closed_form(delay):
    # x2(s) = x20 e^(-c s) + b x10 (e^(-a s) - e^(-c s)) / (c - a), s = t - d
    a, c, b = 1 / 90e-12, 1 / 40e-12, 3e9
    x10, x20 = 2e-3, -5e-3
    systems, offsets = hand_system(a, c, b, [x10, x20])

    def output(s):
        return x20 * np.exp(-c * s) + b * x10 * (np.exp(-a * s) - np.exp(-c * s)) / (c - a)

    def integral(s):
        return x20 * (1 - np.exp(-c * s)) / c + b * x10 / (c - a) * ((1 - np.exp(-a * s)) / a - (1 - np.exp(-c * s)) / c)

    points = 64
    times = PERIOD * np.arange(points + 1) / points
    found = statespace.transient_integrals(systems, offsets, PERIOD, delay, points)[0, 0, 0]
    expected = np.minimum(times, delay) * x20 + np.where(times > delay, integral(np.maximum(times - delay, 0)), 0)
    assert np.allclose(found, expected, rtol=1e-9, atol=1e-24)
    mean = statespace.transient_integrals(systems, offsets, PERIOD, delay, 1)[0, 0, 0, 1] / PERIOD
    assert mean == pytest.approx((delay * x20 + integral(PERIOD - delay)) / PERIOD, rel=1e-9)
    end = statespace.transient_ends(systems, offsets, 0.2e-9)[0, 0, 0]
    assert end == pytest.approx(output(0.2e-9), rel=1e-9)


def test_tail_charge_adds_its_area_on_the_side_a_cell_joins():
    # With ideal cascodes, integrating C_out dv/dt and each tail's C_T dt/dt
    # over the transient gives the output's area
    #   integral (v - v_f) = R_L C_out (v_0 - v_f) - R_L sum_j C_T,j (t_f,j - t_0,j)
    # over the side's cells, where t = g_ds,sw v / (g_m,sw + g_mb,sw + g_ds,sw) settled.
    switch = {"gm": 2e-4, "gmb": 2e-5, "gds": 5e-6}
    p = parameters(c_out=[1.6e-12, 1.6e-12], c_mid=1e-18, c_tail=[3e-13] * 15 + [2e-14, 4e-14, 8e-14, 1.6e-13],
                   switch_unary=switch, switch_binary=switch)
    model = Model(p, PERIOD, mismatch=False, noise=False)
    ratio = 5e-6 / (2e-4 + 2e-5 + 5e-6)
    flags = patterns(np.arange(256))
    areas = statespace.transient_integrals(model.systems, model.offsets, PERIOD, 0.0, 1)[..., 1]
    for code, previous in ((200, 40), (40, 200), (17, 18), (128, 127)):
        v = -model.static(flags[[code, previous]])[0]
        for side in range(2):
            members = flags[code] if side == 0 else ~flags[code]
            before = np.where(flags[previous] == members, v[side, 1], v[1 - side, 1])
            pole = 25.0 * 1.6e-12 * (v[side, 1] - v[side, 0])
            tails = 25.0 * np.sum(np.array(p["c_tail"])[members] * ratio * (v[side, 0] - before[members]))
            assert areas[side, code, previous] == pytest.approx(pole - tails, rel=1e-6)
            if (code, previous) == (200, 40):
                # large enough against the pole's area for rel=1e-6 to catch a factor of 2
                assert abs(tails) > 1e-3 * abs(pole)


@pytest.mark.parametrize("on, off", [(1e-15, 0.0), (0.0, 3e-15), (2e-15, 1e-15)])
def test_feedthrough_charge_puts_q_r_load_against_each_step(on, off):
    # A charge Q into the output's R_L || C_out leaves the area Q R_L, against
    # the step on the side the cell joins (on) and on the side it leaves (off).
    charges = dict(feedthrough_on=[0.0] * 18 + [on], feedthrough_off=[0.0] * 18 + [off])
    tiny = {"c_mid": 1e-18, "c_tail": [1e-18] * 19, "c_out": [1.6e-12, 1.6e-12]}
    delays = [0.4e-9] * 19
    kicked = Model(parameters(delay_up=delays, delay_down=delays, **tiny, **charges), PERIOD,
                   mismatch=False, noise=False)
    plain = Model(parameters(delay_up=delays, delay_down=delays, **tiny, **charges), PERIOD,
                  mismatch=False, noise=False, feedthrough=False)
    codes = np.array([0, 8] * 4)
    added = kicked.period_means(codes) - plain.period_means(codes)
    area = 25.0 * (on + off) * (1 - np.exp(-(PERIOD - 0.4e-9) / (25.0 * 1.6e-12)))
    assert added[1] == pytest.approx(-area / PERIOD, rel=1e-6)
    assert added[2] == pytest.approx(area / PERIOD, rel=1e-6)

    width = PERIOD / 64
    grid = (kicked.waveform(codes, 64) - plain.waveform(codes, 64)).reshape(len(codes), 64)
    assert np.sum(grid[1]) * width == pytest.approx(-area, rel=1e-6)
    assert np.all(grid[1, :int(0.4e-9 // width)] == 0.0)


# ------------------------------------------------------------------------------
# Mismatch, DEM and noise
# ------------------------------------------------------------------------------

def test_dem_raises_the_long_record_sfdr_under_mismatch():
    # DEM's spread mismatch error can raise a spur of the code, so one draw
    # can lose a little. The mean over ten fixed draws must rise.
    cycles = 1021
    codes = schedule.tone_codes(samples=RECORD, cycles=cycles)
    plain, shuffled = [], []
    for draw in range(10):
        model = Model(parameters(sigma_u=0.03), PERIOD, mismatch=True, noise=False, dynamic=False, seed=draw)
        plain.append(sfdr_dbc(model.period_means(codes, dem=False), cycles, RECORD // 2))
        shuffled.append(sfdr_dbc(model.period_means(codes, dem=True), cycles, RECORD // 2))
    assert np.mean(shuffled) > np.mean(plain) + 1.5


def test_noise_density_sets_the_sndr():
    density = 1e-13
    model = Model(parameters(noise_density=density), PERIOD, mismatch=False, noise=True, dynamic=False)
    cycles = 1021
    record = model.period_means(schedule.tone_codes(samples=RECORD, cycles=cycles))
    tone = 25.0 * 15.686e-6 * 255
    noise = density / (2 * PERIOD)
    quantization = (25.0 * 15.686e-6 * 2) ** 2 / 12
    expected = 10 * np.log10(tone ** 2 / 2 / (noise + quantization))
    assert spectra.sndr_db(record, cycles, RECORD // 2) == pytest.approx(expected, abs=0.5)


def test_dem_keeps_the_count_and_uses_both_choices():
    flags = prdem.unpack(prdem.shuffle_table())
    assert np.array_equal(flags.sum(axis=2), np.repeat(np.arange(16)[:, None], 65536, axis=1))
    assert len({tuple(row) for row in flags[8]}) > 1
    assert np.array_equal(prdem.unary_patterns([3], dem=False)[0], [1, 1, 1] + [0] * 12)


def test_thresholds_round_the_chance_of_each_count():
    assert list(prdem.thresholds(7, 5)) == [0, 2, 4, 6, 9, 11, 13, 15, 17, 19, 21, 23, 26, 28, 30, 32]
    assert list(prdem.thresholds(3, 4)) == [0, 2, 5, 7, 9, 11, 14, 16]
    assert list(prdem.thresholds(1, 4)) == [0, 5, 11, 16]
    assert np.max(np.abs(prdem.chances(7, 5) - np.arange(16) / 15)) == pytest.approx(0.4667 / 32, abs=1e-4)
    assert np.max(np.abs(prdem.chances(3, 4) - np.arange(8) / 7)) == pytest.approx(0.4286 / 16, abs=1e-4)
    assert np.max(np.abs(prdem.chances(1, 4) - np.arange(4) / 3)) == pytest.approx(0.3333 / 16, abs=1e-4)


def test_random_fields_of_the_nodes_do_not_overlap():
    nodes = [prdem.TOP, *prdem.HALVES, *prdem.QUARTERS]
    used = [bit for node in nodes for bit in range(node[3], node[3] + node[2] + 1)]
    assert sorted(used) == list(range(prdem.WORD_BITS))
    assert sorted(node[0] for node in nodes) == [1, 3, 5, 7, 9, 11, 13]


def test_known_patterns_of_the_tree():
    # n = 1, top word 0 below T(1) = 2: the top node's single cell
    assert prdem.shuffle(1, 0) == [0] * 7 + [1] + [0] * 7
    # n = 1, top word 2 and direction 0: the lower half, whose word 2 is not
    # below T(1) = 2, so its lower quarter takes the one, and quarter word 0
    # is below T(1) = 5, so that quarter's single cell
    assert prdem.shuffle(1, 2 | 2 << 6) == [0, 1] + [0] * 13
    # the same with quarter word 5, not below 5, direction 0: the lower leaf
    assert prdem.shuffle(1, 2 | 2 << 6 | 5 << 16) == [1] + [0] * 14
    # and with the quarter's direction bit set: the upper leaf
    assert prdem.shuffle(1, 2 | 2 << 6 | 5 << 16 | 1 << 20) == [0, 0, 1] + [0] * 12
    # the top direction bit set goes to the upper half and its quarter 2
    assert prdem.shuffle(1, 2 | 1 << 5 | 2 << 11) == [0] * 9 + [1] + [0] * 5
    # upper half word 15 and direction 1: its upper quarter (3), whose own
    # word 4 is below 5, and with word 5 and direction 1 the upper leaf
    word = 2 | 1 << 5 | 15 << 11 | 1 << 15
    assert prdem.shuffle(1, word | 4 << 31) == [0] * 13 + [1, 0]
    assert prdem.shuffle(1, word | 5 << 31 | 1 << 35) == [0] * 14 + [1]
    # n = 14, top word 30 not below T(14) = 30: top single off, 7 and 7
    assert prdem.shuffle(14, 30) == [1] * 7 + [0] + [1] * 7


def expected_use(half_capacity, bits_of):
    """Average use of each cell of a node for 0 .. 2k + 1 ones, from the rounded chances alone."""
    capacity = 2 * half_capacity + 1
    if half_capacity == 0:
        return np.arange(2)[:, None].astype(float)
    chance = prdem.chances(half_capacity, bits_of[half_capacity])
    child = expected_use(half_capacity // 2, bits_of)
    use = np.zeros((capacity + 1, capacity))
    for value in range(capacity + 1):
        for single, weight in ((1, chance[value]), (0, 1.0 - chance[value])):
            rest = value - single
            if weight == 0.0 or rest < 0:
                continue
            larger, smaller = (rest + 1) // 2, rest // 2
            for lower, upper in ((larger, smaller), (smaller, larger)):
                use[value, :half_capacity] += weight / 2 * child[lower]
                use[value, half_capacity] += weight / 2 * single
                use[value, half_capacity + 1:] += weight / 2 * child[upper]
    return use


def test_every_cell_is_used_n_fifteenths_of_the_time():
    # Exact average over all random words: each node's field takes each of
    # its values equally often in the table, independently along each path.
    use = prdem.unpack(prdem.shuffle_table()).mean(axis=1)
    assert use.shape == (16, 15)
    assert np.max(np.abs(use - expected_use(7, {7: 5, 3: 4, 1: 4}))) < 1e-12
    # within the thresholds' rounding: 0.0208 at the capacity-3 single cells,
    # where the fixed split missed by 1/15 (cell 0 at n = 1)
    deviation = np.abs(use - np.arange(16)[:, None] / 15)
    assert deviation.max() == pytest.approx(0.3333 / 16, abs=2e-4)
    assert np.all(deviation <= 0.3333 / 16 + 1e-4)


def test_tree_refuses_counts_and_words_out_of_range():
    with pytest.raises(ValueError):
        prdem.cell_words(16, 0)
    with pytest.raises(ValueError):
        prdem.cell_words(3, 1 << 36)
    with pytest.raises(ValueError):
        prdem.cell_words(-1, 0)


def test_lfsr_clock_is_36_single_shifts():
    state = prdem.LFSR_SEED
    for _ in range(36):
        state = prdem.lfsr_step(state)
    assert prdem.lfsr_clock(prdem.LFSR_SEED) == state
    states = prdem.lfsr_states(3)
    assert states[0] == 0x05EEDACE1 and states[1] == state
    # bits 35 to 0 are new, none a copy of one bit of the last state, and
    # only bit 36 (not used) is the last state's bit 0
    rows = prdem.clock_matrix()
    assert all(bin(row).count("1") > 1 for row in rows[:36])
    assert rows[36] == 1


def test_lfsr_period_is_maximal():
    period = (1 << 37) - 1
    factors = prdem.LFSR_PERIOD_FACTORS
    assert np.prod(factors, dtype=object) == period
    assert all(all(factor % divisor for divisor in range(2, int(factor ** 0.5) + 1)) for factor in factors)
    assert prdem.matrix_order_is(prdem.step_matrix(), period, factors)
    assert prdem.matrix_order_is(prdem.clock_matrix(), period, factors)
    # a tap left out is no longer maximal
    shorter = (prdem.step_matrix()[0] ^ 1 << 4,) + prdem.step_matrix()[1:]
    assert not prdem.matrix_order_is(shorter, period, factors)


# ------------------------------------------------------------------------------
# Spectra and the bench's worst figures
# ------------------------------------------------------------------------------

def test_sndr_sees_a_factor_of_two_in_noise():
    cycles, count = 101, 4096
    tone = np.sin(2 * np.pi * cycles * np.arange(count) / count)
    noise = np.random.default_rng(1).standard_normal(count)
    noise -= noise.mean()
    first = spectra.sndr_db(tone + 1e-2 * noise, cycles, count // 2)
    second = spectra.sndr_db(tone + 2e-2 * noise, cycles, count // 2)
    assert first - second == pytest.approx(20 * np.log10(2), abs=0.05)
    with pytest.raises(MeasureError):
        spectra.sndr_db(tone, cycles, count)


def test_primes_and_nearest_prime():
    assert spectra.odd_primes(20) == [3, 5, 7, 11, 13, 17, 19]
    assert spectra.nearest_prime(30e6 * 4096 / 250e6, 2047) == 491


PAIRS = [{"dem": 0, "tones": 2, "imd3_dbc": -66.0}, {"dem": 1, "tones": 2, "imd3_dbc": -65.0}]


@pytest.mark.parametrize("order", [1, -1])
def test_stretch_figures_take_the_worst_in_either_order(order):
    rows = [{"hi": 0, "dem": 1, "tones": 1, "sfdr_dbc": 61.0, "sndr_db": 49.0},
            {"hi": 1, "dem": 1, "tones": 1, "sfdr_dbc": 59.5, "sndr_db": 48.2},
            {"hi": 1, "dem": 0, "tones": 1, "sfdr_dbc": 52.0, "sndr_db": 47.5},
            {"hi": 0, "dem": 0, "tones": 1, "sfdr_dbc": 63.0, "sndr_db": 48.5}][::order]
    figures = bench.stretch_figures(rows + PAIRS)
    assert figures["sfdr_dem_dbc"] == 59.5
    assert figures["sfdr_dem_off_dbc"] == 52.0
    assert figures["dem_gain_db"] == pytest.approx(7.5)
    assert figures["sndr_db"] == 47.5


def test_dem_gain_is_negative_when_dem_loses():
    rows = [{"dem": 1, "tones": 1, "sfdr_dbc": 64.0, "sndr_db": 49.0},
            {"dem": 0, "tones": 1, "sfdr_dbc": 66.2, "sndr_db": 49.0}]
    assert bench.stretch_figures(rows + PAIRS)["dem_gain_db"] == pytest.approx(-2.2)


@pytest.mark.parametrize("dem", [0, 1])
def test_stretch_figures_need_both_settings_of_dem(dem):
    with pytest.raises(MeasureError):
        bench.stretch_figures([{"dem": dem, "tones": 1, "sfdr_dbc": 60.0, "sndr_db": 48.0}] + PAIRS)
    with pytest.raises(MeasureError):
        bench.stretch_figures([])
