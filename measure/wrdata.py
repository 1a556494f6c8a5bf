"""Reading ngspice wrdata files and the key = value files that benches write beside them."""

import math
from pathlib import Path


class MeasureError(Exception):
    """A file that is missing, empty or not what its bench should have written."""


def read_columns(path, vectors, complex_values=False, transient=False):
    """The scale and each vector of a wrdata file, as lists (complex where asked), in the file's order.

    wrdata writes one scale column before each vector, and real and imaginary parts for an AC run.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not a row of numbers") from None
        if len(words) != width * vectors:
            raise MeasureError(f"{path}:{number} has {len(words)} columns, not {width * vectors}")
        if not all(math.isfinite(word) for word in words):
            raise MeasureError(f"{path}:{number} holds a value that is not finite")
        rows.append(words)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")

    if any(row[width * index] != row[0] for row in rows for index in range(vectors)):
        raise MeasureError(f"{path}: the vectors do not share one scale")
    if transient:
        # A transient may write one time point twice, at a breakpoint (seen once in the top bench,
        # while its clock was an ngspice source): the later row, the point as accepted, stands for
        # both. A sweep's scale never repeats, so there a repeated point still fails below.
        rows = [row for row, after in zip(rows, rows[1:] + [None]) if after is None or after[0] != row[0]]
        if len(rows) < 2:
            raise MeasureError(f"{path} holds fewer than two points of its scale")
    scale = [row[0] for row in rows]
    steps = [later - earlier for earlier, later in zip(scale, scale[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise MeasureError(f"{path}: the scale neither rises nor falls throughout")
    columns = []
    for index in range(vectors):
        start = width * index + 1
        if complex_values:
            columns.append([complex(row[start], row[start + 1]) for row in rows])
        else:
            columns.append([row[start] for row in rows])
    return scale, columns


def read_settings(path, names):
    """The named numbers of a file of `name = value` lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            found[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number} is not a line of the form name = number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    if not all(math.isfinite(found[name]) for name in names):
        raise MeasureError(f"{path} holds a value that is not finite")
    return [found[name] for name in names]
