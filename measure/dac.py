"""Static figures of the current DAC's transfer: DNL, INL and gain error."""

import numpy as np

from . import MeasurementError


def transfer(codes, currents, bits):
    """The transfer sorted by code, with every code of the converter exactly once and the top code's current positive.

    A record may run either way, so it is sorted. A code missing or given twice, or a code that is not a whole
    number, means the sweep did not reach the decoder as intended, and is refused.
    """
    codes, currents = np.asarray(codes, float), np.asarray(currents, float)
    if codes.shape != currents.shape or codes.ndim != 1:
        raise MeasurementError(f"codes and currents differ in shape: {codes.shape} and {currents.shape}")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(currents)):
        raise MeasurementError("the transfer holds nan or inf")
    whole = np.rint(codes)
    if np.any(np.abs(codes - whole) > 1e-3):
        worst = codes[np.argmax(np.abs(codes - whole))]
        raise MeasurementError(f"code {worst:g} is not a whole number")
    whole = whole.astype(int)
    expected = np.arange(2 ** bits)
    found, counts = np.unique(whole, return_counts=True)
    if not np.array_equal(found, expected) or np.any(counts != 1):
        missing = sorted(set(expected.tolist()) - set(found.tolist()))
        repeated = found[counts > 1].tolist()
        extra = sorted(set(found.tolist()) - set(expected.tolist()))
        raise MeasurementError(f"a {bits}-bit transfer needs codes 0 to {2 ** bits - 1} once each: "
                               f"missing {missing[:5]}, repeated {repeated[:5]}, outside {extra[:5]}")
    order = np.argsort(whole)
    currents = currents[order]
    if currents[-1] == 0:
        raise MeasurementError("the top code's current is zero")
    return expected, currents * np.sign(currents[-1])


def best_fit(codes, currents, low, high):
    """Slope and intercept of the least-squares line over codes low to high, both included."""
    if not 0 <= low < high <= codes[-1]:
        raise MeasurementError(f"fit range {low} to {high} is not inside codes 0 to {codes[-1]}")
    span = slice(low, high + 1)
    slope, intercept = np.polyfit(codes[span], currents[span], 1)
    if slope <= 0:
        raise MeasurementError(f"the transfer falls over codes {low} to {high}")
    return slope, intercept


def dnl_lsb(codes, currents, low, high):
    """Each step's departure from the best-fit LSB, in LSB, for the transitions to codes 1 and up."""
    slope, _ = best_fit(codes, currents, low, high)
    return np.diff(currents) / slope - 1


def inl_lsb(codes, currents, low, high):
    """Distance of codes low to high from their best-fit line, in LSB."""
    slope, intercept = best_fit(codes, currents, low, high)
    span = slice(low, high + 1)
    return (currents[span] - (slope * codes[span] + intercept)) / slope


def gain_error_pct(codes, currents, code, expected):
    """Current at one code against the current the code names, signed, in percent."""
    if expected <= 0:
        raise MeasurementError(f"expected current {expected} must be positive")
    return 100 * (currents[code] / expected - 1)


def figures(codes, currents, bits=8, fit=(25, 250), gain_code=125, gain_expected=50e-6):
    """Worst DNL over every transition, worst INL over the fit range, and the gain error at one code."""
    codes, currents = transfer(codes, currents, bits)
    dnl = dnl_lsb(codes, currents, *fit)
    inl = inl_lsb(codes, currents, *fit)
    worst_step = int(np.argmax(np.abs(dnl)))
    worst_point = int(np.argmax(np.abs(inl)))
    gain = gain_error_pct(codes, currents, gain_code, gain_expected)
    return {"dnl_lsb": float(abs(dnl[worst_step])), "dnl_code": worst_step + 1,
            "inl_lsb": float(abs(inl[worst_point])), "inl_code": fit[0] + worst_point,
            "gain_error_pct": abs(gain), "gain_error_signed_pct": gain,
            "lsb_na": best_fit(codes, currents, *fit)[0] * 1e9, "top_ua": currents[-1] * 1e6}
