"""Tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames set."""

import math
import os
from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


def read(path, complex_names=()):
    """{name: array} from a wrdata file. Names in complex_names take two columns, real and imaginary."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise TableError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: rows do not match the header {header}")
    table, column = {header[0]: data[:, 0]}, 1
    while column < len(header):
        name = header[column]
        if name in complex_names:
            if column + 1 >= len(header) or header[column + 1] != name:
                raise TableError(f"{path}: {name} lacks its imaginary column")
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def db20(value):
    return 20 * math.log10(abs(value)) if value else -math.inf


def bench_record(name):
    """The table that a deck run by signoff wrote in its folder, and the supply voltage of its corner."""
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise TableError("run this bench through signoff: SIGNOFF_VDD not set")
    return read(Path(os.environ.get("SIGNOFF_DIR", ".")) / name), float(vdd)
