# ------------------------------------------------------------------------------
# tone.py  transistor tone of the model bench
# ------------------------------------------------------------------------------

import os
import re

from measure import schedule
from measure.spectrum import uniform
from measure.tone import LATCHES, figures
from measure.waveform import MeasureError, read_table
from model.blocks import ROOT, check_log, simulate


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


def transistor_tone(folder, header, netlist, hi):
    """Run benches/tone.sp's circuit at hi with DEM off; figures and the differential record."""
    vvp = os.path.join(ROOT, "build", "rtl", "copsteer_logic_cosim.vvp")
    if not os.path.isfile(vvp):
        raise MeasureError(f"{vvp}: no such file (make rtl)")
    link = os.path.join(folder, "cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)

    with open(os.path.join(ROOT, "benches", "tone.sp")) as handle:
        title = handle.readline().rstrip("\n")
    body = inline(os.path.join(ROOT, "benches", "tone.sp"), "./cosim.vvp")[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    path = os.path.join(folder, f"tone_hi{hi}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body,
                                f".param hi={hi} dem=0", ".end"]) + "\n")

    data = os.path.join(folder, "tone.dat")
    if os.path.exists(data):
        os.remove(data)
    text = simulate(path, folder)
    check_log(text, os.path.basename(path))

    names = ["v(outp)", "v(outn)", "clkd", "i(vdd)", "i(vddop)", "i(vddon)"]
    names += [f"dl{index}" for index in range(LATCHES)]
    table = read_table(data, names)
    vdd = float(os.environ["SIGNOFF_VDD"])
    start, _ = schedule.tone_window()
    record = uniform(table["time"], table["v(outn)"] - table["v(outp)"], start, schedule.PERIOD,
                     schedule.TONE_SAMPLES, schedule.GRID_POINTS)
    return figures(table, vdd), record
