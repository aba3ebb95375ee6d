"""Reader for ngspice wrdata tables."""

import math
from pathlib import Path


class TableError(Exception):
    """A wrdata table that is missing, empty or garbled."""


def read_table(path):
    """Return {vector name: list of floats} from a wrdata file written with
    wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty table")

    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise TableError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise TableError(f"{path}: repeated vector name in header")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            if not _is_number(field):
                raise TableError(f"{path}:{number}: not a number: {field!r}")
            value = float(field)
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)

    if len(columns[names[0]]) < 2:
        raise TableError(f"{path}: fewer than two rows")
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise TableError(f"{path}: scale {names[0]} is not monotonic")
    return columns


def column(table, name):
    """Return one vector, naming the missing one in the error."""
    try:
        return table[name]
    except KeyError:
        raise TableError(f"no vector {name!r} in table (has {', '.join(table)})") from None


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
