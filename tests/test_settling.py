# ------------------------------------------------------------------------------
# test_settling.py  settling time and bias kick on known steps
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_module
from measure import schedule
from measure.settling import CELLS, GATES_N, GATES_P, VBC, VBN, glitch_lobe, kick, settle_time

VDD = 1.2
STEP = 5e-12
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


def pulse(time, edge, peak, tau):
    """Zero before edge, then peak * x * exp(1 - x) with x = (time - edge) / tau, which peaks at tau."""
    x = np.clip((time - edge) / tau, 0.0, None)
    return peak * x * np.exp(1.0 - x)


def bias_line(time, level, rise_peak, fall_peak, shift=0.0, tau=0.2e-9):
    """A bias line kicked after each step, with its level moved by shift halfway through the high hold."""
    rise_edge, fall_edge = schedule.settle_steps()
    moved = np.where(time >= (rise_edge + fall_edge) / 2, shift, 0.0)
    return level + moved + pulse(time, rise_edge, rise_peak, tau) + pulse(time, fall_edge, fall_peak, tau)


GATE_LOW = 0.56
GATE_HIGH = 1.14
GATE_EDGE = 40e-12
GATE_DELAY = 300e-12
GATE_CREEP = 0.25e-9


def cell_on(code):
    """Thermometer unary cells 0 to 14 and binary cells 15 to 18, DEM off."""
    unary = [1.0 if cell < code >> 4 else 0.0 for cell in range(15)]
    return np.array(unary + [float((code >> bit) & 1) for bit in range(4)])


def transitions():
    """Update edges and the codes they bring, after code 0 at the start."""
    rise_edge, fall_edge = schedule.settle_steps()
    carry_up, carry_down = schedule.carry_steps()
    lead = carry_up - schedule.CARRY_HOLD * schedule.PERIOD
    return [(rise_edge, 255), (fall_edge, 0), (lead, schedule.CARRY_LOW),
            (carry_up, schedule.CARRY_HIGH), (carry_down, schedule.CARRY_LOW)]


def gates(time, rise_delays, fall_delays, swapped=False, stuck=None, creep=None):
    """GP and GN of every cell, crossing rise_delays after the rising step and fall_delays after the
    falling one. creep = (cell, step, volts) leaves that cell's falling gate volts above its level at
    the step's edge, decaying with GATE_CREEP."""
    state = np.tile(cell_on(0)[:, None], (1, time.size))
    previous = cell_on(0)
    for step, (edge, code) in enumerate(transitions()):
        now = cell_on(code)
        shift = rise_delays if step == 0 else fall_delays if step == 1 else np.full(CELLS, GATE_DELAY)
        for cell in range(CELLS):
            state[cell] += (now[cell] - previous[cell]) * 0.5 * (1.0 + np.tanh((time - edge - shift[cell]) / GATE_EDGE))
        previous = now
    columns = {}
    for cell in range(CELLS):
        on = state[cell]
        if cell == stuck:
            on = np.zeros_like(time)
        if swapped:
            on = 1.0 - on
        columns[GATES_P[cell]] = GATE_LOW + (GATE_HIGH - GATE_LOW) * on
        columns[GATES_N[cell]] = GATE_LOW + (GATE_HIGH - GATE_LOW) * (1.0 - on)
    if creep is not None:
        cell, step, volts = creep
        edge, code = transitions()[step]
        gate = GATES_N[cell] if cell_on(code)[cell] else GATES_P[cell]
        columns[gate] = columns[gate] + np.where(time >= edge, volts * np.exp(-(time - edge) / GATE_CREEP), 0.0)
    return columns


def delays(**moved):
    """GATE_DELAY for every cell, with cells named cell_K moved by the given time."""
    values = np.full(CELLS, GATE_DELAY)
    for name, shift in moved.items():
        values[int(name.split("_")[1])] += shift
    return values


def half_sine(time, start, width, peak):
    """A lobe of area 2 * peak * width / pi."""
    phase = (time - start) / width
    return np.where((phase >= 0.0) & (phase <= 1.0), peak * np.sin(np.pi * np.clip(phase, 0.0, 1.0)), 0.0)


def code_level(code):
    return -SWING + 2 * SWING * code / 255


def carry_wave(time, lobes):
    """Ideal steps 0.3 ns after each carry edge, plus lobes given as (edge index, start after edge, width, peak)."""
    lead = transitions()[2][0]
    carry_up, carry_down = schedule.carry_steps()
    value = np.where(time >= lead + 0.3e-9, code_level(schedule.CARRY_LOW), 0.0)
    value = value + np.where(time >= carry_up + 0.3e-9, code_level(schedule.CARRY_HIGH) - code_level(schedule.CARRY_LOW), 0.0)
    value = value - np.where(time >= carry_down + 0.3e-9, code_level(schedule.CARRY_HIGH) - code_level(schedule.CARRY_LOW), 0.0)
    for index, start, width, peak in lobes:
        value = value + half_sine(time, (carry_up, carry_down)[index] + start, width, peak)
    return value


