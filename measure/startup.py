# ------------------------------------------------------------------------------
# startup.py  overshoot and settling after power-up and RANGE changes
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure.waveform import MeasureError, read_table, report, run_dir

CODES = 255
BAND_LSB = 0.5
NOMINAL_A = {1: 4e-3, 0: 2e-3}
# Each window's settled level is judged against its range's nominal, and each
# change against the ratio of the two ranges, so a RANGE that does nothing
# or a start-up that lands at the wrong level fails.
LEVEL_SHARE = 0.03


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


def check_levels(finals, high_range):
    """Each window's final current against its range's nominal, and each
    change against the ratio of the two ranges. Returns the worst level
    error in percent."""
    if high_range not in NOMINAL_A:
        raise MeasureError(f"range {high_range} is neither 0 nor 1")
    ranges = [high_range, 1 - high_range, high_range]
    errors = []
    for window, (final, in_range) in enumerate(zip(finals, ranges)):
        nominal = NOMINAL_A[in_range]
        error = final / nominal - 1.0
        if abs(error) > LEVEL_SHARE:
            raise MeasureError(f"window {window} ends at {1e3 * final:.3f} mA, "
                               f"{100 * error:+.1f} % from the {1e3 * nominal:g} mA of its range")
        errors.append(abs(error))
    for window in (1, 2):
        expected = NOMINAL_A[ranges[window]] / NOMINAL_A[ranges[window - 1]]
        ratio = finals[window] / finals[window - 1]
        if abs(ratio / expected - 1.0) > LEVEL_SHARE:
            raise MeasureError(f"RANGE edge {window} scales full scale by {ratio:.3f}, "
                               f"not {expected:g}")
    return 100.0 * max(errors)


def figures(time, current, range_voltage, supply, high_range):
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
    first_ns, second = settle_time(time, current, edges[0], edges[1])
    second_ns, third = settle_time(time, current, edges[1], time[-1])
    level_error = check_levels([final, second, third], high_range)

    # a run in the 4 mA range changes down first
    down_ns, up_ns = (first_ns, second_ns) if high_range == 1 else (second_ns, first_ns)
    return {
        "startup_overshoot_pct": overshoot,
        "startup_settle_ns": 1e9 * startup_ns,
        "range_settle_ns": 1e9 * max(down_ns, up_ns),
        "range_settle_down_ns": 1e9 * down_ns,
        "range_settle_up_ns": 1e9 * up_ns,
        "fs_first_ma": 1e3 * final,
        "fs_second_ma": 1e3 * second,
        "fs_third_ma": 1e3 * third,
        "level_error_pct": level_error,
    }


def main():
    high_range = int(round(float(os.environ["SIGNOFF_HI"])))
    table = read_table(os.path.join(run_dir(), "startup.dat"), ["i(vddop)", "v(range)", "v(vdd)"])
    # delivered supply current is negative in ngspice
    report(figures(table["scale"], -table["i(vddop)"], table["v(range)"], table["v(vdd)"],
                   high_range))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"startup: {error}")
