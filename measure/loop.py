"""Phase margin of a loop gain from its magnitude and phase."""

from pathlib import Path

import numpy as np

from . import MeasurementError
from .pulse import crossings
from .waveform import read_wrdata


def phase_margin(frequency, gain_db, phase_deg):
    """Phase margin and crossover frequency at the first downward crossing of 0 dB.

    The loop gain is taken with the sign convention of Tian's method, so a stable negative-feedback loop starts
    near 0 degrees and loses phase as it rises in frequency.
    """
    if abs(phase_deg[0]) > 90:
        raise MeasurementError(f"the loop starts at {phase_deg[0]:.0f} degrees, so its feedback is positive")
    if gain_db[0] <= 0:
        raise MeasurementError(f"the loop gain starts at {gain_db[0]:.1f} dB, below unity")
    falling = crossings(frequency, gain_db, 0.0, -1)
    if not len(falling):
        raise MeasurementError("the loop gain never falls through 0 dB")
    crossover = falling[0]
    return 180 + float(np.interp(crossover, frequency, phase_deg)), float(crossover)


def worst(margins):
    """The smallest phase margin of a {point: (margin, crossover)} map, and its point."""
    if not margins:
        raise MeasurementError("no loop point was measured")
    point = min(margins, key=lambda name: margins[name][0])
    return margins[point][0], point


def read_points(folder, pattern="loop_*.dat"):
    """Every loop record of a run folder: {point name: (frequency, gain in dB, phase in degrees)}."""
    found = {}
    for path in sorted(Path(folder).glob(pattern)):
        frequency, columns = read_wrdata(path, ["gain_db", "phase_deg"])
        found[path.stem] = frequency, columns["gain_db"], columns["phase_deg"]
    return found
