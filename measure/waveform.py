"""Reading the tables that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np

from . import MeasurementError


def read_wrdata(path, names):
    """Return the time (or sweep) axis and a dict of the named columns of a wrdata file.

    wrdata writes one pair of columns for each vector (scale, value), so a file of n vectors has 2 n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the deck did not write its record")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(rows[-1]) != 2 * len(names):
            raise MeasurementError(f"{path}:{number}: {len(rows[-1])} columns where {', '.join(names)} need {2 * len(names)}")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows, too few for a waveform")
    table = np.array(rows)
    scale = table[:, 0]
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: the record holds nan or inf")
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: the scale column runs backwards")
    return scale, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def read_point(path, names):
    """Return a dict of the named values of a wrdata file written after an operating point: one row, a pair of
    columns for each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the deck did not write its record")
    rows = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) != 1:
        raise MeasurementError(f"{path}: {len(rows)} rows where an operating point writes one")
    try:
        row = [float(word) for word in rows[0].split()]
    except ValueError:
        raise MeasurementError(f"{path}: not a row of numbers: {rows[0].strip()[:60]!r}") from None
    if len(row) != 2 * len(names):
        raise MeasurementError(f"{path}: {len(row)} columns where {', '.join(names)} need {2 * len(names)}")
    if not all(np.isfinite(row)):
        raise MeasurementError(f"{path}: the record holds nan or inf")
    return {name: row[2 * index + 1] for index, name in enumerate(names)}


def read_raw(path):
    """Return the scale and a dict of every vector of a binary ngspice raw file of one real analysis."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the deck did not write its record")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    if "complex" in fields.get("Flags", ""):
        raise MeasurementError(f"{path}: a complex analysis, where a transient is needed")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = header.index("Variables:") + 1
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: the raw header lacks its variable or point count") from None
    names = [line.split()[1].lower() for line in header[start:start + count]]
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} variables listed where the header says {count}")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size < count * points or points < 2:
        raise MeasurementError(f"{path}: {values.size} values where {count} variables of {points} points need more")
    table = values[:count * points].reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: the record holds nan or inf")
    return table[:, 0], {name: table[:, index] for index, name in enumerate(names)}
