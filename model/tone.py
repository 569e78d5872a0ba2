# ------------------------------------------------------------------------------
# tone.py  transistor tones of the model bench
# ------------------------------------------------------------------------------

import os
import re

from measure import schedule
from measure.spectrum import interval_means
from measure.tone import LATCHES, figures
from measure.waveform import MeasureError, read_table
from model.blocks import ROOT, check_log, run_all

DECKS = {schedule.TONE_CYCLES: "tone.sp", schedule.FU3_CYCLES: "tone_fu3.sp"}


def inline(path, link):
    """A project deck's lines with its project includes written out and $ROOT's
    files reached through link, since ngspice lowers the case of a sim_args path."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
            if match and os.path.isfile(os.path.join(ROOT, match[1])):
                lines += inline(os.path.join(ROOT, match[1]), link)
                continue
            lines.append(re.sub(r"\$ROOT/build/rtl/copsteer_logic_cosim\.vvp", link, line.rstrip("\n")))
    return lines


def tone_deck(folder, header, netlist, hi, deck):
    """benches/deck's circuit at hi with DEM off, in a folder of its own with the logic's link."""
    vvp = os.path.join(ROOT, "build", "rtl", "copsteer_logic_cosim.vvp")
    if not os.path.isfile(vvp):
        raise MeasureError(f"{vvp}: no such file (make rtl)")
    os.makedirs(folder, exist_ok=True)
    link = os.path.join(folder, "cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)

    source = os.path.join(ROOT, "benches", deck)
    with open(source) as handle:
        title = handle.readline().rstrip("\n")
    body = [line for line in inline(source, "./cosim.vvp")[1:] if line.strip().lower() != ".end"]
    path = os.path.join(folder, f"{deck[:-3]}_hi{hi}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body,
                                f".param hi={hi} dem=0", ".end"]) + "\n")
    data = os.path.join(folder, "tone.dat")
    if os.path.exists(data):
        os.remove(data)
    return path


def transistor_tones(folder, header, netlist, hi):
    """The 5-in-64 and 21-in-64 tones of range hi, DEM off, two ngspice runs at a time.

    Returns {cycles: (figures, record)}, the record holding the mean of
    v(OUTN) - v(OUTP) over each interval of the tone bench's grid.
    """
    jobs = []
    for cycles, deck in DECKS.items():
        place = os.path.join(folder, f"tone_{cycles}_hi{hi}")
        jobs.append((tone_deck(place, header, netlist, hi, deck), place))
    logs = run_all(jobs)

    names = ["v(outp)", "v(outn)", "clkd", "i(vdd)", "i(vddop)", "i(vddon)", "idrv"]
    names += [f"dl{index}" for index in range(LATCHES)]
    vdd = float(os.environ["SIGNOFF_VDD"])
    start, _ = schedule.tone_window()
    tones = {}
    for (path, place), text, cycles in zip(jobs, logs, DECKS):
        check_log(text, os.path.basename(path))
        table = read_table(os.path.join(place, "tone.dat"), names)
        record = interval_means(table["time"], table["v(outn)"] - table["v(outp)"], start, schedule.PERIOD,
                                schedule.TONE_SAMPLES, schedule.GRID_POINTS)
        tones[cycles] = (figures(table, vdd, cycles), record)
    return tones
