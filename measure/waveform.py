"""Reading ngspice wrdata files."""

import math
import pathlib

import numpy

from measure import MeasureError


def read(path, vectors):
    """Return the scale and `vectors` value columns of a transient wrdata file.

    wrdata writes the scale before every vector, so a file of n vectors has 2 n columns.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * vectors:
                raise MeasureError(f"{path}:{number}: expected {2 * vectors} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: waveform file holds {len(rows)} points")
    data = numpy.array(rows)
    scale = data[:, 0]
    if numpy.any(numpy.diff(scale) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return scale, [data[:, 2 * index + 1] for index in range(vectors)]
