"""Reading ngspice wrdata files."""

import math
import pathlib

import numpy

from measure import MeasureError


def _rows(path, columns, least):
    """The numbers of a wrdata file as an array, `columns` to a line and at least `least` lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if len(rows) < least:
        raise MeasureError(f"{path}: file holds {len(rows)} points, need {least}")
    return numpy.array(rows)


def read(path, vectors):
    """Return the scale and `vectors` value columns of a transient wrdata file.

    wrdata writes the scale before every vector, so a file of n vectors has 2 n columns.
    """
    data = _rows(path, 2 * vectors, 2)
    scale = data[:, 0]
    if numpy.any(numpy.diff(scale) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return scale, [data[:, 2 * index + 1] for index in range(vectors)]


def read_complex(path, vectors, rows=2):
    """Return the scale and `vectors` complex columns of an AC wrdata file of at least `rows` points.

    wrdata writes the scale, the real part and the imaginary part of every vector, so a file of
    n vectors has 3 n columns.
    """
    data = _rows(path, 3 * vectors, rows)
    scale = data[:, 0]
    if numpy.any(numpy.diff(scale) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    return scale, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]
