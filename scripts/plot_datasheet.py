"""Datasheet plots of the compliance, linearity, supply step and DAC linearity benches at the three corners."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import MeasurementError, dac
from measure.linearity import line_deviation_pct
from measure.waveform import read_point, read_wrdata

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
FULL_SCALE = 100e-6
COMPLIANCE_LIMIT = 1.0
DAC_FIT = (25, 250)


def records(runs, bench, columns, suffix="", name=None):
    """The record of each corner from the run folder that signoff sim leaves, in the order of CORNERS."""
    found = {}
    for corner in CORNERS:
        path = Path(runs) / bench / f"{corner}{suffix}" / f"{name or bench}.dat"
        found[corner] = read_wrdata(path, columns)
    return found


def new_figure(rows=1, shared=True):
    figure, axes = plt.subplots(rows, 1, sharex=shared, figsize=(6.4, 4.0), dpi=100, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(alpha=0.3)
    return figure, axes[:, 0]


def save(figure, picture):
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def compliance(runs, picture):
    """The current against the electrode voltage, and below it the current's shortfall from its value at 0.2 V
    near the knee, with the electrode voltage at which COMPL rises marked at each corner."""
    figure, (top, bottom) = new_figure(2, shared=False)
    for corner, (electrode, wave) in records(runs, "compliance", ["current", "compl"], "_vdd_1.62",
                                             name="compliance_flag").items():
        current = -wave["current"]
        held = np.abs(electrode - 0.2) < 1e-3
        if not np.any(held):
            raise MeasurementError(f"compliance at {corner}: the record does not hold the electrode at 0.2 V")
        shortfall = 100 * (1 - current / np.median(current[held]))
        flag = wave["compl"] > 0.5 * wave["compl"].max()
        low = np.flatnonzero(~flag)
        if low.size == 0 or low[-1] + 1 >= flag.size:
            raise MeasurementError(f"compliance at {corner}: COMPL does not rise and stay high on the ramp")
        rise = electrode[low[-1] + 1]
        top.plot(electrode, current * 1e6, color=CORNERS[corner], linestyle=STYLES[corner], linewidth=2, label=corner)
        knee = (electrode >= 1.2) & (electrode <= 1.45)
        bottom.plot(electrode[knee], shortfall[knee], color=CORNERS[corner], linestyle=STYLES[corner], linewidth=2)
        bottom.axvline(rise, color=CORNERS[corner], linestyle=STYLES[corner], linewidth=1)
    top.axvline(COMPLIANCE_LIMIT, color="black", linestyle="-.", linewidth=1, label="compliance limit")
    top.set_xlabel("voltage across the electrode (V)")
    top.set_ylabel("current (uA)")
    top.set_title("compliance, 100 uA, VDD 1.62 V, extracted core")
    top.legend(loc="lower left")
    for share in (0.1, 1.0):
        bottom.axhline(share, color="black", linestyle="-.", linewidth=1)
    bottom.set_xlim(1.2, 1.45)
    bottom.set_ylim(-0.5, 3.0)
    bottom.set_ylabel("below 0.2 V value (%)")
    bottom.set_xlabel("voltage across the electrode (V); thin lines: COMPL rises")
    save(figure, picture)


def linearity(runs, picture):
    figure, (top, bottom) = new_figure(2)
    for corner, (_, wave) in records(runs, "linearity", ["vin", "current"]).items():
        current = np.abs(wave["current"])
        top.plot(wave["vin"], current * 1e6, color=CORNERS[corner], marker=".", label=corner)
        deviation = line_deviation_pct(wave["vin"], current, FULL_SCALE)
        bottom.plot(wave["vin"], deviation, color=CORNERS[corner], marker=".")
    top.set_ylabel("current (uA)")
    top.set_title("linearity, 10 to 100 uA, extracted core")
    top.legend(loc="upper left")
    bottom.set_ylabel("from best fit (% FS)")
    bottom.set_xlabel("Vin (V)")
    save(figure, picture)


def dac_linearity(runs, picture):
    figure, (top, middle, bottom) = new_figure(3)
    low, high = DAC_FIT
    for corner, (_, wave) in records(runs, "dac_linearity", ["code", "current"]).items():
        zero = read_point(Path(runs) / "dac_linearity" / corner / "dac_zero.dat", ["code", "current"])
        codes, currents = dac.transfer(np.append(wave["code"], zero["code"]),
                                       np.append(wave["current"], zero["current"]), 8)
        style = dict(color=CORNERS[corner], linestyle=STYLES[corner])
        top.plot(codes, currents * 1e6, label=corner, **style)
        middle.plot(codes[1:], dac.dnl_lsb(codes, currents, low, high), **style)
        bottom.plot(codes[low:high + 1], dac.inl_lsb(codes, currents, low, high), **style)
    top.set_ylabel("current (uA)")
    top.set_title("current DAC, SEL high, into Rs 1k and 0.4 V, extracted core")
    top.legend(loc="upper left")
    middle.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    save(figure, picture)


def supply_step(runs, picture):
    figure, (top, bottom) = new_figure(2)
    for corner, (time, wave) in records(runs, "supply_step", ["current", "vdd"]).items():
        shown = (time >= 40e-6) & (time <= 279.5e-6)
        if not np.any(shown):
            raise MeasurementError(f"supply_step at {corner}: the record does not reach the phase")
        top.plot(time[shown] * 1e6, -wave["current"][shown] * 1e6, color=CORNERS[corner], label=corner)
        bottom.plot(time[shown] * 1e6, wave["vdd"][shown], color=CORNERS[corner])
    top.set_ylabel("current (uA)")
    top.set_title("supply step, 50 uA phase, extracted core")
    top.legend(loc="lower right", ncol=3)
    bottom.set_ylabel("VDD (V)")
    bottom.set_xlabel("time (us)")
    save(figure, picture)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["compliance", "linearity", "supply_step", "dac_linearity"])
    parser.add_argument("runs", help="spec folder of a signoff sim run of the bench at the three corners")
    parser.add_argument("picture", help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        {"compliance": compliance, "linearity": linearity, "supply_step": supply_step,
         "dac_linearity": dac_linearity}[arguments.plot](
            arguments.runs, arguments.picture)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
