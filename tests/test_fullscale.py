# ------------------------------------------------------------------------------
# test_fullscale.py  full-scale error and side currents
# ------------------------------------------------------------------------------

import os
import shutil

import pytest

from conftest import ROOT, run_module
from measure.fullscale import bias_area_um2, fs_error_pct, margins
from measure.waveform import MeasureError

BIAS_CASE = os.path.join(ROOT, "tests", "cases", "fullscale_bias.spice")


def test_error_against_nominal():
    assert fs_error_pct(0.0, 4.12e-3, 4e-3) == pytest.approx(3.0)
    assert fs_error_pct(0.0, 1.94e-3, 2e-3) == pytest.approx(3.0)
    assert fs_error_pct(0.1e-3, 4.1e-3, 4e-3) == pytest.approx(0.0, abs=1e-9)


def test_half_scale_and_swapped_sides_read_as_errors():
    assert fs_error_pct(0.0, 2e-3, 4e-3) == pytest.approx(50.0)
    assert fs_error_pct(4e-3, 0.0, 4e-3) == pytest.approx(200.0)


def sweep(outp0, outp255, outn0, outn255, low_p=1.1, low_n=1.1, mid=(0.300, 0.302)):
    """A bench sweep: two ramp points, code 0 recorded, one cell turning on,
    code 255 recorded. The unrecorded points carry values that would read as
    errors if the measure took them."""
    return {"v-sweep": [0, 1, 2, 3, 4],
            "v(record)": [0, 0, 1, 0, 1],
            "v(code)": [0, 0, 0, 128, 255],
            "i(vddop)": [0, -1e-3, -outp0, -2e-3, -outp255],
            "i(vddon)": [0, -1e-3, -outn0, -2e-3, -outn255],
            "v(outp)": [1.2, 1.2, 1.2, 0.5, low_p], "v(outn)": [1.2, 1.2, low_n, 0.5, 1.2],
            "v(xdut.xbias.mida)": [0.1, 0.2, 0.25, 0.5, mid[0]],
            "v(xdut.xbias.midt)": [0.3, 0.3, 0.3, 0.3, mid[1]]}


def operating_point(src=(0.33, 0.20), cas=(0.40, 0.13), ref_a=(0.30, 0.20, 0.45, 0.25),
                    ref_b=(0.10, 0.20, 0.05, 0.25)):
    """vds and vdss of two units and of both reference halves; half B idle by default."""
    return {
        "scale": [0.0],
        "src_t0_0_vds": [src[0]], "src_t0_0_vdss": [src[1]],
        "src_t15_0_vds": [src[0] + 0.02], "src_t15_0_vdss": [src[1]],
        "cas_t0_0_vds": [cas[0]], "cas_t0_0_vdss": [cas[1]],
        "cas_t15_0_vds": [cas[0] + 0.03], "cas_t15_0_vdss": [cas[1]],
        "ref_src_a_vds": [ref_a[0]], "ref_src_a_vdss": [ref_a[1]],
        "ref_cas_a_vds": [ref_a[2]], "ref_cas_a_vdss": [ref_a[3]],
        "ref_src_b_vds": [ref_b[0]], "ref_src_b_vdss": [ref_b[1]],
        "ref_cas_b_vds": [ref_b[2]], "ref_cas_b_vdss": [ref_b[3]],
    }


def bench_folder(table_writer, columns):
    folder = table_writer("fullscale.dat", columns)
    table_writer("fullscale_op.dat", operating_point())
    shutil.copy(BIAS_CASE, folder / "cells.spice")
    return folder


def test_margins_take_the_worst_unit_and_half_b_only_in_the_low_range():
    point = operating_point()
    high = margins(point, 1)
    assert high["src_margin_mv"] == pytest.approx(130.0)
    assert high["cas_margin_mv"] == pytest.approx(270.0)
    assert high["ref_src_margin_mv"] == pytest.approx(100.0)
    assert high["ref_cas_margin_mv"] == pytest.approx(200.0)
    low = margins(point, 0)
    assert low["ref_src_margin_mv"] == pytest.approx(-100.0)
    assert low["ref_cas_margin_mv"] == pytest.approx(-200.0)


def test_margin_worst_unit_in_either_order():
    point = operating_point()
    point["src_t15_0_vds"] = [0.25]
    assert margins(point, 1)["src_margin_mv"] == pytest.approx(50.0)
    point = operating_point()
    point["src_t0_0_vds"] = [0.25]
    assert margins(point, 1)["src_margin_mv"] == pytest.approx(50.0)


def test_margin_needs_both_voltages_of_every_device():
    point = operating_point()
    del point["cas_t15_0_vdss"]
    with pytest.raises(MeasureError, match="no vdss"):
        margins(point, 1)
    point = {name: value for name, value in operating_point().items() if not name.startswith("ref_cas")}
    with pytest.raises(MeasureError, match="no device"):
        margins(point, 1)


