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


def biphasic(time, current, expected, anodic_first=False):
    """The cathodic phase (current out of ELA, negative) and the anodic phase, found at half the expected amplitude.

    The phases must come in the order asked for, cathodic first unless anodic_first.
    """
    if expected <= 0:
        raise MeasurementError(f"expected amplitude {expected} must be positive")
    cathodic = find_phase(time, current, -expected / 2)
    anodic = find_phase(time, current, expected / 2)
    first, second = ("anodic", "cathodic") if anodic_first else ("cathodic", "anodic")
    phases = {"cathodic": cathodic, "anodic": anodic}
    if phases[second].start < phases[first].end:
        raise MeasurementError(f"the {second} phase does not follow the {first} phase")
    return cathodic, anodic


def control_edges(time, control, threshold, after):
    """The one rising and the one falling crossing of a phase control after a time."""
    rising = [edge for edge in crossings(time, control, threshold, 1) if edge > after]
    falling = [edge for edge in crossings(time, control, threshold, -1) if edge > after]
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise MeasurementError(f"a phase control rises {len(rising)} and falls {len(falling)} times after "
                               f"{after * 1e6:.1f} us, where one pulse is needed")
    return rising[0], falling[0]


def phase_window(time, phc, pha, margin, after=0.0):
    """From margin before the first phase control rises to margin after the last one falls.

    The net charge of a pulse is taken over this window, so that charge recovery after the pulse does not
    count as balance.
    """
    threshold = max(phc.max(), pha.max()) / 2
    cathodic = control_edges(time, phc, threshold, after)
    anodic = control_edges(time, pha, threshold, after)
    start = min(cathodic[0], anodic[0]) - margin
    end = max(cathodic[1], anodic[1]) + margin
    if start < time[0] or end > time[-1]:
        raise MeasurementError(f"the window {start * 1e6:.2f} to {end * 1e6:.2f} us runs outside the record")
    return start, end


def recovery_window(time, short, threshold, window, margin):
    """The span in which the recovery switch is closed, from its rise to margin after its fall or the record's end.

    None when it never rises. A switch that is closed within the pulse's window is refused.
    """
    rising = crossings(time, short, threshold, 1)
    falling = crossings(time, short, threshold, -1)
    if short[0] >= threshold:
        raise MeasurementError("the recovery switch is closed at the start of the record")
    if not len(rising):
        return None
    start, end = window
    if np.any((rising < end) & (rising > start - margin)) or np.any((falling > start) & (falling < end)):
        raise MeasurementError(f"the recovery switch is closed within the pulse, {start * 1e6:.2f} to {end * 1e6:.2f} us")
    after = rising[rising >= end]
    if not len(after):
        return None
    begin = after[0]
    later = falling[falling > begin]
    return begin, min(later[0] + margin, time[-1]) if len(later) else time[-1]


def net_charge_pct(time, current, cathodic, start=None, end=None):
    """Net charge through the electrode from start to end (the whole record by default), as a share of the
    cathodic phase's charge."""
    begin = time[0] if start is None else start
    finish = time[-1] if end is None else end
    return 100 * abs(integral(time, current, begin, finish)) / abs(cathodic.charge)


def function_error_pct(cathodic, anodic, expected, widths, anodic_first=False):
    """Worst error of both amplitudes against the expected one, and of the cathodic width, gap and anodic width."""
    cathodic_width, gap, anodic_width = widths
    first, second = (anodic, cathodic) if anodic_first else (cathodic, anodic)
    errors = [
        abs(-cathodic.amplitude - expected) / expected,
        abs(anodic.amplitude - expected) / expected,
        abs(cathodic.width - cathodic_width) / cathodic_width,
        abs(second.start - first.end - gap) / gap,
        abs(anodic.width - anodic_width) / anodic_width,
    ]
    return 100 * max(errors)