def synthetic(rise_tau, fall_tau, wrong_sign=False, vbn=(-100e-6, 40e-6, 30e-6), vbc=(-3e-3, 1e-3, -0.5e-3),
              rise_delays=None, fall_delays=None, swapped=False, stuck=None, lobes=(), fs_lobes=(), creep=None):
    rise_edge, fall_edge = schedule.settle_steps()
    lead = transitions()[2][0]
    end = schedule.carry_steps()[1] + (schedule.CARRY_HOLD - 0.05) * schedule.PERIOD
    time = np.arange(0, end, STEP)
    low, high = (SWING, -SWING) if wrong_sign else (-SWING, SWING)
    value = np.where(time < fall_edge, response(time, rise_edge, low, high, rise_tau),
                     response(time, fall_edge, high, low, fall_tau))
    value = np.where(time < lead, value, carry_wave(time, lobes))
    for edge, start, width, peak in fs_lobes:
        value = value + half_sine(time, (rise_edge, fall_edge)[edge] + start, width, peak)
    phase = (time - schedule.EDGE / 2) % schedule.PERIOD
    clock = np.where(phase < schedule.PERIOD / 2, VDD, 0.0)
    columns = {"time": time, "v(outp)": -value / 2, "v(outn)": value / 2, "v(clk)": clock}
    rise_delays = delays() if rise_delays is None else rise_delays
    fall_delays = delays() if fall_delays is None else fall_delays
    columns.update(gates(time, rise_delays, fall_delays, swapped, stuck, creep))
    columns.update({VBN: bias_line(time, 0.52, *vbn), VBC: bias_line(time, 0.80, *vbc)})
    return columns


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


def test_kick_of_a_known_pulse():
    time = np.arange(0, 20e-9, STEP)
    value = 0.5 + pulse(time, 5e-9, -144e-6, 0.2e-9)
    assert kick(time, value, 5e-9, 20e-9) == pytest.approx(-144e-6, rel=1e-3)
    assert kick(time, 0.5 - (value - 0.5), 5e-9, 20e-9) == pytest.approx(144e-6, rel=1e-3)


def test_kick_counts_from_the_level_before_its_own_step():
    time = np.arange(0, 20e-9, STEP)
    value = 0.5 + np.where(time >= 0.5e-9, 30e-6, 0.0) + pulse(time, 5e-9, 50e-6, 0.2e-9)
    assert kick(time, value, 5e-9, 20e-9) == pytest.approx(50e-6, rel=1e-3)


def test_bench_prints_both_kicks_with_their_signs(table_writer):
    folder = table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9))
    status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert status == 0, stderr
    assert figures["kick_vbn_uv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["kick_vbn_rise_uv"] == pytest.approx(-100.0, rel=1e-3)
    assert figures["kick_vbn_fall_uv"] == pytest.approx(40.0, rel=1e-3)
    assert figures["kick_vbc_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["kick_vbc_rise_mv"] == pytest.approx(-3.0, rel=1e-3)
    assert figures["kick_vbc_fall_mv"] == pytest.approx(1.0, rel=1e-3)


def test_worst_kick_in_either_order(table_writer):
    folder = table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9, vbn=(30e-6, -70e-6, 0.0), vbc=(0.5e-3, 2e-3, 0.0)))
    status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert status == 0, stderr
    assert figures["kick_vbn_uv"] == pytest.approx(70.0, rel=1e-3)
    assert figures["kick_vbn_fall_uv"] == pytest.approx(-70.0, rel=1e-3)
    assert figures["kick_vbc_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["kick_vbc_rise_mv"] == pytest.approx(0.5, rel=1e-3)


def test_missing_or_garbled_bias_line_fails(table_writer, tmp_path):
    columns = synthetic(0.2e-9, 0.2e-9)
    del columns[VBC]
    status, figures, stderr = run_module("measure.settling", table_writer("settle.dat", columns), SIGNOFF_VDD=VDD)
    assert status != 0 and VBC in stderr and not figures

    table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9))
    path = tmp_path / "settle.dat"
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[-2] = "0.52x"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, figures, stderr = run_module("measure.settling", tmp_path, SIGNOFF_VDD=VDD)
    assert status != 0 and "not a number" in stderr and not figures


