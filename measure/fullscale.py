# ------------------------------------------------------------------------------
# fullscale.py  full-scale current error and the current of each side
# ------------------------------------------------------------------------------

import os
import re
import sys

import numpy as np

from measure.waveform import MeasureError, read_table, report, run_dir

NOMINAL_A = {1: 4e-3, 0: 2e-3}
BIAS_CELL = "copsteer_bias"


def fs_error_pct(outp_code0, outp_code255, nominal):
    """Full scale is the OUTP supply current at code 255 less at code 0."""
    return 100.0 * abs((outp_code255 - outp_code0) / nominal - 1.0)


def recorded(table):
    """The sweep's two recorded points, code 0 and code 255 at full current,
    in that order; the ramp and the cells turning on between are not."""
    rows = np.flatnonzero(table["v(record)"] > 0.5)
    codes = np.rint(table["v(code)"][rows]).astype(int)
    if not np.array_equal(codes, [0, 255]):
        raise MeasureError(f"recorded points are codes {codes.tolist()}, not 0 and 255")
    return {name: column[rows] for name, column in table.items()}


def figures(table, high_range):
    points = recorded(table)
    # delivered supply currents are negative in ngspice
    outp = -points["i(vddop)"]
    outn = -points["i(vddon)"]
    nominal = NOMINAL_A[high_range]
    # the regulation loop's error: the reference source's drain against the
    # unit's, at full scale
    mid_error = points["v(xdut.xbias.mida)"] - points["v(xdut.xbias.midt)"]
    return {
        "fs_error_pct": fs_error_pct(outp[0], outp[1], nominal),
        "fs_ma": 1e3 * (outp[1] - outp[0]),
        "outp_code0_ma": 1e3 * outp[0],
        "outn_code0_ma": 1e3 * outn[0],
        "outp_code255_ma": 1e3 * outp[1],
        "outn_code255_ma": 1e3 * outn[1],
        "out_low_v": float(min(points["v(outp)"][1], points["v(outn)"][0])),
        "mid_error_mv": 1e3 * float(mid_error[1]),
    }


def margin_mv(point, prefix):
    """Least VDS - VDSsat, in mV, of the devices whose columns start with prefix."""
    devices = sorted(name[:-len("_vds")] for name in point
                     if name.startswith(prefix) and name.endswith("_vds"))
    if not devices:
        raise MeasureError(f"no device {prefix}* in the operating point")
    margins = []
    for device in devices:
        if device + "_vdss" not in point:
            raise MeasureError(f"{device} has vds but no vdss")
        margins.append(point[device + "_vds"] - point[device + "_vdss"])
    return 1e3 * min(margins)


def margins(point, high_range):
    """Unit and reference margins. Half B of the reference carries current only
    in the 2 mA range, so it counts only there."""
    point = {name: float(value[0]) for name, value in point.items() if name not in ("scale", "code")}
    halves = ["a", "b"] if high_range == 0 else ["a"]
    return {
        "src_margin_mv": margin_mv(point, "src_"),
        "cas_margin_mv": margin_mv(point, "cas_"),
        "ref_src_margin_mv": min(margin_mv(point, f"ref_src_{half}") for half in halves),
        "ref_cas_margin_mv": min(margin_mv(point, f"ref_cas_{half}") for half in halves),
    }


def size_um(value):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", value)
    if not match:
        raise MeasureError(f"size {value} is not a number in m, u or n")
    number = float(match.group(1))
    return number * {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]


def bias_area_um2(netlist):
    """Drawn area of the bias cell: W x L of every transistor, capacitor and
    resistor in its .subckt. Wire loads (cparasitic) are not devices."""
    body = re.search(rf"^\.subckt {BIAS_CELL} .*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise MeasureError(f"no .subckt {BIAS_CELL}")
    area = 0.0
    counted = 0
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if "cparasitic" in fields:
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise MeasureError(f"{fields[0]} has no w and l")
        area += size_um(sizes["w"]) * size_um(sizes["l"]) * float(sizes.get("m", "1"))
        counted += 1
    if not counted:
        raise MeasureError(f"{BIAS_CELL} holds no device")
    return area


def main():
    folder = run_dir()
    high_range = int(round(float(os.environ["SIGNOFF_HI"])))
    if high_range not in NOMINAL_A:
        raise MeasureError(f"range {high_range} is neither 0 nor 1")
    table = read_table(os.path.join(folder, "fullscale.dat"),
                       ["i(vddop)", "i(vddon)", "v(outp)", "v(outn)", "v(record)", "v(code)",
                        "v(xdut.xbias.mida)", "v(xdut.xbias.midt)"])
    point = read_table(os.path.join(folder, "fullscale_op.dat"), rows=1)
    cells = os.path.join(folder, "cells.spice")
    if not os.path.isfile(cells):
        raise MeasureError(f"{cells}: no such file")
    with open(cells) as handle:
        area = bias_area_um2(handle.read())
    report({**figures(table, high_range), **margins(point, high_range), "bias_area_um2": area})


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"fullscale: {error}")
