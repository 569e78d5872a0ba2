# ------------------------------------------------------------------------------
# test_timing.py  crossings and hold margin
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.timing import crossings, falling_crossings, hold_margin, rising_crossings
from measure.waveform import MeasureError


def test_crossings_are_interpolated_and_told_apart_by_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert rising_crossings(time, value, 0.25) == pytest.approx([0.25])
    assert falling_crossings(time, value, 0.25) == pytest.approx([2.75])
    assert crossings(time, value, 0.25) == pytest.approx([0.25, 2.75])


def test_hold_margin_takes_the_nearest_edge_with_its_sign():
    time = np.linspace(0, 20, 20001)
    late = (np.floor((time - 0.3) / 5) % 2) * 1.0
    early = (np.floor((time + 0.2) / 5) % 2) * 1.0
    edges = np.arange(0.0, 21.0, 5.0)
    assert hold_margin(time, edges, [late], 0.5) == pytest.approx(0.3, abs=2e-3)
    assert hold_margin(time, edges, [late, early], 0.5) == pytest.approx(-0.2, abs=2e-3)
    assert hold_margin(time, edges, [early, late], 0.5) == pytest.approx(-0.2, abs=2e-3)


def test_hold_margin_needs_edges_and_changes():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        hold_margin(time, [], [time], 0.5)
    with pytest.raises(MeasureError):
        hold_margin(time, [0.0], [np.zeros(11)], 0.5)
