# ------------------------------------------------------------------------------
# test_flow.py  reader of the flow's routing and timing reports
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from flow import clock_duty, figures
from flow.figures import ReportError
from measure import schedule
from measure.waveform import MeasureError

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def test_route_takes_the_last_count():
    assert figures.route_violations(case("route_clean.log"), "") == 0


def test_route_counts_listed_violations():
    log = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert figures.route_violations(log, case("route_three.rpt")) == 3


def test_route_refuses_a_report_that_disagrees():
    with pytest.raises(ReportError):
        figures.route_violations(case("route_clean.log"), case("route_three.rpt"))


def test_route_refuses_a_cut_log():
    text = case("route_clean.log")
    with pytest.raises(ReportError):
        figures.route_violations(text[:text.index("[INFO DRT-0198]")], "")


def test_route_refuses_a_log_without_counts():
    text = case("route_clean.log").replace("Number of violations", "Number of errors")
    with pytest.raises(ReportError):
        figures.route_violations(text, "")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_slacks_of_the_known_report():
    slacks = figures.corner_slacks(case("sta_slow.log"), "slow")
    assert slacks == {"setup": 0.3338, "hold": 0.1259}


@pytest.mark.parametrize("first, second", [("0.7862", "0.3338"), ("0.3338", "0.7862")])
def test_setup_pick_in_both_orders(first, second):
    text = case("sta_slow.log")
    text = text.replace("0.7862   slack", "FIRST   slack").replace("0.3338   slack", "SECOND   slack")
    text = text.replace("FIRST", first).replace("SECOND", second)
    assert figures.corner_slacks(text, "slow")["setup"] == 0.3338


def test_negative_slack_is_kept():
    text = case("sta_slow.log").replace("0.1259", "-0.0200")
    text = text.replace("-0.0200   slack (MET)", "-0.0200   slack (VIOLATED)")
    assert figures.corner_slacks(text, "slow")["hold"] == -0.02


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.3338", "worst slack max 0.33x8"),
    ("worst slack max 0.3338", "worst slack max 0.8338"),
    ("== hold\n", ""),
    ("corner slow", "corner fast"),
    ("0.3338   slack (MET)", "0.3338   slack"),
])
def test_slacks_refuse_garbled_reports(old, new):
    text = case("sta_slow.log")
    assert old in text
    with pytest.raises(ReportError):
        figures.corner_slacks(text.replace(old, new, 1), "slow")


def test_report_without_the_outputs_setup_path_fails():
    with pytest.raises(ReportError, match="outputs group"):
        figures.corner_slacks(case("sta_slow_no_outputs.log"), "slow")


def output_paths(text):
    """The report with the outputs' setup and hold paths marked."""
    setup, hold = text.index("Path Group: outputs"), text.rindex("Path Group: outputs")
    assert setup < text.index("== hold") < hold
    return text, setup, hold


def test_outputs_setup_path_on_the_rising_edge_fails():
    text, setup, hold = output_paths(case("sta_slow.log"))
    edited = text[:setup] + text[setup:hold].replace("clock clkd (fall edge)", "clock clkd (rise edge)") + text[hold:]
    assert edited != text
    with pytest.raises(ReportError, match="setup path of the outputs is captured on the rise edge"):
        figures.corner_slacks(edited, "slow")


def test_outputs_hold_path_on_the_falling_edge_fails():
    text, setup, hold = output_paths(case("sta_slow.log"))
    tail = text[hold:]
    second = tail.index("clock clkd (rise edge)", tail.index("clock clkd (rise edge)") + 1)
    edited = text[:hold] + tail[:second] + "clock clkd (fall edge)" + tail[second + len("clock clkd (rise edge)"):]
    with pytest.raises(ReportError, match="hold path of the outputs is captured on the fall edge"):
        figures.corner_slacks(edited, "slow")


def test_outputs_setup_path_without_uncertainty_fails():
    text = case("sta_slow.log")
    line = "                      -0.1200    1.8800   inter-clock uncertainty\n"
    assert text.count(line) == 1
    with pytest.raises(ReportError, match="no clock uncertainty"):
        figures.corner_slacks(text.replace(line, ""), "slow")


def test_slack_report_without_paths_fails():
    text = "corner slow\n== setup\nworst slack max 0.5\nNo paths found.\n== hold\nworst slack min 0.1\n"
    with pytest.raises(ReportError):
        figures.corner_slacks(text, "slow")


# ------------------------------------------------------------------------------
# Area and power
# ------------------------------------------------------------------------------

