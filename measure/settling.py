"""Edge timing of a current step."""

import numpy as np

from . import MeasurementError
from .pulse import crossings, integral


def edge_time(time, control, threshold, after=0.0):
    """First rising crossing of a control signal through threshold, after a time."""
    rising = [edge for edge in crossings(time, control, threshold, 1) if edge > after]
    if not rising:
        raise MeasurementError(f"the control never rises through {threshold:g} after {after:g} s")
    return rising[0]


def rise_figures(time, current, start, level):
    """Time from start after which the current magnitude stays at or above level to the end of the record,
    the peak magnitude after start, and the magnitude at the end.

    A spike that crosses the level and falls back does not end the rise.
    """
    after = time >= start
    magnitude = np.abs(current)
    if not np.any(magnitude[after] >= level):
        raise MeasurementError(f"the current never reaches {level * 1e6:.1f} uA after {start * 1e6:.2f} us")
    if magnitude[-1] < level:
        raise MeasurementError(f"the current is below {level * 1e6:.1f} uA at the end of the record")
    upward = [edge for edge in crossings(time, magnitude, level, 1) if edge >= start]
    settled = upward[-1] if upward else start
    return settled - start, float(magnitude[after].max()), float(magnitude[-1])


def edge_charge(time, current, control, phase, window):
    """Charge beyond the phase's settled amplitude, in the phase's direction, over a window from the control's
    rising edge: the spike and recovery at a phase start.

    The control's edge must lie within the window of the phase's own start, so a swapped control is refused.
    """
    start = edge_time(time, control, control.max() / 2)
    if abs(start - phase.start) > window:
        raise MeasurementError(f"the control rises at {start * 1e6:.2f} us, away from the phase "
                               f"that starts at {phase.start * 1e6:.2f} us")
    if start + window > phase.end:
        raise MeasurementError(f"a window of {window * 1e6:.2f} us runs past the phase's end")
    return np.sign(phase.amplitude) * integral(time, current, start, start + window) - abs(phase.amplitude) * window
