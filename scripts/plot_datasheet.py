#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py  datasheet plots from sign-off runs
# ------------------------------------------------------------------------------

import argparse
import csv
import io
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import schedule  # noqa: E402
from measure.linearity import inl_dnl, read_sweeps, static_transfer  # noqa: E402
from measure.settling import BAND_LSB, final_value, settle_time, step_edges  # noqa: E402
from measure.spectrum import excess_spur_dbc, sfdr_dbc, spectrum_dbc  # noqa: E402
from measure.tone import read_grid_record, tone_record  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402
from model.bench import SWEEP_COLUMNS  # noqa: E402

DEFAULT_RUN = "build/signoff/copsteer"
SIZE = (8, 5)
DPI = 100
SAMPLE_RATE = 1 / schedule.PERIOD
NYQUIST = schedule.TONE_SAMPLES // 2
PLOTS = ["tone_spectrum", "static_linearity", "settling_step", "model_sweep", "noise_density"]
CORNERS = ["typ", "slow", "fast"]
RANGES = {0: "lo", 1: "hi"}
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*) = (\S+)\s*$")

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


def deck_parameter(folder, name):
    with open(os.path.join(folder, "run.sp")) as handle:
        for line in handle:
            match = re.match(rf"\.param\s+{name}\s*=\s*(\S+)", line, re.I)
            if match:
                return float(match.group(1))
    raise MeasureError(f"{folder}/run.sp sets no {name}")


def run_label(name):
    """The run as the datasheet names it, for plot titles."""
    return f"{'runs' if ',' in name else 'run'} {name}"


