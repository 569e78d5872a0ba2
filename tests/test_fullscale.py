# ------------------------------------------------------------------------------
# test_fullscale.py  full-scale error and side currents
# ------------------------------------------------------------------------------

import pytest

from conftest import run_module
from measure.fullscale import fs_error_pct


def test_error_against_nominal():
    assert fs_error_pct(0.0, 4.12e-3, 4e-3) == pytest.approx(3.0)
    assert fs_error_pct(0.0, 1.94e-3, 2e-3) == pytest.approx(3.0)
    assert fs_error_pct(0.1e-3, 4.1e-3, 4e-3) == pytest.approx(0.0, abs=1e-9)


def test_half_scale_and_swapped_sides_read_as_errors():
    assert fs_error_pct(0.0, 2e-3, 4e-3) == pytest.approx(50.0)
    assert fs_error_pct(4e-3, 0.0, 4e-3) == pytest.approx(200.0)


def sweep(outp0, outp255, outn0, outn255, low_p=1.1, low_n=1.1):
    return {"v-sweep": [0, 255], "i(vddop)": [-outp0, -outp255], "i(vddon)": [-outn0, -outn255],
            "v(outp)": [1.2, low_p], "v(outn)": [low_n, 1.2]}


def test_bench_figures_in_both_ranges(table_writer):
    folder = table_writer("fullscale.dat", sweep(0.01e-3, 4.05e-3, 4.0e-3, 0.02e-3))
    status, figures, stderr = run_module("measure.fullscale", folder, SIGNOFF_HI=1)
    assert status == 0, stderr
    assert figures["fs_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["outp_code255_ma"] == pytest.approx(4.05)
    assert figures["outn_code0_ma"] == pytest.approx(4.0)
    assert figures["outp_code0_ma"] == pytest.approx(0.01)
    assert figures["outn_code255_ma"] == pytest.approx(0.02)

    status, figures, _ = run_module("measure.fullscale", folder, SIGNOFF_HI=0)
    assert figures["fs_error_pct"] == pytest.approx(102.0, rel=1e-6)


def test_output_low_level_is_the_lower_side_in_either_order(table_writer):
    folder = table_writer("fullscale.dat", sweep(0, 4e-3, 4e-3, 0, low_p=1.09, low_n=1.11))
    _, figures, _ = run_module("measure.fullscale", folder, SIGNOFF_HI=1)
    assert figures["out_low_v"] == pytest.approx(1.09)
    table_writer("fullscale.dat", sweep(0, 4e-3, 4e-3, 0, low_p=1.11, low_n=1.09))
    _, figures, _ = run_module("measure.fullscale", folder, SIGNOFF_HI=1)
    assert figures["out_low_v"] == pytest.approx(1.09)


def test_missing_or_garbled_sweep_fails(table_writer, tmp_path):
    status, figures, _ = run_module("measure.fullscale", tmp_path, SIGNOFF_HI=1)
    assert status != 0 and not figures
    columns = sweep(0, 4e-3, 4e-3, 0)
    columns["v-sweep"] = [0, 128]
    status, figures, _ = run_module("measure.fullscale", table_writer("fullscale.dat", columns), SIGNOFF_HI=1)
    assert status != 0 and not figures
    status, figures, _ = run_module("measure.fullscale", table_writer("fullscale.dat", sweep(0, 4e-3, 4e-3, 0)), SIGNOFF_HI=2)
    assert status != 0 and not figures
