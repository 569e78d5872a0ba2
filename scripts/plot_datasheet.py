#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py  datasheet plots from sign-off runs
# ------------------------------------------------------------------------------

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import schedule  # noqa: E402
from measure.linearity import inl_dnl, read_sweeps, static_transfer  # noqa: E402
from measure.settling import BAND_LSB, final_value, settle_time, step_edges  # noqa: E402
from measure.spectrum import excess_spur_dbc, sfdr_dbc, spectrum_dbc  # noqa: E402
from measure.tone import read_grid_record, tone_record  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402

DEFAULT_RUN = "build/signoff/copsteer"
SIZE = (8, 5)
DPI = 100
SAMPLE_RATE = 1 / schedule.PERIOD
NYQUIST = schedule.TONE_SAMPLES // 2
SWEEP_COLUMNS = ["hi", "dem", "cycles", "frequency_hz", "sfdr_dbc", "sndr_db"]

# parameters that a deck sets itself when signoff leaves them out of the folder name
DECK_DEFAULTS = {"hi": 1.0, "dem": 0.0}


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def parse_run(name):
    """Corner and conditions of a run folder such as typ_dem_0_hi_1 or slow_sample_4."""
    parts = name.split("_")
    if len(parts) % 2 == 0:
        raise MeasureError(f"run folder {name} is not CORNER_KEY_VALUE")
    conditions = {}
    for key, value in zip(parts[1::2], parts[2::2]):
        try:
            conditions[key] = float(value)
        except ValueError:
            raise MeasureError(f"run folder {name}: {key} is not a number") from None
    return parts[0], conditions


def runs(roots, bench):
    found = []
    for root in roots:
        folder = os.path.join(root, "spec", bench)
        if not os.path.isdir(folder):
            continue
        for name in sorted(os.listdir(folder)):
            if os.path.isdir(os.path.join(folder, name)):
                corner, conditions = parse_run(name)
                found.append((os.path.join(folder, name), corner, conditions))
    return found


def find_run(roots, bench, corner, **wanted):
    for folder, found_corner, conditions in runs(roots, bench):
        if found_corner != corner:
            continue
        if all(conditions.get(key, DECK_DEFAULTS.get(key)) == value for key, value in wanted.items()):
            return folder
    where = ", ".join(f"{key}={value:g}" for key, value in wanted.items())
    raise MeasureError(f"no {bench} run at {corner} {where} under {', '.join(roots)}")


def run_root(folder):
    """The run folder that holds spec/BENCH/RUN."""
    return os.path.dirname(os.path.dirname(os.path.dirname(folder)))


def deck_parameter(folder, name):
    with open(os.path.join(folder, "run.sp")) as handle:
        for line in handle:
            match = re.match(rf"\.param\s+{name}\s*=\s*(\S+)", line, re.I)
            if match:
                return float(match.group(1))
    raise MeasureError(f"{folder}/run.sp sets no {name}")


def array_source(folder):
    with open(os.path.join(folder, "cells.spice")) as handle:
        text = handle.read(4000)
    return "extracted array" if "copsteer_array, extracted" in text else "schematic array"


def range_label(hi):
    return "4 mA" if hi else "2 mA"


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/plot_datasheet.py",
                                            "Description": "Generated file: rerun make plots to remake it."})
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Tone spectrum
# ------------------------------------------------------------------------------

def model_file(roots, name):
    for folder, corner, _ in runs(roots, "model"):
        if corner == "typ" and os.path.isfile(os.path.join(folder, name)):
            return os.path.join(folder, name)
    return None


def tone_figures(record):
    """SFDR and the largest spur over the ideal hold, in the legend's words."""
    sfdr = sfdr_dbc(record, schedule.TONE_CYCLES, NYQUIST)
    excess = excess_spur_dbc(record, schedule.tone_codes(), schedule.TONE_CYCLES, NYQUIST, schedule.GRID_POINTS)
    return f"SFDR {sfdr:.1f} dBc, excess spur {excess:.1f} dBc"


