# ------------------------------------------------------------------------------
# test_linearity.py  INL and DNL on known transfers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_module
from measure.linearity import inl_dnl
from measure.waveform import MeasureError

LSB = 15.686e-6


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


def sweep(current):
    """A .dc table over half codes; the halfway rows carry junk that must be ignored."""
    scale = np.arange(0, 255.5, 0.5)
    whole = np.interp(scale, np.arange(256), current)
    junk = np.where(np.abs(scale - np.rint(scale)) > 0.1, 1e-3, 0.0)
    # supplies deliver negative currents in ngspice
    return {"v-sweep": scale, "i(vddop)": -(whole / 2 + 2e-3 + junk),
            "i(vddon)": -(-whole / 2 + 2e-3)}


def test_bench_figures_read_whole_codes_only(table_writer):
    folder = table_writer("static.dat", sweep(transfer(128, 0.3)))
    status, figures, stderr = run_module("measure.linearity", folder)
    assert status == 0, stderr
    lsb = (255 * 2 + 0.6) / 255
    assert figures["dnl_lsb"] == pytest.approx((2 + 0.6) / lsb - 1, rel=1e-5)
    assert figures["inl_lsb"] == pytest.approx(0.6 * 127 / 255 / lsb, rel=1e-5)
    assert figures["lsb_ua"] == pytest.approx(1e6 * LSB * lsb / 2, rel=1e-5)


def test_worst_code_counts_whatever_its_sign_and_place(table_writer):
    first = transfer(64, 0.7) + transfer(192, -0.3) - transfer()
    second = transfer(64, -0.3) + transfer(192, 0.7) - transfer()
    _, one, _ = run_module("measure.linearity", table_writer("static.dat", sweep(first)))
    _, two, _ = run_module("measure.linearity", table_writer("static.dat", sweep(second)))
    assert one["dnl_lsb"] == pytest.approx(two["dnl_lsb"], rel=1e-5)
    assert one["dnl_lsb"] > 0.6


def test_missing_or_garbled_sweep_fails(table_writer, tmp_path):
    status, figures, _ = run_module("measure.linearity", tmp_path)
    assert status != 0 and not figures

    columns = sweep(transfer())
    columns = {name: value[:-2] for name, value in columns.items()}
    status, figures, _ = run_module("measure.linearity", table_writer("static.dat", columns))
    assert status != 0 and not figures

    columns = sweep(transfer())
    columns["v-sweep"] = columns["v-sweep"] * 2
    status, figures, _ = run_module("measure.linearity", table_writer("static.dat", columns))
    assert status != 0 and not figures
