# ------------------------------------------------------------------------------
# prdem.py  LFSR and partial-randomization tree of the logic
# ------------------------------------------------------------------------------

import functools

import numpy as np

UNARY = 15
WORD_BITS = 36
LFSR_BITS = 37
LFSR_SEED = 0x05EEDACE1
LFSR_TAPS = (36, 4, 3, 2, 1, 0)
LFSR_PERIOD_FACTORS = (223, 616318177)

# Randomized nodes as (single cell, half capacity, threshold bits, first
# random bit): the threshold word is rnd[first + bits - 1 : first] and the
# direction bit is rnd[first + bits].
TOP = (7, 7, 5, 0)
HALVES = ((3, 3, 4, 6), (11, 3, 4, 11))
QUARTERS = ((1, 1, 4, 16), (5, 1, 4, 21), (9, 1, 4, 26), (13, 1, 4, 31))

# Tied inputs of the table: one 5-bit value drives all four capacity-3
# nodes, each through its own XOR mask, and the upper capacity-7 node takes
# the complement of the lower's word, so that a node reading another node's
# bits shows in the table.
QUARTER_MASKS = (0b00000, 0b11111, 0b01011, 0b10110)
HALF_MASKS = (0b00000, 0b11111)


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


# ------------------------------------------------------------------------------
# LFSR
# ------------------------------------------------------------------------------

def lfsr_step(state):
    """One shift of the 37-bit Fibonacci LFSR, x^37 + x^5 + x^4 + x^3 + x^2 + x + 1."""
    feedback = 0
    for tap in LFSR_TAPS:
        feedback ^= (state >> tap) & 1
    return ((state << 1) | feedback) & ((1 << LFSR_BITS) - 1)


def step_matrix():
    """The single shift over GF(2), row i the mask of old bits whose parity is new bit i."""
    return tuple(sum(1 << tap for tap in LFSR_TAPS) if bit == 0 else 1 << (bit - 1) for bit in range(LFSR_BITS))


def compose(first, second):
    """The map that applies first and then second, both as row masks."""
    return tuple(_parity_rows(row, first) for row in second)


def _parity_rows(row, matrix):
    mask = 0
    for bit in range(LFSR_BITS):
        if (row >> bit) & 1:
            mask ^= matrix[bit]
    return mask


def matrix_power(matrix, exponent):
    result = tuple(1 << bit for bit in range(LFSR_BITS))
    while exponent:
        if exponent & 1:
            result = compose(result, matrix)
        matrix = compose(matrix, matrix)
        exponent >>= 1
    return result


@functools.lru_cache(maxsize=1)
def clock_matrix():
    """The logic's clock, WORD_BITS shifts at once, so rnd[35:0] holds only new bits."""
    return matrix_power(step_matrix(), WORD_BITS)


