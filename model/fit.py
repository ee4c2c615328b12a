"""Fit of the Verilog-A model's parameters to block runs of the channel: python3 -m model.fit FOLDER."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import least_squares

from measure import MeasurementError
from measure.pulse import crossings
from measure.waveform import read_wrdata

NOMINAL_SUPPLY = 1.8
HELD = 0.55
WINDOW = (40e-6, 210e-6)
LEAST_POINTS = 8
GAIN_TOLERANCE = 0.01
COMPLIANCE_TOLERANCE = 0.05
EDGE_LEVEL = 1 - np.exp(-1)
NAMED_CURRENT = 50e-6
DAC_CODE = 125
DAC_TOLERANCE = 0.01

WAKE_SETTLED = 5e-6
WAKE_GUARD = 100e-9
SHORT_DROP = 0.1
SHORT_LINEARITY = 0.05
SHORT_MATCH = 0.2

GAIN_COLUMNS = ["vin", "current", "vdd"]
DAC_COLUMNS = ["code", "current", "vdd"]
COMPLIANCE_COLUMNS = ["current", "vdd"]
PHASE_COLUMNS = ["current", "phc", "vdd", "vin"]
DAC_PHASE_COLUMNS = ["current", "phc", "vdd", "code"]
WAKE_COLUMNS = ["current", "wake", "vdd"]
SHORT_COLUMNS = ["current_a", "current_b", "vdd"]


class FitError(Exception):
    """Block data that cannot give the model's parameters."""


def softplus(x):
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def knee(headroom, vknee, vsoft):
    """min(headroom / vknee, 1) with its corner rounded over about vsoft."""
    return (headroom - vsoft * softplus((headroom - vknee) / vsoft)) / vknee


def amplitude(vin, supply, g, vos, a):
    return g * (vin - vos) * (1 + a * (supply - NOMINAL_SUPPLY))


def read_table(path, names):
    try:
        scale, columns = read_wrdata(path, names)
    except MeasurementError as error:
        raise FitError(str(error)) from None
    if len(scale) < LEAST_POINTS:
        raise FitError(f"{path}: {len(scale)} points, the fit needs at least {LEAST_POINTS}")
    return scale, columns


def single_supply(path, supply):
    """The one supply of a record; a sweep whose rail moved is refused."""
    if np.ptp(supply) > 1e-6:
        raise FitError(f"{path}: the supply moves by {np.ptp(supply):.3g} V within one sweep")
    return float(np.median(supply))


def solved(result, what):
    if not result.success or result.status <= 0 or not np.all(np.isfinite(result.x)):
        raise FitError(f"the {what} fit did not converge: {result.message}")
    return result.x


def fit_compliance(electrode, current, supply):
    """Plateau, vknee and vsoft of current = plateau x knee(supply - electrode) from a sweep of the electrode voltage."""
    electrode, current = np.asarray(electrode, float), np.abs(np.asarray(current, float))
    if electrode.size < LEAST_POINTS or electrode.shape != current.shape:
        raise FitError(f"the compliance sweep needs at least {LEAST_POINTS} matching points")
    headroom = supply - electrode
    plateau = float(np.median(current[headroom >= np.percentile(headroom, 75)]))
    if plateau <= 0:
        raise FitError("the compliance sweep carries no current")
    low = headroom[current < plateau / 2]
    if low.size == 0:
        raise FitError("the compliance sweep never leaves compliance, so its knee cannot be fitted")
    start = [1.0, 2 * float(low.max()), 0.02]

    def residual(parameters):
        scale, vknee, vsoft = parameters
        return scale * knee(headroom, vknee, vsoft) - current / plateau

    result = least_squares(residual, start, bounds=([0.5, 0.0, 1e-4], [2.0, supply, 1.0]), x_scale=[1.0, 0.1, 0.01])
    scale, vknee, vsoft = solved(result, "compliance")
    error = np.max(np.abs(result.fun))
    if error > COMPLIANCE_TOLERANCE:
        raise FitError(f"the compliance fit misses the sweep by {100 * error:.1f} % of the plateau")
    return {"plateau": scale * plateau, "vknee": vknee, "vsoft": vsoft}


def corner_sweep(sweeps, corner_supply, term, kind):
    """The one sweep at the corner's own supply, of sweeps that span two supplies or more so that term can be
    taken across them."""
    supplies = sorted({round(supply, 4) for supply, *_ in sweeps})
    if len(supplies) < 2:
        raise FitError(f"{term} needs {kind} sweeps at two supplies or more, got {supplies}")
    own = [sweep for sweep in sweeps if abs(sweep[0] - corner_supply) < 1e-3]
    if len(own) != 1:
        raise FitError(f"no single {kind} sweep at the corner's supply of {corner_supply:g} V")
    return own[0]


def supply_term(points):
    """Relative change per volt of supply, about the nominal supply, of a line through (supply, amplitude) points."""
    rails, values = np.array(points).T
    change, base = np.polyfit(rails - NOMINAL_SUPPLY, values, 1)
    return change / base


