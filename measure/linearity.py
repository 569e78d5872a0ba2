# ------------------------------------------------------------------------------
# linearity.py  endpoint INL and DNL of a static transfer
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure.waveform import MeasureError, read_table, report, run_dir

CODES = 256


def inl_dnl(transfer):
    """Endpoint INL and DNL in LSB, one value per code."""
    transfer = np.asarray(transfer, dtype=float)
    if transfer.size != CODES:
        raise MeasureError(f"{transfer.size} codes in the sweep, not {CODES}")
    lsb = (transfer[-1] - transfer[0]) / (CODES - 1)
    if lsb <= 0.0:
        raise MeasureError("transfer falls with the code")
    line = transfer[0] + lsb * np.arange(CODES)
    inl = (transfer - line) / lsb
    dnl = np.diff(transfer) / lsb - 1.0
    return inl, dnl


def code_points(table):
    """Rows of the sweep that sit on whole codes; the sweep also stops halfway."""
    # the scale column of a .dc sweep is the swept code
    scale = table["scale"]
    whole = np.abs(scale - np.rint(scale)) < 1e-6
    codes = np.rint(scale[whole]).astype(int)
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError("sweep does not hold codes 0 to 255 in order")
    return whole


def figures(table):
    whole = code_points(table)
    # supplies deliver negative currents in ngspice, so OUTP less OUTN is this
    transfer = (table["i(vddon)"] - table["i(vddop)"])[whole]
    inl, dnl = inl_dnl(transfer)
    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "lsb_ua": 1e6 * (transfer[-1] - transfer[0]) / (CODES - 1) / 2,
    }


def main():
    table = read_table(os.path.join(run_dir(), "static.dat"), ["i(vddop)", "i(vddon)"])
    report(figures(table))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"static: {error}")
