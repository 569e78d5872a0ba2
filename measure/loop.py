# ------------------------------------------------------------------------------
# loop.py  loop gain and phase margin from a double injection
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from measure.waveform import MeasureError, report, run_dir


def read_complex(path, names):
    """Frequency and complex vectors from an ngspice wrdata table of an .ac run.

    wrdata writes each complex vector as two columns under one name, the real
    part first.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in lines[0]]
    if header[0] != "frequency":
        raise MeasureError(f"{path}: first column is {header[0]}, not frequency")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(values)
    columns = np.array(rows).T

    frequency = columns[0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise from above zero")
    vectors = {}
    for name in names:
        where = [index for index, column in enumerate(header) if column == name.lower()]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise MeasureError(f"{path}: no real and imaginary columns of {name}")
        vectors[name] = columns[where[0]] + 1j * columns[where[1]]
    return frequency, vectors


def loop_gain(gate_voltage, drain_voltage, probe_current):
    """Loop gain from Middlebrook's double injection at one break.

    The break is a 0 V source from the drain side to the gate side. With the
    voltage injected in series, Tv = -v(drain) / v(gate). With 1 A injected
    into the gate side, probe_current is the current of the source from the
    gate side to the drain side, so the drain side returns -probe_current
    and the gate side's load takes 1 - probe_current, and
    Ti = probe_current / (1 - probe_current). A negative-feedback loop has
    T > 0 at low frequency.
    """
    tv = -drain_voltage / gate_voltage
    ti = probe_current / (1.0 - probe_current)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def crossings(frequency, gain):
    """Frequencies and phases where |T| falls through 1, interpolated in log f."""
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for index in np.nonzero((magnitude[:-1] >= 0.0) & (magnitude[1:] < 0.0))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
        found.append((10 ** (low + share * (high - low)),
                      phase[index] + share * (phase[index + 1] - phase[index])))
    return found


def figures(frequency, gain):
    if abs(gain[0]) <= 1.0:
        raise MeasureError(f"loop gain {abs(gain[0]):.3g} at {frequency[0]:.3g} Hz, "
                           "so the sweep starts above the unity-gain frequency")
    if abs(np.angle(gain[0], deg=True)) > 45.0:
        raise MeasureError(f"loop gain phase {np.angle(gain[0], deg=True):.1f} deg at "
                           f"{frequency[0]:.3g} Hz: the loop is not negative feedback there")
    found = crossings(frequency, gain)
    if not found:
        raise MeasureError(f"loop gain never falls through 1 up to {frequency[-1]:.3g} Hz")
    margins = [180.0 + phase for _, phase in found]
    worst = int(np.argmin(margins))
    return {
        "phase_margin_deg": margins[worst],
        "unity_gain_mhz": found[worst][0] / 1e6,
        "loop_gain_db": 20.0 * math.log10(abs(gain[0])),
        "crossings": float(len(found)),
    }


# break name, tables, gate side, drain side and probe
BREAKS = (
    ("vbn", "loop_voltage.dat", "loop_current.dat", "v(vbn)", "v(vbnd)", "i(vbreak)"),
    ("ref", "loop_ref_voltage.dat", "loop_ref_current.dat", "v(vbnr)", "v(vbn)", "i(vbreakr)"),
)


def break_figures(folder, name, voltage_file, current_file, gate, drain, probe):
    frequency, voltage = read_complex(os.path.join(folder, voltage_file), [gate, drain])
    current_frequency, current = read_complex(os.path.join(folder, current_file), [probe])
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency,
                                                                   rtol=1e-9):
        raise MeasureError(f"break {name}: the two injections were swept over different "
                           "frequencies")
    try:
        return figures(frequency, loop_gain(voltage[gate], voltage[drain], current[probe]))
    except MeasureError as error:
        raise MeasureError(f"break {name}: {error}") from None


def combined(folder):
    """Figures of both breaks under their own names, and the smaller margin."""
    result = {}
    worst = None
    for name, *files in BREAKS:
        found = break_figures(folder, name, *files)
        result[f"phase_margin_{name}_deg"] = found["phase_margin_deg"]
        result[f"unity_gain_{name}_mhz"] = found["unity_gain_mhz"]
        result[f"loop_gain_{name}_db"] = found["loop_gain_db"]
        result[f"crossings_{name}"] = found["crossings"]
        if worst is None or found["phase_margin_deg"] < worst["phase_margin_deg"]:
            worst = found
    result["phase_margin_deg"] = worst["phase_margin_deg"]
    result["unity_gain_mhz"] = worst["unity_gain_mhz"]
    return result


def main():
    report(combined(run_dir()))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, ZeroDivisionError) as error:
        sys.exit(f"loop: {error}")
