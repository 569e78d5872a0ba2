# ------------------------------------------------------------------------------
# test_loop.py  loop gain and phase margin on known loops
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import run_module
from measure.loop import combined, crossings, figures, loop_gain
from measure.waveform import MeasureError

FREQUENCY = np.logspace(3, 10, 141)


def two_pole(frequency, dc_gain, first_hz, second_hz):
    jf = 1j * frequency
    return dc_gain / ((1 + jf / first_hz) * (1 + jf / second_hz))


def injections(target, frequency, gate_farad=16e-12, drain_ohm=20e3):
    """Probe readings of a loop whose true gain is target.

    The drain side is a controlled source A v(gate) behind drain_ohm and the
    gate side a capacitor, so the true loop gain is -A Zg / (Zg + Zd).
    """
    gate = 1 / (2j * math.pi * frequency * gate_farad)
    ratio = drain_ohm / gate
    forward = -target * (1 + ratio)

    # voltage injection: v(gate) - v(drain) = 1
    gate_voltage = 1 / (1 - forward + ratio)
    drain_voltage = gate_voltage - 1

    # 1 A into the gate side, probe shorted
    shorted = drain_ohm / (1 - forward + ratio)
    probe_current = 1 - shorted / gate
    return gate_voltage, drain_voltage, probe_current


def analytic_margin(dc_gain, first_hz, second_hz):
    grid = np.logspace(3, 10, 2_000_001)
    gain = two_pole(grid, dc_gain, first_hz, second_hz)
    index = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[index])), grid[index]


def test_double_injection_returns_the_true_loop_gain():
    target = two_pole(FREQUENCY, 300, 14e3, 60e6)
    computed = loop_gain(*injections(target, FREQUENCY))
    assert np.allclose(computed, target, rtol=1e-9)

    # the series injection alone reads the gain wrong where the drain side is not stiff
    gate_voltage, drain_voltage, _ = injections(target, FREQUENCY)
    series_only = -drain_voltage / gate_voltage
    assert np.max(np.abs(series_only / target - 1)) > 0.5


def test_known_two_pole_margin():
    target = two_pole(FREQUENCY, 300, 14e3, 8e6)
    result = figures(FREQUENCY, loop_gain(*injections(target, FREQUENCY)))
    margin, unity = analytic_margin(300, 14e3, 8e6)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert result["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert result["loop_gain_db"] == pytest.approx(20 * math.log10(abs(target[0])), abs=1e-6)
    assert result["crossings"] == 1
    assert 55 < result["phase_margin_deg"] < 70


def test_doubled_gain_moves_the_margin():
    single = figures(FREQUENCY, two_pole(FREQUENCY, 300, 14e3, 8e6))
    double = figures(FREQUENCY, two_pole(FREQUENCY, 600, 14e3, 8e6))
    assert double["unity_gain_mhz"] > 1.3 * single["unity_gain_mhz"]
    assert double["phase_margin_deg"] < single["phase_margin_deg"] - 5


def shaped(magnitude_db, phase_deg):
    """A gain of given dB and phase, each piecewise linear in log f."""
    decade = np.log10(FREQUENCY)
    magnitude = np.interp(decade, *zip(*magnitude_db))
    phase = np.interp(decade, *zip(*phase_deg))
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


def test_worst_of_two_crossings_in_either_order():
    # falls through 0 dB at 10^5.4 Hz, rises at 10^6.5 Hz, falls again at 10^7.6 Hz
    magnitude = [(3, 40), (6, -10), (7, 10), (10, -40)]
    first_worse = shaped(magnitude, [(3, 0), (5.4, -150), (7.6, -100), (10, -100)])
    second_worse = shaped(magnitude, [(3, 0), (5.4, -100), (7.6, -150), (10, -150)])

    result = figures(FREQUENCY, first_worse)
    assert result["crossings"] == 2
    assert result["phase_margin_deg"] == pytest.approx(30, abs=0.5)
    assert result["unity_gain_mhz"] == pytest.approx(10 ** 5.4 / 1e6, rel=0.01)

    result = figures(FREQUENCY, second_worse)
    assert result["crossings"] == 2
    assert result["phase_margin_deg"] == pytest.approx(30, abs=0.5)
    assert result["unity_gain_mhz"] == pytest.approx(10 ** 7.6 / 1e6, rel=0.01)


def test_loop_that_never_reaches_or_leaves_unity_fails():
    with pytest.raises(MeasureError, match="never falls"):
        figures(FREQUENCY, two_pole(FREQUENCY, 1e6, 1e6, 1e12))
    with pytest.raises(MeasureError, match="starts above"):
        figures(FREQUENCY, two_pole(FREQUENCY, 0.5, 14e3, 8e6))


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        figures(FREQUENCY, -two_pole(FREQUENCY, 300, 14e3, 8e6))


def write_complex(path, frequency, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + [name for name in columns for _ in range(2)]) + "\n")
        for index, value in enumerate(frequency):
            fields = [value]
            for vector in columns.values():
                fields += [vector[index].real, vector[index].imag]
            handle.write(" ".join(f"{field:.12e}" for field in fields) + "\n")


