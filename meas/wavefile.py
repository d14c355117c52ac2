# ------------------------------------------------------------------------------------------
# wavefile.py : strict reader of ngspice wrdata tables
# ------------------------------------------------------------------------------------------
"""Reads the tables that the benches write with `wrdata` after `set wr_singlescale` and
`set wr_vecnames`: one header line of names, then rows of numbers. A complex vector takes two
columns under the same name (real, imaginary)."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or a result that can't give a figure."""


def read_table(path, names, minimum_rows=3):
    """Columns of a wrdata table by name: {name: array}, with the scale under its own header name.

    A name that appears twice is a complex vector and comes back complex. Every requested name
    must be there, every row must have the header's width, and every value must be finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header, rows = lines[0], lines[1:]
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {minimum_rows} needed")
    widths = sorted({len(row) for row in rows})
    if widths != [len(header)]:
        raise MeasureError(f"{path}: rows of {widths} columns under a header of {len(header)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    columns = {}
    for index, name in enumerate(header):
        key = name.lower()
        if key in columns and not isinstance(columns[key], tuple):
            columns[key] = (columns[key], data[:, index])
        elif key not in columns:
            columns[key] = data[:, index]
    result = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(dict.fromkeys(header))})")
        value = columns[key]
        result[name] = value[0] + 1j * value[1] if isinstance(value, tuple) else value
    return result


def print_figure(name, value, digits=6):
    """One figure as signoff reads it: 'name = number'."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


def run_post(main, name):
    """Runs a bench post on $SIGNOFF_DIR; a measurement that can't be made exits non-zero."""
    import os
    import sys

    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
