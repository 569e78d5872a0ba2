# ------------------------------------------------------------------------------
# clock_duty.py  CLKD high time from a tone bench run
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure import schedule
from measure.timing import falling_crossings, rising_crossings
from measure.waveform import MeasureError, read_table


def high_times(time, clock, level):
    """Each high phase of the clock, from a rising crossing to the next falling one."""
    rising = rising_crossings(time, clock, level)
    falling = falling_crossings(time, clock, level)
    highs = []
    for edge in rising:
        later = falling[falling > edge]
        if later.size:
            highs.append(later[0] - edge)
    if not highs:
        raise MeasureError("no whole high phase of the clock")
    return np.array(highs)


def shortfall(table, vdd):
    """Shortest high phase over the tone window and how far it falls short of half a period."""
    start, stop = schedule.tone_window()
    window = (table["time"] >= start - schedule.PERIOD) & (table["time"] <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError("record does not cover the tone window")
    highs = high_times(table["time"][window], table["clkd"][window], vdd / 2)
    if highs.size < schedule.TONE_SAMPLES:
        raise MeasureError(f"{highs.size} high phases in the window, expected {schedule.TONE_SAMPLES}")
    least = float(highs.min())
    return {"clkd_high_min_ps": 1e12 * least, "clkd_shortfall_ps": 1e12 * (schedule.PERIOD / 2 - least)}


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m flow.clock_duty TONE_RUN_FOLDER VDD", file=sys.stderr)
        return 2
    try:
        table = read_table(os.path.join(argv[1], "tone.dat"), ["clkd"])
        found = shortfall(table, float(argv[2]))
    except (MeasureError, ValueError) as error:
        print(f"clock duty: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
