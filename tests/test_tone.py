# ------------------------------------------------------------------------------
# test_tone.py  tone bench figures on synthetic records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_module
from measure import schedule
from measure.tone import LATCHES, read_grid_record, sample_error_lsb
from measure.waveform import MeasureError

VDD = 1.2
LSB_V = 25.0 * 4e-3 / 255
STEP = 10e-12


def orthogonal_error(codes, worst):
    """An error pattern that a gain-and-offset fit leaves untouched."""
    codes = np.asarray(codes, dtype=float)
    pattern = np.zeros_like(codes)
    pattern[10] = 1.0
    basis = np.column_stack([np.ones_like(codes), codes])
    pattern -= basis @ np.linalg.lstsq(basis, pattern, rcond=None)[0]
    return worst * pattern / np.max(np.abs(pattern))


def test_sample_error_is_in_lsb_of_the_fitted_gain():
    codes = schedule.tone_codes()
    error = orthogonal_error(codes, 1.5)
    samples = 2e-3 * (codes + error) + 0.3
    assert sample_error_lsb(samples, codes) == pytest.approx(1.5, rel=1e-9)


def test_sample_error_refuses_a_falling_output_and_short_input():
    codes = schedule.tone_codes()
    with pytest.raises(MeasureError, match="falls"):
        sample_error_lsb(-1e-3 * codes, codes)
    with pytest.raises(MeasureError):
        sample_error_lsb(codes[:10], codes)


def test_sample_error_sees_a_one_sample_slip():
    codes = schedule.tone_codes()
    assert sample_error_lsb(np.roll(codes, 1), codes) > 10


def driver_current(time):
    """Drivers' branch: 1 mA, 4 mA for the first quarter of every period, and
    10 mA ahead of the tone window, which the mean must leave out."""
    start, _ = schedule.tone_window()
    phase = ((time - start) % schedule.PERIOD) < schedule.PERIOD / 4
    current = np.where(phase, 4e-3, 1e-3)
    return np.where(time < start, 10e-3, current)


def synthetic(first_delay, second_delay, outp_dip=0.0, outn_dip=0.0, error_lsb=0.0,
              cycles=schedule.TONE_CYCLES, spur=None):
    """An ideal converter on the tone with latch inputs moving after each clock edge. spur = (bin, volts)
    adds a sine of that differential amplitude over the record."""
    codes = schedule.tone_sequence(cycles)
    end = schedule.update_edge(len(codes)) + schedule.PERIOD / 4
    time = np.arange(0.0, end, STEP)

    index = np.clip(np.floor((time - schedule.update_edge(0)) / schedule.PERIOD).astype(int), 0, len(codes) - 1)
    before = time < schedule.update_edge(0)
    level = np.where(before, codes[0], codes[index]).astype(float)
    level[(index == schedule.TONE_LEAD + 20) & ~before] += error_lsb

    outp = VDD - 25.0 * level * 4e-3 / 255
    outn = VDD - 25.0 * (255 - level) * 4e-3 / 255
    if outp_dip:
        outp[index == 30] = VDD - 0.1 - outp_dip
    if outn_dip:
        outn[index == 40] = VDD - 0.1 - outn_dip
    if spur is not None:
        spur_bin, volts = spur
        start, _ = schedule.tone_window()
        added = volts * np.sin(2 * np.pi * spur_bin * (time - start) / (schedule.TONE_SAMPLES * schedule.PERIOD))
        outp, outn = outp - added / 2, outn + added / 2

    clock_edges = np.arange(0.2e-9, end, schedule.PERIOD)
    clkd = np.where(((time - clock_edges[0]) % schedule.PERIOD) < schedule.PERIOD / 2, VDD, 0.0)
    clkd[time < clock_edges[0]] = 0.0

    def toggling(delay):
        cycle = np.floor((time - clock_edges[0] - delay) / schedule.PERIOD)
        return np.where(cycle % 2 == 0, VDD, 0.0)

    columns = {"time": time, "v(outp)": outp, "v(outn)": outn, "clkd": clkd,
               "i(vdd)": np.full_like(time, -0.5e-3),
               "i(vddop)": np.full_like(time, -2e-3), "i(vddon)": np.full_like(time, -2e-3),
               "idrv": driver_current(time)}
    for latch in range(LATCHES):
        columns[f"dl{latch}"] = toggling(first_delay if latch == 3 else second_delay)
    return columns


