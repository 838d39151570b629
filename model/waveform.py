from pathlib import Path

import numpy as np


def read_wrdata(path, first="time", increasing=True):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames, whose scale is the
    column named first (time, frequency or a swept source)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0]
    if names[0] != first:
        raise ValueError(f"{path}: first column is {names[0]!r}, not {first}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric value") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    if increasing and np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: {first} not increasing")
    return {name: data[:, column] for column, name in enumerate(names)}
