# ------------------------------------------------------------------------------
# settling.py  settling time and bias kick after full-scale steps
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure import schedule
from measure.timing import crossings, falling_crossings
from measure.waveform import MeasureError, read_table, report, run_dir

BAND_LSB = 0.5
FINAL_FROM = 4.5
FINAL_TO = 5.9

# bias lines, ports of copsteer_array
VBN = "v(xdut.xcore.vbn)"
VBC = "v(xdut.xcore.vbc)"

# shared low level of the drivers

# switch gates, unary cells 0 to 14 and binary cells of 1, 2, 4 and 8 units
CELLS = 19
GATES_P = [f"v(xdut.xcore.gp{cell})" for cell in range(CELLS)]
GATES_N = [f"v(xdut.xcore.gn{cell})" for cell in range(CELLS)]

# A cell's gate crossing is looked for from a quarter period before its step
# to half a period after it, while CLK is low and the latches are open.
CROSS_FROM = 0.25
CROSS_TO = 0.5

# A falling gate is read 1 ns after the clock edge against its level late in
# the hold. The level before a step is the mean of the half period before it.
# A gate falls where it drops by more than a quarter of VDD, because its low
# level lies above VDD / 2 at the fast corner.
GATE_AT = 1e-9
GATE_DROP = 0.25
BEFORE = 0.5


def final_value(time, value, edge):
    window = (time >= edge + FINAL_FROM * schedule.PERIOD) & (time <= edge + FINAL_TO * schedule.PERIOD)
    if not np.any(window):
        raise MeasureError("record ends before the final value")
    return float(value[window].mean())


def settle_time(time, value, edge, final, band, end):
    """Time from edge to the last exit from final +/- band before end."""
    inside = (time >= edge) & (time <= end)
    if not np.any(inside):
        raise MeasureError("no samples after the edge")
    time, error = time[inside], np.abs(value[inside] - final)
    outside = error > band
    if outside[-1]:
        raise MeasureError("output has not settled at the end of the hold")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - edge)


def kick(time, value, edge, end):
    """Signed largest excursion over the hold from the mean of the period before edge."""
    before = (time >= edge - schedule.PERIOD) & (time < edge)
    after = (time >= edge) & (time <= end)
    if np.count_nonzero(before) < 2 or not np.any(after):
        raise MeasureError("no samples around a step for the kick")

    # time-weighted, because the simulator's step varies
    span, level = time[before], value[before]
    settled = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span)) / (span[-1] - span[0])
    excursion = value[after] - settled
    return float(excursion[np.argmax(np.abs(excursion))])


def gate_crossing(time, split, edge, direction):
    """Last crossing of split through zero in direction near edge, which must leave split on that side."""
    window = (time >= edge - CROSS_FROM * schedule.PERIOD) & (time <= edge + CROSS_TO * schedule.PERIOD)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples around a step for the gate crossings")
    times = crossings(time[window], split[window], 0.0, direction)
    if times.size == 0 or np.sign(split[window][-1]) != direction:
        return None
    return float(times[-1])


def cell_crossings(time, table, edge, direction, step):
    """GP - GN crossing time of every cell; a cell that does not cross fails the run."""
    times = []
    for cell, (gate_p, gate_n) in enumerate(zip(GATES_P, GATES_N)):
        crossing = gate_crossing(time, table[gate_p] - table[gate_n], edge, direction)
        if crossing is None:
            raise MeasureError(f"cell {cell} does not cross on the {step} step")
        times.append(crossing)
    return np.array(times)


def level_before(time, value, edge):
    window = (time >= edge - BEFORE * schedule.PERIOD) & (time < edge)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples before a step")
    span, level = time[window], value[window]
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span)) / (span[-1] - span[0]))


def level_after(time, value, edge, hold):
    """Mean over the last 1.4 periods of a hold of the given length."""
    window = (time >= edge + (hold - 1.5) * schedule.PERIOD) & (time <= edge + (hold - 0.1) * schedule.PERIOD)
    if not np.any(window):
        raise MeasureError("record ends before the final value")
    return float(value[window].mean())


def glitch_lobe(time, value, edge, old, new):
    """Area of the largest lobe of value outside the band between old and new, over the period after edge."""
    window = (time >= edge) & (time <= edge + schedule.PERIOD)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples after a step for the glitch")
    span, level = time[window], value[window]
    low, high = min(old, new), max(old, new)
    outside = level - np.clip(level, low, high)

    # Lobes are runs of one sign. Each run is integrated with the samples
    # that bound it, where the excursion is zero or changes sign.
    sign = np.sign(outside)
    largest = 0.0
    start = 0
    while start < sign.size:
        if sign[start] == 0:
            start += 1
            continue
        stop = start
        while stop + 1 < sign.size and sign[stop + 1] == sign[start]:
            stop += 1
        first, last = max(start - 1, 0), min(stop + 1, sign.size - 1)
        part = np.abs(outside[first:last + 1]) * (sign[first:last + 1] == sign[start])
        area = float(np.sum(0.5 * (part[1:] + part[:-1]) * np.diff(span[first:last + 1])))
        largest = max(largest, area)
        start = stop + 1
    return largest


def gate_settle(time, table, edge, hold, vdd):
    """Largest distance of a falling gate from its final level GATE_AT after edge; None if no gate falls."""
    worst = None
    for gate in GATES_P + GATES_N:
        value = table[gate]
        before = level_before(time, value, edge)
        final = level_after(time, value, edge, hold)
        if before - final > GATE_DROP * vdd:
            distance = abs(float(np.interp(edge + GATE_AT, time, value)) - final)
            worst = distance if worst is None else max(worst, distance)
    return worst


