# ------------------------------------------------------------------------------
# test_linearity.py  INL and DNL on known transfers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_module, write_table
from measure.linearity import CLAMPS, DIODE_A, GATES_N, GATES_P, HOLD, INPUTS, inl_dnl
from measure.waveform import MeasureError

LSB = 15.686e-6
VDD = 1.14


def transfer(bump_code=None, bump_lsb=0.0, lsb=LSB):
    codes = np.arange(256)
    current = (2 * codes - 255) * lsb
    if bump_code is not None:
        current = current + bump_lsb * 2 * lsb * (codes >= bump_code)
    return current


def test_ideal_transfer_is_zero():
    inl, dnl = inl_dnl(transfer())
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9


def test_step_at_midscale_gives_known_inl_and_dnl():
    # a 0.6 LSB jump at code 128, measured against the endpoint line
    inl, dnl = inl_dnl(transfer(128, 0.6))
    lsb = (255 * 2 + 2 * 0.6) / 255
    assert dnl[127] == pytest.approx((2 + 1.2) / lsb - 1, rel=1e-9)
    assert np.max(np.abs(dnl)) == pytest.approx((2 + 1.2) / lsb - 1, rel=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(1.2 * 127 / 255 / lsb, rel=1e-9)


def test_falling_transfer_and_wrong_length_fail():
    with pytest.raises(MeasureError, match="falls"):
        inl_dnl(-transfer())
    with pytest.raises(MeasureError, match="codes"):
        inl_dnl(transfer()[:255])


RAMP = 8


def sweeps(current, order=None):
    """Bench tables: one sweep a binary nibble, unary cells turning on.

    Each table opens with unrecorded ramp points that repeat its first code
    at a lower current. order, if given, lists the codes of all 256
    recorded points, 16 to a table.
    """
    if order is None:
        order = [16 * unary + nibble for nibble in range(16) for unary in range(16)]
    tables = {}
    for index in range(16):
        recorded = order[16 * index:16 * index + 16]
        codes = [recorded[0]] * RAMP + recorded
        share = [0.01 * 10 ** (step / 4) for step in range(RAMP)] + [1.0] * 16
        bits = [[int(j < code // 16) for j in range(15)] + [(code % 16 >> k) & 1 for k in range(4)]
                for code in codes]
        columns = {"v-sweep": np.arange(len(codes), dtype=float)}
        # supplies deliver negative currents in ngspice
        columns["i(vddop)"] = [-share[row] * (2e-3 + current[code] / 2) for row, code in enumerate(codes)]
        columns["i(vddon)"] = [-share[row] * (2e-3 - current[code] / 2) for row, code in enumerate(codes)]
        columns["v(record)"] = [float(row >= RAMP) for row in range(len(codes))]
        columns["v(witness)"] = np.ones(len(codes))
        for position, name in enumerate(INPUTS):
            columns[name] = [VDD * row[position] for row in bits]
        for position, (gp, gn) in enumerate(zip(GATES_P, GATES_N)):
            columns[gp] = [VDD if row[position] else 0.45 for row in bits]
            columns[gn] = [0.45 if row[position] else VDD for row in bits]
        for name in CLAMPS + [HOLD]:
            columns[name] = np.zeros(len(codes))
        tables[f"static_{index}"] = {name: np.asarray(value, dtype=float)
                                     for name, value in columns.items()}
    return tables


def write(folder, tables):
    for name, columns in tables.items():
        write_table(folder / name, columns)
    return folder


def run(tmp_path, tables, vdd=VDD):
    for stale in tmp_path.glob("static_*"):
        stale.unlink()
    return run_module("measure.linearity", write(tmp_path, tables), SIGNOFF_VDD=vdd)


def test_bench_figures_in_code_order(tmp_path):
    status, figures, stderr = run(tmp_path, sweeps(transfer(128, 0.3)))
    assert status == 0, stderr
    lsb = (255 * 2 + 0.6) / 255
    assert figures["dnl_lsb"] == pytest.approx((2 + 0.6) / lsb - 1, rel=1e-5)
    assert figures["inl_lsb"] == pytest.approx(0.6 * 127 / 255 / lsb, rel=1e-5)
    assert figures["lsb_ua"] == pytest.approx(1e6 * LSB * lsb / 2, rel=1e-5)
    assert figures["gate_split_v"] == pytest.approx(VDD - 0.45, rel=1e-6)
    assert figures["hold_na"] == 0.0 and figures["hold_shift_lsb"] == 0.0

    # the same codes visited in another order give the same figures
    shuffled = [int(code) for code in np.random.default_rng(20251).permutation(256)]
    _, again, _ = run(tmp_path, sweeps(transfer(128, 0.3), shuffled))
    assert again == pytest.approx(figures, rel=1e-9)


def test_doubled_lsb_and_swapped_outputs_show(tmp_path):
    _, single, _ = run(tmp_path, sweeps(transfer(lsb=LSB)))
    _, double, _ = run(tmp_path, sweeps(transfer(lsb=2 * LSB)))
    assert double["lsb_ua"] == pytest.approx(2 * single["lsb_ua"], rel=1e-6)

    tables = sweeps(transfer())
    for columns in tables.values():
        columns["i(vddop)"], columns["i(vddon)"] = columns["i(vddon)"].copy(), columns["i(vddop)"].copy()
    status, figures, _ = run(tmp_path, tables)
    assert status != 0 and not figures


def test_worst_code_counts_whatever_its_sign_and_place(tmp_path):
    first = transfer(64, 0.7) + transfer(192, -0.3) - transfer()
    second = transfer(64, -0.3) + transfer(192, 0.7) - transfer()
    _, one, _ = run(tmp_path, sweeps(first))
    _, two, _ = run(tmp_path, sweeps(second))
    assert one["dnl_lsb"] == pytest.approx(two["dnl_lsb"], rel=1e-5)
    assert one["dnl_lsb"] > 0.6


def test_missing_short_or_repeated_code_fails(tmp_path):
    tables = sweeps(transfer())
    columns = tables["static_6"]
    keep = np.ones(RAMP + 16, dtype=bool)
    keep[RAMP + 9] = False
    tables["static_6"] = {name: value[keep] for name, value in columns.items()}
    status, figures, stderr = run(tmp_path, tables)
    assert status != 0 and not figures
    assert "missing" in stderr

    # an aborted sweep leaves a short table
    tables = sweeps(transfer())
    tables["static_15"] = {name: value[:RAMP + 3] for name, value in tables["static_15"].items()}
    status, figures, _ = run(tmp_path, tables)
    assert status != 0 and not figures

    # a sweep that wrote no table at all
    tables = sweeps(transfer())
    del tables["static_11"]
    status, figures, _ = run(tmp_path, tables)
    assert status != 0 and not figures

    order = [16 * unary + nibble for nibble in range(16) for unary in range(16)]
    order[40] = order[39]
    status, figures, stderr = run(tmp_path, sweeps(transfer(), order))
    assert status != 0 and not figures


def test_restart_from_zero_fails(tmp_path):
    tables = sweeps(transfer())
    tables["static_9"]["v(witness)"][7] = 0.0
    status, figures, stderr = run(tmp_path, tables)
    assert status != 0 and not figures
    assert "restart" in stderr


def test_input_between_rails_or_broken_thermometer_fails(tmp_path):
    tables = sweeps(transfer())
    tables["static_4"]["v(b2)"][RAMP + 5] = VDD / 2
    status, figures, _ = run(tmp_path, tables)
    assert status != 0 and not figures

    tables = sweeps(transfer())
    columns = tables["static_3"]
    row = RAMP + 4
    assert columns["v(u0)"][row] == VDD and columns["v(u5)"][row] == 0
    columns["v(u0)"][row] = 0.0
    columns["v(u5)"][row] = VDD
    status, figures, _ = run(tmp_path, tables)
    assert status != 0 and not figures


def test_latch_against_its_input_or_undecided_fails(tmp_path):
    tables = sweeps(transfer())
    columns = tables["static_12"]
    row = RAMP + 8
    columns["v(xdut.gp17)"][row], columns["v(xdut.gn17)"][row] = columns["v(xdut.gn17)"][row], columns["v(xdut.gp17)"][row]
    status, figures, stderr = run(tmp_path, tables)
    assert status != 0 and not figures
    assert "driver 17" in stderr

    tables = sweeps(transfer())
    tables["static_2"]["v(xdut.gp3)"][RAMP + 10] = tables["static_2"]["v(xdut.gn3)"][RAMP + 10] = 0.8
    status, figures, _ = run(tmp_path, tables)
    assert status != 0 and not figures


def test_missing_or_garbled_sweep_fails(tmp_path):
    status, figures, _ = run_module("measure.linearity", tmp_path, SIGNOFF_VDD=VDD)
    assert status != 0 and not figures

    tables = sweeps(transfer())
    del tables["static_0"]["v(witness)"]
    status, figures, _ = run(tmp_path, tables)
    assert status != 0 and not figures

    tables = sweeps(transfer())
    tables["static_7"]["v(record)"][2] = 0.5
    status, figures, _ = run(tmp_path, tables)
    assert status != 0 and not figures

    write(tmp_path, sweeps(transfer()))
    text = (tmp_path / "static_5").read_text().splitlines()
    text[3] = text[3].replace("e", "q", 1)
    (tmp_path / "static_5").write_text("\n".join(text) + "\n")
    status, figures, _ = run_module("measure.linearity", tmp_path, SIGNOFF_VDD=VDD)
    assert status != 0 and not figures

    status, figures, _ = run(tmp_path, sweeps(transfer()), vdd="")
    assert status != 0 and not figures


def test_largest_hold_current_in_either_order(tmp_path):
    first = sweeps(transfer())
    first["static_2"][HOLD][RAMP + 3] = 0.3e-9
    first["static_9"][HOLD][RAMP + 12] = -0.7e-9
    second = sweeps(transfer())
    second["static_2"][HOLD][RAMP + 3] = -0.7e-9
    second["static_9"][HOLD][RAMP + 12] = 0.3e-9
    for tables in (first, second):
        status, figures, stderr = run(tmp_path, tables)
        assert status == 0, stderr
        assert figures["hold_na"] == pytest.approx(0.7, rel=1e-6)
        assert figures["hold_shift_lsb"] == pytest.approx(255 * 0.7e-9 / DIODE_A, rel=1e-6)
    # 0.7 nA against the 62 uA of the VBN diode is about 2.9e-3 LSB
    assert 255 * 0.7e-9 / DIODE_A == pytest.approx(2.88e-3, rel=1e-2)


def test_hold_over_one_nanoampere_fails(tmp_path):
    for current in (1.2e-9, -1.2e-9):
        tables = sweeps(transfer())
        tables["static_5"][HOLD][RAMP + 6] = current
        status, figures, stderr = run(tmp_path, tables)
        assert status != 0 and not figures
        assert "static_5" in stderr and "hold" in stderr and "1.2 nA" in stderr


def test_clamp_current_fails_at_any_point(tmp_path):
    tables = sweeps(transfer())
    tables["static_0"]["i(vguard10)"][RAMP + 10] = 0.8e-12
    tables["static_1"]["i(vguard3)"][2] = -0.8e-12
    status, figures, stderr = run(tmp_path, tables)
    assert status == 0, stderr

    for sweep, column, row, current in (("static_0", "i(vguard10)", RAMP + 10, 2e-12),
                                        ("static_14", "i(vguard18)", RAMP + 1, -2e-12),
                                        ("static_7", "i(vguard0)", 1, 5e-3)):
        tables = sweeps(transfer())
        tables[sweep][column][row] = current
        status, figures, stderr = run(tmp_path, tables)
        assert status != 0 and not figures
        assert f"{sweep}: the clamp on tail {column[8:-1]}" in stderr


def test_missing_guard_columns_fail(tmp_path):
    for column in ("i(vguard7)", HOLD):
        tables = sweeps(transfer())
        del tables["static_3"][column]
        status, figures, stderr = run(tmp_path, tables)
        assert status != 0 and not figures
        assert column in stderr