def plot_spectrum(roots, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    bins = np.arange(NYQUIST + 1)
    frequency = 1e-6 * bins * SAMPLE_RATE / schedule.TONE_SAMPLES
    folders = []
    for axis, hi in zip(axes, (0, 1)):
        folder = find_run(roots, "tone", "typ", hi=hi, dem=0)
        folders.append(folder)
        record = tone_record(read_table(os.path.join(folder, "tone.dat"), ["v(outp)", "v(outn)"]))
        level = spectrum_dbc(record, schedule.TONE_CYCLES, NYQUIST)
        axis.vlines(frequency[1:], -120, level[1:], color="tab:blue", linewidth=2)
        axis.plot(frequency[1:], level[1:], "o", color="tab:blue", markersize=3,
                  label=f"transistors, {array_source(folder)}\n{tone_figures(record)}")

        model = model_file(roots, f"model_tone_hi{hi}.csv")
        if model:
            model_record = read_grid_record(model)
            model_level = spectrum_dbc(model_record, schedule.TONE_CYCLES, NYQUIST)
            axis.plot(frequency[1:], model_level[1:], "x", color="tab:red", markersize=6,
                      label=f"model\n{tone_figures(model_record)}")
        else:
            axis.text(0.5, 0.7, "model tone absent from the run", transform=axis.transAxes,
                      ha="center", color="tab:red", bbox=dict(facecolor="white", edgecolor="tab:red"))
            print(f"model_tone_hi{hi}.csv absent from the run")

        axis.set_title(f"{range_label(hi)}, typ, DEM off")
        axis.set_xlabel("Frequency (MHz)")
        axis.set_ylim(-120, 5)
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=6)
    axes[0].set_ylabel("Level (dBc)")
    figure.suptitle(f"5-in-64 tone, {', '.join(sorted(set(run_root(folder) for folder in folders)))}", fontsize=9)
    figure.tight_layout()
    save(figure, path)


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------

