"""Edge timing of a current step."""

import numpy as np

from . import MeasurementError
from .pulse import crossings


def edge_time(time, control, threshold, after=0.0):
    """First rising crossing of a control signal through threshold, after a time."""
    rising = [edge for edge in crossings(time, control, threshold, 1) if edge > after]
    if not rising:
        raise MeasurementError(f"the control never rises through {threshold:g} after {after:g} s")
    return rising[0]


def time_to_level(time, current, start, level):
    """Time from start until the magnitude of the current first reaches level."""
    magnitude = np.abs(current)
    reached = [edge for edge in crossings(time, magnitude, level, 1) if edge >= start]
    if not reached:
        raise MeasurementError(f"the current never reaches {level * 1e6:.1f} uA after {start * 1e6:.2f} us")
    return reached[0] - start
