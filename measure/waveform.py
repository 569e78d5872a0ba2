# ------------------------------------------------------------------------------
# waveform.py  reading ngspice wrdata tables
# ------------------------------------------------------------------------------

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, required=(), rows=None):
    """Columns of a wrdata table by lower-case name. A sweep (rows None) has at
    least two rows and a rising scale; an operating point gives exactly rows."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if rows is None and len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    if rows is not None and len(lines) - 1 != rows:
        raise MeasureError(f"{path}: {len(lines) - 1} data rows, not {rows}")

    header = [name.lower() for name in lines[0]]
    data = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        data.append(values)

    columns = np.array(data).T
    table = {name: column for name, column in zip(header, columns)}
    table["scale"] = columns[0]
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if rows is None and np.any(np.diff(columns[0]) <= 0):
        raise MeasureError(f"{path}: scale does not rise")
    return table


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
