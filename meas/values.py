# ------------------------------------------------------------------------------------------
# values.py : strict reader of signoff's values.csv
# ------------------------------------------------------------------------------------------
"""Lines of the spec/values.csv that `signoff run` and `signoff sim` leave: a header, then one
line for each row and point (row, where, value, unit, netlist)."""

import csv
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]


class ValuesError(Exception):
    """A values.csv that can't be read."""


def lines(path):
    """(place, row, where, text, unit) of each line; a missing file, another header or a short
    line fails."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != HEADER:
            raise ValuesError(f"{path}: the header is not {','.join(HEADER)}")
        for number, fields in enumerate(reader, start=2):
            place = f"{path}:{number}"
            if len(fields) != len(HEADER) or not fields[0]:
                raise ValuesError(f"{place}: {len(fields)} fields where {len(HEADER)} are needed")
            yield place, fields[0], fields[1], fields[2], fields[3]
