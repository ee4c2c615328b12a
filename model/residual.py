"""Residual electrode voltage over a thousand pulses of the model fitted at tt, without and with a recovery window:
python3 -m model.residual RUN_FOLDER PNG, where RUN_FOLDER is the model bench's run folder at tt.
`make residual` writes doc/img/residual.png with it."""

import argparse
import re
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import MeasurementError
from measure.waveform import read_raw

from . import bench, fit

PULSES = 1000
PERIOD = 2e-3
DELAY = 40e-6
WIDTH = 200e-6
GAP = 30e-6
LEAD = 30e-6
CLOCK = 1e-6
RECOVERY = 1.5e-3
EDGE = 10e-9
SETTLE = 5e-6
RECORDS = ("plain", "recovery")


def corner_temperature(folder):
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise fit.FitError(f"{header}: no such file; the run folder lacks the corner's header")
    found = re.search(r"(?m)^\.temp\s+(\S+)", header.read_text(errors="replace"))
    if not found:
        raise fit.FitError(f"{header} sets no temperature")
    return float(found.group(1))


def deck(parameters, vdd, temp, vin, osdi):
    anodic = DELAY + WIDTH + GAP
    # a pulse source's width counts from the end of its rising edge, so one edge is taken off each
    width = WIDTH - EDGE
    wake = DELAY - LEAD
    wake_width = LEAD + 2 * WIDTH + GAP + CLOCK - EDGE
    short = anodic + WIDTH + CLOCK
    stop = DELAY + PULSES * PERIOD
    return f"""residual: {PULSES} pulses of the fitted model into the nominal electrode, without and with recovery
.temp {temp}
{bench.model_card(parameters)}
.option method=gear

vsupply vdd 0 {vdd}
vinput vin_src 0 {vin:.9g}
rinput vin_src vin 10k

* phase controls at 500 Hz, wake from {1e6 * LEAD:g} us before the first phase to one clock after the second
vphc phc 0 pulse(0 {vdd} {DELAY} {EDGE} {EDGE} {width} {PERIOD})
vpha pha 0 pulse(0 {vdd} {anodic} {EDGE} {EDGE} {width} {PERIOD})
vwake wake 0 pulse(0 {vdd} {wake:.9g} {EDGE} {EDGE} {wake_width:.9g} {PERIOD})

* recovery window from one clock after the second phase
vshort short 0 pulse(0 {vdd} {short:.9g} {EDGE} {EDGE} {RECOVERY - EDGE:.9g} {PERIOD})

nplain ela elb vin vdd 0 phc pha wake 0 {bench.dac_pins(None)} stimulator
rseries ela edl 10k
rdl edl elb 1meg
cdl edl elb 100n

nrecovery ela_r elb_r vin vdd 0 phc pha wake short {bench.dac_pins(None)} stimulator
rseries_r ela_r edl_r 10k
rdl_r edl_r elb_r 1meg
cdl_r edl_r elb_r 100n

.control
set num_threads=1
set filetype=binary
pre_osdi {osdi}
save v(edl) v(elb) v(edl_r) v(elb_r)
tran 1u {stop:.9g} 0 10u
write residual.raw v(edl) v(elb) v(edl_r) v(elb_r)
.endc
.end
"""


def residuals(raw):
    """Cdl voltage of each record shortly after each pulse's anodic phase and at the end of each period, just before
    the next pulse."""
    scale, vectors = read_raw(raw)
    names = {"plain": ("v(edl)", "v(elb)"), "recovery": ("v(edl_r)", "v(elb_r)")}
    for pair in names.values():
        for name in pair:
            if name not in vectors:
                raise MeasurementError(f"{raw} lacks {name}")
    after = DELAY + 2 * WIDTH + GAP + SETTLE + PERIOD * np.arange(PULSES)
    ends = DELAY + PERIOD * np.arange(1, PULSES + 1) - CLOCK
    if ends[-1] > scale[-1]:
        raise MeasurementError(f"{raw} ends at {scale[-1]:.4g} s, before the last period does")
    values = {}
    for record, (positive, negative) in names.items():
        cdl = vectors[positive] - vectors[negative]
        values[record] = (np.interp(after, scale, cdl), np.interp(ends, scale, cdl))
    return values


def record(folder, parameters, vdd, temp, vin):
    """Runs the thousand pulses in folder and returns the residuals and ngspice's time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(bench.SPICEINIT)
    started = time.monotonic()
    bench.simulate(folder, "residual", deck(parameters, vdd, temp, vin, bench.OSDI), ["residual.raw"])
    seconds = time.monotonic() - started
    return residuals(folder / "residual.raw"), seconds


def plot(values, png):
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    pulses = np.arange(1, PULSES + 1)
    axes.plot(pulses, 1e3 * values["plain"][1], color="tab:blue", linewidth=1, label="no recovery")
    axes.plot(pulses, 1e3 * values["recovery"][1], color="tab:orange", linewidth=1,
              label=f"{1e3 * RECOVERY:g} ms recovery")
    axes.set_yscale("symlog", linthresh=0.01)
    axes.set_xlabel("pulse")
    axes.set_ylabel("residual Cdl voltage (mV)")
    axes.legend(loc="center right")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def figures(values):
    after, end = values["plain"]
    recovered_after, recovered_end = values["recovery"]
    return {
        "residual_first_mv": 1e3 * after[0],
        "residual_after_pulse_mv": 1e3 * after[-1],
        "residual_mv": 1e3 * end[-1],
        "residual_recovery_after_pulse_mv": 1e3 * recovered_after[-1],
        "residual_recovery_mv": 1e3 * recovered_end[-1],
        "residual_recovery_peak_mv": 1e3 * recovered_end[np.argmax(np.abs(recovered_end))],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the model bench at tt")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--work", default="build/residual", help="folder for the deck and its record")
    arguments = parser.parse_args(argv)

    try:
        parameters = fit.fit_folder(arguments.folder, fit.HELD, fit.WINDOW)
        _, phase = fit.read_table(Path(arguments.folder) / "phase.dat", fit.PHASE_COLUMNS)
        vdd, vin = float(np.max(phase["vdd"])), float(np.median(phase["vin"]))
        values, seconds = record(arguments.work, parameters, vdd, corner_temperature(arguments.folder), vin)
    except (fit.FitError, bench.SimulationError, MeasurementError) as error:
        print(f"residual: {error}", file=sys.stderr)
        return 1

    plot(values, arguments.png)
    print(f"run_time_s = {seconds:.1f}")
    for name, value in figures(values).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
