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