def matrix_order_is(matrix, order, prime_factors):
    """True when matrix^order is the identity and no matrix^(order/q) is, for every prime q of order."""
    identity = tuple(1 << bit for bit in range(LFSR_BITS))
    return (matrix_power(matrix, order) == identity
            and all(matrix_power(matrix, order // prime) != identity for prime in prime_factors))


def lfsr_clock(state, matrix=None):
    rows = clock_matrix() if matrix is None else matrix
    return sum((bin(state & row).count("1") & 1) << bit for bit, row in enumerate(rows))


@functools.lru_cache(maxsize=8)
def lfsr_states(count, seed=LFSR_SEED):
    """LFSR states from reset, one a clock."""
    states = []
    state = seed
    for _ in range(count):
        states.append(state)
        state = lfsr_clock(state)
    return tuple(states)


def field(words, first, bits):
    return (words >> first) & ((1 << bits) - 1)


def split(values, half_capacity, pick_single, pick_upper):
    """One node of capacity 2 half_capacity + 1 on arrays: (single, lower value, upper value)."""
    values = np.asarray(values, dtype=np.int64)
    full = 2 * half_capacity + 1
    if np.any((values < 0) | (values > full)):
        raise ValueError(f"a node of capacity {full} received {values.max()} ones")
    single = np.where(values == 0, 0, np.where(values == full, 1, np.asarray(pick_single, dtype=np.int64)))
    rest = values - single
    larger, smaller = (rest + 1) >> 1, rest >> 1
    upper_first = (np.asarray(pick_upper, dtype=np.int64) & 1).astype(bool)
    return single, np.where(upper_first, smaller, larger), np.where(upper_first, larger, smaller)


def randomized_split(values, words, node):
    """A randomized node: single cell lit when its threshold word is below T(v)."""
    _, half_capacity, bits, first = node
    table = thresholds(half_capacity, bits)
    values = np.asarray(values, dtype=np.int64)
    pick = field(words, first, bits) < table[np.clip(values, 0, len(table) - 1)]
    return split(values, half_capacity, pick.astype(np.int64), field(words, first + bits, 1))


def cell_words(counts, words):
    """Cell pattern as a 15-bit word (bit j for cell j), for counts of ones and 36-bit random words."""
    counts, words = np.broadcast_arrays(np.asarray(counts, dtype=np.int64), np.asarray(words, dtype=np.int64))
    if np.any((words < 0) | (words >= 1 << WORD_BITS)):
        raise ValueError(f"random words have {WORD_BITS} bits")
    result = np.zeros(counts.shape, dtype=np.int64)

    single, lower, upper = randomized_split(counts, words, TOP)
    result |= single << TOP[0]
    for half, (node, value) in enumerate(zip(HALVES, (lower, upper))):
        half_single, first, second = randomized_split(value, words, node)
        result |= half_single << node[0]
        for quarter, part in zip(QUARTERS[2 * half:2 * half + 2], (first, second)):
            leaf_single, low, high = randomized_split(part, words, quarter)
            result |= (low << (quarter[0] - 1)) | (leaf_single << quarter[0]) | (high << (quarter[0] + 1))
    return result


def unpack(cells):
    """15-bit cell words to flags, one row each, cell 0 first."""
    return ((np.asarray(cells, dtype=np.int64)[..., None] >> np.arange(UNARY)) & 1).astype(int)


def shuffle(count, word):
    """Cell flags (15, cell 0 first) for count unary ones and one 36-bit random word."""
    return [int(flag) for flag in unpack(cell_words(count, word))]


def thermometer(count):
    return [1 if count > cell else 0 for cell in range(UNARY)]


def tied_words(index):
    """Random word of table column index: top field index[5:0], half field index[10:6], quarter index[15:11]."""
    index = np.asarray(index, dtype=np.int64)
    top, half, quarter = index & 0x3F, (index >> 6) & 0x1F, (index >> 11) & 0x1F
    words = top.copy()
    for node, mask in zip(HALVES, HALF_MASKS):
        words |= (half ^ mask) << node[3]
    for node, mask in zip(QUARTERS, QUARTER_MASKS):
        words |= (quarter ^ mask) << node[3]
    return words


@functools.lru_cache(maxsize=1)
def shuffle_table():
    """cell_words() for every count (rows) and every tied word (columns, 65536).

    Each node meets every value it can receive with every word and
    direction of its own, and a cell depends on its own path's fields
    alone, so a column average is the exact average over all random words.
    """
    return cell_words(np.arange(UNARY + 1)[:, None], tied_words(np.arange(1 << 16))[None, :])


@functools.lru_cache(maxsize=8)
def random_words(count, seed=LFSR_SEED):
    """The logic's random word (LFSR state bits 35 to 0) of each sample."""
    return np.array(lfsr_states(count, seed), dtype=np.int64) & ((1 << WORD_BITS) - 1)


def unary_patterns(counts, dem, seed=LFSR_SEED):
    """Unary cell flags for each sample, one row per sample.

    With DEM on, sample n takes the LFSR state n clocks after reset, as the
    logic's output register does for the code it registered at that clock.
    """
    counts = np.asarray(counts, dtype=int)
    if not dem:
        return (counts[:, None] > np.arange(UNARY)).astype(int)
    return unpack(cell_words(counts, random_words(len(counts), seed)))
