# ------------------------------------------------------------------------------
# prdem.py  LFSR and partial-randomization tree of the logic
# ------------------------------------------------------------------------------

import functools

import numpy as np

UNARY = 15
WORD_BITS = 16
LFSR_SEED = 0xACE1
LFSR_TAPS = (15, 13, 12, 10)

# Randomized nodes as (single cell, half capacity, threshold bits, first
# random bit): the threshold word is rnd[first + bits - 1 : first] and the
# direction bit is rnd[first + bits].
TOP = (7, 7, 5, 0)
HALVES = ((3, 3, 4, 6), (11, 3, 4, 11))


def thresholds(half_capacity, bits):
    """round(2^bits v / (2k + 1)) for v = 0 .. 2k + 1, as in the logic's tables."""
    capacity = 2 * half_capacity + 1
    return np.array([(2 * (value << bits) + capacity) // (2 * capacity) for value in range(capacity + 1)])


def chances(half_capacity, bits):
    """Chance that the single cell is lit for v = 0 .. 2k + 1 ones, the full node included."""
    capacity = 2 * half_capacity + 1
    chance = thresholds(half_capacity, bits) / float(1 << bits)
    chance[0], chance[capacity] = 0.0, 1.0
    return chance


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


def field(words, first, bits):
    return (words >> first) & ((1 << bits) - 1)


def split(values, half_capacity, randomized, pick_single=0, pick_upper=0):
    """One node of capacity 2 half_capacity + 1 on arrays: (single, lower value, upper value)."""
    values = np.asarray(values, dtype=np.int64)
    full = 2 * half_capacity + 1
    if np.any((values < 0) | (values > full)):
        raise ValueError(f"a node of capacity {full} received {values.max()} ones")
    chosen = np.asarray(pick_single, dtype=np.int64) if randomized else values & 1
    single = np.where(values == 0, 0, np.where(values == full, 1, chosen))
    rest = values - single
    larger, smaller = (rest + 1) >> 1, rest >> 1
    upper_first = (np.asarray(pick_upper, dtype=np.int64) & 1).astype(bool) & randomized
    return single, np.where(upper_first, smaller, larger), np.where(upper_first, larger, smaller)


def randomized_split(values, words, node):
    """A randomized node: single cell lit when its threshold word is below T(v)."""
    _, half_capacity, bits, first = node
    table = thresholds(half_capacity, bits)
    values = np.asarray(values, dtype=np.int64)
    pick = field(words, first, bits) < table[np.clip(values, 0, len(table) - 1)]
    return split(values, half_capacity, True, pick.astype(np.int64), field(words, first + bits, 1))


def cell_words(counts, words):
    """Cell pattern as a 15-bit word (bit j for cell j), for counts of ones and 16-bit random words."""
    counts, words = np.broadcast_arrays(np.asarray(counts, dtype=np.int64), np.asarray(words, dtype=np.int64))
    if np.any((words < 0) | (words >= 1 << WORD_BITS)):
        raise ValueError("random words have 16 bits")
    result = np.zeros(counts.shape, dtype=np.int64)

    single, lower, upper = randomized_split(counts, words, TOP)
    result |= single << TOP[0]
    for node, value in zip(HALVES, (lower, upper)):
        half_single, first, second = randomized_split(value, words, node)
        result |= half_single << node[0]
        for quarter, part in zip((node[0] - 3, node[0] + 1), (first, second)):
            leaf_single, low, high = split(part, 1, False)
            result |= (low << quarter) | (leaf_single << (quarter + 1)) | (high << (quarter + 2))
    return result


def unpack(cells):
    """15-bit cell words to flags, one row each, cell 0 first."""
    return ((np.asarray(cells, dtype=np.int64)[..., None] >> np.arange(UNARY)) & 1).astype(int)


def shuffle(count, word):
    """Cell flags (15, cell 0 first) for count unary ones and one 16-bit random word."""
    return [int(flag) for flag in unpack(cell_words(count, word))]


def thermometer(count):
    return [1 if count > cell else 0 for cell in range(UNARY)]


@functools.lru_cache(maxsize=1)
def shuffle_table():
    """cell_words() for every count (rows) and every random word (columns)."""
    return cell_words(np.arange(UNARY + 1)[:, None], np.arange(1 << WORD_BITS)[None, :])


@functools.lru_cache(maxsize=8)
def random_words(count, seed=LFSR_SEED):
    """The logic's random word (the whole LFSR state) of each sample."""
    return np.array(lfsr_states(count, seed), dtype=np.int64)


def unary_patterns(counts, dem, seed=LFSR_SEED):
    """Unary cell flags for each sample, one row per sample.

    With DEM on, sample n takes the LFSR state n clocks after reset, as the
    logic's output register does for the code it registered at that clock.
    """
    counts = np.asarray(counts, dtype=int)
    if not dem:
        return (counts[:, None] > np.arange(UNARY)).astype(int)
    return unpack(shuffle_table()[counts, random_words(len(counts), seed)])
