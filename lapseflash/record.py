import math
from pathlib import Path

import numpy as np


class RecordError(Exception):
    """A simulation record that is missing, garbled or not of the run asked for."""


def read(path, names, min_rows=10):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    lines = path.read_text().splitlines()
    if len(lines) < min_rows + 1:
        raise RecordError(f"{path}: {len(lines) - 1} rows, fewer than {min_rows}")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise RecordError(f"{path}: first line is not a header that starts with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value that is not finite")
        rows.append(values)

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in ["time", *names]}
