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
OUTPUTS = ["tone_spectrum.png", "static_linearity.png", "settling_step.png", "model_sweep.png", "noise_density.png"]
NOISE = {"typ": (-157.1, -156.5), "slow": (-157.3, -156.9), "fast": (-157.0, -156.4)}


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


def figures_log(path, figures):
    with open(path, "w") as handle:
        handle.write("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def synthetic_run(root, model=True, bumps=(0.2, 0.45), fu3=True):
    """A run folder laid out as signoff leaves it, with every bench the plots read."""
    for hi in (0, 1):
        folder = os.path.join(root, "spec", "tone", f"typ_dem_0_hi_{hi}")
        deck(folder, VDD, hi)
        write_table(os.path.join(folder, "tone.dat"), tone_table(11 + hi))
        figures_log(os.path.join(folder, "post.log"), {"sfdr_dbc": 54.9 + 0.05 * hi, "excess_spur_dbc": -80.0 + hi})
        if fu3:
            folder = os.path.join(root, "spec", "tone_fu3", f"typ_hi_{hi}")
            deck(folder, VDD, hi)
            figures_log(os.path.join(folder, "post.log"), {"sfdr_dbc": 54.0, "excess_spur_dbc": -67.0 - 3 * hi})

    for sample, bump in zip((1, 2), bumps):
        folder = os.path.join(root, "spec", "static", f"slow_sample_{sample}")
        deck(folder, STATIC_VDD, 0)
        for name, columns in sweeps(transfer(128, bump)).items():
            write_table(os.path.join(folder, name), columns)

    folder = os.path.join(root, "spec", "settle", "slow_hi_1")
    deck(folder, VDD, 1)
    write_table(os.path.join(folder, "settle.dat"), settle_table())

    if model:
        for corner, (low, high) in NOISE.items():
            folder = os.path.join(root, "spec", "model", corner)
            deck(folder, VDD, 1)
            figures_log(os.path.join(folder, "command.log"),
                        {"nsd_lo_dbc_hz": low, "nsd_hi_dbc_hz": high, "nsd_quantization_dbc_hz": -130.89})
        folder = os.path.join(root, "spec", "model", "typ")
        for hi in (0, 1):
            model_tone(os.path.join(folder, f"model_tone_hi{hi}.csv"), 11 + hi)
        shutil.copy(os.path.join(CASES, "model_sweep.csv"), folder)
    return root


def plot(*arguments, name="R9"):
    named = ["--run", name] if name else []
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments), *named], cwd=ROOT,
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
    assert "model runs without hi absent" in result.stdout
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


# ------------------------------------------------------------------------------
# Titles, sweep reader, transistor marks, noise and the binary cells
# ------------------------------------------------------------------------------

def test_titles_name_the_run_and_no_folder(good_run, tmp_path, monkeypatch):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import plot_datasheet

    titles = []
    monkeypatch.setattr(plot_datasheet, "save", lambda figure, path: (titles.append(
        " ".join(text.get_text() for text in figure.findobj(matplotlib.text.Text))), plt.close(figure)))
    roots = [good_run]
    plot_datasheet.plot_spectrum(roots, "R9", "x")
    plot_datasheet.plot_linearity(roots, "R9", "x")
    plot_datasheet.plot_settling(roots, "R9", "x")
    plot_datasheet.plot_model_sweep(roots, "R9", "x")
    plot_datasheet.plot_noise_density(roots, "R9", "x")
    assert len(titles) == 5
    for words in titles:
        assert "run R9" in words
        assert str(good_run) not in words and "/spec/" not in words


def test_run_name_is_required(good_run, tmp_path):
    result = plot(good_run, "--out", tmp_path / "doc", name=None)
    assert result.returncode != 0 and "--run" in result.stderr


def test_only_makes_the_plots_named(tmp_path):
    root = synthetic_run(str(tmp_path / "run"))
    shutil.rmtree(os.path.join(root, "spec", "tone"))
    result = plot(root, "--out", tmp_path / "doc", "--only", "model_sweep,noise_density")
    assert result.returncode == 0, result.stderr
    assert sorted(os.listdir(tmp_path / "doc")) == ["model_sweep.png", "noise_density.png"]
    result = plot(root, "--out", tmp_path / "doc", "--only", "model_sweep,nonsense")
    assert result.returncode != 0 and "nonsense" in result.stderr


