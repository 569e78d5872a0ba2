# ------------------------------------------------------------------------------
# cells.py  array INL from the 19 cell currents, DEM off
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure.linearity import CODES, inl_dnl
from measure.waveform import MeasureError, read_table, report, run_dir

UNARY = 15
BINARY_UNITS = (1, 2, 4, 8)
CELLS = UNARY + len(BINARY_UNITS)


def transfer(currents):
    """Output current at every code with the unary cells taken in order 0 to
    14 and the binary cells by bit, as the decoder drives them with DEM off."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CELLS,):
        raise MeasureError(f"{currents.size} cell currents, not {CELLS}")
    codes = np.arange(CODES)
    unary = np.concatenate(([0.0], np.cumsum(currents[:UNARY])))[codes >> 4]
    binary = sum(((codes >> bit) & 1) * currents[UNARY + bit] for bit in range(len(BINARY_UNITS)))
    return unary + binary


def figures(currents):
    inl, dnl = inl_dnl(transfer(currents))
    currents = np.asarray(currents, dtype=float)
    unit = currents[:UNARY].sum() / (16 * UNARY)
    weights = np.array(BINARY_UNITS, dtype=float)
    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "unit_ua": 1e6 * unit,
        "unary_spread_pct": 100.0 * float(np.max(np.abs(currents[:UNARY] / (16 * unit) - 1.0))),
        "binary_error_pct": 100.0 * float(np.max(np.abs(currents[UNARY:] / (weights * unit) - 1.0))),
    }


def read_cells(path):
    """The tail voltage and the 19 cell currents from the bench's one-row table."""
    names = ["v(tail)"] + [f"i(v{cell})" for cell in range(CELLS)]
    table = read_table(path, names, rows=1)
    tail = float(table["v(tail)"][0])
    if tail <= 0.0:
        raise MeasureError(f"{path}: no tail voltage for this corner")
    return tail, [float(table[f"i(v{cell})"][0]) for cell in range(CELLS)]


def main():
    tail, currents = read_cells(os.path.join(run_dir(), "cells.dat"))
    if min(currents) <= 0.0:
        raise MeasureError("a cell sinks no current")
    report({**figures(currents), "tail_v": tail})


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        sys.exit(f"cells: {error}")
