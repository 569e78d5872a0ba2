# ------------------------------------------------------------------------------
# linearity.py  endpoint INL and DNL of a static transfer
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure.waveform import MeasureError, read_table, report, run_dir

CODES = 256
UNARY = 15
BINARY = 4
INPUTS = [f"v(u{j})" for j in range(UNARY)] + [f"v(b{k})" for k in range(BINARY)]
GATES_P = [f"v(xdut.gp{j})" for j in range(UNARY + BINARY)]
GATES_N = [f"v(xdut.gn{j})" for j in range(UNARY + BINARY)]
CLAMPS = [f"i(vguard{j})" for j in range(UNARY + BINARY)]
HOLD = "i(vholdsense)"
COLUMNS = (["i(vddop)", "i(vddon)", "v(record)", "v(witness)"] + INPUTS + GATES_P + GATES_N
           + CLAMPS + [HOLD])
# one table for each binary nibble, as the bench writes them
SWEEPS = 16

# an input counts as a rail within this share of VDD
RAIL_SHARE = 0.05
# least gate split of a switch pair, in the direction its input sets
SPLIT_SHARE = 0.25

# Newton guards of the bench, which must carry no current at a solution
CLAMP_LIMIT_A = 1e-12
HOLD_LIMIT_A = 1e-9
# The hold's current is taken as a share of the 62 uA in the VBN diode load,
# which the 255 units copy. The bias loop lowers the real shift, so this is
# an upper bound.
DIODE_A = 62e-6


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


def check_continuation(table, name):
    """Every point must follow from its neighbour, never from a cold restart."""
    witness = table["v(witness)"]
    restarted = np.nonzero(np.abs(witness - 1.0) > 1e-3)[0]
    if restarted.size:
        raise MeasureError(f"{name}: point {restarted[0]} was reached by a restart from zero")


def check_guards(table, name):
    """No tail clamp and no VBN hold may carry current at any point."""
    clamps = np.abs(np.array([table[column] for column in CLAMPS]))
    if np.max(clamps) > CLAMP_LIMIT_A:
        cell, point = np.unravel_index(np.argmax(clamps), clamps.shape)
        raise MeasureError(f"{name}: the clamp on tail {cell} carries "
                           f"{1e12 * clamps[cell, point]:.3g} pA at point {point}")
    hold = np.abs(table[HOLD])
    if np.max(hold) > HOLD_LIMIT_A:
        point = int(np.argmax(hold))
        raise MeasureError(f"{name}: the VBN hold carries {1e9 * hold[point]:.3g} nA "
                           f"at point {point}")


def decode(table, rows, vdd):
    """Input levels of the recorded rows as bits, and the code they make."""
    levels = np.array([table[name][rows] for name in INPUTS]) / vdd
    between = np.abs(levels - np.rint(levels)) > RAIL_SHARE
    if np.any(between) or np.any((np.rint(levels) != 0) & (np.rint(levels) != 1)):
        column, row = np.argwhere(between | (np.rint(levels) < 0) | (np.rint(levels) > 1))[0]
        raise MeasureError(f"{INPUTS[column]} sits at {levels[column, row]:.3f} VDD "
                           f"at point {rows[row]}")
    bits = np.rint(levels).astype(int)
    unary, binary = bits[:UNARY], bits[UNARY:]
    if np.any(np.diff(unary, axis=0) > 0):
        row = np.nonzero(np.any(np.diff(unary, axis=0) > 0, axis=0))[0][0]
        raise MeasureError(f"unary inputs are not a thermometer code at point {rows[row]}")
    codes = 16 * unary.sum(axis=0) + (binary * (1 << np.arange(BINARY))[:, None]).sum(axis=0)
    return bits, codes


def check_codes(codes):
    counts = np.bincount(codes, minlength=CODES)
    if np.any(counts == 0):
        raise MeasureError(f"code {np.nonzero(counts == 0)[0][0]} is missing from the sweep")
    if np.any(counts > 1):
        raise MeasureError(f"code {np.nonzero(counts > 1)[0][0]} appears more than once")


def gate_split(table, rows, bits, vdd):
    """Least GP - GN of a cell, signed so that its input's direction is positive."""
    split = np.array([table[p][rows] - table[n][rows] for p, n in zip(GATES_P, GATES_N)])
    signed = split * np.where(bits == 1, 1.0, -1.0)
    if np.min(signed) < SPLIT_SHARE * vdd:
        cell, row = np.unravel_index(np.argmin(signed), signed.shape)
        raise MeasureError(f"driver {cell} holds GP - GN = {split[cell, row]:.3f} V against "
                           f"its input at point {rows[row]}")
    return float(np.min(signed))


def recorded_rows(table):
    record = table["v(record)"]
    if np.any((np.abs(record) > 1e-6) & (np.abs(record - 1.0) > 1e-6)):
        raise MeasureError("record marker is neither 0 nor 1")
    return np.nonzero(record > 0.5)[0]


def join(tables):
    """One table of every sweep's points, each sweep checked for restarts."""
    for name, table in tables.items():
        check_continuation(table, name)
        check_guards(table, name)
    return {column: np.concatenate([table[column] for table in tables.values()])
            for column in COLUMNS}


def static_transfer(table, vdd):
    """OUTP less OUTN current by code, and the least gate split of the sweep."""
    rows = recorded_rows(table)
    bits, codes = decode(table, rows, vdd)
    check_codes(codes)
    split = gate_split(table, rows, bits, vdd)

    order = np.argsort(codes)
    # supplies deliver negative currents in ngspice, so OUTP less OUTN is this
    return (table["i(vddon)"] - table["i(vddop)"])[rows][order], split


def read_sweeps(folder):
    return join({f"static_{index}": read_table(os.path.join(folder, f"static_{index}"), COLUMNS)
                 for index in range(SWEEPS)})


def figures(table, vdd):
    transfer, split = static_transfer(table, vdd)
    inl, dnl = inl_dnl(transfer)
    hold = float(np.max(np.abs(table[HOLD])))
    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "lsb_ua": 1e6 * (transfer[-1] - transfer[0]) / (CODES - 1) / 2,
        "gate_split_v": split,
        "hold_na": 1e9 * hold,
        "hold_shift_lsb": (CODES - 1) * hold / DIODE_A,
    }


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"SIGNOFF_VDD {vdd} is not a supply of this kit")
    report(figures(read_sweeps(run_dir()), vdd))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"static: {error}")