def test_skew_of_known_crossings(table_writer):
    rise = delays(cell_15=-37e-12, cell_4=8e-12)
    fall = delays(cell_18=-12e-12, cell_0=5e-12)
    folder = table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9, rise_delays=rise, fall_delays=fall))
    status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert status == 0, stderr
    assert figures["cell_skew_rise_ps"] == pytest.approx(45.0, abs=0.5)
    assert figures["cell_skew_fall_ps"] == pytest.approx(17.0, abs=0.5)
    assert figures["cell_skew_ps"] == pytest.approx(45.0, abs=0.5)
    assert (figures["cell_earliest_rise"], figures["cell_latest_rise"]) == (15, 4)
    assert (figures["cell_earliest_fall"], figures["cell_latest_fall"]) == (18, 0)
    # The clock edge is read from a square wave on the record's grid, so it may lie half a step off.
    assert figures["gate_delay_rise_ps"] == pytest.approx(1e12 * (GATE_DELAY + (8e-12 - 37e-12) / CELLS), abs=1e12 * STEP)


def test_worst_skew_in_either_order(table_writer):
    wide = delays(cell_16=-30e-12, cell_2=10e-12)
    narrow = delays(cell_17=-10e-12, cell_9=5e-12)

    folder = table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9, rise_delays=wide, fall_delays=narrow))
    status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert status == 0, stderr
    assert figures["cell_skew_ps"] == pytest.approx(40.0, abs=0.5)
    assert figures["cell_skew_fall_ps"] == pytest.approx(15.0, abs=0.5)

    folder = table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9, rise_delays=narrow, fall_delays=wide))
    status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert status == 0, stderr
    assert figures["cell_skew_ps"] == pytest.approx(40.0, abs=0.5)
    assert figures["cell_skew_rise_ps"] == pytest.approx(15.0, abs=0.5)
    assert (figures["cell_earliest_fall"], figures["cell_latest_fall"]) == (16, 2)


def test_gates_switching_the_wrong_way_fail(table_writer):
    folder = table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9, swapped=True))
    status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert status != 0 and "does not cross on the rising step" in stderr and not figures


def test_cell_that_does_not_cross_fails(table_writer):
    folder = table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9, stuck=17))
    status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert status != 0 and "cell 17 does not cross" in stderr and not figures

    late = delays(cell_6=3 * schedule.PERIOD)
    folder = table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9, fall_delays=late))
    status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert status != 0 and "cell 6 does not cross on the falling step" in stderr and not figures


def test_missing_or_garbled_gate_fails(table_writer, tmp_path):
    columns = synthetic(0.2e-9, 0.2e-9)
    del columns[GATES_N[11]]
    status, figures, stderr = run_module("measure.settling", table_writer("settle.dat", columns), SIGNOFF_VDD=VDD)
    assert status != 0 and GATES_N[11] in stderr and not figures

    columns = synthetic(0.2e-9, 0.2e-9)
    names = list(columns)
    table_writer("settle.dat", columns)
    path = tmp_path / "settle.dat"
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[names.index(GATES_P[3])] = "nan"
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, figures, stderr = run_module("measure.settling", tmp_path, SIGNOFF_VDD=VDD)
    assert status != 0 and "not finite" in stderr and not figures


# ------------------------------------------------------------------------------
# Glitch lobes
# ------------------------------------------------------------------------------

LOBE_WIDTH = 0.2e-9


def lobe_area(peak, width=LOBE_WIDTH):
    return 2 * abs(peak) * width / np.pi


def test_glitch_of_known_lobes_both_directions_and_signs():
    time = np.arange(0, 8e-9, STEP / 5)
    for old, new in ((0.0, 1e-3), (1e-3, 0.0)):
        against = -np.sign(new - old)
        step = np.where(time >= 1.5e-9, new, old)

        # a kick against the step before it, then an overshoot beyond it
        value = step + half_sine(time, 1.1e-9, LOBE_WIDTH, against * 20e-3)
        value += half_sine(time, 1.8e-9, LOBE_WIDTH, -against * 7e-3)
        assert glitch_lobe(time, value, 1e-9, old, new) == pytest.approx(lobe_area(20e-3), rel=2e-3)

        value = step + half_sine(time, 1.1e-9, LOBE_WIDTH, against * 7e-3)
        value += half_sine(time, 1.8e-9, LOBE_WIDTH, -against * 20e-3)
        assert glitch_lobe(time, value, 1e-9, old, new) == pytest.approx(lobe_area(20e-3), rel=2e-3)


def test_ideal_steps_of_any_size_read_zero():
    time = np.arange(0, 8e-9, STEP)
    for size in (1e-3, 0.4, -0.4):
        value = response(time, 1.2e-9, 0.0, size, 0.3e-9)
        assert glitch_lobe(time, value, 1e-9, 0.0, size) == 0.0


