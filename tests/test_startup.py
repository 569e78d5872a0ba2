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


def record(overshoot=0.2, tau_up=100e-9, tau_down=50e-9, tau_start=60e-9, start_high=True):
    """Full-scale current with a power-up that peaks near 1 + overshoot of its
    final value at 300 ns, and first-order range changes."""
    time = np.arange(0.0, 9e-6 + STEP / 2, STEP)
    supply = np.clip(time / 100e-9, 0.0, 1.0) * 1.2
    high, low = (4e-3, 2e-3) if start_high else (2e-3, 4e-3)
    current = np.empty_like(time)
    first = time < EDGES[0]
    ramp = time[first]
    current[first] = high * (1 - np.exp(-ramp / tau_start)
                             + overshoot * np.exp(-((ramp - 300e-9) / 50e-9) ** 2))
    middle = (time >= EDGES[0]) & (time < EDGES[1])
    current[middle] = low + (high - low) * np.exp(-(time[middle] - EDGES[0]) / tau_down)
    last = time >= EDGES[1]
    current[last] = high + (low - high) * np.exp(-(time[last] - EDGES[1]) / tau_up)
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
    result = figures(time, current, range_voltage, supply)
    up = band_time(100e-9, 0.5)
    down = band_time(50e-9, 1.0)
    assert result["range_settle_up_ns"] == pytest.approx(1e9 * up, abs=1.5)
    assert result["range_settle_down_ns"] == pytest.approx(1e9 * down, abs=1.5)
    assert result["range_settle_ns"] == pytest.approx(1e9 * up, abs=1.5)

    time, current, range_voltage, supply = record(tau_up=50e-9, tau_down=100e-9)
    result = figures(time, current, range_voltage, supply)
    assert result["range_settle_ns"] == pytest.approx(1e9 * band_time(100e-9, 1.0), abs=1.5)


def test_run_starting_in_the_low_range():
    time, current, range_voltage, supply = record(start_high=False)
    result = figures(time, current, range_voltage, supply)
    assert result["fs_first_ma"] == pytest.approx(2.0, rel=1e-3)
    assert result["range_settle_ns"] > 0


def test_overshoot_against_the_peak():
    time, current, range_voltage, supply = record(overshoot=0.2)
    result = figures(time, current, range_voltage, supply)
    first = time < EDGES[0]
    expected = 100 * (current[first].max() / current[first][-1] - 1)
    assert expected == pytest.approx(20.0, abs=1.0)
    assert result["startup_overshoot_pct"] == pytest.approx(expected, rel=1e-6)
    current = current.copy()
    current[first] = np.minimum(current[first], 4e-3)
    result = figures(time, current, range_voltage, supply)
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
        figures(time, current, supply, supply)
    with pytest.raises(MeasureError, match="no full-scale current"):
        figures(time, np.zeros_like(current), range_voltage, supply)
    with pytest.raises(MeasureError, match="never rises"):
        figures(time, current, range_voltage, np.zeros_like(supply))


def test_bench_reads_its_table_and_fails_without_it(table_writer, tmp_path):
    time, current, range_voltage, supply = record()
    folder = table_writer("startup.dat", {"time": time, "i(vddop)": -current,
                                          "v(range)": range_voltage, "v(vdd)": supply})
    status, result, stderr = run_module("measure.startup", folder)
    assert status == 0, stderr
    assert result["range_settle_ns"] == pytest.approx(1e9 * band_time(100e-9, 0.5), abs=1.5)
    status, result, _ = run_module("measure.startup", tmp_path / "missing")
    assert status != 0 and not result
