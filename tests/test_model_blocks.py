# ------------------------------------------------------------------------------
# test_model_blocks.py  block-run reading of the model bench
# ------------------------------------------------------------------------------

import math
import os
import stat

import pytest

from conftest import run_module
from measure.waveform import MeasureError
from model import blocks

EXTRACTED = """.subckt copsteer_array T0 T15 VBN VBC VSS
Xcas_t15_0 T15 VBC mid_t15_0 VSS sg13_lv_nmos w=8u l=0.5u ng=8
Xsrc_t15_0 mid_t15_0 VBN VSS VSS sg13_lv_nmos w=4.8u l=2u ng=8
.ends
"""
SCHEMATIC = """.subckt copsteer_array T0 T15 VBN VBC VSS
xu_r07_c08 T15 VBN VBC VSS copsteer_unit
.ends
.subckt copsteer_unit OUT VBN VBC VSS
XMcas OUT VBC MID VSS sg13_lv_nmos w=8u l=0.5u ng=8 m=1
XMsrc MID VBN VSS VSS sg13_lv_nmos w=4.8u l=2u ng=8 m=1
.ends
"""
KIT = """.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
"""


def cells_figures(**changes):
    figures = {name: 1e-6 for name in blocks.CELLS_FIGURES}
    figures.update({"i_p_a": 2e-3, "i_n_a": 2e-3, "v_outp_v": 1.15, "v_outn_v": 1.15, "r_check_ohm": 25.0,
                    "src_id_a": 15.7e-6, "src_gm_s": 157e-6,
                    "noise_check_v": math.sqrt(4 * blocks.BOLTZMANN * 300.15 * 25.0 * 1e6)})
    figures.update(changes)
    return figures


def skew_figures():
    return {name: 300.0 for name in blocks.SKEW_FIGURES}


def test_parse_takes_each_figure_once():
    text = "Doing analysis\nalpha = 1.5E-3\nbeta = -2\n"
    assert blocks.parse(text, ["alpha", "beta"], "run") == {"alpha": 1.5e-3, "beta": -2.0}


@pytest.mark.parametrize("text", ["alpha = 1\n", "alpha = 1\nbeta = \n", "alpha = 1\nbeta = nan\n",
                                  "alpha = 1\nbeta = 2\nbeta = 3\n", "alpha = 1\nbeta = 2x\n", ""])
def test_parse_refuses_missing_or_garbled_figures(text):
    with pytest.raises(MeasureError):
        blocks.parse(text, ["alpha", "beta"], "run")


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "meas tran tpu0 failed!",
                                  "Note: Transient op started", "Warning: Transient op finished",
                                  "doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted"])
def test_log_check_refuses_trouble(line):
    with pytest.raises(MeasureError):
        blocks.check_log(f"Circuit: copsteer\n{line}\nalpha = 1\n", "run")
    blocks.check_log("Circuit: copsteer\nalpha = 1\n", "run")


def test_unit_names_for_extracted_and_schematic_arrays():
    assert blocks.unit_names(EXTRACTED)["@UNIT_MID@"] == "xarray.mid_t15_0"
    assert blocks.unit_names(SCHEMATIC)["@UNIT_CAS@"] == "n.xarray.xu_r07_c08.xmcas.nsg13_lv_nmos"
    assert blocks.source_area(EXTRACTED) == pytest.approx((4.8e-6, 2e-6))
    assert blocks.source_area(SCHEMATIC) == pytest.approx((4.8e-6, 2e-6))
    with pytest.raises(MeasureError):
        blocks.unit_names(".subckt copsteer_array T0 VBN\n.ends\n")


def test_sigma_unit_from_the_kit_pelgrom_terms():
    mismatch = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    expected = math.sqrt((10 * 0.0039 / math.sqrt(9.6)) ** 2 + (0.005 / math.sqrt(9.6)) ** 2
                         + (4e-9 / 4.8e-6) ** 2 + (2e-9 / 2e-6) ** 2)
    assert blocks.sigma_unit(10.0, 4.8e-6, 2e-6, mismatch) == pytest.approx(expected)
    assert expected == pytest.approx(0.01276, rel=1e-3)
    assert blocks.sigma_unit(20.0, 4.8e-6, 2e-6, mismatch) > 1.9 * expected


def test_parameters_from_block_figures():
    found = blocks.parameters(cells_figures(), skew_figures(), 1.2, 27.0, (4.8e-6, 2e-6),
                              {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9})
    assert found["i_unit"] == pytest.approx(4e-3 / 255)
    assert found["r_load"][0] == pytest.approx(0.05 / 2e-3)
    assert found["delay_up"][0] == pytest.approx(300e-12)
    assert found["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_parameters_refuse_a_silent_termination():
    with pytest.raises(MeasureError, match="rppd"):
        blocks.parameters(cells_figures(noise_check_v=1e-12), skew_figures(), 1.2, 27.0, (4.8e-6, 2e-6),
                          {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9})


@pytest.mark.parametrize("output", ["i_p_a = 1e-3\n", "i_p_a = garbage\n", ""])
def test_bench_fails_on_garbled_block_runs(tmp_path, output):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\nprintf '{output}'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    kit.mkdir(parents=True)
    (kit / "sg13g2_moslv_mismatch.lib").write_text(KIT)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    code, figures, error = run_module(
        "model.bench", tmp_path, SIGNOFF_HEADER=tmp_path / "header.spice", SIGNOFF_NETLIST=tmp_path / "cells.spice",
        SIGNOFF_VDD=1.2, SIGNOFF_TEMP=27, PDK_ROOT=tmp_path / "pdk",
        PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", SIGNOFF_HI="", SIGNOFF_PROCESS="tt")
    assert code != 0
    assert "model:" in error
    assert "sfdr_dem_dbc" not in figures
