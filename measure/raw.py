"""Reading ngspice's binary raw files of a transient."""

import pathlib

import numpy

from measure import MeasureError


def read(path):
    """Return {name: (kind, values)} for every vector of a real, binary raw file, time included.

    ngspice names a node voltage v(NODE) in the file, and it is returned under NODE.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    variables = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise MeasureError(f"{path}: unparsed variable line {line.strip()!r}")
            name = parts[1]
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            variables.append((name, parts[2]))
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: unparsed header line {line.strip()!r}")
        if key.strip() == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", "").lower():
        raise MeasureError(f"{path}: complex vectors, expected a transient")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if count != len(variables) or count < 2:
        raise MeasureError(f"{path}: header gives {count} variables, lists {len(variables)}")
    if variables[0][1] != "time":
        raise MeasureError(f"{path}: first vector is {variables[0][0]}, not time")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(values[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: (kind, values[:, index]) for index, (name, kind) in enumerate(variables)}
