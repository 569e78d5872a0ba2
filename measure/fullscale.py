# ------------------------------------------------------------------------------
# fullscale.py  full-scale current error and the current of each side
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure.waveform import MeasureError, read_table, report, run_dir

NOMINAL_A = {1: 4e-3, 0: 2e-3}


def fs_error_pct(outp_code0, outp_code255, nominal):
    """Full scale is the OUTP supply current at code 255 less at code 0."""
    return 100.0 * abs((outp_code255 - outp_code0) / nominal - 1.0)


def figures(table, high_range):
    codes = np.rint(table["scale"]).astype(int)
    if not np.array_equal(codes, [0, 255]):
        raise MeasureError("sweep is not codes 0 and 255")

    # delivered supply currents are negative in ngspice
    outp = -table["i(vddop)"]
    outn = -table["i(vddon)"]
    nominal = NOMINAL_A[high_range]
    return {
        "fs_error_pct": fs_error_pct(outp[0], outp[1], nominal),
        "fs_ma": 1e3 * (outp[1] - outp[0]),
        "outp_code0_ma": 1e3 * outp[0],
        "outn_code0_ma": 1e3 * outn[0],
        "outp_code255_ma": 1e3 * outp[1],
        "outn_code255_ma": 1e3 * outn[1],
        "out_low_v": float(min(table["v(outp)"][1], table["v(outn)"][0])),
    }


def main():
    folder = run_dir()
    high_range = int(round(float(os.environ["SIGNOFF_HI"])))
    if high_range not in NOMINAL_A:
        raise MeasureError(f"range {high_range} is neither 0 nor 1")
    table = read_table(os.path.join(folder, "fullscale.dat"),
                       ["i(vddop)", "i(vddon)", "v(outp)", "v(outn)"])
    report(figures(table, high_range))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"fullscale: {error}")