def test_bias_area_counts_devices_of_the_bias_cell_only():
    with open(BIAS_CASE) as handle:
        text = handle.read()
    assert bias_area_um2(text) == pytest.approx(2 * 10 * 2 + 4 * 0.5 + 3 * 1 + 10 * 10)
    with pytest.raises(MeasureError, match="no .subckt"):
        bias_area_um2(text.replace("copsteer_bias", "other_cell"))
    with pytest.raises(MeasureError, match="no w and l"):
        bias_area_um2(text.replace("w=4u l=500n", "w=4u"))


def test_bench_figures_in_both_ranges(table_writer):
    folder = bench_folder(table_writer, sweep(0.01e-3, 4.05e-3, 4.0e-3, 0.02e-3))
    status, figures, stderr = run_module("measure.fullscale", folder, SIGNOFF_HI=1)
    assert status == 0, stderr
    assert figures["fs_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["outp_code255_ma"] == pytest.approx(4.05)
    assert figures["outn_code0_ma"] == pytest.approx(4.0)
    assert figures["outp_code0_ma"] == pytest.approx(0.01)
    assert figures["outn_code255_ma"] == pytest.approx(0.02)
    assert figures["src_margin_mv"] == pytest.approx(130.0)
    assert figures["bias_area_um2"] == pytest.approx(145.0)

    status, figures, _ = run_module("measure.fullscale", folder, SIGNOFF_HI=0)
    assert figures["fs_error_pct"] == pytest.approx(102.0, rel=1e-6)


def test_output_low_level_is_the_lower_side_in_either_order(table_writer):
    folder = bench_folder(table_writer, sweep(0, 4e-3, 4e-3, 0, low_p=1.09, low_n=1.11))
    _, figures, _ = run_module("measure.fullscale", folder, SIGNOFF_HI=1)
    assert figures["out_low_v"] == pytest.approx(1.09)
    table_writer("fullscale.dat", sweep(0, 4e-3, 4e-3, 0, low_p=1.11, low_n=1.09))
    _, figures, _ = run_module("measure.fullscale", folder, SIGNOFF_HI=1)
    assert figures["out_low_v"] == pytest.approx(1.09)


def test_mid_error_is_mida_less_midt_at_full_scale(table_writer):
    folder = bench_folder(table_writer, sweep(0, 4e-3, 4e-3, 0, mid=(0.300, 0.305)))
    _, figures, _ = run_module("measure.fullscale", folder, SIGNOFF_HI=1)
    assert figures["mid_error_mv"] == pytest.approx(-5.0)
    table_writer("fullscale.dat", sweep(0, 4e-3, 4e-3, 0, mid=(0.305, 0.300)))
    _, figures, _ = run_module("measure.fullscale", folder, SIGNOFF_HI=1)
    assert figures["mid_error_mv"] == pytest.approx(5.0)


def test_missing_or_garbled_sweep_fails(table_writer, tmp_path):
    status, figures, _ = run_module("measure.fullscale", tmp_path, SIGNOFF_HI=1)
    assert status != 0 and not figures
    # a recorded point at the wrong code
    columns = sweep(0, 4e-3, 4e-3, 0)
    columns["v(code)"] = [0, 0, 0, 128, 254]
    status, figures, stderr = run_module("measure.fullscale", bench_folder(table_writer, columns), SIGNOFF_HI=1)
    assert status != 0 and not figures and "not 0 and 255" in stderr
    # the two codes swapped
    columns = sweep(0, 4e-3, 4e-3, 0)
    columns["v(code)"] = [0, 0, 255, 128, 0]
    status, figures, _ = run_module("measure.fullscale", bench_folder(table_writer, columns), SIGNOFF_HI=1)
    assert status != 0 and not figures
    # a third recorded point
    columns = sweep(0, 4e-3, 4e-3, 0)
    columns["v(record)"] = [0, 0, 1, 1, 1]
    status, figures, _ = run_module("measure.fullscale", bench_folder(table_writer, columns), SIGNOFF_HI=1)
    assert status != 0 and not figures
    # no bias node columns
    columns = sweep(0, 4e-3, 4e-3, 0)
    del columns["v(xdut.xbias.midt)"]
    status, figures, _ = run_module("measure.fullscale", bench_folder(table_writer, columns), SIGNOFF_HI=1)
    assert status != 0 and not figures
    status, figures, _ = run_module("measure.fullscale", bench_folder(table_writer, sweep(0, 4e-3, 4e-3, 0)), SIGNOFF_HI=2)
    assert status != 0 and not figures


def test_missing_operating_point_or_netlist_fails(table_writer):
    folder = bench_folder(table_writer, sweep(0, 4e-3, 4e-3, 0))
    os.remove(folder / "cells.spice")
    status, figures, _ = run_module("measure.fullscale", folder, SIGNOFF_HI=1)
    assert status != 0 and not figures
    folder = bench_folder(table_writer, sweep(0, 4e-3, 4e-3, 0))
    os.remove(folder / "fullscale_op.dat")
    status, figures, _ = run_module("measure.fullscale", folder, SIGNOFF_HI=1)
    assert status != 0 and not figures