def test_lobe_outside_the_first_period_is_left_out():
    time = np.arange(0, 12e-9, STEP)
    value = np.where(time >= 1.2e-9, 1e-3, 0.0) + half_sine(time, 5.5e-9, LOBE_WIDTH, 20e-3)
    assert glitch_lobe(time, value, 1e-9, 0.0, 1e-3) == 0.0


def test_bench_prints_the_worst_carry_lobe_in_either_order(table_writer):
    big, small = 10e-3, 4e-3
    for up, down in ((big, small), (small, big)):
        lobes = [(0, 0.0, LOBE_WIDTH, -up), (1, 0.0, LOBE_WIDTH, down)]
        folder = table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9, lobes=lobes))
        status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
        assert status == 0, stderr
        assert figures["glitch_carry_up_pvs"] == pytest.approx(1e12 * lobe_area(up), rel=0.02)
        assert figures["glitch_carry_down_pvs"] == pytest.approx(1e12 * lobe_area(down), rel=0.02)
        assert figures["glitch_carry_pvs"] == pytest.approx(1e12 * lobe_area(big), rel=0.02)
        assert figures["glitch_fs_pvs"] == 0.0


def test_bench_prints_the_worst_full_scale_lobe(table_writer):
    # overshoots once the steps have settled, beyond the new level
    fs_lobes = [(0, 2e-9, LOBE_WIDTH, 30e-3), (1, 2e-9, LOBE_WIDTH, -12e-3)]
    folder = table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9, fs_lobes=fs_lobes))
    status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert status == 0, stderr
    assert figures["glitch_fs_rise_pvs"] == pytest.approx(1e12 * lobe_area(30e-3), rel=0.02)
    assert figures["glitch_fs_fall_pvs"] == pytest.approx(1e12 * lobe_area(12e-3), rel=0.02)
    assert figures["glitch_fs_pvs"] == pytest.approx(1e12 * lobe_area(30e-3), rel=0.02)


def test_carry_of_the_wrong_sign_fails(table_writer):
    columns = synthetic(0.2e-9, 0.2e-9)
    lead = transitions()[2][0]
    late = columns["time"] >= lead
    columns["v(outp)"] = np.where(late, -columns["v(outp)"], columns["v(outp)"])
    columns["v(outn)"] = np.where(late, -columns["v(outn)"], columns["v(outn)"])
    status, figures, stderr = run_module("measure.settling", table_writer("settle.dat", columns), SIGNOFF_VDD=VDD)
    assert status != 0 and "carry" in stderr and not figures


# ------------------------------------------------------------------------------
# Falling gate 1 ns after the edge
# ------------------------------------------------------------------------------


def test_gate_settle_of_known_creep_at_each_step(table_writer):
    left = np.exp(-1e-9 / GATE_CREEP)
    for cell, step in ((3, 0), (11, 1), (7, 3), (16, 3), (7, 4), (18, 4)):
        folder = table_writer("settle.dat", synthetic(0.2e-9, 0.2e-9, creep=(cell, step, 0.5)))
        status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
        assert status == 0, stderr
        assert figures["gate_settle_mv"] == pytest.approx(1e3 * 0.5 * left, rel=0.02), (cell, step)


def test_gate_settle_ignores_a_rising_gate(table_writer):
    # Cell 7 turns on at the carry up, so its GP rises there; a creep on the
    # rising gate is not a falling gate's distance.
    columns = synthetic(0.2e-9, 0.2e-9)
    edge = schedule.carry_steps()[0]
    time = columns["time"]
    columns[GATES_P[7]] = columns[GATES_P[7]] - np.where(time >= edge, 0.3 * np.exp(-(time - edge) / GATE_CREEP), 0.0)
    folder = table_writer("settle.dat", columns)
    status, figures, stderr = run_module("measure.settling", folder, SIGNOFF_VDD=VDD)
    assert status == 0, stderr
    assert figures["gate_settle_mv"] < 0.01


def test_gate_settle_with_a_low_level_above_half_the_supply(table_writer):
    # At the fast corner the low level sits near 0.69 V of 1.26 V.
    columns = synthetic(0.2e-9, 0.2e-9, creep=(5, 0, 0.2))
    for gate in GATES_P + GATES_N:
        columns[gate] = 0.69 + (columns[gate] - GATE_LOW) * (1.26 - 0.69) / (GATE_HIGH - GATE_LOW)
    status, figures, stderr = run_module("measure.settling", table_writer("settle.dat", columns), SIGNOFF_VDD=1.26)
    assert status == 0, stderr
    scale = (1.26 - 0.69) / (GATE_HIGH - GATE_LOW)
    assert figures["gate_settle_mv"] == pytest.approx(1e3 * 0.2 * scale * np.exp(-1e-9 / GATE_CREEP), rel=0.02)