def test_area_cells_and_power():
    found = figures.area_and_power(case("sta_typ.log"))
    assert found["logic_area_um2"] == 4453
    assert found["logic_cells"] == 2090 - 1797
    assert found["logic_power_mw"] == pytest.approx(1.1952, abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("Design area 4453", "Design area"),
    ("  Fill cell", "  Filler"),
    ("Total                1.0045e-03", "Sum                  1.0045e-03"),
    ("== power\n", ""),
])
def test_area_and_power_refuse_garbled_reports(old, new):
    text = case("sta_typ.log")
    assert old in text
    with pytest.raises(ReportError):
        figures.area_and_power(text.replace(old, new, 1))


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def run_folder(tmp_path):
    stage = tmp_path / "logs" / figures.STAGE
    stage.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "route_clean.log"), stage / "5_2_route.log")
    reports = tmp_path / "reports" / figures.STAGE
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    slow = case("sta_slow.log")
    (tmp_path / "sta_slow.log").write_text(slow)
    (tmp_path / "sta_fast.log").write_text(slow.replace("corner slow", "corner fast"))
    shutil.copy(os.path.join(CASES, "sta_typ.log"), tmp_path / "sta_typ.log")
    return tmp_path


def run(folder):
    return subprocess.run([sys.executable, "-m", "flow.figures", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_run_folder_prints_every_figure(tmp_path):
    result = run(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed == {
        "route_violations": "0",
        "setup_slack_slow_ns": "0.3338", "hold_slack_slow_ns": "0.1259",
        "setup_slack_fast_ns": "0.3338", "hold_slack_fast_ns": "0.1259",
        "logic_area_um2": "4453", "logic_cells": "293", "logic_power_mw": "1.1952",
    }


@pytest.mark.parametrize("missing", [
    "sta_fast.log", "sta_typ.log",
    os.path.join("reports", figures.STAGE, "5_route_drc.rpt"),
    os.path.join("logs", figures.STAGE, "5_2_route.log"),
])
def test_run_folder_with_a_missing_report_fails(tmp_path, missing):
    folder = run_folder(tmp_path)
    os.remove(folder / missing)
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Clock duty cycle
# ------------------------------------------------------------------------------

def clock_table(high, short_period=None, vdd=1.2, edge=50e-12):
    """CLKD over the tone window with the given high time, one period shortened at its high phase."""
    start, stop = schedule.tone_window()
    first = start - 2 * schedule.PERIOD
    count = int(round((stop - first) / schedule.PERIOD)) + 2
    time, level = [], []
    for index in range(count):
        rise = first + index * schedule.PERIOD
        width = short_period if short_period is not None and index == count // 2 else high
        for moment, value in ((rise, 0.0), (rise + edge, vdd), (rise + width, vdd), (rise + width + edge, 0.0)):
            time.append(moment)
            level.append(value)
    return {"time": np.array(time), "clkd": np.array(level)}


def test_high_time_of_a_known_clock():
    found = clock_duty.shortfall(clock_table(1.98e-9), 1.2)
    assert found["clkd_high_min_ps"] == pytest.approx(1980.0, abs=0.01)
    assert found["clkd_shortfall_ps"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("high, short", [(1.99e-9, 1.97e-9), (1.97e-9, 1.99e-9)])
def test_shortest_high_phase_is_taken_in_either_order(high, short):
    found = clock_duty.shortfall(clock_table(high, short), 1.2)
    assert found["clkd_shortfall_ps"] == pytest.approx(30.0, abs=0.01)


def test_an_inverted_clock_reads_its_low_phase():
    table = clock_table(1.98e-9)
    table["clkd"] = 1.2 - table["clkd"]
    assert clock_duty.shortfall(table, 1.2)["clkd_shortfall_ps"] == pytest.approx(-20.0, abs=0.01)


def test_a_clock_that_stops_fails():
    table = clock_table(1.98e-9)
    table["clkd"][len(table["clkd"]) // 2:] = 0.0
    with pytest.raises(MeasureError):
        clock_duty.shortfall(table, 1.2)


def test_duty_of_a_missing_or_garbled_run_fails(tmp_path):
    missing = subprocess.run([sys.executable, "-m", "flow.clock_duty", str(tmp_path), "1.2"], cwd=ROOT,
                             capture_output=True, text=True)
    assert missing.returncode == 1 and missing.stdout == ""
    (tmp_path / "tone.dat").write_text("time clkd\n0 0\n1e-9 x\n2e-9 1.2\n")
    garbled = subprocess.run([sys.executable, "-m", "flow.clock_duty", str(tmp_path), "1.2"], cwd=ROOT,
                             capture_output=True, text=True)
    assert garbled.returncode == 1 and garbled.stdout == ""