def test_sweep_written_by_the_bench_reads_back(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import plot_datasheet
    from model import bench

    rows = [{"hi": 1, "dem": 0, "tones": 1, "cycles": 401, "cycles_second": None, "frequency_hz": 2.4475e7,
             "sfdr_dbc": 66.1, "sndr_db": 49.2, "imd3_dbc": None},
            {"hi": 1, "dem": 1, "tones": 2, "cycles": 401, "cycles_second": 421, "frequency_hz": 2.5085e7,
             "sfdr_dbc": None, "sndr_db": None, "imd3_dbc": -66.25}]
    bench.write_sweep(str(tmp_path), rows)
    read = plot_datasheet.read_sweep(str(tmp_path / "model_sweep.csv"))
    assert read[0]["sfdr_dbc"] == 66.1 and read[0]["imd3_dbc"] is None
    assert read[1]["imd3_dbc"] == -66.25 and read[1]["cycles_second"] == 421 and read[1]["sfdr_dbc"] is None


@pytest.mark.parametrize("line, change", [
    (2, lambda fields: fields[:6] + ["", "47.5", ""]),          # a tone row without its SFDR
    (6, lambda fields: fields[:6] + ["60.0", "", "-70.0"]),     # a pair row with an SFDR
    (6, lambda fields: fields[:4] + [""] + fields[5:]),         # a pair row without its second tone
    (2, lambda fields: ["2"] + fields[1:]),                     # no such range
    (2, lambda fields: fields[:2] + ["3"] + fields[3:]),        # three tones
    (2, lambda fields: fields[:6] + ["nan"] + fields[7:]),      # not finite
    (2, lambda fields: fields[:5]),                             # short line
])
def test_garbled_sweep_rows_fail(good_run, tmp_path, line, change):
    root = tmp_path / "run"
    shutil.copytree(good_run, root)
    path = root / "spec" / "model" / "typ" / "model_sweep.csv"
    lines = path.read_text().splitlines()
    lines[line - 1] = ",".join(change(lines[line - 1].split(",")))
    path.write_text("\n".join(lines) + "\n")
    result = plot(root, "--out", tmp_path / "doc")
    assert result.returncode != 0 and f"model_sweep.csv, line {line}" in result.stderr, result.stderr


def test_old_sweep_header_fails(good_run, tmp_path):
    root = tmp_path / "run"
    shutil.copytree(good_run, root)
    path = root / "spec" / "model" / "typ" / "model_sweep.csv"
    path.write_text("hi,dem,cycles,frequency_hz,sfdr_dbc,sndr_db\n0,0,37,2.258301e+06,61.00,47.50\n")
    result = plot(root, "--out", tmp_path / "doc")
    assert result.returncode != 0 and "header" in result.stderr


def test_transistor_marks_come_from_both_tone_benches(good_run):
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import plot_datasheet
    marks = plot_datasheet.transistor_marks([good_run], 1)
    assert [round(frequency, 2) for frequency, _, _ in marks] == [19.53, 82.03]
    assert marks[0][1:] == (pytest.approx(54.95), pytest.approx(79.0))
    assert marks[1][1:] == (pytest.approx(54.0), pytest.approx(70.0))


def test_missing_fu3_tone_is_said(tmp_path):
    root = synthetic_run(str(tmp_path / "run"), fu3=False)
    result = plot(root, "--out", tmp_path / "doc", "--only", "model_sweep")
    assert result.returncode == 0, result.stderr
    assert "tone_fu3 at typ, 2 mA, absent" in result.stdout


def test_garbled_tone_figure_fails(good_run, tmp_path):
    root = tmp_path / "run"
    shutil.copytree(good_run, root)
    (root / "spec" / "tone_fu3" / "typ_hi_1" / "post.log").write_text("sfdr_dbc = 54.0\nexcess_spur_dbc = x\n")
    result = plot(root, "--out", tmp_path / "doc", "--only", "model_sweep")
    assert result.returncode != 0 and "excess_spur_dbc" in result.stderr


def test_noise_figure_missing_fails(good_run, tmp_path):
    root = tmp_path / "run"
    shutil.copytree(good_run, root)
    (root / "spec" / "model" / "slow" / "command.log").write_text("nsd_lo_dbc_hz = -157\n")
    result = plot(root, "--out", tmp_path / "doc", "--only", "noise_density")
    assert result.returncode != 0 and "printed no nsd_hi_dbc_hz" in result.stderr


def test_noise_density_reads_every_corner(good_run, tmp_path, monkeypatch):
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import plot_datasheet
    drawn = []
    monkeypatch.setattr(plot_datasheet, "save", lambda figure, path: drawn.append(figure))
    plot_datasheet.plot_noise_density([good_run], "R9", "x")
    axis = drawn[0].axes[0]
    points = [tuple(line.get_xydata()[0]) for line in axis.get_lines() if line.get_marker() in ("o", "s")]
    expected = [(position + offset, level) for position, corner in enumerate(["typ", "slow", "fast"])
                for offset, level in zip((-0.1, 0.1), NOISE[corner])]
    assert np.allclose(sorted(points), sorted(expected))
    assert [label.get_text() for label in axis.get_xticklabels()] == ["typ", "slow", "fast"]


def test_binary_cells_from_the_transfer():
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import plot_datasheet
    errors = [-0.0262, 0.0173, 0.0179, 0.0054]
    transfer = np.arange(256, dtype=float)
    for code in range(256):
        transfer[code] = (code >> 4) * 16 + sum((1 << bit) * (1 + errors[bit]) for bit in range(4) if code >> bit & 1)
    # endpoint LSB of one
    transfer[255] = 255.0
    assert plot_datasheet.binary_errors(transfer) == pytest.approx(errors, abs=1e-12)
    assert plot_datasheet.binary_errors(2 * transfer + 5) == pytest.approx(errors, abs=1e-12)
