"""Integral nonlinearity against a least-squares line."""

import numpy as np
from scipy.stats import linregress

from . import MeasurementError


def line_deviation_pct(control, output, full_scale):
    """Distance of each output point from the best-fit line, as a signed share of full scale."""
    control, output = np.asarray(control, float), np.asarray(output, float)
    if control.shape != output.shape or control.size < 3:
        raise MeasurementError(f"need at least three matching points, got {control.size} and {output.size}")
    if full_scale <= 0:
        raise MeasurementError(f"full scale {full_scale} must be positive")
    line = linregress(control, output)
    return 100 * (output - (line.slope * control + line.intercept)) / full_scale


def inl_pct(control, output, full_scale):
    """Worst distance of the output from its best-fit line, as a share of full scale."""
    return float(np.max(np.abs(line_deviation_pct(control, output, full_scale))))
