# ------------------------------------------------------------------------------
# test_settling.py  settling time on known steps
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_module
from measure import schedule
from measure.settling import settle_time

VDD = 1.2
STEP = 2e-12
SWING = 0.2


def test_single_pole_settles_in_its_known_time():
    tau = 0.3e-9
    time = np.arange(0, 10e-9, STEP)
    value = 1.0 - np.exp(-time / tau)
    expected = tau * np.log(1.0 / 0.01)
    assert settle_time(time, value, 0.0, 1.0, 0.01, 10e-9) == pytest.approx(expected, abs=2 * STEP)


def test_ringing_counts_its_last_exit():
    time = np.arange(0, 10e-9, STEP)
    value = 1.0 + 0.05 * np.exp(-time / 1e-9) * np.cos(2 * np.pi * time / 1e-9)
    result = settle_time(time, value, 0.0, 1.0, 0.01, 10e-9)
    assert 1.2e-9 < result < 1.7e-9


def response(time, edge, start, final, tau):
    after = time >= edge
    return np.where(after, final + (start - final) * np.exp(-(time - edge) / tau), start)


def synthetic(rise_tau, fall_tau, wrong_sign=False):
    rise_edge, fall_edge = schedule.settle_steps()
    end = fall_edge + 5.95 * schedule.PERIOD
    time = np.arange(0, end, STEP)
    low, high = (SWING, -SWING) if wrong_sign else (-SWING, SWING)
    value = np.where(time < fall_edge, response(time, rise_edge, low, high, rise_tau),
                     response(time, fall_edge, high, low, fall_tau))
    phase = (time - schedule.EDGE / 2) % schedule.PERIOD
    clock = np.where(phase < schedule.PERIOD / 2, VDD, 0.0)
    return {"time": time, "v(outp)": -value / 2, "v(outn)": value / 2, "v(clk)": clock}


def expected(tau):
    lsb = 2 * SWING / 255
    return tau * np.log(2 * SWING / (0.5 * lsb))


def test_worst_step_in_either_order(table_writer):
    folder = table_writer("settle.dat", synthetic(0.2e-9, 0.4e-9))
    status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert status == 0, stderr
    assert figures["settle_ns"] == pytest.approx(1e9 * expected(0.4e-9), abs=0.02)
    assert figures["settle_rise_ns"] == pytest.approx(1e9 * expected(0.2e-9), abs=0.02)

    folder = table_writer("settle.dat", synthetic(0.4e-9, 0.2e-9))
    _, figures, _ = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert figures["settle_ns"] == pytest.approx(1e9 * expected(0.4e-9), abs=0.02)
    assert figures["lsb_mv"] == pytest.approx(1e3 * 2 * SWING / 255, rel=1e-3)


def test_wrong_sign_missing_or_unsettled_record_fails(table_writer, tmp_path):
    status, figures, stderr = run_module("measure.settling", table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9, True)), SIGNOFF_VDD=VDD)
    assert status != 0 and "sign" in stderr and not figures

    status, figures, _ = run_module("measure.settling", tmp_path / "none", SIGNOFF_VDD=VDD)
    assert status != 0 and not figures

    status, figures, _ = run_module("measure.settling", table_writer("settle.dat", synthetic(0.2e-9, 10e-9)), SIGNOFF_VDD=VDD)
    assert status != 0 and not figures


def test_slow_step_reads_as_a_long_settling_time(table_writer):
    _, figures, _ = run_module("measure.settling", table_writer("settle.dat", synthetic(0.2e-9, 3e-9)), SIGNOFF_VDD=VDD)
    assert figures["settle_ns"] > 12