def bench_figures(folder):
    """Figures that a bench printed, from post.log of a deck or command.log of a command."""
    for log in ("post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            break
    else:
        raise MeasureError(f"{folder} holds no post.log or command.log")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasureError(f"{path}: {match.group(1)} is not a number") from None
    return figures


def printed(folder, name):
    value = bench_figures(folder).get(name)
    if value is None or not np.isfinite(value):
        raise MeasureError(f"{folder} printed no {name}")
    return value


def array_source(folder):
    with open(os.path.join(folder, "cells.spice")) as handle:
        text = handle.read(4000)
    return "extracted array" if "copsteer_array, extracted" in text else "schematic array"


def range_label(hi):
    return "4 mA" if hi else "2 mA"


def save(figure, path):
    """The figure as a PNG of a 64-colour palette, which keeps the jagged sweeps small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    notes = PngImagePlugin.PngInfo()
    notes.add_text("Software", "scripts/plot_datasheet.py")
    notes.add_text("Description", "Generated file: rerun make plots to remake it.")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=notes)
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


def plot_spectrum(roots, name, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    bins = np.arange(NYQUIST + 1)
    frequency = 1e-6 * bins * SAMPLE_RATE / schedule.TONE_SAMPLES
    for axis, hi in zip(axes, (0, 1)):
        folder = find_run(roots, "tone", "typ", hi=hi, dem=0)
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
    figure.suptitle(f"5-in-64 tone, {run_label(name)}", fontsize=9)
    figure.tight_layout()
    save(figure, path)


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------

def binary_errors(transfer):
    """Each binary cell's current against its weight in endpoint LSB, from codes 1, 2, 4 and 8."""
    transfer = np.asarray(transfer, dtype=float)
    lsb = (transfer[-1] - transfer[0]) / (transfer.size - 1)
    return [(transfer[1 << bit] - transfer[0]) / ((1 << bit) * lsb) - 1.0 for bit in range(4)]


def plot_linearity(roots, name, path):
    worst = None
    for folder, corner, conditions in runs(roots, "static"):
        transfer, _ = static_transfer(read_sweeps(folder), deck_parameter(folder, "vdd"))
        inl, dnl = inl_dnl(transfer)
        if worst is None or np.max(np.abs(inl)) > np.max(np.abs(worst[0])):
            worst = (inl, dnl, transfer, folder, corner, conditions)
    if worst is None:
        raise MeasureError(f"no static run under {', '.join(roots)}")
    inl, dnl, transfer, folder, corner, conditions = worst
    sample = int(conditions.get("sample", 0))
    print(f"worst static run {folder}, INL {np.max(np.abs(inl)):.4f} LSB")
    cells = ", ".join(f"B{bit} {100 * error:+.2f} %" for bit, error in enumerate(binary_errors(transfer)))
    print(f"binary cells of {corner} sample {sample}: {cells}; DNL {dnl[1]:+.3f} LSB at code 2, "
          f"{dnl[3]:+.3f} LSB at code 4")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    codes = np.arange(inl.size)
    upper.plot(codes, inl, color="tab:blue", linewidth=1)
    upper.set_ylabel("INL (LSB)")
    lower.plot(codes[1:], dnl, color="tab:green", linewidth=1)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("Code")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.set_title(f"Endpoint INL {np.max(np.abs(inl)):.3f} LSB, DNL {np.max(np.abs(dnl)):.3f} LSB, "
                    f"{corner}, {range_label(deck_parameter(folder, 'hi'))}, DEM off, "
                    f"mismatch sample {sample}, {array_source(folder)}", fontsize=9)
    figure.suptitle(f"Worst INL of the static runs, {run_label(name)}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def plot_settling(roots, name, path):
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
    figure.suptitle(f"Settling, slow, 4 mA, DEM off, {array_source(folder)}, {run_label(name)}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


# ------------------------------------------------------------------------------
# Model sweep
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Rows of model_sweep.csv. A one-tone row gives SFDR and SNDR, a two-tone row IMD3."""
    wanted = {1: {"sfdr_dbc", "sndr_db"}, 2: {"cycles_second", "imd3_dbc"}}
    optional = set().union(*wanted.values())
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != SWEEP_COLUMNS:
            raise MeasureError(f"{path}: header is not {','.join(SWEEP_COLUMNS)}")
        rows = []
        for line, row in enumerate(reader, start=2):
            try:
                parsed = {key: None if value == "" and key in optional else float(value)
                          for key, value in row.items()}
            except (TypeError, ValueError):
                raise MeasureError(f"{path}, line {line}: a field is missing or not a number") from None
            tones = parsed["tones"]
            given = {key for key in optional if parsed[key] is not None}
            if tones not in wanted or given != wanted[tones] or parsed["hi"] not in (0, 1) or \
                    parsed["dem"] not in (0, 1) or not all(np.isfinite(value) for value in parsed.values()
                                                           if value is not None):
                raise MeasureError(f"{path}, line {line}: fields do not fit a row of {tones:g} tones")
            rows.append(parsed)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def transistor_marks(roots, hi):
    """(frequency in MHz, SFDR, tone over excess spur) of the tone and tone_fu3 runs at typ, DEM off."""
    marks = []
    for bench, cycles in (("tone", schedule.TONE_CYCLES), ("tone_fu3", schedule.FU3_CYCLES)):
        try:
            folder = find_run(roots, bench, "typ", hi=hi, dem=0)
        except MeasureError:
            print(f"{bench} at typ, {range_label(hi)}, absent from the run")
            continue
        marks.append((1e-6 * cycles * SAMPLE_RATE / schedule.TONE_SAMPLES,
                      printed(folder, "sfdr_dbc"), -printed(folder, "excess_spur_dbc")))
    return marks


def plot_model_sweep(roots, name, path):
    figure, axes = plt.subplots(1, 3, figsize=SIZE)
    figures = (("sfdr_dbc", 1, "SFDR (dBc)"), ("sndr_db", 1, "SNDR (dB)"), ("imd3_dbc", 2, "IMD3 (dBc)"))
    sweep = model_file(roots, "model_sweep.csv")
    absent = []
    if sweep:
        rows = read_sweep(sweep)
        for hi in (0, 1):
            for dem in (0, 1):
                style = dict(linewidth=0.7, linestyle="-" if dem else "--", color="tab:blue" if hi else "tab:orange")
                for axis, (key, tones, _) in zip(axes, figures):
                    chosen = sorted((row for row in rows
                                     if row["hi"] == hi and row["dem"] == dem and row["tones"] == tones),
                                    key=lambda row: row["frequency_hz"])
                    axis.plot([1e-6 * row["frequency_hz"] for row in chosen], [row[key] for row in chosen],
                              label=f"model, {range_label(hi)}, DEM {'on' if dem else 'off'}", **style)
            marks = transistor_marks(roots, hi)
            if len(marks) < 2:
                absent.append(range_label(hi))
            for frequency, sfdr, excess in marks:
                color = "tab:blue" if hi else "tab:orange"
                axes[0].plot(frequency, sfdr, "s", color=color, markersize=6,
                             label=f"transistors, {range_label(hi)}, 64-sample SFDR")
                axes[0].plot(frequency, excess, "D", color=color, markersize=6, fillstyle="none",
                             label=f"transistors, {range_label(hi)}, tone over excess spur")
        if absent:
            axes[0].set_title(f"transistor tones of {' and '.join(absent)}\nabsent from the run", fontsize=7,
                              color="tab:red")
        title = f"Model at typ, 4096-sample records, {array_source(os.path.dirname(sweep))}, {run_label(name)}"
    else:
        for axis in axes:
            axis.text(0.5, 0.5, "model sweep absent\nfrom the run", transform=axis.transAxes,
                      ha="center", color="tab:red")
        print("model_sweep.csv absent from the run")
        title = f"Model at typ, 4096-sample records, absent from {run_label(name)}"
    for axis, (_, tones, label) in zip(axes, figures):
        axis.set_ylabel(label)
        axis.set_xlabel("Tone or pair centre (MHz)" if tones == 2 else "Tone (MHz)")
        axis.grid(alpha=0.3)
    handles, labels = axes[0].get_legend_handles_labels()
    if handles:
        unique = dict(zip(labels, handles))
        figure.legend(unique.values(), unique.keys(), loc="lower center", ncol=3, fontsize=6)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout(rect=(0, 0.17, 1, 1))
    save(figure, path)


# ------------------------------------------------------------------------------
# Noise density
# ------------------------------------------------------------------------------

def plot_noise_density(roots, name, path):
    """Each corner's noise density in both ranges against the ideal 8-bit floor."""
    found = [(corner, folder) for folder, corner, conditions in runs(roots, "model")
             if "hi" not in conditions and corner in CORNERS]
    found.sort(key=lambda item: CORNERS.index(item[0]))
    figure, axis = plt.subplots(figsize=SIZE)
    levels = []
    for position, (corner, folder) in enumerate(found):
        for hi, marker in ((0, "o"), (1, "s")):
            level = printed(folder, f"nsd_{RANGES[hi]}_dbc_hz")
            axis.plot(position + 0.1 * (2 * hi - 1), level, marker, markersize=8,
                      color="tab:blue" if hi else "tab:orange", label=f"circuit (.noise), {range_label(hi)}")
            levels.append(level)
        floor = printed(folder, "nsd_quantization_dbc_hz")
        levels.append(floor)
    if found:
        axis.axhline(floor, color="tab:red", linestyle="--", label=f"ideal 8-bit quantization, {floor:.1f} dBc/Hz")
        axis.set_xticks(range(len(found)), [corner for corner, _ in found])
        axis.set_xlim(-0.5, len(found) - 0.5)
        axis.set_ylim(10 * np.floor(min(levels) / 10 - 1), 10 * np.ceil(max(levels) / 10 + 1))
        handles, labels = axis.get_legend_handles_labels()
        unique = dict(zip(labels, handles))
        axis.legend(unique.values(), unique.keys(), fontsize=8, loc="center right")
        title = (f"Output noise density against a full-scale tone, model block runs, "
                 f"{array_source(found[0][1])}, {run_label(name)}")
    else:
        axis.text(0.5, 0.5, "model runs absent from the run", transform=axis.transAxes,
                  ha="center", color="tab:red")
        print("model runs without hi absent from the run")
        title = f"Output noise density, absent from {run_label(name)}"
    axis.set_xlabel("Corner")
    axis.set_ylabel("Noise density (dBc/Hz)")
    axis.grid(alpha=0.3)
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
    parser.add_argument("--run", required=True, help="the runs' name in the datasheet, such as R1")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"plots to make, of {','.join(PLOTS)}")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args()
    chosen = [plot for plot in arguments.only.split(",") if plot]
    unknown = set(chosen) - set(PLOTS)
    if unknown or not chosen:
        raise MeasureError(f"no plot named {', '.join(sorted(unknown)) or 'in --only'}")
    for folder in arguments.runs:
        if not os.path.isdir(os.path.join(folder, "spec")):
            raise MeasureError(f"{folder} is not a sign-off run folder (no spec/ in it)")
    os.makedirs(arguments.out, exist_ok=True)

    makers = {"tone_spectrum": plot_spectrum, "static_linearity": plot_linearity, "settling_step": plot_settling,
              "model_sweep": plot_model_sweep, "noise_density": plot_noise_density}
    for plot in PLOTS:
        if plot in chosen:
            makers[plot](arguments.runs, arguments.run, os.path.join(arguments.out, f"{plot}.png"))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"plot_datasheet: {error}")