def plot_linearity(roots, path):
    worst = None
    for folder, corner, conditions in runs(roots, "static"):
        transfer, _ = static_transfer(read_sweeps(folder), deck_parameter(folder, "vdd"))
        inl, dnl = inl_dnl(transfer)
        if worst is None or np.max(np.abs(inl)) > np.max(np.abs(worst[0])):
            worst = (inl, dnl, folder, corner, conditions)
    if worst is None:
        raise MeasureError(f"no static run under {', '.join(roots)}")
    inl, dnl, folder, corner, conditions = worst
    print(f"worst static run {folder}, INL {np.max(np.abs(inl)):.4f} LSB")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    codes = np.arange(inl.size)
    upper.plot(codes, inl, color="tab:blue", linewidth=1)
    upper.set_ylabel("INL (LSB)")
    lower.plot(codes[1:], dnl, color="tab:green", linewidth=1)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("Code")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    sample = int(conditions.get("sample", 0))
    upper.set_title(f"Endpoint INL {np.max(np.abs(inl)):.3f} LSB, DNL {np.max(np.abs(dnl)):.3f} LSB, "
                    f"{corner}, {range_label(deck_parameter(folder, 'hi'))}, DEM off, "
                    f"mismatch sample {sample}, {array_source(folder)}", fontsize=9)
    figure.suptitle(folder, fontsize=8)
    figure.tight_layout()
    save(figure, path)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def plot_settling(roots, path):
    folder = find_run(roots, "settle", "slow", hi=1)
    table = read_table(os.path.join(folder, "settle.dat"), ["v(outp)", "v(outn)", "v(clk)"])
    time = table["time"]
    differential = table["v(outn)"] - table["v(outp)"]
    rise, fall = step_edges(table, deck_parameter(folder, "vdd"))
    high = final_value(time, differential, rise)
    lsb = (high - final_value(time, differential, fall)) / 255
    hold = schedule.SETTLE_HOLD * schedule.PERIOD
    settled = settle_time(time, differential, rise, high, BAND_LSB * lsb, rise + hold)

    window = (time >= rise - 0.5e-9) & (time <= rise + 3.5e-9)
    since = 1e9 * (time[window] - rise)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(since, 1e3 * differential[window], color="tab:blue")
    left.set_ylabel("v(OUTN) - v(OUTP) (mV)")
    left.set_title("Rising full-scale step", fontsize=9)
    right.plot(since, (differential[window] - high) / lsb, color="tab:blue")
    right.axhspan(-BAND_LSB, BAND_LSB, color="tab:green", alpha=0.25, label="0.5 LSB band")
    right.axvline(1e9 * settled, color="tab:red", linestyle="--", label=f"settled at {1e9 * settled:.2f} ns")
    right.set_ylim(-4, 4)
    right.set_ylabel("Error from final value (LSB)")
    right.set_title("Approach to the final value", fontsize=9)
    right.legend(loc="upper right", fontsize=8)
    for axis in (left, right):
        axis.set_xlabel("Time from CLK falling edge (ns)")
        axis.grid(alpha=0.3)
    figure.suptitle(f"Settling, slow, 4 mA, DEM off, {array_source(folder)}, {folder}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


# ------------------------------------------------------------------------------
# Model sweep
# ------------------------------------------------------------------------------

def read_sweep(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != SWEEP_COLUMNS:
            raise MeasureError(f"{path}: header is not {','.join(SWEEP_COLUMNS)}")
        try:
            rows = [{key: float(value) for key, value in row.items()} for row in reader]
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: a field is missing or not a number") from None
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def plot_model_sweep(roots, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    sweep = model_file(roots, "model_sweep.csv")
    if sweep:
        rows = read_sweep(sweep)
        for hi in (0, 1):
            for dem in (0, 1):
                chosen = sorted((row for row in rows if row["hi"] == hi and row["dem"] == dem),
                                key=lambda row: row["frequency_hz"])
                if not chosen:
                    continue
                frequency = [1e-6 * row["frequency_hz"] for row in chosen]
                style = dict(marker="o", markersize=3, linestyle="-" if dem else "--",
                             color="tab:blue" if hi else "tab:orange")
                label = f"{range_label(hi)}, DEM {'on' if dem else 'off'}"
                left.plot(frequency, [row["sfdr_dbc"] for row in chosen], label=label, **style)
                right.plot(frequency, [row["sndr_db"] for row in chosen], label=label, **style)
        title = f"Model, typ, 4096-sample tones, {os.path.dirname(sweep)}"
    else:
        for axis in (left, right):
            axis.text(0.5, 0.5, "model sweep absent from the run", transform=axis.transAxes,
                      ha="center", color="tab:red")
        print("model_sweep.csv absent from the run")
        title = "Model, typ, 4096-sample tones, absent from the runs read"
    left.set_ylabel("SFDR (dBc)")
    right.set_ylabel("SNDR (dB)")
    for axis in (left, right):
        axis.set_xlabel("Frequency (MHz)")
        axis.grid(alpha=0.3)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(fontsize=8)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    save(figure, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="datasheet plots from sign-off runs")
    parser.add_argument("runs", nargs="*", default=[DEFAULT_RUN],
                        help=f"run folders of signoff run or signoff sim (default {DEFAULT_RUN})")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args()
    for folder in arguments.runs:
        if not os.path.isdir(os.path.join(folder, "spec")):
            raise MeasureError(f"{folder} is not a sign-off run folder (no spec/ in it)")
    os.makedirs(arguments.out, exist_ok=True)

    plot_spectrum(arguments.runs, os.path.join(arguments.out, "tone_spectrum.png"))
    plot_linearity(arguments.runs, os.path.join(arguments.out, "static_linearity.png"))
    plot_settling(arguments.runs, os.path.join(arguments.out, "settling_step.png"))
    plot_model_sweep(arguments.runs, os.path.join(arguments.out, "model_sweep.png"))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"plot_datasheet: {error}")
