# ------------------------------------------------------------------------------
# test_plot_datasheet.py  datasheet plots from synthetic runs
# ------------------------------------------------------------------------------

import os
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_table
from measure import schedule
from measure.settling import GATES_N, GATES_P, VBC, VBN
from test_linearity import VDD as STATIC_VDD, sweeps, transfer

SCRIPT = os.path.join(ROOT, "scripts", "plot_datasheet.py")
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2
FULL_SCALE_V = 0.1
OUTPUTS = ["tone_spectrum.png", "static_linearity.png", "settling_step.png", "model_sweep.png"]


def deck(folder, vdd, hi, array="copsteer_array, extracted by the project"):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"* run\n.param vdd={vdd}\n.param hi={hi}\n")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(f"* The cells of bench\n* {array}\n")


def tone_table(spur_bin):
    """An ideal converter on the tone, plus one spur, two points a sample."""
    codes = schedule.tone_sequence()
    edges = np.array([schedule.update_edge(index) for index in range(len(codes))])
    time = np.concatenate([[0.0], np.ravel(np.column_stack([edges, edges + 20e-12]))])
    previous = np.concatenate([[codes[0]], codes[:-1]])
    level = np.concatenate([[codes[0]], np.ravel(np.column_stack([previous, codes]))]).astype(float)
    level += 1e-3 * 127.5 * np.cos(2 * np.pi * spur_bin * (time - schedule.tone_window()[0]) / (
        schedule.TONE_SAMPLES * schedule.PERIOD))
    differential = FULL_SCALE_V * (level / 255 - 0.5)
    return {"time": np.append(time, time[-1] + schedule.PERIOD),
            "v(outp)": np.append(-differential / 2, -differential[-1] / 2),
            "v(outn)": np.append(differential / 2, differential[-1] / 2)}


def settle_table():
    rise, fall = schedule.settle_steps()
    time = np.arange(0, fall + 6 * schedule.PERIOD, 10e-12)
    tau = 0.2e-9
    on = np.where(time < rise, 0.0, 1.0 - np.exp(-(time - rise) / tau))
    on = np.where(time < fall, on, np.exp(-(time - fall) / tau))
    differential = FULL_SCALE_V * (on - 0.5)
    phase = (time - schedule.EDGE / 2) % schedule.PERIOD
    columns = {"time": time, "v(outp)": -differential / 2, "v(outn)": differential / 2,
               "v(clk)": np.where(phase < schedule.PERIOD / 2, VDD, 0.0)}
    for gate_p, gate_n in zip(GATES_P, GATES_N):
        columns[gate_p] = np.full_like(time, 0.5)
        columns[gate_n] = np.full_like(time, 0.5)
    columns[VBN] = np.full_like(time, 0.5)
    columns[VBC] = np.full_like(time, 0.8)
    return columns


def model_tone(path, spur_bin):
    points = schedule.TONE_SAMPLES * schedule.GRID_POINTS
    time = np.arange(points) * schedule.PERIOD / schedule.GRID_POINTS
    codes = np.repeat(schedule.tone_codes(), schedule.GRID_POINTS).astype(float)
    codes += 2e-3 * 127.5 * np.cos(2 * np.pi * spur_bin * np.arange(points) / points)
    np.savetxt(path, np.column_stack([time, FULL_SCALE_V * (codes / 255 - 0.5)]),
               delimiter=",", header="time_s,differential_v", comments="", fmt="%.9e")


def synthetic_run(root, model=True, bumps=(0.2, 0.45)):
    """A run folder laid out as signoff leaves it, with every bench the plots read."""
    for hi in (0, 1):
        folder = os.path.join(root, "spec", "tone", f"typ_dem_0_hi_{hi}")
        deck(folder, VDD, hi)
        write_table(os.path.join(folder, "tone.dat"), tone_table(11 + hi))

    for sample, bump in zip((1, 2), bumps):
        folder = os.path.join(root, "spec", "static", f"slow_sample_{sample}")
        deck(folder, STATIC_VDD, 0)
        for name, columns in sweeps(transfer(128, bump)).items():
            write_table(os.path.join(folder, name), columns)

    folder = os.path.join(root, "spec", "settle", "slow_hi_1")
    deck(folder, VDD, 1)
    write_table(os.path.join(folder, "settle.dat"), settle_table())

    if model:
        folder = os.path.join(root, "spec", "model", "typ")
        os.makedirs(folder)
        for hi in (0, 1):
            model_tone(os.path.join(folder, f"model_tone_hi{hi}.csv"), 11 + hi)
        shutil.copy(os.path.join(CASES, "model_sweep.csv"), folder)
    return root


def plot(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    return synthetic_run(str(tmp_path_factory.mktemp("run")))


def test_plots_from_a_whole_run(good_run, tmp_path):
    result = plot(good_run, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in OUTPUTS:
        path = tmp_path / name
        assert path.is_file(), name
        assert path.stat().st_size < 100_000
        assert png_size(path) == (800, 500)
    assert "absent" not in result.stdout


def test_missing_model_files_are_said_not_failed(tmp_path):
    root = synthetic_run(str(tmp_path / "run"), model=False)
    result = plot(root, "--out", tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    assert "model_tone_hi0.csv absent" in result.stdout
    assert "model_sweep.csv absent" in result.stdout
    assert all((tmp_path / "doc" / name).is_file() for name in OUTPUTS)


def test_missing_run_folder_fails(tmp_path):
    result = plot(tmp_path / "nothing", "--out", tmp_path / "doc")
    assert result.returncode != 0 and "not a sign-off run folder" in result.stderr
    assert not (tmp_path / "doc").exists() or not os.listdir(tmp_path / "doc")


def test_missing_transistor_run_fails(good_run, tmp_path):
    root = tmp_path / "run"
    shutil.copytree(good_run, root)
    shutil.rmtree(root / "spec" / "tone" / "typ_dem_0_hi_0")
    result = plot(root, "--out", tmp_path / "doc")
    assert result.returncode != 0 and "no tone run at typ" in result.stderr


def test_garbled_model_sweep_fails(good_run, tmp_path):
    root = tmp_path / "run"
    shutil.copytree(good_run, root)
    path = root / "spec" / "model" / "typ" / "model_sweep.csv"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = plot(root, "--out", tmp_path / "doc")
    assert result.returncode != 0 and "model_sweep.csv" in result.stderr


@pytest.mark.parametrize("bumps, worst", [((0.2, 0.45), 2), ((0.45, 0.2), 1)])
def test_worst_static_sample_in_either_order(tmp_path, bumps, worst):
    root = synthetic_run(str(tmp_path / "run"), bumps=bumps)
    result = plot(root, "--out", tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    assert f"worst static run {root}/spec/static/slow_sample_{worst}," in result.stdout
