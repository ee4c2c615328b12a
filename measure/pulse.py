"""Figures of a biphasic current pulse: amplitude, widths, gap and net charge."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

from . import MeasurementError


@dataclass
class Phase:
    start: float
    end: float
    amplitude: float
    charge: float

    @property
    def width(self):
        return self.end - self.start


def crossings(time, signal, level, direction=0):
    """Times at which the signal crosses the level, by linear interpolation: rising (1), falling (-1) or both (0)."""
    above = signal >= level
    change = above[1:].astype(int) - above[:-1].astype(int)
    index = np.nonzero(change == direction if direction else change != 0)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def integral(time, signal, start, end):
    """Integral of the linearly interpolated signal from start to end."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    return trapezoid(np.interp(points, time, signal), points)


def find_phase(time, current, level):
    """The longest interval in which the current stays beyond level (negative level for a sink-going phase).

    Edge spikes of a few nanoseconds also cross the level, so the phase is the longest such interval, not the first.
    """
    sign = np.sign(level)
    rising = crossings(time, sign * current, abs(level), 1)
    falling = crossings(time, sign * current, abs(level), -1)
    intervals = [(start, falling[falling > start][0]) for start in rising if np.any(falling > start)]
    if not intervals:
        raise MeasurementError(f"no phase beyond {level * 1e6:.1f} uA in the record")
    start, end = max(intervals, key=lambda pair: pair[1] - pair[0])
    margin = 0.1 * (end - start)
    amplitude = integral(time, current, start + margin, end - margin) / (end - start - 2 * margin)
    return Phase(start, end, amplitude, integral(time, current, start, end))


def biphasic(time, current, expected):
    """The cathodic phase (current out of ELA, negative) and then the anodic phase, found at half the expected amplitude."""
    if expected <= 0:
        raise MeasurementError(f"expected amplitude {expected} must be positive")
    cathodic = find_phase(time, current, -expected / 2)
    anodic = find_phase(time, current, expected / 2)
    if anodic.start < cathodic.end:
        raise MeasurementError("the anodic phase does not follow the cathodic phase")
    return cathodic, anodic


def net_charge_pct(time, current, cathodic, start=None):
    """Net charge through the electrode over the record (from start on), as a share of the cathodic phase's charge."""
    begin = time[0] if start is None else start
    return 100 * abs(integral(time, current, begin, time[-1])) / abs(cathodic.charge)


def function_error_pct(cathodic, anodic, expected, widths):
    """Worst error of both amplitudes against the expected one, and of the cathodic width, gap and anodic width."""
    cathodic_width, gap, anodic_width = widths
    errors = [
        abs(-cathodic.amplitude - expected) / expected,
        abs(anodic.amplitude - expected) / expected,
        abs(cathodic.width - cathodic_width) / cathodic_width,
        abs(anodic.start - cathodic.end - gap) / gap,
        abs(anodic.width - anodic_width) / anodic_width,
    ]
    return 100 * max(errors)