def fit_gain(sweeps, vknee, vsoft, corner_supply, named=NAMED_CURRENT):
    """g, vos and a from sweeps of vin at a held electrode voltage, one per supply: (supply, held, vin, current).

    g and vos come from the sweep at the corner's own supply. a comes from the current at one vin, the one that
    gives the named current there, across the supplies, because the offset moves with the supply as well and a
    fit over every current would put that into a.
    """
    # line at the corner's supply
    supply, held, vin, current = corner_sweep(sweeps, corner_supply, "a", "vin")
    vin, current = np.asarray(vin, float), np.abs(np.asarray(current, float))
    full_scale = current.max()
    if full_scale <= 0:
        raise FitError("the vin sweeps carry no current")
    compliance = knee(supply - held, vknee, vsoft)
    slope, intercept = np.polyfit(vin, current / compliance, 1)
    if slope <= 0:
        raise FitError("the current falls as vin rises")
    vos = -intercept / slope
    error = np.max(np.abs((slope * (vin - vos) * compliance - current) / full_scale))
    if error > GAIN_TOLERANCE:
        raise FitError(f"the gain fit misses the sweeps by {100 * error:.2f} % of full scale")

    # supply term at the named current
    point = vos + named / (slope * compliance)
    amplitudes = []
    for supply, held, vin, current in sweeps:
        vin, current = np.asarray(vin, float), np.abs(np.asarray(current, float))
        if not vin.min() <= point <= vin.max():
            raise FitError(f"the sweep at {supply:g} V does not reach vin {point:.4g} V")
        order = np.argsort(vin)
        amplitudes.append((supply, np.interp(point, vin[order], current[order]) / knee(supply - held, vknee, vsoft)))
    a = supply_term(amplitudes)
    g = slope / (1 + a * (corner_supply - NOMINAL_SUPPLY))
    return {"g": g, "vos": vos, "a": a}


def fit_dac(sweeps, vknee, vsoft, corner_supply, named=DAC_CODE):
    """g_dac and a_dac from sweeps of the DAC code at a held electrode voltage, one per supply: (supply, held, code,
    current).

    g_dac is the slope through the origin at the corner's own supply, because code 0 carries no current. a_dac comes
    from the current at the named code across the supplies.
    """
    supply, held, code, current = corner_sweep(sweeps, corner_supply, "a_dac", "code")
    code, current = np.rint(np.asarray(code, float)), np.abs(np.asarray(current, float))
    amplitudes = current / knee(supply - held, vknee, vsoft)
    slope = float(np.dot(code, amplitudes) / np.dot(code, code))
    if slope <= 0:
        raise FitError("the code sweep carries no current")
    error = np.max(np.abs(slope * code - amplitudes)) / amplitudes.max()
    if error > DAC_TOLERANCE:
        raise FitError(f"the DAC fit misses the code sweep by {100 * error:.2f} % of full scale")

    points = []
    for supply, held, code, current in sweeps:
        code, current = np.rint(np.asarray(code, float)), np.abs(np.asarray(current, float))
        if not np.any(code == named):
            raise FitError(f"the code sweep at {supply:g} V does not hold code {named}")
        points.append((supply, float(np.mean(current[code == named])) / knee(supply - held, vknee, vsoft)))
    a_dac = supply_term(points)
    return {"g_dac": slope / (1 + a_dac * (corner_supply - NOMINAL_SUPPLY)), "a_dac": a_dac}


def edge_lag(time, current, control, supply, settled):
    """Time from the phase control's rise through half the supply until the current stays at 1 - 1/e of its settled
    value, which is the lag of a first-order edge."""
    rising = crossings(time, control, supply / 2, 1)
    if rising.size == 0:
        raise FitError("the phase control never rises through half the supply")
    edge = rising[0]
    later = time > edge
    if settled <= 0 or not np.any(np.abs(current[later]) >= EDGE_LEVEL * settled):
        raise FitError("the current never reaches its settled value after the phase edge")
    upward = crossings(time, np.abs(current), EDGE_LEVEL * settled, 1)
    upward = upward[upward >= edge]
    lag = upward[-1] - edge if upward.size else 0.0
    if lag <= 0:
        raise FitError("the current leads the phase control, so no edge lag can be taken")
    return lag


def wake_lag(time, current, wake, supply, settled_for=WAKE_SETTLED):
    """Time constant of the first-order wake with the same lost charge: the area between the settled current and
    the current from the rise of wake through half the supply, over the settled current. The current is settled
    over the last settled_for of the record."""
    rising = crossings(time, wake, supply / 2, 1)
    if rising.size == 0:
        raise FitError("wake never rises through half the supply")
    edge = rising[0]
    if time[-1] - edge <= 2 * settled_for:
        raise FitError("the wake record ends too soon after wake rises")
    magnitude = np.abs(current)
    settled = window_mean(time, magnitude, time[-1] - settled_for, time[-1])
    if settled <= 0:
        raise FitError("the current never settles after wake")
    if np.median(current[time >= time[-1] - settled_for]) > 0:
        raise FitError("the woken current flows from ELA into the channel, the wrong way for a cathodic phase")
    # the edge of wake itself couples a few microamperes into the electrode for a few nanoseconds, and the sleeping
    # well selector can move a fraction of a picocoulomb, so the check takes the mean current
    asleep = window_mean(time, magnitude, edge - settled_for, edge - WAKE_GUARD)
    if asleep > 0.01 * settled:
        raise FitError(f"{1e6 * asleep:.3g} uA flow before wake rises")
    lag = window_mean(time, 1 - magnitude / settled, edge, time[-1]) * (time[-1] - edge)
    if lag <= 0:
        raise FitError("the current is ahead of a first-order wake, so no wake lag can be taken")
    return lag


