# ------------------------------------------------------------------------------
# prdem.py  LFSR and partial-randomization tree of the logic
# ------------------------------------------------------------------------------

import functools

import numpy as np

UNARY = 15
LFSR_SEED = 0xACE1
LFSR_TAPS = (15, 13, 12, 10)
RANDOM_TAPS = (0, 3, 6, 9, 12, 15)


@functools.lru_cache(maxsize=8)
def lfsr_states(count, seed=LFSR_SEED):
    """States of the 16-bit Fibonacci LFSR, x^16 + x^14 + x^13 + x^11 + 1, from reset."""
    states = []
    state = seed
    for _ in range(count):
        states.append(state)
        feedback = 0
        for tap in LFSR_TAPS:
            feedback ^= (state >> tap) & 1
        state = ((state << 1) | feedback) & 0xFFFF
    return tuple(states)


def random_bits(state):
    """rnd[5:0] of the logic, rnd[k] from state bit RANDOM_TAPS[k]."""
    return [(int(state) >> tap) & 1 for tap in RANDOM_TAPS]


def split(value, half_capacity, randomized, pick_single, pick_upper):
    """One node of capacity 2 half_capacity + 1: (single, lower value, upper value)."""
    if value == 0:
        single = 0
    elif value == 2 * half_capacity + 1:
        single = 1
    elif randomized:
        single = pick_single
    else:
        single = value & 1
    rest = value - single
    larger, smaller = (rest + 1) >> 1, rest >> 1
    if randomized and pick_upper:
        return single, smaller, larger
    return single, larger, smaller


def shuffle(count, rnd):
    """Cell pattern (15 flags, cell 0 first) for count unary ones and six random bits."""
    cells = [0] * UNARY
    top, lower, upper = split(count, 7, True, rnd[0], rnd[1])
    cells[7] = top
    for half, value in enumerate((lower, upper)):
        single, first, second = split(value, 3, True, rnd[2 + 2 * half], rnd[3 + 2 * half])
        cells[8 * half + 3] = single
        for quarter, part in enumerate((first, second)):
            q = 2 * half + quarter
            leaf_single, low, high = split(part, 1, False, 0, 0)
            cells[4 * q] = low & 1
            cells[4 * q + 1] = leaf_single
            cells[4 * q + 2] = high & 1
    return cells


def thermometer(count):
    return [1 if count > cell else 0 for cell in range(UNARY)]


@functools.lru_cache(maxsize=1)
def shuffle_table():
    """shuffle() for every count and every value of rnd[5:0]."""
    return np.array([[shuffle(count, [(word >> bit) & 1 for bit in range(6)]) for word in range(64)]
                     for count in range(UNARY + 1)], dtype=int)


@functools.lru_cache(maxsize=8)
def random_words(count, seed=LFSR_SEED):
    """rnd[5:0] of each sample as a number."""
    return np.array([sum(bit << index for index, bit in enumerate(random_bits(state)))
                     for state in lfsr_states(count, seed)], dtype=int)


def unary_patterns(counts, dem, seed=LFSR_SEED):
    """Unary cell flags for each sample, one row per sample.

    With DEM on, sample n takes the LFSR state n clocks after reset, as the
    logic's output register does for the code it registered at that clock.
    """
    counts = np.asarray(counts, dtype=int)
    if not dem:
        return (counts[:, None] > np.arange(UNARY)).astype(int)
    return shuffle_table()[counts, random_words(len(counts), seed)]
