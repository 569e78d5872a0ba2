# ------------------------------------------------------------------------------
# test_generated.py  committed generated files match their generators
# ------------------------------------------------------------------------------

import filecmp
import subprocess
import sys

from conftest import ROOT


def test_stimulus_is_current(tmp_path):
    subprocess.run([sys.executable, "scripts/gen_stimulus.py", str(tmp_path)], cwd=ROOT, check=True)
    for name in ("tone.inc", "settle.inc"):
        assert filecmp.cmp(tmp_path / name, f"{ROOT}/benches/stimulus/{name}", shallow=False), name


def test_array_schematic_is_current(tmp_path):
    output = tmp_path / "copsteer_array.sch"
    subprocess.run([sys.executable, "scripts/gen_array.py", "--output", str(output)], cwd=ROOT, check=True)
    assert filecmp.cmp(output, f"{ROOT}/xschem/copsteer_array.sch", shallow=False)


def test_tone_stimulus_carries_the_tone_codes():
    # the data bits at each sample, read back from the PWL points, give the codes
    sys.path.insert(0, ROOT)
    from measure import schedule
    text = open(f"{ROOT}/benches/stimulus/tone.inc").read()
    codes = schedule.tone_sequence()
    levels = {}
    for bit in range(8):
        block = text.split(f"vd{bit} d{bit}_source 0 pwl(")[1].split(")")[0]
        words = " ".join(line.lstrip("+ ") for line in block.splitlines()).split()
        points = [(float(words[i]), words[i + 1] != "0") for i in range(0, len(words), 2)]
        levels[bit] = points
    for index, code in enumerate(codes):
        probe = schedule.data_edge(index) + schedule.PERIOD / 2
        value = 0
        for bit, points in levels.items():
            state = [high for time, high in points if time <= probe][-1]
            value |= int(state) << bit
        assert value == code, index