def bench_tables(folder, target, reference=None):
    """Both breaks' tables, the reference break reading reference (target if None)."""
    gate_voltage, drain_voltage, probe_current = injections(target, FREQUENCY)
    write_complex(folder / "loop_voltage.dat", FREQUENCY, {"v(vbn)": gate_voltage, "v(vbnd)": drain_voltage})
    write_complex(folder / "loop_current.dat", FREQUENCY, {"i(vbreak)": probe_current})
    gate_voltage, drain_voltage, probe_current = injections(
        target if reference is None else reference, FREQUENCY)
    write_complex(folder / "loop_ref_voltage.dat", FREQUENCY, {"v(vbnr)": gate_voltage, "v(vbn)": drain_voltage})
    write_complex(folder / "loop_ref_current.dat", FREQUENCY, {"i(vbreakr)": probe_current})


def test_bench_figures(tmp_path):
    target = two_pole(FREQUENCY, 300, 14e3, 60e6)
    bench_tables(tmp_path, target)
    status, result, stderr = run_module("measure.loop", tmp_path)
    assert status == 0, stderr
    margin, unity = analytic_margin(300, 14e3, 60e6)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert result["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert result["phase_margin_vbn_deg"] == pytest.approx(margin, abs=0.3)
    assert result["phase_margin_ref_deg"] == pytest.approx(margin, abs=0.3)


def test_both_breaks_and_the_smaller_margin_in_either_order(tmp_path):
    # Md's own loop, 300 with poles at 14 kHz and 8 MHz, against the
    # regulation loop, 7 with poles at 150 kHz and 60 MHz
    diode = two_pole(FREQUENCY, 300, 14e3, 8e6)
    regulation = two_pole(FREQUENCY, 7, 150e3, 60e6)
    diode_margin, diode_unity = analytic_margin(300, 14e3, 8e6)
    regulation_margin, regulation_unity = analytic_margin(7, 150e3, 60e6)
    assert diode_margin < regulation_margin - 20

    bench_tables(tmp_path, diode, regulation)
    result = combined(tmp_path)
    assert result["phase_margin_vbn_deg"] == pytest.approx(diode_margin, abs=0.3)
    assert result["unity_gain_vbn_mhz"] == pytest.approx(diode_unity / 1e6, rel=0.01)
    assert result["loop_gain_vbn_db"] == pytest.approx(20 * math.log10(abs(diode[0])), abs=1e-6)
    assert result["phase_margin_ref_deg"] == pytest.approx(regulation_margin, abs=0.3)
    assert result["unity_gain_ref_mhz"] == pytest.approx(regulation_unity / 1e6, rel=0.01)
    assert result["loop_gain_ref_db"] == pytest.approx(20 * math.log10(abs(regulation[0])), abs=1e-6)
    assert result["phase_margin_deg"] == pytest.approx(diode_margin, abs=0.3)
    assert result["unity_gain_mhz"] == pytest.approx(diode_unity / 1e6, rel=0.01)

    bench_tables(tmp_path, regulation, diode)
    result = combined(tmp_path)
    assert result["phase_margin_vbn_deg"] == pytest.approx(regulation_margin, abs=0.3)
    assert result["phase_margin_ref_deg"] == pytest.approx(diode_margin, abs=0.3)
    assert result["phase_margin_deg"] == pytest.approx(diode_margin, abs=0.3)
    assert result["unity_gain_mhz"] == pytest.approx(diode_unity / 1e6, rel=0.01)


def test_missing_or_garbled_tables_fail(tmp_path):
    status, result, _ = run_module("measure.loop", tmp_path)
    assert status != 0 and not result

    target = two_pole(FREQUENCY, 300, 14e3, 60e6)
    bench_tables(tmp_path, target)
    (tmp_path / "loop_current.dat").unlink()
    status, result, _ = run_module("measure.loop", tmp_path)
    assert status != 0 and not result

    bench_tables(tmp_path, target)
    text = (tmp_path / "loop_voltage.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "loop_voltage.dat").write_text("\n".join(text) + "\n")
    status, result, _ = run_module("measure.loop", tmp_path)
    assert status != 0 and not result

    bench_tables(tmp_path, target)
    write_complex(tmp_path / "loop_current.dat", FREQUENCY[:-1], {"i(vbreak)": np.ones(140)})
    status, result, _ = run_module("measure.loop", tmp_path)
    assert status != 0 and not result


@pytest.mark.parametrize("name", ["loop_ref_voltage.dat", "loop_ref_current.dat"])
def test_missing_reference_break_fails(tmp_path, name):
    bench_tables(tmp_path, two_pole(FREQUENCY, 300, 14e3, 60e6))
    (tmp_path / name).unlink()
    status, result, stderr = run_module("measure.loop", tmp_path)
    assert status != 0 and not result
    assert name in stderr


def test_reference_break_without_its_vectors_fails(tmp_path):
    target = two_pole(FREQUENCY, 300, 14e3, 60e6)
    bench_tables(tmp_path, target)
    gate_voltage, drain_voltage, _ = injections(target, FREQUENCY)
    write_complex(tmp_path / "loop_ref_voltage.dat", FREQUENCY, {"v(vbn)": gate_voltage, "v(vbnd)": drain_voltage})
    status, result, stderr = run_module("measure.loop", tmp_path)
    assert status != 0 and not result
    assert "v(vbnr)" in stderr


def test_reference_break_with_positive_feedback_fails(tmp_path):
    target = two_pole(FREQUENCY, 300, 14e3, 60e6)
    bench_tables(tmp_path, target, -target)
    status, result, stderr = run_module("measure.loop", tmp_path)
    assert status != 0 and not result
    assert "break ref" in stderr
