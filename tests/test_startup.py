# ------------------------------------------------------------------------------
# test_startup.py  power-up overshoot and RANGE settling
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_module
from measure.startup import figures, settle_time
from measure.waveform import MeasureError

STEP = 1e-9
EDGES = (3e-6, 6e-6)


def record(overshoot=0.2, tau_up=100e-9, tau_down=50e-9, tau_start=60e-9, start_high=True,
           levels=None):
    """Full-scale current with a power-up that peaks near 1 + overshoot of its
    final value at 300 ns, and first-order range changes. levels, if given,
    are the three windows' final currents in place of the ranges' nominals."""
    time = np.arange(0.0, 9e-6 + STEP / 2, STEP)
    supply = np.clip(time / 100e-9, 0.0, 1.0) * 1.2
    if levels is None:
        levels = (4e-3, 2e-3, 4e-3) if start_high else (2e-3, 4e-3, 2e-3)
    start, middle_level, end = levels
    current = np.empty_like(time)
    first = time < EDGES[0]
    ramp = time[first]
    current[first] = start * (1 - np.exp(-ramp / tau_start)
                              + overshoot * np.exp(-((ramp - 300e-9) / 50e-9) ** 2))
    middle = (time >= EDGES[0]) & (time < EDGES[1])
    current[middle] = middle_level + (start - middle_level) * np.exp(-(time[middle] - EDGES[0]) / tau_down)
    last = time >= EDGES[1]
    current[last] = end + (middle_level - end) * np.exp(-(time[last] - EDGES[1]) / tau_up)
    in_window = (time > EDGES[0]) & (time < EDGES[1])
    level = in_window if start_high else ~in_window
    range_voltage = np.where(level, 0.0, supply)
    return time, current, range_voltage, supply


def band_time(tau, step_fraction):
    """Time for a first-order step of the given fraction of the final value to
    come within 0.5 LSB of it."""
    return tau * np.log(step_fraction * 255 / 0.5)


def test_range_settling_of_first_order_steps_in_both_orders():
    time, current, range_voltage, supply = record(tau_up=100e-9, tau_down=50e-9)
    result = figures(time, current, range_voltage, supply, 1)
    up = band_time(100e-9, 0.5)
    down = band_time(50e-9, 1.0)
    assert result["range_settle_up_ns"] == pytest.approx(1e9 * up, abs=1.5)
    assert result["range_settle_down_ns"] == pytest.approx(1e9 * down, abs=1.5)
    assert result["range_settle_ns"] == pytest.approx(1e9 * up, abs=1.5)

    time, current, range_voltage, supply = record(tau_up=50e-9, tau_down=100e-9)
    result = figures(time, current, range_voltage, supply, 1)
    assert result["range_settle_ns"] == pytest.approx(1e9 * band_time(100e-9, 1.0), abs=1.5)


def test_run_starting_in_the_low_range():
    # the first change is then the rise, whose time constant is tau_down here
    time, current, range_voltage, supply = record(start_high=False, tau_down=100e-9, tau_up=50e-9)
    result = figures(time, current, range_voltage, supply, 0)
    assert result["fs_first_ma"] == pytest.approx(2.0, rel=1e-3)
    assert result["fs_second_ma"] == pytest.approx(4.0, rel=1e-3)
    assert result["fs_third_ma"] == pytest.approx(2.0, rel=1e-3)
    assert result["range_settle_up_ns"] == pytest.approx(1e9 * band_time(100e-9, 0.5), abs=1.5)
    assert result["range_settle_down_ns"] == pytest.approx(1e9 * band_time(50e-9, 1.0), abs=1.5)

    # the same run judged as one in the 4 mA range fails
    with pytest.raises(MeasureError, match="window 0"):
        figures(time, current, range_voltage, supply, 1)


def test_range_that_does_nothing_fails():
    # RANGE ignored: 3.980 mA through every window of a 4 mA run
    time, current, range_voltage, supply = record(levels=(3.98e-3, 3.98e-3, 3.98e-3))
    with pytest.raises(MeasureError, match="window 1 ends at 3.980 mA"):
        figures(time, current, range_voltage, supply, 1)
    time, current, range_voltage, supply = record(start_high=False, levels=(1.99e-3, 1.99e-3, 1.99e-3))
    with pytest.raises(MeasureError, match="window 1"):
        figures(time, current, range_voltage, supply, 0)


def test_start_up_at_a_wrong_level_fails():
    time, current, range_voltage, supply = record(levels=(2.6e-3, 2e-3, 4e-3))
    with pytest.raises(MeasureError, match="window 0 ends at 2.600 mA"):
        figures(time, current, range_voltage, supply, 1)
    time, current, range_voltage, supply = record(levels=(4e-3, 2e-3, 3.8e-3))
    with pytest.raises(MeasureError, match="window 2"):
        figures(time, current, range_voltage, supply, 1)


