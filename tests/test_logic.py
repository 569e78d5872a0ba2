# ------------------------------------------------------------------------------
# test_logic.py  RTL against the model, and the d_cosim link
# ------------------------------------------------------------------------------

import os
import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from model import prdem


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M)}


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)


def dumped_words(bench, option, dump):
    result = subprocess.run(["vvp", "-n", f"build/rtl/{bench}.vvp", f"+{option}={dump}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return [int(line, 16) for line in dump.read_text().split()]


def test_rtl_tree_equals_the_model_on_every_node_input(built, tmp_path):
    words = dumped_words("tb_copsteer_prdem", "table", tmp_path / "prdem_table.hex")
    assert len(words) == 16 * 65536
    assert np.array_equal(np.array(words).reshape(16, 65536), prdem.shuffle_table())


def test_rtl_lfsr_equals_the_model(built, tmp_path):
    states = dumped_words("tb_copsteer_logic", "states", tmp_path / "lfsr_states.hex")
    assert len(states) == 4096
    assert states == list(prdem.lfsr_states(4096))


def test_cosim_drives_the_outputs(built, tmp_path):
    deck = open(os.path.join(ROOT, "tests", "cases", "cosim_smoke.sp")).read()
    compiled = os.path.join(ROOT, "build", "rtl", "copsteer_logic_cosim.vvp")
    deck = deck.replace('"build/rtl/copsteer_logic_cosim.vvp"', f'"{compiled}"')
    (tmp_path / "smoke.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "failed" not in log.lower(), log
    found = figures(log)
    assert found["ones_reset"] == 0
    assert found["ones_dem_off_a5"] == 10 and found["lsb_a5"] == 5
    assert found["ones_dem_off_3c"] == 3 and found["lsb_3c"] == 12
    assert found["ones_dem_on_f0"] == 15
    assert found["ones_dem_on_80_min"] == 8 and found["ones_dem_on_80_max"] == 8
    assert found["word_dem_on_80_changes"] >= 3
    assert 130 < found["clk_to_u_rise_ps"] < 200