def test_figures_of_an_ideal_converter(table_writer):
    folder = table_writer("tone.dat", synthetic(150e-12, 300e-12))
    status, figures, stderr = run_module("measure.tone", folder, SIGNOFF_VDD=VDD)
    assert status == 0, stderr
    assert figures["sfdr_dbc"] == pytest.approx(54.9, abs=0.2)
    assert figures["sfdr_ideal_dbc"] == pytest.approx(54.9, abs=0.2)
    assert figures["excess_spur_dbc"] < -100
    assert figures["sample_error_lsb"] < 0.01
    assert figures["power_mw"] == pytest.approx(1.2 * 4.5, rel=1e-3)
    assert figures["hold_margin_ps"] == pytest.approx(150, abs=STEP * 1e12)
    assert figures["out_low_v"] == pytest.approx(VDD - 0.1, abs=1e-6)


def test_driver_current_is_the_mean_over_the_tone(table_writer):
    folder = table_writer("tone.dat", synthetic(150e-12, 300e-12))
    status, figures, stderr = run_module("measure.tone", folder, SIGNOFF_VDD=VDD)
    assert status == 0, stderr
    assert figures["driver_current_ua"] == pytest.approx(1.75e-3 / LATCHES * 1e6, rel=2e-3)
    assert figures["driver_power_mw"] == pytest.approx(1.2 * 1.75, rel=2e-3)


def test_reversed_or_missing_driver_current_fails(table_writer):
    columns = synthetic(150e-12, 300e-12)
    columns["idrv"] = -columns["idrv"]
    status, figures, stderr = run_module("measure.tone", table_writer("tone.dat", columns), SIGNOFF_VDD=VDD)
    assert status != 0 and "not positive" in stderr and not figures

    del columns["idrv"]
    status, figures, stderr = run_module("measure.tone", table_writer("tone.dat", columns), SIGNOFF_VDD=VDD)
    assert status != 0 and "idrv" in stderr and not figures


def test_hold_margin_and_low_level_pick_the_worst_in_either_order(table_writer):
    folder = table_writer("tone.dat", synthetic(300e-12, 120e-12, outp_dip=0.02))
    _, figures, _ = run_module("measure.tone", folder, SIGNOFF_VDD=VDD)
    assert figures["hold_margin_ps"] == pytest.approx(120, abs=STEP * 1e12)
    assert figures["out_low_v"] == pytest.approx(VDD - 0.1 - 0.02, abs=1e-6)

    folder = table_writer("tone.dat", synthetic(120e-12, 300e-12, outn_dip=0.03))
    _, figures, _ = run_module("measure.tone", folder, SIGNOFF_VDD=VDD)
    assert figures["hold_margin_ps"] == pytest.approx(120, abs=STEP * 1e12)
    assert figures["out_low_v"] == pytest.approx(VDD - 0.1 - 0.03, abs=1e-6)


def test_a_data_change_ahead_of_its_edge_is_a_negative_margin(table_writer):
    folder = table_writer("tone.dat", synthetic(-40e-12, 300e-12))
    _, figures, _ = run_module("measure.tone", folder, SIGNOFF_VDD=VDD)
    assert figures["hold_margin_ps"] == pytest.approx(-40, abs=STEP * 1e12)


def test_a_sample_error_shows_in_lsb(table_writer):
    folder = table_writer("tone.dat", synthetic(150e-12, 300e-12, error_lsb=3.0))
    _, figures, _ = run_module("measure.tone", folder, SIGNOFF_VDD=VDD)
    assert 2.5 < figures["sample_error_lsb"] < 3.0
    assert figures["sfdr_dbc"] < figures["sfdr_ideal_dbc"]

    # one sample of 64 in error by 3 LSB spreads 3 / 64 LSB over every bin,
    # against a tone of 127.5 / 2 LSB in its own bin
    assert figures["excess_spur_dbc"] == pytest.approx(20 * np.log10(3 / (127.5 * 32)), abs=0.3)


def test_swapped_outputs_fail(table_writer):
    columns = synthetic(150e-12, 300e-12)
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    status, figures, stderr = run_module("measure.tone", table_writer("tone.dat", columns), SIGNOFF_VDD=VDD)
    assert status != 0 and "falls" in stderr and "sample_error_lsb" not in figures