def clock_edges(table, vdd, scheduled_edges):
    clock = falling_crossings(table["time"], table["v(clk)"], vdd / 2)
    if clock.size == 0:
        raise MeasureError("no falling clock edge")
    edges = []
    for scheduled in scheduled_edges:
        nearest = clock[np.argmin(np.abs(clock - scheduled))]
        if abs(nearest - scheduled) > schedule.PERIOD / 4:
            raise MeasureError("no clock edge at a scheduled step")
        edges.append(float(nearest))
    return edges


def step_edges(table, vdd):
    """Falling CLK edges of the rising and the falling full-scale step."""
    return clock_edges(table, vdd, schedule.settle_steps())


def figures(table, vdd):
    time = table["time"]
    differential = table["v(outn)"] - table["v(outp)"]
    edges = step_edges(table, vdd)

    rise_final = final_value(time, differential, edges[0])
    fall_final = final_value(time, differential, edges[1])
    lsb = (rise_final - fall_final) / 255
    if lsb <= 0.0:
        raise MeasureError("full-scale step has the wrong sign")

    hold = schedule.SETTLE_HOLD * schedule.PERIOD
    rise = settle_time(time, differential, edges[0], rise_final, BAND_LSB * lsb, edges[0] + hold)
    fall = settle_time(time, differential, edges[1], fall_final, BAND_LSB * lsb, edges[1] + hold)

    vbn = [kick(time, table[VBN], edge, edge + hold) for edge in edges]
    vbc = [kick(time, table[VBC], edge, edge + hold) for edge in edges]

    # every cell turns on at the rising step, so GP - GN rises there
    rise_cross = cell_crossings(time, table, edges[0], +1, "rising")
    fall_cross = cell_crossings(time, table, edges[1], -1, "falling")
    rise_skew = rise_cross.max() - rise_cross.min()
    fall_skew = fall_cross.max() - fall_cross.min()

    # glitch lobes, on the full-scale steps and at the major carry
    carry = clock_edges(table, vdd, schedule.carry_steps())
    carry_low = level_before(time, differential, carry[0])
    carry_high = level_after(time, differential, carry[0], schedule.CARRY_HOLD)
    carry_back = level_after(time, differential, carry[1], schedule.CARRY_HOLD)
    if not carry_low < carry_high > carry_back:
        raise MeasureError("carry step has the wrong sign")
    glitch = {
        "fs_rise": glitch_lobe(time, differential, edges[0], level_before(time, differential, edges[0]), rise_final),
        "fs_fall": glitch_lobe(time, differential, edges[1], rise_final, fall_final),
        "carry_up": glitch_lobe(time, differential, carry[0], carry_low, carry_high),
        "carry_down": glitch_lobe(time, differential, carry[1], carry_high, carry_back),
    }

    # falling gates at all four steps
    steps = [(edges[0], schedule.SETTLE_HOLD), (edges[1], schedule.SETTLE_HOLD),
             (carry[0], schedule.CARRY_HOLD), (carry[1], schedule.CARRY_HOLD)]
    distances = [gate_settle(time, table, edge, hold, vdd) for edge, hold in steps]
    if distances[0] is None or distances[1] is None:
        raise MeasureError("no gate falls on a full-scale step")
    distances = [distance for distance in distances if distance is not None]

    return {
        "settle_ns": 1e9 * max(rise, fall),
        "settle_rise_ns": 1e9 * rise,
        "settle_fall_ns": 1e9 * fall,
        "lsb_mv": 1e3 * lsb,
        "kick_vbn_uv": 1e6 * max(abs(value) for value in vbn),
        "kick_vbn_rise_uv": 1e6 * vbn[0],
        "kick_vbn_fall_uv": 1e6 * vbn[1],
        "kick_vbc_mv": 1e3 * max(abs(value) for value in vbc),
        "kick_vbc_rise_mv": 1e3 * vbc[0],
        "kick_vbc_fall_mv": 1e3 * vbc[1],
        "cell_skew_ps": 1e12 * max(rise_skew, fall_skew),
        "cell_skew_rise_ps": 1e12 * rise_skew,
        "cell_skew_fall_ps": 1e12 * fall_skew,
        "cell_earliest_rise": float(np.argmin(rise_cross)),
        "cell_latest_rise": float(np.argmax(rise_cross)),
        "cell_earliest_fall": float(np.argmin(fall_cross)),
        "cell_latest_fall": float(np.argmax(fall_cross)),
        "gate_delay_rise_ps": 1e12 * (rise_cross.mean() - edges[0]),
        "gate_delay_fall_ps": 1e12 * (fall_cross.mean() - edges[1]),
        "gate_settle_mv": 1e3 * max(distances),
        "glitch_fs_pvs": 1e12 * max(glitch["fs_rise"], glitch["fs_fall"]),
        "glitch_fs_rise_pvs": 1e12 * glitch["fs_rise"],
        "glitch_fs_fall_pvs": 1e12 * glitch["fs_fall"],
        "glitch_carry_pvs": 1e12 * max(glitch["carry_up"], glitch["carry_down"]),
        "glitch_carry_up_pvs": 1e12 * glitch["carry_up"],
        "glitch_carry_down_pvs": 1e12 * glitch["carry_down"],
    }


def main():
    folder = run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(outp)", "v(outn)", "v(clk)", VBN, VBC] + GATES_P + GATES_N
    table = read_table(os.path.join(folder, "settle.dat"), names)
    report(figures(table, vdd))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"settle: {error}")
