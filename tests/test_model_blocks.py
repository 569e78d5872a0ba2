# ------------------------------------------------------------------------------
# test_model_blocks.py  block-run reading of the model bench
# ------------------------------------------------------------------------------

import math
import os
import stat

import numpy as np
import pytest

from conftest import run_module, write_table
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
    assert found["delay_up"][0] == pytest.approx([300e-12] * len(blocks.HOLDS))
    assert found["delay_holds"] == blocks.HOLDS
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


# ------------------------------------------------------------------------------
# Equal-area delay and feedthrough charge of skew.sp
# ------------------------------------------------------------------------------

TIME = np.arange(0.0, 93.9e-9 + 1e-15, 0.5e-12)


def ramp(start, width, low, high):
    return low + (high - low) * np.clip((TIME - start) / width, 0.0, 1.0)


def exponential(start, tau, low, high):
    return high + (low - high) * np.exp(-np.maximum(TIME - start, 0.0) / tau)


def pulse(start, area):
    """A triangle 20 ps wide of the given area."""
    return area / 10e-12 * np.clip(1.0 - np.abs(TIME - start - 10e-12) / 10e-12, 0.0, None)


@pytest.mark.parametrize("kind", ["ramp", "exponential"])
@pytest.mark.parametrize("direction", [1, -1])
def test_equal_area_delay_of_a_known_step(kind, direction):
    # a ramp from t0 over r has its area's step at t0 + r / 2, and
    # 1 - e^(-(t - t0) / tau) at t0 + tau
    low, high = (0.0, 250e-6)[::direction]
    if kind == "ramp":
        current, expected = ramp(10.3e-9, 80e-12, low, high), 10.3e-9 + 40e-12
    else:
        current, expected = exponential(10.3e-9, 30e-12, low, high), 10.3e-9 + 30e-12
    assert blocks.equal_area_delay(TIME, current, 9e-9, 13.9e-9) == pytest.approx(expected, abs=1e-15)


def test_equal_area_delay_refuses_a_current_that_does_not_step():
    with pytest.raises(MeasureError):
        blocks.equal_area_delay(TIME, np.full_like(TIME, 250e-6), 9e-9, 13.9e-9)


HOLD_SHIFT = {1: -3e-12, 2: -2e-12, 3: -1e-12, 8: 0.0}


def skew_table(path, on=3e-15, off=1e-15):
    """The steps of skew.sp, each 375 ps after its clock edge, less HOLD_SHIFT of
    its hold and 0.5 ps more for a step down, the 16-unit cell 6 ps later. The
    P channel steps by a 60 ps ramp and the N channel by a 20 ps exponential."""
    columns = {"time": TIME}
    for units, cell in blocks.SKEW_CELLS.items():
        current = units * 15.6e-6
        p_side, n_side = np.zeros_like(TIME), np.full_like(TIME, current)
        p_kick, n_kick = np.zeros_like(TIME), np.zeros_like(TIME)
        for edge, direction, hold in blocks.SKEW_STEPS:
            sign = 1.0 if direction == "up" else -1.0
            start = edge + 375e-12 + (6e-12 if units == 16 else 0.0) + HOLD_SHIFT[hold]
            start -= 0.5e-12 if direction == "down" else 0.0
            p_side += sign * ramp(start, 60e-12, 0.0, current)
            n_side -= sign * exponential(start, 20e-12, 0.0, current)
            # against the step: the joining side's drain loses charge, the leaving side's gains
            joining, leaving = (p_kick, n_kick) if direction == "up" else (n_kick, p_kick)
            joining -= pulse(start, units * on)
            leaving += pulse(start, units * off)
        columns.update({f"cp{cell}": p_side, f"cn{cell}": n_side,
                        f"dp{cell}": p_side + p_kick, f"dn{cell}": n_side + n_kick})
    write_table(path, columns)
    return path


def test_cell_timing_reads_delays_and_charges_of_known_steps(tmp_path):
    found = blocks.skew_figures(skew_table(tmp_path / "skew.dat"))
    # the ramp's area steps 30 ps after its start and the exponential's 20 ps
    for hold in blocks.HOLDS:
        expected = 375 + 25 + 1e12 * HOLD_SHIFT[hold]
        assert found[f"delay_up_1_h{hold}_ps"] == pytest.approx(expected, abs=1e-3)
        assert found[f"delay_down_1_h{hold}_ps"] == pytest.approx(expected - 0.5, abs=1e-3)
        assert found[f"delay_up_16_h{hold}_ps"] - found[f"delay_up_1_h{hold}_ps"] == pytest.approx(6.0, abs=1e-3)
    assert found["feedthrough_on_8_fc"] == pytest.approx(24.0, rel=1e-6)
    assert found["feedthrough_off_8_fc"] == pytest.approx(8.0, rel=1e-6)
    assert found["current_4_ua"] == pytest.approx(62.4, rel=1e-9)
    assert set(found) == set(blocks.SKEW_FIGURES)


def test_cell_timing_sees_charges_on_the_wrong_side(tmp_path):
    found = blocks.skew_figures(skew_table(tmp_path / "skew.dat", on=-3e-15, off=-1e-15))
    assert found["feedthrough_on_2_fc"] == pytest.approx(-6.0, rel=1e-6)
    assert found["feedthrough_off_2_fc"] == pytest.approx(-2.0, rel=1e-6)


def test_skew_table_without_a_cell_fails(tmp_path):
    path = skew_table(tmp_path / "skew.dat")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "cn15"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="cn15"):
        blocks.skew_figures(path)
    with pytest.raises(MeasureError):
        blocks.skew_figures(tmp_path / "absent.dat")
