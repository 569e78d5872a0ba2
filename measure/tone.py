# ------------------------------------------------------------------------------
# tone.py  figures of the coherent tone benches
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from measure import schedule
from measure.spectrum import excess_spur_dbc, sfdr_dbc, uniform, zero_order_hold
from measure.timing import hold_margin, rising_crossings
from measure.waveform import MeasureError, read_table, report, run_dir

LATCHES = 19


def sample_error_lsb(samples, codes):
    """Worst deviation from a least-squares line through (code, sample), in LSB."""
    codes = np.asarray(codes, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if codes.shape != samples.shape or codes.size < 3:
        raise MeasureError("samples and codes differ in length")
    gain, offset = np.polyfit(codes, samples, 1)
    if gain <= 0.0:
        raise MeasureError("output falls with the code")
    return float(np.max(np.abs(samples - (gain * codes + offset))) / gain)


def tone_record(table):
    """Differential output over the 64 tone samples on the uniform grid."""
    start, _ = schedule.tone_window()
    return uniform(table["time"], table["v(outn)"] - table["v(outp)"], start, schedule.PERIOD,
                   schedule.TONE_SAMPLES, schedule.GRID_POINTS)


def read_grid_record(path):
    """A tone written on the same grid, as time_s,differential_v rows."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().strip()
        if header != "time_s,differential_v":
            raise MeasureError(f"{path}: header is not time_s,differential_v")
        try:
            data = np.loadtxt(handle, delimiter=",", ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    points = schedule.TONE_SAMPLES * schedule.GRID_POINTS
    if data.shape != (points, 2):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} fields, not {points} of 2")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    step = np.diff(data[:, 0])
    if np.any(np.abs(step - schedule.PERIOD / schedule.GRID_POINTS) > 1e-3 * schedule.PERIOD / schedule.GRID_POINTS):
        raise MeasureError(f"{path}: time is not on the tone grid")
    return data[:, 1]


def figures(table, vdd, cycles=schedule.TONE_CYCLES):
    time = table["time"]
    differential = table["v(outn)"] - table["v(outp)"]
    start, _ = schedule.tone_window()
    codes = schedule.tone_codes(cycles=cycles)

    record = tone_record(table)
    nyquist = schedule.TONE_SAMPLES // 2
    sfdr = sfdr_dbc(record, cycles, nyquist)
    ideal = sfdr_dbc(zero_order_hold(codes, schedule.GRID_POINTS), cycles, nyquist)
    excess = excess_spur_dbc(record, codes, cycles, nyquist, schedule.GRID_POINTS)

    sample_times = np.array([schedule.update_edge(schedule.TONE_LEAD + index)
                             for index in range(schedule.TONE_SAMPLES)]) + schedule.SAMPLE_POINT
    samples = np.interp(sample_times, time, differential)

    # ngspice counts a supply's delivered current as negative
    supply = -vdd * (table["i(vdd)"] + table["i(vddop)"] + table["i(vddon)"])
    power = uniform(time, supply, start, schedule.PERIOD,
                    schedule.TONE_SAMPLES, schedule.GRID_POINTS).mean()

    # drivers' own branch, sensed from VDD into the drivers, so positive
    drivers = uniform(time, table["idrv"], start, schedule.PERIOD,
                      schedule.TONE_SAMPLES, schedule.GRID_POINTS).mean()
    if drivers <= 0.0:
        raise MeasureError("drivers' supply current is not positive")

    clock = rising_crossings(time, table["clkd"], vdd / 2)
    data = [table[f"dl{index}"] for index in range(LATCHES)]
    margin = hold_margin(time, clock, data, vdd / 2)

    window = (time >= start) & (time <= start + schedule.TONE_SAMPLES * schedule.PERIOD)
    low = min(table["v(outp)"][window].min(), table["v(outn)"][window].min())

    return {
        "sfdr_dbc": sfdr,
        "sfdr_ideal_dbc": ideal,
        "excess_spur_dbc": excess,
        "sample_error_lsb": sample_error_lsb(samples, codes),
        "power_mw": 1e3 * power,
        "driver_current_ua": 1e6 * drivers / LATCHES,
        "driver_power_mw": 1e3 * vdd * drivers,
        "hold_margin_ps": 1e12 * margin,
        "out_low_v": low,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=schedule.TONE_CYCLES)
    arguments = parser.parse_args()
    if not 0 < arguments.cycles < schedule.TONE_SAMPLES // 2:
        raise MeasureError(f"{arguments.cycles} cycles is no tone of {schedule.TONE_SAMPLES} samples")
    folder = run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(outp)", "v(outn)", "clkd", "i(vdd)", "i(vddop)", "i(vddon)", "idrv"]
    names += [f"dl{index}" for index in range(LATCHES)]
    report(figures(read_table(os.path.join(folder, "tone.dat"), names), vdd, arguments.cycles))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"tone: {error}")
