# ------------------------------------------------------------------------------
# startup.py  overshoot and settling after power-up and RANGE changes
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure.waveform import MeasureError, read_table, report, run_dir

CODES = 255
BAND_LSB = 0.5


def range_edges(time, range_voltage, supply):
    """Times where RANGE crosses half the full supply, interpolated. RANGE
    rises with the supply in the 4 mA range, so crossings before the supply
    is within 10% of its final value are left out."""
    full = np.max(supply)
    level = range_voltage - 0.5 * full
    edges = []
    crossings = np.nonzero(np.sign(level[:-1]) * np.sign(level[1:]) < 0)[0]
    for index in crossings[supply[crossings] >= 0.9 * full]:
        share = level[index] / (level[index] - level[index + 1])
        edges.append(time[index] + share * (time[index + 1] - time[index]))
    return edges


def settle_time(time, current, start, end):
    """Time from start until the current last leaves 0.5 LSB of the value it
    holds at end, with the LSB taken from that value."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points from {start:g} s to {end:g} s")
    window_time, window = time[inside], current[inside]
    final = window[-1]
    if final <= 0:
        raise MeasureError(f"no full-scale current at {end:g} s")
    outside = np.nonzero(np.abs(window - final) > BAND_LSB * final / CODES)[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last == len(window) - 1:
        return window_time[-1] - start, final
    return window_time[last + 1] - start, final


def figures(time, current, range_voltage, supply):
    """Power-up from time zero to the first RANGE edge, then one window for
    each of the two RANGE changes; the worse change is reported."""
    if np.max(supply) <= 0:
        raise MeasureError("the supply never rises")
    edges = range_edges(time, range_voltage, supply)
    if len(edges) != 2:
        raise MeasureError(f"{len(edges)} RANGE edges, not 2")
    startup_ns, final = settle_time(time, current, time[0], edges[0])
    first = time <= edges[0]
    overshoot = 100.0 * (np.max(current[first]) / final - 1.0)
    changes = [settle_time(time, current, edges[0], edges[1])[0],
               settle_time(time, current, edges[1], time[-1])[0]]
    return {
        "startup_overshoot_pct": overshoot,
        "startup_settle_ns": 1e9 * startup_ns,
        "range_settle_ns": 1e9 * max(changes),
        "range_settle_down_ns": 1e9 * changes[0],
        "range_settle_up_ns": 1e9 * changes[1],
        "fs_first_ma": 1e3 * final,
    }


def main():
    table = read_table(os.path.join(run_dir(), "startup.dat"), ["i(vddop)", "v(range)", "v(vdd)"])
    # delivered supply current is negative in ngspice
    report(figures(table["scale"], -table["i(vddop)"], table["v(range)"], table["v(vdd)"]))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"startup: {error}")