def test_missing_or_garbled_record_fails(table_writer, tmp_path):
    status, figures, _ = run_module("measure.tone", tmp_path, SIGNOFF_VDD=VDD)
    assert status != 0 and not figures

    columns = synthetic(150e-12, 300e-12)
    del columns["dl7"]
    status, figures, _ = run_module("measure.tone", table_writer("tone.dat", columns), SIGNOFF_VDD=VDD)
    assert status != 0 and not figures

    columns = synthetic(150e-12, 300e-12)
    columns["time"] = columns["time"][: len(columns["time"]) // 2]
    columns = {name: value[: len(columns["time"])] for name, value in columns.items()}
    status, figures, _ = run_module("measure.tone", table_writer("tone.dat", columns), SIGNOFF_VDD=VDD)
    assert status != 0 and not figures


def grid_csv(path, values, header="time_s,differential_v", step=schedule.PERIOD / schedule.GRID_POINTS):
    time = step * np.arange(len(values))
    np.savetxt(path, np.column_stack([time, values]), delimiter=",", header=header, comments="", fmt="%.9e")
    return path


def test_grid_record_reads_back_its_values(tmp_path):
    values = np.repeat(schedule.tone_codes(), schedule.GRID_POINTS) * 1e-3
    record = read_grid_record(grid_csv(tmp_path / "tone.csv", values))
    assert record == pytest.approx(values, rel=1e-8)


def test_grid_record_refuses_short_garbled_or_off_grid_files(tmp_path):
    values = np.zeros(schedule.TONE_SAMPLES * schedule.GRID_POINTS)
    with pytest.raises(MeasureError, match="rows"):
        read_grid_record(grid_csv(tmp_path / "short.csv", values[:-1]))
    with pytest.raises(MeasureError, match="header"):
        read_grid_record(grid_csv(tmp_path / "header.csv", values, header="differential_v,time_s"))
    with pytest.raises(MeasureError, match="grid"):
        read_grid_record(grid_csv(tmp_path / "grid.csv", values, step=2 * schedule.PERIOD / schedule.GRID_POINTS))
    with pytest.raises(MeasureError, match="no such file"):
        read_grid_record(tmp_path / "none.csv")

    path = grid_csv(tmp_path / "garbled.csv", values)
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace(",", ",x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_grid_record(path)


# ------------------------------------------------------------------------------
# 21-in-64 tone
# ------------------------------------------------------------------------------


def run_cycles(folder, cycles):
    return run_module("measure.tone", folder, ["--cycles", str(cycles)], SIGNOFF_VDD=VDD)


def test_ideal_fu3_tone_has_no_excess_spur(table_writer):
    folder = table_writer("tone.dat", synthetic(150e-12, 300e-12, cycles=schedule.FU3_CYCLES))
    status, figures, stderr = run_cycles(folder, schedule.FU3_CYCLES)
    assert status == 0, stderr
    assert figures["excess_spur_dbc"] < -100
    assert figures["sfdr_dbc"] == pytest.approx(figures["sfdr_ideal_dbc"], abs=0.01)
    assert figures["sample_error_lsb"] < 0.01


def test_fu3_tone_shows_a_known_spur(table_writer):
    # The hold of each sample takes sinc(21/64) of the 0.1 V tone, so 100 uV
    # reads 1.56 dB above -60 dBc.
    angle = np.pi * schedule.FU3_CYCLES / schedule.TONE_SAMPLES
    fundamental = 0.1 * np.sin(angle) / angle
    for spur_bin, volts in ((11, 100e-6), (1, 31.6e-6)):
        columns = synthetic(150e-12, 300e-12, cycles=schedule.FU3_CYCLES, spur=(spur_bin, volts))
        status, figures, stderr = run_cycles(table_writer("tone.dat", columns), schedule.FU3_CYCLES)
        assert status == 0, stderr
        assert figures["excess_spur_dbc"] == pytest.approx(20 * np.log10(volts / fundamental), abs=0.2)


def test_fu3_record_read_as_the_wrong_tone_fails(table_writer):
    folder = table_writer("tone.dat", synthetic(150e-12, 300e-12, cycles=schedule.FU3_CYCLES))
    status, figures, _ = run_cycles(folder, schedule.TONE_CYCLES)
    assert status != 0 or figures["sample_error_lsb"] > 10

    for cycles in (0, 40):
        status, figures, stderr = run_cycles(folder, cycles)
        assert status != 0 and "no tone" in stderr and not figures
