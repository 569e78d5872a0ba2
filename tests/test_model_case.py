# ------------------------------------------------------------------------------
# test_model_case.py  FIN check of one make model case
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT, run_module
from measure.waveform import MeasureError
from model import bench, case


def check(fin):
    return subprocess.run([sys.executable, "-m", "model.case", fin], cwd=ROOT,
                          capture_output=True, text=True)


def test_fin_moves_to_the_nearest_odd_prime():
    assert case.case_cycles("30e6") == 491
    assert case.case_frequency(491) == pytest.approx(29.968e6, abs=1e3)
    assert case.case_cycles("1") == 3
    assert case.case_cycles("124.9e6") == 2039


def test_case_record_is_the_model_bench_record():
    assert (case.RECORD, case.SAMPLE_RATE) == (bench.RECORD, bench.SAMPLE_RATE)


@pytest.mark.parametrize("fin", ["-5", "0", "125e6", "200e6", "abc", "", "nan", "inf", "30 MHz"])
def test_fin_outside_the_first_nyquist_zone_or_garbled_fails(fin):
    with pytest.raises(MeasureError):
        case.case_cycles(fin)


def test_target_prints_frequency_and_cycles():
    result = check("30e6")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "FIN=30e6 runs 29.9683 MHz, 491 cycles in 4096 samples at 250 MS/s"


@pytest.mark.parametrize("fin", ["-5", "200e6", "thirty"])
def test_target_stops_on_a_bad_fin(fin):
    result = check(fin)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"FIN={fin}" in result.stderr


def test_model_bench_stops_before_its_block_runs(tmp_path):
    # The header and netlist do not exist, so a block run would fail with
    # another message.
    status, figures, error = run_module(
        "model.bench", tmp_path, SIGNOFF_HEADER=tmp_path / "no_header.spice",
        SIGNOFF_NETLIST=tmp_path / "no_netlist.spice", SIGNOFF_VDD=1.2, SIGNOFF_TEMP=27,
        SIGNOFF_PROCESS="tt", SIGNOFF_HI=1, MODEL_CASE_FIN="200e6")
    assert status != 0
    assert figures == {}
    assert "FIN=200e6 lies outside" in error
    assert not any(tmp_path.iterdir())
