from pathlib import Path

import numpy as np


class TableError(ValueError):
    """A wrdata table that is empty, garbled or lacks a requested vector."""


def read_table(path, names=None):
    """Return a dict of vector name to numpy array, optionally only `names`."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table at {path}")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path} is empty")
    header, body = lines[0], lines[1:]
    if len(set(header)) != len(header):
        raise TableError(f"{path} repeats a column name")
    if not body:
        raise TableError(f"{path} has a header but no rows")

    rows = []
    for number, fields in enumerate(body, start=2):
        if len(fields) != len(header):
            raise TableError(f"{path}:{number} has {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}:{number} is not numeric") from error
        if not np.all(np.isfinite(row)):
            raise TableError(f"{path}:{number} holds a non-finite value")
        rows.append(row)

    data = np.array(rows)
    table = {name: data[:, column] for column, name in enumerate(header)}
    if names is None:
        return table

    missing = [name for name in names if name not in table]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    return {name: table[name] for name in names}