def short_resistance(electrode, current_a, current_b, supply, drop=SHORT_DROP):
    """On-resistance of the SHORT switch from each electrode terminal to VDD, from a sweep of both terminals
    together below the supply: the inverse slope of the current that VDD drives into each terminal, over the
    last drop volts below VDD. Returns the mean of the two."""
    electrode = np.asarray(electrode, float)
    below = supply - electrode
    near = (below >= 0) & (below <= drop + 1e-9)
    if np.count_nonzero(near) < LEAST_POINTS:
        raise FitError(f"the SHORT sweep has fewer than {LEAST_POINTS} points within {drop:g} V below VDD")
    values = []
    for name, current in (("ELA", current_a), ("ELB", current_b)):
        current = np.asarray(current, float)[near]
        slope, offset = np.polyfit(below[near], current, 1)
        if slope <= 0:
            raise FitError(f"the SHORT current at {name} does not flow from VDD into the terminal")
        error = np.max(np.abs(slope * below[near] + offset - current)) / np.max(np.abs(current))
        if error > SHORT_LINEARITY:
            raise FitError(f"the SHORT switch at {name} is {100 * error:.1f} % off a resistor")
        values.append(1 / slope)
    if abs(values[0] / values[1] - 1) > SHORT_MATCH:
        raise FitError(f"the SHORT switches differ: {values[0]:.4g} Ohm at ELA, {values[1]:.4g} Ohm at ELB")
    return float(np.mean(values))


def window_mean(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise FitError(f"fewer than two points between {start * 1e6:g} and {end * 1e6:g} us")
    return float(trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def fit_folder(folder, held, window):
    """Every model parameter from the block runs in a folder: gain_*.dat, dac_*.dat, compliance.dat, phase.dat,
    wake.dat and short.dat."""
    folder = Path(folder)
    paths = sorted(folder.glob("gain_*.dat"))
    if not paths:
        raise FitError(f"{folder}: no vin sweep (gain_*.dat)")

    electrode, columns = read_table(folder / "compliance.dat", COMPLIANCE_COLUMNS)
    corner_supply = single_supply(folder / "compliance.dat", columns["vdd"])
    parameters = fit_compliance(electrode, columns["current"], corner_supply)

    sweeps = []
    for path in paths:
        _, columns = read_table(path, GAIN_COLUMNS)
        sweeps.append((single_supply(path, columns["vdd"]), held, columns["vin"], columns["current"]))
    parameters |= fit_gain(sweeps, parameters["vknee"], parameters["vsoft"], corner_supply)

    paths = sorted(folder.glob("dac_*.dat"))
    if not paths:
        raise FitError(f"{folder}: no DAC code sweep (dac_*.dat)")
    sweeps = []
    for path in paths:
        _, columns = read_table(path, DAC_COLUMNS)
        sweeps.append((single_supply(path, columns["vdd"]), held, columns["code"], columns["current"]))
    parameters |= fit_dac(sweeps, parameters["vknee"], parameters["vsoft"], corner_supply)

    time, columns = read_table(folder / "phase.dat", PHASE_COLUMNS)
    supply = float(np.max(columns["vdd"]))
    settled = abs(window_mean(time, columns["current"], *window))
    parameters["tau"] = edge_lag(time, columns["current"], columns["phc"], supply, settled)

    time, columns = read_table(folder / "wake.dat", WAKE_COLUMNS)
    parameters["tau_wake"] = wake_lag(time, columns["current"], columns["wake"], float(np.max(columns["vdd"])))

    electrode, columns = read_table(folder / "short.dat", SHORT_COLUMNS)
    parameters["rshort"] = short_resistance(electrode, columns["current_a"], columns["current_b"],
                                            single_supply(folder / "short.dat", columns["vdd"]))
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the model bench")
    parser.add_argument("--held", type=float, default=HELD, help="electrode voltage of the vin sweeps")
    parser.add_argument("--window", type=float, nargs=2, default=WINDOW, help="averaging window of the phase")
    parser.add_argument("--json", help="write the parameters here too")
    arguments = parser.parse_args(argv)
    try:
        parameters = fit_folder(arguments.folder, arguments.held, arguments.window)
    except FitError as error:
        print(f"model fit: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    if arguments.json:
        Path(arguments.json).write_text(json.dumps(parameters, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
