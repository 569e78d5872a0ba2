# ------------------------------------------------------------------------------
# schedule.py  clock, reset and data timing of the benches
# ------------------------------------------------------------------------------

import numpy as np

PERIOD = 4e-9
EDGE = 50e-12

# The logic samples a code on a rising clock edge, registers the cells on the
# next one, and the driver latches pass them on the falling edge after that.
# Data changes on falling edges, half a period ahead of the edge that samples it.
DATA_START = 2.5 * PERIOD
LATENCY = 2.0 * PERIOD
RESET_RELEASE = 1.25 * PERIOD

TONE_CYCLES = 5
FU3_CYCLES = 21
TONE_SAMPLES = 64
# The output settles within 1.2 ns and a bias kick leaves under 1 uV on VBN
# 4 ns later, so two samples ahead of the window make the record periodic.
TONE_LEAD = 2
SAMPLE_POINT = 0.9 * PERIOD
GRID_POINTS = 64

SETTLE_HOLD = 6

# The major carry, 127 to 128 and back, follows the full-scale steps, each
# code held CARRY_HOLD periods.
CARRY_LOW = 127
CARRY_HIGH = 128
CARRY_HOLD = 3


def data_edge(index):
    """Start of the data edge that carries sample index."""
    return DATA_START + index * PERIOD


def update_edge(index):
    """50% point of the falling CLK edge at which sample index reaches the cells."""
    return DATA_START + LATENCY + index * PERIOD + EDGE / 2


def tone_codes(samples=TONE_SAMPLES, cycles=TONE_CYCLES):
    phase = 2.0 * np.pi * cycles * np.arange(samples) / samples
    return np.clip(np.floor(127.5 + 127.5 * np.sin(phase) + 0.5), 0, 255).astype(int)


def tone_sequence(cycles=TONE_CYCLES):
    """The tone preceded by its own last samples, so that the record is periodic."""
    codes = tone_codes(cycles=cycles)
    return np.concatenate([codes[-TONE_LEAD:], codes])


def tone_window():
    start = update_edge(TONE_LEAD)
    return start, start + TONE_SAMPLES * PERIOD


def settle_sequence():
    full_scale = [0] * SETTLE_HOLD + [255] * SETTLE_HOLD + [0] * SETTLE_HOLD
    carry = [CARRY_LOW] * CARRY_HOLD + [CARRY_HIGH] * CARRY_HOLD + [CARRY_LOW] * CARRY_HOLD
    return np.array(full_scale + carry)


def settle_steps():
    """Update edges of the rising and the falling full-scale step."""
    return update_edge(SETTLE_HOLD), update_edge(2 * SETTLE_HOLD)


def carry_steps():
    """Update edges of the carry up (127 to 128) and down (128 to 127)."""
    first = 3 * SETTLE_HOLD + CARRY_HOLD
    return update_edge(first), update_edge(first + CARRY_HOLD)
