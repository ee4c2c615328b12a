"""Residual electrode voltage over a thousand pulses of the model fitted at tt:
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
DELAY = 10e-6
WIDTH = 200e-6
GAP = 30e-6
EDGE = 10e-9
SETTLE = 5e-6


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
    # the pulse width counts from the end of the rising edge, so one edge is taken off to keep 200 us at half height
    width = WIDTH - EDGE
    stop = DELAY + PULSES * PERIOD
    return f"""residual: {PULSES} pulses of the fitted model into the nominal electrode
.temp {temp}
{bench.model_card(parameters)}
.option method=gear

vsupply vdd 0 {vdd}
vinput vin_src 0 {vin:.9g}
rinput vin_src vin 10k

* phase controls at 500 Hz
vphc phc 0 pulse(0 {vdd} {DELAY} {EDGE} {EDGE} {width} {PERIOD})
vpha pha 0 pulse(0 {vdd} {anodic} {EDGE} {EDGE} {width} {PERIOD})

nstimulator ela elb vin vdd 0 phc pha stimulator

* nominal electrode
rseries ela edl 10k
rdl edl elb 1meg
cdl edl elb 100n

.control
set num_threads=1
set filetype=binary
pre_osdi {osdi}
save v(edl) v(elb)
tran 1u {stop:.9g} 0 10u
write residual.raw v(edl) v(elb)
.endc
.end
"""


def residuals(raw):
    """Cdl voltage shortly after the end of each pulse's anodic phase."""
    scale, vectors = read_raw(raw)
    if "v(edl)" not in vectors or "v(elb)" not in vectors:
        raise MeasurementError(f"{raw} lacks v(edl) or v(elb)")
    samples = DELAY + 2 * WIDTH + GAP + SETTLE + PERIOD * np.arange(PULSES)
    if samples[-1] > scale[-1]:
        raise MeasurementError(f"{raw} ends at {scale[-1]:.4g} s, before the last pulse")
    return np.interp(samples, scale, vectors["v(edl)"] - vectors["v(elb)"])


def plot(values, png):
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(np.arange(1, values.size + 1), 1e3 * values, color="tab:blue", linewidth=1)
    axes.set_xlabel("pulse")
    axes.set_ylabel("residual Cdl voltage (mV)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the model bench at tt")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--work", default="build/residual", help="folder for the deck and its record")
    arguments = parser.parse_args(argv)

    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        parameters = fit.fit_folder(arguments.folder, fit.HELD, fit.WINDOW)
        _, phase = fit.read_table(Path(arguments.folder) / "phase.dat", fit.PHASE_COLUMNS)
        vdd, vin = float(np.max(phase["vdd"])), float(np.median(phase["vin"]))
        text = deck(parameters, vdd, corner_temperature(arguments.folder), vin, bench.OSDI)
        (work / ".spiceinit").write_text(bench.SPICEINIT)
        started = time.monotonic()
        bench.simulate(work, "residual", text, ["residual.raw"])
        seconds = time.monotonic() - started
        values = residuals(work / "residual.raw")
    except (fit.FitError, bench.SimulationError, MeasurementError) as error:
        print(f"residual: {error}", file=sys.stderr)
        return 1

    plot(values, arguments.png)
    print(f"run_time_s = {seconds:.1f}")
    print(f"residual_first_mv = {1e3 * values[0]:.4f}")
    print(f"residual_final_mv = {1e3 * values[-1]:.4f}")
    print(f"residual_peak_mv = {1e3 * values[np.argmax(np.abs(values))]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