def test_change_that_doubles_where_it_should_halve_fails():
    time, current, range_voltage, supply = record(levels=(4e-3, 8e-3, 4e-3))
    with pytest.raises(MeasureError, match="window 1"):
        figures(time, current, range_voltage, supply, 1)
    time, current, range_voltage, supply = record(start_high=False, levels=(2e-3, 1e-3, 2e-3))
    with pytest.raises(MeasureError, match="window 1"):
        figures(time, current, range_voltage, supply, 0)


def test_levels_within_three_percent_but_a_wrong_ratio_fail():
    # each level 2.5 % off its nominal, in opposite directions
    time, current, range_voltage, supply = record(levels=(4.1e-3, 1.95e-3, 4.0e-3))
    with pytest.raises(MeasureError, match="RANGE edge 1 scales full scale by 0.476"):
        figures(time, current, range_voltage, supply, 1)
    time, current, range_voltage, supply = record(levels=(4.0e-3, 2.05e-3, 3.9e-3))
    with pytest.raises(MeasureError, match="RANGE edge 2"):
        figures(time, current, range_voltage, supply, 1)

    # 2 % on the level and the ratio passes, with the worst level error given
    time, current, range_voltage, supply = record(levels=(4.08e-3, 2.0e-3, 4.0e-3))
    result = figures(time, current, range_voltage, supply, 1)
    assert result["level_error_pct"] == pytest.approx(2.0, abs=1e-3)
    time, current, range_voltage, supply = record(start_high=False, levels=(2.0e-3, 4.0e-3, 1.96e-3))
    result = figures(time, current, range_voltage, supply, 0)
    assert result["level_error_pct"] == pytest.approx(2.0, abs=1e-3)


def test_overshoot_against_the_peak():
    time, current, range_voltage, supply = record(overshoot=0.2)
    result = figures(time, current, range_voltage, supply, 1)
    first = time < EDGES[0]
    expected = 100 * (current[first].max() / current[first][-1] - 1)
    assert expected == pytest.approx(20.0, abs=1.0)
    assert result["startup_overshoot_pct"] == pytest.approx(expected, rel=1e-6)
    current = current.copy()
    current[first] = np.minimum(current[first], 4e-3)
    result = figures(time, current, range_voltage, supply, 1)
    assert result["startup_overshoot_pct"] == pytest.approx(0.0, abs=1e-3)


def test_settle_time_of_a_known_step():
    time = np.arange(0.0, 2e-6, STEP)
    current = 4e-3 * (1 - np.exp(-time / 100e-9))
    settle, final = settle_time(time, current, 0.0, time[-1])
    assert final == pytest.approx(4e-3, rel=1e-6)
    assert settle == pytest.approx(band_time(100e-9, 1.0), abs=2 * STEP)


def test_wrong_edges_or_no_current_fail():
    time, current, range_voltage, supply = record()
    with pytest.raises(MeasureError, match="RANGE edges"):
        figures(time, current, supply, supply, 1)
    with pytest.raises(MeasureError, match="no full-scale current"):
        figures(time, np.zeros_like(current), range_voltage, supply, 1)
    with pytest.raises(MeasureError, match="never rises"):
        figures(time, current, range_voltage, np.zeros_like(supply), 1)
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        figures(time, current, range_voltage, supply, 2)


def test_bench_reads_its_table_and_fails_without_it(table_writer, tmp_path):
    time, current, range_voltage, supply = record()
    folder = table_writer("startup.dat", {"time": time, "i(vddop)": -current,
                                          "v(range)": range_voltage, "v(vdd)": supply})
    status, result, stderr = run_module("measure.startup", folder, SIGNOFF_HI="1.0")
    assert status == 0, stderr
    assert result["range_settle_ns"] == pytest.approx(1e9 * band_time(100e-9, 0.5), abs=1.5)
    assert result["level_error_pct"] == pytest.approx(0.0, abs=1e-3)

    # the range comes from the run, and a wrong or missing one fails
    status, result, stderr = run_module("measure.startup", folder, SIGNOFF_HI="0.0")
    assert status != 0 and not result
    assert "window 0" in stderr
    status, result, _ = run_module("measure.startup", folder, SIGNOFF_HI="")
    assert status != 0 and not result
    status, result, _ = run_module("measure.startup", tmp_path / "missing", SIGNOFF_HI="1.0")
    assert status != 0 and not result
